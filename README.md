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

Figures come from the schematic with estimated wire loads or from the behavioural model; nothing is drawn yet, so no figure comes from an extracted layout. Each figure names its run. Corners are typical (tt, 1.2 V, 27 °C), slow (ss, 1.14 V, 125 °C) and fast (ff, 1.26 V, −40 °C). `signoff run` is `signoff run signoff/ruban.toml`, which runs the `ring`, `loop` and `model` benches at all three corners; `make model-coldstart` runs the model bench at typical outside signoff.

| Row | Limit | Figure (typical / slow / fast) | From | Run |
|---|---|---|---|---|
| range_low | ≤ 400 MHz | 255.9 / 218.0 / 323.2 MHz | schematic | `signoff sim signoff/ruban.toml ring` at each corner |
| range_high | ≥ 600 MHz | 900.2 / 702.4 / 1111.7 MHz | schematic | `signoff sim signoff/ruban.toml ring` at each corner |
| band_overlap | ≥ 30 % | 139.9 / 53.3 / 223.9 % | schematic | `signoff sim signoff/ruban.toml ring` at each corner |
| range_high_cold | ≥ 600 MHz, slow at −40 °C | 538.9 MHz (missed) | schematic | `signoff sim signoff/ruban.toml ring --corner slow --at temp=-40` |
| range_low_hot | ≤ 400 MHz, fast at 125 °C | 400.6 MHz (missed) | schematic | `signoff sim signoff/ruban.toml ring --corner fast --at temp=125` |
| band_overlap_cold | ≥ 30 %, slow at −40 °C | 47.2 % | schematic | `signoff sim signoff/ruban.toml ring --corner slow --at temp=-40` |
| band_overlap_hot | ≥ 30 %, fast at 125 °C | 194.5 % | schematic | `signoff sim signoff/ruban.toml ring --corner fast --at temp=125` |
| count_error | ≤ 1 LSB | not yet measured |  | comparator bench not built |
| residual_error | ≤ 1 LSB | 0.34 LSB at typical; not printed at slow and fast, where N = 9 (slow) and N = 11, 12 (fast) end in cal_fail | model | `signoff sim signoff/ruban.toml model` at each corner |
| lock_time | ≤ 10 µs | 3.36 / 10.2 (missed) / 10.2 (missed) µs | model | `signoff sim signoff/ruban.toml model` at each corner |
| drift_margin | ≥ 50 mV | not printed at any corner (some N not acquired at an end); worst among the N acquired at both ends −430 / −1437 / −15 mV | model | `signoff sim signoff/ruban.toml model` at each corner |
| phase_margin | ≥ 55° | 67.1 / 68.7 / 66.5° | model | `signoff sim signoff/ruban.toml model` at each corner |
| random_jitter | ≤ 15 ps | not yet measured |  | model bench not built |
| lock_typical | ≥ 64 cycles | 195 cycles at typical | schematic, split run | `signoff sim signoff/ruban.toml loop` at each corner |
| lock | ≥ 64 cycles | 195 / 190 / 196 cycles | schematic, split run | `signoff sim signoff/ruban.toml loop` at each corner |
| static_phase_error | ≤ 40 ps | 1.8 / 4.7 / 0.3 ps | schematic, split run | `signoff sim signoff/ruban.toml loop` at each corner |
| model_agreement | ≤ 20 % | 2.7 / 3.9 / 3.4 % | schematic against model | `signoff sim signoff/ruban.toml loop` at each corner |
| power | ≤ 14 mW at typical | 5.6 mW at typical | schematic | `signoff sim signoff/ruban.toml loop` at each corner (ten cycles at 600 MHz) |
| lock_count | ≤ 1 LSB | 0 / 1 / 0 LSB | schematic, ten cycles started in lock | `signoff sim signoff/ruban.toml loop` at each corner |
| lock_sign | +1 | +1 / +1 / +1 | schematic, ten cycles started in lock | `signoff sim signoff/ruban.toml loop` at each corner |
| lock_hold | ≤ 100 ps | not yet measured as a row; the error at the tenth cycle is 107 / 325 / 26 ps | schematic, ten cycles started in lock | `signoff sim signoff/ruban.toml loop` at each corner (lock_error_last_ps) |
| phase_spacing | ≤ 10 ps, 3σ, slow | 23.27 ps at slow with a larger buffer that is not kept (missed); the first buffer in CI | schematic | `signoff sim -j 1 signoff/ruban.toml phases --corner slow --samples 30` |
| logic_bench | 0 failures | 0 failures at typical | RTL around the behavioural loop | `signoff sim signoff/ruban.toml logic --corner typical` |
| logic_cases | ≥ 10 cases | 26 cases at typical | RTL around the behavioural loop | `signoff sim signoff/ruban.toml logic --corner typical` |
| reset_unknowns | 0 bits | 0 bits at typical | RTL in Icarus | `signoff sim signoff/ruban.toml logic --corner typical` |
| setup_slack | ≥ 0 ns | not yet measured |  | flow script not built |
| hold_slack | ≥ 0 ns | not yet measured |  | flow script not built |
| route_violations | 0 | not yet measured |  | flow script not built |
| reference_spur (stretch) | ≤ −35 dBc | not yet measured |  |  |
| supply_jitter (stretch) | ≤ 40 ps p-p | not yet measured |  |  |

