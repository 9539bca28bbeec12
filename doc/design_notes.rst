Design notes
============

Each note gives a failure met while the blocks and the loop were designed, its
cause and the fix. Figures are from the schematic with estimated wire loads
unless a note says otherwise, and name the bench that gave them.

Bias
----

Beta-multiplier noise
   The plain beta multiplier gave 2400 ppm of integrated current noise from
   10 kHz to 25 MHz, about 57 ps of ring jitter through the ring's current
   sensitivity. Its positive feedback raises the noise of its four devices
   and resistor about four times. The branches now carry two units each, and
   nb and pb leave the cell through RC filters (4 MOhm rhigh with 5 pF and
   2.5 pF, near 8 kHz) that a self-timed switch bypasses at start-up. The
   estimate fell to 2.9 ps at typical (2.2 ps slow, 3.8 ps fast), from
   ``bench/bias.sp`` with .noise.

Slow start-up
   A 10 pF filter capacitor took 1.4 us at slow, and the bypass opened while
   the core was still settling. 5 pF with 4 MOhm and 2 um bypass switches
   start within 645 ns at every corner and crossing.

Switch leakage at 125 C
   The bypass PMOS leaked 113 pA into pb at 125 C, 0.17 % of the unit
   current. The switch wells now tie to the core-side node.

vmid offset at slow
   vmid was 11 mV low at slow, because the buffer's input pair sat with its
   drains 0.25 V apart on a low output resistance. A wide low-Vsg PMOS load, a
   1.5 % shorter top divider resistor and a 4 um divider switch fixed it.

pb late at slow
   pb lagged nb by 290 ns at slow and cold, discharging its filter from vdd.
   Its capacitor was halved to 2.5 pF.

vmid slow through a weak hold gate
   With a 1/2 um hold gate in the pump, vmid took 2.8 us to settle at ss,
   1.14 V and -40 C, where a mid-rail transmission gate is nearly off. 4/8 um
   gates settle in 921 ns, and the pump's hold gates are sized to match.

Loop filter
-----------

The filter needed no change. R is 29 kOhm of rppd, C1 four cap_cmim of
64.5 um side and C2 one cap_cmim of 18 um side, close to C1/40.

Detector and pump
-----------------

