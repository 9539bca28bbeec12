phase and clock buffers on a stand-in ring node pair
.options method=trap
* parameters from the command line: vring (V), slope (differential crossing slope, mV/ps)
.param rate=600
.param period={1e-6/rate} edge={2*vring/(slope*1e9)}

* separate supplies so that each buffer's power can be read
vsupply vdd 0 {vdd}
vphase vdd_phase 0 {vdd}
vclock vdd_clock 0 {vdd}
vother vdd_other 0 {vdd}
vground vss 0 0

* ring stand-in: a full-swing node pair from 0 to vring through 1 kOhm
vsource_p source_p 0 pulse(0 {vring} {period/4} {edge} {edge} {period/2-edge} {period})
vsource_n source_n 0 pulse({vring} 0 {period/4} {edge} {edge} {period/2-edge} {period})
xsource_p source_p p vss rppd w=0.5e-6 l=1.9e-6 m=1 b=0
xsource_n source_n n vss rppd w=0.5e-6 l=1.9e-6 m=1 b=0
xwire_p p vss cparasitic C=5f
xwire_n n vss cparasitic C=5f

* ammeters on the measured phase buffer's pins
vsense_p p pin_p 0
vsense_n n pin_n 0

* every ring node carries four buffer inputs, as in the core
xphase vdd_phase vss pin_p pin_n ph phase_buf
xphase_other vdd_other vss n p ph_other phase_buf
xclock vdd_clock vss p n clk clock_buf
xclock_other vdd_other vss n p clk_other clock_buf

* phase loads: one sampler flop and one phy clock input
xflop q qb ph vss vdd vdd vss sg13g2_dfrbp_1
xphy phy ph vdd vss sg13g2_inv_4
xphy_wire ph vss cparasitic C=20f
xflop_other q_other qb_other ph_other vss vdd vdd vss sg13g2_dfrbp_1
xphy_other phy_other ph_other vdd vss sg13g2_inv_4
xphy_wire_other ph_other vss cparasitic C=20f

* clock on node 0 takes the divider and the k retimes, node 4 the j retimes
xdivider divider clk vdd vss sg13g2_inv_4
xdivider_wire clk vss cparasitic C=40f
xretime retime clk vdd vss sg13g2_inv_2
xretime_wire clk vss cparasitic C=20f
xretime_other retime_other clk_other vdd vss sg13g2_inv_2
xretime_wire_other clk_other vss cparasitic C=20f

.control
set rates = ( 600 400 1400 )
foreach rate $rates
  alterparam rate = $rate
  reset
  let period = 1e-6/$rate
  let step = period/400
  let stop = 8*period
  tran $&step $&stop

  let start = 4*period
  let finish = 7*period
  let supply = v(vdd)[0]
  let differential = v(p) - v(n)
  let phase_level = v(ph)/supply
  let clock_level = v(clk)/supply

  meas tran input_rise when differential=0 rise=1 td=$&start
  meas tran input_fall when differential=0 fall=1 td=$&input_rise
  meas tran phase_rise when phase_level=0.5 rise=1 td=$&input_rise
  meas tran phase_fall when phase_level=0.5 fall=1 td=$&input_fall
  meas tran phase_next when phase_level=0.5 rise=1 td=$&phase_fall
  meas tran clock_rise when clock_level=0.5 rise=1 td=$&input_rise
  meas tran clock_fall when clock_level=0.5 fall=1 td=$&input_fall
  meas tran clock_next when clock_level=0.5 rise=1 td=$&clock_fall
  meas tran phase_high max phase_level from=$&start to=$&finish
  meas tran phase_low min phase_level from=$&start to=$&finish
  meas tran clock_high max clock_level from=$&start to=$&finish
  meas tran clock_low min clock_level from=$&start to=$&finish

  let duty = 100*(phase_fall - phase_rise)/(phase_next - phase_rise)
  let clock_duty = 100*(clock_fall - clock_rise)/(clock_next - clock_rise)
  let swing = 100*(phase_high - phase_low)
  let clock_swing = 100*(clock_high - clock_low)
  echo duty_{$rate}_pct = $&duty
  echo clock_duty_{$rate}_pct = $&clock_duty
  echo swing_{$rate}_pct = $&swing
  echo clock_swing_{$rate}_pct = $&clock_swing

  if $rate = 600
    let delay_ps = 1e12*(phase_rise - input_rise)
    let delay_fall_ps = 1e12*(phase_fall - input_fall)
    let clock_delay_ps = 1e12*(clock_rise - input_rise)
    let clock_delay_fall_ps = 1e12*(clock_fall - input_fall)
    let duty_pct = duty
    let clock_duty_pct = clock_duty
    meas tran phase_current avg i(vphase) from=$&start to=$&finish
    meas tran clock_current avg i(vclock) from=$&start to=$&finish
    let power_uw = -1e6*supply*phase_current
    let clock_power_uw = -1e6*supply*clock_current

    * input charge per cycle over the swing, and the real part of the pin admittance
    meas tran node_high max v(p) from=$&start to=$&finish
    meas tran node_low min v(p) from=$&start to=$&finish
    let node_swing = node_high - node_low
    let node_mid = (node_high + node_low)/2
    let current_p = abs(i(vsense_p))
    let current_n = abs(i(vsense_n))
    meas tran charge_p avg current_p from=$&start to=$&finish
    meas tran charge_n avg current_n from=$&start to=$&finish
    let cin_inp_ff = 1e15*charge_p/(2*node_swing*$rate*1e6)
    let cin_inn_ff = 1e15*charge_n/(2*node_swing*$rate*1e6)
    let work_p = (v(p) - node_mid)*i(vsense_p)
    let work_n = (v(n) - node_mid)*i(vsense_n)
    meas tran absorbed_p avg work_p from=$&start to=$&finish
    meas tran absorbed_n avg work_n from=$&start to=$&finish
    let loss_inp_us = 1e6*8*absorbed_p/node_swing^2
    let loss_inn_us = 1e6*8*absorbed_n/node_swing^2
    let node_swing_mv = 1e3*node_swing

    print delay_ps
    print delay_fall_ps
    print duty_pct
    print power_uw
    print clock_delay_ps
    print clock_delay_fall_ps
    print clock_duty_pct
    print clock_power_uw
    print cin_inp_ff
    print cin_inn_ff
    print loss_inp_us
    print loss_inn_us
    print node_swing_mv
  end
end
.endc
.end