The closed loop on transistors uses the specification's two-run split, because the whole transistor loop takes hours of one core. The settling run has the ring and divider behavioural, fitted to the ring's transistor bench at the corner, with bias, detector, pump, filter and ring control on transistors. Ten reference cycles on transistors alone, started in lock at N = 12, show the count and the sign of the correction. The direct run, every block on transistors for 100 reference cycles at N = 8 from a 0.5 ns step at typical (schematic), is `make loop-direct`; with its settling run's truncation control it needs about 7.7 CPU hours, past its six-hour time-out, and has no result. With ngspice's default truncation (`make loop-direct-default`, 2.3 CPU hours in all) its main run took 1.9 CPU hours: 94 of 101 cycles within 100 ps, −6.0 ps of static phase over the last 64 cycles, count error 0, and at most 11.6 % of the step from the model on the same step (the datasheet draft has the figures).

Open items, with their reasons, are listed in `signoff/pending`. The largest are a ring frequency that rises about 30 % from −40 to 125 °C (so a held code does not follow temperature, and the ring reaches only 539 MHz at ss, 1.14 V, −40 °C), the buffers' delay mismatch against the phase spacing limit, and the model, comparator and phases benches, which are not built yet.

## Getting started

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with XSPICE and its Icarus co-simulation library, xschem, OpenVAF, Icarus Verilog, Yosys, Python 3.11 with NumPy, and `signoff`, the project's sign-off command. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything still failing stands in `signoff/pending`.

On a fresh machine, two commands do everything. The first installs the Python packages, builds the netlists, the ring model and the controller, then runs the closed loop at the typical corner and prints its figures (about 35 minutes on three cores):

    make loop

The second does the same set-up and runs the project's tests:

    make test

CI runs `.ci/run`, which installs the Python packages, builds everything, prints `signoff/pending`, runs `signoff run` on each configuration in `signoff/` and then `make test`.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | leaf cells as xschem schematics, netlisted by `make netlists` |
| `spice/pll_core.spice` | the analog core above the cells |
| `rtl/` | the controller, synthesisable SystemVerilog |
| `model/` | the behavioural loop: Verilog-A ring, XSPICE blocks, co-simulation wrapper |
| `bench/` | ngspice benches, and the logic bench in SystemVerilog under `bench/logic/` |
| `ruban/` | Python benches, measurements and runner |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `doc/` | datasheet, design notes and design review |
| `tests/` | tests of the measurements, the model and the controller |
