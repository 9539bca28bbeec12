# Ruban

Ruban is the clock PLL of the DDR interface of an SG13G2 memory controller. From a 50 MHz reference and an integer divide of N = 8 to 12 it makes 400 to 600 MHz, with eight phases 45 degrees apart for clock and strobe placement. It runs from 1.2 V ±5 % over −40 to 125 °C on IHP SG13G2.

Lock takes two steps. A digital acquisition first sets the ring's band m and fine current code n from a multi-phase counting comparator, which measures the ring against the reference to 1/(8N) of the output in every reference cycle. The analog charge-pump loop then phase-locks on the ring's proportional control input. The counting comparator and the m + n/k code follow "Digital frequency-locked loop with wide lock-in range and low frequency error based on multi-phase clock" (Yahara et al., ICIC International, 2022), sections 3.1 to 3.3.

```
 ref ─┬──────────────► pfd ─ up/dn ─► cp ──┬── vctrl ─────────────────────┐
      │                ▲                   lpf (rppd, cap_cmim), vc1      ▼
      │                │ fb                hold: vctrl, vc1 = vmid  ring_ctrl ◄─ n[4:0]
      │             divider ◄── clock buffers on ring nodes 0 and 4      │ tail
      │             (TSPC /N, count c)     (dummies on the other six)    ▼
      │                │                    ┌─ ring (4 stages, 7 thermometer caps a node) ◄─ b[6:0]
      │                ▼                    │ 8 nodes
      │             sampler ◄── ph[7:0] ── phase_buf x8, equal loads ──► ph[7:0] out
      └───────────►  (8 phase flops, two count captures) ──► ruban_ctrl (SystemVerilog, ref domain)
                                                      sequencer, fcomp (Q), acq (m + n/32), lockdet, regs
 bias (beta multiplier, rppd) ──► nb/pb to every block, vmid 0.6 V
```

## Results

Figures of the analog core come from the schematic with estimated wire loads or from the behavioural model fitted to the schematic's blocks. The core is not drawn yet, so none of its figures comes from an extracted layout. The controller's timing and routing rows come from its routed layout (controller flow, below). Corners are typical (tt, 1.2 V, 27 °C), slow (ss, 1.14 V, 125 °C) and fast (ff, 1.26 V, −40 °C). Every figure below other than the controller's flow rows and the two stretch rows comes from the whole run of `.ci/run` on a clean clone of commit d9dadc8, whose `signoff run signoff/ruban.toml` runs the `ring` bench at every corner and at the two crossings, the `loop`, `model`, `comparator` and `pump` benches at every corner, the `phases` bench over 30 mismatch samples at slow, and the `logic` bench once. The whole run at commit 9e8cebc, which adds the `flow` and `supply` benches and the pump's spur, gave the same figures for every row that both runs judge (schematic unchanged): its spec check ended OPEN with 23 of 28 items passed and every failing item in `signoff/pending`, its faults check passed 3 of 3, and `make test` passed 355 tests. One bench at one corner is `signoff sim signoff/ruban.toml BENCH --corner CORNER`.

