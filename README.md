# Ruban

Ruban is the clock PLL of the DDR interface of an SG13G2 memory controller. From a 50 MHz reference and an integer divide of N = 8 to 12 it makes 400 to 600 MHz, with eight phases 45 degrees apart for clock and strobe placement. It runs from 1.2 V ±5 % over −40 to 125 °C on IHP SG13G2.

Lock takes two steps. A digital acquisition first sets the ring's band m and fine current code n from a multi-phase counting comparator, which measures the ring against the reference to 1/(8N) of the output in every reference cycle. The analog charge-pump loop then phase-locks on the ring's proportional control input. The counting comparator and the m + n/k code follow "Digital frequency-locked loop with wide lock-in range and low frequency error based on multi-phase clock" (Yahara et al., ICIC International, 2022), sections 3.1 to 3.3.

```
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
```

## Results

Figures of the analog core come from the schematic with estimated wire loads or from the behavioural model fitted to the schematic's blocks. The core is not drawn yet, so none of its figures comes from an extracted layout. The controller's timing and routing rows come from its routed layout (controller flow, below). Corners are typical (tt, 1.2 V, 27 °C), slow (ss, 1.14 V, 125 °C) and fast (ff, 1.26 V, −40 °C). The figures below come from the whole run of `.ci/run` on a clean clone of commit b52942b, whose `signoff run signoff/ruban.toml` ran the `ring` bench at every corner and at the two crossings, the `loop`, `model`, `comparator`, `pump` and `supply` benches at every corner, the `phases` bench over 30 mismatch samples at slow, and the `logic` and `flow` benches once. Its spec check met 31 of the 32 rows in 5641 s, and missed `phase_spacing`, which is in `signoff/pending`. The ring rows come instead from the whole run at commit 7235057, whose ring tuning takes longer steps, `count_error` from `signoff sim` of the comparator bench at commit 7919dd9, which runs its windows in three parts, and `supply_jitter` at slow from `signoff sim` of the supply bench at that commit, at 100 steps a cycle. One bench at one corner is `signoff sim signoff/ruban.toml BENCH --corner CORNER`.

