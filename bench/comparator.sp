ruban counting comparator on transistors, ring held a fraction of a phase step a window off 8N
* parameters from ruban.comparator_bench: ndiv, f_ref, offset_steps, windows, code_start,
* vctrl_start, ref_delay, part
* part -1: the control section finds the code and vctrl for the offset while the ring
* runs and writes the state at the search's end. Part 0 and on: the ring continues
* from that state at the code and vctrl found, and the run writes the waveforms of
* its windows, which ruban.comparator_bench reads
.options method=trap
* the divider's dynamic nodes need a shunt for the operating point at fast
.options rshunt=1e10
* the ring settles within 1e-4 about 18 ns after a 30 mV vctrl step and within 1e-3 about
* 15 ns after a code step, so each pass waits 10 cycles, 25 ns at 400 MHz
.param vctrl_low=0.35 vctrl_high=0.85
.param settle_cycles=10 measure_cycles=4 code_tolerance=0.02 vctrl_tolerance=1e-3 searches=20
* a part's reference starts two ring cycles after the state is taken up, so that every
* phase has an edge before the first window; the search's after the divider restart
.param t_release=8n t_first={part < 0 ? 10n : 5n}
.csparam supply={vdd} reference={f_ref} divide={ndiv} offset={offset_steps} window_count={windows}
.csparam code_start={code_start} vctrl_start={vctrl_start} vctrl_low={vctrl_low} vctrl_high={vctrl_high}
.csparam settle_cycles={settle_cycles} measure_cycles={measure_cycles} searches={searches}
.csparam code_tolerance={code_tolerance} vctrl_tolerance={vctrl_tolerance} t_first={t_first} ref_delay={ref_delay}
.csparam part={part}

vsupply vdd 0 {vdd}
vcore vdd_core 0 {vdd}

* reference through kit buffers, as from the pad, running from the start; ref_delay
* moves it against the ring, so that a second run sees the other half of the windows
vsource ref_drive 0 pulse(0 {vdd} {t_first + ref_delay} 50p 50p {0.5/f_ref - 50p} {1/f_ref})
* the source's impedance, about 1 kOhm of kit rppd as a pad's series resistor
xref_source ref_drive ref_pin 0 rppd w=0.5e-6 l=1.9e-6 m=1 b=0
xref_buffer ref_mid ref_pin vdd 0 sg13g2_inv_2
* the wire between the two pad buffers, about 100 um; with none trap stopped on this
* node at ss, 1.14 V, 125 C with 'timestep too small', and with 2 fF at typical
* in the sampler fault's copy
xref_mid_wire ref_mid 0 cparasitic c=10f
xref_driver ref ref_mid vdd 0 sg13g2_inv_4
xref_wire ref 0 cparasitic c=20f

* code and divide ratio from the controller's flops, one kit inverter each
.param band={floor(code_start/32)} fine={code_start - 32*floor(code_start/32)}
.func bit(value, index) {floor(value/2**index) - 2*floor(value/2**(index + 1))}
.subckt tie out vdd vss level=0
vlevel in_bar vss {vdd - level}
xdrive out in_bar vdd vss sg13g2_inv_1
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

* vctrl held through the filter's resistor, with the detector and pump idle
vhold filter 0 {vctrl_start}
* without C2, so that a vctrl step settles within the search's settling cycles
xfilter filter vctrl 0 rppd w=0.5e-6 l=13.7e-6 b=3 m=1

* divider restart once the ring runs, as the sequencer does
* a part continues from the search's state with the divider running
.param running={part < 0 ? 0 : 1}
vrestart restart_bar 0 pwl(0 {vdd*running} {t_release} {vdd*running} {t_release + 50p} {vdd})
xrestart div_rst restart_bar vdd 0 sg13g2_inv_1

