Design review
=============

The architecture was reviewed before design work by working concrete failing
cases through it. Each finding below changed the plan as stated, and no limit of
the specification was eased. A later reading of the plan added findings 12 to 15.
The review of the first transistor loop added findings L1 to L10 (from the
loop) and A1 to A5 (from the revised plan). The review of the current-fed
ring added findings R1 to R7 (from the ring) and B1 to B5 (from the revised
plan). A later check of the loop's static phase added S1. "Pending" names the part of the work that will build the covering test,
and "open" a finding whose fix is not yet met. The failing cases of rows R1 to
B5 give figures of the rings before the current-fed one, and their fixes give
the runs of the current-fed ring. Commits named there that are not in the
project's history are listed in the design notes, section "Commits not
kept".

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A binary band bank adds capacitance linearly in the band code while the
       frequency goes as 1/C, so band steps grow from 7.9 % to 15 % and the top
       pairs of bands overlap by 24 %, 10 % and -5 %, a gap inside the range.
     - high
     - Seven thermometer capacitors a node, sized for equal frequency ratios
       (band m connects capacitors m to 6). The fine range was widened to 23 %.
     - ``ring`` bench, every overlap printed and the least judged
       (``band_overlap``); pending on the extracted ring.
   * - 2
     - A 320 to 750 MHz typical range reaches exactly 400 MHz at fast and
       600 MHz at slow, with nothing left for wire load, and at 562 MHz with
       N = 12 acquisition pins the code at 255 and ends in cal_fail.
     - high
     - Typical target 290 to 880 MHz, with estimated wire loads in the
       schematics from the start.
     - ``ring`` bench at every corner (``range_low``, ``range_high``);
       pending at the crossings and on the extracted ring.
   * - 3
     - Phase 0 clocked the divider and a capture, and phase 4 the other
       capture, so their buffers carried 43 fF and 16 fF more than the rest:
       23 ps and 10 ps of spacing error at slow before any mismatch.
     - high
     - Each phase buffer drives one sampler flop and one PHY clock input.
       Separate clock buffers on nodes 0 and 4 feed the divider and the
       retimes, with identical dummies on the other six nodes.
     - Built into ``spice/pll_core.spice``. ``phases`` bench, equal loads on
       all eight nodes (0.09 ps worst spacing error without mismatch,
       ``make phases-nominal``).
   * - 4
     - With a single count capture, a reference edge inside its setup window
       resolves to c or c + 1 whatever p says, so Q reads +8 then -8.
     - high
     - Two captures, retimed on ring nodes 0 and 4, reach the comparator
       logic, which takes the one half a cycle from the sampled edge and
       corrects it by p.
     - Built into the sampler and fcomp. ``comparator`` bench, row
       ``count_error``.
   * - 5
     - At code 255 with the ring 0.6 LSB slow, Q alternates 0 and -1, so the
       four-window sum never ends the fine phase and cal_fail never fires.
     - high
     - At code 0 or 255 the four-window sum decides: within 3 LSB hands over,
       4 or more towards the end on two updates is cal_fail, and 64 windows
       without an end is cal_fail.
     - Built into acq, with a case in the RTL unit test. ``logic`` bench
       cases at 0.1, 0.6, 0.9 and 3 LSB beyond reach at both ends.
   * - 6
     - The whole transistor loop is 650 to 1000 transistors, so a 3.5 us run
       exceeds 30 minutes a corner. Started from a 2 ns step, the loop is
       still settling on the zero, and a 45 ps offset would pass.
     - high
     - The loop run uses N = 8 and a 0.5 ns step, prints the model's settling
       tail in the measuring window, and its CPU is measured. Over 30 minutes
       a corner the two-run split serves in CI and the direct run is a make
       target.
     - ``loop`` bench prints its CPU and the tail; a fixed-offset case of
       the static-phase measurement in ``tests/test_measure.py``;
       ``make loop-direct-default`` at typical (1.9 CPU hours, 11.6 % from
       the model). ``make loop-direct`` needs about 7.7 CPU hours and has no
       result; pending.
   * - 7
     - Hold tied only vctrl, so C1 charged through R alone and was 146 to
       187 mV short at release, a 4 to 5 LSB step that fired lol.
     - medium
     - The filter has a third port at the R-C1 node, and hold ties both
       vctrl and vc1 to vmid.
     - Built into cp and lpf. ``model`` bench cold starts for N = 8 to 12 at
       every corner.
   * - 8
     - Q of window k is known only after edge k, so the window after an
       update ran on the old code and a dead-beat gain oscillates.
     - medium
     - The window that ran on the old code is discarded, so the loop is first
       order, with G = 12/N codes per LSB (gain near 0.7 at every N).
     - Built into acq. ``logic`` bench cases at N = 8 to 12, which check
       every window used against the code in force.
   * - 9
     - Over corners the loop gain spreads from 0.7 to 1.5 times, so a short
       run from a 2 ns step reaches fewer than 64 locked cycles, and at high
       gain settling can trip an armed lol.
     - medium
     - lol is armed only once lock is set, and the loop run starts from a
       0.5 ns step and runs as long as the slowest corner needs.
     - Pending: model runs at 0.5 and 2 times gain in the ``model`` bench.
   * - 10
     - An ideal quantiser already differs from the average frequency by up to
       1 LSB, so comparing Q with the average frequency fails a correct
       comparator.
     - medium
     - The count error compares Q with the phase edges counted in the
       waveform over the same window.
     - ``comparator`` bench, row ``count_error``.
   * - 11
     - A 1.2 MHz crossover gives a 1.6 MHz closed-loop bandwidth, not about
       2 MHz.
     - low
     - Crossover 1.4 MHz with R = 29 kOhm, C1 = 25 pF and C2 = C1/40.
     - Built into lpf. The ``model`` bench prints the bandwidth beside the
       phase margin for every N.
   * - 12
     - The jitter budget lists ring, resistor, pump, reference path and
       divider, but not the bias current that sets the ring's frequency. One
       10 uA bias device with gm = 100 uS carries 1.05e-7 of its current per
       root hertz, about 32 Hz/rtHz at 600 MHz, some 9 ps of integrated
       jitter, against 1.1 ps for the filter resistor.
     - high
     - The bias branches carry two units each, and nb and pb are filtered
       near 8 kHz with a self-timed bypass for start-up (696 ns at slow).
       The bias part of the estimate fell from 57 ps to 2.9 ps at typical
       (``bench/bias.sp``, .noise, assuming that frequency follows the
       square root of the unit current). ``bench/ring_sensitivity.sp`` gives
       0.25 for that sensitivity at 616 MHz at typical, because the
       proportional path does not scale with nb, so the estimate holds with
       a factor of two to spare. The ring_ctrl mirror, which averages two
       units, is not yet counted.
     - ``model.rj_ps`` (``ruban/jitter.py``), with bias and ring_ctrl noise
       through the ring's simulated tail-current sensitivity, an estimate.
       Open: ring_ctrl's share is 15 to 16 ps.
   * - 13
     - After hand-over at N = 8, a write of N = 12 (or a reference shift of
       more than the control range) leaves the codes at 400 MHz. vctrl
       cannot reach 600 MHz, lock is never set, so lol is never armed, and
       cal_fail covers only acquisition. The PLL stays at the wrong frequency
       with every flag low.
     - high
     - A timer starts at hand-over, and acquisition restarts from the present
       code if lock is not set within 256 reference cycles. An accepted new
       N restarts acquisition from tracking, acquisition or cal_fail. Manual
       mode keeps its code and leaves the flags as they are.
     - ``tests/rtl``: N from 8 to 12 after hand-over, the same with the
       reference 10 % high, the reference 10 % low at N = 8 (restart exactly
       256 cycles after hand-over), N written during acquisition and after
       cal_fail. ``logic`` bench cases new_n, lol_relock, never_locks and
       restart_count_cleared.
   * - 14
     - lol needs an eight-window sum of Q above 8 LSB. A ring left 0.9 LSB
       off with vctrl at the end of its range gives sums of 7 or 8, so the
       output slips a cycle every nine reference cycles while lock stays
       high and acquisition never restarts.
     - high
     - From lock onward every Q adds to a running total with no window
       limit. The total is the phase displacement in phase steps, bounded
       while phase-locked, and lol is set, lock cleared and acquisition
       restarted when it passes 8 LSB either way.
     - ``tests/rtl``: steady errors of +0.5, -0.5, +0.9 and -0.9 LSB held
       after lock (lol within 13 to 21 cycles, then lock again), and a
       locked case with the phase dithering by one step for 2000 cycles
       that keeps lock. ``logic`` bench cases with the ring drifting 0.5
       and 0.9 LSB beyond vctrl's reach.
   * - 15
     - The codes are frozen after acquisition and only the control range is
       left for drift. Code 176, which gives 600 MHz at vctrl = 0.6 V at
       typical, gives 634 to 694 MHz over vctrl = 0.35 to 0.85 V at tt,
       1.14 V and 125 C, and 541 to 699 MHz at tt, 1.26 V and -40 C
       (``bench/ring_fit.sp``, schematic). A PLL locked cold or at room
       temperature loses lock when it warms, because the ring runs faster
       hot and its gain falls to 0.18 f per volt there. The same slope
       leaves the ring at 539 MHz at most at ss, 1.14 V and -40 C.
     - high
     - Open. The bias slope over temperature or the control range must be
       changed so that a code held from any temperature and supply keeps
       vctrl within 0.35 to 0.85 V. That change moves Kvco, the filter and
       the jitter, so it is made with the model bench.
     - ``make ring-temperature`` holds the codes nearest 400 and 600 MHz at
       each corner's process and supply over temperature; see L1.
   * - L1
     - A held code ran about 30 % faster at 125 C than at -40 C, because the
       beta multiplier's rppd current rose with temperature, so the ring missed
       600 MHz at ss, 1.14 V, -40 C (539 MHz) and could not hold lock over
       temperature.
     - high
     - The ring's bias core is rsil alone, and ring_ctrl's proportional path is a
       degenerated pair against a ground-referenced 0.6 V. Open at slow: a held
       code still moves about 23 % end to end there, and at ss, 1.14 V, -40 C
       the stage runs out of headroom at its top currents (545 MHz).
     - ``make ring-temperature``; rows ``range_high_cold``, ``range_low_hot``,
       ``band_overlap_cold``, ``band_overlap_hot`` (``ring`` bench at the
       crossings) and ``drift_margin`` (``model`` bench).
   * - L2
     - Buffer delay sigma was 11 to 13 ps at slow against a budget near 1 ps,
       because the ring's 0.3 V differential swing crossed at 0.7 to 1.0 mV/ps.
     - high
     - Open. A buffer with an 8/0.4 um pair halved the delay sigma (4.8 ps at
       1.25 mV/ps) but added four to five times the pin capacitance and was
       not kept. The ring's crossing slope is 1.1 to 1.4 mV/ps.
     - ``phases`` bench, row ``phase_spacing`` (30 samples at slow): 69.5 ps
       with the first buffer on the present ring, open.
   * - L3
     - The ten transistor cycles started in lock drifted out of the lock window
       (74 to 323 ps at slow), because the probe that placed the reference
       measured a ring that had not settled.
     - high
     - An open band capacitor's plate, held only by its small lift device,
       charges slowly after start-up and pulls the ring's frequency down.
       Warm-up runs with the detector off, each continuing from the last
       one's node voltages, settle the ring before the reference starts.
     - ``loop`` bench, rows ``lock_count``, ``lock_sign``, ``lock_hold``:
       end errors of 11.1, 12.1 and 12.4 ps at typical, slow and fast in the
       whole run at commit 870acd7.
   * - L4
     - After lol or a new N, acquisition measured on a control still settling
       from hold (17 windows at typical, 32 at ss, -40 C).
     - high
     - Every entry to acquisition holds vctrl and vc1 at vmid for 64 reference
       cycles first, and the vmid follower sinks eight units.
     - ``logic`` bench cases re-acquiring from vctrl at either end of its range,
       which check that no window is used on a moving control;
       ``bench/bias.sp`` hold settling (348 and 380 ns at ss, 1.14 V, -40 C,
       against 200 ns, set by the pump's hold gates).
   * - L5
     - The ring benches did not carry the core's loads, so the core's ring ran
       2.6 to 5 % faster than the tuning bench at the same code.
     - medium
     - ``bench/ring_tune.sp`` and ``bench/ring_fit.sp`` carry the core's loads.
     - ``bench/ring_core.sp`` against the tuning bench: 0.61 % at code 150 at
       typical, short of the 0.5 % aim.
   * - L6
     - With dn alone on, the dump follower sank one unit against the two-unit
       source, so dump rose to 1.0 to 1.18 V and shared charge into vctrl.
     - medium
     - The follower sinks three units. Dump stays within 4.6 mV of vctrl at five
       corners with either switch alone on. A lone 5 ns pulse still moves dump
       by up to 92 mV (open, in the design notes).
     - ``pump`` bench (``python3 -m ruban.pump``) with up alone, dn alone, both
       and neither.
   * - L7
     - The model's pump and detector were nominal values, and the settling run
       compared the model with itself on the ring.
     - medium
     - The ``model`` bench fits ring, pump, filter, detector and counters at the
       corner from its own transistor runs.
     - ``model`` bench; ``make loop-direct-default`` at typical (11.6 % from the
       model); ``make loop-direct`` has no result (pending ``direct_run``).
   * - L8
     - A loop that handed over and never locked restarted every 256 cycles with
       every flag low.
     - medium
     - The third restart in a row ends in cal_fail.
     - ``logic`` bench case never_locks.
   * - L9
     - The DAC's bit-4 switch dropped 0.35 to 0.43 V, for -0.32 to -0.37 LSB of
       DNL at codes 15 to 16.
     - low
     - Switch widths scale with bit weight (1 to 16 um).
     - ``ring`` bench DNL at 15 to 16: -0.08, -0.28 and -0.03 LSB at typical,
       slow and fast.
   * - L10
     - The ring moved 4.4 % for 50 mV of supply (0.88 f_out per volt at
       typical).
     - high
     - Open. The ring bench prints the sensitivity (0.93 f_out per volt at
       typical). A replica-set load was not built.
     - ``ring`` bench (supply_sensitivity); the ``supply`` bench is not built.
   * - A1
     - Flat over temperature, 290 to 880 MHz gives 587 MHz at slow and 406 MHz at
       fast.
     - high
     - 266 to 982 MHz at typical, band steps 14.7 to 17.3 %, fine range at least
       33.7 % at typical and 26.4 % at slow. The divider and sampler are not yet
       shown at 1.4 GHz.
     - ``ring`` bench at every corner and crossing.
   * - A2
     - A temperature-sloped bias shared with the pump spread the loop gain to 0.38
       to 2.65 of design.
     - high
     - The pump has its own rppd bias core (port nbp). Kvco is 0.294, 0.239 and
       0.297 f_out per volt at typical, slow and fast, a fast-to-slow ratio of
       1.24.
     - ``model`` bench, row ``phase_margin`` at every corner, N and band.
   * - A3
     - The drift budget did not close: 7.6 % of need against 4.8 % of range.
     - high
     - Drift target 1.5 % either way with a 0.5 LSB residual target. Open while
       L1 is open at slow.
     - ``model`` bench, row ``drift_margin``.
   * - A4
     - The phase-spacing budget left out that a spacing holds two buffer delays.
     - high
     - Budget of ring 1.2 ps and buffer 1.0 ps. Open with L2.
     - ``phases`` bench, row ``phase_spacing``.
   * - A5
     - From a start within 10 ps, ten cycles move vc1 below the simulator's
       tolerance, so the correction's sign is not meaningful.
     - medium
     - The ten cycles start about 80 ps from lock.
     - ``loop`` bench, row ``lock_sign``.
   * - R1
     - The ring with a diode and cross-coupled PMOS load reached 544.7 MHz at
       ss, 1.14 V, -40 C (``signoff sim -j 1 signoff/ruban.toml ring --corner
       slow --at temp=-40``, schematic, ``signoff/pending`` row
       ``range_high_cold``). A 32/0.22 um load reached 650.1 and 667.0 MHz there
       but stopped the ring at ff, 1.26 V, 125 C, and attempt 9 of the
       replica-set load reached 772.7 MHz but left ``band_overlap_hot`` at
       -6.89 % (design notes, ring headroom at ss, 1.14 V and -40 C, and
       replica-set ring load). That ring crossed at 1.2 to 1.3 mV/ps, for
       69.5 ps of phase spacing at slow (phases bench in the whole ``.ci/run``
       at commit 870acd7), a held code moved about 23 % end to end over
       temperature at slow (``make ring-temperature``), and its supply
       sensitivity is in L10.
     - high
     - Four full-swing pseudo-differential stages, each two CMOS inverters
       with a cross-coupled inverter latch, on one supply node vring that
       ``ring_ctrl`` feeds with a current (``cells/ring.sch``,
       ``cells/ring_ctrl.sch``). Every ring row is met at typical and at both
       crossings (``signoff sim signoff/ruban.toml ring`` at commit 51c1e3b
       and, with ``--at temp=-40`` at slow and ``--at temp=125`` at fast, at
       commit 9f658d5): 712.9 MHz at ss, 1.14 V, -40 C, 300.4 MHz at ff,
       1.26 V, 125 C, least overlaps of 60.29 % and 71.46 % there, supply
       sensitivity 0.035 to 0.087 per volt, crossing 6.7 mV/ps at 600 MHz at
       typical. A held code stays within 1.26 % of its 27 C frequency over
       -40 to 125 C at every corner (design notes, full-swing current-fed
       ring). ``phase_spacing`` stays open (design notes, level-restoring
       phase and clock buffers).
     - ``ring`` bench rows ``range_low``, ``range_high`` and ``band_overlap``
       at every corner, ``range_high_cold``, ``range_low_hot``,
       ``band_overlap_cold``, ``band_overlap_hot`` and ``supply_sensitivity``
       (at most 0.15 per volt in ``signoff/ruban.limits.toml``), with
       ``test_supply_sensitivity_of_a_known_step_and_its_sign`` in
       ``tests/test_ring_summary.py``; ``phases`` bench row
       ``phase_spacing``; ``model`` bench row ``drift_margin``;
       ``make ring-temperature``. The ring bench prints
       ``crossing_slope_mv_per_ps``, which no row judges, and the supply
       bench's ``supply_jitter`` is a stretch row that gates nothing.
   * - R2
     - The tail current from ring_ctrl and bias gave 18.4 ps of the 29.1 ps
       estimate at typical (``signoff sim -j 1 signoff/ruban.toml model`` at
       commit 894811e, schematic, ``signoff/pending`` row
       ``random_jitter``). A per-device split of an earlier .noise run led
       with the DAC mirror diode and the two 2/1 um nb units, whose noise the
       tail mirror multiplied (design notes, tail-current noise of the ring
       control).
     - high
     - The fine DAC switches legs of one cascoded PMOS output mirror of
       48/2 um units, whose gate is filtered by 136 kOhm against the legs'
       gate capacitance, and vctrl adds its current through a pair degenerated
       by 1.1 kOhm (comments in ``cells/ring_ctrl.sch``).
     - ``model`` bench row ``random_jitter`` (``model.rj_ps``, an estimate
       from .noise and impulse sensitivity in ``ruban/jitter.py``), which
       prints ``rj_bias_ps``, ``rj_ctrl_ps`` and the ring control's groups in
       ``rj_ctrl_proportional_ps``, ``rj_ctrl_legs_ps``,
       ``rj_ctrl_cascode_ps`` and ``rj_ctrl_mirror_ps``;
       ``test_device_paths_find_their_groups`` and
       ``test_current_sensitivity_scales_as_its_square`` in
       ``tests/test_jitter.py``. ``python3 -m ruban.jitter --corner typical``
       at commit b212a1b estimated 4.10 ps in all, the ring control
       3.24 ps (proportional 1.58, legs 1.59, cascode 1.73, mirror 1.57 ps)
       and the bias 0.96 ps.
   * - R3
     - Each bias point's .noise spectrum was weighted by the square of the
       impulse sensitivity and averaged, which for flicker bounds the share
       from above. That bound was 22.5 ps of the 29.1 ps estimate at typical
       (the model run of R2, ``signoff/pending`` row ``random_jitter``).
     - medium
     - The flicker of the ring's main inverters, latch inverters and band
       switches, each side a group, goes through the group's threshold
       sensitivity: a gate offset in a transient gives the frequency shift,
       which scales the gate-referred flicker from .noise. The bound is
       printed beside it. Every other device of the ring, the plate-holding
       devices among them, keeps its flicker at the bound.
     - ``model`` bench figures ``rj_ring_flicker_ps`` and
       ``rj_ring_bound_ps``, with each group's ``rj_ring_flicker_GROUP_ps``
       and ``rj_ring_bound_GROUP_ps`` (``ruban/jitter.py``);
       ``test_threshold_rates_share_a_group_offset_between_its_devices``,
       ``test_frequency_shifts_in_windows_keep_size_and_sign`` and
       ``test_shifted_ring_puts_one_source_in_series_with_each_grouped_gate``
       in ``tests/test_jitter.py``. At typical (the run of R2) the ring's
       flicker through threshold sensitivity is 0.89 ps against a bound of
       3.05 ps.
   * - R4
     - A full-swing ring whose cross-coupled latch is weak against its main
       inverters can rest in a static latched state at low current and never
       start. The case comes from a run outside the project, which is not
       recorded here.
     - high
     - Each latch inverter has half the main inverter's strength
       (``cells/ring.sch``). ``bench/ring_start.sp`` releases one ring on its
       bias, run once for each of bands 0 and 7 from both latched states, at
       fine code 0 with the control at 0.35 V and the core's loads, and ``ruban/ring.py``
       counts the cases that do not swing rail to rail in every cycle from 50
       to 80 ns.
     - Rows ``ring_start``, ``ring_start_cold`` and ``ring_start_hot``
       (``ring.start_failures`` = 0 at every corner, at ss, 1.14 V, -40 C and
       at ff, 1.26 V, 125 C); ``test_ring_window_fails_on_a_pair_stuck_at_a_rail``
       and ``test_ring_window_fails_on_a_decaying_ring`` in
       ``tests/test_measure.py`` for the swing check, and
       ``test_start_failures_name_a_latched_and_a_dying_ring`` with its
       neighbours in ``tests/test_ring_summary.py`` for the count. No start
       failed at typical, at both crossings or at the four passive crossings
       (runs of R1 and B3).
   * - R5
     - Held code 0 at ff, 1.26 V, 125 C with the load of attempt 1 read
       407.5 MHz after 20 ns with 26 mV of swing and had stopped by 60 ns,
       because ``bench/ring_held.sp`` checked only that a period was found
       (design notes, ring headroom at ss, 1.14 V and -40 C).
     - medium
     - ``measure.ring_window`` gives a frequency only where both nodes of a
       pair swing rail to rail in every cycle of the window, each high above
       0.9 of the mean vring and each low under 0.1 of it
       (``ruban/measure.py``). The held-code runs of
       ``make ring-temperature``, the tuning deck's windows and the jitter
       estimate's ring frequency read through it.
     - ``test_ring_window_fails_on_a_decaying_ring`` (a 407.5 MHz pair
       decaying with 8 ns, read from 20 to 60 ns, must fail) and
       ``test_ring_window_reads_the_frequency_of_a_full_swing_pair`` in
       ``tests/test_measure.py``; ``test_ring_frequency_only_at_full_swing``
       in ``tests/test_jitter.py``.
   * - R6
     - The whole ``.ci/run`` took 3225 s on 8 cores at commit 9e8cebc (spec
       check 2360 s, faults 812 s) against the specification's aim of
       30 minutes. The loop bench's chain of transistor runs at each corner,
       about 25 minutes one after another, and the comparator's single run at
       fast in the faults, about 13 minutes, set it.
     - low
     - Open. The comparator's windows in two halves saved only 9 % of wall
       time at typical and left a capture phase uncrossed at slow, so they
       run as one again. Its eleven windows 0.875 phase step apart and the
       search's start code scaled by the process's ring speed took its CPU
       from 862 to 727 s at typical (design notes, comparator bench
       shortened for CI). The loop's warm-ups stay at eight periods while
       the open band plates charge (design notes, whole run on the
       current-fed ring); its chain starts where the loaded ring meets its
       target. Runs that equal a kept run are not simulated again (design
       notes, kept runs and the faults' jobs).
     - The whole run's own time under ``ci_aim`` in ``signoff/pending``: the
       whole run at commit b52942b took 6669 s on a slower machine, its
       spec check 5641 s and its faults 967 s (design notes, whole run at
       commit b52942b).
   * - R7
     - A whole ``.ci/run`` with more single-thread ngspice runs beside it
       ended with the ring bench at typical, at ss, 1.14 V, -40 C and at
       ff, 1.26 V, 125 C and some phases samples past their time-outs. In the
       whole run at commit 3c50817 the ring bench at typical and at ff,
       1.26 V, 125 C had not finished after signoff's 30 minutes, while the
       short benches ran at nice 10 (design notes, short benches past their
       time-out).
     - medium
     - ``.ci/run`` gives ``signoff run`` one job more than cores, every
       ngspice run but the loop bench's runs at nice 5
       (``sim.BACKGROUND_NICE``), and the time-outs in
       ``signoff/ruban.toml`` are 130 minutes for ring, 120 for supply and phases,
       100 for pump, 45 for flow, 165 for the comparator and 210 for loop
       and model, at least three times each bench's wall time in the whole
       runs at commits 09544ec, 61bb17e and b52942b (the comparator at fast
       took 3257 s in the second, the pump at fast 970 s in the third).
     - That whole run, on a clean clone beside one busy core (``yes``) and
       two more single-thread ngspice runs: no bench passed its time-out (120
       minutes for loop and model then). Its longest benches took 4163 s
       (loop at fast) and about 50 minutes (model at fast), so the time-outs were
       raised to three times that after the run.
   * - B1
     - Band steps and a fine range too small for the spread of the bias
       current and the ring over the corners, and for the band span that the
       bcs capacitors shrink, leave band 0's bottom at fast above 400 MHz
       once band 7's top is at 600 MHz at slow, so ``range_low`` fails. The
       case was worked from the plan and not run.
     - high
     - Band capacitors of 112, 97, 83, 72, 62, 54 and 46 fF a node for equal
       frequency ratios between bands (``cells/ring.sch``), and a fine DAC of
       31 units over a base of 76 (``cells/ring_ctrl.sch``).
     - ``ring`` bench rows ``range_low``, ``range_high`` and
       ``band_overlap`` at every corner, ``range_high_cold``,
       ``range_low_hot``, ``band_overlap_cold`` and ``band_overlap_hot``; the
       bench also prints ``band_step_min_pct``, ``band_step_max_pct`` and
       ``fine_range_min_pct``. Pending: the passive crossings run outside
       signoff (``signoff/pending`` row ``passive_sections``).
   * - B2
     - A ring sized without the core's loads has no headroom left for them:
       the core adds four buffer inputs a node, wires and seven off band
       switches, so 600 MHz at slow needs a vring that leaves too little
       voltage for the source. The case was worked from the plan and not run.
     - high
     - The ring's devices are sized with the core's loads
       (``bench/core_loads.spice``), main inverters of 20/0.15 um NMOS and
       40/0.15 um PMOS (comments in ``cells/ring.sch``). Band 7 reaches
       712.9 MHz at ss, 1.14 V, -40 C (run of R1).
     - ``ring`` bench rows ``range_high_cold`` and ``range_high`` at slow.
       vring at the top code is written to the tuning deck's waveform but
       not printed as a figure.
   * - B3
     - With bcs passives at ss, 1.14 V the unit current rises against the
       slow corner, and a source sized for slow leaves saturation at every
       code, which shrinks the fine range, the overlap and Kvco. A long
       device's saturation voltage also grows with temperature. The case was
       worked from the plan and not run.
     - high
     - The source units are 48/2 um for headroom at 0.2 V, and the leg
       cascodes stay saturated up to vring 0.85 V at ss (comments in
       ``cells/ring_ctrl.sch``).
     - ``python3 -m ruban.ring --corner slow --res bcs --cap bcs`` at commit
       0d3b69a: least fine range 25.7 %, least overlap 65.98 % and
       0.2432 f_out per volt at 125 C, and 28.13 %, 78.17 % and 0.3862 with
       ``--temp -40``. ``signoff sim`` cannot run the passives at the other
       end from the transistors (``signoff/pending`` row
       ``passive_sections``), and no bench prints the source's saturation
       margin itself.
   * - B4
     - Small ring devices carry a threshold spread that, through the stage
       delay at ss, uses the phase-spacing budget before the buffers. The
       case was worked from the plan and not run.
     - medium
     - The ring's NMOS are 3 um2 and its PMOS twice the NMOS, sized for B2
       (comments in ``cells/ring.sch``). Open until a run shows their share.
     - ``phases`` bench row ``phase_spacing`` (30 mismatch samples at slow),
       which judges the ring and buffers together; the ring's own share is
       not printed apart.
   * - B5
     - On a code map with smaller fine and carry steps, G = 12/N gives a
       coarse gain well under 0.7 and the coarse phase at N = 12 takes more
       windows than the acquisition test expects. The case was worked from
       the plan and not run.
     - low
     - The logic bench's ring runs on the ring bench's table at typical
       (``bench/logic/ring_map.svh``, generated by ``python3 -m
       ruban.code_map``), and 16 G = 30, 27, 24, 22 and 20 for N = 8 to 12
       gives a gain of 1 inside the steepest band and 0.56 across bands. A
       gain of 0.7 across bands would be 1.2 inside a band, where a count
       error of 2 carries the code across the target and back (design notes,
       coarse gain on the measured code map). The fine search compares two
       codes over eight windows where their sums are close.
     - ``logic`` bench, which prints ``windows_to_fine_n8`` to
       ``windows_to_fine_n12`` (15 windows at every N at commit c6eb5de) and
       checks that every power-up leaves the coarse step within 20 windows;
       ``test_testbench`` in ``tests/rtl/test_rtl.py``.
   * - S1
     - The settling run's fb came from kit inverters, so its 3.1 to 6.5 ps
       hid the core's resting offset.
     - medium
     - Static phase from a zero-charge sweep of the whole core with the
       controller's input on fb.
     - ``loop`` bench, ``static_phase_error``.