| Row | Limit | Figure (typical / slow / fast) | From | Run |
|---|---|---|---|---|
| range_low | ≤ 400 MHz | 266.3 / 197.2 / 390.0 MHz | schematic | `ring` bench |
| range_high | ≥ 600 MHz | 982 / 727.2 / 1361 MHz | schematic | `ring` bench |
| band_overlap | ≥ 30 % | 116.9 / 68.9 / 196.3 % | schematic | `ring` bench |
| range_high_cold | ≥ 600 MHz, slow at −40 °C | 544.7 MHz (missed) | schematic | `ring` bench, slow at −40 °C |
| range_low_hot | ≤ 400 MHz, fast at 125 °C | 382.6 MHz | schematic | `ring` bench, fast at 125 °C |
| band_overlap_cold | ≥ 30 %, slow at −40 °C | −59.5 % (missed) | schematic | `ring` bench, slow at −40 °C |
| band_overlap_hot | ≥ 30 %, fast at 125 °C | 168.6 % | schematic | `ring` bench, fast at 125 °C |
| count_error | ≤ 1 LSB | 1 / 1 / 1 LSB | schematic | `comparator` bench (635 / 595 / 917 CPU s) |
| residual_error | ≤ 1 LSB | 0.39 / 0.32 / 0.62 LSB, worst of N = 8 to 12 | model | `model` bench |
| lock_time | ≤ 10 µs | 4.82 / 4.62 / 4.86 µs, worst N | model | `model` bench |
| drift_margin | ≥ 50 mV | 280.3 / −297.7 (missed) / 157.8 mV | model | `model` bench |
| phase_margin | ≥ 55° | 67.9 / 68.0 / 66.4° | model | `model` bench |
| random_jitter | ≤ 15 ps | 29.1 / 28.2 / 26.4 ps (missed), an estimate from .noise and impulse sensitivity; at typical ring 22.5 ps (flicker as an upper bound), ring control and bias 18.4 ps | model | `model` bench |
| lock_typical | ≥ 64 cycles | 195 cycles at typical | schematic, split run | `loop` bench |
| lock | ≥ 64 cycles | 195 / 195 / 194 cycles | schematic, split run | `loop` bench |
| static_phase_error | ≤ 40 ps | 4.3 / 5.3 / 1.8 ps | schematic, split run | `loop` bench |
| model_agreement | ≤ 20 % | 1.6 / 5.0 / 2.4 % | schematic against model | `loop` bench |
| power | ≤ 14 mW at typical | 6.4 mW at typical for the analog core, 7.7 mW with the controller's 1.34 mW in lock | schematic; controller from its routed layout and gate-level activity | `loop` bench (ten cycles at 600 MHz); controller from the `flow` bench at commit 75f9998 |
| lock_count | ≤ 1 LSB | 0 / 0 / 1 LSB | schematic, ten cycles started in lock | `loop` bench |
| lock_sign | +1 | +1 / +1 / +1 | schematic, ten cycles started in lock | `loop` bench |
| lock_hold | ≤ 100 ps | 13.3 / 17.6 / 12.8 ps | schematic, ten cycles started in lock | `loop` bench |
| phase_spacing | ≤ 10 ps, 3σ, slow | 69.5 ps at slow (missed): mean 34.6 ps, σ 11.7 ps | schematic | `phases` bench, 30 samples |
| logic_bench | 0 failures | 0 failures | RTL around the behavioural loop | `logic` bench |
| logic_cases | ≥ 10 cases | 30 cases | RTL around the behavioural loop | `logic` bench |
| reset_unknowns | 0 bits | 0 bits | RTL in Icarus | `logic` bench |
| setup_slack | ≥ 0 ns | 0.819 ns, worst of the slow (0.819) and fast (1.333) Liberty corners | routed controller, extracted | `flow` bench at commit 2f6eb6c |
| hold_slack | ≥ 0 ns | 0.097 ns, worst of slow (0.238) and fast (0.097) | routed controller, extracted | `flow` bench at commit 2f6eb6c |
| route_violations | 0 | 0 (detailed route 0, antenna 0) | routed controller | `flow` bench at commit 2f6eb6c |
| reference_spur (stretch) | ≤ −35 dBc | −103.1 / −108.0 / −101.6 dBc | schematic | `pump` bench, `signoff sim -j 1` at commit 41c3810 (147 / 129 / 130 CPU s) |
| supply_jitter (stretch) | ≤ 40 ps p-p | 317.5 / 551.8 / 245.9 ps (missed) | schematic | `supply` bench, `signoff sim -j 1` at commit 41c3810 (545 / 528 / 564 CPU s) |

The two stretch rows come from `signoff sim -j 1 signoff/ruban.toml pump --corner CORNER` and `signoff sim -j 1 signoff/ruban.toml supply --corner CORNER` at each corner at commit 41c3810, not from the whole run. The spur is the 50 MHz part of vctrl's ripple with detector, pump and filter in lock, through the ring's gain measured at the locked code. The supply row is missed at every corner. The ring's frequency moves 0.89, 1.64 and 0.70 times as much as its supply in relative terms at typical, slow and fast, so 10 mV at 10 MHz moves its edges by 220 to 520 ps peak to peak, and at 10 MHz the loop no longer corrects them (design notes, reference spur and supply ripple).

The closed loop on transistors uses the specification's two-run split, because the whole transistor loop takes hours of one core. The settling run has the ring and divider behavioural, fitted to the ring's transistor bench at the corner, with bias, detector, pump, filter and ring control on transistors. Ten reference cycles on transistors alone, started about 75 ps from lock at N = 12 on a ring settled by warm-up runs with the detector off, show the count, the sign of the correction and the error at the end. The direct run, every block on transistors for 100 reference cycles at N = 8 from a 0.5 ns step at typical (schematic), ran with ngspice's default truncation (`make loop-direct-default`, 4746 CPU seconds in all) at commit 1695a71: 95 of 101 cycles within 100 ps, −24.3 ps of static phase over the last 64 cycles, count error 0, and at most 5.0 % of the step from the model on the same step (the datasheet draft has the figures). `make loop-direct`, the same run with the settling run's truncation control, needed about 7.7 CPU hours on the first ring, past its six-hour time-out, and has not been run on the present ring.

Open items, with their reasons, are listed in `signoff/pending`. The largest are the ring at ss, 1.14 V, −40 °C, where the stage's diode load is too weak at its top currents (range_high_cold, band_overlap_cold; three recorded attempts on the diode load met both rows there but stopped the ring at ff, 1.26 V, 125 °C, and four on a load whose swing a replica sets met them too, the last with every range row met in a whole run, but raised the random jitter estimate about fourfold) and still drifts about 23 % end to end over temperature at slow, the phase spacing, the random jitter (three recorded attempts on the ring control), and the drift margin at slow, where a code acquired at one end of the temperature range needs a control voltage far outside the pump's working range at the other (drift_margin).

