* the core's loads on the eight ring nodes: a phase buffer on each node pair with
* a phy clock input and a sampler flop behind it, clock buffers on nodes 0 and 4
* with the divider and the count captures behind them, dummies on the other six,
* wires as in the core; the phase buffers have their own supply pin so that a
* bench can read their power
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

.subckt core_loads vdd vdd_phase vss p0 p1 p2 p3 p4 p5 p6 p7 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 clk0 clk4
xph0 vdd_phase vss p0 p4 ph0 phase_buf
xph1 vdd_phase vss p1 p5 ph1 phase_buf
xph2 vdd_phase vss p2 p6 ph2 phase_buf
xph3 vdd_phase vss p3 p7 ph3 phase_buf
xph4 vdd_phase vss p4 p0 ph4 phase_buf
xph5 vdd_phase vss p5 p1 ph5 phase_buf
xph6 vdd_phase vss p6 p2 ph6 phase_buf
xph7 vdd_phase vss p7 p3 ph7 phase_buf
xl0 ph0 vdd vss phase_load
xl1 ph1 vdd vss phase_load
xl2 ph2 vdd vss phase_load
xl3 ph3 vdd vss phase_load
xl4 ph4 vdd vss phase_load
xl5 ph5 vdd vss phase_load
xl6 ph6 vdd vss phase_load
xl7 ph7 vdd vss phase_load
xclk0 vdd vss p0 p4 clk0 clock_buf
xclk4 vdd vss p4 p0 clk4 clock_buf
xdum1 vdd vss p1 p5 dummy1 clock_buf
xdum2 vdd vss p2 p6 dummy2 clock_buf
xdum3 vdd vss p3 p7 dummy3 clock_buf
xdum5 vdd vss p5 p1 dummy5 clock_buf
xdum6 vdd vss p6 p2 dummy6 clock_buf
xdum7 vdd vss p7 p3 dummy7 clock_buf
xdivider clk0 vdd vss gate_load wn=22.5u wp=7.3u c=12f
xcapture0 clk0 vdd vss gate_load wn=6.6u wp=5.4u c=8f
xcapture4 clk4 vdd vss gate_load wn=6.6u wp=5.4u c=8f
xw_clk0 clk0 vss cparasitic c=15f
xw_clk4 clk4 vss cparasitic c=15f
.ends core_loads
