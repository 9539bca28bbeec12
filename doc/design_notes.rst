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
   start within 696 ns at every corner and crossing: 404, 696 and 241 ns at
   typical, slow and fast, 567 ns at ss, 1.14 V, -40 C and 423 ns at ff,
   1.14 V, 125 C (``python3 -m ruban.sim bench/bias.sp --cells bias,lpf``
   at commit c69717f, startup_ns).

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
   in 6877 CPU seconds, about four times faster. On the present ring the
   default-truncation target took 4746 CPU seconds in all at commit 1695a71
   and gives the direct figures in the datasheet draft, 5.0 % of the step
   from the model. The accurate target has not been run on the present ring.

Pump dump follower and working range
------------------------------------

The pump bench (``bench/pump.sp``, run by ``python3 -m ruban.pump``) holds
vctrl with a source, sweeps it from 0 V to vdd with up alone, dn alone, both
and neither switched on, and reads the output current and the dump voltage.
The pump inputs come through kit inverters, and the bias is the bias cell. A
transient at 0.35 V, vmid and 0.85 V then gives the net charge of a cycle
with both pulses together (static phase), of a cycle with dn alone for 5 ns
before both, and of one with up alone for 5 ns. The step error is the charge
of the lone 5 ns part against the DC current times 5 ns, in ps. The working
range is the vctrl span over which the up and down currents each stay within
10 % of their value at the bias cell's measured vmid. Every figure below is
from the schematic with estimated wire loads.

Dump follower sank one unit
   With dn alone on, the source's two units flowed into dump against a
   one-unit sink, so dump rose to 1.01 to 1.18 V and the up switch shared
   its charge into vctrl when it turned on. The follower's sink is now three
   units, so the follower's drive still sources one unit with dn alone on,
   three units with neither switch on and five with up alone. Its drive
   device is three times wider (72/1 um), so it runs at the density of the
   follower's loads with neither switch on.

Three-unit sink with the 24 um drive
   The first fix changed the sink alone. Dump stayed within 2.2 mV of vctrl
   with dn alone, but with up alone it was 9.1 mV low at typical and
   64.9 mV low at ff, 1.14 V and 125 C, and 22.7 mV low with neither switch
   on, because the 24 um drive carried three times the loads' density and
   ran out of headroom near 0.85 V. The 72 um drive holds every state
   within 4.8 mV.

Operating point with the detector
   The bench first drove the pump from the detector cell. At ss, 1.14 V and
   -40 C it had no operating point (source stepping and the transient
   operating point both failed, also with the detector's idle state given as
   nodesets), while the bias and pump alone converged. The inputs now come
   through kit inverters, with pulses shaped as the detector's: both end
   250 ps after the later one starts. Gmin stepping never converged on this
   deck and cost about 5 s before every analysis, so the deck sets
   ``gminsteps=0``.

Figures before and after the follower change, from ``python3 -m ruban.pump``
with ``--corner typical``, ``--corner slow``, ``--corner fast``, ``--corner
slow --temp -40`` and ``--corner fast --vdd 1.14 --temp 125``. Dump errors
are dump minus vctrl, worst over vctrl 0.35 to 0.85 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Dump error, dn alone (mV)
     - Dump error, up alone (mV)
     - Step error (ps)
     - Mismatch after (%)
     - Working range after (mV)
     - Up current at vmid (uA)
   * - tt, 1.2 V, 27 C
     - 745.4 / 2.4
     - -5.0 / -2.3
     - 128.7 / 24.2
     - 0.09 at 350 mV
     - 261 to 1051
     - 18.6
   * - ss, 1.14 V, 125 C
     - 659.5 / 4.0
     - -15.8 / -4.4
     - 103.9 / 39.8
     - 0.87 at 850 mV
     - 245 to 940
     - 20.7
   * - ff, 1.26 V, -40 C
     - 818.1 / 1.6
     - -3.4 / -1.5
     - 185.7 / 19.3
     - 0.05 at 350 mV
     - 326 to 1141
     - 18.5
   * - ss, 1.14 V, -40 C
     - 706.0 / 1.2
     - -3.3 / -1.6
     - 91.2 / 22.4
     - 0.12 at 350 mV
     - 254 to 1034
     - 11.3
   * - ff, 1.14 V, 125 C
     - 654.7 / 4.6
     - -19.1 / -4.8
     - 113.6 / 45.7
     - 1.67 at 850 mV
     - 265 to 927
     - 29.3

Pairs are before / after. With both switches on or neither, dump stays
within 1.1 mV of vctrl at every corner, before and after. The follower now
draws 20 uA more with neither switch on, 24 uW at 1.2 V. The static phase
after the change is within 6.5 ps at these five corners (-6.5 ps at 0.85 V
at ff, 1.14 V and 125 C). The working range and the mismatch did not move
with the change. One run takes 9 to 22 CPU seconds. The follower's stability
with the wider drive was not checked by an AC run; the step charges are its
only transient check.

Dump during a lone pulse (open)
   The follower is slower than a lone pulse. In a scratch run of the same
   deck at ff, 1.14 V and 125 C, dump rose 92 mV above vctrl during the
   5 ns dn pulse at vmid, swung to 43 mV below it after the pulse and was
   still 6 mV low 19 ns later (37 to 42 mV at ss, 1.14 V and -40 C). Its
   Miller capacitor and one-unit tail give a bandwidth near 20 MHz. A Miller
   capacitor of 13 um side raised the step error to 67 ps at ff, 1.14 V and
   125 C and 63 ps at ss, 1.14 V and -40 C, so the 26 um capacitor stays. A
   two-unit tail with a 36 um drive left the step error at 45 and 23 ps and
   put dump 14.4 mV low with up alone at ff, 1.14 V and 125 C, so the
   one-unit tail stays. A faster follower has not been designed yet.

Observed in the same runs and left to the bias: vmid measured 567 mV at ss,
1.14 V and -40 C and 633 mV at ff, 1.26 V and -40 C, and the pump current
at vmid spans 11.3 to 29.3 uA over these corners, because it follows the
ring's bias.

Controller repairs and logic bench
----------------------------------

The controller gained a settle state, a restart count and a watchdog on the
divided clock. Figures below are from the logic bench (``signoff sim
signoff/ruban.toml logic --corner typical``, or ``python3 -m ruban.logic``),
which closes the RTL around behavioural blocks, unless a note names another
run.

Windows on a moving control
   After lol or a new N, acquisition discarded two windows and then measured
   while hold was still bringing vctrl and vc1 to vmid. A settle state now
   holds both at vmid on every entry to acquisition: after lol, a new N, a
   lost reference or a restart, counted from the rise of hold, and at
   power-up from the end of the bias wait, because vmid comes from the bias.
   It lasted 48 reference cycles at first and lasts 64 since the waits were
   sized for a fast reference (see the note on a reference far above range).
   The first window used begins one cycle after the settle count ends.
   Cold start in the behavioural loop moved from 2.64 to 3.24 us at N = 8 and
   from 2.72 to 3.56 us at N = 12 (``make model-coldstart``, typical, model).

Power-up windows
   The former controller used its first window at power-up 10 cycles after
   the bias wait, while vctrl was still rising from 0 V. Its cold starts used
   7 to 10 windows on a moving control in the logic bench. The settle state
   covers power-up as well.

Endless restarts without lock
   A loop that handed over and never locked restarted acquisition every 256
   cycles with lock, lol and cal_fail all low. The sequencer now counts such
   restarts, and the third in a row ends in cal_fail. Lock, a new N and
   power-down clear the count. A restart after lol or a lost reference is
   not counted.

Missing reference
   The controller runs on the reference, so a stopped reference froze it with
   the detector enabled, and the detector pumped vctrl to ground. A watchdog
   clocked by fb, a new input of ruban_ctrl, passes a reference toggle
   through two flops and flags the reference missing after 16 fb cycles
   without an edge. Its flop drives the outputs directly: hold high, pfd_en
   and lock low, cal_fail high. The flag stays set until the reference
   domain, running again, has entered the settle state and answered, so no
   output moves on the reference's return before the sequencer holds. Status
   bit 3 keeps the loss until 1 is written to it, and acquisition restarts
   from the present code. The flag came 18 fb cycles (385 ns) after the
   reference stopped at N = 10, with vctrl pulled to 0 V meanwhile, and the
   ring came back to within 0.04 LSB of its locked frequency on hold. A
   reference missing from power-up or lost during the bias and ring waits is
   not flagged, because fb does not run while pd or div_rst is high. The
   outputs are then already in the hold state.

Divider running during acquisition
   fb must run for the watchdog, so div_rst is now high only in power-down,
   the bias and ring waits, and one release cycle before hand-over. Its fall
   at hand-over restarts the divider on a reference edge as before. The
   co-simulation wrapper ties fb low, because the behavioural loop never
   stops its reference.

Lock during hold
   After a new N in lock, lock stayed high for one cycle with hold already
   high, because lockdet clears it a cycle after tracking ends. The logic
   bench's invariant check found it. lock is now gated by hold.

Reset in co-simulation
   In the co-simulation test with a preset code, hold and pfd_en read
   unknown. d_cosim can set rst_n before every Icarus process waits for it,
   and the watchdog's flops missed the edge. The wrapper gives the core rst_n
   from x one picosecond after time zero.

Reference far above range
   The case reference_far_high powers up at N = 12 from a 90 MHz reference
   with the default waits. It ended in cal_fail at code 255 as it should, but
   11 of its windows were used while the control was still rising from 0 V.
   The start-up waits count reference cycles and were sized at 50 MHz: a bias
   wait of 50 cycles and a hold of 48 cycles last 556 and 533 ns at 90 MHz,
   while the bias takes up to 1 us to start and the hold then has to bring
   vctrl and vc1 from 0 V to vmid. The reset values are now sized for any
   reference up to 100 MHz: a bias wait of 100 cycles for the 1 us bias
   start, a ring wait of 20 cycles for the 200 ns ring start, and a hold of
   64 cycles. At 100 MHz the 640 ns hold covers the bench's follower, which
   takes 550 ns from 0 V to within 0.1 LSB of vmid and 285 ns from either end
   of the control's range, slower than the 200 ns the bias is designed for.
   The case now passes with no window on a moving control, and cold_n8_100mhz
   locks at N = 8 from a 100 MHz reference with its first window 64 cycles
   into hold. The cold start in the behavioural loop moved from 3.24 to
   4.56 us at N = 8 and from 3.56 to 4.76 us at N = 12 (lock flag, ``make
   model-coldstart``, typical, model). In the logic bench the cold starts at
   50 MHz lock 4.12 to 4.48 us after reset.

Logic bench
   ``bench/logic/tb_logic.sv`` runs ruban_ctrl in Icarus around a ring whose
   frequency is the band and fine code (270 MHz at code 0, bands 15.3 %
   apart, 30 % fine range) times 1 + 0.3 (vctrl - 0.6 V), flat beyond 0.3
   and 0.9 V. The sampler words s, k and j are taken from the ring's phase at
   each reference edge as the transistor sampler captures them, with a
   random outcome within 0.02 of an edge. The divider gives fb from the
   ring's phase and restarts on div_rst. The detector and pump put 20 uA for
   each edge's timing error into 25.6 pF with its kick through 29 kOhm, and
   hold pulls vctrl and vc1 to vmid at 34 uA, then through a 50 ns time
   constant. Every window that acquisition uses must have run on the code in
   force, with the control within 0.1 LSB of vmid. At every falling reference
   edge the band must be a thermometer code, the detector off during hold,
   div_rst only during hold, cal_fail only with hold, lock only without it.
   unknown_outputs counts the output bits that were ever unknown from reset
   on. The shared ring and sampler functions are in
   ``bench/logic/ring_sampler.sv`` and the register tasks in
   ``register_port.svh``, which the unit test in ``tests/rtl`` also uses.

.. list-table::
   :header-rows: 1

   * - Cases
     - Stimulus
     - Result
   * - cold_n8 to cold_n12
     - power-up at each N, ring at fast (1.40) for N = 8, slow (0.67) for
       N = 12, typical otherwise
     - residual -0.14 to 0.17 LSB, lock 4.12 to 4.48 us after reset, first
       window 64 cycles into hold
   * - top and bottom at 0.1, 0.6, 0.9, 3.0
     - ring scaled so that code 255 (N = 12) or 0 (N = 8) is beyond reach
       by that many LSB at vmid
     - hand-over and lock at 0.1, 0.6 and 0.9, cal_fail at 3.0 (at 0.9
       either outcome is accepted)
   * - reference_high, reference_low
     - 60 MHz at N = 12 with the slow ring, 40 MHz at N = 8 with the fast
       ring
     - cal_fail at code 255 and 0
   * - reference_far_high
     - 90 MHz at N = 12 with the typical ring, default waits
     - cal_fail at code 255, no window on a moving control
   * - cold_n8_100mhz
     - power-up at N = 8 from a 100 MHz reference, typical ring
     - residual 0.01 LSB, lock 2.31 us after reset, first window 64 cycles
       into hold
   * - missing_reference
     - reference stopped in lock at N = 10, then back
     - flagged after 18 fb cycles, safe state kept 4 us, lock 113
       cycles after the return, status bit 3 set and cleared
   * - missing_in_acquisition
     - reference stopped four cycles into acquisition at N = 9, then back
     - flagged after 18 fb cycles, code kept, hand-over 91 and lock 124
       cycles after the return
   * - lol_relock
     - ring 10 % fast in lock at N = 11
     - lol, code 144 to 133, relock
   * - new_n
     - N = 8 to 12 written in lock
     - hand-over 95 and lock 140 cycles after the write
   * - reacquire_from_top, reacquire_from_bottom
     - ring drifting 7 % in lock until vctrl reaches 0.85 or 0.38 V, then
       12 %
     - lol with vc1 at 0.86 or 0.38 V, first window 64 cycles into hold,
       relock
   * - slip_top_0.5, slip_bottom_0.9
     - ring drifting until it is 0.5 LSB (N = 12) or 0.9 LSB (N = 8)
       beyond the control's reach
     - lol, then acquisition and relock
   * - never_locks
     - pump's up and down swapped at N = 10
     - restarts 256 cycles after each hand-over, cal_fail 256 cycles after
       the third
   * - restart_count_cleared
     - two hand-overs without lock, then a working pump, then the pump
       swapped in lock
     - lock on the third hand-over, then three hand-overs from lol to
       cal_fail
   * - registers
     - reset values, writes, N = 7 and 13, manual code, disable
     - as written in the register table

The bench gives 28 cases, 0 failures and 0 unknown output bits in 71 s of
CPU. Run against the controller as it was before these repairs,
with an unused fb port added, it gives 455 failures and every one of its 26
cases fails, most of them on windows used while the control moved.

Reference watchdog and planted logic fault
------------------------------------------

Figures below are from the logic bench (``python3 -m ruban.logic``).

Watchdog aliasing
   With the longer waits of the note on a reference far above range, the four
   top cases never left the settle state and gave 16 failures. Their slow
   ring at code 128 and N = 12 runs fb at 25.1 MHz, within 3 % of half the
   50 MHz reference. The watchdog sampled a reference toggle with fb, read it
   steady for 16 fb cycles and flagged the reference missing. The flag
   restarted the hold count, and the code cannot move in hold, so the loop
   stayed there. With the former 48-cycle hold, acquisition moved the code
   before the flag came, which hid the fault. The watchdog now samples a
   four-bit Gray count of reference edges. It aliases only with fb within
   0.4 % of a sixteenth of the reference (6.25 MHz at a 100 MHz reference),
   below the fb of the slowest ring (about 15 MHz at N = 12). The top cases
   pass.

Planted fault
   ``tests/faults/logic_hold_settle_skipped.patch`` drops the clear of the
   hold count in tracking, so every entry to acquisition after power-up
   skips the hold. On a copy of the project with the patch applied the bench
   gives 12 failures in 8 cases (lol_relock, new_n, the two reacquire cases,
   the two slip cases, never_locks and restart_count_cleared), against 0 on
   the clean copy. Its ``[[fault]]`` entry in ``signoff/ruban.toml`` expects
   the logic_bench row to fail.

Random jitter estimate
----------------------

``ruban/jitter.py`` estimates the integrated random jitter from 10 kHz to
25 MHz at 600 MHz (N = 12) at one corner. ngspice has no periodic noise
analysis and its devices are silent in transient, so the figure is an
estimate built from simulated sensitivities and device noise. It runs as
``python3 -m ruban.jitter --corner typical`` (``--workers 1`` keeps the two
kick runs on one core), and the model bench is meant to call
``ruban.jitter.estimate(folder, chosen, loop)`` with its fitted loop values.
A loop value given as None is taken from the estimate's own decks.

The method has five parts.

* Operating point. The ring with bias, ring control, the eight phase buffers,
  both clock buffers, the six dummies and the core's loads
  (``bench/jitter_ring.sp``) is run at fine code 16 and vctrl 0.6 V while the
  bands are bisected for the first that reaches 600 MHz. The nearer of that
  band and the one below is taken, the fine code is interpolated from a
  second point in the band, and a stepped run gives the ring's gain on the
  side where the target lies, its sensitivity to 4 uA injected into the tail
  mirror, and the vctrl that puts the ring at 600 MHz.
* Impulse sensitivity. Two runs of the same deck at 200 steps a cycle, one
  unkicked and one with 20 kicks of 1 fC into p0, 1.15 cycles apart so that
  the kicks fall at 20 phases. After a kick the edge delay keeps moving while
  the swing recovers, by about 10 % between 1 and 1.5 cycles later, so the
  delay of every node's edges against the unkicked run is fitted by steps
  that settle exponentially with one time constant, and each step's final
  value over the kick's charge is the sensitivity at that phase. Every other
  node's sensitivity is node 0's, shifted by that node's measured delay.
* Ring devices. At 16 phases of one cycle the eight ring nodes and the tail
  mirror are held at the unkicked run's voltages, and .noise takes as its
  output the sum of the holding sources' currents, each weighted by its
  node's sensitivity (``bench/jitter_ring_noise.sp``). This keeps the
  correlation of a device's noise between nodes. The mean over the cycle of
  the output's density is the density of the edge-delay rate. It is exact
  for white noise. For flicker noise it counts the mean square of the
  sensitivity where the square of its mean applies, so the ring's share
  (``rj_ring_ps``) is an upper bound, and ``rj_ring_white_ps`` gives the
  same share with the highest-frequency density alone.
* Bias and ring control. The noise current into the tail mirror held at its
  running voltage is taken from the ring control on the bias, and from a
  copy of it on a noiseless nb (``bench/jitter_control.sp``). The second is the
  ring control's own share, the difference is the bias's, and both enter
  through the ring's measured current sensitivity.
* Loop. The filter's resistor and capacitors come from its admittances and
  the resistor's noise from .noise (``bench/jitter_filter.sp``). The pump's
  noise current with both switches on (``bench/jitter_pump.sp``) is scaled
  by the duty of the detector's reset pulse (``bench/jitter_pulse.sp``), and
  Icp is the mean of the up and down currents. The loop gain is
  Icp/2pi Z(s) 2pi Kvco/s / N exp(-s/(2 f_ref)), where the exponential is
  the detector's sampling delay. Ring and tail noise are high-passed by
  1/(1 + G), and the resistor and pump noise reach vctrl through the filter
  and the phase through Kvco/s, divided by 1 + G.

Every .noise run uses ``set num_threads=1``, since KLU breaks .noise. The
kit's trap that a fully-on nfet_g5v0d10v5 gives negative thermal noise does
not arise here, because only the 1.2 V devices are used, and a density at or
below zero in any spectrum stops the estimate. The reference path and the
divider (1 ps in the budget) are not estimated yet, nor is tail noise near
twice the ring frequency, which .noise at baseband cannot see.

Estimate at each corner (schematic with estimated wire loads; the loop
values are this estimate's own measurements at the corner, not the model
bench's fit):

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - rj_ps (total)
     - 23.2 ps
     - 38.2 ps
     - 20.3 ps
   * - rj_ring_ps (flicker as an upper bound)
     - 17.0 ps
     - 34.7 ps
     - 13.3 ps
   * - rj_ring_white_ps (not in the total)
     - 8.2 ps
     - 12.7 ps
     - 6.1 ps
   * - rj_ctrl_ps
     - 15.5 ps
     - 15.8 ps
     - 15.2 ps
   * - rj_bias_ps
     - 1.4 ps
     - 1.6 ps
     - 1.7 ps
   * - rj_resistor_ps
     - 1.5 ps
     - 0.9 ps
     - 1.5 ps
   * - rj_pump_ps
     - 1.2 ps
     - 1.0 ps
     - 1.0 ps
   * - Ring frequency, code, vctrl
     - 599.1 MHz, 171, 0.602 V
     - 600.6 MHz, 205, 0.726 V
     - 599.6 MHz, 112, 0.596 V
   * - Kvco measured
     - 0.44 f/V
     - 0.15 f/V
     - 0.52 f/V
   * - Sensitivity rms, settling, fit residual
     - 2.16 ps/fC, 0.61 cycle, 6 fs
     - 2.19 ps/fC, 0.74 cycle, 5 fs
     - 1.60 ps/fC, 0.54 cycle, 5 fs
   * - Icp, reset pulse
     - 18.6 uA, 252 ps
     - 20.8 uA, 356 ps
     - 18.4 uA, 179 ps
   * - CPU
     - 254 s
     - 243 s
     - 229 s

Each column is one run of ``python3 -m ruban.jitter --corner CORNER
--workers 1``. At slow the gain is measured above 0.6 V, where it is about
half its value below, and the narrower loop that follows doubles the ring's
share. That gain is under the 0.24 f/V that the loop design assumes at slow.

The estimate is over the specification's 15 ps at every corner, so
``random_jitter`` stays pending. The ring control's share alone is 15 to
16 ps. Its mirror chain (the 12/0.5 um reference diode, the 29/0.5 um base
mirror, the two nb units and the 8/0.26 um replica diode, in that order of
contribution in a .noise summary at typical) feeds a tail mirror that
multiplies its output 24 times into the ring, and the ring's frequency
follows the tail current directly, so its white noise near the loop's
bandwidth sets the share. The ring's own devices give 6 to 13 ps with white
noise alone. Both belong to the ring and ring control, which are being
redesigned. Lower noise in the mirror chain (longer devices at a larger
overdrive, a smaller tail ratio) and a higher Kvco at slow, which widens
the loop that suppresses both shares, are the levers. The reference path
and divider, not yet estimated, carry 1 ps in the budget.

Kicks read before the swing settled
   With kicks 1.5 cycles apart, the delay of each kick was read over the
   half cycle before the next. The edge delay was still moving by 0.06 ps
   every eighth of a cycle there, because the swing recovers with a time
   constant near 0.6 cycle (0.7 cycle at slow), and the shifts read about
   10 % low. A fit of exponentially settling steps to every edge reads the
   final shifts within 0.1 % on a synthetic ring with a known sensitivity
   (``tests/test_jitter.py``), at kicks 1.15 cycles apart. An edge that a
   kick straddles is left out of the fit, since it gave 0.4 ps outliers.

Gain from dwells that had not settled
   After a code change the ring settles over several cycles, most slowly
   at slow. Dwells of two cycles read frequencies up to 3 % off. At slow,
   five-cycle dwells gave a gain of 34 MHz/V above 0.6 V, against 89 MHz/V
   from six-cycle dwells, and a vctrl of 1.24 V, where the pump's up current
   reversed and the estimate stopped. Dwells now last six cycles and are
   read over the last three, the gain is taken on the side of vctrl where
   the target lies (at slow it is about half as large above 0.6 V as
   below), and where vctrl would move more than 0.1 V the fine code is
   corrected once from the band's slope and measured again.

Cost of the noise runs
   The 16 bias points as 16 copies of the ring in one deck took 360 s, since
   every .noise run evaluates every copy. One copy whose holding sources and
   weights are altered between runs takes 10 to 13 s.

Operating point of the detector
   With the detector in the pump deck, its flops, which hold either state at
   DC, took 17 s of Newton iterations at each operating point. The reset
   pulse now has its own deck with an initial condition on the detector's
   outputs, and the pump deck takes 3 s.

Run time of the ring
   The sixteen buffers cost about six times the ring's own devices in every
   time step. Saving only the ten vectors that are read cut a run by a fifth.
   With two kick runs of 25 cycles at 200 steps a cycle the estimate needs
   about 270 to 300 CPU seconds a corner.

Phase spacing
-------------

The ``phases`` bench (``python3 -m ruban.phases``, deck ``bench/phases.sp``)
runs bias, ring control, ring, the eight phase buffers, the two clock buffers
and six dummies at 600 MHz. Each phase output carries a kit inverter of the
gate area of one sampler channel's input, a PHY clock input (sg13g2_inv_4 at
the end of 20 fF of route) and 10 fF of local wire. Every ring node carries
the same four buffer pins. The code is found by probes at vctrl = 0.6 V, each
probe interpolating log f between the codes that bracket 600 MHz, and vctrl by
a secant through a second probe 0.1 V away. Each run starts from the node
voltages at the end of the run before (``wrnodev``). The measured run settles
for 8 cycles at 50 steps a cycle, then runs 9 cycles at 200 steps a cycle, of
which the last 6 are measured. The spacing error of phase k is the mean time
from its rising edge at vdd/2 to that of phase k + 1, less T/8, and
``spacing_error_ps`` is the largest in magnitude. The bench also prints the
smallest differential crossing slope of the ring and the mean power of a
buffer.

