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

Ten cycles in lock
------------------

Ring still settling when the reference starts
   The ten transistor cycles at N = 12 started from the operating point, and
   the ring was still slowing down when the reference began. A copy of
   ``bench/loop_lock.sp`` with the detector off and more nodes saved (a
   scratch deck, not kept in the project) ran 200 ns at typical, code 176,
   with vctrl at 0.4905 V. Averaged over 20 ns windows, the ring fell from
   601.8 to 599.0 MHz, and the plate of an open band capacitor rose from
   0.77 to 0.87 V and was still rising by 4 mV every 20 ns at the end. nb,
   pb, the tail, vmid, the ring control's mirror and degeneration, the
   buffers' bias nodes, the ring nodes' mean level, vctrl and vc1 all stayed
   within 1 mV, and the plate of a connected capacitor stayed at 0 V.

   An open plate is held only by its 0.3 um lift follower, which conducts
   near the troughs of the swing that the band capacitor couples onto the
   plate. The plate therefore charges like a peak detector through a device
   in weak inversion, ever more slowly, and the ring slows as it does. The
   cause is in the ring cell, not in the bench: every band change in
   operation is followed by the same drift, which the analog loop tracks.
   The lock codes agree with it. Slow (code 217) leaves six of the seven
   capacitors of a node open, typical (176) five and fast (114) three, and
   the first warm-up at vctrl = 0.6 V lost 3100, 1900 and 660 ppm over its
   last 120 ns at slow, typical and fast (the runs named under Warm start).

Saved state and the filter
   A run that continued from the node voltages that ``wrnodev`` wrote, with
   vctrl and vc1 set to a new value, had vctrl back near the old value one
   time step later, and the vctrl search ran away to -1.4 V. Each cap_cmim
   has a series node of its own, and its saved voltage pulled the filter
   back. The saved state now leaves the filter's inner nodes to the
   operating point whenever vctrl is changed, and keeps every node when it
   is not. A vctrl outside the supply now fails the bench.

Time step and frequency
   From one saved state at typical, the ring ran at 598.98 MHz with a 20 ps
   largest step and at 598.44 MHz with 33 ps, which is 50 steps a cycle.
   Every run of the lock chain (warm-ups, trims, probe and the ten cycles)
   therefore uses the same largest step, 1/50 of the target's period, so
   that the frequency the probe sets is the one the ten cycles run at.

Warm start
   Warm-up runs of eight reference periods with the detector off each
   continue from the state that the last one saved. After each, the ring's
   frequency over its last two periods is compared with the two periods
   before. That drift, scaled to the length of the ten-cycle run, must stay
   within 3e-4, and the frequency must lie within 1.5e-4 of the target.
   Where the frequency does not, a trim run of 1.5 periods from the same
   state at a vctrl corrected by the fitted gain gives a second point, and
   the next warm-up continues at the secant's vctrl. A ring not settled
   after four warm-ups fails the bench. A probe from the settled state
   checks the frequency within 3e-4 and places the reference 100 ps ahead
   of the first feedback edge. The lock code's frequency at vctrl = 0.6 V
   (lock_f_mhz) is now the first warm-up's, measured on the core's own
   ring, and the separate fit of the lock code is no longer run. The
   bench's time-out in ``signoff/ruban.toml`` is 90 minutes of wall time,
   since the chain runs one deck after another. ``make loop-direct`` uses
   the same chain with its own 20 ps step and has not been rerun with it.

   ``signoff sim signoff/ruban.toml loop --corner typical`` (schematic)
   needed three warm-ups and two trims. It printed a projected drift of
   204 ppm, a start 32 ppm below the target, an error of 74.2 ps at the
   first reference edge and -14.8 ps at the tenth, at most 14.8 ps over the
   last five, count error 0, a vctrl change of 0.26 mV and sign +1, with
   every settling figure as before (195 locked cycles, -1.8 ps static
   phase, 2.7 % from the model) and 5.63 mW. The bench took 3440 CPU
   seconds (3181 s wall).

   ``signoff sim signoff/ruban.toml loop --corner slow`` (schematic) also
   needed three warm-ups. It printed a projected drift of 13 ppm, a start
   33 ppm below the target, an error of 76.3 ps at the first reference edge
   and 9.7 ps at the tenth, at most 30.0 ps over the last five, count error
   0, a vctrl change of 1.2 mV and sign +1, with the settling figures as
   before (190 locked cycles, -4.7 ps static phase, 3.9 % from the model).
   The bench took 2925 CPU seconds (2307 s wall). The bench has not been run
   at fast with the warm start.

   The lock chain alone (a scratch script calling the bench's lock run at
   the code that the slow corner's earlier bench run chose, 217) ran at
   slow with three warm-ups: start 61 ppm below the target, projected drift
   23 ppm, error from 76.3 to 9.4 ps, at most 29.8 ps over the last five,
   count error 0, vctrl change 1.2 mV and sign +1, in 1755 CPU seconds. The
   same script at fast and code 114 also needed three warm-ups: start
   23 ppm below the target, projected drift 24 ppm, error from 72.8 to
   -17.2 ps, at most 17.2 ps over the last five, count error 1 in one
   window, vctrl change 0.17 mV and sign +1, in 1970 CPU seconds.

Lagging start
   ``python3 -m ruban.loop --corner CORNER --lagging`` adds a second
   ten-cycle run beside the first, from the same settled state, with the
   reference 100 ps behind the first feedback edge, and lock_correction_sign
   and lock_error_end_ps become the worse of the two. A ten-cycle run costs
   about 10 CPU minutes, and the bench at typical already takes 57, so the
   signoff bench runs the leading start only. The lagging start has not
   been run.
