Ruban datasheet (draft)
=======================

Ruban is a clock PLL for the DDR interface of an SG13G2 memory controller. It
multiplies a 50 MHz reference by N = 8 to 12 to 400 to 600 MHz and gives eight
phases 45 degrees apart. A counting comparator sets the ring's band and fine
code in a few reference cycles, and a charge-pump loop then locks the phase on
the ring's control input.

Every figure below is from the schematic with estimated wire loads, or from
the behavioural model, as its row says. Nothing is drawn yet, so no figure
comes from an extracted layout and no area is given.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply vdd
     - 1.14
     - 1.2
     - 1.26
     - V
   * - Junction temperature
     - -40
     - 27
     - 125
     - C
   * - Reference frequency
     -
     - 50
     -
     - MHz
   * - Divide ratio N
     - 8
     -
     - 12
     -
   * - Output frequency
     - 400
     -
     - 600
     - MHz

The corners are typical (tt, 1.2 V, 27 C), slow (ss, 1.14 V, 125 C, worst
resistors and capacitors) and fast (ff, 1.26 V, -40 C, best resistors and
capacitors).

Analog core
-----------

``spice/pll_core.spice`` holds the analog blocks. Digital inputs and outputs
are full CMOS swing.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.2 V supply and ground
   * - ref
     - in
     - 50 MHz reference, CMOS
   * - pd
     - in
     - power-down of the bias and everything it feeds, high active
   * - hold
     - in
     - ties vctrl and vc1 to vmid, high active
   * - pfd_en
     - in
     - enables the detector
   * - div_rst
     - in
     - restarts the divider, which gives its first output edge exactly N
       cycles after release
   * - b0 to b6
     - in
     - band code, thermometer (band m sets b_i for i >= m)
   * - n0 to n4
     - in
     - fine code, binary, frequency rising with n
   * - nd0 to nd3
     - in
     - divide ratio N, binary
   * - ph0 to ph7
     - out
     - the eight phases, ph_i rising T/8 after ph_(i-1)
   * - s0 to s7, k0 to k5, j0 to j5
     - out
     - sampled phases and the two count captures, latched at each rising
       edge of ref
   * - fb
     - out
     - divided clock at the detector
   * - vctrl
     - out
     - control voltage, for observation only

Controller registers
--------------------

The controller (``rtl/ruban_ctrl.sv``) runs on the reference clock. Its
registers are 8 bits wide.

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Reset
     - Contents
   * - 0x0
     - control
     - 0x01
     - bit 0 enable, bit 1 manual code
   * - 0x1
     - divide
     - 8
     - N, 8 to 12; other values are refused, and a new N restarts acquisition
   * - 0x2
     - manual code
     - 128
     - code 32 m + n used in manual mode
   * - 0x3
     - bias wait
     - 100
     - reference cycles from power-up to the ring start
   * - 0x4
     - ring wait
     - 20
     - reference cycles from the ring start to acquisition
   * - 0x5
     - status
     - 0
     - bit 0 lock, bit 1 lol (write 1 to clear), bit 2 cal_fail, bit 3
       reference lost (write 1 to clear), bits 4 to 6 state
   * - 0x6
     - code
     - 128
     - present code 32 m + n
   * - 0x7
     - error
     - 0
     - last Q in phase steps, saturated to a signed byte

Acquisition steps the code from the Q of one window until that Q is within
one phase step, then sums Q over four windows for each fine code. It hands
over when the sum is within one phase step, or when the sum has turned sign
between two adjacent codes, on the code with the smaller sum; at code 0 or
255 the sum itself decides.

Every entry to acquisition holds vctrl and vc1 at vmid for 64 reference
cycles before the first window is used, counted at power-up from the end of
the bias wait. The reset values of the two waits and this hold cover the bias
start (1 us), the ring start (200 ns) and the hold's settling for any reference
up to 100 MHz. After hand-over the controller restarts acquisition if lock is
not set within 256 reference cycles, and the third such restart in a row ends
in cal_fail. From lock onward it adds every Q to a running total and sets lol
when the total passes 8 phase steps either way.

A watchdog clocked by fb flags a reference that has given no edge for 16 fb
cycles. While the reference is missing, hold is high, pfd_en and lock are low
and cal_fail is high. When the reference returns, status bit 3 is set and
acquisition restarts from the present code. The state field reads 0 (off),
1 (bias wait), 2 (ring wait), 3 (acquisition), 4 (tracking), 5 (cal_fail),
6 (hold settling) or 7 (divider release).

Performance
-----------

The rows of the specification with their figures are tabled in the README.
Figures there name their run and whether they come from the model or the
schematic.

