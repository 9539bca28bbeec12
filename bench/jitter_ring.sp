ring with bias, ring control and the core's loads: kicks, gate offsets, vring current and vctrl steps
* parameters from ruban.jitter: code, control, dv, dv_start, dv_stop, di, di_start, di_stop,
* kick_amp, kick_start, kick_period, kick_width, kick_edge, offset, offset_start,
* offset_spacing, offset_width, tstop, maxstep; the run folder holds state.ic and
* ring_shifted.spice, the ring with a gate offset in series with every device of each group
.options method=trap
.include state.ic
.include ring_shifted.spice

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

* vctrl through the filter's resistor, stepped by dv from dv_start to dv_stop
.param edge=20p
vfilter filter 0 pwl(0 {control} {dv_start} {control} {dv_start + edge} {control + dv}
+ {dv_stop} {control + dv} {dv_stop + edge} {control})
xfilter filter vctrl 0 rppd w=0.5e-6 l=13.7e-6 b=3 m=1

xctrl vdd 0 nb n0 n1 n2 n3 n4 vctrl vring ring_ctrl
xring vring 0 b0 b1 b2 b3 b4 b5 b6 p0 p1 p2 p3 p4 p5 p6 p7
+ shift_main_n shift_main_p shift_latch_n shift_latch_p shift_switch ring_shifted
xw_vring vring 0 cparasitic c=10f
xw_vctrl vctrl 0 cparasitic c=10f

* di into vring from di_start to di_stop, for the ring's current sensitivity
ivring 0 vring pwl(0 0 {di_start} 0 {di_start + edge} {di} {di_stop} {di} {di_stop + edge} 0)

* gate offsets, one group after another, each for offset_width
.func opens(k) {offset_start + k*offset_spacing}
vshift_main_n shift_main_n 0 pwl(0 0 {opens(0)} 0 {opens(0) + edge} {offset}
+ {opens(0) + offset_width} {offset} {opens(0) + offset_width + edge} 0)
vshift_main_p shift_main_p 0 pwl(0 0 {opens(1)} 0 {opens(1) + edge} {offset}
+ {opens(1) + offset_width} {offset} {opens(1) + offset_width + edge} 0)
vshift_latch_n shift_latch_n 0 pwl(0 0 {opens(2)} 0 {opens(2) + edge} {offset}
+ {opens(2) + offset_width} {offset} {opens(2) + offset_width + edge} 0)
vshift_latch_p shift_latch_p 0 pwl(0 0 {opens(3)} 0 {opens(3) + edge} {offset}
+ {opens(3) + offset_width} {offset} {opens(3) + offset_width + edge} 0)
vshift_switch shift_switch 0 pwl(0 0 {opens(4)} 0 {opens(4) + edge} {offset}
+ {opens(4) + offset_width} {offset} {opens(4) + offset_width + edge} 0)

* charge kicks into p0, one every kick_period
ikick 0 p0 pulse(0 {kick_amp} {kick_start} {kick_edge} {kick_edge} {kick_width} {kick_period})

* the core's loads on every node
.include bench/core_loads.spice
xloads vdd vdd 0 p0 p1 p2 p3 p4 p5 p6 p7 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 clk0 clk4 core_loads

* only what the measurement reads is kept, which saves a fifth of the run time
.save v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(vring) v(vctrl)
.tran {maxstep} {tstop} 0 {maxstep}

.control
run
set wr_singlescale
set wr_vecnames
wrdata ring.txt v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(vring) v(vctrl)
wrnodev final.ic
.endc
.end
