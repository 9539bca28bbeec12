ring tuning: band ends, fine codes, vctrl and supply points in one stepped transient
* parameter half from ruban.ring: 0 runs bands 7 to 4 with the extra points, 1 runs band 4 at fine code 0 and bands 3 to 0
.options method=trap
* 20 ns of settling a step, for the replica loop that sets the ring's swing at slow,
* and three periods of band 0 at fine code 0, about 140 MHz at ss and -40 C
.param lead=10n settle=20n extra=8n periods=3
.param dwell={half == 0 ? 32n : 46n}
.param maxstep={half == 0 ? 16p : 25p}
* steps that change the band, which get extra settling since the swing recovers over a few cycles
.param change1={half == 0 ? 2 : 1} change2={half == 0 ? 4 : 3} change3={half == 0 ? 6 : 5} change4={half == 0 ? 99 : 7}
.param edge=50p step=25m
.csparam half={half} lead={lead} dwell={dwell} settle={settle} extra={extra} periods={periods}
.csparam change1={change1} change2={change2} change3={change3} change4={change4}

* one supply, stepped by 25 mV either way in half 0 for the supply sensitivity;
* the ring and ring_ctrl currents are read from their own branches
.func at(k) {lead + k*dwell + extra*((k > change1) + (k > change2) + (k > change3) + (k > change4))}
vsupply vdd 0 pwl(0 {vdd} {at(10)} {vdd} {at(10)+edge} {vdd + step*(half == 0)}
+ {at(11)} {vdd + step*(half == 0)} {at(11)+edge} {vdd - step*(half == 0)}
+ {at(12)} {vdd - step*(half == 0)} {at(12)+edge} {vdd})
vring vdd vdd_ring 0
vcontrol vdd vdd_ctrl 0

* bias powered up from the start
vpd pd_bar 0 {vdd}
xdrive_pd pd pd_bar vdd 0 sg13g2_inv_2
xbias vdd 0 pd nb pb vmid nbp bias
xw_nb nb 0 cparasitic c=20f
xw_nbp nbp 0 cparasitic c=20f
xw_vmid vmid 0 cparasitic c=15f

xctrl vdd_ctrl 0 nb n0 n1 n2 n3 n4 vctrl tail ring_ctrl
xring vdd_ring 0 nb tail b0 b1 b2 b3 b4 b5 b6 p0 p1 p2 p3 p4 p5 p6 p7 ring
xw_tail tail 0 cparasitic c=10f
xw_vctrl vctrl 0 cparasitic c=10f

* the core's loads: a phase buffer on each node pair with a phy clock input and a
* sampler flop behind it, clock buffers on nodes 0 and 4 with the divider and the
* count captures behind them, dummies on the other six, wires as in the core
.subckt gate_load in vdd vss wn=1u wp=1u c=1f
xn out in vss vss sg13_lv_nmos w={wn} l=0.13u ng=1
xp out in vdd vdd sg13_lv_pmos w={wp} l=0.13u ng=1
xwire in vss cparasitic c={c}
.ends
.subckt phase_load in vdd vss
xphy phy in vdd vss sg13g2_inv_4
xphy_wire in vss cparasitic c=20f
xflop in vdd vss gate_load wn=1.6u wp=0.3u c=2f
xwire in vss cparasitic c=8f
.ends
xph0 vdd 0 p0 p4 ph0 phase_buf
xph1 vdd 0 p1 p5 ph1 phase_buf
xph2 vdd 0 p2 p6 ph2 phase_buf
xph3 vdd 0 p3 p7 ph3 phase_buf
xph4 vdd 0 p4 p0 ph4 phase_buf
xph5 vdd 0 p5 p1 ph5 phase_buf
xph6 vdd 0 p6 p2 ph6 phase_buf
xph7 vdd 0 p7 p3 ph7 phase_buf
xl0 ph0 vdd 0 phase_load
xl1 ph1 vdd 0 phase_load
xl2 ph2 vdd 0 phase_load
xl3 ph3 vdd 0 phase_load
xl4 ph4 vdd 0 phase_load
xl5 ph5 vdd 0 phase_load
xl6 ph6 vdd 0 phase_load
xl7 ph7 vdd 0 phase_load
xclk0 vdd 0 p0 p4 clk0 clock_buf
xclk4 vdd 0 p4 p0 clk4 clock_buf
xdum1 vdd 0 p1 p5 dummy1 clock_buf
xdum2 vdd 0 p2 p6 dummy2 clock_buf
xdum3 vdd 0 p3 p7 dummy3 clock_buf
xdum5 vdd 0 p5 p1 dummy5 clock_buf
xdum6 vdd 0 p6 p2 dummy6 clock_buf
xdum7 vdd 0 p7 p3 dummy7 clock_buf
xdivider clk0 vdd 0 gate_load wn=22.5u wp=7.3u c=12f
xcapture0 clk0 vdd 0 gate_load wn=6.6u wp=5.4u c=8f
xcapture4 clk4 vdd 0 gate_load wn=6.6u wp=5.4u c=8f
xw_clk0 clk0 0 cparasitic c=15f
xw_clk4 clk4 0 cparasitic c=15f

