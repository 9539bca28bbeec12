ring frequency at stepped band, fine code and vctrl, with the core's node loads
* steps.spice, written by ruban.fit, holds the stepped sources b*_bar, n*_bar
* and control, and the parameters stop and maxstep
.include steps.spice
.options method=trap

vring vdd_ring 0 {vdd}
vctrl_supply vdd_ctrl 0 {vdd}
vbuffers vdd_buffers 0 {vdd}
vlogic vdd 0 {vdd}

* bias cell, powered up from the start
vpd pd_bar 0 {vdd}
xdrive_pd pd pd_bar vdd 0 sg13g2_inv_2
xbias vdd 0 pd nb pb vmid nbp bias
xwire_nb nb 0 cparasitic c=20f

* code bits through kit inverters, so each source carries the complement
xdrive_b0 b0 b0_bar vdd 0 sg13g2_inv_2
xdrive_b1 b1 b1_bar vdd 0 sg13g2_inv_2
xdrive_b2 b2 b2_bar vdd 0 sg13g2_inv_2
xdrive_b3 b3 b3_bar vdd 0 sg13g2_inv_2
xdrive_b4 b4 b4_bar vdd 0 sg13g2_inv_2
xdrive_b5 b5 b5_bar vdd 0 sg13g2_inv_2
xdrive_b6 b6 b6_bar vdd 0 sg13g2_inv_2
xdrive_n0 n0 n0_bar vdd 0 sg13g2_inv_1
xdrive_n1 n1 n1_bar vdd 0 sg13g2_inv_1
xdrive_n2 n2 n2_bar vdd 0 sg13g2_inv_1
xdrive_n3 n3 n3_bar vdd 0 sg13g2_inv_1
xdrive_n4 n4 n4_bar vdd 0 sg13g2_inv_1

* vctrl through 1 kOhm of rppd, as from the filter; the measurement reads vctrl itself
xcontrol control vctrl 0 rppd w=1e-6 l=3.7e-6 m=1 b=0
xctrl vdd_ctrl 0 nb n0 n1 n2 n3 n4 vctrl tail ring_ctrl
xring vdd_ring 0 nb tail b0 b1 b2 b3 b4 b5 b6 p0 p1 p2 p3 p4 p5 p6 p7 ring
xwire_tail tail 0 cparasitic c=10f
xwire_vctrl vctrl 0 cparasitic c=10f

* node loads as in the core: a phase buffer on each node pair, clock buffers
* on nodes 0 and 4 and dummies on the other six
xphase0 vdd_buffers 0 p0 p4 ph0 phase_buf
xphase1 vdd_buffers 0 p1 p5 ph1 phase_buf
xphase2 vdd_buffers 0 p2 p6 ph2 phase_buf
xphase3 vdd_buffers 0 p3 p7 ph3 phase_buf
xphase4 vdd_buffers 0 p4 p0 ph4 phase_buf
xphase5 vdd_buffers 0 p5 p1 ph5 phase_buf
xphase6 vdd_buffers 0 p6 p2 ph6 phase_buf
xphase7 vdd_buffers 0 p7 p3 ph7 phase_buf
xclock0 vdd_buffers 0 p0 p4 clk0 clock_buf
xclock4 vdd_buffers 0 p4 p0 clk4 clock_buf
xdummy1 vdd_buffers 0 p1 p5 open1 clock_buf
xdummy2 vdd_buffers 0 p2 p6 open2 clock_buf
xdummy3 vdd_buffers 0 p3 p7 open3 clock_buf
xdummy5 vdd_buffers 0 p5 p1 open5 clock_buf
xdummy6 vdd_buffers 0 p6 p2 open6 clock_buf
xdummy7 vdd_buffers 0 p7 p3 open7 clock_buf

* each phase drives a sampler flop input, a phy clock input and their wires
.subckt phase_load in vdd vss
xphy phy in vdd vss sg13g2_inv_4
xflop flop in vdd vss sg13g2_inv_1
xwire in vss cparasitic c=28f
.ends
xload0 ph0 vdd 0 phase_load
xload1 ph1 vdd 0 phase_load
xload2 ph2 vdd 0 phase_load
xload3 ph3 vdd 0 phase_load
xload4 ph4 vdd 0 phase_load
xload5 ph5 vdd 0 phase_load
xload6 ph6 vdd 0 phase_load
xload7 ph7 vdd 0 phase_load

* clk0 clocks the divider and one count capture, clk4 the other capture
xload_clk0 clk0 0 cparasitic c=70f
xload_clk4 clk4 0 cparasitic c=40f

.ic v(p0)={vdd - 0.1} v(p4)={vdd - 0.6}
.save v(p0) v(p4) v(vctrl) v(clk0) v(ph0)
.tran 10p {stop} 0 {maxstep}

.control
run
wrdata ring.txt v(p0) v(p4) v(vctrl) v(clk0) v(ph0)
.endc
.end
