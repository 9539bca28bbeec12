ring tuning: band ends, fine codes, vctrl and supply points in one stepped transient
* parameter half from ruban.ring: 0 runs bands 7 to 4 with the extra points, 1 runs band 4 at fine code 0 and bands 3 to 0
.options method=trap
.param lead=10n settle=5n extra=15n
.param dwell={half == 0 ? 18n : 28n}
* largest steps: at least 40 points a cycle at the top of either half at every corner
* (band 7 at 985 MHz at fast); against 16 and 25 ps they moved half 0's frequencies
* at typical by at most 0.16 % for a fifth less CPU
.param maxstep={half == 0 ? 25p : 40p}
* steps that change the band, vctrl or the supply get extra settling: the ring's
* frequency settles within two cycles of a fine code step, within about ten of the
* others
.param change1={half == 0 ? 2 : 1} change2={half == 0 ? 4 : 3} change3={half == 0 ? 6 : 5} change4={half == 0 ? 8 : 7} change5={half == 0 ? 9 : 99} change6={half == 0 ? 10 : 99} change7={half == 0 ? 11 : 99} change8={half == 0 ? 99 : 99}
.param edge=50p step=25m
.csparam half={half} lead={lead} dwell={dwell} settle={settle} extra={extra}
.csparam change1={change1} change2={change2} change3={change3} change4={change4} change5={change5} change6={change6} change7={change7} change8={change8}

* one supply, stepped by 25 mV either way in half 0 for the supply sensitivity;
* the ring and ring_ctrl currents are read from their own branches
.func at(k) {lead + k*dwell + extra*((k > change1) + (k > change2) + (k > change3) + (k > change4) + (k > change5) + (k > change6) + (k > change7) + (k > change8))}
vsupply vdd 0 pwl(0 {vdd} {at(10)} {vdd} {at(10)+edge} {vdd + step*(half == 0)}
+ {at(11)} {vdd + step*(half == 0)} {at(11)+edge} {vdd - step*(half == 0)}
+ {at(12)} {vdd - step*(half == 0)} {at(12)+edge} {vdd})
vcontrol vdd vdd_ctrl 0
vfeed vring_feed vring 0

* bias powered up from the start
vpd pd_bar 0 {vdd}
xdrive_pd pd pd_bar vdd 0 sg13g2_inv_2
xbias vdd 0 pd nb pb vmid nbp bias
xw_nb nb 0 cparasitic c=20f
xw_nbp nbp 0 cparasitic c=20f
xw_vmid vmid 0 cparasitic c=15f

xctrl vdd_ctrl 0 nb n0 n1 n2 n3 n4 vctrl vring_feed ring_ctrl
xring vring 0 b0 b1 b2 b3 b4 b5 b6 p0 p1 p2 p3 p4 p5 p6 p7 ring
xw_vring vring 0 cparasitic c=10f
xw_vctrl vctrl 0 cparasitic c=10f

* the core's loads on every node
.include bench/core_loads.spice
xloads vdd vdd 0 p0 p1 p2 p3 p4 p5 p6 p7 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 clk0 clk4 core_loads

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

* vctrl through 1 kOhm of rppd, as from the filter's capacitors
xfilter filter vctrl 0 rppd w=1e-6 l=3.7e-6 b=0 m=1

* the ring starts off balance at its working common mode
* the ring starts off balance
.ic v(p0)=0.6 v(p4)=0 v(p2)=0.3 v(p6)=0.3
.param stop={at(13 - 4*half)}
.tran 10p {stop} 0 {maxstep}

.control
run
if half = 0
  set names = ( f_m7_n0_v600 f_m7_n31_v600 f_m6_n31_v600 f_m6_n0_v600 f_m5_n0_v600 f_m5_n31_v600 )
  set names = ( $names f_m4_n31_v600 f_m4_n16_v600 f_m4_n16_v350 f_m4_n16_v850 )
  set names = ( $names f_m4_n16_v600_up f_m4_n16_v600_down f_m4_n15_v600 )
else
  set names = ( f_m4_n0_v600 f_m3_n0_v600 f_m3_n31_v600 f_m2_n31_v600 f_m2_n0_v600 f_m1_n0_v600 )
  set names = ( $names f_m1_n31_v600 f_m0_n31_v600 f_m0_n0_v600 )
end
* each step's window runs from its settling time to the next step; ruban.ring reads
* the frequency, slope and swing in each window from the written waveforms
let k = 0
foreach name $names
  let start = lead + k*dwell + extra*((k gt change1 - 1) + (k gt change2 - 1) + (k gt change3 - 1) + (k gt change4 - 1) + (k gt change5 - 1) + (k gt change6 - 1) + (k gt change7 - 1) + (k gt change8 - 1)) + settle
  let next = k + 1
  let stop = lead + next*dwell + extra*((next gt change1) + (next gt change2) + (next gt change3) + (next gt change4) + (next gt change5) + (next gt change6) + (next gt change7) + (next gt change8))
  echo "start_$name = $&start"
  echo "stop_$name = $&stop"
  if k = 7 & half = 0
    meas tran ring_current avg i(vfeed) from=$&start to=$&stop
    meas tran supply_current avg i(vcontrol) from=$&start to=$&stop
    let ring_mw = ring_current*v(vdd)[0]*1e3
    let ctrl_mw = (supply_current - ring_current)*v(vdd)[0]*1e3
    echo "power_ring_mw = $&ring_mw"
    echo "power_ctrl_mw = $&ctrl_mw"
  end
  let k = k + 1
end
wrdata ring.txt v(p0) v(p4) v(vring)
.endc
.end