Long pulses
   The first detector (nand2, delay and and2 into the flops' reset) gave
   580 ps pulses at typical, because the kit flop's reset-to-Q takes 240 to
   300 ps. The both-set condition now ends each pulse directly and stretches
   the reset, for 255 ps at typical and 180 to 360 ps over corners.

Replica amplifier oscillation
   The pump's replica amplifier oscillated at vctrl = 0.6 V. A 2 pF capacitor
   from pcs to vdd did not make pcs dominant, because the replica node was a
   second high-impedance node near 120 kOhm. Miller compensation from pcs to
   the replica node gives 73 to 77 degrees.

Static phase from overlapping switch drives
   The detector's true and complement outputs were not complementary during
   their edges (their sum left vdd by 0.2 V), starving a switch pair for part
   of each pulse, for 23 ps of static phase. A cross-coupled inverter pair on
   each output pair holds it within 6.3 ps.

Charge sharing from the dump follower
   A five-transistor follower was 12 to 25 mV off at the ends of the vctrl
   range, for 16 to 25 ps of static phase. A two-stage follower is within
   1.1 mV.

Input range
   The NMOS pairs work in weak inversion with the tail at 0.35 V, and 12 um
   follower loads keep the inputs working at 0.85 V with 1.14 V supply.

Weak hold at cold
   vc1 was 39 mV from vmid after hold at ss, 1.14 V and -40 C with a 2 um
   pass gate. 8 um gates leave 5.2 mV.

Bench numerics
   A 50 ps largest step gave up to 14 ps of false static phase.
   ``trtol=1 reltol=1e-4`` with a 100 ps step agree with a 5 ps step within
   0.4 ps, and every pump and loop bench uses them.

Ring and ring control
---------------------

Fine range and band overlap
   The fine DAC adds 31 code fingers to a fixed share of the ring control's
   mirror, so the fixed share sets the fine range. Three sizes were run on
   the ``ring`` bench:

   * 28 fixed fingers: 45 % fine range at typical (251 to 364 MHz in band 0)
     and 150 to 225 % band overlap. One fine step was 1.4 % of the
     frequency, more than the comparator's LSB at N = 12, which doubles the
     acquisition gain against the plan's 23 %. Not run at slow or fast.
   * 135 fixed fingers, sized as if frequency followed current: 10 % fine
     range and gaps between the bands (overlap -36 % at typical). The
     ring's frequency follows about the square root of its tail current
     (exponent 0.5 in band 0, 0.4 in band 7 at typical), because the diode
     loads set the swing.
   * 53 fixed fingers with a 19-finger mirror diode: 280 to 871 MHz and at
     least 49 % overlap at typical, 96 % at fast, but -6.5 % at slow. At ss,
     1.14 V and 125 C the exponent falls to 0.25 to 0.32, so the fine range
     shrinks to 12 to 16 % against band steps of 14 to 15 %.

   The fixed share is now 29 fingers with a 12-finger mirror diode, a
   current ratio of 2.07 over the code, which keeps the slow corner's
   overlap above 30 % at the cost of a fine step near 1.4 % at typical. The
   acquisition gain near 1.35 still converges. A load whose swing is set by
   a replica would make the fine range nearly equal over corners.

Frequency rises with temperature (open)
   The ring's current follows the bias, which rises with temperature, so the
   ring runs about 30 % faster at 125 C than at -40 C. At ss, 1.14 V and
   -40 C the ring reaches only 539 MHz (``bench/ring_tune.sp``), and a code
   held from room temperature needs more than the control range at 125 C.
   The bias slope over temperature must be reduced (for example a bias
   resistor with a positive temperature coefficient) before the ring is
   drawn. Both cases are listed as open.

Low control gain
   An earlier ring control gave Kvco of 0.07 f per volt, so the loop's
   crossover would have fallen far below the filter's design. The
   proportional path now scales the whole DAC current through a degenerated
   device on vctrl, for about 0.37 f per volt at the acquisition point.

Phase and clock buffers
-----------------------

Slow first cut
   A self-biased five-transistor amplifier with a 1.2 um2 pair gave 6 ps of
   delay sigma even on a 0.45 V sine, and its output node was slow. A wider,
   shorter pair, a larger first inverter and a stronger mirror followed. The
   ring's crossing slope still sets the floor.

Input load
   Pins of 12 to 15 fF stopped the ring at slow in band 7. The pair is held
   at 0.6 um2.

Miller loss on the complement input
   Each inn pin drew about 10 uS of loss, which damped the ring at slow.
   Cascodes and cross-coupled MIM neutralisation bring the net loss near
   zero on every node.

Starved tail when cold
   The self-biased tail collapsed at ss, 1.14 V and -40 C at 1.1 GHz. The tail
   gate now ties to vdd through a 2/0.5 um device in triode.

Duty cycle hot at low supply
   The duty cycle was 56.1 % at ff, 1.14 V and 125 C at 1.1 GHz. The first
   inverter's NMOS went from 0.8 to 0.7 um, for 45.6 to 54.5 % over the three
   corners and both crossings.

Delay mismatch (open)
   Delay sigma per buffer is 12.8 ps on rising and 11.1 ps on falling edges at
   slow (32 mismatch samples, a scratch run of ``bench/phase_buf.sp``),
   against a budget near 1.4 ps. The cause is the ring's crossing slope of
   0.7 to 1.0 mV/ps, with 0.28 to 0.36 V of differential swing. Buffer sizing
   cannot reach the phase spacing row. It needs a steeper ring crossing or
   trim, and ``phase_spacing`` stays pending.

Divider
-------

Slow first sizing
   Clock-to-count took 160 to 355 ps, against a 77 ps FO4 at typical. The
   output path was cut to three stages and widened.

Delayed-clock guard
   Two inverters of guard delay added about 120 ps. A guard transistor gated
   by the bit's carry replaced them.

Sample-node droop
   The sample node drooped from 1.26 to 0.8 V at the clock edge at fast,
   slowing evaluation. With the sample transistor at the bottom of the stack,
   clock-to-count fell from 115 to 93 ps.

Late carry
   A ten-gate ripple carry made bit 5 late at the wrap from 63 to 0 (180 ps at
   1.1 GHz, typical). Alternating nand and nor gates with side inverters cut it
   to six gates.

Guard race
   A guard taken from a dynamic state node raced the clock. The nor gates now
   take the inverted count outputs.

Count failure at slow above 850 MHz
   Minimum carry gates loaded by the guards were too slow. Enlarged, the count
   works past 1.05 GHz at slow.

Early restart
   After reset the first output edge came within six cycles instead of N. A
   start flag and a hold just after the output edge give exactly N.

Cold operating point
   The operating point failed at -40 C because the TSPC state nodes float.
   The divider bench adds 1 TOhm shunts to ground for the operating point.

Bench parameter override
   A bench .param overrode the runner's --param, since the last definition
   wins. The bench now takes the frequency from the supply's parameter.

Controller
----------

Stale windows
   The sampler word was registered once more inside the controller, so two
   windows, not one, ran on the old code after an update. acq now discards
   two windows, and the testbench checks each decision against the code in
   force.

Fine step across a band boundary
   Stepping one fine code at a time from the 7 % drop at a band boundary took
   more than ten fine steps and met the 64-window time-out. A four-window sum
   above 8 LSB returns acq to the coarse step.

Parser trouble with names
   Functions named small, matches and within broke parsers and were renamed.
   Part selects in functions called from always_comb gave Icarus warnings and
   became casts.

Area
   A coarse-step function of two arguments synthesised two multipliers.
   Muxing the input first took acq from 1134 to 875 generic cells.

Reset in Icarus
   Icarus applies an asynchronous reset only on an edge, so the testbench
   drives rst_n from x to 0 at time 0.

Co-simulation bridges
   d_cosim's automatic bridges left outputs at 0 with a 1.2 V supply.
   Explicit adc_bridge models at vdd/2 work, and the co-simulation delay is
   set explicitly instead of d_cosim's 1 ns default.

No flag between hand-over and lock
   With the codes at 400 MHz after a write of N = 12, lock was never set,
   so lol was never armed, and the controller stayed in tracking with every
   flag low. A 256-cycle timer from hand-over and an accepted new N now
   restart acquisition. A loop that hands over and never locks still cycles
   between acquisition and tracking with every flag low, and only the state
   field shows it. That case is listed as open.

Slips below one LSB
   lol needed an eight-window sum of Q above 8 LSB, so a steady 0.9 LSB
   error never set it. A running total of Q from lock onward replaced the
   eight-window rule, which added nothing that the total does not catch.
   The design fell from 2092 to 1922 generic cells and from 201 to 169
   flops (Yosys generic synthesis).

Testbench event selector
   A task that chose its event by a case on a string argument never
   matched in Icarus, whose vvp printed an operand width mismatch, so every
   wait returned after one cycle. An enumerated selector replaced the
   string. Run against the controller before the two fixes, the new cases
   gave 20 failures.

Behavioural loop
----------------

Ring model never started
   A constant start drive only moves the oscillator's equilibrium. The model's
   state relaxes to a seed while pd is high, and the ring starts when pd
   falls.

Late edges at the bridges
   adc_bridge reports a crossing at the next time point, about 20 ps late at
   100 points a cycle. The Verilog-A ring now halves its step towards each
   zero crossing of its first state, so that edges land within a few ps.

Parameter defaults
   Deck .param defaults overrode the runner's values, since the last
   definition wins. ``model/loop.sp`` defines no defaults.

Co-simulation arguments
   d_cosim's sim_args take no parameter substitution, so ``ruban.model`` writes
   the .model line with N and the preset.

Trapezoidal frequency error
   At 100 points a cycle the trapezoidal rule runs the model's oscillator
   3e-4 slow, 0.02 LSB at N = 8. The residual is measured on the waveform,
   which includes it.

Loop with transistors
---------------------

Conditional subcircuits
   A deck that chose between transistor and behavioural blocks with .if
   failed whenever the branch not taken named a subcircuit that was not
   loaded. The settling run now loads the cells and the behavioural blocks
   together, and .if on a parameter picks the instances.

Parameters in the control section
   ngspice does not substitute {param} inside .control. Values the control
   section needs go through .csparam.

Operating point of the Verilog-A ring
   At its origin the ring model has no operating point that transient
   analysis leaves. The loop decks pulse pd at the start, as the bias does.

Divider reset
   The XSPICE divider and the transistor divider both need a reset pulse
   before the first feedback edge is used. The decks release div_rst at 8 ns.

Detector enabled at the operating point
   With pfd_en high at the operating point, the detector's state at time zero
   pumped vctrl down before the first reference edge. The detector is now
   enabled 5 ns before the first reference edge.

False static phase
   The first settling runs, with a 2 ns step and default truncation, ended
   at -38 ps of static phase. With ``trtol=1 reltol=1e-4`` and a 0.5 ns
   largest step the transistor run ends at -0.7 ps, with the model's own run
   within a picosecond of it.

Behavioural ring frequency
   The trapezoidal rule moves the Verilog-A ring's frequency by a few
   hundred ppm, enough to give the settling run a false offset. A probe run
   with the detector off measures the model's running frequency, and its
   parameter is corrected before the settling run.

Simulation cost
   The Verilog-A ring at the ring frequency took more time steps than the
   transistor blocks around it. The settling run's oscillator runs at the
   ring frequency divided by N, standing in for ring and divider together.

Operating point at fast
   The whole core had no operating point at ff, 1.26 V and -40 C. Gmin and
   source stepping failed with the divider in place and passed without it,
   because the TSPC divider's dynamic nodes float at DC. The divider bench
   had used a 1 TOhm shunt on every node. The loop deck uses 10 GOhm, which
   converges at fast and leaves under 0.1 nA on vctrl and 0.2 mV on the
   filtered bias.

Direct run cost
   The first direct run (``make loop-direct``: typical, 100 reference cycles
   at N = 8 from a 0.5 ns step, ``trtol=1 reltol=1e-4``) met the one-hour
   time-out of a single ngspice run. With a six-hour time-out, a second run
   kept every node of the core, 4735 vectors, and had grown to 8.2 GB after
   4.9 CPU hours without finishing; it was lost when the machine restarted.
   The lock deck now saves only the 25 vectors that the measurement reads,
   which holds ngspice near 120 MB and leaves the split run's figures as they
   were at all three corners. A copy of the direct deck cut at 126 ns took
   1704 CPU seconds, 4.4 ns of simulated time a CPU minute, so the 2.04 us
   run needs about 7.7 CPU hours, more than its time-out; a third run was
   stopped after 53 CPU minutes for that reason. The same deck with ngspice's
   default truncation control (``make loop-direct-default``) ran its 2.04 us
   in 6877 CPU seconds, about four times faster, and gives the direct figures
   in the datasheet draft.

Ring bias, control and range over temperature
---------------------------------------------

The ring's bias core now has a silicide resistor, its control path is a
degenerated pair against a ground-referenced voltage, the pump has a bias
core of its own, and the tuning benches carry the core's own loads. Figures
in this section come from the schematic with estimated wire loads.

Held code rises 22 % from -40 to 125 C
   With the rppd beta multiplier a held code (band 4, fine code 16, vctrl
   tied to vmid) ran 514 MHz at -40 C and 627 MHz at 125 C at typical
   (scratch copies of ``bench/ring_fit.sp`` with the bias inline). The
   unit current rose about 50 % over the range, and the single degenerated
   control device added the fall of its own threshold, 5 % of frequency at
   0.3 f per volt. Three steps were run:

   * 1.0 and 2.2 kOhm of rsil in series with rppd, 5.3 kOhm in all: 17.5 %
     and 12.4 % end to end at typical.
   * All rsil (5.5 kOhm): 1.7 % at typical, 16.4 % at slow, -2.1 % at fast.
     The slow corner kept its slope because the control device at 0.6 V
     sits near its threshold at ss, where it carries a few percent of the
     mirror at -40 C and several times more at 125 C.
   * All rsil with the control device replaced by a pair against a
     ground-referenced 0.6 V (a unit of nb into 60 kOhm of rppd): -1.0 %
     at typical, +15 % at slow. At ss, 1.14 V and -40 C the ring's tail
     sits at 0.07 to 0.10 V of drain, in triode, so the ring's current is
     set by headroom, not by its bias. Twice the tail width (96 um) brought
     this to +10 % with a 48 um input pair, which cost 15 % of speed, and
     to +18 % with the 24 um pair kept.

   The bias core's resistor is now rsil alone (``R1``, 0.5 by 37 um in ten
   segments) and the tails are 96 um wide. The held-code drift at every
   corner is recorded below under ``make ring-temperature``. At ss and cold
   the ring is still limited by headroom (next note).