* the core's oscillator, buffers, divider and sampler, as spice/pll_core.spice connects them
xbias vdd_core 0 pd nb pb vmid nbp bias
xctrl vdd_core 0 nb n0 n1 n2 n3 n4 vctrl vring ring_ctrl
xring vring 0 b0 b1 b2 b3 b4 b5 b6 p0 p1 p2 p3 p4 p5 p6 p7 ring
xph0 vdd_core 0 p0 p4 ph0 phase_buf
xph1 vdd_core 0 p1 p5 ph1 phase_buf
xph2 vdd_core 0 p2 p6 ph2 phase_buf
xph3 vdd_core 0 p3 p7 ph3 phase_buf
xph4 vdd_core 0 p4 p0 ph4 phase_buf
xph5 vdd_core 0 p5 p1 ph5 phase_buf
xph6 vdd_core 0 p6 p2 ph6 phase_buf
xph7 vdd_core 0 p7 p3 ph7 phase_buf
xclk0 vdd_core 0 p0 p4 clk0 clock_buf
xclk4 vdd_core 0 p4 p0 clk4 clock_buf
xdum1 vdd_core 0 p1 p5 dummy1 clock_buf
xdum2 vdd_core 0 p2 p6 dummy2 clock_buf
xdum3 vdd_core 0 p3 p7 dummy3 clock_buf
xdum5 vdd_core 0 p5 p1 dummy5 clock_buf
xdum6 vdd_core 0 p6 p2 dummy6 clock_buf
xdum7 vdd_core 0 p7 p3 dummy7 clock_buf
xdiv vdd_core 0 clk0 div_rst nd0 nd1 nd2 nd3 fb c0 c1 c2 c3 c4 c5 divider
xsmp vdd_core 0 ref ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 clk0 clk4 c0 c1 c2 c3 c4 c5
+ s0 s1 s2 s3 s4 s5 s6 s7 k0 k1 k2 k3 k4 k5 j0 j1 j2 j3 j4 j5 sampler

* wire estimates of the core on these nets
xw_nb nb 0 cparasitic c=20f
xw_vmid vmid 0 cparasitic c=15f
xw_vctrl vctrl 0 cparasitic c=10f
xw_vring vring 0 cparasitic c=10f
xw_clk0 clk0 0 cparasitic c=15f
xw_clk4 clk4 0 cparasitic c=15f
xw_fb fb 0 cparasitic c=10f
xw_ph0 ph0 0 cparasitic c=8f
xw_ph1 ph1 0 cparasitic c=8f
xw_ph2 ph2 0 cparasitic c=8f
xw_ph3 ph3 0 cparasitic c=8f
xw_ph4 ph4 0 cparasitic c=8f
xw_ph5 ph5 0 cparasitic c=8f
xw_ph6 ph6 0 cparasitic c=8f
xw_ph7 ph7 0 cparasitic c=8f
xw_c0 c0 0 cparasitic c=6f
xw_c1 c1 0 cparasitic c=6f
xw_c2 c2 0 cparasitic c=6f
xw_c3 c3 0 cparasitic c=6f
xw_c4 c4 0 cparasitic c=6f
xw_c5 c5 0 cparasitic c=6f

* detector clock input on fb
xfb_load fb_q fb_qn fb vdd vdd vdd 0 sg13g2_dfrbp_1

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

* controller inputs: a flop's d pin and its route on every sampled bit
xls0 s0 0 cparasitic c=12f
xls1 s1 0 cparasitic c=12f
xls2 s2 0 cparasitic c=12f
xls3 s3 0 cparasitic c=12f
xls4 s4 0 cparasitic c=12f
xls5 s5 0 cparasitic c=12f
xls6 s6 0 cparasitic c=12f
xls7 s7 0 cparasitic c=12f
xlk0 k0 0 cparasitic c=12f
xlk1 k1 0 cparasitic c=12f
xlk2 k2 0 cparasitic c=12f
xlk3 k3 0 cparasitic c=12f
xlk4 k4 0 cparasitic c=12f
xlk5 k5 0 cparasitic c=12f
xlj0 j0 0 cparasitic c=12f
xlj1 j1 0 cparasitic c=12f
xlj2 j2 0 cparasitic c=12f
xlj3 j3 0 cparasitic c=12f
xlj4 j4 0 cparasitic c=12f
xlj5 j5 0 cparasitic c=12f

