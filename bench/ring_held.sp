ring at a held code: vctrl tied to vmid as in hold, frequency after the ring has settled
* parameter from ruban.ring: code
.options method=trap
.param settle=20n window=15n
.csparam settle={settle} window={window}

vsupply vdd 0 {vdd}
xbias vdd 0 0 nb pb vmid nbp bias
xw_nb nb 0 cparasitic c=20f
xw_nbp nbp 0 cparasitic c=20f
xw_vmid vmid 0 cparasitic c=15f

* code bits as synthesised logic drives them
.param band={floor(code/32)} fine={code - 32*floor(code/32)}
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
xn0 n0 vdd 0 tie level={vdd*(fine - 2*floor(fine/2))}
xn1 n1 vdd 0 tie level={vdd*(floor(fine/2) - 2*floor(fine/4))}
xn2 n2 vdd 0 tie level={vdd*(floor(fine/4) - 2*floor(fine/8))}
xn3 n3 vdd 0 tie level={vdd*(floor(fine/8) - 2*floor(fine/16))}
xn4 n4 vdd 0 tie level={vdd*(floor(fine/16) - 2*floor(fine/32))}

* vctrl held at vmid through about 1 kOhm, as through the pump's hold gate
xhold vmid vctrl 0 rppd w=0.5e-6 l=1.7e-6 b=0 m=1

xctrl vdd 0 nb n0 n1 n2 n3 n4 vctrl vring ring_ctrl
xring vring 0 b0 b1 b2 b3 b4 b5 b6 p0 p1 p2 p3 p4 p5 p6 p7 ring
xw_vring vring 0 cparasitic c=10f
xw_vctrl vctrl 0 cparasitic c=10f

* the core's loads on every node
.include bench/core_loads.spice
xloads vdd vdd 0 p0 p1 p2 p3 p4 p5 p6 p7 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 clk0 clk4 core_loads

* the ring starts off balance
.ic v(p0)=0.6 v(p4)=0 v(p2)=0.3 v(p6)=0.3
.tran 10p {settle + 16n} 0 20p

.control
run
let stop = settle + window
echo "start_held = $&settle"
echo "stop_held = $&stop"
meas tran vctrl_held avg v(vctrl) from=$&settle to=$&stop
echo "vctrl_held = $&vctrl_held"
wrdata held.txt v(p0) v(p4) v(vring)
.endc
.end