Ring settling after the kick
   A ring started from a kick on one node pair carried a spacing pattern of
   up to 1.9 ps, first half against second half, that decayed by about 10 %
   a cycle. Measured straight after a 12 ns start it would have added about
   1 ps to every sample. The probes of the code search now run first and
   hand their end state on, so the measured run starts 40 to 50 cycles after
   the kick. The change of the spacing errors between the first and second
   half of the measured cycles is printed (``spacing_settling_ps``).

Bench cost
   The sampler cell (430 transistors) as the phase load made a sample cost
   4.7 CPU seconds per simulated ns. Each phase now carries a kit inverter of
   the same gate area as a sampler channel's input (1.9 um by 0.13 um), and
   a sample costs 90 to 100 CPU seconds at slow: 4 to 6 probes of 5 to 9
   cycles at 50 steps a cycle, the settling run and the measured run. This
   is three times the 0.5 CPU minutes planned for a sample. Note that
   ``signoff sim`` runs samples side by side unless it is given ``-j 1``.

Buffer offset at speed
   The first buffer (0.6 um2 pair) had 8.4 mV sigma of DC input offset but
   9.3 ps sigma of delay on a 600 MHz sine crossing at 1.25 mV/ps, an offset
   at speed of 11.6 mV (30 samples at slow, ``make phase-buf-offset`` on that
   schematic). Mismatch switched on for one group of devices at a time
   (12 samples, 2 mV/ps) gave 5.0 ps from the pair, 4.1 ps from the mirror,
   2.7 ps from the cascodes and 4.3 ps from the two inverters. The cause is
   the first stage: stage1 ramps from about 0.1 V to the first inverter's
   trip near 0.6 V in about 300 ps after the input crossing, as the pair's
   current difference grows with the input, so the trip mismatch of the first
   inverter and the turn-on of the mirror count nearly as much as the pair.
   The pair, mirror, cascodes and first inverter were enlarged (attempts
   below). The pair is now 3.2 um2 (3.1 mV sigma of threshold difference) and
   no longer the largest part. The kept buffer has 3.7 mV sigma of DC offset
   and 4.8 ps (1.25 mV/ps) and 4.0 ps (2 mV/ps) sigma of delay, an offset at
   speed of 6.0 and 8.0 mV (``make phase-buf-offset``, 30 samples). The
   offset at speed grows with the slope, so a steeper ring alone divides the
   delay sigma by less than the slope ratio. Near 2 mV at speed needs a
   first stage that stays linear through the crossing (a preamplifier with
   a bandwidth well above 600 MHz ahead of the converter), which was not
   tried.

.. list-table:: Buffer attempts, slow corner, delay sigma on a 600 MHz sine
   :header-rows: 1

   * - Attempt
     - Change
     - Delay sigma at 1.25 / 2 mV/ps
     - Pin capacitance inp / inn
     - Power
   * - first buffer
     - pair 4/0.15 um, mirror 8/0.2 um, cascodes 1/0.13 um, first inverter 0.7/0.2 and 3/0.2 um
     - 9.3 / 7.1 ps
     - 7.8 / 11.3 fF
     - 139 uW
   * - 1
     - pair and mirror 16/0.5 um, cascodes 8/0.13 um, tail doubled, first inverter doubled
     - 4.3 / 3.7 ps
     - 82 / 90 fF
     - 341 uW
   * - 2
     - pair and mirror 8/0.4 um, cascodes 4/0.13 um, tail 3/0.5 um, first inverter 1/0.2 and 4.5/0.2 um
     - 5.3 / 4.5 ps
     - 35 / 44 fF
     - 233 uW
   * - 3
     - attempt 2 with bleeders that keep the mirror on
     - 5.7 / 4.8 ps
     - 35 / 43 fF
     - 255 uW
   * - 4
     - attempt 2 with a diode-connected inverter that clamps stage1 near the trip
     - 6.3 / 5.3 ps
     - 35 / 39 fF
     - 258 uW
   * - 5
     - attempt 2 with the first inverter at 2/0.4 and 6/0.25 um
     - 4.6 / 3.8 ps
     - 37 / 40 fF
     - 242 uW
   * - 6 (kept)
     - attempt 5 with the tail back at 2/0.5 um for power at typical
     - 4.8 / 4.0 ps
     - 36 / 34 fF
     - 202 uW

Attempts 1 to 6 are scratch runs of ``bench/phase_buf_delay.sp`` and
``bench/phase_buf.sp`` with the sizes edited in the netlist, 15 samples each,
except the kept design, whose delay sigma is from 30 samples of
``make phase-buf-offset``. Pin capacitance and power are from
``bench/phase_buf.sp`` at 600 MHz on its 0.3 V stand-in ring.

.. list-table:: Phase buffer before and after, ``bench/phase_buf.sp`` at 600 MHz
   :header-rows: 1

   * - Figure
     - First buffer (slow / typical)
     - Kept buffer (slow / typical / fast)
   * - inp pin capacitance
     - 7.8 / 7.1 fF
     - 35.8 / 34.4 / 33.4 fF
   * - inn pin capacitance
     - 11.3 / 13.0 fF
     - 34.3 / 48.5 / 59.0 fF
   * - power
     - 139 / 190 uW
     - 202 / 296 / 426 uW
   * - delay
     - 456 / 340 ps
     - 590 / 401 / 300 ps
   * - duty cycle at 1.1 GHz
     - 48.9 (slow) %
     - 32.6 / 47.4 / 50.9 %

Each ring node carries one inp and one inn of the phase buffers, so the
eight nodes gained about 50 to 60 fF each, and the buffers' net loss on a
node went from about zero to 11 uS at slow (``loss_inp_us`` plus
``loss_inn_us``). The ring still reaches 600 MHz at slow in band 7, at codes
237 to 244 over the samples, where band 7 ends near 650 MHz at vmid. The
duty cycle at 1.1 GHz is low at slow only, where the ring does not reach
1.1 GHz.

