Ruban datasheet (draft)
=======================

Ruban is a clock PLL for the DDR interface of an SG13G2 memory controller. It
multiplies a 50 MHz reference by N = 8 to 12 to 400 to 600 MHz and gives eight
phases 45 degrees apart. A counting comparator sets the ring's band and fine
code in a few reference cycles, and a charge-pump loop then locks the phase on
the ring's control input.

Every figure of the analog core below is from the schematic with estimated
wire loads, or from the behavioural model, as its row says. The core is not
drawn yet, so none of its figures comes from an extracted layout, and its
areas are estimates. The controller's area, power and timing come from its
routed layout in the kit's OpenROAD flow. Commits named below that are not in
the project's history are listed in the design notes, section "Commits not
kept".

Block diagram
-------------

::

    ref ─┬──────────────► pfd ─ up/dn ─► cp ──┬── vctrl ─────────────────────┐
         │                ▲                   lpf (rppd, cap_cmim), vc1      ▼
         │                │ fb                hold: vctrl, vc1 = vmid  ring_ctrl ◄─ n[4:0]
         │             divider ◄── clock buffers on ring nodes 0 and 4      │ vring
         │             (TSPC /N, count c)     (dummies on the other six)    ▼
         │                │                    ┌─ ring (4 full-swing stages, 7 caps a node) ◄─ b[6:0]
         │                ▼                    │ 8 nodes
         │             sampler ◄── ph[7:0] ── phase_buf x8, equal loads ──► ph[7:0] out
         └───────────►  (8 phase flops, two count captures) ──► ruban_ctrl (SystemVerilog, ref domain)
                                                         sequencer, fcomp (Q), acq (m + n/32), lockdet, regs
    bias (beta multiplier, rsil and rppd) ──► nb/pb to every block, vmid 0.6 V

The analog core (``spice/pll_core.spice``) holds the bias, the detector, the
pump and filter, the ring with its control, the sixteen buffers, the divider
and the sampler. The controller ``ruban_ctrl`` is synthesised logic on the
reference clock.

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
     - 50 MHz reference, CMOS, with edges as a kit inv_4 gives through
       20 fF of wire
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
     - divided clock, also the detector's input: the static phase error
       holds with at most one gate (0.42/0.13 um n and p) and 5 fF on fb
       outside the core
   * - vctrl
     - out
     - control voltage, for observation only

Controller pins
---------------

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - clk_ref
     - in
     - reference clock, the controller's only clock
   * - rst_n
     - in
     - asynchronous reset, low active
   * - reg_addr[3:0], reg_wdata[7:0], reg_write
     - in
     - register port, written on the rising edge of clk_ref
   * - reg_rdata[7:0]
     - out
     - register read data
   * - s[7:0], k[5:0], j[5:0]
     - in
     - sampled phases and the two count captures from the sampler
   * - fb
     - in
     - divided clock, which clocks the reference watchdog
   * - b[6:0], n[4:0], ndiv[3:0]
     - out
     - band, fine code and divide ratio to the core
   * - hold, pfd_en, div_rst, pd
     - out
     - core controls
   * - lock, lol, cal_fail
     - out
     - status flags, also in register 0x5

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

Modes and sequences
-------------------

After reset and with enable set, the controller walks through the states
below on the reference clock. The state reads in bits 4 to 6 of register 0x5.

.. list-table::
   :header-rows: 1

   * - State
     - Code
     - Length
     - pd
     - hold
     - pfd_en
     - div_rst
     - Leaves for
   * - off
     - 0
     - one cycle
     - 1
     - 1
     - 0
     - 1
     - bias wait
   * - bias wait
     - 1
     - register 0x3 cycles
     - 0
     - 1
     - 0
     - 1
     - ring wait
   * - ring wait
     - 2
     - register 0x4 cycles
     - 0
     - 1
     - 0
     - 1
     - hold settling (manual mode: tracking)
   * - hold settling
     - 6
     - 64 cycles of hold, counted from the end of the bias wait
     - 0
     - 1
     - 0
     - 0
     - acquisition (manual mode: divider release)
   * - acquisition
     - 3
     - until a code is found
     - 0
     - 1
     - 0
     - 0
     - divider release, or cal_fail
   * - divider release
     - 7
     - one cycle
     - 0
     - 1
     - 0
     - 1
     - tracking
   * - tracking
     - 4
     - while locked
     - 0
     - 0
     - 1
     - 0
     - hold settling on lol, a lost reference or no lock in time
   * - cal_fail
     - 5
     - until enable is cleared or a new N is written
     - 0
     - 1
     - 0
     - 0
     - off, or hold settling on a new N