* code bits through kit inverters, so each source carries the complement
.param high={vdd}
.if (half == 0)
*   step  0  1  2  3  4  5  6  7  8  9 10 11 12
*   m     7  7  6  6  5  5  4  4  4  4  4  4  4
*   n     0 31 31  0  0 31 31 16 16 16 16 16 15
*   mV  600 .. .. .. .. .. .. .. 350 850 .. .. ..
*   vdd  .. .. .. .. .. .. .. .. .. .. +25 -25 ..
vb0 b0_bar 0 {high}
vb1 b1_bar 0 {high}
vb2 b2_bar 0 {high}
vb3 b3_bar 0 {high}
vb4 b4_bar 0 pwl(0 {high} {at(6)} {high} {at(6)+edge} 0)
vb5 b5_bar 0 pwl(0 {high} {at(4)} {high} {at(4)+edge} 0)
vb6 b6_bar 0 pwl(0 {high} {at(2)} {high} {at(2)+edge} 0)
vlow n_low_bar 0 pwl(0 {high} {at(1)} {high} {at(1)+edge} 0 {at(3)} 0 {at(3)+edge} {high}
+ {at(5)} {high} {at(5)+edge} 0 {at(7)} 0 {at(7)+edge} {high}
+ {at(12)} {high} {at(12)+edge} 0)
vn3 n3_bar 0 pwl(0 {high} {at(1)} {high} {at(1)+edge} 0 {at(3)} 0 {at(3)+edge} {high}
+ {at(5)} {high} {at(5)+edge} 0 {at(7)} 0 {at(7)+edge} {high}
+ {at(12)} {high} {at(12)+edge} 0)
vn4 n4_bar 0 pwl(0 {high} {at(1)} {high} {at(1)+edge} 0 {at(3)} 0 {at(3)+edge} {high}
+ {at(5)} {high} {at(5)+edge} 0 {at(12)} 0 {at(12)+edge} {high})
vfilter filter 0 pwl(0 0.6 {at(8)} 0.6 {at(8)+edge} 0.35 {at(9)} 0.35 {at(9)+edge} 0.85
+ {at(10)} 0.85 {at(10)+edge} 0.6)
.else
*   step  0  1  2  3  4  5  6  7  8
*   m     4  3  3  2  2  1  1  0  0
*   n     0  0 31 31  0  0 31 31  0
vb0 b0_bar 0 pwl(0 {high} {at(7)} {high} {at(7)+edge} 0)
vb1 b1_bar 0 pwl(0 {high} {at(5)} {high} {at(5)+edge} 0)
vb2 b2_bar 0 pwl(0 {high} {at(3)} {high} {at(3)+edge} 0)
vb3 b3_bar 0 pwl(0 {high} {at(1)} {high} {at(1)+edge} 0)
vb4 b4_bar 0 0
vb5 b5_bar 0 0
vb6 b6_bar 0 0
vlow n_low_bar 0 pwl(0 {high} {at(2)} {high} {at(2)+edge} 0 {at(4)} 0 {at(4)+edge} {high}
+ {at(6)} {high} {at(6)+edge} 0 {at(8)} 0 {at(8)+edge} {high})
vn3 n3_bar 0 pwl(0 {high} {at(2)} {high} {at(2)+edge} 0 {at(4)} 0 {at(4)+edge} {high}
+ {at(6)} {high} {at(6)+edge} 0 {at(8)} 0 {at(8)+edge} {high})
vn4 n4_bar 0 pwl(0 {high} {at(2)} {high} {at(2)+edge} 0 {at(4)} 0 {at(4)+edge} {high}
+ {at(6)} {high} {at(6)+edge} 0 {at(8)} 0 {at(8)+edge} {high})
vfilter filter 0 0.6
.endif
xdrive_b0 b0 b0_bar vdd 0 sg13g2_inv_2
xdrive_b1 b1 b1_bar vdd 0 sg13g2_inv_2
xdrive_b2 b2 b2_bar vdd 0 sg13g2_inv_2
xdrive_b3 b3 b3_bar vdd 0 sg13g2_inv_2
xdrive_b4 b4 b4_bar vdd 0 sg13g2_inv_2
xdrive_b5 b5 b5_bar vdd 0 sg13g2_inv_2
xdrive_b6 b6 b6_bar vdd 0 sg13g2_inv_2
xdrive_n0 n0 n_low_bar vdd 0 sg13g2_inv_2
xdrive_n1 n1 n_low_bar vdd 0 sg13g2_inv_2
xdrive_n2 n2 n_low_bar vdd 0 sg13g2_inv_2
xdrive_n3 n3 n3_bar vdd 0 sg13g2_inv_2
xdrive_n4 n4 n4_bar vdd 0 sg13g2_inv_2

