Design review
=============

The architecture was reviewed before design work by working concrete failing
cases through it. Each finding below changed the plan as stated, and no limit of
the specification was eased. A later reading of the plan added findings 12 to 15.
"Pending" names the part of the work that will build the covering test.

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
     - Built into ``spice/pll_core.spice``. Pending: the ``phases`` bench.
   * - 4
     - With a single count capture, a reference edge inside its setup window
       resolves to c or c + 1 whatever p says, so Q reads +8 then -8.
     - high
     - Two captures, retimed on ring nodes 0 and 4, reach the comparator
       logic, which takes the one half a cycle from the sampled edge and
       corrects it by p.
     - Built into the sampler and fcomp. Pending: the ``comparator`` bench.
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
     - Built into cp and lpf. Pending: the ``model`` bench cold start at
       slow and fast.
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
     - Pending: the ``comparator`` bench.
   * - 11
     - A 1.2 MHz crossover gives a 1.6 MHz closed-loop bandwidth, not about
       2 MHz.
     - low
     - Crossover 1.4 MHz with R = 29 kOhm, C1 = 25 pF and C2 = C1/40.
     - Built into lpf. Pending: the ``model`` bench prints bandwidth beside
       phase margin.
   * - 12
     - The jitter budget lists ring, resistor, pump, reference path and
       divider, but not the bias current that sets the ring's frequency. One
       10 uA bias device with gm = 100 uS carries 1.05e-7 of its current per
       root hertz, about 32 Hz/rtHz at 600 MHz, some 9 ps of integrated
       jitter, against 1.1 ps for the filter resistor.
     - high
     - The bias branches carry two units each, and nb and pb are filtered
       near 8 kHz with a self-timed bypass for start-up (645 ns at slow).
       The bias part of the estimate fell from 57 ps to 2.9 ps at typical
       (``bench/bias.sp``, .noise, assuming that frequency follows the
       square root of the unit current). ``bench/ring_sensitivity.sp`` gives
       0.25 for that sensitivity at 616 MHz at typical, because the
       proportional path does not scale with nb, so the estimate holds with
       a factor of two to spare. The ring_ctrl mirror, which averages two
       units, is not yet counted.
     - Pending: ``model.rj_ps`` with bias and ring_ctrl noise through the
       ring's simulated current sensitivity.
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
     - Pending: ``drift_tracking``, a ``ring`` bench run that holds the
       acquired code at each process corner over temperature and supply.
