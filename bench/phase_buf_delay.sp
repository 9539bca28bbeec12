phase buffer delay on a full-swing differential edge of a given crossing slope
.options method=trap
* parameters from ruban.phase_buf: vring (V), slope (differential, mV/ps)
.param rate=600e6 period={1/rate} edge={2*vring/(slope*1e9)}

vsupply vdd 0 {vdd}
vsource_p source_p 0 pulse(0 {vring} {period/4} {edge} {edge} {period/2-edge} {period})
vsource_n source_n 0 pulse({vring} 0 {period/4} {edge} {edge} {period/2-edge} {period})
xsource_p source_p p 0 rppd w=0.5e-6 l=1.9e-6 m=1 b=0
xsource_n source_n n 0 rppd w=0.5e-6 l=1.9e-6 m=1 b=0
xwire_p p 0 cparasitic C=5f
xwire_n n 0 cparasitic C=5f

* every node carries four buffer inputs
xbuffer vdd 0 p n out phase_buf
xopposite vdd 0 n p opposite phase_buf
xclock vdd 0 p n clock clock_buf
xclock_opposite vdd 0 n p clock_opposite clock_buf

* phase loads: one sampler flop and one phy clock input
xflop q qb out 0 vdd vdd 0 sg13g2_dfrbp_1
xphy phy out vdd 0 sg13g2_inv_4
xphy_wire out 0 cparasitic C=20f
xflop_opposite q_opposite qb_opposite opposite 0 vdd vdd 0 sg13g2_dfrbp_1
xphy_opposite phy_opposite opposite vdd 0 sg13g2_inv_4
xphy_wire_opposite opposite 0 cparasitic C=20f

.control
let period = 1/600e6
let step = period/400
let stop = 4*period
tran $&step $&stop
let start = 2*period
let difference = v(p) - v(n)
let level = v(out)/v(vdd)
meas tran input_rise when difference=0 rise=1 td=$&start
meas tran input_fall when difference=0 fall=1 td=$&input_rise
meas tran output_rise when level=0.5 rise=1 td=$&input_rise
meas tran output_fall when level=0.5 fall=1 td=$&input_fall
meas tran below when difference=-0.05 rise=1 td=$&start
meas tran above when difference=0.05 rise=1 td=$&start
let delay_ps = 1e12*(output_rise - input_rise)
let delay_fall_ps = 1e12*(output_fall - input_fall)
let slope_mv_ps = 1e-9*0.1/(above - below)
print delay_ps
print delay_fall_ps
print slope_mv_ps
.endc
.end