Spacing at slow (open)
   ``signoff sim -j 1 signoff/ruban.toml phases --corner slow --samples 30``
   (schematic, today's ring) gives 23.27 ps for ``phase_spacing``, the mean
   12.66 ps of the worst spacing error plus three times its 3.54 ps sigma,
   against the specification's 10 ps. The sigma of a single spacing is
   7.3 ps, averaged over the eight. The ring ran at 598.5 to 599.9 MHz with
   a crossing slope of 1.47 to 1.55 mV/ps, and a sample cost 70 to 103 CPU
   seconds. Without mismatch (``make phases-nominal``) the worst spacing
   error is 0.09 ps at 599.6 MHz. With 4.5 ps of buffer delay sigma at
   1.5 mV/ps, two buffers give 6.4 ps of the 7.3 ps, which leaves about
   3.5 ps to the ring. At 2 mV/ps the buffer alone gives 5.7 ps a spacing
   and about 18 ps for the row, so the row stays unmet until both the
   crossing slope and the buffer's first stage change.

Larger buffer not kept
   ``signoff sim -j 1 signoff/ruban.toml ring --corner slow`` with the
   larger buffer was stopped after 20 minutes without a result, so the range
   rows were not rerun with its pins. The ring's range was widened at the
   same time for a phase buffer of at most twice the first one's pin
   capacitance, and the larger buffer adds four to five times that, on
   band 7 too, which has no band capacitor to trade. It halves the delay
   sigma but leaves the row unmet, so the cell keeps the first buffer until a
   first stage that stays linear through the crossing is designed with the
   ring's load budget. The 23.27 ps above is the figure of the larger
   buffer. The bench in CI runs the first buffer.

Counting comparator bench
-------------------------

The ``comparator`` bench (``python3 -m ruban.comparator_bench``, deck
``bench/comparator.sp``) runs bias, ring control, ring, the eight phase
buffers, both clock buffers and the six dummies, divider and sampler as
schematics, with the reference through kit buffers, every phase loaded by a
PHY clock input and every sampled bit by a controller pin. The detector and
pump are left out, and vctrl is held through the filter's resistor. At N = 8
the control section finds a code and vctrl that put the ring 0.45 phase
step a window above 8N times the reference, while the ring runs: a code
search in log frequency (bracketed, then interpolated) and a secant on
vctrl, each pass timing three ring cycles after three for settling. The
words sampled at 21 reference edges go to the controller's own ``fcomp``
under Icarus (``bench/fcomp_replay.sv``). Its Q of each window is compared
with the phase steps counted in the waveform, the rising edges of all eight
phases, between the same two sampling instants. The bench fails if the
reference never crosses the edge of phase 0 or of phase 4, the clocks of the
two count captures, within the 20 windows.

Results at N = 8, schematic with estimated wire loads, from
``signoff sim signoff/ruban.toml comparator --corner CORNER``:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - vctrl (mV)
     - Ring (MHz)
     - Offset (steps a window)
     - count_error (LSB)
     - Windows one step off
     - CPU (s)
   * - typical
     - 76
     - 600
     - 402.73
     - 0.40
     - 1
     - 5 of 20
     - 879
   * - slow
     - 131
     - 574.5
     - 402.84
     - 0.40
     - 1
     - 8 of 20
     - 842
   * - fast
     - 13
     - 618.1
     - 402.87
     - 0.45
     - 1
     - 2 of 20
     - 1300

The typical run used the deck before the vctrl capacitor was removed (its
search did not move vctrl). Every window that differs from the counted
steps does so by exactly one step, and no window by more.

Windows from the reference pin
   Counted between reference-pin edges, 17 of the first 20 windows at
   typical read one step apart from fcomp, because the phase flops decide
   about 160 ps after the pin (an inverter and the strobe driver). A
   constant delay does not change a frequency measurement, so the windows
   are now counted between edges of the sampler's strobe (``xsmp.sense``).
   The flops still decide a few tens of ps after the strobe's mid-supply
   crossing, so an edge inside that gap gives one step in two neighbouring
   windows, which is the flop's aperture the row allows for.

vctrl not settled during the search
   The first runs held vctrl through the filter's resistor onto a C2-sized
   cap_cmim, whose charge had not settled within a pass's three settling
   cycles (7.5 ns at 400 MHz). At fast the search measured 402.99 MHz on a vctrl still falling from a
   30 mV step, and the windows then ran at 400.6 MHz, 0.10 step a window off
   8N instead of 0.45, so the reference never crossed phase 0 and the bench
   failed. The first slow run ended with no code and vctrl inside the
   tolerance after its passes, most likely for the same reason (its log was
   overwritten by the next run and was not read). The capacitor is removed,
   the bracketed code step is kept to the middle half of its bracket so that
   a band edge cannot hold one end in place, and a search may take 20 passes.

Control variable shadowed by a node
   A control-section vector named vctrl read the node voltage of the same
   name instead, so the first vctrl step wrote the whole waveform into the
   source. The variable is now named held.

Bench CPU
   The bench takes 842 to 1300 CPU seconds a corner against a target of
   5 minutes. The 430-transistor sampler and the 200-transistor divider with
   the ring and sixteen buffers take 13 ms a Newton iteration, 5.1
   iterations a time point and 65 points a ring cycle, and 20 windows at
   N = 8 hold 160 ring cycles, about 600 s before the search. The bench is
   given 30 minutes in ``signoff/ruban.toml``, and the 5-minute target is
   not met.

Divider and sampler at 1.4 GHz
   The widened ring reaches 1361 MHz at fast and 1263 MHz at ff, 1.26 V and
   125 C, so the divider and sampler are checked at 1.4 GHz behind the core's
   buffers, at ff, 1.26 V, -40 C and at ff, 1.14 V, 125 C.
   ``bench/counting_fast.sp`` (``make counting-fast``, not in CI) drives eight
   ring nodes with sines of 0.28 V differential amplitude through 1 kOhm each,
   loaded by the eight phase buffers and all eight clock buffers as in
   ``spice/pll_core.spice``. clk0 clocks the divider and the sampler, clk4 the
   sampler, the sampler's count inputs are the divider's outputs, and every
   phase carries a phy clock input. The deck checks every count step after the
   reset at N = 8 and 11, every fb period, and nine reference windows of the
   sampler decoded as the controller does, each against the first. Its results
   are under runs at the crossings. An earlier scratch deck that bisected the
   clock at ff, 1.14 V, 125 C showed a correct count at 1.6 GHz by its
   waveform, but its pass test was faulty, so it was not kept.

Model bench
-----------

The ``model`` bench (``python3 -m ruban.model``, every analog cell) measures
the blocks on transistors at the signoff corner, fits the behavioural loop
from those runs alone and runs it. Outside signoff the same command takes
``--corner``, and ``make model-coldstart`` runs it at typical.

============================ =================================================== ==============================================
Deck                         Measures                                            Model parameter
============================ =================================================== ==============================================
``bench/fit_pump.sp``        up and down current against vctrl from rail to      pump tables, Icp at vmid, working range, vmid
                             rail (DC), at the corner and at -40 and 125 C
``bench/fit_filter.sp``      R, C1, C2 of the lpf netlist and the pump and       small-signal filter, vctrl load
                             ring_ctrl load on vctrl (AC at 1 MHz)
``bench/fit_detector.sp``    reset pulse in lock, ref to up delay, and the       detector flop and reset gate delays
                             up-minus-down width against a 1 ns lag
``bench/fit_counter.sp``     clk0 to fb and to c0, ref to the sampler outputs    divider, count and sampler flop delays
``bench/fit_ring.sp``        ring frequency at stepped band, fine code and       ``model/ring_fitted.va`` per band, clock
                             vctrl, with the core's node loads; clk0 delay       buffer delay
============================ =================================================== ==============================================

Each band is fitted from codes 0 and 31 at vmid. Bands 0 and 7 also have
code 16 at 0.35 V, vmid and 0.85 V, which give the gain in vctrl and the
curvature in the fine code. The bands between take both linear in band
index. The model's frequency is quadratic in the fine code through codes 0,
16 and 31, and quadratic in vctrl. At the other ends of the temperature
range the codes acquired at the corner are measured again, and each band is
scaled by the ratio of its nearest measured code. The behavioural loop uses
the kit filter from the netlist itself.

The bench prints each figure for N = 8 to 12 and the worst under the plain
name. ``residual_lsb`` is the frequency error in the last window before
hand-over. ``lock_time_us`` runs from reset release to lock; the bias wait
of 50 reference cycles covers the bias start-up (at most 696 ns, bias notes).
``phase_margin_deg`` is the least over every band that holds N times the
reference inside the pump's working range, with the loop of
``ruban/loopgain.py``: Icp at vmid, R, C1, C2 plus the vctrl load, Kvco as
N f_ref times the band's gain in vctrl, and a delay of half a reference
period plus the detector, clock buffer and divider delays.
``drift_margin_mv`` holds each code acquired at -40 C and at 125 C at every
measured temperature and takes the least distance of its vctrl from the
ends of the pump's working range there. Where an N has no figure, the worst
is not printed, so its row fails as unmeasured.

Random jitter comes from ``ruban.jitter``: ``estimate(loops, folder,
chosen)`` takes a ``loopgain.Loop`` for each N, in the band that N acquired,
and returns figures with ``rj_ps``. Without that module the bench prints no
``rj_ps``.

Ring fit without the divider and sampler
   The first ring fit ran the whole analog core, with the divider and the
   sampler on the ring: one band (five points in 85 ns) took 267 CPU
   seconds at typical, so eight bands at three temperatures would have
   taken seven times the bench's whole share. The fit deck now has ring, ring_ctrl, bias, the eight phase
   buffers, the clock buffers and dummies, and the stand-ins of the ring fit
   for the flop and PHY inputs and the clk0 and clk4 loads. Band 7 at codes
   0, 16 and 31 reads 0.5 to 0.9 % faster than in the whole core (scratch
   runs of both decks at typical, the core's still creeping after 10 ns).

Unsettled ring points
   With 6 ns of settling after each step, band 4 code 16 read 565 MHz
   against 545 MHz in the ring bench, and the fit's fine-code curve sent
   N = 8 and 9 to cal_fail and N = 10 to hand-over at 1.8 LSB. After a band
   or a fine code change the ring takes four cycles to settle to 0.3 %, and
   after start-up it creeps 0.5 % over 20 cycles. Step times are now set in
   cycles of a frequency expected from a probe of the highest and the
   lowest code, codes zigzag so that each step is small, and the first
   point waits 12 cycles.

Too few steps a cycle
   The largest time step came from the highest expected frequency, which
   the probe's interpolation put up to 12 % low at band 3 code 31, so that
   window had 47 to 49 points a cycle. The step now has a margin of 1.3, and every window
   is checked for 50 points a cycle.

Pump range at the rail
   The down current stays within 10 % of its vmid value up to vdd, so its
   working range has no upper end inside the sweep. The sweep runs from rail
   to rail and an end that is never left is the rail.

Detector delay longer than its pulse
   The detector takes 457 ps from ref to the up switch, longer than its
   255 ps reset pulse at typical. The behavioural detector's flops now have a
   separate clear delay, so the reset gate takes the rest of the pulse.

Ring stop after lock
   The cold starts stop the behavioural ring 2 us after lock, and the
   acquisition runs 0.1 us after hand-over, to save time points. Without a
   latch the controller dropped lock when the ring stopped, and the ring
   started again. The stop is latched, and nothing after it is measured.

Fine DAC step at low codes
   The fine current DAC gives a concave curve: 1.8 % a code at fine code 0
   and 0.6 % at 31 at typical (ring bench points of band 4), which is 1.2 LSB
   at N = 8 and 1.8 LSB at N = 12 near code 0 of a band. A model with a
   linear fine range of 23 % would have put every step below 0.5 LSB.
   Acquisition still ends within the row at typical, since the exit takes a
   four-window sum and the codes acquired lie at fine codes 10 to 16. At
   fast, N = 11 and 12 hunt between codes 128 and 137, near fine code 0 of
   band 4, and end in cal_fail after 64 windows; at slow N = 9 ends the
   same way. This is the first cause to look at for the residual row.

Trapezoidal frequency error at 50 points a cycle
   The behavioural ring now runs at 50 points a cycle. The trapezoidal rule
   runs it slow by about 1e-3, 0.06 LSB at N = 8, which the residual
   measured on the waveform includes.

Results
   ``signoff sim signoff/ruban.toml model --corner CORNER`` at each corner,
   from the schematic through the fitted model. A dash is a figure the bench
   does not print, because some N has none.

   ======================== ============ ============ ============
   Figure                   typical      slow         fast
   ======================== ============ ============ ============
   residual_lsb (worst)     0.34         \-           \-
   residual_lsb, other N    0.03 to 0.34 0.07 to 0.27 0.02 to 0.27
   lock_time_us (worst)     3.36         10.2         10.2
   phase_margin_deg         67.1         68.7         66.5
   bandwidth_mhz            2.2 to 2.4   1.1 to 1.3   2.7
   drift_margin_mv, per N   -333 to -430 -1386, -1437 -3.5 to -15
   Icp (uA)                 18.6         20.7         18.5
   cpu_s                    839          621          707
   ======================== ============ ============ ============

   The N without a residual end in cal_fail: N = 9 at slow, N = 11 and 12 at
   fast (their lock time is the run's 10.2 us). lol was set within 2 us of
   lock at slow for N = 10 and 11, and never at typical. The drift margin is
   printed only for N acquired at both ends: at typical N = 10 did not hand
   over at 125 C nor N = 12 at -40 C, at slow N = 8, 9 and 12 did not at
   -40 C, and at fast N = 12 did not at 125 C. The ring at a held code still
   moves with the bias over temperature, so these rows stay open until the
   temperature-compensated ring is merged. rj_ps is not printed, since
   ``ruban.jitter`` is not in this checkout.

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

Acquisition that never ended on the wider fine range
----------------------------------------------------

With the ring of the temperature repair, the model bench's cold starts
(``signoff run signoff/ruban.toml``, model bench, schematic fits) never hand
over at one N a corner: N = 10 at typical, N = 9 at slow and N = 10 at fast.
At typical and N = 10 the code settles into band 3 and then moves between
neighbouring fine codes around 15 and 16 from 3.59 us until the 64-window
time-out sets cal_fail at 4.63 us (``coldstart_10/loop.vcd`` of that run).

The cause is the fine step against the exit test. The fine range grew from
23 % to 33.7 % at typical, so a fine code now moves the output by about 1.1 %,
which is 0.7 LSB at N = 8 and 1.05 LSB at N = 12. Acquisition ends when the
four-window sum of Q is within one LSB, that is when the code's mean error is
within about 0.25 LSB. Where the target falls near the middle between two
codes, neither code meets that, and the loop steps between them until it
times out. The first ring's 0.63 LSB step at N = 12 left the same case open
at a smaller share of targets.

Two mends were open. A sixth fine bit would halve the step but moves the
DAC, the registers and the code arithmetic. The mend built is in
``rtl/acq.sv``: the fine phase keeps the last four-window sum, and once the
sum of the next code has the other sign, the target lies between the two
adjacent codes. The code with the smaller sum ends the search. Where that is
the previous code, the controller steps back, discards two windows as after
any step, and hands over after one more four-window sum on it. The residual
is then bounded by half a fine step plus the sum's quantisation, about
0.53 + 0.25 LSB at N = 12, inside the 1 LSB row.

The logic bench gained two cases that place the target half-way between two
fine codes on its 30 % fine range, with ring scales found by a search over
the bench's ring for a target whose only reaching band puts it at fine
code x.5 (0.9455 for N = 9, 0.7015 for N = 12). Before the mend
``between_n12`` never handed over (``python3 -m ruban.logic`` on a copy with
the previous ``rtl/acq.sv``: 30 cases, 3 failures, all in that case). After it
both cases hand over within half a step (0.19 and 0.40 LSB) and lock in 4.4
and 4.7 us, and the bench gives 30 cases and no failure. The model's
fine-code fit still takes three codes (0, 16, 31) a band, which shows the
case but not the DAC's local steps.

Model sampler without the phase buffers' delay
----------------------------------------------

With the fine-phase mend, ``signoff sim -j 1 signoff/ruban.toml model
--corner slow`` (commit 0aa54e6) acquired every N but handed over at N = 9
with 1.23 LSB of residual, and flagged lol in lock at N = 9 and 11. The
cold start's waveform (``coldstart_9/loop.vcd``) shows code 147 with the ring
0.70 LSB slow, and the controller stepping down to 146 (1.23 LSB slow), which
only a four-window sum about 8 LSB too high explains: one window had counted a
whole ring cycle too many.

The cause was in the model deck (``model/loop.sp``), not in the controller.
The sampler took the phases straight from the ring's nodes, and the count
captures' clocks through the clock buffers' fitted delay, while on the
transistors both the phase buffers and the clock buffers take the ring's
nodes. The sampled phase therefore led the count captures by the phase
buffers' delay, 645 ps at slow (0.29 of a cycle at 450 MHz), and the
controller's choice of the count capture half a cycle from its edge picked
the one that was changing. The fit now measures the phase buffers' delay in
the same ring runs as the clock buffers' (ring zero crossing to ph0), and the
model delays the phases by it.

After the mend (commit 894811e), the model bench's cold starts give:

========  ==============  =============  ============  ======================
Corner    residual (LSB)  lock (us)      lol in lock   phase buffer delay
========  ==============  =============  ============  ======================
typical   0.39 (N = 9)    4.82 (N = 12)  none          421.7 ps
slow      0.54 (N = 11)   4.60 (N = 10)  none          645.5 ps
========  ==============  =============  ============  ======================

from ``signoff sim -j 1 signoff/ruban.toml model --corner typical`` and
``--corner slow``, schematic fits. The comparator bench, on transistors,
counts at N = 8 (402 MHz) only, where it showed no whole-cycle slip; N = 9
to 12 are not run on transistors.

Planted circuit faults
----------------------

One circuit fault is planted under ``tests/faults/``: a fourth C1 plate on
vctrl instead of vc1 leaves about 19 pF for C1 and 7 pF for C2, for which the
small-signal loop gives about 30 degrees of phase margin, so the model bench's
fit of the filter fails ``phase_margin``.

A second circuit fault is planted in the sampler: its clk4 retime block keeps
the clk0 labels of the block it was copied from, so both count captures change
together. On a patched copy, ``signoff sim -j 1 signoff/ruban.toml
comparator --corner typical`` gave a count error of 8 LSB (Q from -7 to 8
over the 20 windows), against 1 LSB on the design, so ``count_error`` catches
it. Four earlier tries, aimed at the ring bench, gave no usable fault:

* The bit-4 select switch's gate on n4 instead of n4_bar makes a band's
  frequency fall with the fine code at every corner, and the ring bench stops
  on it, which is a crash and not a failed row.
* The DAC's mirror diode with 20 fingers instead of 10 halves the tail
  current, and band 0 at slow then runs below the bench's measuring window, a
  crash again.
* With 14 fingers the ring at slow still reaches 669.4 MHz, so ``range_high``
  holds and nothing is caught, and at ss, 1.14 V, -40 C the bench again stops
  below its window.
* The bias core's rsil resistor drawn 41.5 um long in place of 37 um lowered
  the ring only to 712.8 MHz at slow, so ``range_high`` held, and at ss,
  1.14 V, -40 C it raised the least overlap from -59.5 % to -13.5 %, a hint
  that less current eases the cold corner.
* The bit-6 band capacitor of every node placed twice (m=2) was meant to
  double the step from band 6 to band 7. On the copy, ``signoff sim -j 1
  signoff/ruban.toml ring --corner slow`` gave band 0 at 185.1 MHz (197.2 on
  the design) but band 6 faster, 503.3 to 689.2 MHz against 488.9 to
  635.0 MHz, and the least overlap 70.6 %, so nothing was caught. The
  multiplier on the kit's capacitor call does not simply double that
  capacitance behind its switch, and the try was dropped.

The 20-finger copy also showed that at ss, 1.14 V, -40 C the ring at half its
tail current keeps 136.9 % of band overlap and reaches 527.9 MHz, where the
design's current gives -59.5 % and 544.7 MHz. Less current with smaller band
capacitors is therefore one way out of the headroom limit there. The ring
bench's measuring window, which fails below about 120 MHz, is also worth
widening, so that a slow ring reads as a missed row.

Tail-current noise of the ring control
--------------------------------------

On the ring of the temperature repair, ``python3 -m ruban.jitter --corner
typical --workers 1`` (schematic) estimated 28.6 ps: 22.1 ps from the ring
with flicker as an upper bound (8.3 ps with white noise alone), 18.1 ps from
the tail current, 1.2 ps from the filter resistor and 1.0 ps from the pump.
The ring sat at code 148 and vctrl 0.556 V, with kvco_per_f 0.281 and a tail
sensitivity of 1.835 MHz/uA, and the run took 364 CPU seconds. The estimate
printed that the ring control on an ideal nb reads noisier than on the bias,
so ``rj_ctrl_ps`` holds the bias's share as well.

The per-device spectra of the same .noise run (``bench/jitter_control.sp``),
weighted as the estimate weights the tail noise, give the sources below. This
split was read from the run's vectors outside the estimate and is not a
figure the project prints.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Share
   * - Mreference, DAC mirror diode
     - 10/0.5 um, about 28 uA
     - 12.6 ps (flicker 10.1 ps, white 6.8 ps)
   * - Mreplica, tail replica diode
     - 16/0.26 um, about 143 uA
     - 8.0 ps (flicker 7.4 ps)
   * - Munit0 and Munit1, nb units
     - 2/1 um each
     - 5.0 ps each
   * - Mbase
     - 29/0.5 um
     - 4.5 ps
   * - Mbit4
     - 16/0.5 um
     - 3.3 ps
   * - Reference path (sink, diode, copy, resistor)
     - one unit into 59 kOhm
     - 3.0 ps together
   * - Bias filter resistor R2
     - 4 MOhm rhigh
     - 2.0 ps

A branch's relative current noise falls as its current grows at a fixed
current density, since its white noise goes as (gm/I)/I and its flicker noise
as (gm/I)^2/(WL). The mirror diode and the nb units carry about three units
against the DAC's fourteen, which is why they lead. The replica must keep the
ring tail's 0.26 um length to copy it, so only a smaller tail ratio lowers
its share. A filter on the mirror gate was not tried: the proportional path
enters at the same node, and a pole low enough to matter against a loop near
1.2 MHz would sit inside the loop.

Attempt 1, every branch four times over
   Every device of the ring control was made four times as wide with four
   times the fingers (diode 40/0.5 um, base 116 fingers, bits of 4 to 64
   fingers, replica 64/0.26 um for a tail ratio of 6, pair 64/0.5 um, four
   units a branch, reference diode and copy 24/1 um, 600 fF on the
   reference). The rppd resistors were widened to 2 um at their old lengths.
   The estimate gave 29.6 ps: ring 25.1 ps (white 9.0 ps), tail 15.6 ps,
   resistor 1.1 ps, pump 1.0 ps, at code 149 and vctrl 0.548 V, kvco_per_f
   0.229 and 0.675 MHz/uA (446 CPU seconds). The total rose, for two causes.
   A 2 um rppd reads 945 Ohm plus 517 Ohm per um of length, so the widened
   resistors came out 11 % above a quarter of their old values, and the gain
   fell by a fifth, which narrowed the loop and added 3 ps to the ring's
   share. The tail sensitivity read 0.675 MHz/uA where a quarter of 1.835
   MHz/uA was expected, probably because the estimate's 4 uA tail step is only 0.7 %
   of the new 570 uA tail current, and the 0.3 % frequency step it reads is
   near the settling error of its three-cycle windows. The ring bench was
   not run.

Attempt 2, four times the front end with 1 um mirrors
   The nb units, the pair with its tail and resistors, and the reference
   path were made four times as large, with the resistors sized to a
   quarter of their old values (2 um wide, 11.55 um for 6.91 kOhm and
   26.68 um for 14.7 kOhm). The mirror diode became 40/1 um and the base and
   DAC devices kept their widths at 1 um length, so the tail ratio stayed at
   24. The estimate gave 28.4 ps: ring 24.5 ps (white 9.8 ps), tail 14.3 ps,
   resistor 1.1 ps, pump 1.0 ps, at code 167 (band 5, fine code 7) and vctrl
   0.618 V, kvco_per_f 0.265 and 2.881 MHz/uA (391 CPU seconds). The 1 um
   DAC loses about 3 % of current to its lower output conductance, so the
   estimate took band 5 at a low fine code, where the ring's own share is
   larger (impulse sensitivity 2.06 ps/fC rms against 1.58). ``signoff sim
   -j 1 signoff/ruban.toml ring --corner typical`` gave 261.8 to 974.4 MHz,
   124.6 % least overlap, kvco_per_f 0.263 and supply_sensitivity_per_v
   1.174 (644 CPU seconds), and at -40 C 270.2 to 974.1 MHz, 129.9 %,
   0.282 and 1.345; its 125 C point and the slow corner were stopped. The
   gain at typical fell 10 % against the 0.294 recorded under control gain,
   which at slow would leave it under the 0.239 that the loop needs. The
   longer diode needs 60 mV more source-gate voltage, so the mirror node,
   which is Mplus's drain, falls from 0.67 to 0.61 V and Mplus nears triode
   at the top of the control range: band 4 at fine code 16 rose 43.5 MHz from
   0.35 to 0.6 V and only 32.3 MHz from 0.6 to 0.85 V. At DC between 0.55 and
   0.65 V the ring control's relative gain was unchanged (0.678 against
   0.671 per volt with the tail held).

Attempt 3, four times the front end and a tail ratio of 12
   As attempt 2, but the mirrors stay at 0.5 um: the diode is 40/0.5 um, the
   base 58 fingers, the bits 2 to 32 fingers with select switches of 2 to
   32 um, and the replica 32/0.26 um (eight fingers), so the DAC carries
   twice its old current and the tail multiplies by 12. The estimate gave
   21.2 ps: ring 19.8 ps (white 7.9 ps), tail 7.5 ps, resistor 1.2 ps, pump
   1.1 ps, at code 148 and vctrl 0.557 V, kvco_per_f 0.309 and 0.710 MHz/uA
   (322 CPU seconds).

   ``python3 -m ruban.ring --corner typical`` gave 266.5 to 981.3 MHz,
   119.6 % least overlap, 33.7 % least fine range, kvco_per_f 0.267,
   supply_sensitivity_per_v 1.05, a crossing slope of 1.15 mV/ps and
   0.588 mW in the ring control (831 CPU seconds). ``python3 -m ruban.ring
   --corner slow`` gave 197.5 to 726.7 MHz, 71.5 % least overlap, 26.3 %
   least fine range, kvco_per_f 0.218, supply_sensitivity_per_v 1.44 and
   0.448 mW in the ring control (665 CPU seconds). Range and overlap hold at
   both corners, but the gain at slow is under the 0.239 that the loop
   design needs, so the schematic was not kept. Both runs were made outside
   signoff because ``signoff sim`` at typical also runs the ring at -40 and
   125 C, about three times as long. The unchanged schematic on the same
   slow command gave 197.2 to 727.2 MHz, 68.9 % overlap, kvco_per_f 0.239,
   supply_sensitivity_per_v 1.30 and 0.172 mW in the ring control (566 CPU
   seconds). Band 4 at fine code 16 rose 29.8 and 22.7 MHz over the two
   quarter-volt steps there, against 27.9 and 19.9 MHz in this attempt, so
   the gain fell on both sides of the acquisition point. The relative DC
   transfer at typical had not changed, and the cause at slow is not known
   yet. The resistors keep their quarter ratio within 0.1 %
   at res_wcs and 125 C.

   The code and vctrl of the estimate are those of the unchanged design, and
   the ring control's relative DC transfer is the same, yet the estimate
   read 10 % more gain and 23 % less tail sensitivity than the 0.918 MHz/uA
   (half of 1.835) expected, both from its three-cycle windows. With the
   unchanged design's gain and half its tail sensitivity, the per-device
   weighting above gives 10.4 ps for the tail and 24.4 ps in all, which is
   the fairer figure for this design. The estimate's fixed 4 uA tail step
   is 1.4 % of this design's tail current, and a step that follows the tail
   current would remove the doubt.

None of the three schematics is kept, so ``random_jitter`` stays at 28.6 ps
on the unchanged ring control. The tail share can be cut to about 10 ps by
four times the front end and a tail ratio of 12, at 0.28 mW more in the ring
control at slow, once the gain at slow is recovered, for example by a pair
resistance a few percent lower, which was not run. The ring's own share of
20 to 25 ps (flicker as an upper bound) then sets the total.

Ring headroom at ss, 1.14 V and -40 C
-------------------------------------

Three attempts were made to bring the ring to 600 MHz with 30 % of band
overlap at ss, 1.14 V and -40 C (rows ``range_high_cold`` and
``band_overlap_cold``) while keeping the range rows at the other corners. None
of them met every row, so the schematics are unchanged and the two rows stay
open. Figures come from the schematic with estimated wire loads. Held-code
figures come from a scratch copy of ``bench/ring_held.sp`` that also measured
the tail drain, the node levels and the supply current (not kept in the
project), run as ``python3 -m ruban.sim DECK --corner slow --temp -40 --cells
bias,ring,ring_ctrl,phase_buf,clock_buf --param code=N`` with the changed
netlists.

What limits the ring when cold
   At code 255 the present ring runs 546.1 MHz with its tail drain at 0.134 V
   on average (0.042 V least) and its nodes between 0.36 and 0.93 V. Code 224
   runs 514.6 MHz, so doubling the fine current adds 6 %. In band 4, code 159
   runs 365.3 MHz and code 144 runs 372.4 MHz, because the swing grows faster
   than the current. A 144 um tail with a 24 um replica gave 555.6 and
   502.1 MHz at codes 255 and 224, so the tail's drop is a small part of the
   limit. A shorter diode load moved it a lot: 32 um at 0.22, 0.20 and 0.18 um
   gave 643.1, 701.0 and 765.7 MHz at code 255. The ring is therefore limited
   when cold by the pull-up strength of its diode load against the node
   capacitance, which the raised thresholds weaken, more than by the tail.

   Held-code tries that were dropped before a bench run:

   ===================================  ===============  ===============
   Change                               Code 255 (MHz)   Code 224 (MHz)
   ===================================  ===============  ===============
   cross pair 20 um                     385.4            no oscillation
   load 48 um with cross pair 16 um     501.9            416.6
   load 32 um at 0.13 um                no oscillation   no oscillation
   input pair 24 um at 0.13 um          400.7            431.3
   load 32/0.13 um, cross pair 14 um    555.0            not run
   ===================================  ===============  ===============

Attempt 1, load 32/0.22 um and a 24-finger DAC base
   The diode loads went from 0.26 to 0.22 um at 32 um, and the DAC base
   (``Mbase``) from 29 to 24 fingers to keep the low end of band 0 and to widen
   the fine current ratio from 2.07 to 2.29. ``signoff sim -j 1
   signoff/ruban.toml ring --corner slow --at temp=-40`` met both cold rows:

   ===========================  ============================
   Figure                       Value
   ===========================  ============================
   fmax_mhz                     650.1
   overlap_pct (bands 6, 7)     56.86
   fmin_mhz                     184.1
   fine_range_min_pct           20.68
   band steps                   14.69 to 17.48 %
   kvco_per_f                   0.2393 (100.7 MHz/V, band 4)
   crossing_slope_mv_per_ps     1.287 at 600 MHz
   supply_sensitivity_per_v     3.18
   dnl_15_16_lsb                -0.266
   power_ring_mw                1.439
   cpu_s                        678
   ===========================  ============================

   ``signoff sim -j 1 signoff/ruban.toml ring --corner fast --at temp=125``
   then stopped with a failed measure in the band-0 step, so no row was
   measured there. The held code 0 at ff, 1.26 V and 125 C decays to a steady
   0.766 V within 60 ns: the stronger diode lowers the stage gain below what
   the ring needs at ff and hot. The slow, typical and fast runs were not
   made.

Attempt 2, load 28/0.22 um
   The load kept its old W/L (28 um at 0.22 um, 7 fingers) with less gate
   area, and the DAC base stayed at 24 fingers. The held code 0 at ff, 1.26 V
   and 125 C oscillates at 373.2 MHz with 0.19 V of swing, but code 255 at ss,
   1.14 V and -40 C runs 534.1 MHz, slower than the present ring. The speed of
   attempt 1 came from the load's strength and not from its smaller
   capacitance. The signoff bench was not run on this attempt.

Attempt 3, load 32/0.22 um with a 28 um input pair
   The input pair went from 24 to 28 um (7 fingers) to restore the gain that
   the stronger load took away, with the load and DAC base of attempt 1.
   ``signoff sim -j 1 signoff/ruban.toml ring --corner slow --at temp=-40``
   met both cold rows with 667.0 MHz and 78.54 % (bands 6 and 7), a least
   fine range of 25.14 %, band steps of 14.56 to 17.07 %, kvco_per_f 0.271
   (115 MHz/V), a crossing slope of 1.197 mV/ps at 600 MHz, a supply
   sensitivity of 2.922 per volt, a DNL of -0.083 LSB, 1.479 mW in the ring
   and 654 CPU seconds. Against attempt 1, the control gain rose 13 %, the
   crossing slope fell 7 % and the supply sensitivity fell 8 %.
   ``signoff sim -j 1 signoff/ruban.toml ring --corner fast --at temp=125``
   stopped in the band-0 step as attempt 1 did. The held code 0 at ff,
   1.26 V and 125 C read 420.9 MHz with 77 mV of swing at 60 ns, above the
   400 MHz of ``range_low_hot`` even where it still runs, with little gain
   left. The slow, typical and fast runs were not made.

Outcome
   With a diode load and a cross-coupled pair, the load's strength sets both
   the rising edge when cold and the stage gain at ff and hot, and no size
   tried serves both. A load whose swing is set by a replica (a biased PMOS
   beside the diode, its gate from a replica stage) would separate the two,
   and was not built. Supply sensitivity, the control gain and the crossing
   slope were printed only for attempts 1 and 3 at ss, 1.14 V and -40 C. The
   diode-load ring's figures at that crossing are not recorded, so their
   movement against it is not known. The replica-set ring of the next
   section (attempt 9) meets both rows at that crossing.

Held-code bench reads a dying ring
   A held code read after 20 ns reported 407.5 MHz for code 0 at ff, 1.26 V
   and 125 C with the sizes of attempt 1, with 26 mV of swing. Run to 60 ns,
   the same ring had stopped. ``bench/ring_held.sp`` checks only that a period
   was found, so a decaying ring can pass as a frequency. A check on the
   swing in the measured window would catch it, and was not added.

Replica-set ring load
---------------------

Ten attempts were made to hold the ring's held-code frequency over
temperature (rows ``drift_margin`` and, through the same cause,
``range_high_cold`` and ``band_overlap_cold``) with a load whose swing a
replica sets, and then to bring its random jitter back. None is built, so
the schematics and benches here keep the diode-load ring. Attempts 4 to 10
were run in copies of the project whose commits are kept in this history
(merged without their changes to the schematics and benches), attempt 9 at
commit 03ff427 with its notes up to 58c6a9b. Every figure in this section
comes from the schematic with estimated wire loads. Random jitter figures
are estimates from .noise and impulse sensitivity (``ruban/jitter.py``),
never the jitter of a run.

Why a replica
   At ss, 1.14 V and -40 C the diode load puts a node's high level at 0.75 V
   at code 150, so the on device of the pair leaves its tail 0.05 V of
   drain, and the ring's current falls short of its bias. A PMOS beside each
   diode load, its gate (vbp) driven by a five-transistor amplifier, pulls
   the node that is off to vdd and supplies the current the diode cannot.
   The amplifier holds a replica half stage (input on, a quarter of a
   stage's tail and load) at vdd minus a swing reference, two units of nb
   into rppd from vdd. The stage's current and the swing then both follow the
   bias unit, so the held frequency follows I/(C x swing) and the unit
   current cancels. The ring gains the port nb.

Held codes
   A copy of ``bench/ring_held.sp`` with probes on vbp, the replica and the
   swing reference was run as ``python3 -m ruban.sim DECK --corner C --temp T
   --vdd V --cells bias,ring,ring_ctrl,phase_buf,clock_buf --param
   code=150`` for each process at its own supply. Frequencies in MHz:

   ===========  ======  ======  ======  ======  ======  ======  ======
   Ring         tt -40  tt 27   tt 125  ss -40  ss 125  ff -40  ff 125
   ===========  ======  ======  ======  ======  ======  ======  ======
   present      636.4   620.1   637.0   373.7   457.9   893.2   848.4
   attempt 1    654.7   644.0   564.4   741.2   476.3   657.2   666.6
   attempt 2    618.8   658.5   612.2   696.7   641.5   644.0   669.3
   attempt 3    650.0   687.8   640.2   725.6   684.4   678.2   703.0
   ===========  ======  ======  ======  ======  ======  ======  ======

   From -40 to 125 C at slow the present ring moves +22.5 %, attempt 2
   -7.9 % and attempt 3 -5.7 %. At typical the replica rings bow the other
   way from the present one, 6 to 7 % slower at both ends than at 27 C, so
   none meets 1.5 % either way.

Attempt 1, load 16/0.26 um beside a 16/0.26 um diode
   With 60 um of rppd in the swing reference, vbp sat at its lowest level
   (0.22 V) at slow and the replica stayed 90 mV under its reference at
   125 C. The load was too weak, so the hot ring ran 36 % slower than the
   cold one at slow.

Attempt 2, load 24/0.13 um
   The replica now held its reference within 8 to 20 mV at every corner, and
   code 150 spread only from 612 to 697 MHz over process and temperature
   (present 374 to 893 MHz). The frequency now follows the current nearly in
   proportion, so the fine code's 29 to 60 units widen band 0 from 196 to
   428 MHz at typical. One fine step is then about 3 % of frequency, three
   times the resolution that ``residual_error`` needs, and this attempt was
   not taken further.

Attempt 3, attempt 2 with a wider DAC base
   The DAC base went from 29 to 78 fingers, the tail diode of ring_ctrl from
   16 to 28 um and the control pair's resistors from 27 to 54 kOhm, so the
   fine range returns near 40 %. ``signoff sim -j 1 signoff/ruban.toml ring``
   on the scratch copy gave:

   ==================  ======  ======  ======  ======  ======
   Figure              tt 27   tt -40  tt 125  ss -40  ff 125
   ==================  ======  ======  ======  ======  ======
   fmin_mhz            278.3   259.2   273.0   290.9   321.4
   fmax_mhz            1324    1299    1192    1398    1213
   overlap_pct         57.40   59.05   50.42   46.76   61.43
   band_step_max_pct   29.21   30.56   26.83   28.24   23.13
   fine_range_min_pct  40.43   43.49   37.42   34.82   35.06
   kvco_per_f          0.375   0.476   0.264   0.466   0.272
   crossing, mV/ps     2.138   2.163   2.097   1.078   1.391
   dnl_15_16_lsb       -1.80   -1.04   -1.34   -1.32   -0.88
   supply, f per V     1.134   0.933   0.915   0.978   0.727
   power_ring_mw       4.51    4.46    4.75    3.01    6.53
   ==================  ======  ======  ======  ======  ======

   The four crossing rows are met on this ring: 1398 MHz and 46.76 % at ss,
   1.14 V and -40 C, 321.4 MHz and 61.43 % at ff, 1.26 V and 125 C. The
   held code's -5.7 % at slow needs about 120 mV of control at a gain of
   0.466 f per volt, well inside the pump's working range, but this is an
   estimate: ``signoff sim -j 1 signoff/ruban.toml model --corner slow``
   stopped in its ring fit with "the buffer delay is over half a ring
   period". The nodes now swing between 0.70 and 1.19 V at typical (present
   0.46 to 0.79 V), and the phase and clock buffers' input pair, whose
   drains sit a cascode's gate-source voltage below vdd, leaves saturation
   near the top of the swing. At ss, 1.14 V and -40 C the output ph0 stays
   under 0.11 V at code 255 (1355 MHz), and at code 150 the buffer's delay
   is 0.52 of a period, where the present ring's buffer takes 0.31 of one
   there (both rings 0.25 at typical). The step from fine code 15 to 16 also falls by 0.9 to 1.8 LSB
   against the mean step, the control gain moves by 1.8 times over
   temperature at typical, and the supply sensitivity stays near 1 f per
   volt.

Attempt 4, the whole design on the replica-set load
   Attempt 3 was taken into the schematics of a copy of the project: the
   ring with its replica, amplifier and swing reference (port nb), ring_ctrl
   with the 78-finger base, the 28 um tail diode and 90 kOhm control pair
   resistors, the phase and clock buffers without their cascodes, so that the
   input pair's drains sit on the PMOS mirror, and every bench passing nb to
   the ring. The tuning bench waits 12 ns after a code change in place of
   5 ns: a fine-code step overshoots by 0.7 % and settles within about three
   cycles, so the 15 to 16 step had read -1.0 to -1.8 LSB, and reads -0.02 to
   -0.41 LSB with the longer wait. On the held-code deck the buffers now
   switch rail to rail at ss, 1.14 V, -40 C up to code 255 (1361 MHz), with
   a delay of 0.25 of a period at code 150. ``signoff run
   signoff/ruban.toml`` on that copy gave, on the schematic:

   * ring: 267.3 to 1263 MHz at typical, 244.6 to 1149 MHz at slow, 286 to
     1201 MHz at fast, least overlap 57.4, 80.9 and 70.2 %; 1356 MHz and
     51.1 % at ss, 1.14 V, -40 C, and 310.6 MHz and 62.0 % at ff, 1.26 V,
     125 C, so every range and overlap row, the cold ones too, is met.
     kvco_per_f 0.350, 0.403 and 0.280, supply sensitivity 0.38, 0.49 and
     0.42 f per volt (0.93, 1.30 and 0.61 on the present ring).
   * loop: 195, 197 and 192 locked cycles at typical, slow and fast, static
     phase 6.5, 2.9 and 3.0 ps, model error 2.2, 6.1 and 1.7 %, ten cycles in
     lock ending within 10.9, 20.5 and 11.9 ps with a count error of 0, 0
     and 1 LSB, power 10.53, 7.74 and 13.94 mW.
   * comparator: count error 1 LSB at typical and 0 at fast; at slow the
     code search found no code and vctrl for the window offset.
   * model: residual 0.57 and 0.35 LSB, lock time 5.20 and 5.12 us, phase
     margin 67.4 and 64.7 degrees, drift margin 47.4 and 74.4 mV at typical
     and fast; random jitter 111.9 and 57.6 ps, of which the ring's own
     devices 110.5 and 47.9 ps (37.0 ps white at typical). At slow the bench
     stopped in its jitter part with a negative ring gain from its tuning.
   * phases: seven of the first ten samples stopped, five because the
     measured run was 1 to 6 % off 600 MHz after the code search and two with
     no edges in the window; the three that ran gave 23.1, 24.9 and 26.3 ps
     of spacing error with a crossing slope of 1.5 to 1.9 mV/ps.

   The ring's own noise now includes the swing reference and the amplifier,
   whose small devices (two 2/1 um unit sinks, an 8/0.5 um input pair)
   modulate the swing, and the frequency follows the swing directly. The
   drift margin at typical falls 2.6 mV short of its 50 mV, set by the 6 %
   bow of the held code over temperature. The benches' searches assumed the
   present ring's settling after a code change. Neither the bench searches
   nor the noise of the reference have been reworked, so the attempt is not
   built.

   Two more runs of the model bench at typical on that copy tried the
   reference's noise (``signoff sim -j 1 signoff/ruban.toml model --corner
   typical``). Eight unit sinks with a quarter of the resistor and a 0.9 pF
   hold capacitor lowered the ring's own share from 110.5 to 61.9 ps (white
   part 37.0 to 16.8 ps), but the ring control's share rose from 17.1 to
   83.8 ps, the total to 104.1 ps, and the drift margin fell to 25.7 mV. The
   same with the amplifier's pair and mirror at 2 um length stopped with a
   negative ring gain from the jitter part's tuning. That tuning waits three
   cycles after each step, which the replica loop does not meet, and the
   ring gain and tail sensitivity on which both shares rest come from it, so
   these shares are not yet trusted. A longer wait there (ten cycles) left
   no two edges in its window at all.