Acquisition steps the code from the Q of one window until that Q is within
one phase step, then sums Q over four windows for each fine code. It hands
over when the sum is within one phase step, or when the sum has turned sign
between two adjacent codes, on the code with the smaller sum. At code 0 or
255 the sum itself decides, and a reference out of the ring's reach ends in
cal_fail. The divider is held in reset for one cycle and starts on the
hand-over edge, so its first output edge comes exactly N ring cycles later.

Every entry to acquisition holds vctrl and vc1 at vmid for 64 reference
cycles before the first window is used. The reset values of the two waits and
this hold cover the bias start (1 us), the ring start (200 ns) and the hold's
settling for any reference up to 100 MHz. Release rst_n, or set enable, only
once vdd is within its operating range, because the bias's start-up bypass is
timed from the fall of pd.

In tracking, lock is set once 32 windows in a row keep the sampled phase
within one step of where it settled and the sum of the last four Q is within
one step. From lock onward every Q is added to a running total, and lol is
set when the total passes 8 phase steps either way. Acquisition restarts on
lol, on a lost reference, on a new N, and when lock is not set within 256
reference cycles of hand-over. The third such time-out in a row ends in
cal_fail.

A watchdog clocked by fb flags a reference that has given no edge for 16 fb
cycles. While the reference is missing, hold is high, pfd_en and lock are low
and cal_fail is high. When the reference returns, status bit 3 is set and
acquisition restarts from the present code.

In manual mode (register 0x0 bit 1) the code of register 0x2 is applied and
the loop tracks on it from the end of the ring wait, with no acquisition. Lock,
lol and cal_fail are left as they are. A lost reference passes through hold
settling and divider release back to tracking.

Specification rows
------------------

