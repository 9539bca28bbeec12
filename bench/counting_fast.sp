divider and sampler at the ring's top rate, fed through the core's phase and clock buffers
.param rate=1400 amp=0.28 cm=0.7
.param cycles={floor(rate*20e-3)}
* the reference moves 0.875 phase steps a window against the ring, so that eleven
* windows sample every phase position at least once
.param phase_step=0.875
.param period={20n/(cycles+phase_step/8)}
.param freq={1/period}
.param nbit0=0 nbit1=0 windows=11 short_run=70n
.param edge=50p release=5.2n ref_first=8n

.csparam supply={vdd}
.csparam ring_period={period}
.csparam step_advance={8*cycles+phase_step}
.csparam window_count={windows}
.csparam reset_release={release}
.csparam reference_first={ref_first}
.csparam short_stop={short_run}

* the supplies rise from 0 V in 1 ns, so the operating point is the unpowered one: with
* the supplies up, 10 GOhm and 1 TOhm shunts on the divider's floating dynamic nodes
* each left one of the two ff crossings without an operating point
.options method=trap rshunt=1e12

vsupply vdd 0 pwl(0 0 1n {vdd})
vdrive drive 0 pwl(0 0 1n {vdd})

* ring stand-in: eight nodes 45 degrees apart through about 1 kOhm each, amp is the
* differential amplitude of a node pair
vnode0 source0 0 sin({cm} {amp/2} {freq} 0 0 0)
vnode1 source1 0 sin({cm} {amp/2} {freq} 0 0 -45)
vnode2 source2 0 sin({cm} {amp/2} {freq} 0 0 -90)
vnode3 source3 0 sin({cm} {amp/2} {freq} 0 0 -135)
vnode4 source4 0 sin({cm} {amp/2} {freq} 0 0 -180)
vnode5 source5 0 sin({cm} {amp/2} {freq} 0 0 -225)
vnode6 source6 0 sin({cm} {amp/2} {freq} 0 0 -270)
vnode7 source7 0 sin({cm} {amp/2} {freq} 0 0 -315)
xsource0 source0 p0 0 rppd w=0.5e-6 l=1.9e-6 m=1 b=0
xsource1 source1 p1 0 rppd w=0.5e-6 l=1.9e-6 m=1 b=0
xsource2 source2 p2 0 rppd w=0.5e-6 l=1.9e-6 m=1 b=0
xsource3 source3 p3 0 rppd w=0.5e-6 l=1.9e-6 m=1 b=0
xsource4 source4 p4 0 rppd w=0.5e-6 l=1.9e-6 m=1 b=0
xsource5 source5 p5 0 rppd w=0.5e-6 l=1.9e-6 m=1 b=0
xsource6 source6 p6 0 rppd w=0.5e-6 l=1.9e-6 m=1 b=0
xsource7 source7 p7 0 rppd w=0.5e-6 l=1.9e-6 m=1 b=0
xnode_wire0 p0 0 cparasitic C=5f
xnode_wire1 p1 0 cparasitic C=5f
xnode_wire2 p2 0 cparasitic C=5f
xnode_wire3 p3 0 cparasitic C=5f
xnode_wire4 p4 0 cparasitic C=5f
xnode_wire5 p5 0 cparasitic C=5f
xnode_wire6 p6 0 cparasitic C=5f
xnode_wire7 p7 0 cparasitic C=5f

* buffers as in pll_core
xph0 vdd 0 p0 p4 ph0 phase_buf
xph1 vdd 0 p1 p5 ph1 phase_buf
xph2 vdd 0 p2 p6 ph2 phase_buf
xph3 vdd 0 p3 p7 ph3 phase_buf
xph4 vdd 0 p4 p0 ph4 phase_buf
xph5 vdd 0 p5 p1 ph5 phase_buf
xph6 vdd 0 p6 p2 ph6 phase_buf
xph7 vdd 0 p7 p3 ph7 phase_buf
xclk0 vdd 0 p0 p4 clk0 clock_buf
xclk4 vdd 0 p4 p0 clk4 clock_buf
xdum1 vdd 0 p1 p5 dummy1 clock_buf
xdum2 vdd 0 p2 p6 dummy2 clock_buf
xdum3 vdd 0 p3 p7 dummy3 clock_buf
xdum5 vdd 0 p5 p1 dummy5 clock_buf
xdum6 vdd 0 p6 p2 dummy6 clock_buf
xdum7 vdd 0 p7 p3 dummy7 clock_buf

* phase loads: a phy clock input and its route
xphy0 phy0 ph0 vdd 0 sg13g2_inv_4
xphy1 phy1 ph1 vdd 0 sg13g2_inv_4
xphy2 phy2 ph2 vdd 0 sg13g2_inv_4
xphy3 phy3 ph3 vdd 0 sg13g2_inv_4
xphy4 phy4 ph4 vdd 0 sg13g2_inv_4
xphy5 phy5 ph5 vdd 0 sg13g2_inv_4
xphy6 phy6 ph6 vdd 0 sg13g2_inv_4
xphy7 phy7 ph7 vdd 0 sg13g2_inv_4
xphase_wire0 ph0 0 cparasitic C=20f
xphase_wire1 ph1 0 cparasitic C=20f
xphase_wire2 ph2 0 cparasitic C=20f
xphase_wire3 ph3 0 cparasitic C=20f
xphase_wire4 ph4 0 cparasitic C=20f
xphase_wire5 ph5 0 cparasitic C=20f
xphase_wire6 ph6 0 cparasitic C=20f
xphase_wire7 ph7 0 cparasitic C=20f
xclock_wire0 clk0 0 cparasitic C=15f
xclock_wire4 clk4 0 cparasitic C=15f

