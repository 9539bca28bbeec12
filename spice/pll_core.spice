* ruban analog core, with the controller outside

.subckt pll_core vdd vss ref pd hold pfd_en div_rst
+ b0 b1 b2 b3 b4 b5 b6 n0 n1 n2 n3 n4 nd0 nd1 nd2 nd3
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7
+ s0 s1 s2 s3 s4 s5 s6 s7 k0 k1 k2 k3 k4 k5 j0 j1 j2 j3 j4 j5
+ fb vctrl

* bias, the ring from nb and the pump from its own rppd core on nbp
xbias vdd vss pd nb pb vmid nbp bias

* detector, pump, filter
xpfd vdd vss ref fb pfd_en up upb dn dnb pfd
xcp vdd vss up upb dn dnb vctrl vc1 nbp hold vmid cp
xlpf vctrl vc1 vss lpf

* oscillator
xctrl vdd vss nb n0 n1 n2 n3 n4 vctrl vring ring_ctrl
xring vring vss b0 b1 b2 b3 b4 b5 b6 p0 p1 p2 p3 p4 p5 p6 p7 ring

* phase buffers, one on each node pair
xph0 vdd vss p0 p4 ph0 phase_buf
xph1 vdd vss p1 p5 ph1 phase_buf
xph2 vdd vss p2 p6 ph2 phase_buf
xph3 vdd vss p3 p7 ph3 phase_buf
xph4 vdd vss p4 p0 ph4 phase_buf
xph5 vdd vss p5 p1 ph5 phase_buf
xph6 vdd vss p6 p2 ph6 phase_buf
xph7 vdd vss p7 p3 ph7 phase_buf

* clock buffers on nodes 0 and 4, dummies on the other six for equal node loads
xclk0 vdd vss p0 p4 clk0 clock_buf
xclk4 vdd vss p4 p0 clk4 clock_buf
xdum1 vdd vss p1 p5 dummy1 clock_buf
xdum2 vdd vss p2 p6 dummy2 clock_buf
xdum3 vdd vss p3 p7 dummy3 clock_buf
xdum5 vdd vss p5 p1 dummy5 clock_buf
xdum6 vdd vss p6 p2 dummy6 clock_buf
xdum7 vdd vss p7 p3 dummy7 clock_buf

* divider and comparator sampler
xdiv vdd vss clk0 div_rst nd0 nd1 nd2 nd3 fb c0 c1 c2 c3 c4 c5 divider
xsmp vdd vss ref ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 clk0 clk4 c0 c1 c2 c3 c4 c5
+ s0 s1 s2 s3 s4 s5 s6 s7 k0 k1 k2 k3 k4 k5 j0 j1 j2 j3 j4 j5 sampler

* wire estimates between blocks
xw_nb nb vss cparasitic c=20f
xw_nbp nbp vss cparasitic c=20f
xw_vmid vmid vss cparasitic c=15f
xw_up up vss cparasitic c=4f
xw_upb upb vss cparasitic c=4f
xw_dn dn vss cparasitic c=4f
xw_dnb dnb vss cparasitic c=4f
xw_vctrl vctrl vss cparasitic c=10f
xw_vring vring vss cparasitic c=10f
xw_clk0 clk0 vss cparasitic c=15f
xw_clk4 clk4 vss cparasitic c=15f
xw_fb fb vss cparasitic c=10f
xw_ph0 ph0 vss cparasitic c=8f
xw_ph1 ph1 vss cparasitic c=8f
xw_ph2 ph2 vss cparasitic c=8f
xw_ph3 ph3 vss cparasitic c=8f
xw_ph4 ph4 vss cparasitic c=8f
xw_ph5 ph5 vss cparasitic c=8f
xw_ph6 ph6 vss cparasitic c=8f
xw_ph7 ph7 vss cparasitic c=8f
xw_c0 c0 vss cparasitic c=6f
xw_c1 c1 vss cparasitic c=6f
xw_c2 c2 vss cparasitic c=6f
xw_c3 c3 vss cparasitic c=6f
xw_c4 c4 vss cparasitic c=6f
xw_c5 c5 vss cparasitic c=6f
.ends pll_core