Ring starved of headroom at ss, 1.14 V and -40 C (open)
   At ss, 1.14 V and -40 C the diode load, the input device and the tail
   need more than the supply at the top codes: the fine range falls to 5 to
   14 % and band 4 runs slower at fine code 31 (363 MHz) than at 16
   (372 MHz). The ring reaches 545 MHz, and the least band overlap is
   -59.5 % (``signoff sim -j 1 signoff/ruban.toml ring --corner slow --at
   temp=-40``). The first ring reached 539 MHz there with 47 % overlap,
   because its bias current fell with temperature and so left headroom when
   cold. Compensating the bias removes that relief, so the cold overlap row
   is now missed as well. The fix is a stage that needs less than 1.14 V at
   its full current when cold (a lower-Vsg load with a replica-set swing,
   or a tail-less stage), which was not attempted here.

Pump current on its own core
   The pump takes nbp from a second beta multiplier with rppd alone, started
   by the same kick through a series pair, so kick falls only once both cores
   run. Its unit is 6.4 uA at ss, 1.14 V and -40 C, where the ring's unit is
   8.5 uA (``python3 -m ruban.sim bench/bias.sp --corner slow --temp -40
   --cells bias,lpf``). bias gained the port nbp at the end of its list, and
   the pump's nb is wired to it in ``spice/pll_core.spice`` and
   ``bench/loop_settle.sp``.

