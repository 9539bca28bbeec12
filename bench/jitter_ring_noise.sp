ring noise at bias points along the cycle, weighted by each node's impulse sensitivity
* parameters from ruban.jitter: code, fstart, fstop, per_decade; ruban.jitter adds the
* control lines that set each bias point (node and tail voltages, node weights in s/C)
.options method=trap

vsupply vdd 0 {vdd}
vin in 0 dc 0 ac 1
rin in 0 1meg

.param band={floor(code/32)}
vb0 b0 0 {band <= 0 ? vdd : 0}
vb1 b1 0 {band <= 1 ? vdd : 0}
vb2 b2 0 {band <= 2 ? vdd : 0}
vb3 b3 0 {band <= 3 ? vdd : 0}
vb4 b4 0 {band <= 4 ? vdd : 0}
vb5 b5 0 {band <= 5 ? vdd : 0}
vb6 b6 0 {band <= 6 ? vdd : 0}

* ring nodes and the tail mirror held at one bias point, so that the noise of the
* ring's own devices flows into the holding sources; out sums their currents, each
* weighted by its node's sensitivity, which keeps the correlation between nodes
xbias vdd 0 0 nb pb vmid nbp bias
xring vdd 0 nb tail b0 b1 b2 b3 b4 b5 b6 p0 p1 p2 p3 p4 p5 p6 p7 ring
vhold0 p0 0 0
vhold1 p1 0 0
vhold2 p2 0 0
vhold3 p3 0 0
vhold4 p4 0 0
vhold5 p5 0 0
vhold6 p6 0 0
vhold7 p7 0 0
vholdtail tail 0 0
hweight0 sum1 0 vhold0 0
hweight1 sum2 sum1 vhold1 0
hweight2 sum3 sum2 vhold2 0
hweight3 sum4 sum3 vhold3 0
hweight4 sum5 sum4 vhold4 0
hweight5 sum6 sum5 vhold5 0
hweight6 sum7 sum6 vhold6 0
hweight7 out sum7 vhold7 0

* buffers and their next stages, as in the transient
xph0 vdd 0 p0 p4 ph0 phase_buf
xph1 vdd 0 p1 p5 ph1 phase_buf
xph2 vdd 0 p2 p6 ph2 phase_buf
xph3 vdd 0 p3 p7 ph3 phase_buf
xph4 vdd 0 p4 p0 ph4 phase_buf
xph5 vdd 0 p5 p1 ph5 phase_buf
xph6 vdd 0 p6 p2 ph6 phase_buf
xph7 vdd 0 p7 p3 ph7 phase_buf
xl0 ph0 vdd 0 phase_load
xl1 ph1 vdd 0 phase_load
xl2 ph2 vdd 0 phase_load
xl3 ph3 vdd 0 phase_load
xl4 ph4 vdd 0 phase_load
xl5 ph5 vdd 0 phase_load
xl6 ph6 vdd 0 phase_load
xl7 ph7 vdd 0 phase_load
xclk0 vdd 0 p0 p4 clk0 clock_buf
xclk4 vdd 0 p4 p0 clk4 clock_buf
xdum1 vdd 0 p1 p5 dummy1 clock_buf
xdum2 vdd 0 p2 p6 dummy2 clock_buf
xdum3 vdd 0 p3 p7 dummy3 clock_buf
xdum5 vdd 0 p5 p1 dummy5 clock_buf
xdum6 vdd 0 p6 p2 dummy6 clock_buf
xdum7 vdd 0 p7 p3 dummy7 clock_buf
xw_clk0 clk0 0 cparasitic c=70f
xw_clk4 clk4 0 cparasitic c=40f

.subckt phase_load in vdd vss
xphy phy in vdd vss sg13g2_inv_4
xflop flop in vdd vss sg13g2_inv_1
xwire in vss cparasitic c=28f
.ends

.csparam fstart={fstart} fstop={fstop} per_decade={per_decade}

.control
.endc
.end
