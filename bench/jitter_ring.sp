ring with bias, ring control, buffers and the core's loads: kicks, tail and vctrl steps
* parameters from ruban.jitter: code, control, dv, di, lead, dwell, kick_amp, kick_start,
* kick_period, kick_width, kick_edge, tstop, maxstep; the run folder holds state.ic
.options method=trap
.include state.ic

vsupply vdd 0 {vdd}
vpd pd_bar 0 {vdd}
xdrive_pd pd pd_bar vdd 0 sg13g2_inv_2
xbias vdd 0 pd nb pb vmid nbp bias
xw_nb nb 0 cparasitic c=20f

* static code bits through kit inverters, so each source carries the complement
.param band={floor(code/32)} fine={code - 32*floor(code/32)}
.func bit(value, k) {floor(value/pow(2, k)) - 2*floor(value/pow(2, k + 1))}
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
vn0 n0_bar 0 {vdd*(1 - bit(fine, 0))}
vn1 n1_bar 0 {vdd*(1 - bit(fine, 1))}
vn2 n2_bar 0 {vdd*(1 - bit(fine, 2))}
vn3 n3_bar 0 {vdd*(1 - bit(fine, 3))}
vn4 n4_bar 0 {vdd*(1 - bit(fine, 4))}
xdrive_n0 n0 n0_bar vdd 0 sg13g2_inv_2
xdrive_n1 n1 n1_bar vdd 0 sg13g2_inv_2
xdrive_n2 n2 n2_bar vdd 0 sg13g2_inv_2
xdrive_n3 n3 n3_bar vdd 0 sg13g2_inv_2
xdrive_n4 n4 n4_bar vdd 0 sg13g2_inv_2

* vctrl through the filter's resistor, stepped by dv in the second dwell
.param edge=20p
vfilter filter 0 pwl(0 {control} {lead + dwell} {control} {lead + dwell + edge} {control + dv}
+ {lead + 2*dwell} {control + dv} {lead + 2*dwell + edge} {control})
xfilter filter vctrl 0 rppd w=0.5e-6 l=13.7e-6 b=3 m=1

xctrl vdd 0 nb n0 n1 n2 n3 n4 vctrl tail ring_ctrl
xring vdd 0 nb tail b0 b1 b2 b3 b4 b5 b6 p0 p1 p2 p3 p4 p5 p6 p7 ring
xw_tail tail 0 cparasitic c=10f
xw_vctrl vctrl 0 cparasitic c=10f

* di into the tail mirror in the first dwell, for the ring's current sensitivity
itail 0 tail pwl(0 0 {lead} 0 {lead + edge} {di} {lead + dwell} {di} {lead + dwell + edge} 0)

* charge kicks into p0, one every kick_period
ikick 0 p0 pulse(0 {kick_amp} {kick_start} {kick_edge} {kick_edge} {kick_width} {kick_period})

* buffers as in the core, each with its next stage
xph0 vdd 0 p0 p4 ph0 phase_buf
xph1 vdd 0 p1 p5 ph1 phase_buf
xph2 vdd 0 p2 p6 ph2 phase_buf
xph3 vdd 0 p3 p7 ph3 phase_buf
xph4 vdd 0 p4 p0 ph4 phase_buf
xph5 vdd 0 p5 p1 ph5 phase_buf
xph6 vdd 0 p6 p2 ph6 phase_buf
xph7 vdd 0 p7 p3 ph7 phase_buf
.subckt phase_load in vdd vss
xphy phy in vdd vss sg13g2_inv_4
xflop flop in vdd vss sg13g2_inv_1
xwire in vss cparasitic c=28f
.ends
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
xw_clk0 clk0 0 cparasitic c=70f
xw_clk4 clk4 0 cparasitic c=40f

* only what the measurement reads is kept, which saves a fifth of the run time
.save v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(tail) v(vctrl)
.tran {maxstep} {tstop} 0 {maxstep}

.control
run
set wr_singlescale
set wr_vecnames
wrdata ring.txt v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(tail) v(vctrl)
wrnodev final.ic
.endc
.end
