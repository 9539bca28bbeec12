ruban loop on transistors, started in lock
* parameters from ruban.loop: ndiv, code, f_ref, vstart, running, t_release, t_enable, t_ref, tstop, step
* the analog core is spice/pll_core.spice, the code and control are tied off

.include pll_core.spice
* the divider's dynamic nodes need a shunt for the operating point at fast; 10 GOhm
* leaves under 0.1 nA on vctrl and 0.2 mV on the filtered bias
.options method=trap rshunt=1e10

vsupply vdd 0 {vdd}
vlow low 0 0
vhigh high 0 {vdd}

* reference through a kit buffer
vsource ref_drive 0 pulse(0 {vdd} {t_ref} 50p 50p {0.5/f_ref - 50p} {1/f_ref})
xref_buffer ref_mid ref_drive vdd 0 sg13g2_inv_2
xref_driver ref ref_mid vdd 0 sg13g2_inv_4
xref_wire ref 0 cparasitic c=20f

* code and control as synthesised logic would drive them
.param band={floor(code/32)} fine={code - 32*floor(code/32)}
.func bit(value, index) {floor(value/2**index) - 2*floor(value/2**(index + 1))}
.subckt tie out vdd vss level=0
vlevel in vss {level}
xdrive out in_bar vdd vss sg13g2_inv_1
xinvert in_bar in vdd vss sg13g2_inv_1
.ends
xb0 b0 vdd 0 tie level={band <= 0 ? vdd : 0}
xb1 b1 vdd 0 tie level={band <= 1 ? vdd : 0}
xb2 b2 vdd 0 tie level={band <= 2 ? vdd : 0}
xb3 b3 vdd 0 tie level={band <= 3 ? vdd : 0}
xb4 b4 vdd 0 tie level={band <= 4 ? vdd : 0}
xb5 b5 vdd 0 tie level={band <= 5 ? vdd : 0}
xb6 b6 vdd 0 tie level={band <= 6 ? vdd : 0}
xn0 n0 vdd 0 tie level={vdd*bit(fine, 0)}
xn1 n1 vdd 0 tie level={vdd*bit(fine, 1)}
xn2 n2 vdd 0 tie level={vdd*bit(fine, 2)}
xn3 n3 vdd 0 tie level={vdd*bit(fine, 3)}
xn4 n4 vdd 0 tie level={vdd*bit(fine, 4)}
xd0 nd0 vdd 0 tie level={vdd*bit(ndiv, 0)}
xd1 nd1 vdd 0 tie level={vdd*bit(ndiv, 1)}
xd2 nd2 vdd 0 tie level={vdd*bit(ndiv, 2)}
xd3 nd3 vdd 0 tie level={vdd*bit(ndiv, 3)}
xpd pd vdd 0 tie level=0
xhold hold vdd 0 tie level=0
* detector enabled shortly before the first reference edge, as at hand-over
venable enable_bar 0 pwl(0 {vdd} {t_enable} {vdd} {t_enable + 50p} 0)
xenable pfd_en enable_bar vdd 0 sg13g2_inv_1

* divider restart once the ring runs, as the sequencer does; a run that
* continues from a saved state starts with the divider running
vrestart restart_bar 0 pwl(0 {vdd*running} {t_release} {vdd*running} {t_release + 50p} {vdd})
xrestart div_rst restart_bar vdd 0 sg13g2_inv_1

vcore vdd_core 0 {vdd}
xcore vdd_core 0 ref pd hold pfd_en div_rst b0 b1 b2 b3 b4 b5 b6 n0 n1 n2 n3 n4 nd0 nd1 nd2 nd3
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 s0 s1 s2 s3 s4 s5 s6 s7 k0 k1 k2 k3 k4 k5 j0 j1 j2 j3 j4 j5
+ fb vctrl pll_core

* what fb drives outside the core: nothing, or the controller's input
.include fb_load.spice

* phy clock inputs on the eight phases
.subckt phy_clock in vdd vss
xinput out in vdd vss sg13g2_inv_4
xwire in vss cparasitic c=20f
.ends
xphy0 ph0 vdd 0 phy_clock
xphy1 ph1 vdd 0 phy_clock
xphy2 ph2 vdd 0 phy_clock
xphy3 ph3 vdd 0 phy_clock
xphy4 ph4 vdd 0 phy_clock
xphy5 ph5 vdd 0 phy_clock
xphy6 ph6 vdd 0 phy_clock
xphy7 ph7 vdd 0 phy_clock

* start state written by ruban.loop: the ring off balance with the filter at
* vstart, or the node voltages at the end of an earlier run with vctrl and vc1
* set to vstart
.include start.ic

* only what the measurement reads is kept: a 2 us run of the whole core would
* otherwise hold every node, several GB
.save v(ref) v(fb) v(vctrl) v(xcore.vc1) i(vcore) v(ph0) v(s0) v(s1) v(s2) v(s3) v(s4) v(s5) v(s6) v(s7)
+ v(k0) v(k1) v(k2) v(k3) v(k4) v(k5) v(j0) v(j1) v(j2) v(j3) v(j4) v(j5)

.tran 10p {tstop} 0 {step}

.control
run
wrdata edges.txt v(ref) v(fb) v(vctrl) i(vcore) v(ph0)
wrdata filter.txt v(vctrl) v(xcore.vc1)
wrdata words.txt v(s0) v(s1) v(s2) v(s3) v(s4) v(s5) v(s6) v(s7)
+ v(k0) v(k1) v(k2) v(k3) v(k4) v(k5) v(j0) v(j1) v(j2) v(j3) v(j4) v(j5)
wrnodev final.ic
.endc
.end