Every row of the specification with its limit and its figure at each corner.
The figures of the analog core and of the logic bench are from the whole run
of ``.ci/run`` on a clean clone of commit b52942b, whose
``signoff run signoff/ruban.toml`` ran each bench named in the last column at
every corner of its row, but for the ring's rows, from the whole run at
commit 7235057, whose tuning deck takes longer steps, and the comparator's
row and the supply jitter at slow, from ``signoff sim`` of those benches at
commit 7919dd9 (the comparator's windows in three parts, the supply's clean
and rippled runs at 100 steps a cycle; the typical and fast supply jitter
are from runs at 200). A row judged at one corner only, or at a crossing,
has its figure in that corner's column. Nothing is drawn yet, so no figure of
the analog core comes from an extracted layout. The random jitter is an
estimate from .noise and impulse sensitivity. The flow's rows are from the
same run, on the routed controller, with the worst of the kit's two Liberty
corners in the typical column.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Typical
     - Slow
     - Fast
     - From
     - Bench
   * - range_low
     - at most 400 MHz
     - 230.1
     - 183.3
     - 296.4
     - schematic
     - ring
   * - range_high
     - at least 600 MHz
     - 834.9
     - 712.6
     - 985.5
     - schematic
     - ring
   * - band_overlap
     - at least 30 %
     - 70.51
     - 52.12
     - 84.07
     - schematic
     - ring
   * - range_high_cold
     - at least 600 MHz at ss, 1.14 V, -40 C
     -
     - 712.1
     -
     - schematic
     - ring at -40 C
   * - range_low_hot
     - at most 400 MHz at ff, 1.26 V, 125 C
     -
     -
     - 300.4
     - schematic
     - ring at 125 C
   * - band_overlap_cold
     - at least 30 % at ss, 1.14 V, -40 C
     -
     - 60.29
     -
     - schematic
     - ring at -40 C
   * - band_overlap_hot
     - at least 30 % at ff, 1.26 V, 125 C
     -
     -
     - 71.46
     - schematic
     - ring at 125 C
   * - ring_start
     - 0 failures
     - 0
     - 0
     - 0
     - schematic
     - ring
   * - ring_start_cold
     - 0 failures at ss, 1.14 V, -40 C
     -
     - 0
     -
     - schematic
     - ring at -40 C
   * - ring_start_hot
     - 0 failures at ff, 1.26 V, 125 C
     -
     -
     - 0
     - schematic
     - ring at 125 C
   * - supply_sensitivity
     - at most 0.15 per V
     - 0.0471
     - 0.0502
     - 0.0513
     - schematic
     - ring
   * - count_error
     - at most 1 LSB
     - 1
     - 1
     - 1
     - schematic
     - comparator
   * - residual_error
     - at most 1 LSB
     - 0.225
     - 0.864
     - 0.348
     - model
     - model
   * - lock_time
     - at most 10 us
     - 4.92
     - 5.14
     - 5.1
     - model
     - model
   * - drift_margin
     - at least 50 mV
     - 293.7
     - 217.7
     - 285.2
     - model
     - model
   * - phase_margin
     - at least 55 degrees
     - 65.9
     - 65.47
     - 65.84
     - model
     - model
   * - random_jitter
     - at most 15 ps, estimate
     - 4.32
     - 5.32
     - 3.93
     - model
     - model
   * - lock_typical
     - at least 64 cycles
     - 195
     -
     -
     - schematic, split run
     - loop
   * - lock
     - at least 64 cycles
     - 195
     - 195
     - 195
     - schematic, split run
     - loop
   * - lock_count
     - at most 1 LSB
     - 1
     - 0
     - 1
     - schematic, ten cycles in lock
     - loop
   * - lock_sign
     - +1
     - +1
     - +1
     - +1
     - schematic, ten cycles in lock
     - loop
   * - lock_hold
     - at most 100 ps
     - 30.96
     - 41.9
     - 21.76
     - schematic, ten cycles in lock
     - loop
   * - static_phase_error
     - at most 40 ps
     - 26.12
     - 32.48
     - 15.62
     - schematic, zero-charge sweep on the whole core, fb leading
     - loop
   * - model_agreement
     - at most 20 %
     - 2.42
     - 5.9
     - 2.68
     - schematic against model
     - loop
   * - power
     - at most 14 mW
     - 7.95 (analog core; 9.27 with the controller)
     -
     -
     - schematic
     - loop
   * - phase_spacing
     - at most 10 ps, 3 sigma
     -
     - 20.35 (missed)
     -
     - schematic, 30 samples
     - phases
   * - logic_bench
     - 0 failures
     - 0
     -
     -
     - RTL
     - logic
   * - logic_cases
     - at least 10
     - 36
     -
     -
     - RTL
     - logic
   * - reset_unknowns
     - 0 bits
     - 0
     -
     -
     - RTL
     - logic
   * - setup_slack
     - at least 0 ns
     - 0.829
     -
     -
     - routed layout, OpenSTA
     - flow
   * - hold_slack
     - at least 0 ns
     - 0.0966
     -
     -
     - routed layout, OpenSTA
     - flow
   * - route_violations
     - 0
     - 0
     -
     -
     - routed layout, OpenSTA
     - flow
   * - reference_spur (stretch)
     - at most -35 dBc
     - -103.8
     - -103.6
     - -100.1
     - schematic
     - pump
   * - supply_jitter (stretch)
     - at most 40 ps peak to peak
     - 45.01 (missed)
     - 48.29 (missed)
     - 42.86 (missed)
     - schematic
     - supply

The crossings are ss, 1.14 V, -40 C in the slow column and ff, 1.26 V,
125 C in the fast column. Units are those of the limit. The two stretch rows
gate nothing; they are printed with their figures from the same whole run
(section Reference spur and supply ripple below).

Power and area
--------------

The analog core draws 7.95 mW at typical at 600 MHz and N = 12, from the
supply current of the loop bench's ten cycles in lock (schematic, whole run
at commit dd84e04), against 14 mW. Of this, the ring draws 1.68 mW and its
control 0.75 mW in band 4 at fine code 16 and vctrl = 0.6 V (``ring``
bench, same run). The sixteen buffers, the divider, the sampler and the bias
with detector and pump are not measured one by one, and together draw the
rest.

Nothing is drawn yet, so the analog areas below are estimates from the
schematic netlists (``make area`` at commit ccc35ec). Each counts a
transistor's gate area with its source and drain areas, a kit resistor or
MIM capacitor at its drawn width and length, and a kit standard cell at its
LEF size, and takes the devices to fill half of the block.