Control gain
   The pair (16/0.5 um a side, two 27 kOhm rppd, two units of tail) adds
   half its tail at vctrl equal to the reference and about 1/(54 kOhm) per
   volt around it. The ring bench gives kvco_per_f 0.294 at typical, 0.239
   at slow and 0.297 at fast, a fast-to-slow ratio of 1.24. The slow figure
   is 0.4 % under the 0.24 target; a 12 um resistor segment would raise all
   three by about 8 % and was not run.

DAC switches
   The select switches now scale with their bit's weight (1, 2, 4, 8 and
   16 um at 0.13 um). The step from fine code 15 to 16 in band 4 is -0.08
   LSB at typical, -0.28 LSB at slow and -0.03 LSB at fast against the
   band's mean step, where the 1 um bit-4 switch gave -0.32 to -0.37 LSB.
   The remaining negative step at slow follows the bending of frequency
   against current at the top of the band.

Range
   The band capacitors are 10 % larger and the mirror diode has 10 fingers
   in place of 12, so band 0 at fine code 0 and band 7 at fine code 31 run
   266 and 982 MHz at typical, 197 and 727 MHz at slow, 390 and 1361 MHz at
   fast and 383 and 1263 MHz at ff, 1.26 V and 125 C. Band steps are 14.7 to
   17.3 % at typical (the largest between bands 6 and 7), the least fine
   range 33.7 % at typical and 26.4 % at slow, and the least overlap 117 %,
   69 % and 196 % at the three corners and 169 % fast and hot.

