divider and sampler delays, with the detector and the sampler as the divider's loads
* clk0 and clk4 run at {clock} through kit inverters, the eight phases follow clk0
* by eighths of a period, the divider runs at N = 8 after its restart, and the
* reference rises at {first_ref} and again {ref_period} later, so that the sampled phase changes
.param clock=600e6 edge=50p first_ref=17.3n ref_period=2.7n release=5n
.param period={1/clock}
.options method=trap rshunt=1e10

vsupply vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}

* clocks from kit inverters, rising with their source's fall
vclk0 clock_source0 0 pulse({vdd} 0 1n {edge} {edge} {period/2 - edge} {period})
vclk4 clock_source4 0 pulse({vdd} 0 {1n + period/2} {edge} {edge} {period/2 - edge} {period})
xclk0 clk0 clock_source0 vdd_logic 0 sg13g2_inv_4
xclk4 clk4 clock_source4 vdd_logic 0 sg13g2_inv_4
xwire_clk0 clk0 0 cparasitic c=15f
xwire_clk4 clk4 0 cparasitic c=15f
vph0 source0 0 pulse({vdd} 0 {1n + 0*period/8} {edge} {edge} {period/2 - edge} {period})
vph1 source1 0 pulse({vdd} 0 {1n + 1*period/8} {edge} {edge} {period/2 - edge} {period})
vph2 source2 0 pulse({vdd} 0 {1n + 2*period/8} {edge} {edge} {period/2 - edge} {period})
vph3 source3 0 pulse({vdd} 0 {1n + 3*period/8} {edge} {edge} {period/2 - edge} {period})
vph4 source4 0 pulse({vdd} 0 {1n + 4*period/8} {edge} {edge} {period/2 - edge} {period})
vph5 source5 0 pulse({vdd} 0 {1n + 5*period/8} {edge} {edge} {period/2 - edge} {period})
vph6 source6 0 pulse({vdd} 0 {1n + 6*period/8} {edge} {edge} {period/2 - edge} {period})
vph7 source7 0 pulse({vdd} 0 {1n + 7*period/8} {edge} {edge} {period/2 - edge} {period})
xph0 ph0 source0 vdd_logic 0 sg13g2_inv_2
xph1 ph1 source1 vdd_logic 0 sg13g2_inv_2
xph2 ph2 source2 vdd_logic 0 sg13g2_inv_2
xph3 ph3 source3 vdd_logic 0 sg13g2_inv_2
xph4 ph4 source4 vdd_logic 0 sg13g2_inv_2
xph5 ph5 source5 vdd_logic 0 sg13g2_inv_2
xph6 ph6 source6 vdd_logic 0 sg13g2_inv_2
xph7 ph7 source7 vdd_logic 0 sg13g2_inv_2

* reference through a kit buffer as in the core
vref_source ref_drive 0 pulse(0 {vdd} {first_ref} {edge} {edge} {ref_period/2 - edge} {ref_period})
xref_buffer ref_mid ref_drive vdd_logic 0 sg13g2_inv_2
xref_driver ref ref_mid vdd_logic 0 sg13g2_inv_4
xref_wire ref 0 cparasitic c=20f

* divide by 8, restarted once
vrestart restart_bar 0 pwl(0 0 {release} 0 {release + edge} {vdd})
xrestart div_rst restart_bar vdd_logic 0 sg13g2_inv_1
vhigh high 0 {vdd}
vlow low 0 0

xdivider vdd 0 clk0 div_rst low low low high fb c0 c1 c2 c3 c4 c5 divider
xsampler vdd 0 ref ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 clk0 clk4 c0 c1 c2 c3 c4 c5
+ s0 s1 s2 s3 s4 s5 s6 s7 k0 k1 k2 k3 k4 k5 j0 j1 j2 j3 j4 j5 sampler
xwire_fb fb 0 cparasitic c=10f
xwire_c0 c0 0 cparasitic c=6f
xwire_c1 c1 0 cparasitic c=6f
xwire_c2 c2 0 cparasitic c=6f
xwire_c3 c3 0 cparasitic c=6f
xwire_c4 c4 0 cparasitic c=6f
xwire_c5 c5 0 cparasitic c=6f

* the detector as fb's load, idle
xpfd vdd 0 ref fb low up upb dn dnb pfd
.nodeset v(xpfd.resetb)=0

.save v(clk0) v(fb) v(c0) v(ref) v(s0) v(s1) v(s2) v(s3) v(s4) v(s5) v(s6) v(s7) v(k0) v(j0)
.tran 10p {first_ref + 1.6*ref_period} 0 {period/50}

.control
run
wrdata counter.txt v(clk0) v(fb) v(c0) v(ref) v(s0) v(s1) v(s2) v(s3) v(s4) v(s5) v(s6) v(s7) v(k0) v(j0)
.endc
.end