.. list-table::
   :header-rows: 1

   * - Block
     - Instances
     - Devices
     - Estimated area each (um2)
   * - bias
     - 1
     - 53
     - 12 296
   * - pfd
     - 1
     - 26
     - 398
   * - cp
     - 1
     - 36
     - 3 989
   * - lpf
     - 1
     - 6
     - 33 944
   * - ring
     - 1
     - 203
     - 7 103
   * - ring_ctrl
     - 1
     - 31
     - 626
   * - phase_buf
     - 8
     - 13
     - 62
   * - clock_buf
     - 8
     - 13
     - 69
   * - divider
     - 1
     - 202
     - 278
   * - sampler
     - 1
     - 430
     - 452

The analog core comes to about 0.060 mm2, of which the loop
filter's capacitors are more than half. The controller takes 43651 um2 of
standard cells at 43 % utilisation of its core, from the routed layout of the
flow (section Controller below).

The controller draws 1.34 mW in lock at N = 12 and a 50 MHz reference, at
the kit's typical Liberty corner (1.2 V, 25 C). The figure comes from the
routed layout with its extracted parasitics and from the switching activity
of a gate-level simulation of the routed netlist, in ``signoff sim -j 1
signoff/ruban.toml flow --corner typical`` at commit 75f9998 (section
Controller below). With the core's 6.4 mW the whole IP draws 7.7 mW at
typical, against 14 mW.

Plots
-----

The three plots are written by ``python3 -m ruban.plots`` from the ``ring``
bench at typical, slow and fast and the ``model`` bench at typical in the
whole run of ``.ci/run`` at commit dd84e04, on the schematic. ``make plots``
runs the same benches with ``signoff sim -j 1`` and writes them again.

.. figure:: img/tuning.png

   Ring frequency against code 32 m + n at vctrl = 0.6 V, band ends and the
   gain point of band 4, at each corner (ring bench). The band from 400 to
   600 MHz is shaded.

.. figure:: img/lock.png

   Cold start of the behavioural loop at N = 12 and typical (model bench,
   blocks fitted at the corner): the controller's code, vctrl and the
   detector's phase error at each reference edge. The dashed line is lock.

.. figure:: img/phase_noise.png

   Phase noise at 600 MHz by source at typical, an estimate from .noise and
   impulse sensitivity shaped by the fitted loop at N = 12 (model bench). The
   ring control sets the total from about 30 kHz to 10 MHz, and the bias
   below that.

Ring tuning
-----------

The ``ring`` bench holds ring, ring control, bias and the sixteen buffers
with the core's own loads, and steps band ends, fine codes and vctrl in two
transients, then runs four short transients that each release one ring from
a latched state (bands 0 and 7, each from both latched states), one run
after another. Frequencies are at vctrl = 0.6 V and are read only where the
node pair swings from rail to rail. The gain is taken in band 4 at fine code
16 over vctrl = 0.35 to 0.85 V, the supply sensitivity there from the supply
stepped 25 mV either way, and the step from fine code 15 to 16 in units of
the band's mean step. All figures are from the whole run of ``.ci/run`` at
commit 7235057 (``signoff run``, schematic), the crossings from its ``at``
rows; its tuning deck takes steps of at most 25 ps in bands 7 to 4 and 40 ps
in bands 4 to 0.

.. list-table::
   :header-rows: 1

   * - Condition
     - Band 0, n = 0 (MHz)
     - Band 7, n = 31 (MHz)
     - Least overlap (%)
     - Band step (%)
     - Least fine range (%)
     - Gain (f/V)
     - Crossing slope at 600 MHz (mV/ps)
     - Supply sensitivity (f/V)
     - Step 15 to 16 (LSB)
     - Start failures
   * - typical
     - 230.1
     - 834.9
     - 70.51
     - 14.96 to 16.78
     - 27.8
     - 0.345
     - 6.67
     - 0.047
     - 0.093
     - 0
   * - slow
     - 183.3
     - 712.6
     - 52.12
     - 16.53 to 18.48
     - 26.86
     - 0.270
     - 6.71
     - 0.050
     - 0.089
     - 0
   * - fast
     - 296.4
     - 985.5
     - 84.07
     - 13.02 to 15.58
     - 27.88
     - 0.388
     - 6.48
     - 0.051
     - 0.102
     - 0
   * - ss, 1.14 V, -40 C
     - 177.4
     - 712.1
     - 60.29
     - 16.81 to 18.58
     - 29.04
     - 0.435
     - 7.81
     - 0.087
     - 0.085
     - 0
   * - ff, 1.26 V, 125 C
     - 300.4
     - 968.5
     - 71.46
     - 12.55 to 15.44
     - 25.71
     - 0.248
     - 5.38
     - 0.037
     - 0.121
     - 0