| Row | Limit | Figure (typical / slow / fast) | From | Run |
|---|---|---|---|---|
| range_low | ≤ 400 MHz | 230.1 / 183.3 / 296.4 MHz | schematic | `ring` bench |
| range_high | ≥ 600 MHz | 834.9 / 712.6 / 985.5 MHz | schematic | `ring` bench |
| band_overlap | ≥ 30 % | 70.51 / 52.12 / 84.07 % | schematic | `ring` bench |
| range_high_cold | ≥ 600 MHz, slow at −40 °C | 712.1 MHz | schematic | `ring` bench, slow at −40 °C |
| range_low_hot | ≤ 400 MHz, fast at 125 °C | 300.4 MHz | schematic | `ring` bench, fast at 125 °C |
| band_overlap_cold | ≥ 30 %, slow at −40 °C | 60.29 % | schematic | `ring` bench, slow at −40 °C |
| band_overlap_hot | ≥ 30 %, fast at 125 °C | 71.46 % | schematic | `ring` bench, fast at 125 °C |
| ring_start, ring_start_cold, ring_start_hot | 0 failures | 0 at every corner and both crossings | schematic | `ring` bench |
| supply_sensitivity | ≤ 0.15 per V | 0.047 / 0.050 / 0.051 per V (0.087 at slow −40 °C, 0.037 at fast 125 °C) | schematic | `ring` bench |
| count_error | ≤ 1 LSB | 1 / 1 / 1 LSB over 12 windows | schematic | `comparator` bench |
| residual_error | ≤ 1 LSB | 0.22 / 0.86 / 0.35 LSB, worst of N = 8 to 12 | model | `model` bench |
| lock_time | ≤ 10 µs | 4.92 / 5.14 / 5.10 µs, worst N | model | `model` bench |
| drift_margin | ≥ 50 mV | 293.7 / 217.7 / 285.2 mV | model | `model` bench |
| phase_margin | ≥ 55° | 65.9 / 65.5 / 65.8° | model | `model` bench |
| random_jitter | ≤ 15 ps | 4.32 / 5.32 / 3.93 ps, an estimate from .noise and impulse sensitivity; at typical the ring control 3.48 ps, the ring 1.58 ps | model | `model` bench |
| lock_typical | ≥ 64 cycles | 195 cycles at typical | schematic, split run | `loop` bench |
| lock | ≥ 64 cycles | 195 / 195 / 195 cycles | schematic, split run | `loop` bench |
| static_phase_error | ≤ 40 ps | 26.1 / 32.5 / 15.6 ps, fb leading, where the pump's charge in a reference cycle is zero, with the controller's input on fb | schematic, sweep on the whole transistor core at N = 12 | `loop` bench |
| model_agreement | ≤ 20 % | 2.4 / 5.9 / 2.7 % | schematic against model | `loop` bench |
| power | ≤ 14 mW at typical | 7.95 mW at typical for the analog core, 9.27 mW with the controller's 1.32 mW in lock | schematic; controller from its routed layout and gate-level activity | `loop` bench (ten cycles at 600 MHz); controller from the `flow` bench |
| lock_count | ≤ 1 LSB | 1 / 0 / 1 LSB | schematic, ten cycles started in lock | `loop` bench |
| lock_sign | +1 | +1 / +1 / +1, from the charge that the filter's capacitors gained over the ten cycles | schematic, ten cycles started in lock | `loop` bench |
| lock_hold | ≤ 100 ps | 31.0 / 41.9 / 21.8 ps | schematic, ten cycles started in lock | `loop` bench |
| phase_spacing | ≤ 10 ps, 3σ, slow | 20.35 ps at slow (missed): mean 9.59 ps, σ 3.59 ps | schematic | `phases` bench, 30 samples |
| logic_bench | 0 failures | 0 failures, 15 windows to the fine search at every N | RTL around the behavioural loop | `logic` bench |
| logic_cases | ≥ 10 cases | 36 cases | RTL around the behavioural loop | `logic` bench |
| reset_unknowns | 0 bits | 0 bits | RTL in Icarus | `logic` bench |
| setup_slack | ≥ 0 ns | 0.829 ns, worst of the slow (0.829) and fast (1.336) Liberty corners | routed controller, extracted | `flow` bench |
| hold_slack | ≥ 0 ns | 0.097 ns, worst of slow (0.182) and fast (0.097) | routed controller, extracted | `flow` bench |
| route_violations | 0 | 0 (detailed route 0, antenna 0) | routed controller | `flow` bench |
| reference_spur (stretch) | ≤ −35 dBc | −103.8 / −103.6 / −100.1 dBc | schematic | `pump` bench |
| supply_jitter (stretch) | ≤ 40 ps p-p | 45.01 / 48.29 / 42.86 ps (missed; typical and fast at 200 steps a cycle) | schematic | `supply` bench |

The supply row is a stretch row and is missed by 3 to 8 ps. In the supply bench the ring's frequency moves 0.10 to 0.11 times as much as its supply in relative terms at 600 MHz, and 10 mV of ripple at 10 MHz moves its edges 34 ps peak to peak open loop; at 10 MHz the loop's error transfer is 1.12 to 1.13, so it adds a little instead of removing any. The first ring gave 246 to 552 ps there.