Ring tuning
-----------

The ``ring`` bench holds ring, ring control, bias and the sixteen buffers
with the core's own loads, and steps band ends, fine codes and vctrl in two
transients run side by side. Frequencies are at vctrl = 0.6 V. The gain is
taken in band 4 at fine code 16 over vctrl = 0.35 to 0.85 V, the supply
sensitivity there from the supply stepped 25 mV either way, and the step
from fine code 15 to 16 in units of the band's mean step. All figures are from
the whole run of ``.ci/run`` at commit 870acd7 (``signoff run``, schematic),
the crossings from its ``at`` rows.

.. list-table::
   :header-rows: 1

   * - Condition
     - Band 0, n = 0 (MHz)
     - Band 7, n = 31 (MHz)
     - Least overlap (%)
     - Band step (%)
     - Least fine range (%)
     - Gain (MHz/V)
     - Gain (f/V)
     - Crossing slope at 600 MHz (mV/ps)
     - Supply sensitivity (f/V)
     - Step 15 to 16 (LSB)
   * - typical
     - 266.3
     - 982
     - 116.9
     - 14.7 to 17.3
     - 33.7
     - 172
     - 0.29
     - 1.14
     - 0.93
     - -0.08
   * - slow
     - 197.2
     - 727.2
     - 68.9
     - 14.9 to 17.7
     - 26.4
     - 105
     - 0.24
     - 1.33
     - 1.30
     - -0.28
   * - fast
     - 390.0
     - 1361
     - 196.3
     - 13.6 to 14.7
     - 40.2
     - 246
     - 0.30
     - 1.41
     - 0.61
     - -0.03
   * - ss, 1.14 V, -40 C
     - 181.5
     - 544.7
     - -59.5
     - 13.2 to 18.6
     - 4.8
     - 35
     - 0.09
     - 1.92 (at 544.7 MHz)
     - 3.96
     - -0.44
   * - ff, 1.26 V, 125 C
     - 382.6
     - 1263
     - 168.6
     - 12.8 to 14.4
     - 35.8
     - 178
     - 0.23
     - 0.97
     - 0.44
     - -0.16

At ss, 1.14 V and -40 C the stage needs more than the supply at its top
currents, so the fine range collapses and the ring misses 600 MHz and the
band overlap (rows range_high_cold and band_overlap_cold, open in
``signoff/pending``). The ring's bias core is rsil alone, and a held code
moves +2.7 % and +3.5 % from 27 C to either end of -40 to 125 C at typical,
+5.4 % and -4.0 % at fast and about 23 % end to end at slow
(``make ring-temperature``, schematic), against 1.5 % either way. The ring
draws 2.91 mW and its control 0.22 mW at typical in band 4 at fine code 16.
The supply sensitivity is far above the 0.15 f_out per volt of the plan.

Closed loop on transistors
--------------------------

The loop bench uses the two-run split. Its figures are from the whole run of
``.ci/run`` at commit f0cb03d (``signoff run``, schematic); the settling
figures are the same as in the earlier whole runs at 870acd7 and ec7b62a.
Settling at N = 8
from a 0.5 ns phase step, with ring and divider behavioural and fitted at the
corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - Locked cycles (of 200)
     - Static phase (ps)
     - Model tail (ps)
     - Model error (%)
     - Power at 600 MHz (mW)
   * - typical
     - 195
     - -4.3
     - -2.4
     - 1.6
     - 6.4
   * - slow
     - 195
     - -5.3
     - -2.9
     - 5.0
     - 4.75
   * - fast
     - 194
     - -1.8
     - -1.2
     - 2.4
     - 9.14

Ten cycles on transistors at N = 12 start from a ring settled by warm-up runs
with the detector off, each continuing from the last one's node voltages,
until its drift over the ten cycles is within 3e-4. A probe then places the
reference about 75 ps ahead of the first feedback edge. The error is the
detector's phase error at the first and the tenth reference edge, and the end
error the largest over the last five.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Warm-up runs
     - Start offset (ppm)
     - Largest count error (LSB)
     - Error, first to tenth (ps)
     - End error (ps)
     - vctrl change (mV)
     - Correction sign
   * - typical
     - 150
     - 3
     - -1.4
     - 0
     - 71.9 to -13.3
     - 13.3
     - 0.41
     - +1
   * - slow
     - 216
     - 2
     - -108.2
     - 0
     - 76.4 to -2.5
     - 17.6
     - 0.96
     - +1
   * - fast
     - 77
     - 3
     - 0.05
     - 1
     - 74.7 to -12.8
     - 12.8
     - 0.34
     - +1

