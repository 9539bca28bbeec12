ring fit at one code: frequency at three vctrl points with the core's loads
* parameters from ruban.loop: code, fit_low, fit_mid, fit_high (mV)
.options method=trap
.param lead=20n dwell=30n settle=10n periods=8
.csparam lead={lead} dwell={dwell} settle={settle} periods={periods}

vsupply vdd 0 {vdd}
xbias vdd 0 0 nb pb vmid nbp bias
xw_nb nb 0 cparasitic c=20f
xw_nbp nbp 0 cparasitic c=20f
xw_vmid vmid 0 cparasitic c=15f

* code bits as synthesised logic drives them
.param band={floor(code/32)} fine={code - 32*floor(code/32)}
.subckt tie out vdd vss level=0
vlevel in vss {level}
xdrive out in_bar vdd vss sg13g2_inv_1
xinvert in_bar in vdd vss sg13g2_inv_1
.ends
xb0 b0 vdd 0 tie level={band <= 0 ? vdd : 0}
xb1 b1 vdd 0 tie level={band <= 1 ? vdd : 0}
xb2 b2 vdd 0 tie level={band <= 2 ? vdd : 0}
xb3 b3 vdd 0 tie level={band <= 3 ? vdd : 0}
xb4 b4 vdd 0 tie level={band <= 4 ? vdd : 0}
xb5 b5 vdd 0 tie level={band <= 5 ? vdd : 0}
xb6 b6 vdd 0 tie level={band <= 6 ? vdd : 0}
xn0 n0 vdd 0 tie level={vdd*(fine - 2*floor(fine/2))}
xn1 n1 vdd 0 tie level={vdd*(floor(fine/2) - 2*floor(fine/4))}
xn2 n2 vdd 0 tie level={vdd*(floor(fine/4) - 2*floor(fine/8))}
xn3 n3 vdd 0 tie level={vdd*(floor(fine/8) - 2*floor(fine/16))}
xn4 n4 vdd 0 tie level={vdd*(floor(fine/16) - 2*floor(fine/32))}

* vctrl stepped through the filter's resistor
vfilter filter 0 pwl(0 {fit_low/1000} {lead + dwell} {fit_low/1000} {lead + dwell + 50p} {fit_mid/1000}
+ {lead + 2*dwell} {fit_mid/1000} {lead + 2*dwell + 50p} {fit_high/1000})
xfilter filter vctrl 0 rppd w=0.5e-6 l=13.7e-6 b=3 m=1

xctrl vdd 0 nb n0 n1 n2 n3 n4 vctrl vring ring_ctrl
xring vring 0 b0 b1 b2 b3 b4 b5 b6 p0 p1 p2 p3 p4 p5 p6 p7 ring
xw_vring vring 0 cparasitic c=10f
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

.ic v(p0)={vdd - 0.1} v(p4)={vdd - 0.6}
.tran 10p {lead + 3*dwell} 0 15p

.control
run
let difference = v(p0) - v(p4)
let k = 0
foreach point low mid high
  let start = lead + k*dwell + settle
  let span = 0
  meas tran span trig difference val=0 rise=1 td=$&start targ difference val=0 rise=$&periods td=$&start
  if span <= 0
    echo "no oscillation at the $point vctrl point"
  else
    let megahertz = (periods - 1)/span/1e6
    echo "f_$point = $&megahertz"
  end
  let k = k + 1
end
.endc
.end
