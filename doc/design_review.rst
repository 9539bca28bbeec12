Design review
=============

The architecture was reviewed before design work by working concrete failing
cases through it. Each finding below changed the plan as stated, and no limit of
the specification was eased. A later reading of the plan added findings 12 to 15.
The review of the first transistor loop added findings L1 to L10 (from the
loop) and A1 to A5 (from the revised plan). "Pending" names the part of the
work that will build the covering test, and "open" a finding whose fix is not
yet met.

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
