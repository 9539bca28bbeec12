detector pulses in lock and the reference delay to the pump's switches
* ref and fb rise together for four cycles, then fb lags by {lag} for four cycles
.param period=10n edge=50p
* 1 TOhm shunts: without them the operating point fails at ss, 1.14 V and -40 C
.options method=trap rshunt=1e12

vsupply vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}

* reference through a kit buffer as in the core, fb through a kit inverter
vref_source ref_drive 0 pulse(0 {vdd} 2n {edge} {edge} {period/2 - edge} {period})
xref_buffer ref_mid ref_drive vdd_logic 0 sg13g2_inv_2
xref_driver ref ref_mid vdd_logic 0 sg13g2_inv_4
xref_wire ref 0 cparasitic c=20f
vfb_source fb_drive 0 pwl(0 {vdd} 2n {vdd} {2n + edge} 0 {2n + period/2} 0 {2n + period/2 + edge} {vdd}
+ {2n + period} {vdd} {2n + period + edge} 0 {2n + 1.5*period} 0 {2n + 1.5*period + edge} {vdd}
+ {2n + 2*period} {vdd} {2n + 2*period + edge} 0 {2n + 2.5*period} 0 {2n + 2.5*period + edge} {vdd}
+ {2n + 3*period} {vdd} {2n + 3*period + edge} 0 {2n + 3.5*period} 0 {2n + 3.5*period + edge} {vdd}
+ {2n + 4*period + lag} {vdd} {2n + 4*period + lag + edge} 0 {2n + 4.5*period} 0 {2n + 4.5*period + edge} {vdd}
+ {2n + 5*period + lag} {vdd} {2n + 5*period + lag + edge} 0 {2n + 5.5*period} 0 {2n + 5.5*period + edge} {vdd}
+ {2n + 6*period + lag} {vdd} {2n + 6*period + lag + edge} 0 {2n + 6.5*period} 0 {2n + 6.5*period + edge} {vdd}
+ {2n + 7*period + lag} {vdd} {2n + 7*period + lag + edge} 0)
xfb_driver fb fb_drive vdd_logic 0 sg13g2_inv_2
xfb_wire fb 0 cparasitic c=10f

vhigh enable 0 {vdd}
vlow hold 0 0
xpfd vdd 0 ref fb enable up upb dn dnb pfd
xwire_up up 0 cparasitic c=4f
xwire_upb upb 0 cparasitic c=4f
xwire_dn dn 0 cparasitic c=4f
xwire_dnb dnb 0 cparasitic c=4f

* the pump and filter as its load, with the bias cell
vpd pd_bar 0 {vdd}
xpd pd pd_bar vdd_logic 0 sg13g2_inv_2
xbias vdd 0 pd nb pb vmid nbp bias
xcp vdd 0 up upb dn dnb vctrl vc1 nbp hold vmid cp
xlpf vctrl vc1 0 lpf

* flops start reset so that the operating point converges
.nodeset v(xpfd.resetb)=0
.ic v(vctrl)=0.6 v(vc1)=0.6
.save v(ref) v(fb) v(up) v(upb) v(dn) v(dnb)
* the run ends a quarter period before the ninth reference edge: a source edge at the
* stop time left ngspice a 2.5e-23 s step at ss, 125 C, with a larger C2 on vctrl
.tran 10p {2n + 7.75*period} 0 20p

.control
run
wrdata detector.txt v(ref) v(fb) v(up) v(upb) v(dn) v(dnb)
.endc
.end
