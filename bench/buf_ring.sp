phase and clock buffers on the ring at band 4, fine code 16
.options method=trap
.param unit=10u

vring vdd_ring 0 {vdd}
vcontrol vdd_control 0 {vdd}
vphase vdd_phase 0 {vdd}
vclock vdd_clock 0 {vdd}
vdummy vdd_dummy 0 {vdd}
vlogic vdd 0 {vdd}

* nb stand-in: 10 uA into one unit diode
xbias_resistor vdd nb 0 rppd w=1e-6 l={(vdd-0.41)/unit*0.96e-6/260} m=1 b=0
xbias_diode nb nb 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbias_wire nb 0 cparasitic C=20f

* codes held: band 4, n = 16, vctrl at its acquisition value
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 {vdd}
vb5 b5 0 {vdd}
vb6 b6 0 {vdd}
vn0 n0 0 0
vn1 n1 0 0
vn2 n2 0 0
vn3 n3 0 0
vn4 n4 0 {vdd}
vfilter filter 0 0.6
xfilter filter vctrl 0 rppd w=1e-6 l=3.7e-6 m=1 b=0

xcontrol vdd_control 0 nb n0 n1 n2 n3 n4 vctrl tail ring_ctrl
xring vdd_ring 0 nb tail b0 b1 b2 b3 b4 b5 b6 p0 p1 p2 p3 p4 p5 p6 p7 ring
xtail_wire tail 0 cparasitic C=10f
xvctrl_wire vctrl 0 cparasitic C=10f

* ring node wires to the buffers
xnode_wire0 p0 0 cparasitic C=5f
xnode_wire1 p1 0 cparasitic C=5f
xnode_wire2 p2 0 cparasitic C=5f
xnode_wire3 p3 0 cparasitic C=5f
xnode_wire4 p4 0 cparasitic C=5f
xnode_wire5 p5 0 cparasitic C=5f
xnode_wire6 p6 0 cparasitic C=5f
xnode_wire7 p7 0 cparasitic C=5f

* eight phase buffers, each with one sampler flop and one phy input
xphase0 vdd_phase 0 p0 p4 ph0 phase_buf
xphase1 vdd_phase 0 p1 p5 ph1 phase_buf
xphase2 vdd_phase 0 p2 p6 ph2 phase_buf
xphase3 vdd_phase 0 p3 p7 ph3 phase_buf
xphase4 vdd_phase 0 p4 p0 ph4 phase_buf
xphase5 vdd_phase 0 p5 p1 ph5 phase_buf
xphase6 vdd_phase 0 p6 p2 ph6 phase_buf
xphase7 vdd_phase 0 p7 p3 ph7 phase_buf
.subckt phase_load ph vdd vss
xflop q qb vss ph vdd vdd vss sg13g2_dfrbp_1
xphy phy ph vdd vss sg13g2_inv_4
xwire ph vss cparasitic C=20f
.ends
xload0 ph0 vdd 0 phase_load
xload1 ph1 vdd 0 phase_load
xload2 ph2 vdd 0 phase_load
xload3 ph3 vdd 0 phase_load
xload4 ph4 vdd 0 phase_load
xload5 ph5 vdd 0 phase_load
xload6 ph6 vdd 0 phase_load
xload7 ph7 vdd 0 phase_load

* clock buffers on nodes 0 and 4, dummies with open outputs elsewhere
xclock0 vdd_clock 0 p0 p4 clk0 clock_buf
xclock4 vdd_clock 0 p4 p0 clk4 clock_buf
xdummy1 vdd_dummy 0 p1 p5 open1 clock_buf
xdummy2 vdd_dummy 0 p2 p6 open2 clock_buf
xdummy3 vdd_dummy 0 p3 p7 open3 clock_buf
xdummy5 vdd_dummy 0 p5 p1 open5 clock_buf
xdummy6 vdd_dummy 0 p6 p2 open6 clock_buf
xdummy7 vdd_dummy 0 p7 p3 open7 clock_buf
xdivider divider clk0 vdd 0 sg13g2_inv_4
xdivider_wire clk0 0 cparasitic C=40f
xretime_k retime_k clk0 vdd 0 sg13g2_inv_2
xretime_k_wire clk0 0 cparasitic C=20f
xretime_j retime_j clk4 vdd 0 sg13g2_inv_2
xretime_j_wire clk4 0 cparasitic C=20f

.ic v(p0)=0.9 v(p4)=0.6
.tran 5p 24n 0 5p

.control
run
let supply = v(vdd)[0]
let start = 14n
let finish = 24n

* phase edges in ring order, each searched after the one before
let previous = start
let edges = vector(9)
let nodes = vector(9)
let k = 0
foreach i 0 1 2 3 4 5 6 7 0
  let level = v(ph{$i})/supply
  meas tran edge when level=0.5 rise=1 td=$&previous
  let edges[k] = edge
  let previous = edge
  unlet edge
  let k = k + 1
end
let previous = start
let k = 0
foreach i 0 1 2 3 4 5 6 7 0
  let opposite = (k + 4) % 8
  let crossing_level = v(p{$i}) - v(p$&opposite)
  meas tran crossing when crossing_level=0 rise=1 td=$&previous
  let nodes[k] = crossing
  let previous = crossing
  unlet crossing
  let k = k + 1
end
let period = edges[8] - edges[0]
let step = period/8
let spacing_error = abs(edges[1,8] - edges[0,7] - step)
let node_spacing_error = abs(nodes[1,8] - nodes[0,7] - step)
let freq_mhz = 1e-6/period
let spacing_error_ps = 1e12*vecmax(spacing_error)
let node_spacing_error_ps = 1e12*vecmax(node_spacing_error)
let first_edge = edges[0]
let first_node = nodes[0]
let delay_ps = 1e12*(first_edge - first_node)

let clock_level = v(clk0)/supply
meas tran clock_edge when clock_level=0.5 rise=1 td=$&first_node
let clock_delay_ps = 1e12*(clock_edge - first_node)
let phase_level = v(ph0)/supply
meas tran phase_fall when phase_level=0.5 fall=1 td=$&first_edge
let duty_pct = 100*(phase_fall - first_edge)/period

let difference = v(p0) - v(p4)
let slope = deriv(difference)
meas tran crossing_slope find slope when difference=0 rise=1 td=$&start
let node_slope_mv_ps = 1e-9*crossing_slope
meas tran node_high max v(p0) from=$&start to=$&finish
meas tran node_low min v(p0) from=$&start to=$&finish
let node_swing_mv = 1e3*(node_high - node_low)

meas tran phase_current avg i(vphase) from=$&start to=$&finish
meas tran clock_current avg i(vclock) from=$&start to=$&finish
meas tran dummy_current avg i(vdummy) from=$&start to=$&finish
let phase_power_uw = -1e6*supply*phase_current
let clock_power_uw = -1e6*supply*clock_current
let dummy_power_uw = -1e6*supply*dummy_current
let buffers_power_uw = phase_power_uw + clock_power_uw + dummy_power_uw

print freq_mhz
print node_slope_mv_ps
print node_swing_mv
print delay_ps
print clock_delay_ps
print duty_pct
print spacing_error_ps
print node_spacing_error_ps
print phase_power_uw
print clock_power_uw
print dummy_power_uw
print buffers_power_uw
.endc
.end
