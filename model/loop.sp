ruban behavioural loop, cold start
* ndiv, the fitted block parameters and the times come from
* ruban.model, which also copies blocks.spice and writes pump.spice beside the deck

.include blocks.spice
.include pump.spice
.options method=trap

vdd vdd 0 {vdd}
vmid vmid 0 {vmid}

* reference
vref ref_level 0 pulse(0 {vdd} {t_ref} 10p 10p {0.5/f_ref - 10p} {1/f_ref})
aref [ref_level] [ref] threshold

* ring and ring_ctrl
.model ring ring_fitted vmid={vmid} points={points}
+ f0_n0={f0_n0} f0_n16={f0_n16} f0_n31={f0_n31} kv0={kv0} kq0={kq0}
+ f1_n0={f1_n0} f1_n16={f1_n16} f1_n31={f1_n31} kv1={kv1} kq1={kq1}
+ f2_n0={f2_n0} f2_n16={f2_n16} f2_n31={f2_n31} kv2={kv2} kq2={kq2}
+ f3_n0={f3_n0} f3_n16={f3_n16} f3_n31={f3_n31} kv3={kv3} kq3={kq3}
+ f4_n0={f4_n0} f4_n16={f4_n16} f4_n31={f4_n31} kv4={kv4} kq4={kq4}
+ f5_n0={f5_n0} f5_n16={f5_n16} f5_n31={f5_n31} kv5={kv5} kq5={kq5}
+ f6_n0={f6_n0} f6_n16={f6_n16} f6_n31={f6_n31} kv6={kv6} kq6={kq6}
+ f7_n0={f7_n0} f7_n16={f7_n16} f7_n31={f7_n31} kv7={kv7} kq7={kq7}
nring vdd 0 vctrl pd_level b0_level b1_level b2_level b3_level b4_level b5_level b6_level
+ n0_level n1_level n2_level n3_level n4_level p0 p1 p2 p3 p4 p5 p6 p7 ring
* the phase buffers delay the ring's nodes to the sampler as on the transistors, where the
* clock buffers also take the ring's nodes, so the sampled phase and the count captures keep
* their measured timing against each other
aphase [p0 p1 p2 p3 p4 p5 p6 p7] [ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7] phase_buffer
.model phase_buffer adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay={phase_delay} fall_delay={phase_delay}

* clock buffers to the divider and the count captures
aring [p0 p4] [ring0 ring4] threshold
aclock0 ring0 clk0 clock_buffer
aclock4 ring4 clk4 clock_buffer
.model clock_buffer d_buffer rise_delay={clock_delay} fall_delay={clock_delay}

* divider, sampler, detector, pump and filter
xdivider clk0 div_rst ndiv0 ndiv1 ndiv2 ndiv3 fb c0 c1 c2 c3 c4 c5 divider_model
+ flop_delay={divider_delay} count_delay={count_delay}
xsampler ref ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 clk0 clk4 c0 c1 c2 c3 c4 c5
+ s0 s1 s2 s3 s4 s5 s6 s7 k0 k1 k2 k3 k4 k5 j0 j1 j2 j3 j4 j5 sampler_model flop_delay={sampler_delay}
xpfd ref fb pfd_en up dn pfd_model flop_delay={detector_delay} clear_delay={clear_delay}
+ reset_delay={reset_delay}
xpump up dn hold vctrl vc1 vmid vdd 0 pump_fitted
xlpf vctrl vc1 0 lpf
* pump output and ring_ctrl input, measured with the filter
cinput vctrl 0 {control_load}

vreset reset_level 0 pwl(0 0 {t_reset} 0 {t_reset + 10p} {vdd})
areset [reset_level] [rst_n] threshold

actrl [ref rst_n s0 s1 s2 s3 s4 s5 s6 s7 k0 k1 k2 k3 k4 k5 j0 j1 j2 j3 j4 j5]
+ [b0 b1 b2 b3 b4 b5 b6 n0 n1 n2 n3 n4 ndiv0 ndiv1 ndiv2 ndiv3
+ hold pfd_en div_rst pd lock lol cal_fail] ruban_ctrl

* code as levels for the ring
alevel [b0 b1 b2 b3 b4 b5 b6 n0 n1 n2 n3 n4]
+ [b0_level b1_level b2_level b3_level b4_level b5_level b6_level
+ n0_level n1_level n2_level n3_level n4_level] level
* an unknown pd keeps the ring powered down. The ring also stops a set time after
* lock, or after the first hand-over in a run for the acquired code alone, which
* ends the costly part of the run; nothing after that is measured.
* The stop is latched, since the controller drops lock once the ring stops.
aone [vdd] [one] threshold
arelease hold released stop_inverter
alock_end lock lock_end lock_delay
arelease_end released release_end release_delay
alock_stop one lock_end NULL NULL lock_stopped NULL stop_flop
arelease_stop one release_end NULL NULL release_stopped NULL stop_flop
aend [pd lock_stopped release_stopped] pd_end stop_or
apd [pd_end] [pd_level] pd_level
.model stop_inverter d_inverter rise_delay=1p fall_delay=1p
.model lock_delay d_buffer rise_delay={stop_after_lock} fall_delay=1p
.model release_delay d_buffer rise_delay={stop_after_release} fall_delay=1p
.model stop_flop d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p
.model stop_or d_or rise_delay=1p fall_delay=1p

.model threshold adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model level dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p
.model pd_level dac_bridge out_low=0 out_high={vdd} out_undef={vdd} t_rise=20p t_fall=20p

.save v(vctrl) v(vc1)

.csparam t_stop={t_stop}
.control
tran 10p $&t_stop 0 100p
eprvcd rst_n ref fb ph0 hold pfd_en div_rst pd lock lol cal_fail b0 b1 b2 b3 b4 b5 b6 n0 n1 n2 n3 n4 > loop.vcd
set filetype=binary
write loop.raw
.endc

.end