Supply sensitivity (open)
   A 25 mV step of the whole supply either way at band 4, fine code 16 and
   fixed vctrl moves the ring by 0.93 f per volt at typical, 1.30 at slow,
   0.61 at fast and 0.44 fast and hot (ring bench, supply_sensitivity_per_v).
   With an ideal unit current, the ring alone gives 0.54 and ring_ctrl alone
   0.20 at typical, so the tails riding on vdd minus the loads' Vsg and the
   PMOS mirrors of the DAC both count. A longer or cascoded tail costs the
   headroom that the slow cold corner already lacks, and was not attempted.

Crossing slope (open)
   The differential crossing slope at 600 MHz is 1.14 mV/ps at typical,
   1.33 mV/ps at slow and 1.41 mV/ps at fast (ring bench,
   crossing_slope_mv_per_ps, from the 40 mV around the rising crossing),
   short of 2 mV/ps at slow. A larger swing needs the same headroom as the
   previous notes and was not attempted.

Tuning bench loads and cost
   ``bench/ring_tune.sp``, ``bench/ring_fit.sp`` and ``bench/ring_held.sp``
   carry the core's loads: a phy clock input and a sampler flop behind each
   phase buffer, the divider's and both count captures' clock gates behind
   the clock buffers (their gate widths summed from the cells' netlists),
   and the core's wire estimates, with no route capacitance that the core
   lacks. The tuning deck runs in two halves side by side (bands 7 to 4 with
   the control, supply and DAC points, and bands 4 to 0) with 2 periods
   measured after 5 ns of settling, 8 ns more after a band change. A signoff
   run of the ring bench took 570 CPU seconds at typical, 470 at slow and
   537 at fast, 493 and 508 at the two crossings.

Hold settling at ss, 1.14 V and -40 C (open)
   The vmid follower now sinks eight units with a follower eight times the
   replica. With the pump's own hold gates (1 um on vctrl, 8 um on vc1),
   vctrl and vc1 come to within 1 % of vmid in 348 ns from 0.35 V and in
   380 ns from 0.85 V at ss, 1.14 V and -40 C (``bench/bias.sp``,
   hold_from_low_ns and hold_from_high_ns). The rise from 0.35 V, where the
   follower sources, is as slow as the fall, so the mid-rail transmission
   gates of the pump, nearly off at 1.14 V and cold, set the time rather
   than the follower. The gates belong to cp.

Held-code drift over temperature (open)
   ``make ring-temperature`` finds at 27 C, from the tuning bench, the codes
   nearest 400 and 600 MHz at each corner's process and supply, then runs
   each held code with vctrl tied to vmid (``bench/ring_held.sp``) at -40,
   27 and 125 C. Its run gave, in MHz at -40, 27 and 125 C:

   ========  ======  =====  =====  =====  ============  ==========
   Corner    Target  Code   -40 C  27 C   125 C         End to end
   ========  ======  =====  =====  =====  ============  ==========
   typical   400     74     427.7  413.5  427.8         +0.0 %
   typical   600     150    636.4  620.1  637.0         +0.1 %
   slow      400     152    372.8  411.9  463.2         +24.3 %
   slow      600     243    560.9  626.6  685.5         +22.2 %
   fast      400     5      431.7  411.2  419.0         -2.9 %
   fast      600     81     657.4  623.9  631.0         -4.0 %
   ========  ======  =====  =====  =====  ============  ==========

   The typical corner stays within 3.5 % over the range but bows, with its
   least frequency at 27 C (+2.7 and +3.5 % at both ends), so it misses
   1.5 % either way from 27 C while meeting 3 % end to end. The fast corner
   moves +5.4 % and -4 %, and the slow corner about 23 % end to end, set by
   the headroom of the cold stage. The sweep took 2299 CPU seconds on two
   cores.

Ring bench against the core
   At typical, code 150 with vctrl held at vmid runs 620.1 MHz in
   ``bench/ring_held.sp`` (from the temperature sweep's 27 C run) and
   616.4 MHz in the whole core with the detector off and hold asserted
   (``python3 -m ruban.sim bench/ring_core.sp --corner typical --cells
   bias,pfd,cp,lpf,ring,ring_ctrl,phase_buf,clock_buf,divider,sampler
   --param code=150``), both at vctrl 0.609 V. The bench runs 0.61 % fast,
   where the first benches disagreed with the core by 2.6 to 5 %. The
   divider and count-capture stand-ins are inverters of the summed gate
   widths, so the remaining difference is left to their dynamic clock load.

Loop on the new ring
   ``signoff sim signoff/ruban.toml loop --corner typical`` (schematic,
   split run) locks for 195 cycles with the settling run at code 74
   (411.2 MHz, 0.346 f per volt from the fit), 4.4 ps of static phase and
   1.6 % between the model and the transistors on the step. The ten
   transistor cycles at code 150 (616.6 MHz) count 0 LSB with a correction of
   the right sign, and their detector error goes from 75.8 to 89.9 ps. Power
   is 6.37 mW. The run took 2585 CPU seconds and 1604 s of wall time. It was
   run at typical only.