Settling of the replica loop
   A held ring stepped by 4 uA into its tail mirror and then by 50 mV of
   vctrl (``bench/jitter_ring.sp`` at code 150, 80 ns a dwell, scratch runs
   at commit 59c82a0) dips first and settles within about 10 ns at typical.
   At ss, 1.14 V, 125 C the ring of attempts 4 to 8 swings only 0.12 to
   0.19 V peak to peak at code 120 against a 0.57 V reference, so it runs
   nearly linear, and its swing and frequency settle with a time constant
   near 30 ns. The jitter estimate's three-cycle wait read a negative gain
   there, and a ten-cycle wait inside a six-cycle dwell left no window. In
   the copy (commit 83820e2) the estimate's searches wait 24 cycles at
   600 MHz before they read three, each tuning dwell lasts 28 cycles and is
   read over its last four, and the kick runs start from a ring settled for
   24 cycles at the operating point. The model's ring fit waits at least
   25 ns after each step, the ring bench 20 ns, the phases bench's probes
   16 cycles and the comparator's search 12 cycles. The kick fit scans time
   constants up to six cycles, since the ring of attempt 9 recovers its
   swing over more than the former bound of 2.5 cycles. These waits serve
   the replica-set ring and are not in the benches of the diode-load ring.

   With the settled tuning, ``python3 -m ruban.jitter --corner CORNER
   --workers 1`` on the schematics of attempt 4 gives the baseline in the
   table under attempt 9. The estimate's loop is its own
   measurement (about 235 MHz/V of gain at typical), not the model's fit.

Attempt 5, a filtered swing reference and a larger amplifier
   The swing reference now reaches the amplifier through 100 kOhm of rhigh
   and 6.3 pF of cap_cmim to vdd, a pole near 250 kHz, well under the
   loop's bandwidth. The amplifier's pair is 32/2 um and its mirror 8/2 um
   (the pair is 16/0.5 um in attempt 9).
   A .noise run with the ring nodes held (scratch deck, typical) put the
   replica's noise from 1 to 25 MHz at 66.5 uV rms against 210 uV before,
   and the amplifier's four devices then lead it.

Attempt 6, a full-size replica
   The replica was made one stage's on side (load 24/0.13 um, diode
   16/0.26 um, input 24/0.26 um, tail 96/0.26 um) in place of a quarter, to
   lower its relative current noise. The ring's share rose from 44.2 to
   57.4 ps at typical, with 20 % less gain measured at a different vctrl,
   so the replica stays a quarter stage.

Attempt 7, a compensation capacitor on vbp
   1 pF of cap_cmim from vbp to vdd, for a replica loop near 40 MHz without
   ringing, slowed its settling so that the estimate's band search read
   band 4 as not rising with its fine code. It is not kept, because a slower
   replica loop also moves the ring's gain near the loop's bandwidth.

Attempt 8, the ring control's front end four times over
   In ring_ctrl the unit copies, the pair and its tail, the mirror diode and
   the reference path carry four times the current (8/1 um units, pair
   64/0.5 um on 23 kOhm, diode 40/0.5 um, reference 24/1 um on 15 kOhm with
   600 fF), and the DAC and tail diode are twice as wide (base 156 fingers,
   bits 2 to 32, tail diode 56/0.26 um), so the tail mirror multiplies by 7.3
   in place of 14.6. A per-device .noise summary from 200 kHz to 10 MHz
   (scratch deck from the estimate's own, typical) had put the mirror
   diode and the two 2/1 um units at 64 % of the tail noise. The
   degeneration keeps the pair's gate load on vctrl near an estimated
   30 fF. At slow the ring still swings about 0.2 V peak to peak, and its
   share there is 110.5 ps.

Attempt 9, a larger swing with an rsil slope
   The swing resistor went from 31 to 40 kOhm, so the ring swings nearly to
   the replica's level (0.63 to 0.85 V peak to peak at every corner, against
   0.22 V at slow before) and runs as a saturating ring again. Code 218 now
   sits near 600 MHz at typical in place of code 140. 1.8 kOhm of the 40 kOhm
   is rsil, which adds about 300 ppm/K to the swing against the cold end of
   the held code's drift. At slow the ring's share falls from 110.5 to
   38.0 ps, with half the impulse sensitivity (0.75 against 1.85 ps/fC rms).

   The amplifier's pair then went to 16/0.5 um. With 32/2 um, and with
   16/1 um or 32/0.5 um, the transient operating point of the model's
   ring-fit deck at ss, 1.14 V, -40 C did not end within 100 s (18 minutes
   in the model bench), while 16/0.5 um and 8/1 um found it within 40 s.
   On that pair the estimate at typical is 37.1 ps (ring 30.5 ps, 11.3 ps
   white, ring control 20.9 ps) at code 219 and 0.605 V, kvco_per_f 0.336
   (same command at commit 03ff427).

   Random jitter estimates (ps), ``python3 -m ruban.jitter --corner CORNER
   --workers 1`` on scratch copies (attempt 9 at commit 54c8dbe), schematic,
   the loop from the estimate's own decks. Attempts 5, 6 and 8 at typical and
   the baseline at typical ran with waits of 12 cycles, the others with 24.

   ============  ========  ========  ========  ========  ========  ========
   Design        tt total  tt ring   tt ctrl   ss total  ss ring   ss ctrl
   ============  ========  ========  ========  ========  ========  ========
   attempt 4     77.1      68.5      35.4      140.6     133.7     43.4
   attempt 5     56.0      44.2      34.2      not run   not run   not run
   attempt 6     69.8      57.4      39.7      not run   not run   not run
   attempt 8     39.5      35.4      17.3      113.0     110.5     23.6
   attempt 9     39.5      33.3      21.2      43.0      38.0      20.1
   ============  ========  ========  ========  ========  ========  ========

   For attempt 9 the ring's white part is 13.9 and 21.4 ps at typical and
   slow, kvco_per_f 0.335 and 0.320, and the tail sensitivity 1.20 and
   1.60 MHz/uA. Summed over the 16 bias points from 200 kHz to 10 MHz, the
   ring's own share on attempt 8 came from the eight loads (24 %), the
   amplifier (22 %), the replica (22 %), the tails, inputs, diodes and cross
   pair (16 %) and the swing reference with its filter (15 %).

   Held code 218 over temperature at each process and its own supply
   (``python3 -m ruban.sim`` on a copy of ``bench/ring_held.sp`` with probes,
   scratch copies), in percent from 27 C:

   =====================  =======  =======  =======  =======  =======  =======
   Swing resistor         tt -40   tt 125   ss -40   ss 125   ff -40   ff 125
   =====================  =======  =======  =======  =======  =======  =======
   31 kOhm (code 150)     -6.0     -6.3     -4.8     -9.4     -5.7     -1.3
   40 kOhm rppd (210)     -6.5     +1.3     -5.6     -2.9     -0.9     +3.7
   40 kOhm, 300 ppm/K     -4.8     -1.1     -3.7     -5.6     -1.4     +2.1
   40 kOhm, 450 ppm/K     -3.2     -3.0     -1.3     -7.9     not run  not run
   =====================  =======  =======  =======  =======  =======  =======

   The 300 ppm/K slope is kept in attempt 9, since a steeper one moves ss at 125 C
   further than it helps the cold end. No corner is yet within 1.5 % either
   way, and the cold end stays 1.4 to 4.8 % slow. At 31 kOhm the ring's
   swing at typical was 0.76 of the reference at 27 C and 0.82 at -40 C, so
   its frequency followed the swing it actually reached rather than the
   reference. The cause of the remaining cold bow at 40 kOhm is not known
   yet.

Attempt 9 in the whole design
   The ring of attempt 9 (commit 03ff427, the ring bench at commit de84cba) on
   ``signoff sim -j 1 signoff/ruban.toml BENCH --corner CORNER``, with
   ``--at temp=-40`` and ``--at temp=125`` for the last two columns,
   schematic:

   ===========================  ==============  ==============  ==============  ==============
   Figure                       typical         slow            ss, -40 C       ff, 125 C
   ===========================  ==============  ==============  ==============  ==============
   model residual_lsb           0.27            0.44            not run         not run
   model lock_time_us           4.60            4.72            not run         not run
   model phase_margin_deg       67.1            64.9            not run         not run
   model bandwidth, N = 12      2.04 MHz        2.66 MHz        not run         not run
   model drift_margin_mv        145.6           159.8           not run         not run
   rj_ps (estimate)             39.0            43.8            not run         not run
   rj_ring_ps, white part       32.2, 11.7      38.8, 17.8      not run         not run
   rj_ctrl_ps                   21.9            20.3            not run         not run
   kvco_per_f at 600 MHz        0.336           0.314           not run         not run
   ring fmin_mhz, fmax_mhz      not run         not run         138.3, 772.7    261.7, 858.4
   ring overlap_pct             not run         not run         30.89 (6, 7)    -6.89 (6, 7)
   ring fine_range_min_pct      not run         not run         42.65           18.58
   ring kvco_per_f, band 4      not run         not run         0.431           0.132
   ring supply, f per V         not run         not run         1.498           0.481
   ring crossing, mV/ps         not run         not run         2.541           2.856
   ring power_ring_mw           not run         not run         2.72            5.48
   ===========================  ==============  ==============  ==============  ==============

   The model's ring fit puts band 0, fine code 0 at 172.5 and 146.0 MHz and
   band 7, fine code 31 at 792.2 and 719.1 MHz at vmid at typical and slow.
   The model's worst drift margin is at N = 8 at typical and N = 12 at slow.
   At ss, 1.14 V, -40 C the band steps run 16.1 to 34.9 % and the DNL at the
   15 to 16 step is 0.008 LSB. The supply sensitivity there is 1.5 per volt,
   against 0.98 for attempt 3 at the same crossing, and at the plain corners
   it is not measured on this ring.

   At ff, 1.26 V, 125 C the bands no longer overlap: bands 6 and 7 leave a
   gap of 6.9 %, bands 5 and 6 overlap by 10.6 %, the fine range falls to
   18.6 % and the control gain to 0.132 f per volt, where attempt 4 gave
   62.0 % of overlap there. At ff the 0.8 V swing puts the diode loads above
   the tail current, so the amplifier turns the replica-set loads almost
   off (vbp 0.84 V at code 218 at ff on the held-code deck) and the diode
   alone sets the low level. The frequency then follows the current less
   than in proportion. ``band_overlap_hot`` is missed on this ring, and
   ``band_overlap`` at the fast corner is not run. The same compression sets the
   model bench at fast (same command at commit 8278c97): kvco_per_f 0.162 at
   600 MHz, a bandwidth of 1.04 MHz at N = 12, residual 0.23 LSB, lock time
   5.50 us, phase margin 63.0 degrees, random jitter 22.0 ps (ring 15.4 ps,
   4.4 ps white, ring control 15.6 ps) and a drift margin of -2.5 mV at
   N = 8 (18.9 mV at N = 12), so ``drift_margin`` is missed at fast.

   The phases bench at slow on three mismatch samples (``--samples 3``)
   found its code and vctrl in every sample, at codes 231 to 244 and 600.6
   to 601.1 MHz, with spacing errors of 11.5, 14.4 and 15.4 ps and a
   crossing slope of 2.88 to 3.16 mV/ps (1.5 to 1.9 mV/ps on attempt 4), so
   the row's mean plus three sigma over those samples is 19.8 ps against
   10 ps. The comparator bench at slow reached code 177 within 0.4 % of
   its target in six passes and then stopped at 410.3 ns with a time step
   too small at ref_mid, 0.33 ns after a reference edge. The same stop came at 390.3 ns
   on commit 54c8dbe with 10 GOhm shunts, and with 1 TOhm shunts that
   design gave a count error of 1 LSB (code 179, 544 mV), so the stop is
   numerical and not yet mended. The loop bench and the model bench at
   fast were not run on this design.

Attempt 10, a 35 kOhm swing
   The swing resistor was cut to 35 kOhm (rppd 65 um and rsil 1.6 kOhm) in a
   scratch copy at commit 374b84e. ``signoff sim -j 1 signoff/ruban.toml
   ring --corner fast --at temp=125`` met all its rows there with 269.9 to
   1007 MHz, 54.72 % of least overlap, 31.79 % of least fine range and
   kvco_per_f 0.229. Held code 218 at ss, 1.14 V then moved +0.9 % at -40 C
   and -14.1 % at 125 C from 27 C, with 0.43 V of swing at 27 C, so the slow
   corner's drift would return, and the attempt is not built. The band
   overlap at ff and hot and the drift at ss and hot pull the swing in
   opposite directions, which points at the diode loads' strength rather
   than at the swing alone.

Outcome
   The replica-set load removes the cold headroom limit and most of the
   process spread. With the larger swing of attempt 9 it meets
   ``drift_margin`` at typical and slow, and the benches settle for it.
   The random jitter estimate is back to 39.0 and 43.8 ps at typical and
   slow, still over 15 ps and over the diode-load ring's 29.1 and 28.2 ps.
   The ring's own share is shared about evenly between its loads, its
   amplifier and its replica, and the ring control's share is about 21 ps.
   The held code still bows 1.4 to 4.8 % slow at -40 C, and the larger
   swing loses the band overlap at ff, 1.26 V, 125 C, so the swing must be
   set between the 31 kOhm of attempt 8 and the 40 kOhm of attempt 9, or the
   diode loads made weaker, before ``band_overlap_hot`` is met again.
   Attempt 9 is not built, because it loses ``band_overlap_hot`` and
   ``drift_margin`` at fast, both met on the diode-load ring, raises the
   random jitter estimate at typical and slow, and was not run through the
   loop bench. The diode-load ring stays in the schematics with its open
   rows.

Runs at the crossings
---------------------

Each block's shortest bench was run once, outside CI, on the schematic, at
the crossings that the specification's ranges allow. The transistor
crossings are ss, 1.14 V, -40 C and ff, 1.14 V, 125 C. At the passive
crossings the kit's resistor and MIM capacitor sections sit at the other end
from the transistors: bcs with ss, 1.14 V, 125 C and wcs with ff, 1.26 V,
-40 C. The kit's resistor section moves rppd, rsil and rhigh together, so
these runs move the bias cores and the filter resistor at once.

``signoff sim`` does not set the passive sections: ``--at res=bcs --at
cap=bcs`` is written into the header as ``.param res=bcs`` and ``.param
cap=bcs`` beside the corner's own res_wcs and cap_wcs sections, and ngspice
stops with a fatal error. The model, pump and sim commands therefore take
``--res`` and ``--cap`` (and the model command ``--vdd`` and ``--temp``),
which replace the corner's sections in the header that ``ruban/sim.py``
builds.

The pump and the comparator at the transistor crossings were run at commit
894811e, the detector, bias and phase buffers at commit 1695a71 (their decks
and cells are unchanged since), the pump and the model at the passive
crossings at a4e496c, the model at ss, 1.14 V, -40 C at ce957cf, the bias and
buffers at the passive crossings at b01c878, and the divider and sampler at
9eabc37. The ring bench runs at the two transistor crossings in every
signoff run (rows ``range_high_cold``, ``range_low_hot``,
``band_overlap_cold`` and ``band_overlap_hot``), and is not run at the
passive crossings.

Transistor crossings
~~~~~~~~~~~~~~~~~~~~

At ff, 1.14 V, 125 C the commands below take ``--corner fast --vdd 1.14
--temp 125`` in place of ``--corner slow --temp -40`` (``--corner fast --at
temp=125 --at vdd=1.14`` for ``signoff sim``). CPU is given for each crossing.

.. list-table:: Commands, one run each
   :header-rows: 1

   * - Block
     - Command at ss, 1.14 V, -40 C
     - CPU s
   * - Detector
     - ``python3 -m ruban.sim bench/pfd.sp --corner slow --temp -40 --cells pfd,cp``
     - 41, 40
   * - Bias
     - ``python3 -m ruban.sim bench/bias.sp --corner slow --temp -40 --cells bias,lpf``
     - 7, 7
   * - Phase and clock buffers
     - ``python3 -m ruban.sim bench/phase_buf.sp --corner slow --temp -40 --cells phase_buf,clock_buf``
     - 20, 17
   * - Pump
     - ``signoff sim -j 1 signoff/ruban.toml pump --corner slow --at temp=-40``
     - 56, 17
   * - Counting comparator
     - ``signoff sim -j 1 signoff/ruban.toml comparator --corner slow --at temp=-40``
     - 995, 1079
   * - Divider and sampler at 1.4 GHz
     - ``make counting-fast`` (ff, 1.26 V, -40 C and ff, 1.14 V, 125 C)
     - 406, 393
   * - Model (phase margin)
     - ``signoff sim -j 1 signoff/ruban.toml model --corner slow --at temp=-40``
     - 257 (one crossing, stopped)

.. list-table:: Figures at the transistor crossings
   :header-rows: 1

   * - Figure
     - ss, 1.14 V, -40 C
     - ff, 1.14 V, 125 C
   * - Detector pulse in lock, up and down (ps)
     - 332.1, 329.6
     - 236.2, 234.7
   * - Detector dead zone, gain error at 10 and 50 ps (ps)
     - 0, 6.5
     - 0, 6.3
   * - Detector gain at 1 ns
     - 1.016
     - 1.010
   * - Bias ring unit, pump unit (uA)
     - 8.48, 6.38
     - 12.92, 15.97
   * - Bias vmid error (mV)
     - 6.8
     - 12.9
   * - Bias start-up, vmid settled (ns)
     - 567, 576
     - 423, 187
   * - Hold from 0.35 V and from 0.85 V (ns)
     - 348, 380
     - 56, 95
   * - Bias jitter share (ps)
     - 2.44
     - 3.38
   * - Bias power, powered down (uW)
     - 180.8, 0.0003
     - 308.3, 12.8
   * - Phase buffer delay rising, falling (ps)
     - 420.7, 395.0
     - 322.5, 370.7
   * - Phase and clock buffer duty at 600 MHz (%)
     - 48.5, 48.3
     - 52.9, 53.1
   * - Phase and clock buffer duty at 1100 MHz (%)
     - 46.1, 45.6
     - 53.8, 54.5
   * - Buffer pin inp, inn (fF)
     - 7.5, 11.8
     - 7.9, 12.7
   * - Pump working range (mV), current (uA)
     - 254.5 to 1034, 11.3
     - 266.2 to 926.1, 29.4
   * - Pump mismatch (%), dump from vctrl (mV)
     - 0.12, 1.6
     - 1.7 (at 850 mV), 4.8
   * - Comparator count error (LSB), code
     - 1 (8 of 20 windows off by one), 164
     - 0, 9

Every detector measure found its edge, both buffers swing rail to rail at
250, 600 and 1100 MHz, and the bias starts within 567 ns. The hold settling
at ss, 1.14 V, -40 C (348 and 380 ns) is the open note of that name. The
powered-down bias draws 12.8 uW at ff, 1.14 V, 125 C, which is leakage; no
row bears on it.

