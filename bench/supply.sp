ring, ring control, bias and buffers with a sine on the supply, each block loaded by its next stage
* parameters from ruban.supply: code, vctrl (V), tstop, tmax (largest step), ripple (V), ripple_frequency (Hz)
.options method=trap

* the core has no decoupling of its own, so the supply reaches it through the
* grid alone: 40/5 um of rsil, about 1.1 Ohm, for the grid from the pads
vsource source 0 dc {vdd} sin({vdd} {ripple} {ripple_frequency} 0 0 0)
xgrid source vdd 0 rsil w=40e-6 l=5e-6 b=0 m=1
vlogic vdd_logic 0 {vdd}
xbias vdd 0 0 nb pb vmid nbp bias
xw_nb nb 0 cparasitic c=20f
xw_nbp nbp 0 cparasitic c=20f
xw_vmid vmid 0 cparasitic c=15f

* code bits as synthesised logic drives them, from its own supply
.param band={floor(code/32)} fine={code - 32*floor(code/32)}
.subckt tie out vdd vss level=0
vlevel in vss {level}
xdrive out in_bar vdd vss sg13g2_inv_1
xinvert in_bar in vdd vss sg13g2_inv_1
.ends
xb0 b0 vdd_logic 0 tie level={band <= 0 ? vdd : 0}
xb1 b1 vdd_logic 0 tie level={band <= 1 ? vdd : 0}
xb2 b2 vdd_logic 0 tie level={band <= 2 ? vdd : 0}
xb3 b3 vdd_logic 0 tie level={band <= 3 ? vdd : 0}
xb4 b4 vdd_logic 0 tie level={band <= 4 ? vdd : 0}
xb5 b5 vdd_logic 0 tie level={band <= 5 ? vdd : 0}
xb6 b6 vdd_logic 0 tie level={band <= 6 ? vdd : 0}
xn0 n0 vdd_logic 0 tie level={vdd*(fine - 2*floor(fine/2))}
xn1 n1 vdd_logic 0 tie level={vdd*(floor(fine/2) - 2*floor(fine/4))}
xn2 n2 vdd_logic 0 tie level={vdd*(floor(fine/4) - 2*floor(fine/8))}
xn3 n3 vdd_logic 0 tie level={vdd*(floor(fine/8) - 2*floor(fine/16))}
xn4 n4 vdd_logic 0 tie level={vdd*(floor(fine/16) - 2*floor(fine/32))}

* vctrl held through the filter's resistor, as in the phases bench
vfilter filter 0 {vctrl}
xfilter filter vctrl 0 rppd w=0.5e-6 l=13.7e-6 b=3 m=1

* oscillator
xctrl vdd 0 nb n0 n1 n2 n3 n4 vctrl vring ring_ctrl
xring vring 0 b0 b1 b2 b3 b4 b5 b6 p0 p1 p2 p3 p4 p5 p6 p7 ring
xw_vring vring 0 cparasitic c=10f
xw_vctrl vctrl 0 cparasitic c=10f

* phase buffers, one on each node pair
xph0 vdd 0 p0 p4 ph0 phase_buf
xph1 vdd 0 p1 p5 ph1 phase_buf
xph2 vdd 0 p2 p6 ph2 phase_buf
xph3 vdd 0 p3 p7 ph3 phase_buf
xph4 vdd 0 p4 p0 ph4 phase_buf
xph5 vdd 0 p5 p1 ph5 phase_buf
xph6 vdd 0 p6 p2 ph6 phase_buf
xph7 vdd 0 p7 p3 ph7 phase_buf

* clock buffers on nodes 0 and 4, dummies on the other six
xclk0 vdd 0 p0 p4 clk0 clock_buf
xclk4 vdd 0 p4 p0 clk4 clock_buf
xdum1 vdd 0 p1 p5 dummy1 clock_buf
xdum2 vdd 0 p2 p6 dummy2 clock_buf
xdum3 vdd 0 p3 p7 dummy3 clock_buf
xdum5 vdd 0 p5 p1 dummy5 clock_buf
xdum6 vdd 0 p6 p2 dummy6 clock_buf
xdum7 vdd 0 p7 p3 dummy7 clock_buf
xw_clk0 clk0 0 cparasitic c=15f
xw_clk4 clk4 0 cparasitic c=15f

* clock loads: the divider's clock pin and the sampler's count captures
xdivider divider_in clk0 vdd 0 sg13g2_inv_4
xcapture_k capture_k clk0 vdd 0 sg13g2_inv_1
xcapture_j capture_j clk4 vdd 0 sg13g2_inv_1

* sampler flop inputs, one kit inverter of a channel's gate area each
xflop0 flop0 ph0 vdd 0 sg13g2_inv_1
xflop1 flop1 ph1 vdd 0 sg13g2_inv_1
xflop2 flop2 ph2 vdd 0 sg13g2_inv_1
xflop3 flop3 ph3 vdd 0 sg13g2_inv_1
xflop4 flop4 ph4 vdd 0 sg13g2_inv_1
xflop5 flop5 ph5 vdd 0 sg13g2_inv_1
xflop6 flop6 ph6 vdd 0 sg13g2_inv_1
xflop7 flop7 ph7 vdd 0 sg13g2_inv_1

* phy clock inputs at the end of their route
.subckt phy_input in vdd vss
xwire in vss cparasitic c=20f
xinput out in vdd vss sg13g2_inv_4
.ends
xphy0 ph0 vdd 0 phy_input
xphy1 ph1 vdd 0 phy_input
xphy2 ph2 vdd 0 phy_input
xphy3 ph3 vdd 0 phy_input
xphy4 ph4 vdd 0 phy_input
xphy5 ph5 vdd 0 phy_input
xphy6 ph6 vdd 0 phy_input
xphy7 ph7 vdd 0 phy_input
xw_ph0 ph0 0 cparasitic c=10f
xw_ph1 ph1 0 cparasitic c=10f
xw_ph2 ph2 0 cparasitic c=10f
xw_ph3 ph3 0 cparasitic c=10f
xw_ph4 ph4 0 cparasitic c=10f
xw_ph5 ph5 0 cparasitic c=10f
xw_ph6 ph6 0 cparasitic c=10f
xw_ph7 ph7 0 cparasitic c=10f

* start: a kick on one node pair, or the state at the end of the run before
.include start.ic
.save v(p0) v(p4) v(ph0) v(clk0) v(vdd)
.tran 10p {tstop} 0 {tmax}

.control
run
wrdata supply.txt v(p0) v(p4) v(ph0) v(clk0) v(vdd)
wrnodev state.ic
.endc
.end