## Getting started

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with XSPICE and its Icarus co-simulation library, xschem, OpenVAF, Icarus Verilog, Yosys with read_slang, OpenROAD with OpenSTA, KLayout, OpenROAD-flow-scripts in `$FLOW_HOME` (default `/opt/orfs/flow`), Python 3.11 with NumPy, and `signoff`, the project's sign-off command. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything still failing stands in `signoff/pending`.

On a fresh machine, two commands do everything. The first installs the Python packages, builds the netlists, the ring model and the controller, then runs the closed loop at the typical corner and prints its figures (about 30 minutes on three cores, from the loop bench's own timing at typical in the whole run above):

    make loop

The second does the same set-up and runs the project's tests:

    make test

CI runs `.ci/run`, which installs the Python packages, builds everything, prints `signoff/pending`, runs `signoff run` on each configuration in `signoff/` with twice as many jobs as cores and then `make test`. The benches lower their own priority by their length, so that the loop's chains of transistor runs and the comparator's run keep a core each while the shorter runs fill the rest. The whole run takes about 54 minutes on 8 cores (3225 s at commit 9e8cebc: spec check 2360 s, faults 812 s), over the specification's aim of 30 minutes (listed in `signoff/pending` as ci_aim).

## Datasheet plots and area

`make plots` runs the `ring` bench at typical, slow and fast and the `model` bench at typical (about 40 CPU minutes), then writes the datasheet's plots `doc/img/tuning.png`, `lock.png` and `phase_noise.png` with `python3 -m ruban.plots`; it installs matplotlib from `requirements-plots.txt` first. The committed plots come from runs at commit 9378172 on the schematic. `make area` estimates each analog block's area from its netlist until the block is drawn (about 0.060 mm² for the core at commit ccc35ec, more than half of it the loop filter's capacitors); the datasheet gives the rule and the table.

## Controller flow

`make flow` takes the controller `ruban_ctrl` from `rtl/` through the kit's stock OpenROAD-flow-scripts in `$FLOW_HOME` (platform ihp-sg13g2): synthesis with Yosys's built-in read_slang, floorplan, placement, clock tree, routing and the final report with its OpenRCX extraction. The flow is pointed at the design by `DESIGN_CONFIG=flow/config.mk` and `WORK_HOME=build/flow`; it is neither copied nor edited. OpenSTA then times the routed netlist with the extracted parasitics and `flow/ruban_ctrl.sdc` (5 % derate), at the kit's slow and then its fast Liberty corner, one at a time. Next the routed netlist is simulated in Icarus with the kit's cell models around the logic bench's behavioural ring, divider, sampler and loop, from reset to lock at N = 12 and a 50 MHz reference, and OpenSTA reports its power from the simulated activity at the typical, slow and fast Liberty corners (`flow/power.tcl`). The command is `python3 -m ruban.flow`, which is also the `flow` bench of `signoff/ruban.toml`; there it runs from scratch in its own folder. The flow runs on two threads.

| Figure | Typical Liberty | Slow Liberty | Fast Liberty |
|---|---|---|---|
| Setup slack | | 0.819 ns | 1.333 ns |
| Hold slack | | 0.238 ns | 0.097 ns |
| Power in lock, gate-level activity | 1.34 mW | 1.08 mW | 1.67 mW |
| Power from start-up to lock, gate-level activity | 1.40 mW | | |
| Power, OpenSTA's default activity in the flow's report | | 10.6 mW | 16.2 mW |
| Standard-cell area | 43651 µm² | | |
| Cells, fill excluded | 3306 | | |
| Detailed-route and antenna violations | 0 | | |

These figures come from `signoff sim -j 1 signoff/ruban.toml flow --corner typical` at commit 75f9998, which took 672 CPU seconds, 501 of them in detailed routing and about 11 in the gate-level simulations and power runs. The run at commit 2f6eb6c gave the same timing, area and default-activity power in 618 CPU seconds. The power in lock and over the start-up comes from the routed layout with its extraction and from a gate-level simulation of the routed netlist, with every pin of the netlist annotated from its VCD. The window in lock is 200 reference cycles long. With the analog core's 6.4 mW the whole IP draws 7.7 mW at typical, against 14 mW. The default-activity power rests on OpenSTA's default switching activity and is far above the controller's power in operation (design notes, controller flow).

The flow's `make lvs` is not run, because as installed it compares nothing: the platform's configuration leaves `KLAYOUT_LVS_FILE` unset, so the target writes "LVS not supported on this platform" and exits 0, and the deck that its comment names is not in the platform.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | leaf cells as xschem schematics, netlisted by `make netlists` |
| `spice/pll_core.spice` | the analog core above the cells |
| `rtl/` | the controller, synthesisable SystemVerilog |
| `flow/` | the controller's OpenROAD flow configuration, SDC and timing script |
| `model/` | the behavioural loop: Verilog-A ring, XSPICE blocks, co-simulation wrapper |
| `bench/` | ngspice benches, and the logic bench in SystemVerilog under `bench/logic/` |
| `ruban/` | Python benches, measurements and runner |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `doc/` | datasheet, design notes and design review |
| `tests/` | tests of the measurements, the model and the controller, their inputs under `tests/cases/` and the planted faults under `tests/faults/` |