The model bench stops at ss, 1.14 V, -40 C, so the loop's phase margin
there, where the pump current is 0.6 of typical, is not computed. Two stops
came first from the bench and are mended. The ring probe's 12 ns window at
band 0, fine code 0 and 0.35 V held one period, because the ring runs about
157 MHz there, and the window is now 20 ns (``ruban/fit.py``). The detector
fit's operating point failed ("Timestep too small", trouble at ref_mid), and
``bench/fit_detector.sp`` now carries 1 TOhm shunts, which ``bench/divider.sp``
already uses. The third stop is the ring itself. Band 7 at vmid runs 513.1,
560.9 and 547.1 MHz at fine codes 0, 16 and 31, so frequency does not rise
with the fine code and ``fit_band`` refuses the band ("frequency does not
rise with the fine code"). This is the headroom limit of rows
``range_high_cold`` and ``band_overlap_cold``, and the bench is left to run
there on a ring that meets those rows. The mended bench gave the figures of the whole run at
f0cb03d to every printed digit at typical (``signoff sim -j 1
signoff/ruban.toml model --corner typical`` at commit b01c878, 630 CPU s):
residual 0.39 LSB, lock time 4.82 us, drift margin 280.3 mV, phase margin
67.9 degrees and random jitter 29.1 ps. At slow, whose drift margin fits the
ring at ss, 1.14 V and -40 C as well, the mends moved the worst residual from
0.54 to 0.32 LSB, the lock time from 4.60 to 4.62 us and the drift margin
from -573.7 to -297.7 mV (whole ``.ci/run`` at commit d9dadc8), while the
fast figures stayed as they were.

Divider and sampler at 1.4 GHz
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make counting-fast`` runs ``bench/counting_fast.sp`` at both crossings
(``python3 -m ruban.sim bench/counting_fast.sp --corner fast --cells
phase_buf,clock_buf,divider,sampler``, then the same with ``--vdd 1.14
--temp 125``). The stand-in runs at 1405.5 MHz, 28 cycles and 0.875 phase
steps in each 20 ns reference period, so the decoded total of a window must
lie 224.875 eighths of a cycle on from the one before. Every window is held
to the first within two eighths, where a count slip moves it by eight. The
deck prints ``failed``, the sum of every error and shortfall below.

.. list-table:: Divider and sampler at 1405.5 MHz behind the buffers
   :header-rows: 1

   * - Figure
     - ff, 1.26 V, -40 C
     - ff, 1.14 V, 125 C
   * - Count steps read, wrong
     - 398, 0
     - 398, 0
   * - fb periods read at N = 8 and 11
     - 36 and 6
     - 36 and 6
   * - Largest fb period error (cycles)
     - 0.0027
     - 0.0033
   * - Windows, phase positions decoded
     - 11, 8 of 8
     - 11, 8 of 8
   * - Words not settled 2 ns after ref
     - 0
     - 0
   * - Largest window error (eighths)
     - -0.5
     - -1
   * - failed
     - 0
     - 0
   * - CPU s
     - 406
     - 393

The deck's pass test was checked on a scratch copy with the planted sampler
fault (``tests/faults/sampler_clk4_retime_on_clk0.patch``, the clk4 retime
block on clk0) at ff, 1.26 V, -40 C. The j capture then reads the count one
or two cycles early in the windows that use it, every later window misses the
first by up to 16.4 eighths of a cycle, and the deck prints ``failed`` = 10
(378 CPU s). The count and fb checks are not tried against a fault.

Passive crossings
~~~~~~~~~~~~~~~~~

The model bench sets the phase margin from the filter's R and C, and the pump
bench carries the pump's rppd core and its compensation capacitors. Both were
run at the two passive crossings:

* ``python3 -m ruban.model --corner slow --res bcs --cap bcs`` (568 CPU s)
* ``python3 -m ruban.model --corner fast --res wcs --cap wcs`` (632 CPU s)
* ``python3 -m ruban.pump --corner slow --res bcs --cap bcs`` (6 CPU s)
* ``python3 -m ruban.pump --corner fast --res wcs --cap wcs`` (7 CPU s)

The slow and fast columns are the whole run at commit d9dadc8; the pump's
figures at slow and fast are from ``python3 -m ruban.pump --corner slow``
and ``--corner fast`` at a4e496c.

.. list-table:: Figures at the passive crossings
   :header-rows: 1

   * - Figure
     - slow
     - slow, bcs
     - fast
     - fast, wcs
   * - Pump current (uA)
     - 20.7
     - 26.5
     - 18.6
     - 14.7
   * - Pump working range (mV)
     - 245.3 to 939.0
     - 260.0 to 903.7
     - 327.7 to 1141
     - 353.0 to 1156
   * - Pump mismatch, worst over 0.35 to 0.85 V (%)
     - 0.87
     - 3.45
     - 0.05
     - 0.04
   * - Filter R (kOhm), C1 (pF)
     -
     - 26.7, 22.5
     -
     - 31.7, 27.5
   * - phase_margin_deg (least of N)
     - 68.0
     - 64.1
     - 66.4
     - 68.7
   * - Bandwidth (MHz)
     -
     - 1.10 to 1.18
     -
     - 1.65 to 1.74
   * - residual_lsb (worst of N)
     - 0.32
     - 0.36
     - 0.62
     - 0.59
   * - lock_time_us (worst of N)
     - 4.62
     - 5.28
     - 4.86
     - 5.48
   * - drift_margin_mv (least of N)
     - -297.7
     - not printed
     - 157.8
     - 247.0
   * - rj_ps
     - 28.2
     - 32.7
     - 26.4
     - 30.7

The phase margin stays above 55 degrees at both passive crossings, and the
residual and lock time rows are met. At slow with the passives at bcs, N = 12
is not acquired at -40 C, so ``drift_margin`` is not printed (a failed row);
N = 8 to 11 give -534 to -2074 mV, the same cause as the slow corner's open
row. The random jitter estimate rises to 32.7 and 30.7 ps, against a row that
is already missed at every corner. Both are listed in ``signoff/pending`` as
``passive_crossings``.

The ring bench was run at both passive crossings at commit 77b7c23
(``python3 -m ruban.ring --corner slow --res bcs --cap bcs``, 266 CPU s, and
``--corner fast --res wcs --cap wcs``, 295 CPU s, schematic). Its rows hold
at both:

.. list-table:: Ring bench at the passive crossings
   :header-rows: 1

   * - Figure
     - slow, bcs
     - fast, wcs
   * - fmin, fmax (MHz)
     - 257.6, 776.3
     - 289.5, 1178
   * - Least band overlap (%)
     - 31.55
     - 169.1
   * - Least fine range (%)
     - 18.09
     - 43.84
   * - Gain (f per V)
     - 0.143
     - 0.335
   * - Crossing slope at 600 MHz (mV/ps)
     - 1.41
     - 1.02
   * - Supply sensitivity (f per V)
     - 1.65
     - 0.61

At slow with the passives at bcs the least overlap is 31.55 % against the
row's 30 %, the fine range 18.1 % against the plan's 21 %, and the gain
0.143 f per volt against the plan's 0.24. The bias's ring unit is 11.86 uA
there against 8.34 uA at slow (bias bench, below), and the narrower fine
range has not been traced further. The model bench at the same crossing gave
64.1 degrees of phase margin with the pump current there, so the lower gain
holds the loop.

The comparator bench and the phases bench without mismatch were run at the
same two crossings at commit 4bebd72 (``python3 -m ruban.comparator_bench
--corner slow --res bcs --cap bcs`` and ``--corner fast --res wcs --cap wcs``,
458 and 744 CPU s; ``python3 -m ruban.phases`` with the same options, 50 and
54 CPU s; schematic):

.. list-table:: Comparator and phases at the passive crossings
   :header-rows: 1

   * - Figure
     - slow, bcs
     - fast, wcs
   * - count_error_lsb (20 windows at N = 8)
     - 1
     - 1
   * - Windows off by one, offset a window (steps)
     - 5, 0.30
     - 2, 0.45
   * - Code, vctrl (mV) of the comparator run
     - 87, 584.6
     - 45, 591.4
   * - Spacing error without mismatch (ps)
     - 0.092
     - 0.062
   * - Phases run: code, vctrl (mV), frequency (MHz)
     - 183, 733.0, 600.45
     - 138, 572.9, 600.13
   * - Crossing slope (mV/ps), buffer power (uW)
     - 1.42, 110.9
     - 1.06, 294.5

The count error stays within its row's 1 LSB at both, and the eight phases
keep their spacing without mismatch. The mismatch samples of the
``phases`` bench were not run at the passive crossings.

The bias and the buffers carry rsil, rppd, rhigh and cap_cmim as well, and
their benches were run the same way (``python3 -m ruban.sim bench/bias.sp
--corner slow --res bcs --cap bcs --cells bias,lpf``, and ``bench/phase_buf.sp``
with ``--cells phase_buf,clock_buf``, 7 and 20 CPU s a run). The bias starts
in 532 ns at slow with bcs and 310 ns at fast with wcs (696 and 241 ns with
the corners' own sections), with the ring unit at 11.86 and 10.10 uA (8.34
and 14.46 uA) and the pump unit at 14.68 and 7.70 uA (11.36 and 9.83 uA). The
buffers' duty cycle stays within 49.0 to 50.6 % at 250, 600 and 1100 MHz,
and their delay moves by less than 15 ps.

Detector fit deck stopped at slow with the filter fault
-------------------------------------------------------

On the copy with the planted filter fault, the model bench stopped at slow in
its detector fit (``fit/detector``): ngspice reported a time step of
2.5e-23 s at 82 ns, the stop time, and no result. The deck's reference source
has a rising edge exactly at the stop time, and with the larger C2 on vctrl
the step control collapsed there. The run now ends a quarter period before
that ninth reference edge (``bench/fit_detector.sp``); the eight edges the
measurement reads are all inside it. On the saved deck of that run the
shortened stop ran through, and the model bench on the faulty copy at slow
then gave 29.1 degrees of phase margin (``signoff sim -j 1
signoff/ruban.toml model --corner slow`` on a patched copy).

Comparator run at fast past the bench's own limit
-------------------------------------------------

At fast the comparator bench's in-deck search needs seven passes before its
20 windows, about 650 ns of simulated time in one ngspice run. Under a loaded
machine that run reached 605 ns at the bench's 1800 s limit and failed, in CI
and again in ``signoff sim -j 1 signoff/ruban.toml comparator --corner
fast``. The limit is now 3300 s, under signoff's 60 minutes for the bench;
the run then took 1857 s alone and 2318 s in the whole run of ``.ci/run`` at
commit ec7b62a, with a count error of 1 LSB. A shorter search (a start code
nearer the target) would cut the run and is not built.

Whole run past CI's two hours
-----------------------------

The whole ``.ci/run`` on commit b97f08d did not finish within CI's 7200 s:
its spec check alone printed 5628 s there, and its planted faults were still
running. The same ``signoff run signoff/ruban.toml`` on that commit, run here
on a clean clone with one job a core (8), printed 2305 s for the spec check,
and its faults took about 22 minutes more; CI's machine is therefore about
2.4 times slower than this one on this work.

The job folders' times show where the spec check's time went. signoff starts
the benches in the order of the limits' rows: the ring's five runs and the
comparator's three first, then the model's three and the loop at typical and
slow as the ring runs end. The loop at fast waited for a free job until
12.6 minutes in, and its chain of transistor runs, one after another (the
tuning, 3 minutes; the fit; three warm-ups of 8 periods, two trims and a
probe; the ten-cycle run, 6.5 minutes) took 26 minutes, so the check ended
at 38 minutes, while all other benches had ended at 23. Each fault got a
third of the jobs (``-j 2``), so the comparator's fast corner, 14.5 minutes
alone, started only after its typical one. CPU of the spec check, from each
bench's ``cpu_s``: ring 1516 s over five runs, comparator 1986 s, model
1938 s, phases 1795 s over 30 samples, loop 1937, 1849 and 2129 s, pump 21 s
and logic 26 s, about 13200 s; the faults rerun the model and the comparator
at three corners, about 3950 s more.

Three changes, none to a circuit, a bench's method or a limit:

* ``.ci/run`` gives ``signoff run`` twice as many jobs as cores, so that the
  three loop benches start at once and each fault runs its three corners
  side by side.
* The benches lower their priority by their length (``sim.lower_priority``):
  the loop's chain and the comparator's single run keep theirs, the model
  bench and the loop's two settling runs take nice 5, and the ring, phases
  and pump benches nice 10, so that the longest runs keep a core each while
  the short ones fill the rest. A first try with the comparator at nice 10
  starved it: its fast corner still had half its run to go when the loops
  ended at 28 minutes. A second, with the settling runs at nice 10, ended
  the spec check at 1810 s here (commit f0cb03d), but every loop bench ended
  within 3 s of 1808 s, waiting for its starved settling run after its chain
  had ended.
* The lock chain starts straight after the tuning, beside the fit, with the
  tuning's relative gain (``kvco_per_f``) for its first trim; the secant
  that follows corrects it. It no longer waits for the fit of the settling
  code.

A settling run of 100 reference cycles instead of 200 was tried in the first
try (commit 13d3a52) and is not kept. The loop held the 100 ps window from
the sixth or seventh cycle (94 and 95 locked cycles of 100), but the static
phase over the last 64 cycles rose to 17.1, 20.0 and 15.2 ps at typical,
slow and fast: after a -50 ps undershoot near cycle 15 the error decays with
a time constant of about 44 reference cycles (-7.8 ps at cycle 95 at
typical), so at 100 cycles the run has not settled, and the 200 cycles stay.

The whole ``.ci/run`` at commit f0cb03d, on a clean clone with an empty
HOME, took 2617 s here: the spec check 1810 s, the faults 762 s with each
fault's corners side by side, ``make test`` 40 s. Its figures equal those of
the whole run at ec7b62a except the ten cycles started in lock, whose chain
now starts from the tuning's gain (end error 13.3, 17.6 and 12.8 ps). At the
ratio of about 2.4 that CI's machine showed, that is about 6300 s, under
CI's 7200 s with a small margin. The specification's aim of 30 minutes is
not met (``ci_aim`` in ``signoff/pending``). The next cut would be the
comparator's single run at fast, the faults' longest job: its 20 windows
could run as two halves side by side from the state the search leaves, with
the second half's reference delayed by half the phase sweep; this is not
built.

The whole ``.ci/run`` at commit 176ac5d, with the loop's settling runs at
nice 5, took 2635 s here: the spec check 1768 s, the faults 830 s, and
every figure of the spec check equal to the run at f0cb03d (its
``values.csv`` compared line by line). The loops ended at 25.7 to 28.5
minutes, and the phases samples and the ring runs then ran to the check's
end, so the spec check is now near its CPU of about 13200 s over 8 cores;
the faults took longer than at f0cb03d with the same jobs.

The whole ``.ci/run`` at commit d9dadc8, after the model bench's two mends
for the crossings, took 2075 s here: the spec check 1384 s and the faults
652 s.

CI itself ran commit 1695a71, whose benches and scripts equal those of
176ac5d, in 2568 s from start to verdict. With two jobs a core and the
priorities above, CI's machine therefore took about as long as this one,
and the ratio of 2.4 seen at b97f08d does not carry over.

Short benches past their time-out
   In a whole run of ``.ci/run`` at commit 3c50817 the ring bench at typical
   and at ff, 1.26 V, 125 C had not finished after signoff's 30 minutes
   (10 minutes times its patience of 3), and its slow runs finished in 29
   minutes for about 310 CPU seconds. The short benches run at nice 10, and
   the loop's chains, the comparator's runs and the model's workers, at nice
   0 and 5, held all eight cores for the first half hour, while the new
   supply, flow and pump runs shared the rest. The short benches now carry
   time-outs of 20 to 30 minutes in ``signoff/ruban.toml``, which signoff
   triples, so they wait for cores in place of failing.

Controller flow
---------------

The controller ``ruban_ctrl`` goes through the kit's stock
OpenROAD-flow-scripts in ``$FLOW_HOME`` on platform ihp-sg13g2, pointed at
``flow/config.mk`` by DESIGN_CONFIG, with its results under WORK_HOME.
``python3 -m ruban.flow`` runs the flow from synthesis to the final report in
an empty folder (``$SIGNOFF_DIR`` in the ``flow`` bench, ``build/flow`` for
``make flow``), then OpenSTA on ``6_final.v`` with the flow's OpenRCX
extraction (``6_final.spef``) and ``flow/ruban_ctrl.sdc``, once with the
slow Liberty and once with the fast (``flow/timing.tcl``). The flow is given
no seed (OR_SEED is unset) and its router stops by iteration count. Two runs
from scratch gave the same routed database.

=========================== ===============================================
Setting                     Value
=========================== ===============================================
synthesis                   Yosys's built-in read_slang, every file of ``rtl/``
repair corners              CORNERS = slow fast, HOLD_SLACK_MARGIN 0.1 ns,
                            SETUP_SLACK_MARGIN 0.1 ns
core                        40 % utilisation, placement density 0.6
clock tree                  CTS_CLUSTER_SIZE 8, CTS_BUF_DISTANCE 100 um
repair after the tree       SKIP_CTS_REPAIR_TIMING = 1, ``flow/post_cts.tcl``
tracks                      0.48 um in x and 0.42 um in y on Metal1 to Metal5
global routing              layer adjustment 0.3
fill                        sg13g2_fill_1 and sg13g2_fill_2, no decap cells
threads                     NUM_CORES = 2
=========================== ===============================================

The post-tree step sets ``::clock_tree_built``, reads the SDC again by its
own variable CONTROLLER_SDC (the flow unsets SDC_FILE by then), so that the
clocks are propagated, and runs repair_timing_helper and detailed_placement.

Sampler input delays
   No figure of the delay from ref to the sampler's outputs was recorded, and
   the model bench prints only the slowest. The counter fit deck alone gives
   every edge (``python3 -m ruban.sim bench/fit_counter.sp --corner CORNER
   --cells pfd,divider,sampler`` at commit 2d6a0a2, each output edge of s, k0
   and j0 from its ref edge by ``ruban.fit.edge_delays``):

   ========  ============  ============
   Corner    Fastest (ps)  Slowest (ps)
   ========  ============  ============
   typical   169.2         388.7
   slow      245.3         516.3
   fast      118.7         321.2
   ========  ============  ============

   The SDC takes 0.52 ns as the maximum and 0.11 ns as the minimum input
   delay on s, k and j. The controller's flops see clk_ref through its own
   tree, about 0.6 ns at slow, so the fastest inputs need hold repair.

Crossings
   clk_ref and fb meet only in the watchdog. The Gray count and acknowledge
   go into fb, and missing comes back into clk_ref and out through hold,
   pfd_en, lock and cal_fail. Each crossing has ``set_max_delay
   -ignore_clock_latency`` of one fb period (5.7 ns) and no hold check.
   rst_n reaches the fb flops while div_rst holds fb still, so its bound
   there is one reference period.

Dummy loads without parasitics
   OpenSTA finds 25 drivers without parasitics in the SPEF. They are the
   outputs of the tree builder's dummy loads (``clkload*``), which drive no
   net. The bench fails on any other unannotated driver, on any warning of the
   timing run and on any line from check_setup.

Flow's power
   The flow's report_power uses OpenSTA's default activity on the inputs,
   propagated through the logic, not a simulated activity. On the routed
   design at slow this gives the cell outputs a mean of 277 MHz of toggles,
   about 5.5 a reference cycle, and some nets more than 4 GHz, so the 10.6 and
   16.2 mW of the report are far above the controller's own power. The bench
   prints them as power_default_activity_slow_mw and
   power_default_activity_fast_mw, beside the power from gate-level activity
   below.

Route log counts
   The router prints a violation count after each iteration. A parser that
   took the last count that it could read fell back on an earlier
   iteration's count when the last line was garbled, and a log cut short
   would give the antenna count of the repair loop, not the final check.
   Every line with the router's or the antenna checker's message tag must now
   parse, the step's time line must follow the last of them, and the final
   count must equal the entries of ``5_route_drc.rpt``.

LVS
   ``make lvs`` is skipped because it compares nothing as installed. The
   platform's ``config.mk`` leaves KLAYOUT_LVS_FILE unset, so the target
   writes "LVS not supported on this platform" into ``6_lvs.lvsdb`` and
   exits 0. The deck that its comment names, ``lvs/ihp-sg13g2.lylvs``, is not
   in the platform (which has ``sg13g2.lvs`` for ``run_lvs.py``), and with
   it set make stops with no rule to make the deck.

Run time
   The bench took 618 CPU seconds in ``signoff sim -j 1 signoff/ruban.toml
   flow --corner typical`` at commit 2f6eb6c, 462 of them in detailed
   routing, and 579 at commit bf99f7a with the same figures. Detailed
   routing sets the time: its first iteration left 1294 violations and the
   fourth none. ``python3 -m ruban.flow`` at commit bf99f7a with an empty
   HOME and only PATH, PDK_ROOT and SIGNOFF_DIR set gave the same figures,
   so CI needs no package beyond the machine's for the flow. At commit
   75f9998 the bench took 672 CPU seconds, 501 of them in detailed routing.
   The gate-level simulations and the four power runs, run alone on the
   same routed design, took 11 CPU seconds.

Power from gate-level activity
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

After timing, the bench compiles ``bench/logic/tb_power.sv`` in Icarus once
against the RTL and once against ``6_final.v`` with the kit's cell models
(``sg13g2_stdcell.v`` and ``sg13g2_udp.v``, no delays). The testbench takes
the logic bench's behavioural ring, divider, sampler and analog loop
(``bench/logic/analog_loop.svh``) with its seed, writes N = 12 after reset
at a 50 MHz reference, and waits for lock. The netlist runs twice, once
with a VCD of the controller over 200 reference cycles starting 50 cycles
after lock, and once with a VCD from reset release to lock. Each run prints
the outputs before every rising edge, and these must equal the RTL's cycle
by cycle. ``flow/power.tcl`` reads the routed design as ``flow/timing.tcl``
does, reads the VCD with scope ``tb_power/dut`` and runs report_power, at
the typical, slow and fast Liberty corners for the window in lock and at
typical for the start-up.

The window in lock begins, with ``$dumpvars``, and ends 1 ns after a
rising edge, so that the VCD's first and last timestamps, between which
OpenSTA divides the transitions, span whole reference cycles. OpenSTA warns
if the VCD gives a clock pin a period more than 10 % away from its SDC
clock, and the bench fails on that warning as on any other. It also fails
when fewer than 90 % of the pins are annotated from the VCD. With every
cell's pins in the VCD, 11450 of 11450 pins are annotated.

In ``signoff sim -j 1 signoff/ruban.toml flow --corner typical`` at commit
75f9998, lock was set 230 reference cycles after reset release, and the
power was:

==========================  =======  =====  =====
Window                      Typical  Slow   Fast
==========================  =======  =====  =====
in lock (mW)                1.34     1.08   1.67
reset release to lock (mW)  1.40
==========================  =======  =====  =====

Clock activity in the power run
   The first runs gave 1.61, 1.29 and 2.00 mW in lock at typical, slow and
   fast. OpenSTA takes the activity of every pin in a clock network from its
   SDC clock and not from the VCD, and warned that fb's VCD period of 20 ns
   differed from the SDC's 5.7 ns. The SDC's fb period is the bound for the
   fastest ring over N = 8, so the fb tree and the watchdog's 20 flip-flops
   were counted at 3.5 times their rate in lock. ``flow/power.tcl`` now
   defines fb again with the period of the simulated window (its length over
   its fb cycles, 20 ns in lock and 47 ns over the start-up) and propagates
   it, which gave the figures above.

Timing simulation
   A run with delays, from OpenSTA's write_sdf at typical into Icarus with
   ``-gspecify -ginterconnect`` and ``$sdf_annotate``, was not annotated.
   Icarus 13.0 reported syntax errors and unfound ports at the netlist's
   escaped names (for example ``bias_wait[7]$_DFFE_PN0P_``) and stopped
   reading the SDF, so the bench runs without delays and glitches are not
   counted. Without delays
   the clock tree's buffers still order the events at each edge, and the
   outputs' cycle-by-cycle match with the RTL is the bench's check against
   a race between a flip-flop and its clock.

Cell model notices
   Icarus prints 68 notices "sorry: ifnone with an edge-sensitive path is
   not supported" for the cell models' specify blocks, which it skips
   without ``-gspecify``. The bench passes those and fails on any other
   line from the compiler.

Reference spur and supply ripple
--------------------------------

The pump bench (``python3 -m ruban.pump``) also runs bias, detector, pump and
filter in lock (``bench/pump_lock.sp``). The reference comes through the
core's two kit buffers and the feedback through a kit inverter, both at
50 MHz, and vctrl carries the ring control at the locked code as its load.
The ring itself is left out, because it loads only the ring control's tail.
The feedback source's offset is found by a secant on the drift of vc1 a
cycle, read a quarter period before each reference edge over six edges after
three warm-up cycles, until the drift is within what 0.1 ps of offset gives.
The mean offset of feedback from reference at the detector in that run is the
static phase offset. The spur is 20 log10(beta/2) with beta = Kvco Vm / f_ref,
Vm being the amplitude of vctrl at 50 MHz over the five whole cycles, less
the line through their ends. Kvco is measured by the same bench on the supply
deck below without ripple, at the code and vctrl that put the ring at
600 MHz, found as the phases bench finds them, from runs at vctrl less
50 mV, plus 50 mV and less 50 mV again, so that a drift of the ring that is
linear in time cancels.

The supply bench (``python3 -m ruban.supply``, deck ``bench/supply.sp``) runs
bias, ring control, ring, the phase and clock buffers and the dummies with the
phases bench's next stages, at a code and vctrl found the same way. The core
has no decoupling capacitor, so every block takes its supply through 40/5 um
of rsil (about 1.1 ohm) as the grid's estimate from the pads. The code bits
come from a separate logic supply. After the gain runs and 30 cycles of
warm-up at the operating point, two runs of two ripple periods (200 ns at
200 steps a cycle) start from the same saved state, one with 10 mV of
10 MHz sine on the source and one without. How much later each ring edge
(p0 - p4 rising) comes with the ripple, how much the ph0 and clk0 delays
change (both at half the block's own supply) and how much the block's supply
moves are each fitted with an offset, a slope and a 10 MHz phasor. The loop
is the model bench's small-signal loop at N = 12 from this bench's own pump
current (``fit_pump.sp``), filter (``fit_filter.sp``) and ring gain, with the
reference sampling's delay. The output error is (1 - H) times the ring's
phasor plus the phase buffer's, less H times the clock buffer's, since the
loop follows the clock buffer inside its bandwidth. ``jitter_pp_ps`` is twice
its magnitude. The figures (``signoff sim -j 1 signoff/ruban.toml pump`` and
``supply`` at each corner at commit 41c3810, schematic) are tabled in the
datasheet.

The spur row is met by more than 65 dB at every corner. In lock the pump's
pulses leave 3.3 to 4.2 uV at 50 MHz on vctrl. The spike at each reference
edge reaches 0.47 to 0.83 mV peak to peak, but up and down charge nearly
cancel within it. The figure is noiseless and has no ring kick-back or
substrate coupling onto vctrl.

The supply row is missed at every corner, with 317.5, 551.8 and 245.9 ps at
typical, slow and fast against 40 ps. The ring's frequency moves 0.89, 1.64
and 0.70 times as much as its supply in relative terms at the codes near
600 MHz, so 10 mV moves its edges 280, 517 and 220 ps peak to peak open
loop. At 10 MHz, five times the loop's bandwidth, the error transfer is 1.06
to 1.12, so the loop adds a little instead of removing any. The phase buffers
add 12 to 31 ps peak to peak. Meeting 40 ps would need a ring about ten times
less sensitive to its supply, or a supply that carries about a tenth of the
ripple to it, which belongs to the ring's design.

Lock drift at reltol 1e-4
   At ngspice's reltol of 1e-4, vc1 drifted 14.4 uV a cycle at one offset at
   typical, against 15.8 and 15.9 uV at 1e-5 and 1e-6, which would place the
   balanced offset about 2 ps away. The lock deck runs at reltol 1e-5, and a
   largest step of 100 ps gives the same spur within 0.03 dB as 20 ps.

Ripple phase at the wrong edge time
   On a synthetic edge train with 1 % of frequency modulation the fitted
   deviation came out 0.4 % off in phase when the shifts were placed at the
   clean run's edge times. The phase that the ripple added at an edge is the
   one at that edge's own time, so the shifts are now placed at the rippled
   run's edge times, and the synthetic case is recovered exactly.

Edge pairing at slow
   At slow 10 mV moved the ring's edges by up to 508 ps, past the quarter
   period (417 ps) that the first pairing check allowed, and the bench
   stopped. Both runs start from one state, so the check now holds the first
   edges within a quarter period of each other and every step between
   consecutive shifts below a quarter period, which a lost or gained edge
   would exceed.

Bench cost
   The supply bench takes 530 to 560 CPU seconds a corner against the three
   minutes planned. The two measured runs take about 390 s of it, set by
   the 200 steps a cycle that a jitter figure needs over two ripple periods.
   The pump bench takes 130 to 150 s, of which the ring's code search and
   gain runs take about half.

Commits not kept
----------------

The sections from here to "CI time on the current-fed ring" name commits
(51c1e3b, c6eb5de, ff2f3ab, b212a1b, 9f658d5, 21f753d, 736510f, a7e918d,
f8797ab, 0d3b69a, 0cd6e79, 4f36b9c, 09544ec, 2975ec3, a75e96f and 61bb17e)
that are not in the project's history: that line of work did not land, and
its history was lost with the machine that held it. Its final tree, with
the circuits, benches and documents of 61bb17e and a comparator time-out of
165 minutes, is commit 64e5787. A figure named by one of those commits came
from that commit's deck as the section describes it; those decks cannot be
checked out. Figures from runs of commits in the history say so.

Coarse gain on the measured code map
------------------------------------

The logic bench's ring now runs on the ring bench's map at typical
(``signoff sim signoff/ruban.toml ring --corner typical`` at commit 51c1e3b,
schematic with estimated wire loads), kept as ``tests/cases/ring_typical.log``.
``python3 -m ruban.code_map`` writes ``bench/logic/ring_map.svh`` from it,
with each band on a straight line between its measured ends at vctrl 600 mV,
and prints the slopes and the gain table. Band 4, the only band measured
inside, runs 0.7 and 0.8 % above that line at fine codes 15 and 16. The map spans
230.6 to 836.9 MHz, with band starts 15.1 to 16.8 % apart and fine ranges of
27.6 to 29.3 %.

A coarse step of G Q codes moves the count error by G 8N s of itself, where
s is the relative frequency step of one code. Across bands, carries
included, s is 0.467 % a code, and inside a band it is 0.787 to 0.828 %,
1.7 to 1.8 times as steep. G = 0.7 / (8N s) with s across bands gives a gain
of 1.17 to 1.26 inside a band. With Q counted in whole phase steps, a Q of 2
then steps the code across the target and back, and the acquisition can stay
there until the 64-window time-out. In the logic bench with 16 G = 38, 33,
30, 27 and 25 for N = 8 to 12, a target at 426.7 MHz on the map at N = 10
ended in cal_fail in 8 of 30 starts. G is therefore set for a gain of 1
inside the steepest band, G = 1 / (8N s) with s = 0.828 % (band 4), which
gives 0.56 across bands.

.. list-table::
   :header-rows: 1

   * - N
     - 16 G
     - gain across bands
     - gain inside a band
     - windows to the fine step, 8 targets
   * - 8
     - 30 (24 before)
     - 0.560
     - 0.945 to 0.994
     - 15
   * - 9
     - 27 (21)
     - 0.567
     - 0.957 to 1.006
     - 15
   * - 10
     - 24 (19)
     - 0.560
     - 0.945 to 0.994
     - 15
   * - 11
     - 22 (17)
     - 0.564
     - 0.953 to 1.002
     - 15
   * - 12
     - 20 (16)
     - 0.560
     - 0.945 to 0.994
     - 15

The windows are counted from the first window of acquisition to the one that
ends the coarse step, two discarded windows after every code update
included. The coarse_n8 to coarse_n12 cases take eight targets at each N,
evenly spaced in log frequency from 250 to 772 MHz on the map, and print the
worst as windows_to_fine_n8 to windows_to_fine_n12; ``ruban.logic`` adds
their worst as windows_to_fine. Every acquisition from power-up must end its
coarse step within 20 windows, and coarse_repeat_n10 runs the 426.7 MHz
target from 12 start phases. With the former table, 12/N codes a phase step,
the same eight targets took 21 windows at N = 8 to 11 and 24 at N = 12, and
cold_n12 took 21.

The cold starts put 400 MHz a few percent above band 0's start (ring scale
1.64) and 600 MHz a few percent below band 7's top (0.76), for the ring at
fast and slow, and reference_low and reference_high use the same scales. The
between cases take the target half-way between codes 142 and 143 (N = 9) and
242 and 243 (N = 12), in parts of bands 4 and 7 that no other band reaches;
the bench stops if another band reaches the target.

The fine step sums four windows a code and moves one code at a time toward
the target. A four-window sum is off by less than one phase step, so a sum of
0 puts the code within 0.25 LSB of the target. With fine steps of 0.45 to
0.91 LSB on the map, that code is the nearer one or at most 0.03 LSB past
half a step, and acq hands over on it at once. When the sum changes sign
between two adjacent codes, sums that differ in size by two or more decide
at once, since the larger then belongs to the farther code. Closer sums are
measured again. Four more windows on the present code make its sum one of
eight windows, the other code then runs for the two discarded windows and
eight more, and acq hands over on the code with the smaller eight-window
sum, the present one on a tie. A code kept this way is at most 0.125 LSB
past half a step. The comparison takes 14 windows from the sign change, and
where fewer remain before the 64-window time-out the four-window sums decide.

``signoff sim signoff/ruban.toml logic`` at commit c6eb5de gives 36 cases, 0
failures and 0 unknown output bits, with windows_to_fine 15 at every N.

.. list-table:: Hand-over in the logic bench at commit c6eb5de
   :header-rows: 1

   * - Case
     - Code
     - Residual (LSB)
     - Windows to the fine step
     - Windows to the hand-over
   * - cold_n8
     - 6
     - -0.13
     - 12
     - 21
   * - cold_n9
     - 136
     - 0.07
     - 6
     - 9
   * - cold_n10
     - 149
     - 0.30
     - 6
     - 29
   * - cold_n11
     - 174
     - 0.22
     - 12
     - 35
   * - cold_n12
     - 247
     - 0.08
     - 15
     - 44
   * - cold_n8_100mhz
     - 249
     - 0.15
     - 15
     - 24
   * - between_n9
     - 143
     - 0.30
     - 6
     - 29
   * - between_n12
     - 242
     - -0.37
     - 15
     - 44

The coarse sweeps hand over within 41 windows and coarse_repeat_n10 within
18. The bench's check allows 0.05 LSB past half a step, so a target between
0.05 and 0.125 LSB from the middle of two codes can still fail it from some
start phases. The same bench with the seed in ``bench/logic/ring_sampler.sv``
set to 1 to 6 and 8 to 11 instead of 7 had no failure at commit c6eb5de and
handed over within 50 windows. With the fine step of commit ff2f3ab, 8 of
those 10 seeds failed, cold_n8_100mhz in 8 (code 249 at -0.32 LSB against a
fine step of 0.47 LSB) and cold_n8 in 3.

In the controller's own testbench (``tests/rtl/tb_ruban_ctrl.sv``, run by
``python3 -m pytest -q tests/rtl`` at commit c6eb5de), whose ring has fine
steps of 0.39 to 0.47 LSB at N = 8, fast8 hands over 57 reference cycles
after acquisition begins, against 37 at commit ff2f3ab, and the time-out
case there counts 64.

