ring frequency at stepped band, fine code and vctrl, with the core's node loads
* steps.spice, written by ruban.fit, holds the stepped sources b*_bar, n*_bar
* and control, and the parameters stop and maxstep
.include steps.spice
.options method=trap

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
xctrl vdd_ctrl 0 nb n0 n1 n2 n3 n4 vctrl vring ring_ctrl
xring vring 0 b0 b1 b2 b3 b4 b5 b6 p0 p1 p2 p3 p4 p5 p6 p7 ring
xwire_vring vring 0 cparasitic c=10f
xwire_vctrl vctrl 0 cparasitic c=10f

* the core's loads on every node
.include bench/core_loads.spice
xloads vdd_buffers vdd_buffers 0 p0 p1 p2 p3 p4 p5 p6 p7 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 clk0 clk4 core_loads

.ic v(p0)={vdd - 0.1} v(p4)={vdd - 0.6}
.save v(p0) v(p4) v(vctrl) v(clk0) v(ph0)
.tran 10p {stop} 0 {maxstep}

.control
run
wrdata ring.txt v(p0) v(p4) v(vctrl) v(clk0) v(ph0)
.endc
.end