The gain at fast is 1.44 times the gain at slow. The ring draws 1.68 mW and
its control 0.75 mW at typical in band 4 at fine code 16. A held code moves
at most 1.25 % from its 27 C frequency over -40 to 125 C at the codes nearest
400 and 600 MHz at every corner (held-code deck at commit 9f658d5, design
notes, full-swing current-fed ring). With the passives at bcs against slow
and at wcs against fast, at both temperatures, the least fine range is 25.7
to 28.43 %, the least overlap 57.34 to 78.17 % and the gain 0.243 to
0.410 f_out per volt, with no start failure; band 0 starts at 205.0 to
262.4 MHz and band 7 ends at 775.1 to 902.5 MHz, and the supply sensitivity
is 0.063 to 0.095 per volt (``python3 -m ruban.ring`` with ``--res`` and
``--cap`` on a clean clone of commit dd84e04, schematic; design notes, ring
and phases at every crossing).

Closed loop on transistors
--------------------------

The loop bench uses the two-run split, and takes the static phase from a
third run on the whole transistor core. Its figures are from the whole run of
``.ci/run`` on a clean clone of commit b52942b (schematic). The codes come
from the phases bench's search at the corner. Settling at N = 8 from a 0.5 ns
phase step, with ring and divider behavioural and fitted at the corner, and
the static phase of the core from the sweep described below the table:

.. list-table::
   :header-rows: 1

   * - Corner
     - Locked cycles (of 200)
     - Static phase of the settling run (ps)
     - Static phase of the core, sweep (ps)
     - Model tail (ps)
     - Model error (%)
     - Power at 600 MHz (mW)
   * - typical
     - 195
     - -6.5
     - -26.1
     - -1.4
     - 2.4
     - 7.95
   * - slow
     - 195
     - -4.4
     - -32.5
     - -1.8
     - 5.9
     - 6.34
   * - fast
     - 195
     - -3.1
     - -15.6
     - -1.2
     - 2.7
     - 10.21

The settling run's static phase is not the core's. Its behavioural divider
drives the detector through kit inverters, while in the core fb is the TSPC
divider's own output node, whose edge is about twice as slow as the
reference's. ``static_phase_error`` is therefore judged on a sweep of the
whole transistor core at N = 12, from the ring settled for the ten cycles
below, with the reference through a kit inv_2 and inv_4 and 20 fF of wire and
the controller's input (one gate, 0.42/0.13 um n and p, 5 fF of wire and 1 fF
on the gate's output) on fb. The reference's period is 12 ps shorter than
fb's, so the offset at the detector (fb less ref at half supply) walks up
through the point where the pump's charge in a reference cycle is zero: from
-101.9 to 16.4 ps over eight cycles at typical, -95.2 to 9.4 ps at slow and
-109.3 to 24.9 ps at fast. The charge of a cycle is C1 times the move of vc1
plus C2 times the move of vctrl, with C1 and C2 from the filter's fit, and the
static phase is the offset at zero charge, interpolated between the two
cycles on either side. The loop rests there with fb leading: by 26.1, 32.5
and 15.6 ps at typical, slow and fast, within the 40 ps of the row.

Ten cycles on transistors at N = 12 start from a ring settled by warm-up runs
with the detector off, each continuing from the last one's node voltages,
until its drift over the ten cycles is within 3e-4. A probe then places the
reference about 75 ps ahead of the first feedback edge. The error is the
detector's phase error at the first and the tenth reference edge, and the end
error the largest over the last five. The correction sign compares the sum of
the run's errors with the charge that the filter's capacitors gained over the
run, C1 times the move of vc1 plus C2 times the move of vctrl, from the run's
start and end states (design notes, correction sign from the filter's
charge); vctrl's own change between the first and the last reference edge is
shown beside it.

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
     - vc1 change (mV)
     - Filter charge (fC)
     - Correction sign
   * - typical
     - 185
     - 4
     - 64.8
     - 1
     - 76.0 to -31.0
     - 31.0
     - 0.089
     - 0.237
     - 5.90
     - +1
   * - slow
     - 231
     - 3
     - 122.0
     - 0
     - 77.0 to -41.9
     - 41.9
     - -0.108
     - 0.243
     - 6.40
     - +1
   * - fast
     - 145
     - 2
     - 91.2
     - 1
     - 68.7 to -21.8
     - 21.8
     - 0.096
     - 0.215
     - 4.85
     - +1