The controller through the flow (``signoff sim signoff/ruban.toml flow`` at
commit c6eb5de) meets its timing, routing and power rows with 0.829 ns of
setup slack (slow Liberty), 0.097 ns of hold slack (fast Liberty), no
route or antenna violations, 3974 cells in 50199 um2, and 1.32 mW in lock
at typical. Generic synthesis (``yosys -p "read_slang rtl/*.sv; synth -top
ruban_ctrl; stat"``) gives 2626 cells at commit c6eb5de against 2242 with
the fine step of commit ff2f3ab.

Farther code on the four-window exit
   At commit ff2f3ab ``signoff sim signoff/ruban.toml logic`` gave 36 cases,
   2 failures and 0 unknown output bits. cold_n8 handed over at code 7 with
   a residual of 0.43 LSB against a fine step of 0.56 LSB, and cold_n11 at
   code 173 with -0.49 LSB against 0.71 LSB, where the nearer codes were 6
   (-0.13 LSB) and 174 (0.22 LSB). The fine step ended on the first code
   whose four-window sum was within one phase step, which accepts a residual
   up to 0.5 LSB, and on a sign change it kept the code with the smaller
   four-window sum, where two adjacent codes can tie. With the gain table
   before ff2f3ab, a target at 371.7 MHz on the map at N = 12 handed over on
   the farther code (0.57 LSB) in 6 of 30 starts. The exit now needs a sum
   of 0 and close sums are compared over eight windows, as above. The check
   that the nearer code is kept was not eased.

Benches on the current-fed ring
-------------------------------

Settling after start and after a vctrl step
   A copy of ``bench/loop_lock.sp`` with more nodes saved (a scratch deck,
   not kept in the project) ran at typical, code 185, with the detector off.
   From the cold start at vctrl = 0.6 V the ring came within 1e-3 of its
   running frequency in 20 ns. The ring control's cascode bias (vcas, behind
   its rppd and cap_cmim filter) then rose 6 mV over about 150 ns, and the
   ring slowed by about 300 ppm as it did. The plates of open band
   capacitors kept charging through their lift followers, 3 mV every 40 ns
   at 400 ns, and the ring rose by 200 to 350 ppm from 280 to 400 ns. vref
   settled 2 mV within 100 ns, and the mirror gate, nb, pb, vmid and vring
   stayed within 1 mV. From the end of that run, with vctrl stepped to
   0.622 V, vcas recovered 0.8 mV over about 60 ns and took 300 ppm off the
   ring, which then stayed within 50 ppm. In the loop bench's first trim the
   ring overshot its new frequency by about 500 ppm until 8 ns after the
   step.

Shorter warm-ups
   The first warm-up of the loop bench's lock chain still runs eight
   reference periods, which covers the 150 ns of the cascode bias. Each
   later warm-up follows a vctrl step and runs five periods: 20 ns for the
   step, then the two drift windows of two periods. The tail of the cascode
   bias scales with the step, so after the last trims' steps of 1 to 2 mV it
   is below the drift window's resolution. A trim's frequency is read from
   10 ns instead of 5 ns, past the 8 ns of the step. The ring fit, the
   probe and the divider's restart keep their times.

Loop bench at typical
   ``signoff sim signoff/ruban.toml loop --corner typical`` (schematic,
   commit f8797ab) needed three warm-ups of 160, 100 and 100 ns and two
   trims, where the diode-load ring had needed three of 160 ns. It printed:

   ===========================  ===========  ==========
   Figure                       Value        Row
   ===========================  ===========  ==========
   locked_cycles                195          met
   static_phase_ps              5.906        met
   model_error_pct              2.239        met
   lock_warm_drift_ppm          163.2
   lock_start_offset_ppm        94.25
   lock_error_first_ps          73.78
   lock_error_last_ps           -34.42
   lock_error_end_ps            34.42        met
   lock_q_max_lsb               1            met
   lock_vctrl_change_mv         -0.00096
   lock_correction_sign         -1           missed
   power_mw                     7.941        met
   ===========================  ===========  ==========

   The bench took 2675 CPU seconds and 1964 s of wall time, on a machine
   that other runs kept at a load of about 10 on its 8 cores. lock_sign is
   missed. The ten phase errors fall from 73.8 to -34.4 ps and sum to
   +86 ps over the edges before the last, while vctrl rose 1.3 mV over the
   first three cycles and fell back to within 1 uV of its start. The net
   change is therefore below what the filter drifted with the detector off
   in the last warm-up (10 uV in 100 ns), and its sign does not judge the
   correction. The cause of the net balance, and whether the ring's rise of
   163 ppm over the run from the plates takes part, was not run down.