The lock chain's first trim takes the tuning's relative gain (0.294, 0.239
and 0.297 per volt at typical, slow and fast), so its path differs from the
earlier runs', which took the settling code's fit. The bench's CPU was 2004 s
at typical, 1658 s at slow and 2136 s at fast.

Direct run
~~~~~~~~~~

The direct run has every block on transistors: 100 reference cycles at N = 8
from a phase step with the reference about 0.5 ns ahead of feedback, at
typical (schematic), on a ring settled by the same warm-up runs as the ten
cycles in lock. It was run with ngspice's default truncation control (``make
loop-direct-default``) at commit 1695a71, at code 74 (band 2, fine code 10).
The model's run on the same fit and step is the behavioural settling run of
the loop bench. The whole command, with the ring bench, the fit, the warm-ups,
the main run and the model's run, took 4746 CPU seconds.

.. list-table::
   :header-rows: 1

   * - Figure
     - Transistors
     - Model
   * - First error (ps)
     - 476.1
     - 458.2
   * - Cycles within 100 ps (of 101)
     - 95
     - 95
   * - Largest undershoot (ps)
     - -54.6
     - -44.3
   * - Static phase, last 64 cycles (ps)
     - -24.3
     - -12.2
   * - Largest count error, last 64 cycles (LSB)
     - 0
     - not in the model
   * - Power (mW)
     - 5.52
     - not in the model

The model differs from the transistors by at most 23.9 ps, 5.0 % of the step,
at the second cycle. Both cross zero near the ninth cycle. Over the last 15
cycles the transistor loop lies between -19.3 and -16.6 ps and still moves
toward zero, the model between -6.1 and -5.4 ps. The static phase is the mean
over the last 64 cycles, so it includes the transistor loop's slow approach,
and under default truncation it is less exact than in the settling run, whose
first runs at default truncation ended tens of ps off (design notes, False
static phase).

``make loop-direct`` runs the same deck with the settling run's truncation
control (``trtol=1 reltol=1e-4``). On the first ring, before the ring's bias
and control were repaired for temperature, a copy of its deck cut at 126 ns
put the whole run near 7.7 CPU hours, past its six-hour time-out, and it has
no result. It has not been run on the present ring. The first ring's run at
default truncation gave 94 of 101 cycles within 100 ps, -6.0 ps of static
phase and 11.6 % from the model.

Other benches
-------------

The counting comparator (``comparator`` bench, ring, buffers, divider and
sampler on transistors, Q from the controller's fcomp under Icarus against the
phase edges counted in the waveform over 20 windows at N = 8) gave a largest
count error of 1 LSB at typical, slow and fast in the whole run at commit
f0cb03d (635, 595 and 917 CPU seconds).

The model bench fits every block at the corner and runs cold starts for N = 8
to 12 on the behavioural loop with the controller's RTL. In ``signoff sim -j 1
signoff/ruban.toml``, run whole by ``.ci/run`` at commit d9dadc8 (schematic
fits), it gave:

.. list-table:: Model bench, worst of N = 8 to 12
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - Residual after acquisition (LSB)
     - 0.39
     - 0.32
     - 0.62
   * - Cold start to lock (us)
     - 4.82
     - 4.62
     - 4.86
   * - Phase margin (degrees)
     - 67.9
     - 68.0
     - 66.4
   * - Drift margin (mV)
     - 280.3
     - -297.7
     - 157.8
   * - Random jitter, estimate (ps)
     - 29.1
     - 28.2
     - 26.4

The drift margin at slow is missed because the ring at a held code still moves
about 23 % end to end over temperature there. The slow figures moved from
0.54 LSB, 4.60 us and -573.7 mV at commit 894811e when the model bench's ring
probe window and detector fit were mended for ss, 1.14 V and -40 C (design
notes, runs at the crossings); the typical and fast figures are unchanged. The random jitter is an
estimate from .noise and impulse sensitivity, shaped by the fitted loop at
N = 12; at typical the ring gives 22.5 ps with its flicker noise counted as an
upper bound and the tail current from ring control and bias 18.4 ps.

The phases bench gave 69.5 ps of spacing error at slow (mean 34.6 ps plus
three times 11.7 ps over 30 mismatch samples, same run), against 10 ps. The
ring crosses at 1.2 to 1.3 mV/ps there.

The logic bench closes the controller around a behavioural ring, divider,
sampler and analog loop in Icarus and runs 30 cases with no failure and no
unknown output bit after reset (``python3 -m ruban.logic`` at commit 0aa54e6).

Not yet measured
----------------

The controller's flow, the reference spur and the supply jitter are not built
yet, nor the drawn ring. ``signoff/pending`` lists each open item with its
reason.
