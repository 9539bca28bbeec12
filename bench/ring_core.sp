ring in the whole core at a held code, detector off and vctrl held at vmid
* parameter: code; compare with bench/ring_held.sp at the same code and corner
* run from build/sim/ring_core-CORNER, where the core is three folders up

.include ../../../spice/pll_core.spice
.options method=trap rshunt=1e10
.param settle=20n periods=5 ndiv=8
.csparam settle={settle} periods={periods}

vsupply vdd 0 {vdd}
vcore vdd_core 0 {vdd}

* code and divide ratio as synthesised logic would drive them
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
xhold hold vdd 0 tie level={vdd}
xenable pfd_en vdd 0 tie level=0
xrestart div_rst vdd 0 tie level=0
xref ref vdd 0 tie level=0

xcore vdd_core 0 ref pd hold pfd_en div_rst b0 b1 b2 b3 b4 b5 b6 n0 n1 n2 n3 n4 nd0 nd1 nd2 nd3
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 s0 s1 s2 s3 s4 s5 s6 s7 k0 k1 k2 k3 k4 k5 j0 j1 j2 j3 j4 j5
+ fb vctrl pll_core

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

.ic v(xcore.p0)={vdd - 0.3} v(xcore.p4)={vdd - 0.6} v(xcore.p2)={vdd - 0.45} v(xcore.p6)={vdd - 0.45}
.save v(xcore.p0) v(xcore.p4) v(vctrl)
.tran 10p {settle + 16n} 0 20p

.control
run
let difference = v(xcore.p0) - v(xcore.p4)
let span = 0
meas tran span trig difference val=0 rise=1 td=$&settle targ difference val=0 rise=$&periods td=$&settle
if span <= 0
  echo "Error: no oscillation at the held code"
end
let megahertz = (periods - 1)/span/1e6
echo "f_core = $&megahertz"
let stop = settle + span
meas tran vctrl_core avg v(vctrl) from=$&settle to=$&stop
echo "vctrl_core = $&vctrl_core"
.endc
.end
