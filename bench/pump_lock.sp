pump in lock: detector, pump and filter with reference and feedback at 50 MHz
* parameters from ruban.pump: code, offset (feedback source after the reference
* source, s), vlock (V), cycles, tmax
.param period=20n edge=50p start=2n
* 1 TOhm shunts, as in the detector fit, for the flops' operating point. At
* reltol 1e-4 the drift a cycle read 9 % below its value at 1e-5 and 1e-6.
.options method=trap rshunt=1e12 reltol=1e-5

vsupply vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}

* reference through a kit buffer as in the core, fb through a kit inverter
vref_source ref_drive 0 pulse(0 {vdd} {start} {edge} {edge} {period/2 - edge} {period})
xref_buffer ref_mid ref_drive vdd_logic 0 sg13g2_inv_2
xref_driver ref ref_mid vdd_logic 0 sg13g2_inv_4
xref_wire ref 0 cparasitic c=20f
vfb_source fb_drive 0 pulse({vdd} 0 {start + offset} {edge} {edge} {period/2 - edge} {period})
xfb_driver fb fb_drive vdd_logic 0 sg13g2_inv_2
xfb_wire fb 0 cparasitic c=10f

* detector enabled and hold released, as the controller drives them
venable_bar enable_bar 0 0
xenable enable enable_bar vdd_logic 0 sg13g2_inv_1
vhold_bar hold_bar 0 {vdd}
xhold hold hold_bar vdd_logic 0 sg13g2_inv_1
xpfd vdd 0 ref fb enable up upb dn dnb pfd
xw_up up 0 cparasitic c=4f
xw_upb upb 0 cparasitic c=4f
xw_dn dn 0 cparasitic c=4f
xw_dnb dnb 0 cparasitic c=4f

* bias, pump and filter
vpd_bar pd_bar 0 {vdd}
xpd pd pd_bar vdd_logic 0 sg13g2_inv_2
xbias vdd 0 pd nb pb vmid nbp bias
xw_nb nb 0 cparasitic c=20f
xw_nbp nbp 0 cparasitic c=20f
xw_vmid vmid 0 cparasitic c=15f
xcp vdd 0 up upb dn dnb vctrl vc1 nbp hold vmid cp
xlpf vctrl vc1 0 lpf
xw_vctrl vctrl 0 cparasitic c=10f

* vctrl's load is the ring control at the locked code. The ring is left out:
* it loads only vring, which vctrl reaches through the proportional pair and the
* output legs alone, and its 600 MHz activity would cost most of the run for
* nothing near the reference harmonics.
.param fine={code - 32*floor(code/32)}
.subckt tie out vdd vss level=0
vlevel in vss {level}
xdrive out in_bar vdd vss sg13g2_inv_1
xinvert in_bar in vdd vss sg13g2_inv_1
.ends
xn0 n0 vdd_logic 0 tie level={vdd*(fine - 2*floor(fine/2))}
xn1 n1 vdd_logic 0 tie level={vdd*(floor(fine/2) - 2*floor(fine/4))}
xn2 n2 vdd_logic 0 tie level={vdd*(floor(fine/4) - 2*floor(fine/8))}
xn3 n3 vdd_logic 0 tie level={vdd*(floor(fine/8) - 2*floor(fine/16))}
xn4 n4 vdd_logic 0 tie level={vdd*(floor(fine/16) - 2*floor(fine/32))}
xctrl vdd 0 nb n0 n1 n2 n3 n4 vctrl vring ring_ctrl
xw_vring vring 0 cparasitic c=10f

* flops start reset so that the operating point converges
.nodeset v(xpfd.resetb)=0
.ic v(vctrl)={vlock} v(vc1)={vlock}
.save v(ref) v(fb) v(vctrl) v(vc1)
* the run ends a quarter period before a reference edge, away from the sources' edges
.tran 10p {start + (cycles - 0.25)*period} 0 {tmax}

.control
run
wrdata lock.txt v(ref) v(fb) v(vctrl) v(vc1)
.endc
.end
