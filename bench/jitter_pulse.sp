detector reset pulse with both inputs stepping together, the pump as its load
* parameters from ruban.jitter: control
.options method=trap

vsupply vdd 0 {vdd}
vpd pd_bar 0 {vdd}
xdrive_pd pd pd_bar vdd 0 sg13g2_inv_2
xbias vdd 0 pd nb pb vmid nbp bias
xw_nb nb 0 cparasitic c=20f
vhold hold 0 0

* both inputs through kit buffers
vedge edge_drive 0 pulse(0 {vdd} 1n 50p 50p 1.5n 3n)
xref_buffer ref_mid edge_drive vdd 0 sg13g2_inv_2
xref_driver ref ref_mid vdd 0 sg13g2_inv_4
xfb_buffer fb_mid edge_drive vdd 0 sg13g2_inv_2
xfb_driver fb fb_mid vdd 0 sg13g2_inv_4
xw_ref ref 0 cparasitic c=20f
xw_fb fb 0 cparasitic c=10f
venable enable 0 {vdd}
xpfd vdd 0 ref fb enable pup pupb pdn pdnb pfd
xw_up pup 0 cparasitic c=4f
xw_upb pupb 0 cparasitic c=4f
xw_dn pdn 0 cparasitic c=4f
xw_dnb pdnb 0 cparasitic c=4f
xload vdd 0 pup pupb pdn pdnb load_out load_c1 nbp hold vmid cp
vload_out load_out 0 {control}
vload_c1 load_c1 0 {control}

* the detector's flops hold either state at DC, so the operating point is given both outputs low
.ic v(pup)=0 v(pdn)=0 v(pupb)={vdd} v(pdnb)={vdd}
.tran 10p 5.5n 0 10p

.control
run
let half = v(vdd)[0]/2
meas tran up_rise when v(pup)=$&half rise=2
meas tran up_fall when v(pup)=$&half fall=2
meas tran down_rise when v(pdn)=$&half rise=2
meas tran down_fall when v(pdn)=$&half fall=2
let pulse_ps = (up_fall - up_rise + down_fall - down_rise)/2*1e12
echo "pulse_ps = $&pulse_ps"
.endc
.end