At every corner the charge that the filter's capacitors gained over the ten
cycles has the sign of the summed errors, so the correction sign is +1. At
slow vctrl itself ended 0.108 mV lower, from the proportional step of the last
pump pulse, while vc1 rose by 0.243 mV (design notes, correction sign from
the filter's charge). The ten cycles at slow start with the ring 122 ppm fast
while the open band plates still charge. The ten cycles and the warm-ups have
nothing on fb outside the core; only the sweep carries the controller's
input. The lock chain starts 0.013 of relative frequency above the search's
vctrl, at the search's relative gain (0.376, 0.277 and 0.428 per volt at
typical, slow and fast), since the lock deck's ring runs 1.2 to 1.4 % below
the search deck's at the same code and vctrl. The bench's CPU in the whole
run was 4484 s at typical, 3521 s at slow and 3807 s at fast, beside the
other benches.

Direct run
~~~~~~~~~~

The direct run has every block on transistors: 101 reference cycles at N = 8
from a phase step with the reference about 0.48 ns ahead of feedback, at
typical (schematic), on a ring settled by the same warm-up runs as the ten
cycles in lock. On the current-fed ring it was run with ngspice's default
truncation control (``make loop-direct-default``) on a clean clone of commit
528369c, whose circuits and loop bench are those of commit dd84e04, at code
108 (band 3, fine code 12), starting 40 ppm off target after three warm-ups.
The model's run on the same fit and step is the behavioural settling run of
the loop bench. The whole command, with the ring bench, the fit, the
warm-ups, the main run and the model's run, took 6862 CPU seconds and 8786 s
of wall time beside a whole run of ``.ci/run``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Transistors
     - Model
   * - First error (ps)
     - 475.8
     - 458.2
   * - Cycles within 100 ps (of 101)
     - 95
     - 95
   * - First cycle below zero
     - 8
     - 10
   * - Largest undershoot (ps)
     - -70.5
     - -42.9
   * - Static phase, last 64 cycles (ps)
     - -33.1
     - -10.8
   * - Error over the last 15 cycles (ps)
     - -26.6 to -23.3
     - -6.1 to -2.8
   * - Largest count error, last 64 cycles (LSB)
     - 0
     - not in the model
   * - Power (mW)
     - 7.26
     - not in the model

The model differs from the transistors by at most 34.7 ps, 7.3 % of the
step, at the tenth cycle, against the 20 % of ``model_agreement``. The
transistor loop turns faster and undershoots further than the model, and
ends about 20 ps below it, still rising. The mean over the last 64 cycles
includes that slow approach. The model rests nearer zero than the core,
which rests with fb ahead (section closed loop on transistors). This run's
deck had no load on fb outside the core.

``make loop-direct`` runs the same deck with the settling run's truncation
control (``trtol=1 reltol=1e-4``). It has no result on the current-fed ring:
it was started once on the same clone and stopped in its first warm-up, so
that the default-truncation run could finish beside the whole run. On the
first ring a copy of its deck cut at 126 ns put the whole run near 7.7 CPU
hours, past its six-hour time-out. The first ring's run at default
truncation (commit 1695a71, 4746 CPU seconds) gave 95 of 101 cycles within
100 ps, -24.3 ps of static phase and 5.0 % from the model.

Reference spur and supply ripple
--------------------------------

