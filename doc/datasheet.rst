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
with their loads, and steps band ends, fine codes and vctrl in one transient.
Frequencies are at vctrl = 0.6 V. The gain is taken in band 4 at fine code 16
over vctrl = 0.35 to 0.85 V. Corner figures are from ``signoff run``, the
crossings at 1.14 V from ``python3 -m ruban.sim bench/ring_tune.sp`` with
``--vdd`` and ``--temp``, the crossing rows (ss, 1.14 V, -40 C and ff, 1.26 V,
125 C) from ``signoff sim signoff/ruban.toml ring`` with ``--at temp=-40`` at
slow and ``--at temp=125`` at fast (schematic).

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
   * - typical
     - 255.9
     - 900.2
     - 139.9
     - 13.9 to 16.3
     - 35.5
     - 199
     - 0.37
   * - slow
     - 218.0
     - 702.4
     - 53.3
     - 14.8 to 15.2
     - 20.8
     - 79
     - 0.17
   * - fast
     - 323.2
     - 1111.7
     - 223.9
     - 12.8 to 14.6
     - 44.4
     - 317
     - 0.47
   * - ss, 1.14 V, -40 C
     - 159.9
     - 538.9
     - 47.2
     - 14.9 to 17.3
     - 21.0
     - 121
     - 0.35
   * - ff, 1.14 V, 125 C
     - 375.8
     - 1094.0
     - 154.7
     - 11.5 to 13.1
     - 29.1
     - 145
     - 0.20
   * - ff, 1.26 V, 125 C
     - 400.6
     - 1220.2
     - 194.5
     - 11.7 to 13.0
     - 34.6
     - 184
     - 0.23

The least overlap is always between bands 6 and 7. At ss, 1.14 V and -40 C the
ring misses 600 MHz (row range_high_cold), and at ff, 1.26 V and 125 C its
lowest frequency stays above 400 MHz (row range_low_hot), because its current
rises steeply with temperature. Both rows are open in ``signoff/pending``. At typical in band 4 at fine code 16
(545 MHz) the ring draws 2.49 mW and its control 0.16 mW.

``bench/ring_sensitivity.sp`` at typical (band 4, fine code 27, 616 MHz) gives
a relative frequency sensitivity of 0.25 to the bias unit current and 0.49 to
the ring's tail current, and 17 fF on vctrl.

Closed loop on transistors
--------------------------

The loop bench (``signoff sim signoff/ruban.toml loop`` at each corner,
schematic) uses the two-run split. Settling at N = 8 from a 0.5 ns phase
step, with ring and divider behavioural and fitted at the corner:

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
     - -1.8
     - -2.7
     - 2.7
     - 5.6
   * - slow
     - 190
     - -4.7
     - -7.8
     - 3.9
     - 4.6
   * - fast
     - 196
     - -0.3
     - -0.9
     - 3.4
     - 8.2

Ten cycles on transistors at N = 12, started with the reference 100 ps ahead
of feedback (same runs, schematic), gave these figures. The error is the
detector's phase error at the first and the tenth reference edge.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Start offset (ppm)
     - Largest count error (LSB)
     - Error, first to tenth (ps)
     - vctrl change (mV)
     - Correction sign
   * - typical
     - 176
     - -6.8
     - 0
     - 75.7 to 106.8
     - 2.4
     - +1
   * - slow
     - 217
     - -46.0
     - 1
     - 76.1 to 324.6
     - 7.4
     - +1
   * - fast
     - 114
     - 40.8
     - 0
     - 75.8 to 25.7
     - 0.8
     - +1

At typical and slow the phase error grows over the ten cycles although vctrl
moves the right way. The start offset that the probes leave is not the whole
cause: at slow, 46 ppm over the ten cycles would move the error by about
92 ps, and it moved 249 ps, so the ring in the closed run is still settling
when the reference starts. The row lock_hold, which needs the error of the last five cycles
within 100 ps, is open in ``signoff/pending`` until a warm-up run settles the
ring first.

Direct run
~~~~~~~~~~

The direct run has every block on transistors: 100 reference cycles at
N = 8, code 79, from a phase step with the reference about 0.5 ns ahead of
feedback, at typical (schematic), after the ring bench, the fit and three
probes that set vctrl to 0.50038 V. The model's run on the same fit and step
is the behavioural settling run of the loop bench.

With the truncation control of the settling run (``make loop-direct``,
``trtol=1 reltol=1e-4``) the run does not end within its six-hour time-out:
a copy of its deck cut at 126 ns took 1704 CPU seconds, which puts the whole
run near 7.7 CPU hours (see the design notes). It has no result.

With ngspice's default truncation control (``make loop-direct-default``, the
same deck without the ``trtol`` and ``reltol`` options) the main run took
6877 CPU seconds (1.9 hours) and 170 MB, measured with ngspice run on its
own on the deck that the target writes. The target itself, run at the same
time, printed the same figures, with 8446 CPU seconds for the whole command
(ring bench, fit, three probes, the main run and the model's run):

.. list-table::
   :header-rows: 1

   * - Figure
     - Transistors
     - Model
   * - First error (ps)
     - 475.7
     - 458.2
   * - Cycles within 100 ps (of 101)
     - 94
     - 95
   * - Largest overshoot (ps)
     - -9.6
     - -42.5
   * - Static phase, last 64 cycles (ps)
     - -6.0
     - -11.0
   * - Largest count error, last 64 cycles (LSB)
     - 0
     - not in the model
   * - Power (mW)
     - 5.18
     - not in the model

The model differs from the transistors by at most 55 ps, 11.6 % of the step,
at the tenth cycle. The transistor loop settles without the model's
overshoot, passes zero near cycle 36, and lies between -8.4 and -9.6 ps over
its last 15 cycles; the model comes back from its overshoot to -5.7 ps. The
static phase is the mean over the last 64 cycles, so it includes the
transistor loop's slow approach. Under default truncation the static phase is
less exact than in the settling run, whose first runs at default truncation
ended tens of ps off (design notes, False static phase).

Not yet measured
----------------

The model bench (residual error over N, cold start at every corner, phase
margin, random jitter), the comparator bench, the phases bench and the
controller's flow are not built yet. ``signoff/pending`` lists
each with its reason.
