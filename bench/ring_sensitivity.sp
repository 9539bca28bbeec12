ring sensitivities near 600 MHz: nb unit current, tail current and vctrl
.options method=trap
.param band=4 code=27 control=0.6 scale=1 maxstep=18p

vring vdd_ring 0 {vdd}
vctrl_supply vdd_ctrl 0 {vdd}
vbuffers vdd_buffers 0 {vdd}
vaux vdd 0 {vdd}

* nb stand-in, a unit diode fed through a kit resistor, so that the unit current can be scaled;
* a second unit copy with its drain held at 0.6 V reads the unit current
xsource vdd nb 0 rppd w=1e-6 l={(vdd-0.41)/(10u*scale)*0.96e-6/260} m=1 b=0
xdiode nb nb 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xwire_nb nb 0 cparasitic c=20f
xprobe probe nb 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vprobe probe 0 0.6

xctrl vdd_ctrl 0 nb n0 n1 n2 n3 n4 vctrl tail ring_ctrl
xring vdd_ring 0 nb tail b0 b1 b2 b3 b4 b5 b6 p0 p1 p2 p3 p4 p5 p6 p7 ring
xwire_tail tail 0 cparasitic c=10f
xwire_vctrl vctrl 0 cparasitic c=10f
vfilter filter 0 dc {control} ac 1
xfilter filter vctrl 0 rppd w=1e-6 l=3.7e-6 m=1 b=0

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
xph0 vdd_buffers 0 p0 p4 ph0 phase_buf
xph1 vdd_buffers 0 p1 p5 ph1 phase_buf
xph2 vdd_buffers 0 p2 p6 ph2 phase_buf
xph3 vdd_buffers 0 p3 p7 ph3 phase_buf
xph4 vdd_buffers 0 p4 p0 ph4 phase_buf
xph5 vdd_buffers 0 p5 p1 ph5 phase_buf
xph6 vdd_buffers 0 p6 p2 ph6 phase_buf
xph7 vdd_buffers 0 p7 p3 ph7 phase_buf
xl0 ph0 vdd_buffers 0 phase_load
xl1 ph1 vdd_buffers 0 phase_load
xl2 ph2 vdd_buffers 0 phase_load
xl3 ph3 vdd_buffers 0 phase_load
xl4 ph4 vdd_buffers 0 phase_load
xl5 ph5 vdd_buffers 0 phase_load
xl6 ph6 vdd_buffers 0 phase_load
xl7 ph7 vdd_buffers 0 phase_load
xclk0 vdd_buffers 0 p0 p4 clk0 clock_buf
xclk4 vdd_buffers 0 p4 p0 clk4 clock_buf
xdum1 vdd_buffers 0 p1 p5 dummy1 clock_buf
xdum2 vdd_buffers 0 p2 p6 dummy2 clock_buf
xdum3 vdd_buffers 0 p3 p7 dummy3 clock_buf
xdum5 vdd_buffers 0 p5 p1 dummy5 clock_buf
xdum6 vdd_buffers 0 p6 p2 dummy6 clock_buf
xdum7 vdd_buffers 0 p7 p3 dummy7 clock_buf
xdivider clk0 vdd 0 gate_load wn=22.5u wp=7.3u c=12f
xcapture0 clk0 vdd 0 gate_load wn=6.6u wp=5.4u c=8f
xcapture4 clk4 vdd 0 gate_load wn=6.6u wp=5.4u c=8f
xw_clk0 clk0 0 cparasitic c=15f
xw_clk4 clk4 0 cparasitic c=15f

* static codes through kit inverters
.func bit(value, k) {floor(value/pow(2, k)) - 2*floor(value/pow(2, k + 1))}
vn0 n0_bar 0 {vdd*(1 - bit(code, 0))}
vn1 n1_bar 0 {vdd*(1 - bit(code, 1))}
vn2 n2_bar 0 {vdd*(1 - bit(code, 2))}
vn3 n3_bar 0 {vdd*(1 - bit(code, 3))}
vn4 n4_bar 0 {vdd*(1 - bit(code, 4))}
xdrive_n0 n0 n0_bar vdd 0 sg13g2_inv_2
xdrive_n1 n1 n1_bar vdd 0 sg13g2_inv_2
xdrive_n2 n2 n2_bar vdd 0 sg13g2_inv_2
xdrive_n3 n3 n3_bar vdd 0 sg13g2_inv_2
xdrive_n4 n4 n4_bar vdd 0 sg13g2_inv_2
vb0 b0_bar 0 {vdd*(band > 0)}
vb1 b1_bar 0 {vdd*(band > 1)}
vb2 b2_bar 0 {vdd*(band > 2)}
vb3 b3_bar 0 {vdd*(band > 3)}
vb4 b4_bar 0 {vdd*(band > 4)}
vb5 b5_bar 0 {vdd*(band > 5)}
vb6 b6_bar 0 {vdd*(band > 6)}
xdrive_b0 b0 b0_bar vdd 0 sg13g2_inv_2
xdrive_b1 b1 b1_bar vdd 0 sg13g2_inv_2
xdrive_b2 b2 b2_bar vdd 0 sg13g2_inv_2
xdrive_b3 b3 b3_bar vdd 0 sg13g2_inv_2
xdrive_b4 b4 b4_bar vdd 0 sg13g2_inv_2
xdrive_b5 b5 b5_bar vdd 0 sg13g2_inv_2
xdrive_b6 b6 b6_bar vdd 0 sg13g2_inv_2

.ic v(p0)=0.9 v(p4)=0.6
.tran 10p 40n 0 {maxstep}

.control
* vctrl input capacitance at the operating point, at 1 MHz
ac lin 1 1meg 1meg
let vctrl_cap_ff = -imag(i(vfilter))/(2*pi*frequency)/mag(v(vctrl))*1e15
echo "vctrl_cap_ff = $&vctrl_cap_ff"

* five runs: nominal, unit current up 2 %, one fine code up, vctrl 25 mV up and down
foreach case 0 1 2 3 4
  alterparam scale=1
  alterparam code=27
  alterparam control=0.6
  if $case = 1
    alterparam scale=1.02
  end
  if $case = 2
    alterparam code=28
  end
  if $case = 3
    alterparam control=0.625
  end
  if $case = 4
    alterparam control=0.575
  end
  reset
  run
  let difference = v(p0) - v(p4)
  meas tran span trig difference val=0 rise=1 td=25n targ difference val=0 rise=7 td=25n
  let stop = 25n + span
  meas tran ring_current avg i(vring) from=25n to=$&stop
  meas tran unit_current avg i(vprobe) from=25n to=$&stop
  let value = 6/span/1e6
  set frequency$case = $&value
  let value = -ring_current
  set ring$case = $&value
  let value = -unit_current
  set unit$case = $&value
end

let f_mhz = $frequency0
let bias_sensitivity = ln($frequency1/$frequency0)/ln($unit1/$unit0)
let tail_sensitivity = ln($frequency2/$frequency0)/ln($ring2/$ring0)
let vctrl_sensitivity_per_v = ($frequency3 - $frequency4)/0.05/$frequency0
let unit_ua = $unit0*1e6
let ring_ma = $ring0*1e3
echo "f_mhz = $&f_mhz"
echo "unit_ua = $&unit_ua"
echo "ring_ma = $&ring_ma"
echo "bias_sensitivity = $&bias_sensitivity"
echo "tail_sensitivity = $&tail_sensitivity"
echo "vctrl_sensitivity_per_v = $&vctrl_sensitivity_per_v"
.endc
.end