* start state written by ruban.comparator_bench: for the search the ring off balance,
* within the full swing of vring, with vctrl at its start; for a part the node
* voltages at the search's end, the reference's own nodes left to the operating point
.include start.ic

.save v(ref) v(xsmp.sense) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)
+ v(s0) v(s1) v(s2) v(s3) v(s4) v(s5) v(s6) v(s7)
+ v(k0) v(k1) v(k2) v(k3) v(k4) v(k5) v(j0) v(j1) v(j2) v(j3) v(j4) v(j5)

* the run ends at a breakpoint set by the control section, long before this stop time
.tran 5p 10u 0 {0.02/(f_ref*(ndiv + offset_steps/8))}

.control
let half = supply/2
let target = reference*(divide + offset/8)
let code = code_start
let held = vctrl_start
let searching_code = 1
let low_code = -1
let low_f = 0
let high_code = -1
let high_f = 0
let last_code = -1
let last_vctrl = -1
let last_f = 0
let f_expected = target/1.5
let vctrl_steps = 0
let search = 0
let found = 0
let stop_time = t_first
let started = 0
if part ge 0
  let searches = 0
end

* each pass lets the ring settle on the present code and vctrl, then times a few cycles
while search lt searches
  let slowest = 0.8*f_expected
  if slowest gt target
    let slowest = target
  end
  let from = stop_time + settle_cycles/slowest
  let stop_time = from + (measure_cycles + 1)/slowest
  delete all
  stop when time > $&stop_time
  if started = 0
    run
    let started = 1
  else
    resume
  end
  let span = -1
  meas tran span trig v(ph0) val=$&half rise=1 td=$&from targ v(ph0) val=$&half rise=$&measure_cycles td=$&from
  if span le 0
    break
  end
  let f = (measure_cycles - 1)/span
  let f_expected = f
  let error = ln(f/target)
  let f_mhz = f/1e6
  let vctrl_mv = 1000*held
  echo "search_code_$&search = $&code"
  echo "search_vctrl_mv_$&search = $&vctrl_mv"
  echo "search_f_mhz_$&search = $&f_mhz"
  let search = search + 1
  let step_vctrl = 0

  if searching_code = 1
    * code: interpolate in log frequency inside a bracket, else step by the last slope
    let next = code
    if error lt 0
      let low_code = code
      let low_f = f
    else
      let high_code = code
      let high_f = f
    end
    if abs(error) lt code_tolerance
      let searching_code = 0
      let step_vctrl = 1
    else
      let bracketed = (low_code ge 0)*(high_code ge 0)
      if bracketed = 1
        let inner_low = low_code
        let inner_high = high_code
        if low_code gt high_code
          let inner_low = high_code
          let inner_high = low_code
        end
        if inner_high - inner_low le 1
          let searching_code = 0
          let next = high_code
          if abs(ln(low_f/target)) lt abs(ln(high_f/target))
            let next = low_code
          end
          if next = code
            let step_vctrl = 1
          end
        else
          * kept to the middle half of the bracket, since band edges bend the
          * interpolation and would otherwise move one end a code at a time
          let next = floor(low_code + (high_code - low_code)*ln(target/low_f)/ln(high_f/low_f) + 0.5)
          let quarter = floor((inner_high - inner_low)/4)
          if next lt inner_low + quarter
            let next = inner_low + quarter
          end
          if next gt inner_high - quarter
            let next = inner_high - quarter
          end
          if next le inner_low
            let next = inner_low + 1
          end
          if next ge inner_high
            let next = inner_high - 1
          end
        end
      else
        * an opening guess of 29 % a band of 32 codes, replaced by the measured slope
        let slope = 0.0081
        if last_code ge 0
          let trial = ln(f/last_f)/(code - last_code)
          if trial gt 0
            let slope = trial
          end
        end
        let next = floor(code - error/slope + 0.5)
        if next lt 0
          let next = 0
        end
        if next gt 255
          let next = 255
        end
        if next = code
          echo "search_out_of_range = 1"
          break
        end
      end
    end
    let last_code = code
    let last_f = f
    if next ne code
      let code = next
      let band = floor(code/32)
      let fine = code - 32*band
      * the tie inverters invert their source levels
      let level = supply*(band gt 0)
      alter v.xb0.vlevel dc = $&level
      let level = supply*(band gt 1)
      alter v.xb1.vlevel dc = $&level
      let level = supply*(band gt 2)
      alter v.xb2.vlevel dc = $&level
      let level = supply*(band gt 3)
      alter v.xb3.vlevel dc = $&level
      let level = supply*(band gt 4)
      alter v.xb4.vlevel dc = $&level
      let level = supply*(band gt 5)
      alter v.xb5.vlevel dc = $&level
      let level = supply*(band gt 6)
      alter v.xb6.vlevel dc = $&level
      let level = supply*(1 - fine + 2*floor(fine/2))
      alter v.xn0.vlevel dc = $&level
      let level = supply*(1 - floor(fine/2) + 2*floor(fine/4))
      alter v.xn1.vlevel dc = $&level
      let level = supply*(1 - floor(fine/4) + 2*floor(fine/8))
      alter v.xn2.vlevel dc = $&level
      let level = supply*(1 - floor(fine/8) + 2*floor(fine/16))
      alter v.xn3.vlevel dc = $&level
      let level = supply*(1 - floor(fine/16) + 2*floor(fine/32))
      alter v.xn4.vlevel dc = $&level
    end
  else
    let step_vctrl = 1
  end

  if step_vctrl = 1
    * vctrl: secant on the measured frequency, from a first step of 30 mV
    if abs(f/target - 1) lt vctrl_tolerance
      let found = 1
      break
    end
    if vctrl_steps ge 8
      break
    end
    let next = held + 0.03*(1 - 2*(error gt 0))
    if last_vctrl ge 0
      let next = held + (target - f)*(held - last_vctrl)/(f - last_vctrl_f)
    end
    if next lt vctrl_low
      let next = vctrl_low
    end
    if next gt vctrl_high
      let next = vctrl_high
    end
    let last_vctrl = held
    let last_vctrl_f = f
    let held = next
    let vctrl_steps = vctrl_steps + 1
    alter vhold dc = $&held
  end