* divide ratio 8 + n, and reset released after the buffers have started
vn0 n0in 0 {vdd*(1-nbit0)}
vn1 n1in 0 {vdd*(1-nbit1)}
vn2 n2in 0 {vdd}
vn3 n3in 0 {vdd}
xn0 n0 n0in drive 0 sg13g2_inv_1
xn1 n1 n1in drive 0 sg13g2_inv_1
xn2 n2 n2in drive 0 sg13g2_inv_1
xn3 n3 n3in drive 0 sg13g2_inv_1
vrst rstin 0 pwl(0 {vdd} {release} {vdd} {release+edge} 0)
xrstfirst rstmid rstin drive 0 sg13g2_inv_1
xrstbuf rst rstmid drive 0 sg13g2_inv_1

xdiv vdd 0 clk0 rst n0 n1 n2 n3 fb c0 c1 c2 c3 c4 c5 divider
xcount_wire0 c0 0 cparasitic C=6f
xcount_wire1 c1 0 cparasitic C=6f
xcount_wire2 c2 0 cparasitic C=6f
xcount_wire3 c3 0 cparasitic C=6f
xcount_wire4 c4 0 cparasitic C=6f
xcount_wire5 c5 0 cparasitic C=6f

* detector flop clock on fb
xpfd q qn fb drive drive drive 0 sg13g2_dfrbp_1
xfb_wire fb 0 cparasitic C=10f

* reference at 50 MHz
vref ref_source 0 pulse({vdd} 0 {ref_first} {edge} {edge} {10n-edge} 20n)
xref ref ref_source drive 0 sg13g2_inv_4

xsmp vdd 0 ref ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 clk0 clk4 c0 c1 c2 c3 c4 c5
+ s0 s1 s2 s3 s4 s5 s6 s7 k0 k1 k2 k3 k4 k5 j0 j1 j2 j3 j4 j5 sampler

* controller inputs: a flop's d pin and 100 um of route
xload_s0 s0 0 cparasitic C=12f
xload_s1 s1 0 cparasitic C=12f
xload_s2 s2 0 cparasitic C=12f
xload_s3 s3 0 cparasitic C=12f
xload_s4 s4 0 cparasitic C=12f
xload_s5 s5 0 cparasitic C=12f
xload_s6 s6 0 cparasitic C=12f
xload_s7 s7 0 cparasitic C=12f
xload_k0 k0 0 cparasitic C=12f
xload_k1 k1 0 cparasitic C=12f
xload_k2 k2 0 cparasitic C=12f
xload_k3 k3 0 cparasitic C=12f
xload_k4 k4 0 cparasitic C=12f
xload_k5 k5 0 cparasitic C=12f
xload_j0 j0 0 cparasitic C=12f
xload_j1 j1 0 cparasitic C=12f
xload_j2 j2 0 cparasitic C=12f
xload_j3 j3 0 cparasitic C=12f
xload_j4 j4 0 cparasitic C=12f
xload_j5 j5 0 cparasitic C=12f

.control
setplot const
let half = supply/2
let count_pass = 0
let count_fail = 0
let fb_fail = 0
let fb_periods = 0
let spread = 0
let totals = vector(window_count)
let scores = vector(window_count)
let phases = vector(8)*0
let bits = vector(20)
let errors_settle = 0