The ``pump`` bench runs bias, detector, pump and filter in lock, with
reference and feedback at 50 MHz through kit inverters and the ring control
as the load of vctrl. The feedback's offset is set where vctrl does not
drift, and the spur is 20 log10(beta/2) with beta = Kvco Vm / f_ref, Vm
being the 50 MHz amplitude of vctrl. Kvco is measured by the same bench at
the code and vctrl that put the ring at 600 MHz. The ``supply`` bench runs the
ring, its control, bias and buffers with their next stages at 600 MHz, with
10 mV of 10 MHz sine on their supply through 1.1 ohm of rsil and no
decoupling capacitor, since the core has none. The ring's edge modulation is
shaped by the loop's error transfer 1 - H at N = 12, from this bench's own
pump current, filter and ring gain, and the phase buffer's delay modulation
is added unshaped. The table below is of the first ring, with its diode
loads, from ``signoff sim -j 1 signoff/ruban.toml pump`` and ``signoff sim
-j 1 signoff/ruban.toml supply`` at each corner at commit 41c3810
(schematic); the current-fed ring's figures are in the specification rows
above.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - Reference spur (dBc)
     - -103.1
     - -108.0
     - -101.6
   * - Spurs at 2 and 3 times f_ref (dBc)
     - -112.4, -117.1
     - -119.2, -124.4
     - -109.4, -113.7
   * - vctrl ripple at 50 MHz (uV)
     - 3.31
     - 3.74
     - 4.21
   * - vctrl ripple peak to peak (uV)
     - 466
     - 826
     - 480
   * - Static phase offset at the detector (ps)
     - -3.75
     - -1.32
     - -0.90
   * - Locked code, vctrl (mV)
     - 167, 587.7
     - 211, 636.2
     - 75, 605.6
   * - Kvco at 600 MHz (MHz/V)
     - 211.2
     - 106.1
     - 196.4
   * - Supply jitter, 10 mV at 10 MHz (ps p-p)
     - 317.5
     - 551.8
     - 245.9
   * - Ring part, in the loop (ps p-p)
     - 313.1
     - 549.2
     - 243.0
   * - Ring part, open loop (ps p-p)
     - 280.4
     - 516.7
     - 220.4
   * - Phase buffer part (ps p-p)
     - 19.9
     - 31.0
     - 11.8
   * - Clock buffer part, through the loop (ps p-p)
     - 2.4
     - 2.0
     - 1.3
   * - Supply sensitivity (f/V)
     - 0.89
     - 1.64
     - 0.70
   * - abs(1 - H) at 10 MHz
     - 1.117
     - 1.063
     - 1.103
   * - Pump bench CPU (s)
     - 147
     - 129
     - 130
   * - Supply bench CPU (s)
     - 545
     - 528
     - 564

The spur meets the specification's -35 dBc at every corner on both rings.
On the first ring the supply jitter was 6 to 14 times the specification's
40 ps, because that ring's frequency followed its supply almost one for one
in relative terms and 10 MHz lies above the loop's bandwidth, where the
error transfer peaks a little above 1. The current-fed ring's frequency
moves about a tenth as much as its supply, and its supply jitter is within
about 9 ps of the 40 ps (specification rows above). Both are noiseless
schematic figures.

Other benches
-------------

The counting comparator (``comparator`` bench, ring, buffers, divider and
sampler on transistors, Q from the controller's fcomp under Icarus against the
phase edges counted in the waveform over 12 windows 0.875 phase step apart
at N = 8, run as three parts of four windows from the state at the end of
one search) gave a largest count error of 1 LSB at typical, slow and fast
(``signoff sim`` of the bench at commit 7919dd9, schematic). At slow it ran through once the bench
carried a wire load between the reference's two pad buffers, and the first
buffer is driven through about 1 kOhm of kit rppd as from a pad (design
notes, comparator at slow, mended, and reference source impedance in the
comparator bench).

The model bench fits every block at the corner and runs cold starts for N = 8
to 12 on the behavioural loop with the controller's RTL. In the whole run of
``.ci/run`` at commit dd84e04 (schematic fits) it gave:

.. list-table:: Model bench, worst of N = 8 to 12
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - Residual after acquisition (LSB)
     - 0.22
     - 0.86
     - 0.35
   * - Cold start to lock (us)
     - 4.92
     - 5.14
     - 5.10
   * - Phase margin (degrees)
     - 65.9
     - 65.5
     - 65.8
   * - Drift margin (mV)
     - 293.7
     - 217.7
     - 285.2
   * - Random jitter, estimate (ps)
     - 4.32
     - 5.32
     - 3.93