Comparator's search and halves
   On the current-fed ring the comparator bench's search (code 128 first,
   three ring cycles of settling a pass) ended on code 111 at 402.6 MHz, but
   the ring was still settling from the last 30 mV vctrl step. Over the
   windows it ran 0.35 phase steps a window off 8N instead of 0.45, the
   reference never crossed phase 4, and the bench failed. In that run the
   ring lay within 1e-4 of its new frequency about 18 ns after the vctrl
   step (through the bench's rppd, without C2), and after the step from
   code 128 to 122 it came within 1e-3 of where it stood 20 ns later in
   about 15 ns. Each pass now waits ten ring cycles, 25 ns at 400 MHz. The search starts at the code that the ring's tuning at typical
   gives for 8N plus the offset (110 at N = 8), with an opening slope of
   29 % a band of 32 codes.

   The windows now run as two runs of ten windows side by side, one ngspice
   thread each. The second run delays the reference by 4.5 phase steps,
   which ten windows of 0.45 steps would move it, so the two together see
   the phases that one run of twenty windows would. Both runs repeat the
   search. The count error is the worst of both runs, and each capture
   phase must be crossed in one of them.

   ``signoff sim signoff/ruban.toml comparator --corner typical``
   (schematic, commit f8797ab) found code 110 in three passes in each run,
   at vctrl 590.43 and 590.59 mV, and printed:

   ===========================  ===========
   Figure                       Value
   ===========================  ===========
   count_error_lsb              1
   windows                      20
   windows_off_by_one           3
   q_min_lsb, q_max_lsb         0, 1
   offset_steps_per_window      0.45
   ring_mhz, target_mhz         402.64, 402.81
   ===========================  ===========

   The count error is 1 LSB, as on the diode-load ring at typical, and the
   row is met. The bench took 1314 CPU seconds and 730 s of wall time, with
   the same load from other runs as the loop bench. The single run with the
   former search had failed on this ring after 862 s of wall time and
   854 CPU seconds, on its 20 windows and a five-pass search.

   For comparison the same deck ran once with all 20 windows and no delay
   (a scratch script calling the bench's functions, typical, schematic). It
   found code 110 at 590.43 mV in three passes and gave a count error of
   1 LSB, 5 windows off by one, Q from 0 to 1 and 0.45 steps a window, in
   801 CPU seconds and 803 s of wall time. The halves give the same count
   error in 730 s of wall time, a gain of only 9 % here, since each half
   repeats the search and the machine was loaded; they cost 64 % more CPU.

Full-swing current-fed ring
---------------------------

The diode-load ring and its ten recorded load attempts (sections above) left
the ring's range at ss, 1.14 V, -40 C, its drift over temperature, its
crossing slope and its supply sensitivity open for one cause, the
small-swing stage whose load set its speed when cold and its gain when hot.
The ring is now four full-swing pseudo-differential stages on one supply node
vring, fed with a current by ``ring_ctrl``. Each stage is two CMOS inverters,
one a side, with a cross-coupled inverter pair between the two outputs. The
earlier sections stay as the first ring's history.

Sizing with the core's loads
   The main inverters are 20/0.15 um NMOS in five fingers and 40/0.15 um PMOS
   in ten, sized so that 660 MHz runs with vring at most 0.80 V at ss, 1.14 V
   with four buffer inputs, 10 fF of wire and seven off band switches on each
   node (``bench/core_loads.spice``). The latch pair is half the main
   inverter's strength. The seven band capacitors a node are 112.3, 96.8,
   83.4, 71.9, 62.0, 53.5 and 46.1 fF, each switched by an NMOS of 1 um per
   50 fF, for steps near 15 %. A switch that is off has its drain lifted to
   vring through a 0.3/0.13 um device, so that the capacitor's plate does not
   forward-bias the switch's junction on a falling node.

Ring control
   The fine DAC switches legs of one cascoded PMOS output mirror: a base of
   76 units always on and 31 units in five binary legs, 48/2 um a unit for
   flicker and headroom, each leg under a 12/0.15 um cascode. A leg that is
   off dumps its current to ground below its cascode, so the cascode's
   node does not swing at a code step. The mirror's gate is filtered by
   0.5/50 um of rhigh against the legs' gate capacitance (about 90 pF), well
   below the loop bandwidth, and a self-timed bypass shorts the filter at
   start-up. vctrl adds a current through an NMOS pair degenerated by rppd,
   whose tail scales with the DAC current through a 1.5/1 um unit beside
   each leg, so Kvco relative to frequency is about equal over the codes.
   The cascode gate comes from a replica, a cascode unit under an rppd
   resistor, so the legs keep about 0.2 V across them over vring's range.

Start from a latched state
   ``bench/ring_start.sp`` releases four rings on one bias at fine code 0 and
   vctrl 0.35 V, in bands 0 and 7, each from both latched states (every node
   at a rail), and ``python3 -m ruban.ring`` counts the cases that do not
   swing rail to rail in every cycle from 50 to 80 ns (``start_failures``).
   A latch of half the main inverter's strength starts in every case at
   every corner and at both crossings (runs below).

Decaying ring read as a frequency
   The held-code deck read a dying ring as 407.5 MHz on the first ring. A
   frequency is now read only where both nodes of the pair swing above 0.9
   and below 0.1 of the window's mean vring in every cycle
   (``measure.ring_window``), and a decaying pair must fail its test.

Held code over temperature
   The bias unit is flat within 0.8 % over -40 to 125 C at every corner (its
   resistor a mix of rsil and rppd, ``make bias-temperature``). The ring's
   own frequency at a held current still rises about 3 % from -40 to 125 C
   at slow, because its 0.15 um devices speed up when hot at that overdrive.
   The proportional pair's reference vref therefore comes from eight units
   into a series mix of rsil and rppd, whose rise with temperature takes a
   little current from the pair when hot. Held codes nearest 400 and 600 MHz
   at 27 C, run at -40, 27 and 125 C:

   ==============  ==========================  ==========================  ==========================
   vref resistor   typical, worst from 27 C    slow, worst from 27 C       fast, worst from 27 C
   ==============  ==========================  ==========================  ==========================
   rsil 264 um,    +1.44 % (code 108),         +1.88 % (code 146),         +0.51 % (code 51),
   rppd 3.4 um     -0.83 % (code 185)          +1.52 % (code 232)          +0.31 % (code 145)
   rsil 340 um,    +0.98 % (code 108),         +1.44 % (code 146),         +0.07 % (code 51),
   rppd 1.4 um     -0.61 % (code 185)          -1.28 % (code 232)          -0.12 % (code 145)
   rsil 380 um,    -0.73 % (code 108),         -1.25 % (code 146),         -0.19 % (code 51),
   rppd 0.6 um     -0.45 % (code 185)          -1.13 % (code 232)          -0.38 % (code 145)
   ==============  ==========================  ==========================  ==========================

   The first row is ``make ring-temperature`` at commit 51c1e3b. The other
   two ran the same held-code deck (``bench/ring_held.sp``) at the same codes
   through ``sim.assemble`` with the changed netlist, and the third is built
   (commit 9f658d5). Its end-to-end moves are +2.44 % and +1.98 % at slow,
   +1.45 % and +0.50 % at typical, -0.30 % and -0.51 % at fast.

Source saturation with the passives at bcs
   At ss, 1.14 V with rppd, rsil, rhigh and cap_cmim at bcs the bias unit
   rises against the slow corner, and every held code asks for more current.
   The output units are 48/2 um with their cascodes at 12/0.15 um a unit and
   the cascode gate from the replica, so the legs keep about 0.2 V up to the
   top code there. ``python3 -m ruban.ring --corner slow --res bcs --cap
   bcs`` at commit 0d3b69a gave a least fine range of 25.7 %, a least
   overlap of 65.98 % and 0.2432 f_out per volt at 125 C, and 28.13 %,
   78.17 % and 0.3862 f_out per volt with ``--temp -40`` (no start failure
   in either).

Level-restoring phase and clock buffers
   The nodes swing from 0 to vring and cross between 0.25 and 0.45 V, which
   a plain inverter on vdd cannot take. Each buffer is a PMOS pair of
   5/0.13 um on rppd loads, which takes inputs down to ground, a converter to
   vdd (a PMOS pair whose one side feeds an NMOS diode and whose copy pulls
   the converter node down) and an inverter chain. The clock buffer is the same circuit at a third of the current.
   ``make phase-buf-offset`` at commit 0d3b69a (30 mismatch samples at slow,
   node pairs crossing at 7 mV/ps, vring 0.6 V) gave 5.99 mV of offset
   sigma, 381 ps of rising delay with 4.46 ps of sigma and 352 ps of falling
   delay with 4.75 ps, and 242.5 uA of static current. At vring 0.8 V the
   figures are 6.17 mV, 4.50 ps and 4.68 ps. The delay spread is about
   1.2 % of the buffer's delay, several times what the input offset over the
   crossing slope gives (0.86 ps), so the internal stages' mismatch sets it.

   With the passives at wcs against fast (``python3 -m ruban.ring --corner
   fast --res wcs --cap wcs``, same commit) the ring spans 205.0 to
   775.1 MHz with a least overlap of 67.59 %, a least fine range of 28.43 %
   and 0.4102 f_out per volt at -40 C, and 211.5 to 776.0 MHz, 57.34 %,
   26.2 % and 0.2704 f_out per volt with ``--temp 125``. No start failed at
   the four passive crossings.

Phase buffer delay mismatch on the full-swing ring
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The phase buffer of commit 0d3b69a (a 5/0.13 um pmos pair on rppd loads with
a 0.6 V swing, a converter to vdd whose pair switches a tail into an nmos
mirror, then two inverter stages) has 4.46 ps rising and 4.75 ps falling
sigma of delay at slow, vring 0.6 V and 7 mV/ps (``make phase-buf-offset``
at 0d3b69a, schematic), against about 1.0 ps that the spacing row needs.
Its DC offset sigma of 5.99 mV accounts for only 0.9 ps of it.

Mismatch switched on for one group of devices at a time (the kit's
``mm_ok=0`` on every other device of the buffer, 8 samples, scratch runs of
``bench/phase_buf_delay.sp`` at slow, 0.6 V, 7 mV/ps) gives the sigma of
each group below. The input pair and its tail count little. The converter
pair, the mirror and the first inverters count most.

.. list-table:: Delay sigma by device group, buffer of 0d3b69a, rising / falling
   :header-rows: 1

   * - Group
     - Delay sigma
   * - input pair
     - 0.63 / 0.53 ps
   * - input tail
     - 0.34 / 0.59 ps
   * - converter tail
     - 0.64 / 0.68 ps
   * - converter pair
     - 2.03 / 3.04 ps
   * - mirror (diode and copy)
     - 2.56 / 5.32 ps
   * - first inverters (head)
     - 3.21 / 1.16 ps
   * - output inverters (driver)
     - 0.63 / 0.74 ps

The first stage's high level (0.65 V at slow) does not cut off the
converter pair, whose tail node sits near 1.0 V, so the off side still
conducts and the mirror's diode node never falls below 0.34 V. The convert
node then rises from 0 to the first inverters' trip (0.57 V) in about
150 ps while the mirror's copy slowly lets go, at about 5 mV/ps at the trip.
The delay is the difference of two large currents on a slow node, and the
converter pair, the mirror and the trip of the first inverters each move it
by several ps.

Three changes were measured with ``make phase-buf-offset`` (30 samples at
slow, vring 0.6 and 0.8 V, 7 and 10 mV/ps, schematic). Pin capacitance and
power are from ``python3 -m ruban.sim bench/phase_buf.sp --corner typical
--cells phase_buf,clock_buf --param vring=0.6 --param slope=7`` at the same
commit, on its full-swing stand-in node pair at 600 MHz.

Attempt 1 (commit 21f753d)
   The rppd stage is removed and the ring nodes drive the converter pair
   directly: a 5/0.13 um pmos pair (the old input pair's size) on a
   7/0.2 um tail with its gate on vss, into the same 3/0.3 um nmos mirror,
   followed by the same inverters. The pair's gates swing the whole ring
   node, so the off side is cut off and the mirror turns fully on and off.
   One tail replaces two, and the cell draws 389 instead of 427 uW at
   typical and 224 instead of 242 uA of static current at slow.

Attempt 2 (commit a7e918d)
   Attempt 1 with a weak pmos (0.5/0.3 um) from vdd to convert whose gate is
   the head node, so that convert is pulled home once the first inverters
   switch. Scratch runs of 10 and 20 samples gave 2.1 to 2.3 ps rising, but
   the 30 samples of the make target do not confirm a gain, and the
   feedback adds 34 to 43 mV of hysteresis and moves the mean offset to
   -23 mV.

Attempt 3 (commit 736510f)
   Attempt 2 with the mirror at 4/0.4 um for its match, since the mirror
   was the largest group on the falling edge. The delay grows by about
   15 ps and the sigma stays where attempt 1 has it.

.. list-table:: Phase buffer attempts, slow, ``make phase-buf-offset``, rising / falling
   :header-rows: 1

   * - Figure
     - 0d3b69a
     - Attempt 1
     - Attempt 2
     - Attempt 3
   * - delay, 0.6 V, 7 mV/ps
     - 381 / 352 ps
     - 235.7 / 232.7 ps
     - 239.1 / 254.3 ps
     - 255.9 / 265.4 ps
   * - delay sigma, 0.6 V, 7 mV/ps
     - 4.46 / 4.75 ps
     - 2.57 / 2.79 ps
     - 2.39 / 3.14 ps
     - 2.50 / 2.77 ps
   * - delay sigma, 0.6 V, 10 mV/ps
     - 4.41 / 4.73 ps
     - 2.47 / 2.69 ps
     - 2.32 / 3.05 ps
     - 2.45 / 2.71 ps
   * - delay sigma, 0.8 V, 7 mV/ps
     - 4.50 / 4.68 ps
     - 2.39 / 2.96 ps
     - 2.22 / 3.27 ps
     - 2.32 / 2.92 ps
   * - delay sigma, 0.8 V, 10 mV/ps
     - 4.42 / 4.68 ps
     - 2.31 / 2.87 ps
     - 2.16 / 3.17 ps
     - 2.29 / 2.86 ps
   * - offset sigma, 0.6 / 0.8 V
     - 5.99 / 6.17 mV
     - 8.60 / 8.03 mV
     - 8.90 / 8.41 mV
     - 7.95 / 7.46 mV
   * - hysteresis, 0.6 / 0.8 V
     - 0 / 0 mV
     - 0 / 0 mV
     - 34.3 / 43.3 mV
     - 33.7 / 42.8 mV
   * - static current, 0.6 / 0.8 V
     - 242 / 243 uA
     - 224 / 223 uA
     - 224 / 223 uA
     - 233 / 232 uA
   * - pin capacitance inp / inn, typical
     - 10.5 / 10.6 fF
     - 8.6 / 14.0 fF
     - 8.6 / 14.1 fF
     - 8.4 / 14.1 fF
   * - power, typical
     - 427 uW
     - 389 uW
     - 395 uW
     - 406 uW

Attempt 1 cuts the delay by 38 % and its sigma by about 40 %, at 9 % less
power. Its inn pin carries 14.0 fF against 10.6 fF, as the inn side's
drain is convert, which swings the whole supply, so a ring node (one inp
and one inn of the phase buffers) gains about 1.5 fF. Without the rppd
stage's gain the mirror's mismatch reaches the input directly, and the DC
offset sigma rises from 6.0 to 8.0 to 8.6 mV. The offset at speed is 19 to
29 mV, so the delay spread is still set mostly inside the buffer. With mismatch on one group at
a time (8 samples, scratch runs as above) attempt 1 gives 2.4 / 1.3 ps from
the pair, 1.1 / 1.7 ps from the mirror, 1.2 / 1.0 ps from the first
inverters and 0.8 / 0.2 ps from the tail, rising / falling. None of the
three reaches 2.5 ps on both edges, and the pin capacitance of each is
above the present one, so the phases bench was not run and clock_buf was
left as it is. Attempt 1 ended while the whole run of the design was
already under way, so the cell stays at the two-stage buffer of commit
0d3b69a and attempt 1 is not built (its devices are at commit 0cd6e79,
with the pin capacitance and static current noted beside them).

Scratch runs that were not kept (8 to 10 samples of the delay deck at slow,
0.6 V, 7 mV/ps, sizes edited in the netlist) were rppd loads of 26 and
32 um (4.0 to 4.5 ps), an nmos that
discharges the mirror node from convert (4.3 to 15.8 ps), two inverters on
the rppd stage with a cross-coupled latch at their outputs (4.9 to 17 ps),
and on attempt 1 a lighter first inverter stage ahead of a third one
(2.0 / 4.4 ps), a 0.2 um long pair (3.5 / 3.9 ps, 12 / 19 fF pins) or an
8 um wide one (3.4 / 2.5 ps, 13 / 22 fF pins).

Jitter edge deck on the level-restoring buffer
   The model bench stopped in its jitter estimate at typical with ngspice's
   "incomplete CKTunsetup()" fatal error in ``bench/jitter_edges.sp``. The
   deck took the clock buffer's input-stage noise at ``xbuffer.stage1``, a
   node of the first clock buffer that the level-restoring buffer no longer
   has. The noise is now read across the pair's two outputs, ``stage1_p`` and
   ``stage1_n``, with the input source on inp. ``python3 -m ruban.jitter
   --corner typical`` at commit b212a1b then estimated 4.10 ps in all (an
   estimate from .noise and impulse sensitivity): the ring 1.49 ps with its
   flicker through threshold sensitivity 0.89 ps against a bound of 3.05 ps,
   the ring control 3.24 ps, the bias 0.96 ps, the filter resistor 1.37 ps,
   the pump 1.13 ps, the reference path 0.007 ps and the divider path
   0.065 ps. At slow the same command gave 4.99 ps, the ring control's
   3.998 ps the largest share.

Whole run on the current-fed ring
---------------------------------

The whole ``.ci/run`` at commit 09544ec, on a clean clone beside one busy
core and two more single-thread runs, met every ring row at every corner and
at both crossings, ``random_jitter`` (4.32, 5.34 and 3.93 ps at typical,
slow and fast, estimates from .noise and impulse sensitivity) and the model
rows at typical and fast (drift margin 294.9 and 287.8 mV). The phases bench
gave 20.35 ps for ``phase_spacing`` (mean 9.59 ps plus three sigma of
3.59 ps over 30 samples at slow). Four failures of that run led to changes:

Comparator halves at slow and fast
   At fast both halves stopped in their operating point, and at slow one
   half stopped with a time step too small 110 ns in. The deck started the
   ring from p0 at vdd - 0.1 V and p4 at vdd - 0.6 V, the first ring's
   levels, far above vring. It now starts from the tuning deck's state (p0
   0.6 V, p4 0 V, p2 and p6 0.3 V). ``signoff sim signoff/ruban.toml
   comparator --corner fast`` with that start, still in two halves (the deck
   of commit 4f36b9c), gave a count error of 1 LSB. At slow the search then left the ring at 403.2 MHz, 0.5
   step a window off 8N against the aimed 0.45, and the two halves of ten
   windows never crossed capture phase 4 between them. The windows run as
   one again, as before the halves, which cost more CPU and saved only 9 %
   of wall time.

Falling secant in the loop's trim
   At typical the second trim moved vctrl 0.67 mV and read the ring 4 kHz
   lower than the warm-up before it (599.860 and 599.856 MHz), since the
   plates' drift between the two readings is larger than the trim's step,
   and the bench stopped with "ring frequency does not rise with vctrl". A
   secant that does not rise now gives way to the fitted gain.

Acquisition at ss, 1.14 V, -40 C, N = 11
   In the model bench at slow the behavioural acquisition with the ring
   fitted at -40 C ended in cal_fail at N = 11: after the coarse step the
   code cycled through 209, 223, 213, 201, 211 and 212 in band 6 until the
   64-window time-out. The coarse gain is 1 in the steepest band of the
   typical map, and at -40 C the slow map's fine range is 29.1 % against
   27.7 %, so the gain there is above 1. N = 11 then has no code at -40 C
   and ``drift_margin`` is not measured at slow (``signoff/pending``).

Correction sign of the ten cycles
   ``lock_sign`` is -1 at slow (vctrl 0.52 mV lower over the ten cycles,
   error 55.6 ps at the end) and was -1 at typical in the loop bench at
   commit f8797ab. At slow the ten cycles start with the ring 215.3 ppm
   fast (``lock_start_offset_ppm``), inside the chain's 300 ppm tolerance,
   which moves the feedback edge about 43 ps over the ten cycles. The loop
   then lowers vctrl while the errors still sum positive. The first ring
   started within 110 ppm. The offset grows between the last warm-up and the
   probe while the open band plates charge, so a chain that waits for the
   plates before its probe is the next step (``signoff/pending``).

Comparator at slow
   With the windows in one run and the ring started within vring, the
   comparator at slow (``signoff sim signoff/ruban.toml comparator --corner
   slow``, deck of commit 4f36b9c) found code 160 at 611.8 mV in five passes
   (402.757 MHz against 402.812 MHz) and then stopped at 550 ns with
   ngspice's "timestep too small" at the reference's kit driver (node
   ref_mid), a reference edge in the ninth window. The two halves before it
   stopped the same way at 110 ns in one half. The same deck with
   ``method=gear`` in place of trap was started by hand to see whether the
   integration method is the cause. It ran through (ngspice on the saved
   deck, the counts read by ``comparator_bench.half_counts``) with a count
   error of 1 LSB over 20 windows, 0.45 step a window. The bench keeps trap
   until the gear method is run at typical and fast as well, so
   ``count_error`` stays open at slow (``signoff/pending``).

CI time on the current-fed ring
-------------------------------

CI ran commit 2975ec3 and stopped it at its limit of 7200 s: the spec check
took 5211 s and the faults had not ended. The benches' own CPU figures
(``cpu_s`` in each command log of the whole run at commit 09544ec) add up
to about 36400 s for the spec check (loop 8900, model 7200, ring 5950,
supply 4070, comparator 3900, phases 3870, pump 1680, flow 890), and the
faults run the model and the comparator again at every corner, about
10500 s more, so on 8 cores the run needs well over 6000 s however its jobs
are ordered. The ring decks cost what they cost in device evaluation: in the
17 ns deck of the model's fit at typical, about 750 PSP transistors, the
matrix load took 15.0 s of the 16.3 s of analysis, and the operating point
of a run started from a saved state took 3 iterations. Options tried on the
fit's 45 ns deck at typical (eight runs side by side, one each, so the times
are rough): abstol 1e-10 or vntol 1e-5 cut the time by 10 to 15 %, trtol 10
by 15 % with the frequency 50 ppm higher, reltol 3e-3 by 27 % with the
frequency 110 ppm higher, gear raised it by 40 % and moved the frequency by
0.2 %, and a largest step two or three times longer saved 10 to 20 %. The
PSP model compiled by ``openvaf --target_cpu x86-64-v3`` ran the 17 ns deck
in 25.1 and 26.7 s against 27.1 and 27.7 s with the kit's build. None of
these is taken: the loop's chain and the phase spacing read the ring to
tens of ppm and a few ps, and the gains are small.

Three changes to the benches instead, none to a circuit or a limit:

* ``bench/ring_start.sp`` holds one ring, and the ring bench runs its four
  start cases (bands 0 and 7, each from both latched states) one after
  another beside the tuning halves. With four rings on one bias every ring
  was evaluated at the time points of all four. The four decks at typical
  took 273 CPU s together, beside nine other runs, and none failed to start.
* The model bench fits the ring in four runs (band 0, bands 1 to 3, bands 4
  to 6, band 7) in place of two of 1 us, three at a time, and runs the
  jitter estimate beside the temperature runs in place of after them.
  ``signoff sim signoff/ruban.toml model --corner typical`` with seven
  workers took 753 s of wall time and 2200 CPU s, against 3409 s of wall
  time in the whole run; its figures: residual 0.225 LSB (0.30 with the fit
  in two runs), lock time 4.92 us (4.76), phase margin 65.90 deg (65.9),
  drift margin 293.7 mV (294.9), random jitter 4.32 ps (4.32, estimate from
  .noise and impulse sensitivity). The bench keeps three workers so that in
  a whole run the comparator's single run and the loop's chain are not
  starved of a core.
* The loop bench finds its two codes by the phases bench's search
  (``phases.search`` with the target as a parameter) in place of the ring
  bench's whole tuning deck, and starts the lock chain at the search's
  vctrl and gain. The lock chain may take five warm-ups in place of four.
  The old loop bench at fast, run beside it at the same time, took 3008 CPU
  s and 2265 s of wall time, the tuning deck 432 s of it; the two searches
  take 80 to 100 s each, side by side.

``signoff sim signoff/ruban.toml loop --corner typical,slow,fast`` with the
searches (three corners side by side, the lock chain still at four
warm-ups):

=========================  ========  ========  =======
Figure                     Typical   Slow      Fast
=========================  ========  ========  =======
settle and lock codes      107, 185  143, 231  50, 145
locked cycles              195       195       195
static phase (ps)          6.466     4.357     3.093
model error (%)            2.422     5.896     2.676
warm-ups                   4         3         4
start offset (ppm)         66.55     185.4     94.49
correction sign            +1        -1        +1
count error (LSB)          1         0         1
end error (ps)             29.54     51.25     24.49
power (mW)                 7.946     6.337     10.21
CPU (s)                    2553      1954      2707
=========================  ========  ========  =======

The first warm-up reads the ring 1.2 to 1.4 % below the search's frequency
(592.3 MHz at typical at the search's 595.8 mV), since the loop's deck
loads the clock buffers with the divider and the counter captures. Each
trim, read 10 ns after its step, read the ring 150 to 500 ppm off the
warm-up that followed it at nearly the same vctrl, in either direction, and
the warm-ups still rose by about 100 ppm every eight periods 500 to 650 ns
from the start (fast: warm-ups 3 and 4 at one vctrl, -73 and +47 ppm). So
the chain reaches its 150 ppm only by the third or fourth warm-up, and at
slow the ten cycles start 185 ppm fast, with the sign -1 as before
(``signoff/pending``). A secant over the last two warm-ups in place of the
trims would have put the third warm-up at typical within about 90 ppm; it
is not built.

Controller path in the cold starts
   A whole ``.ci/run`` on a clean clone under ``/tmp/ciX.pa3l`` (commit
   a75e96f) stopped the model bench at every corner with "acquisition handed
   over at no N": ngspice lowers the case of a model's string parameters, so
   the co-simulated controller's path in ``sim_args`` became
   ``/tmp/cix.pa3l/...``, which ngspice reported as "Unable to open input
   file" and ran on with a controller of no pins and exit status 0. The model
   bench now copies the controller into each run's folder and names it
   there, and ``sim.run`` fails a run whose log holds that line or the
   co-simulator's pin-count warning. The same deck with the copy, run by
   hand, acquired and locked at N = 12 as before. That whole run was stopped
   there and its times are not used.

Whole run at commit 61bb17e
   The whole ``.ci/run`` on a clean clone of commit 61bb17e, beside one busy
   core (``yes``), ended its spec check OPEN with 29 of 32 items passed in
   5588 s. ``drift_margin`` is now met at every corner (293.7, 217.7 and
   285.2 mV at typical, slow and fast): with the ring fitted in four runs
   the acquisition at N = 11 on the slow map at -40 C hands over, where the
   fit in two runs left it cycling in band 6, so its row has left
   ``signoff/pending``. The residual at slow rose to 0.864 LSB (0.30 with
   the two-run fit), within its 1 LSB. The other model figures moved by at
   most 0.4 %: lock time 4.92, 5.14 and 5.10 us, phase margin 65.90, 65.47
   and 65.84 deg, random jitter 4.32, 5.32 and 3.93 ps (estimate from .noise
   and impulse sensitivity). The ring rows, the phases bench (20.35 ps over
   30 samples), the comparator at typical and fast (1 LSB each) and the
   stretch rows gave the figures of the whole run at 09544ec, and the loop
   bench those of the table above. The benches' own CPU in that run: loop
   9077 s, model 8240 s, ring 5433 s, supply 3650 s, phases 3580 s,
   comparator 2365 s at typical and fast, pump 1450 s, flow 720 s, logic
   36 s; beside the whole run every bench took 25 to 40 % more CPU than
   alone (ring at typical 1096 against 792 s, model at typical 2918 against
   2200 s, loop at typical 3320 against 2553 s), so the cuts above saved
   less than their own runs showed. The loop bench at fast, whose lock chain
   took four warm-ups, ended the spec check; it started 28 minutes in, when
   the comparator's first run freed a job.

   The whole run took 7333 s from start to verdict with that core busy: the
   spec check 5588 s, the faults 1706 s (the lpf plate fault caught by
   ``phase_margin``, the logic fault by ``logic_bench``, the sampler fault
   open as before, since ``count_error`` is not measured at slow), ``make
   test`` 413 passed. That is 133 s over CI's limit of 7200 s here with one
   core busy; CI's machine took 5211 s for a spec check that took 5882 s
   here beside more load, so the run is expected under the limit there by a
   small margin, which is not shown. The faults ran their corners two at a
   time, about 12 minutes a model run. ``ci_aim`` stays in ``signoff/pending``.

Comparator at slow, mended
--------------------------

The reference enters every loop and comparator bench through two kit
inverters, sg13g2_inv_2 then sg13g2_inv_4, as from the pad. The node between
them, ``ref_mid``, had no wire capacitance in the comparator bench, and at ss,
1.14 V, 125 C trap stopped there with "timestep too small" (section above).
The bench now carries 2 fF of kit wire capacitance (``cparasitic``) on that
node, as a short wire between two buffers would have; the ring, its control
and the counter are unchanged. ``signoff sim signoff/ruban.toml comparator
--corner slow`` (deck of commit 5974955, schematic) ran through with trap:
code 160 at 613.5 mV, the ring at 402.96 MHz against 402.81 MHz, count error
1 LSB over 20 windows (10 windows off by one, Q from 0 to 1, 0.45 step a
window), 1815 CPU seconds and 2268 s of wall time beside about ten other
ngspice runs. ``count_error`` is met at slow and has left
``signoff/pending``, and with it the sampler fault's row, which had no
passing item to fail.

Model bench at the passive crossings
------------------------------------

``python3 -m ruban.model --corner slow --res bcs --cap bcs`` (commit
5974955, schematic fits, the kit's rppd, rsil, rhigh and cap_cmim at bcs
against ss, 1.14 V, 125 C) acquired every N at the corner and at -40 C, and
gave a residual of 0.959 LSB (N = 11; 0.001 to 0.369 LSB at the other N), a
lock time of 5.52 us (N = 11), a phase margin of 65.47 deg (N = 8), a drift
margin of 182.1 mV (N = 12; 232 to 249 mV at the other N) and a random
jitter of 4.61 ps (estimate from .noise and impulse sensitivity: ring
control 3.64 ps, ring 1.92 ps, bias 1.42 ps, pump 1.08 ps, filter resistor
1.06 ps). Every model row is met there; the residual is within 0.04 LSB of
its limit.

Correction sign from the filter's charge
-----------------------------------------

``lock_sign`` compared the sum of the ten cycles' errors with the change of
vctrl between samples taken 1 ns before the first and the last reference
edge. With the filter as fitted at typical (R 29.1 kOhm, C1 25.0 pF, C2
with the ring control's input 0.65 pF, Icp 18.6 uA), a pump pulse steps
vctrl by Icp t / C2, 28.8 uV for each picosecond of error, and that step
drains into C1 with R C2 near 19 ns, so 19 ns after a pulse about a third
of it is still on vctrl. At slow the ten cycles ended with errors near
-51 ps (75.7 to -51.3 ps, whole run at commit 61bb17e): estimated with the
filter fitted at typical, the last pulse alone left about -0.5 mV on vctrl
at the last sample, while the run's net pump charge, spread over C1 + C2,
moved the filter by about +0.1 mV, against the -0.38 mV that the bench
read. So the sign read -1 from the last pulse's proportional step rather
than from the charge the loop integrated. The
bench now reads the charge that the filter's capacitors gained over the
run, C1 times the move of vc1 plus C2 times the move of vctrl, from the
run's start state and its end state 0.6 periods after its last reference
edge, and compares its sign with the sum of every error of the run. C1 and
C2 come from the filter's own fit deck (``bench/fit_filter.sp``) at the
corner, run by the loop bench. vctrl's change is still printed.

Warm-ups without trim runs, tried and not kept
----------------------------------------------

Each trim run (1.5 periods after a vctrl step) read the ring 150 to 500 ppm
off the warm-up that followed it at nearly the same vctrl (section CI time
on the current-fed ring), so a chain that steps vctrl between warm-ups by
the secant over the last two warm-ups (where its gain lies within 0.5 to 2
times the search's) or by the fitted gain, with no trim runs, was tried to
save the trims' 30 ns of transistor time a step (``signoff sim
signoff/ruban.toml loop --corner typical,slow,fast`` at commit 7045638,
stopped after its third warm-ups). The first step, taken by the search's
gain alone, overshot: the second warm-ups read +917, +1677 and +642 ppm at
typical, slow and fast from -12800, -12251 and -14411 ppm, where the trim's
secant had measured the deck's own gain at that state. At slow the third
warm-up read +215.9 ppm, outside the 150 ppm, so the chain needed at least
four warm-ups (640 ns) where the chain with trims needed three and two
trims (540 ns). The chain with trims is kept.

Phases at the crossings
-----------------------

``python3 -m ruban.phases`` at commit 5974955 (schematic, 600 MHz, each
buffer loaded by its next stage), worst of the eight spacing errors from
T/8:

============================  ===========  ====================================
Crossing                      No mismatch  Mismatch samples (--seed)
============================  ===========  ====================================
ss, 1.14 V, -40 C (``slow``)  0.110 ps     1 to 10: 9.90, 10.64, 9.00, 10.80,
                                           5.32, 12.83, 16.70, 8.21, 10.15,
                                           9.24 ps (mean 10.28 ps)
ff, 1.26 V, 125 C (``fast``)  0.029 ps     1 to 4: 6.80, 6.97, 8.72, 5.76 ps
============================  ===========  ====================================

The crossing slope was 7.8 mV/ps at ss, -40 C and 5.4 mV/ps at ff, 125 C.
At ss, -40 C the ten samples spread as the thirty at the slow corner do
(mean 9.59 ps there). Samples 5 to 10 at ff, 125 C and the four passive
crossings were stopped before they ran, and the model bench with the
passives at wcs against fast was stopped in its fits, to free the machine
for the whole run; their figures are not known (``signoff/pending``).

Comparator bench shortened for CI
---------------------------------

The whole run at commit 61bb17e took 7333 s beside one busy core, 133 s over
CI's limit, and since then the comparator at slow runs through, so the
sampler fault reruns the comparator at three corners in the faults check,
two at a time. The comparator bench was the largest single run: a search of
five passes at slow and seven at fast from a start code on the typical map,
then 20 windows 0.45 phase step apart, about 600 ns of simulated time.
Two changes, neither to a circuit or a limit:

* Eleven windows 0.875 step apart in place of twenty 0.45 step apart. The
  reference moves 9.6 steps over them, so every phase position is sampled
  at least once and both capture phases are crossed, as in
  ``bench/counting_fast.sp``.
* The search starts at the code that the typical map gives for the target
  scaled by the process's ring speed (0.825 at ss, 1.232 at ff: the
  geometric mean of band 0's bottom and band 7's top over typical, ring
  bench in the whole run at commit 61bb17e).

``signoff sim -j 1 signoff/ruban.toml comparator --corner CORNER`` (the
three corners side by side, beside a loop bench and a model bench, deck of
commit a3e1aa5, schematic):

=========  ====  ==========  ======  ==========  ===========  ==================  =======
Corner     Code  vctrl (mV)  Passes  Ring (MHz)  count_error  Windows off by one  CPU (s)
=========  ====  ==========  ======  ==========  ===========  ==================  =======
typical    110   615.4       3       405.68      1 LSB        4 of 11             684
slow       148   600.0       1       405.25      1 LSB        2 of 11             478
fast       71    560.1       3       405.65      1 LSB        1 of 11             734
=========  ====  ==========  ======  ==========  ===========  ==================  =======

The target is 405.47 MHz at N = 8. With the old search and windows the
bench took 862 CPU seconds at typical beside the same runs and 1815 at slow
(deck of commit 5974955, section comparator at slow, mended).

Model bench with the passives at wcs against fast
-------------------------------------------------

``python3 -m ruban.model --corner fast --res wcs --cap wcs`` (model and
benches of commit 3061131, schematic fits, the kit's rppd, rsil, rhigh and
cap_cmim at wcs against ff, 1.26 V, -40 C) acquired every N at the corner
and at 125 C, and gave a residual of 0.272 LSB (N = 10), a lock time of
5.04 us (N = 8), a phase margin of 66.49 deg (N = 8), a drift margin of
271.5 mV (N = 8; 271.5 to 282.5 mV over N) and a random jitter of 4.74 ps
(estimate from .noise and impulse sensitivity: ring control 3.94 ps, ring
1.72 ps of which white 1.47 ps and flicker 0.91 ps against a bound of
3.66 ps, filter resistor 1.35 ps, bias 1.04 ps, pump 1.00 ps, divider
0.051 ps, reference 0.0045 ps), in 2565 CPU seconds. With the run at bcs
against slow (section above), every model row is met at both passive
crossings, and ``passive_crossings`` has left ``signoff/pending``.

Reference source impedance in the comparator bench
--------------------------------------------------

With the shortened windows, the sampler fault's copy (the patch
``tests/faults/sampler_clk4_retime_on_clk0.patch`` applied to a copy of the
tree) stopped at typical with ngspice's "timestep too small" at 70 ns on
``ref_mid``, the node between the reference's two pad buffers, while the
clean deck ran through. The first buffer was driven straight from an ideal
pulse source, so its input moved in 50 ps with no source impedance, and
``ref_mid`` carried only 2 fF. The bench now drives the first buffer
through about 1 kOhm of kit rppd (a pad's series resistor) and gives
``ref_mid`` 10 fF of kit wire capacitance, about 100 um of wire; the ring,
its control and the counter are unchanged. On the saved failing deck, each
change alone ran through. With both, ``signoff sim -j 1 signoff/ruban.toml
comparator --corner CORNER`` (six runs side by side beside a direct loop
run, schematic, deck of this change on commit 528369c):

=========  ====  ==========  ==========  =====================  =====================  =======
Corner     Code  vctrl (mV)  Ring (MHz)  count_error, clean     count_error, fault     CPU (s)
=========  ====  ==========  ==========  =====================  =====================  =======
typical    110   615.28      405.69      1 LSB, 2 of 11 off     8 LSB, Q -7 to 8       727
slow       148   600.0       405.24      1 LSB, 2 of 11 off     9 LSB, Q -7 to 9       510
fast       71    560.4       405.30      1 LSB, 2 of 11 off     8 LSB, Q -7 to 8       806
=========  ====  ==========  ==========  =====================  =====================  =======

CPU is the clean run's. The row is met at every corner and the fault's copy
misses it by 7 to 8 LSB at every corner. ``method=gear`` also ran the
failing deck through, at about 1.9 times the CPU, and was not taken.

Whole run at commit dd84e04
---------------------------

The whole ``.ci/run`` on a clean clone of commit dd84e04, beside one busy
core (``make loop-direct-default`` in another clone, one ngspice thread but
for its first ring tuning on three), took 6861 s from start to its last
line: the spec check 5134 s, the faults 1670 s, ``make test`` 419 passed in
52 s. Against the whole run at commit 61bb17e (7333 s beside ``yes``), the
spec check is 454 s shorter and the faults 36 s. The spec check printed FAIL
(31 of 33 items): 31 of its 32 rows were met, ``phase_spacing`` was missed
(20.35 ps, pending), and the 33rd item was the pending row ``lock_sign``,
under which nothing failed. With the correction sign read
from the filter's charge (section correction sign from the filter's charge)
the ten transistor cycles gave +1 at every corner, and at slow the filter
gained 4.707 fC (vc1 +0.191 mV) while vctrl itself ended 0.377 mV lower, from
the last pump pulse's proportional step. The row has left
``signoff/pending``; the verdict of this run with the row gone is not run
here, and every other item of that run is unchanged by the removal.

Every other figure of the spec check equals that of the whole run at commit
61bb17e (ring, model, phases, pump, supply, flow and logic benches, whose
circuits and decks did not change), and the comparator gave 1 LSB at every
corner on its shortened windows. The benches' own CPU: loop 8949 s, model
7703 s, ring 5621 s, supply 4262 s, phases 3829 s, comparator 2088 s for
three corners (2365 s for two at 61bb17e), pump 1774 s, flow 890 s, logic
57 s, 35173 s in all. The loop benches started 1033 to 1147 s in and ended
at 3884 to 4950 s, the loop at fast taking 3803 s of wall time; the supply
bench at fast ended the spec check at 5137 s. Every bench's wall time was
under a third of its time-out in ``signoff/ruban.toml`` (largest share the
loop at fast, 3803 s against 210 minutes). In the faults the filter fault
reran the model at three corners in 1669 s (phase margin 27.3 to 30.2 deg
against 55, caught), the sampler fault the comparator in 1526 s (count error
8 to 9 LSB, caught) and the logic fault the logic bench in 63 s (12 failed
checks, caught), side by side.

That is 339 s under CI's limit of 7200 s here with one core busy, and still
3.8 times the specification's aim of 30 minutes; ``ci_aim`` stays in
``signoff/pending`` with this run's time.

Ring and phases at every crossing
---------------------------------

On a clean clone of commit dd84e04 (schematic), ``python3 -m ruban.ring``
and ``python3 -m ruban.phases`` ran once at each crossing, with the passives
at bcs against slow and at wcs against fast by the project's ``--res`` and
``--cap`` options (``signoff sim`` cannot set them, ``signoff/pending`` row
``passive_sections``), six to seven runs side by side beside a direct loop
run, 10667 CPU s for the ring and the first 50 phases runs. The ring bench:

=================================  =======  =======  =======  ==========  ==========  ==========  =======  ==============
Crossing                           fmin     fmax     Overlap  Fine range  Kvco        Supply      Start    Crossing slope
                                   (MHz)    (MHz)    (%)      (%)         (f_out/V)   (1/V)       fails    (mV/ps)
=================================  =======  =======  =======  ==========  ==========  ==========  =======  ==============
ss, 1.14 V, 125 C, passives bcs    262.4    891.0    65.98    25.70       0.2432      0.0633      0        6.93
ss, 1.14 V, -40 C, passives bcs    258.1    902.5    78.17    28.13       0.3862      0.0947      0        7.96
ff, 1.26 V, -40 C, passives wcs    205.0    775.1    67.59    28.43       0.4102      0.0727      0        6.31
ff, 1.26 V, 125 C, passives wcs    211.5    776.0    57.34    26.20       0.2704      0.0651      0        5.14
=================================  =======  =======  =======  ==========  ==========  ==========  =======  ==============

Every ring row (range, overlap, start, supply sensitivity) is met at the four
passive crossings, with the fine range at least 25 % and Kvco at least 0.24
f_out per volt. The phases bench, worst of the eight spacing errors from T/8
at 600 MHz, without mismatch and over mismatch samples ``--seed`` 1 to 10:

=================================  ===========  ==========  ==========  =============  ==============
Crossing                           No mismatch  Mean (ps)   Sigma (ps)  Range (ps)     Crossing slope
                                   (ps)                                                (mV/ps)
=================================  ===========  ==========  ==========  =============  ==============
ss, 1.14 V, -40 C                  0.110        10.28       2.98        5.32 to 16.70  7.83
ff, 1.26 V, 125 C                  0.029        7.29        2.53        3.17 to 11.64  5.42
ss, 1.14 V, 125 C, passives bcs    0.041        9.50        3.92        5.03 to 16.39  6.84
ss, 1.14 V, -40 C, passives bcs    0.063        10.35       3.35        4.82 to 17.32  7.93
ff, 1.26 V, -40 C, passives wcs    0.091        6.46        2.32        2.89 to 10.62  6.36
ff, 1.26 V, 125 C, passives wcs    0.061        8.34        2.48        4.42 to 11.96  5.19
=================================  ===========  ==========  ==========  =============  ==============

The samples at ss, 1.14 V, -40 C and at ff, 1.26 V, 125 C seeds 1 to 4 gave
the figures of commit 5974955 (section phases at the crossings) to the last
digit. Without mismatch the spacing error stays under 0.12 ps at every
crossing; with mismatch it spreads as at the slow corner (mean 9.59 ps,
sigma 3.59 ps over 30 samples), from the phase buffers' delay spread that
keeps ``phase_spacing`` in ``signoff/pending``; no crossing adds a failure
of its own. The row ``crossings_once`` has left ``signoff/pending``.

Direct run on the current-fed ring
----------------------------------

``make loop-direct-default`` (every block on transistors, 101 reference
cycles at N = 8 from a 475.8 ps step, typical, default truncation control,
clean clone of commit 528369c with the circuits and loop bench of commit
dd84e04) took 6862 CPU seconds and 8786 s of wall time beside a whole run.
It locked (95 of 101 cycles within 100 ps, as the model), with a count error
of 0 over the last 64 cycles and 7.26 mW, and differed from the model by at
most 34.7 ps, 7.3 % of the step, at the tenth cycle. The transistor loop
crossed zero two cycles before the model and undershot to -70.5 ps against
-42.9 ps, and its last 15 cycles lay between -26.6 and -23.3 ps, still
rising, against -6.1 to -2.8 ps for the model. The mean of the last 64
cycles, -33.1 ps, includes that slow approach; the zero-charge sweep puts
the core's static phase at -26.1 ps at typical, fb leading (section static
phase of the transistor core). ``make loop-direct`` with ``trtol=1 reltol=1e-4`` was started on
the same clone and stopped in its first warm-up, so that this run could end
beside the whole run; it has no result on this ring (datasheet, direct run).

