ring noise at bias points along the cycle, weighted by each node's impulse sensitivity
* parameters from ruban.jitter: code, fstart, fstop, per_decade; ruban.jitter adds the
* control lines that set each bias point (node and vring voltages, node weights in s/C)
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

* ring nodes and vring held at one bias point, so that the noise of the ring's
* own devices flows into the holding sources; out sums their currents, each
* weighted by its node's sensitivity, which keeps the correlation between nodes.
* A device's current out of vring is charge that the ring control no longer
* delivers, so vring's weight is minus the current sensitivity over f
xring vring 0 b0 b1 b2 b3 b4 b5 b6 p0 p1 p2 p3 p4 p5 p6 p7 ring
vhold0 p0 0 0
vhold1 p1 0 0
vhold2 p2 0 0
vhold3 p3 0 0
vhold4 p4 0 0
vhold5 p5 0 0
vhold6 p6 0 0
vhold7 p7 0 0
vholdvring vring 0 0
hweight0 sum1 0 vhold0 0
hweight1 sum2 sum1 vhold1 0
hweight2 sum3 sum2 vhold2 0
hweight3 sum4 sum3 vhold3 0
hweight4 sum5 sum4 vhold4 0
hweight5 sum6 sum5 vhold5 0
hweight6 sum7 sum6 vhold6 0
hweight7 sum8 sum7 vhold7 0
hweightvring out sum8 vholdvring 0

* the core's loads on every node
.include bench/core_loads.spice
xloads vdd vdd 0 p0 p1 p2 p3 p4 p5 p6 p7 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 clk0 clk4 core_loads

.csparam fstart={fstart} fstop={fstop} per_decade={per_decade}

.control
.endc
.end