The random jitter is an estimate from .noise and impulse sensitivity, shaped
by the fitted loop at N = 12. At typical the ring control gives 3.48 ps,
the ring 1.58 ps (its flicker through threshold sensitivity 0.96 ps,
against a bound of 3.30 ps), the filter resistor 1.31 ps, the pump
1.10 ps, the bias 1.04 ps, the divider path 0.064 ps and the
reference path 0.007 ps. With the passives at bcs against slow and at wcs
against fast every model row is met (design notes, model bench at the
passive crossings, and model bench with the passives at wcs against fast).

The phases bench gave 20.35 ps of spacing error at slow (mean 9.59 ps plus
three times 3.59 ps over 30 mismatch samples, same run), against 10 ps. The
ring crosses at 6.7 mV/ps there, and the phase buffers' delay spread sets the
rest (design notes, phase buffer delay mismatch on the full-swing ring).
Without mismatch the spacing error is under 0.12 ps at ss, 1.14 V, -40 C,
at ff, 1.26 V, 125 C and at the four passive crossings; over ten mismatch
samples at each of these its mean is 6.46 to 10.35 ps, as at slow
(``python3 -m ruban.phases`` on a clean clone of commit dd84e04, schematic;
design notes, ring and phases at every crossing).

The logic bench closes the controller around a behavioural ring on the ring
bench's measured map, divider, sampler and analog loop in Icarus, and ran 36
cases with no failure and no unknown output bit after reset, with 15 windows
to the fine search at every N (same run).

Controller
----------

The controller is placed and routed by the kit's OpenROAD flow (``make
flow``, the ``flow`` bench). The figures below are from the flow's reports
and from OpenSTA on the routed netlist with the flow's extraction and a 5 %
derate, in ``signoff sim -j 1 signoff/ruban.toml flow --corner typical`` at
commit 2f6eb6c. The run at commit 75f9998 gave the same timing and area. The
Liberty corners are the kit's typical (1.2 V, 25 C), slow (1.08 V, 125 C)
and fast (1.32 V, -40 C) views.

.. list-table:: Controller, routed
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
   * - Setup slack (ns)
     - 0.819
     - 1.333
   * - Hold slack (ns)
     - 0.238
     - 0.097

.. list-table:: Controller area
   :header-rows: 1

   * - Figure
     - Value
   * - Standard-cell area (um2)
     - 43651
   * - Cells, fill excluded
     - 3306
   * - Utilisation of the core
     - 43 %
   * - Detailed-route and antenna violations
     - 0

The controller's power comes from a gate-level simulation of the routed
netlist (``6_final.v`` with the kit's cell models, in Icarus without delays),
closed around the logic bench's behavioural ring, divider, sampler and
analog loop. The run starts from reset at N = 12 and a 50 MHz reference and
passes through the bias and ring waits, hold settling and acquisition to
lock, which is set 230 reference cycles after reset is released. The
netlist's outputs equal those of the RTL in every cycle of the run. The
window in lock starts 50 reference cycles after lock is set and lasts 200
reference cycles (4 us), with lock held throughout. The start-up window runs
from reset release to lock. OpenSTA reads the VCD of the controller's nets
and cell pins with the flow's extraction, and the VCD annotates 11450 of the
11450 pins (100 %). The figures below are from ``signoff sim -j 1
signoff/ruban.toml flow --corner typical`` at commit 75f9998.

.. list-table:: Controller power (mW)
   :header-rows: 1

   * - Activity
     - Typical
     - Slow
     - Fast
   * - In lock, gate-level simulation
     - 1.34
     - 1.08
     - 1.67
   * - Start-up to lock, gate-level simulation
     - 1.40
     -
     -
   * - OpenSTA's default activity, flow's report
     -
     - 10.6
     - 16.2

In lock at typical the 224 flip-flops take 0.67 mW, the clock tree 0.59 mW,
the other logic 0.08 mW and leakage 0.6 uW. Most of it is drawn by the clock
at every reference cycle whether the state moves or not, since the design
has no clock gating. Glitches are not counted, because the simulation has
no delays. The flow's own figure rests on OpenSTA's default switching
activity propagated through the logic, a mean of about 5.5 toggles a
reference cycle on each cell output, and lies far above the controller's
power in operation (design notes, controller flow).

Not yet measured
----------------

The ring is not drawn yet. ``signoff/pending`` lists each open item with
its reason.
