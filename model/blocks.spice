.subckt pfd_model ref fb en up dn flop_delay=49p clear_delay=49p reset_delay=180p
* the flops load en and are cleared while en is low
aup en ref NULL clear up NULL pfd_flop
adn en fb NULL clear dn NULL pfd_flop
aboth [up dn] both pfd_and
aoff en off pfd_inverter
aclear [both off] clear pfd_or
* 50 ps to the output, 180 ps in the reset gate and 20 ps in the or make 250 ps reset pulses
.model pfd_flop d_dff clk_delay={flop_delay} reset_delay={clear_delay} set_delay={clear_delay}
+ rise_delay=1p fall_delay=1p
.model pfd_and d_and rise_delay={reset_delay} fall_delay={reset_delay}
.model pfd_or d_or rise_delay=20p fall_delay=20p
.model pfd_inverter d_inverter rise_delay=20p fall_delay=20p
.ends

.subckt pump_model up dn hold vctrl vc1 vmid vdd vss icp=20u headroom=0.15
abridge [up dn hold] [up_on dn_on hold_on] switch_level
.model switch_level dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=20p t_fall=20p

* pump current, falling off within headroom of either rail
bpump vss vctrl i = {icp}*(1 - v(hold_on))*(v(up_on)*tanh(v(vdd, vctrl)/{headroom})
+ - v(dn_on)*tanh(v(vctrl, vss)/{headroom}))

* hold ties both filter nodes to vmid
stie_vctrl vctrl vmid hold_on vss tie
stie_vc1 vc1 vmid hold_on vss tie
.model tie sw vt=0.5 vh=0 ron=1k roff=1e12
.ends

.subckt divider_model clk rst n0 n1 n2 n3 fb c0 c1 c2 c3 c4 c5 flop_delay=49p count_delay=49p
* count q runs from 0 to N - 1 and restarts at rst
aq0 d0 clk NULL rst q0 NULL divider_flop
aq1 d1 clk NULL rst q1 NULL divider_flop
aq2 d2 clk NULL rst q2 NULL divider_flop
aq3 d3 clk NULL rst q3 NULL divider_flop

* next count s = q + 1
as0 q0 s0 divider_inverter
as1 [q1 q0] s1 divider_xor
acarry2 [q1 q0] carry2 divider_and
as2 [q2 carry2] s2 divider_xor
acarry3 [q2 carry2] carry3 divider_and
as3 [q3 carry3] s3 divider_xor

* wrap to 0 when s = N, and fb rises with the wrap
ae0 [s0 n0] e0 divider_xnor
ae1 [s1 n1] e1 divider_xnor
ae2 [s2 n2] e2 divider_xnor
ae3 [s3 n3] e3 divider_xnor
awrap [e0 e1 e2 e3] wrap divider_and
aadvance wrap advance divider_inverter
ad0 [s0 advance] d0 divider_and
ad1 [s1 advance] d1 divider_and
ad2 [s2 advance] d2 divider_and
ad3 [s3 advance] d3 divider_and
afb wrap clk NULL rst fb NULL divider_flop

* free-running count c
ac0 nc0 clk NULL NULL c0 nc0 count_flop
ac1 c0 clk NULL NULL c1 NULL divider_toggle
ac2 [c0 c1] t2 divider_and
ac2t t2 clk NULL NULL c2 NULL divider_toggle
ac3 [t2 c2] t3 divider_and
ac3t t3 clk NULL NULL c3 NULL divider_toggle
ac4 [t3 c3] t4 divider_and
ac4t t4 clk NULL NULL c4 NULL divider_toggle
ac5 [t4 c4] t5 divider_and
ac5t t5 clk NULL NULL c5 NULL divider_toggle

.model divider_flop d_dff clk_delay={flop_delay} reset_delay={flop_delay} set_delay={flop_delay}
+ rise_delay=1p fall_delay=1p
.model count_flop d_dff clk_delay={count_delay} reset_delay={count_delay} set_delay={count_delay}
+ rise_delay=1p fall_delay=1p
.model divider_toggle d_tff clk_delay={count_delay} reset_delay={count_delay} set_delay={count_delay}
+ rise_delay=1p fall_delay=1p
.model divider_inverter d_inverter rise_delay=10p fall_delay=10p
.model divider_and d_and rise_delay=10p fall_delay=10p
.model divider_xor d_xor rise_delay=10p fall_delay=10p
.model divider_xnor d_xnor rise_delay=10p fall_delay=10p
.ends

.subckt sampler_model ref ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 clk0 clk4 c0 c1 c2 c3 c4 c5
+ s0 s1 s2 s3 s4 s5 s6 s7 k0 k1 k2 k3 k4 k5 j0 j1 j2 j3 j4 j5 flop_delay=49p
* phases at the reference edge
as0 ph0 ref NULL NULL s0 NULL sampler_flop
as1 ph1 ref NULL NULL s1 NULL sampler_flop
as2 ph2 ref NULL NULL s2 NULL sampler_flop
as3 ph3 ref NULL NULL s3 NULL sampler_flop
as4 ph4 ref NULL NULL s4 NULL sampler_flop
as5 ph5 ref NULL NULL s5 NULL sampler_flop
as6 ph6 ref NULL NULL s6 NULL sampler_flop
as7 ph7 ref NULL NULL s7 NULL sampler_flop

* count retimed on clk0 (ck) and on clk4 (cj)
ack0 c0 clk0 NULL NULL ck0 NULL sampler_flop
ack1 c1 clk0 NULL NULL ck1 NULL sampler_flop
ack2 c2 clk0 NULL NULL ck2 NULL sampler_flop
ack3 c3 clk0 NULL NULL ck3 NULL sampler_flop
ack4 c4 clk0 NULL NULL ck4 NULL sampler_flop
ack5 c5 clk0 NULL NULL ck5 NULL sampler_flop
acj0 c0 clk4 NULL NULL cj0 NULL sampler_flop
acj1 c1 clk4 NULL NULL cj1 NULL sampler_flop
acj2 c2 clk4 NULL NULL cj2 NULL sampler_flop
acj3 c3 clk4 NULL NULL cj3 NULL sampler_flop
acj4 c4 clk4 NULL NULL cj4 NULL sampler_flop
acj5 c5 clk4 NULL NULL cj5 NULL sampler_flop

* captures at the reference edge
ak0 ck0 ref NULL NULL k0 NULL sampler_flop
ak1 ck1 ref NULL NULL k1 NULL sampler_flop
ak2 ck2 ref NULL NULL k2 NULL sampler_flop
ak3 ck3 ref NULL NULL k3 NULL sampler_flop
ak4 ck4 ref NULL NULL k4 NULL sampler_flop
ak5 ck5 ref NULL NULL k5 NULL sampler_flop
aj0 cj0 ref NULL NULL j0 NULL sampler_flop
aj1 cj1 ref NULL NULL j1 NULL sampler_flop
aj2 cj2 ref NULL NULL j2 NULL sampler_flop
aj3 cj3 ref NULL NULL j3 NULL sampler_flop
aj4 cj4 ref NULL NULL j4 NULL sampler_flop
aj5 cj5 ref NULL NULL j5 NULL sampler_flop

.model sampler_flop d_dff clk_delay={flop_delay} reset_delay={flop_delay} set_delay={flop_delay}
+ rise_delay=1p fall_delay=1p
.ends
