eight phases at one code and vctrl, each buffer loaded by its next stage
* parameters from ruban.phases: code, vctrl (V), tstop, tmax (largest step), tsave (start of the written data)
.options method=trap

vsupply vdd 0 {vdd}
vphase vdd_phase 0 {vdd}
xbias vdd 0 0 nb pb vmid nbp bias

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

* vctrl held through 1 kOhm of rppd, as from the filter's capacitors
vfilter filter 0 {vctrl}
xfilter filter vctrl 0 rppd w=1e-6 l=3.7e-6 b=0 m=1

* oscillator
xctrl vdd 0 nb n0 n1 n2 n3 n4 vctrl vring ring_ctrl
xring vring 0 b0 b1 b2 b3 b4 b5 b6 p0 p1 p2 p3 p4 p5 p6 p7 ring
xw_vring vring 0 cparasitic c=10f
xw_vctrl vctrl 0 cparasitic c=10f

* the core's loads, the phase buffers on their own supply
.include bench/core_loads.spice
xloads vdd vdd_phase 0 p0 p1 p2 p3 p4 p5 p6 p7 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 clk0 clk4 core_loads

* start: a kick on one node pair, or the state at the end of the run before
.include start.ic
.tran 10p {tstop} {tsave} {tmax}

.control
run
wrdata phases.txt v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)
wrdata nodes.txt v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) i(vphase)
wrnodev state.ic
.endc
.end