Static phase of the transistor core
-----------------------------------

Up to commit dd84e04 the loop bench took ``static_phase_ps`` from the
settling run, 6.5, 4.4 and 3.1 ps at typical, slow and fast (whole run at
commit dd84e04). There a behavioural divider drives the detector's fb input
through two kit inv_2. In the core that input is the TSPC divider's own
output node, which also leaves the core for the controller's watchdog. With
the controller's input on fb its edge at the detector rose from 20 to 80 % in
137 ps at typical and 200 ps at slow (``signoff sim`` runs of the first
sweep, at typical and slow), against 62 and 89 ps for the reference through a kit inv_2 and inv_4
and 20 fF of wire, and the detector's delay from each input grows with that
input's transition time. The loop therefore rests with fb's half-supply
crossing ahead of the reference's. The ten cycles in lock show ten cycles of
error, not where the loop rests, so neither run showed it.

The loop bench takes it from a sweep run beside the ten cycles from the same
settled ring at N = 12 (commit b52942b; first tried at commit b2132e6). The
reference's period is 12 ps shorter than fb's, so the offset at the detector
(fb less ref at half supply) walks up from about -100 ps, faster while the
pump pulls the ring the same way. The pump's charge in each cycle is C1 times
the move of vc1 plus C2 (with the ring control's input) times the move of
vctrl between idle points half-way between reference edges, each averaged
over three ring periods, with C1 and C2 from the filter's fit deck. The
static phase is the offset at zero charge, interpolated between the two
cycles on either side. Only the sweep carries the controller's input on fb
(one gate, 0.42/0.13 um n and p, 5 fF of wire and 1 fF on the gate's
output, ``bench/fb_input.spice``); the warm-ups and the ten cycles have
nothing on fb outside the core (``bench/fb_open.spice``).

=========  ================  ==================  ===============================
Corner     Static phase      Offsets swept       Run
=========  ================  ==================  ===============================
typical    -26.12 ps         -101.9 to 16.4 ps   whole run at commit b52942b
slow       -32.48 ps         -95.2 to 9.4 ps     whole run at commit b52942b
fast       -15.62 ps         -109.3 to 24.9 ps   whole run at commit b52942b
=========  ================  ==================  ===============================

Every figure is within the 40 ps of ``static_phase_error``, fb leading, and
within 0.5 ps of the whole run at commit b2132e6 (-32.6 and -15.5 ps at slow
and fast). The failures met on the way:

Operating point at slow
   With the load on fb the first warm-up's operating point at slow failed
   (timestep too small at the initial point), while either half of the load
   alone converged. A nodeset of fb to 0 V, its level while the divider is
   held, converged at every corner. A run that continues from a saved state
   sets every node by .ic, which overrides the nodeset.

NaN at fast
   The first sweep at fast stopped at 189.5 ns with every node NaN, and
   raising itl4 to 30 or 100 did not help. The load gate's output had only
   its own junctions. With 1 fF there, as the gate's own cell wiring gives,
   a copy of the same deck from the same state ran past that point to its
   195 ns end, and so did the copy without the load. A reference period
   rounded to 0.1 ps, or xmu = 0.45, also passed, so the failure rests on
   one time point.

Offset stalls once the charge turns
   The first sweeps required the offset to rise in every cycle. Once the
   charge turns positive the loop follows the shorter reference period, and
   the offset stalled near +20 ps at typical and +11 ps at slow from the
   seventh cycle on. Only the two cycles around zero charge need to rise,
   and nine cycles cover them.

Correction sign with fb ahead
   In the whole run at commit b2132e6, with the load on fb in every run, the
   ten cycles at slow ran from 77.2 to -64.5 ps and summed to -92.9 ps while
   the filter gained 5.79 fC, so ``lock_sign`` read -1. The pump gives no
   net charge at the resting offset (-32.6 ps there), not at zero. Commit
   854f53a counted the errors from the resting offset, and was reverted with
   the sweep. The ten cycles now run with nothing on fb outside the core, as
   before the sweep, and their sign was +1 at every corner in the whole run
   at commit b52942b (errors 77.0 to -41.9 ps at slow, 6.40 fC gained).

Lock chain at typical
   In the same run the chain at typical ended after five warm-ups 12 ppm
   from target but with a drift of 338 ppm over the lock run, against its
   own 300 ppm, and the bench failed. Successive 20 ns windows of one
   warm-up differ by up to 250 ppm, and the restart into the fourth
   warm-up moved the ring by about 120 ppm. A line fitted to six 20 ns
   windows was tried on the runs' edges and not kept, since it moved the
   figure both ways (the third warm-up at fast in the ``signoff sim`` run
   from -192 to -455 ppm).

CI time
   That whole run, beside one busy core, was stopped after about 7400 s
   with its spec check unfinished: the loop at fast took 5513 s of wall time
   against 3803 s in the whole run at commit dd84e04. Its first warm-ups ran
   -12307, -12242 and -14369 ppm from target at typical, slow and fast,
   since the lock deck's ring, loaded by the divider and the counter's
   captures, runs 1.2 to 1.4 % below the search deck's at the same code and
   vctrl. The chain now starts 0.013 of relative frequency above the search's
   vctrl, at the search's gain (``LOAD_SHIFT`` in ``ruban/loop.py``), and
   the first warm-ups of the whole run at commit b52942b ran +728, +2319 and
   -1283 ppm from target; the chain took four, three and two warm-ups, and
   the loop at fast 3325 s of wall time. The kept runs (section kept runs and
   the faults' jobs) took the rest of the time back.

Kept runs and the faults' jobs
------------------------------

In the whole run at commit dd84e04 the faults took 1670 s, nearly all of it
the filter fault's three model benches (1669 s), although the filter's patch
leaves the ring's fit decks and the jitter decks, most of the model bench's
time, as they were; and the pump and supply benches ran the same ring decks
at each corner. ``ruban/runcache.py`` now keeps every ngspice run that
``ruban.sim.run`` makes, keyed by the content of what the run reads: the deck
without comments and with only the subcircuits that it reaches, its
``.spiceinit``, the files already in its folder, every file that they name
(includes, libraries, OSDI models, recursively) and the ngspice binary, with
the project's folder and the run's own folder named by tag, so that a copy
of the project gives the same keys. A run with the key of a kept run takes
that run's files in place of simulating; a run that fails is never kept, and
a kept run that lacks a file it listed is run again. A lock per key lets two
benches that want the same run at once simulate it once. The kept runs lie
under ``$XDG_CACHE_HOME/ruban/runs`` (by default ``~/.cache/ruban/runs``),
outside the project, so that signoff's copies of the project share them
without copying them; ``RUBAN_RUN_CACHE=off`` switches them off. Where a
run's folder holds other folders (a bench that runs several decks in one
tree), it is never kept.

At commit 947b1c0 ``.ci/run`` gave ``signoff run`` one job more than cores
(9 on 8 cores), so that each of the three faults got three jobs (signoff
divides the jobs among the faults) and ran its three corners at once; it
now gives two jobs a core (section whole run past CI's two hours).

In the whole run at commit b52942b (next section) 36 of the spec check's
527 runs were taken from kept runs (the supply bench's 22 ring runs, 5 of the
pump's, and the filter and pump fits of the loop and supply benches), and the
filter fault's model benches took 94 s in place of 1669 s, with the same
verdict (phase margin 27.3 to 30.16 deg against 55, caught). The sampler
fault's comparator benches, whose every deck holds the patched sampler, set
the faults' time: 965 s at three corners side by side (count error 8 to
9 LSB, caught).

Whole run at commit b52942b
---------------------------

The whole ``.ci/run`` on a clean clone of commit b52942b, with an empty HOME
and nothing else running but short reads of its output, took 6669 s from start to its last line on 8 cores
of an Intel Xeon at 2.6 GHz: the spec check 5641 s, the faults 967 s and
``make test`` 438 passed in 55 s. Its verdict was SIGNOFF OPEN: the spec
check met 31 of its 32 rows, and missed ``phase_spacing`` (20.35 ps,
pending); the stretch row ``supply_jitter`` was missed (48.34 ps at slow,
pending) and ``reference_spur`` met (-100.1 dBc); all three faults were
caught. Every figure of the spec check equals that of the whole run at
commit dd84e04 but those of the loop bench, whose ten cycles start from a
different chain: ``lock_hold`` 30.96, 41.9 and 21.76 ps, ``lock_count`` 1,
0 and 1 LSB and ``lock_sign`` +1 at typical, slow and fast, and
``static_phase_error`` now from the sweep (26.12, 32.48 and 15.62 ps).

This machine is slower than the one of the whole run at commit dd84e04: the
benches that neither share runs nor changed took 21 to 36 % more CPU (ring
7292 s against 5621 s, model 9468 s against 7703 s, phases 5200 s against
3829 s, comparator 2520 s against 2088 s). The benches' own CPU: loop
11812 s (4484, 3521 and 3807 s at typical, slow and fast, with the sweep),
model 9468 s, ring 7292 s, phases 5200 s, supply 3813 s, comparator 2520 s,
pump 1869 s, flow 1085 s, logic 55 s, 43114 s in all, so the spec check ran
the 8 cores near full. The loop benches started 1495 to 1587 s in, after the
ring, comparator and model benches that precede them in the row order, and
the loop at typical ended the spec check after 4146 s of wall time. Every
bench's wall time but one was under a third of its time-out in
``signoff/ruban.toml`` (largest share the loop at typical, 4146 s against
210 minutes). The pump at fast took 970 s against 45 minutes, 2.8 times
over, so its time-out is now 50 minutes.

That is 531 s under CI's limit of 7200 s on this machine, and still 3.7
times the specification's aim of 30 minutes; ``ci_aim`` stays in
``signoff/pending`` with this run's time.

Whole run past CI's two hours at commit e1df08d
-----------------------------------------------

CI's own run of commit e1df08d, whose benches equal those of b52942b, ended
its spec check after 6366 s, 1.13 times the 5641 s of the whole run above,
and the faults did not finish within 7200 s. The spec check is limited by
CPU and ended with the loop's lock chain, the longest line of runs that wait
on each other, and the faults with the comparator at fast. The changes below
take CPU out of two benches, keep the lock chain off the run's end and
shorten the faults' longest line of runs.

What was tried on single decks, each alone beside the others on this machine
(user CPU from ``/usr/bin/time``):

* Tighter or looser tolerances do not move the cost. The model's fit deck of
  band 7 at typical took 298.5 s with ngspice's defaults, 289.5 s with
  ``abstol=1e-10``, 298.5 s with ``vntol=1e-5`` and 294.8 s with both, at
  4.5 Newton iterations a time point in each. In the 17 ns top probe of the
  same deck, 27.9 of its 31.1 s of transient time went to loading the
  devices.
* The ring tuning's half 0 at typical took 556 s at its 16 ps step, 449 s at
  25.6 ps and 487 s at 32 ps, where the truncation error starts to reject
  steps. At 25.6 ps its frequencies moved by at most 0.16 % (band 7, fine
  code 0) and its crossing slopes by at most 1.3 %. The tuning deck now
  takes 25 and 40 ps, at least 40 points a cycle at the top of either half
  at every corner. In ``signoff sim`` at typical the ring's figures moved by
  at most 0.26 % (least overlap 70.51 against 70.69 %), but for the DNL of
  the step from fine code 15 to 16 (0.093 against 0.085 LSB) and the supply
  sensitivity (0.0471 against 0.0449 1/V).
* A core shared by two single-thread runs does less. Eight copies of the
  band 7 fit deck at once took 272 CPU seconds each on average, sixteen at
  once 299 s, 10 % more. In the whole run at b52942b 23 to 24 runs shared
  the 8 cores for the first 1250 s and 12 to 17 for the next 1250 s.

What changed:

* The loop bench's runs keep normal priority, and every other ngspice run
  takes nice 5 (``sim.BACKGROUND_NICE``), so that the loop's lock chain (its
  search at N = 12, warm-ups, trims, probe, ten cycles and static phase
  sweep) and its settling line (search at N = 8, fit, probes, 200-cycle
  runs) keep a core each once they start, about 1500 s into the spec check
  behind the ring, comparator and model benches of the row order. At commit
  7235057 only the lock chain kept normal priority; in its whole run the
  chains ended early, but 90 minutes in the settling runs were still
  running, after 37 minutes each at nice 5 among the others, so the whole
  loop bench now keeps normal priority. ``.ci/run`` still
  gives signoff one job more than cores. The time-outs in
  ``signoff/ruban.toml`` are now 130 minutes for the ring (three times its
  2448 s at fast in the whole run at 7235057), 120 for the supply and phases
  benches and 100 for the pump.
* The supply bench's clean and rippled runs take 100 steps a cycle in place
  of 200. At slow (``signoff sim``) the supply jitter was 48.29 ps against
  48.34 ps, every other figure within 0.3 %, and the bench took 842 CPU
  seconds against 1394 s.
* The comparator bench runs its search once, writes the state at its end
  and runs its windows as three parts of four from that state side by side,
  each with the reference delayed by a third of the windows' travel of 10.5
  phase steps; the reference's own nodes are left out of a part's start so
  that its source starts it, two ring cycles before the first window. The
  faults' time is the sampler fault's comparator at fast, whose longest line
  of runs falls from 82465 Newton iterations to 33212 for the search and
  20585 for a part, while the bench's iterations rise from 82465 to 94260.
  In ``signoff sim`` the count error was 1 LSB over 12 windows at each
  corner: 1, 4 and 4 windows off by one and 0.917, 0.833 and 0.833 step a
  window at typical, slow and fast, both capture phases crossed.

Run slots, tried and withdrawn
   Commit 7919dd9 made every ngspice run wait for one of eight run slots,
   first come first served, in a folder that every bench shared, with the
   lock chain's runs never waiting, and gave signoff two jobs a core. Its
   whole run was stopped after 78 minutes with the spec check far behind the
   whole run at b52942b: each run of a bench waited for every run queued
   before it, so a phases sample, seven short runs one after another, took
   795 to 3858 s of wall time for 169 to 197 CPU seconds, and the ring
   benches ended 3410 to 3604 s in, against 1433 to 1655 s. The benches'
   CPU did not fall: ring 7659 s against 7292 s, the loop benches 3526 to
   4566 s before their settling runs against 3521 to 4484 s whole. The slots
   are withdrawn; sharing the cores among all runs lets short serial runs
   through.
   The comparator benches in that run took 1452, 938 and 1188 CPU seconds at
   fast, slow and typical, against 989, 632 and 899 s as one run: each part
   has its own lead of two ring cycles and its reference delay, and ends
   0.95 of a reference cycle after its last window, which the one run had
   once.

Whole run at commit 7235057
   The whole ``.ci/run`` on a clean clone of commit 7235057, with an empty
   HOME, was started at the end of this work and had not finished when this
   was written, 67 minutes in. Its ring benches (figures in the datasheet)
   ended 1557 to 2448 s in and its comparator benches 1455 to 2744 s in,
   with a count error of 1 LSB at every corner over 12 windows (4, 1 and 4
   off by one at slow, typical and fast). Its model benches ended 3942 to
   5338 s in. At 5400 s its loop benches' lock chains had ended, their
   settling runs were still running, 22 of the 30 phases samples had
   started, and the pump, supply and flow benches had not. Its model bench at typical, whose
   decks equal those of b52942b, took 4411 CPU seconds against 3530 s there,
   and its ring benches 7874 s against 7292 s, so this machine ran about a
   quarter slower than in the whole run at b52942b, and that run's times are
   no yardstick for this one.

