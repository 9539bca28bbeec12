ruban loop settling run, behavioural ring and divider fitted at the corner
* parameters from ruban.loop: ndiv, f_ring, kv, vstart, t_enable, t_ref, tstop, behavioural
* behavioural = 0: detector, pump, filter, bias and ring_ctrl on transistors
* behavioural = 1: detector and pump behavioural, filter on the kit's devices

.include blocks.spice
.options method=trap

vsupply vdd 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}

* detector enabled shortly before the first reference edge, as at hand-over
venable enable_bar 0 pwl(0 {vdd} {t_enable} {vdd} {t_enable + 50p} 0)
xenable pfd_en enable_bar vdd 0 sg13g2_inv_1

* reference through a kit buffer
vsource ref_drive 0 pulse(0 {vdd} {t_ref} 50p 50p {0.5/f_ref - 50p} {1/f_ref})
xref_buffer ref_mid ref_drive vdd 0 sg13g2_inv_2
xref_driver ref ref_mid vdd 0 sg13g2_inv_4
xref_wire ref 0 cparasitic c=20f

* ring and divider as one oscillator at the divided frequency, fitted at the
* preset code and read as band 0 and fine code 0; its power-down starts it,
* since its operating point is the still origin
vring_pd ring_pd 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
.model ring ring_model f_band0={f_ring/ndiv} f_band1={f_ring/ndiv} f_band2={f_ring/ndiv}
+ f_band3={f_ring/ndiv} f_band4={f_ring/ndiv} f_band5={f_ring/ndiv} f_band6={f_ring/ndiv}
+ f_band7={f_ring/ndiv} fine=0 kv={kv} gain=30 growth=1 points=50 edge_step=2p
nring vdd 0 vctrl ring_pd high high high high high high high low low low low low
+ divided p1 p2 p3 p4 p5 p6 p7 ring

* feedback through a kit buffer to the detector
xfb_buffer fb_mid divided vdd 0 sg13g2_inv_2
xfb_driver fb fb_mid vdd 0 sg13g2_inv_2
xfb_wire fb 0 cparasitic c=10f

.if (behavioural == 0)

xbias vdd 0 low nb pb vmid nbp bias
xpfd vdd 0 ref fb pfd_en up upb dn dnb pfd
xcp vdd 0 up upb dn dnb vctrl vc1 nbp low vmid cp
xctrl vdd 0 nb low low low low low vctrl vring ring_ctrl

.else

vmid vmid 0 0.6
aref [ref] [ref_digital] threshold
afbd [fb] [fb_sensed] threshold
aenable [pfd_en] [enable_digital] threshold
ahold [low] [hold] threshold
xpfd ref_digital fb_sensed enable_digital up dn pfd_model
xpump up dn hold vctrl vc1 vmid vdd 0 pump_model
cinput vctrl 0 0.12p

.endif

xlpf vctrl vc1 0 lpf
.ic v(vctrl)={vstart} v(vc1)={vstart}

.model threshold adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

.tran 20p {tstop} 0 400p

.control
run
wrdata edges.txt v(ref) v(fb) v(vctrl)
.endc
.end
