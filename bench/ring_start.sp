ring start from its static latched state at the lowest code and control
* one ring on its bias, fine code 0, vctrl at 0.35 V and the core's loads on
* every node; parameters from ruban.ring: band 0 connects every capacitor and
* band 7 none, odd = 0 starts with the even nodes high, odd = 1 with the odd ones.
* Each case is a deck of its own, so that each ring takes its own time steps.
.options method=trap
.param stop=80n

vsupply vdd 0 {vdd}
vpd pd_bar 0 {vdd}
xdrive_pd pd pd_bar vdd 0 sg13g2_inv_2
xbias vdd 0 pd nb pb vmid nbp bias
xw_nb nb 0 cparasitic c=20f
vcontrol control 0 0.35
vbands bands 0 {band == 0 ? vdd : 0}

.include bench/core_loads.spice
xfilter control vctrl 0 rppd w=0.5e-6 l=13.7e-6 b=3 m=1
xctrl vdd 0 nb 0 0 0 0 0 vctrl vring ring_ctrl
xring vring 0 bands bands bands bands bands bands bands p0 p1 p2 p3 p4 p5 p6 p7 ring
xw_vring vring 0 cparasitic c=10f
xw_vctrl vctrl 0 cparasitic c=10f
xloads vdd vdd 0 p0 p1 p2 p3 p4 p5 p6 p7 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 clk0 clk4 core_loads

* a latch holds every node at a rail with each pair equal, the even nodes high
* or the odd ones
.ic v(p0)={odd ? 0 : 0.7} v(p2)={odd ? 0 : 0.7} v(p4)={odd ? 0 : 0.7} v(p6)={odd ? 0 : 0.7}
.ic v(p1)={odd ? 0.7 : 0} v(p3)={odd ? 0.7 : 0} v(p5)={odd ? 0.7 : 0} v(p7)={odd ? 0.7 : 0} v(vring)=0.7
.tran 10p {stop} 0 25p

.control
run
wrdata start.txt v(p0) v(p4) v(vring)
.endc
.end