end

if part lt 0
  if found = 0
    echo "Error: no code and vctrl found for the offset"
    quit 1
  end
  wrnodev state.ic
  let vctrl_mv = 1000*held
  let f_mhz = f/1e6
  let target_mhz = target/1e6
  echo "code = $&code"
  echo "vctrl_mv = $&vctrl_mv"
  echo "search_f_mhz = $&f_mhz"
  echo "target_f_mhz = $&target_mhz"
  echo "search_passes = $&search"
  echo "search_end_s = $&stop_time"
else
  * windows from the reference's first edge
  let first_edge = t_first + ref_delay
  let stop_time = first_edge + (window_count + 0.95)/reference
  stop when time > $&stop_time
  run
  let vctrl_mv = 1000*held
  echo "code = $&code"
  echo "vctrl_mv = $&vctrl_mv"
  echo "windows_from_s = $&first_edge"
  wrdata phases.txt v(ref) v(xsmp.sense) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)
  wrdata words.txt v(s0) v(s1) v(s2) v(s3) v(s4) v(s5) v(s6) v(s7)
+ v(k0) v(k1) v(k2) v(k3) v(k4) v(k5) v(j0) v(j1) v(j2) v(j3) v(j4) v(j5)
end
rusage totiter traniter tranpoints
.endc
.end