* vctrl through the filter's resistor
xfilter filter vctrl 0 rppd w=0.5e-6 l=13.7e-6 b=3 m=1

* the ring starts off balance at its working common mode
.ic v(p0)={vdd - 0.3} v(p4)={vdd - 0.6} v(p2)={vdd - 0.45} v(p6)={vdd - 0.45}
.param stop={at(13 - 4*half)}
.tran 10p {stop} 0 {maxstep}

.control
run
let difference = v(p0) - v(p4)
if half = 0
  set names = ( f_m7_n0_v600 f_m7_n31_v600 f_m6_n31_v600 f_m6_n0_v600 f_m5_n0_v600 f_m5_n31_v600 )
  set names = ( $names f_m4_n31_v600 f_m4_n16_v600 f_m4_n16_v350 f_m4_n16_v850 )
  set names = ( $names f_m4_n16_v600_up f_m4_n16_v600_down f_m4_n15_v600 )
else
  set names = ( f_m4_n0_v600 f_m3_n0_v600 f_m3_n31_v600 f_m2_n31_v600 f_m2_n0_v600 f_m1_n0_v600 )
  set names = ( $names f_m1_n31_v600 f_m0_n31_v600 f_m0_n0_v600 )
end
let k = 0
foreach name $names
  let start = lead + k*dwell + extra*((k gt change1 - 1) + (k gt change2 - 1) + (k gt change3 - 1) + (k gt change4 - 1)) + settle
  let span = 0
  meas tran span trig difference val=0 rise=1 td=$&start targ difference val=0 rise=$&periods td=$&start
  if span <= 0
    echo "Error: no oscillation at $name"
  end
  let stop = start + span
  meas tran below when difference=-0.02 rise=1 td=$&start
  meas tran above when difference=0.02 rise=1 td=$&below
  let megahertz = (periods - 1)/span/1e6
  let slope = 0.04/(above - below)*1e-9
  echo "$name = $&megahertz"
  echo "slope_$name = $&slope"
  if k = 7 & half = 0
    meas tran ring_current avg i(vring) from=$&start to=$&stop
    meas tran ctrl_current avg i(vcontrol) from=$&start to=$&stop
    let ring_mw = ring_current*v(vdd)[0]*1e3
    let ctrl_mw = ctrl_current*v(vdd)[0]*1e3
    echo "power_ring_mw = $&ring_mw"
    echo "power_ctrl_mw = $&ctrl_mw"
  end
  let k = k + 1
end
.endc
.end
