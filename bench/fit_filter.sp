loop filter R, C1 and C2 and the control node's load, small signal at vmid
* each filter has one port driven and the other held, so the held source's
* current gives R and the driven source's imaginary current gives C
.param probe_frequency=1meg
.csparam probe_frequency={probe_frequency}

vsupply vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}

* vctrl driven, vc1 held: C2 and R
vdrive_ctrl ctrl_a 0 dc 0.6 ac 1
vheld_c1 c1_a 0 dc 0.6
xfilter_a ctrl_a c1_a 0 lpf

* vc1 driven, vctrl held: C1
vheld_ctrl ctrl_b 0 dc 0.6
vdrive_c1 c1_b 0 dc 0.6 ac 1
xfilter_b ctrl_b c1_b 0 lpf

* the rest of the control node: pump output and ring_ctrl input, with the
* bias, the ring at a mid code and the pump's switches off
vpd pd_bar 0 {vdd}
xpd pd pd_bar vdd_logic 0 sg13g2_inv_2
xbias vdd 0 pd nb pb vmid nbp bias
xwire_nb nb 0 cparasitic c=20f
vlow low 0 0
vhigh high 0 {vdd}
xcp vdd 0 low high low high ctrl_c c1_c nbp low vmid cp
vheld_pump c1_c 0 dc 0.6
vdrive_load ctrl_c 0 dc 0.6 ac 1
xctrl vdd 0 nb low low low low high ctrl_c vring ring_ctrl
xring vring 0 high high high high low low low p0 p1 p2 p3 p4 p5 p6 p7 ring
xwire_ctrl ctrl_c 0 cparasitic c=10f
xwire_vring vring 0 cparasitic c=10f

.control
op
ac lin 1 $&probe_frequency $&probe_frequency
let omega = 2*pi*probe_frequency
let r_ohm = 1/real(i(vheld_c1))
let c2_f = -imag(i(vdrive_ctrl))/omega
let c1_f = -imag(i(vdrive_c1))/omega
let load_f = -imag(i(vdrive_load))/omega
print r_ohm c1_f c2_f load_f
.endc
.end