The closed loop on transistors uses the specification's two-run split, because the whole transistor loop takes hours of one core. The settling run has the ring and divider behavioural, fitted to the ring's transistor bench at the corner, with bias, detector, pump, filter and ring control on transistors. Ten reference cycles on transistors alone, started about 75 ps from lock at N = 12 on a ring settled by warm-up runs with the detector off, show the count, the sign of the correction and the error at the end. A third run from the same settled ring, with the controller's input on fb, shortens the reference's period by 12 ps, so that the offset at the detector walks through the point where the pump's charge in a cycle is zero; that offset is the static phase error. The settling run's own static phase, 6.5 / 4.4 / 3.1 ps, is not the core's, since its fb comes from kit inverters and the core's from the divider's slower output stage. The whole transistor loop at typical, run once with ngspice's default truncation control (`make loop-direct-default`, 6862 CPU seconds, schematic, on the circuits of commit dd84e04), had 95 of 101 cycles within 100 ps after a 476 ps step, a count error of 0 and a mean error of −33 ps over its last 64 cycles, still rising, and differed from the model by at most 7.3 % of the step; `make loop-direct`, with the settling run's truncation control, has no result on this ring (datasheet, direct run).

Open items, with their reasons, are listed in `signoff/pending`. The largest are the phase spacing (20.35 ps against 10 ps, set by the phase buffers' delay spread, three recorded buffer attempts) and the ring's layout.

## Getting started

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with XSPICE and its Icarus co-simulation library, xschem, OpenVAF, Icarus Verilog, Yosys with read_slang, OpenROAD with OpenSTA, KLayout, OpenROAD-flow-scripts in `$FLOW_HOME` (default `/opt/orfs/flow`), Python 3.11 with NumPy, and `signoff`, the project's sign-off command. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything still failing stands in `signoff/pending`.

On a fresh machine, two commands do everything. The first installs the Python packages, builds the netlists, the ring model and the controller, then runs the closed loop at the typical corner and prints its figures (69 minutes of wall time and 4484 CPU seconds on up to four cores for the loop bench at typical in the whole run at commit b52942b, beside the other benches; its chain took four warm-ups):

    make loop

The second does the same set-up and runs the project's tests:

    make test

CI runs `.ci/run`, which installs the Python packages, builds everything, prints `signoff/pending`, runs `signoff run` on each configuration in `signoff/` with one job more than cores, so that each of the three planted faults gets three jobs and runs its corners side by side, and then `make test`. Every ngspice run of the benches runs at nice 5 but for the loop bench's, which keep normal priority, so that its lock chain and its settling runs, the longest lines of runs that wait on each other, keep a core each. A run of ngspice whose deck, inputs, model files and simulator equal those of one already made is taken from the kept runs (`ruban/runcache.py`) in place of simulating it again; they lie under `$XDG_CACHE_HOME/ruban/runs` (by default `~/.cache/ruban/runs`), outside the project, so the fault copies share them, and `RUBAN_RUN_CACHE=off` switches them off. Each bench's time-out in `signoff/ruban.toml` is at least three times its wall time in a whole run. The whole run at commit b52942b took 6669 s on 8 cores of a 2.6 GHz Xeon, its spec check 5641 s, its faults 967 s and `make test` 55 s, over the specification's aim of 30 minutes for the whole run (listed in `signoff/pending` as ci_aim); CI's own run of the same benches went past its 7200 s. The whole run of commit 7235057, with the changes since, was not finished when this was written (design notes, whole run past CI's two hours at commit e1df08d).

## Datasheet plots and area

`make plots` runs the `ring` bench at typical, slow and fast and the `model` bench at typical (about 40 CPU minutes), then writes the datasheet's plots `doc/img/tuning.png`, `lock.png` and `phase_noise.png` with `python3 -m ruban.plots`; it installs matplotlib from `requirements-plots.txt` first. The committed plots come from the `ring` and `model` runs of the whole run of `.ci/run` at commit dd84e04 on the schematic, written by `python3 -m ruban.plots` from that run's folder. `make area` estimates each analog block's area from its netlist until the block is drawn (about 0.060 mm² for the core at commit ccc35ec, more than half of it the loop filter's capacitors); the datasheet gives the rule and the table.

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