* N = 8 with the sampler's windows, then N = 11 over a shorter run
foreach case 8 11
  let ratio = $case
  let run_stop = reference_first + (window_count - 1)*20n + 19.5n
  if $case = 11
    alterparam nbit0=1
    alterparam nbit1=1
    reset
    let run_stop = short_stop
  end
  tran 5p $&run_stop 0 20p

  * count: one step at every clk0 edge from the release, read half a period after it
  meas tran first_clock when v(clk0)=$&half rise=1 td=$&reset_release
  let edges = floor((run_stop - first_clock)/ring_period) - 1
  let case_fail = count_fail
  let previous = -1
  let k = 0
  while k lt edges
    let sample_time = first_clock + (k + 0.5)*ring_period
    let value = 0
    let weight = 1
    let bit = 0
    while bit lt 6
      meas tran level find v(c$&bit) at=$&sample_time
      let value = value + weight*(level gt half)
      let weight = 2*weight
      let bit = bit + 1
    end
    if previous ge 0
      let expected = previous + 1 - 64*floor((previous + 1)/64)
      if value eq expected
        let count_pass = count_pass + 1
      else
        let count_fail = count_fail + 1
      end
    end
    let previous = value
    let k = k + 1
  end
  let case_fail = count_fail - case_fail

  * fb: every period after the first equal to the ratio, fb low in reset
  meas tran fb_first when v(fb)=$&half rise=1 td=$&reset_release
  let case_periods = floor((run_stop - fb_first)/(ratio*ring_period)) - 1
  let case_spread = 0
  let rise = 1
  let previous_rise = fb_first
  while rise le case_periods
    let index = rise + 1
    let this_rise = -1
    meas tran this_rise when v(fb)=$&half rise=$&index td=$&reset_release
    let span = abs((this_rise - previous_rise)/ring_period - ratio)
    if span gt case_spread
      let case_spread = span
    end
    if span gt 0.01
      let fb_fail = fb_fail + 1
    end
    let previous_rise = this_rise
    let rise = rise + 1
  end
  if case_periods lt 4
    let fb_fail = fb_fail + 1
  end
  meas tran fb_in_reset max v(fb) from=2n to=$&reset_release
  if fb_in_reset gt 0.1*supply
    let fb_fail = fb_fail + 1
  end
  let fb_periods = fb_periods + case_periods
  if case_spread gt spread
    let spread = case_spread
  end
  echo "count_fail_n$case = $&case_fail"
  echo "fb_periods_n$case = $&case_periods"
  echo "fb_spread_cycles_n$case = $&case_spread"

  if $case = 8
    * sampler: the word settled 2 ns after each ref edge, decoded as the controller does
    let window = 0
    while window lt window_count
      let rise_index = window + 1
      meas tran ref_edge when v(ref)=$&half rise=$&rise_index
      let early = ref_edge + 2n
      let late = ref_edge + 19n
      let index = 0
      foreach name s0 s1 s2 s3 s4 s5 s6 s7 k0 k1 k2 k3 k4 k5 j0 j1 j2 j3 j4 j5
        meas tran level_early find v($name) at=$&early
        meas tran level_late find v($name) at=$&late
        let bits[index] = level_late gt half
        let railed = (level_early lt 0.1*supply) + (level_early gt 0.9*supply)
        if (level_early gt half) ne bits[index]
          let errors_settle = errors_settle + 1
        else
          if railed lt 1
            let errors_settle = errors_settle + 1
          end
        end
        let index = index + 1
      end

      * phase as the best match to a run of four ones
      let best = -1
      let best_score = -1
      let candidate = 0
      repeat 8
        let score = 0
        let index = 0
        repeat 8
          let position = candidate - index + 16
          let position = position - 8*floor(position/8)
          let score = score + ((position lt 4) eq bits[index])
          let index = index + 1
        end
        if score gt best_score
          let best_score = score
          let best = candidate
        end
        let candidate = candidate + 1
      end
      let k_value = bits[8] + 2*bits[9] + 4*bits[10] + 8*bits[11] + 16*bits[12] + 32*bits[13]
      let j_value = bits[14] + 2*bits[15] + 4*bits[16] + 8*bits[17] + 16*bits[18] + 32*bits[19]
      let whole = j_value + (best lt 2)
      if best gt 1
        if best lt 6
          let whole = k_value + 1
        end
      end
      let whole = whole - 64*floor(whole/64)
      let totals[window] = 8*whole + best
      let scores[window] = best_score
      let phases[best] = 1
      let s_value = bits[0] + 2*bits[1] + 4*bits[2] + 8*bits[3] + 16*bits[4] + 32*bits[5] + 64*bits[6] + 128*bits[7]
      let shown_total = totals[window]
      echo "window $&window: s $&s_value k $&k_value j $&j_value phase $&best match $&best_score total $&shown_total"
      let window = window + 1
    end
  end
end

* every window against the first: step_advance eighths a window, within two
let errors_window = 0
let errors_pattern = 0
let worst_step = 0
let window = 1
while window lt window_count
  let step = totals[window] - totals[0] - window*step_advance + 768
  let step = step - 512*floor(step/512) - 256
  if abs(step) gt abs(worst_step)
    let worst_step = step
  end
  if abs(step) gt 2
    let errors_window = errors_window + 1
  end
  let window = window + 1
end
let window = 0
while window lt window_count
  if scores[window] lt 7
    let errors_pattern = errors_pattern + 1
  end
  let window = window + 1
end
let phases_seen = 8*mean(phases)

let ring_mhz = 1e-6/ring_period
let fb_spread_cycles = spread
let failed = count_fail + (count_pass lt 100) + fb_fail + errors_settle + errors_window + errors_pattern + (phases_seen lt 8)
echo "ring_mhz = $&ring_mhz"
echo "count_pass = $&count_pass"
echo "count_fail = $&count_fail"
echo "fb_periods = $&fb_periods"
echo "fb_spread_cycles = $&fb_spread_cycles"
echo "fb_fail = $&fb_fail"
echo "windows = $&window_count"
echo "phases_seen = $&phases_seen"
echo "errors_settle = $&errors_settle"
echo "errors_pattern = $&errors_pattern"
echo "errors_window = $&errors_window"
echo "worst_step_eighths = $&worst_step"
echo "failed = $&failed"
.endc
.end
