"""Jitter of the ring and its buffers near 600 MHz for a sine on their supply,
the ring's part shaped by the loop's error transfer.

The ring's own deck also serves the pump bench, which needs the ring's gain at
the locked code.
"""

import argparse
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from ruban import fit, loopgain, measure, model, phases, sim

CELLS = ["bias", "cp", "lpf", "ring", "ring_ctrl", "phase_buf", "clock_buf"]
RING_CELLS = phases.CELLS
DECK = sim.ROOT / "bench" / "supply.sp"
TARGET = phases.TARGET
REFERENCE = model.F_REF
DIVIDE = round(TARGET / REFERENCE)
RIPPLE = 10e-3
RIPPLE_FREQUENCY = 10e6
RIPPLE_PERIODS = 2
# largest step of the clean and rippled runs, in steps a cycle of the target;
# the loop's direct edges are found by interpolation between time points
RIPPLE_STEPS = 100
COLUMNS = 5

# gain from vctrl below, above and below again, so that a linear drift cancels
GAIN_STEP = 0.05
# fit_ring.sp at typical: vctrl 0.85 to 0.35 V in band 7 came within 0.1 % (0.5 % of the step) after 37 cycles
GAIN_SETTLE_CYCLES = 37
GAIN_CYCLES = GAIN_SETTLE_CYCLES + 8
# the warm run starts with the gain's last vctrl step
WARM_CYCLES = GAIN_SETTLE_CYCLES
# fit_ring.sp at typical: a fine code or vctrl step came within 0.3 % of its frequency after at most 22 cycles
PROBE_SETTLE_CYCLES = 22


class Ring:
    """The supply deck at one corner, each run starting from the state that the last kept run ended in."""

    def __init__(self, folder, chosen):
        self.folder = Path(folder)
        self.chosen = chosen
        self.cells = RING_CELLS if chosen is not None else ()
        self.vdd = chosen["vdd"] if chosen is not None else float(os.environ["SIGNOFF_VDD"])
        self.state = phases.KICK
        self.runs = 0

    def run(self, code, vctrl, cycles, steps, ripple=0.0, name=None, keep=True):
        """One transient of cycles periods of the target; returns its folder."""
        self.runs += 1
        folder = self.folder / (name or f"run{self.runs}")
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "start.ic").write_text(self.state)
        period = 1 / TARGET
        params = {"code": code, "vctrl": f"{vctrl:.5f}", "tstop": f"{cycles * period:.6e}",
                  "tmax": f"{period / steps:.6e}", "ripple": f"{ripple:g}",
                  "ripple_frequency": f"{RIPPLE_FREQUENCY:g}"}
        sim.run(sim.assemble(DECK, self.chosen, self.cells, params), folder)
        state = folder / "state.ic"
        if not state.exists():
            raise sim.SimulationError(f"{folder} wrote no state")
        if keep:
            self.state = state.read_text()
        return folder

    def frequency(self, code, vctrl, cycles=phases.PROBE_CYCLES):
        """Frequency over the last counted cycles of a run no shorter than this ring's settling."""
        cycles = max(cycles, PROBE_SETTLE_CYCLES + phases.PROBE_COUNTED)
        folder = self.run(code, vctrl, cycles, phases.COARSE_STEPS)
        edges = read_run(folder, self.vdd)["ring"]
        return measure.frequency(edges, start=(cycles - phases.PROBE_COUNTED - 0.5) / TARGET)


def read_run(folder, vdd):
    """Ring, phase buffer and clock buffer edges of one run, and the supply at the block."""
    time, (p0, p4, phase, clock, pin) = measure.read_wrdata(Path(folder) / "supply.txt", COLUMNS)
    if not np.all(np.abs(pin / vdd - 1) < 0.1):
        raise measure.MeasurementError(f"the block's supply in {folder} strays over 10 % from {vdd:g} V")
    return {"time": time, "pin": pin, "ring": measure.crossings(time, p0 - p4, 0.0),
            "phase": measure.crossings(time, phase - 0.5 * pin, 0.0),
            "clock": measure.crossings(time, clock - 0.5 * pin, 0.0)}


# ring gain at the target

def drift_free_gain(low, high, low_again, step):
    """Gain in Hz/V and the frequency between, from runs at vctrl - step, + step and - step again.

    Runs of equal length put the high run's middle halfway between the two low
    runs' middles, so a frequency drift linear in time cancels.
    """
    below = 0.5 * (low + low_again)
    if not (step > 0 and below > 0 and high > below):
        raise measure.MeasurementError(f"frequency does not rise with vctrl: {low:.6g}, {high:.6g}, {low_again:.6g} Hz")
    return (high - below) / (2 * step), 0.5 * (high + below)


def gain(ring, code, vctrl, step=GAIN_STEP):
    found = []
    for level in (vctrl - step, vctrl + step, vctrl - step):
        folder = ring.run(code, level, GAIN_CYCLES, phases.COARSE_STEPS)
        found.append(measure.frequency(read_run(folder, ring.vdd)["ring"], start=GAIN_SETTLE_CYCLES / TARGET))
    return drift_free_gain(*found, step)


def ring_gain(folder, chosen):
    """Code and vctrl for the target, found as the phases bench finds them, and the ring's gain there."""
    ring = Ring(folder, chosen)
    code, vctrl, _, _ = phases.search(ring)
    kvco, centre = gain(ring, code, vctrl)
    return ring, code, vctrl, kvco, centre


# modulation by the ripple

def follow(edges, outputs, period):
    """For each edge, the delay to the first output edge after it.

    Edges with no output edge after them, at the end of the run, are dropped.
    """
    edges = np.asarray(edges, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    index = np.searchsorted(outputs, edges, side="right")
    keep = index < outputs.size
    if np.count_nonzero(keep) < 2:
        raise measure.MeasurementError("fewer than two buffer edges follow the ring")
    delays = outputs[index[keep]] - edges[keep]
    if np.any(delays >= 0.5 * period):
        raise measure.MeasurementError("a buffer edge lags the ring by half a period or more; the edges pair wrongly")
    return edges[keep], delays


def shifts(clean, rippled, period):
    """Edge times with the ripple and how much later each edge comes than without it, paired in order.

    Both runs start from one state, so their first edges pair, and an edge lost
    or gained would move every later one by a whole period. The phase that the
    ripple added at an edge is the one at the edge's own time, so the edges
    with the ripple carry the times.
    """
    clean = np.asarray(clean, dtype=float)
    rippled = np.asarray(rippled, dtype=float)
    count = min(clean.size, rippled.size)
    if count < 2 or abs(clean.size - rippled.size) > 1:
        raise measure.MeasurementError(f"{clean.size} edges without ripple against {rippled.size} with it")
    moved = rippled[:count] - clean[:count]
    if abs(moved[0]) >= 0.25 * period or np.any(np.abs(np.diff(moved)) >= 0.25 * period):
        raise measure.MeasurementError("an edge moves a quarter period or more against the one before it; "
                                       "the runs pair wrongly")
    return rippled[:count], moved


def phasor(times, values, frequency):
    """Complex amplitude X of values = a + b t + Re(X exp(j 2 pi frequency t)), by least squares."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.shape != values.shape or times.size < 8:
        raise measure.MeasurementError("a phasor needs at least eight matching times and values")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise measure.MeasurementError("a phasor's input is not finite")
    if (times[-1] - times[0]) * frequency < 1:
        raise measure.MeasurementError("a phasor needs at least one period of the ripple")
    omega = 2 * math.pi * frequency
    middle = 0.5 * (times[0] + times[-1])
    basis = np.column_stack([np.ones_like(times), times - middle, np.cos(omega * times), np.sin(omega * times)])
    (_, _, cosine, sine), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return complex(cosine, -sine)


def modulation(clean, rippled, period, frequency=RIPPLE_FREQUENCY):
    """Phasors of the ripple's effect: ring edge time, phase and clock buffer delays (s) and the supply (V)."""
    found = {}
    times, moved = shifts(clean["ring"], rippled["ring"], period)
    found["ring"] = phasor(times, moved, frequency)
    for name in ("phase", "clock"):
        edges, delays = follow(clean["ring"], clean[name], period)
        edges_rippled, delays_rippled = follow(rippled["ring"], rippled[name], period)
        _, moved = shifts(edges, edges_rippled, period)
        count = moved.size
        found[name] = phasor(edges[:count], delays_rippled[:count] - delays[:count], frequency)
    pin = np.interp(times, rippled["time"], rippled["pin"]) - np.interp(times, clean["time"], clean["pin"])
    found["pin"] = phasor(times, pin, frequency)
    return found


def relative_deviation(ring, frequency=RIPPLE_FREQUENCY):
    """Frequency deviation over frequency, as a phasor, from the phasor of how late the edges come."""
    return -2j * math.pi * frequency * ring


def error_transfer(loop, frequency=RIPPLE_FREQUENCY):
    """1 - H: output phase over the ring's own phase, in the closed loop."""
    return complex(1 / (1 + loopgain.open_loop(loop, frequency)))


def output_error(parts, error):
    """Phasor of the output edge error: the ring's part shaped by the loop, the phase buffer's
    unshaped, and the clock buffer's, which the loop follows inside its bandwidth, taken away."""
    return error * parts["ring"] + parts["phase"] - (1 - error) * parts["clock"]


def peak_to_peak(value):
    return 2 * abs(value)


# loop at the corner

def loop_at(folder, chosen, kvco):
    """Loop of the model bench's small-signal form from this bench's own pump, filter and ring gain.

    The delay is the reference sampling's alone, as in the jitter estimate.
    """
    pump = model.run_pump(Path(folder) / "pump", chosen, fit.corner_temperature(chosen))
    found = fit.filter_figures(fit.run_deck("fit_filter.sp", Path(folder) / "filter", chosen,
                                            ["bias", "cp", "lpf", "ring", "ring_ctrl"]))
    return loopgain.Loop(icp=pump.icp, r=found["r_ohm"], c1=found["c1_f"], c2=found["c2_f"] + found["load_f"],
                         kvco=kvco, n=DIVIDE, f_ref=REFERENCE, delay=0.5 / REFERENCE)


def bench(folder, chosen):
    folder = Path(folder)
    period = 1 / TARGET
    with ThreadPoolExecutor(max_workers=2) as pool:
        ring, code, vctrl, kvco, centre = ring_gain(folder / "ring", chosen)
        loop = pool.submit(loop_at, folder, chosen, kvco)
        ring.run(code, vctrl, WARM_CYCLES, phases.COARSE_STEPS, name="warm")
        cycles = RIPPLE_PERIODS * TARGET / RIPPLE_FREQUENCY
        runs = [pool.submit(ring.run, code, vctrl, cycles, RIPPLE_STEPS, ripple, name, False)
                for ripple, name in ((0.0, "clean"), (RIPPLE, "ripple"))]
        clean, rippled = (read_run(run.result(), ring.vdd) for run in runs)
        loop = loop.result()

    frequency = measure.frequency(clean["ring"])
    if abs(frequency / TARGET - 1) > phases.FREQUENCY_TOLERANCE:
        raise measure.MeasurementError(f"the clean run ran at {frequency / 1e6:.2f} MHz")
    parts = modulation(clean, rippled, period)
    error = error_transfer(loop)
    total = output_error(parts, error)
    deviation = relative_deviation(parts["ring"])
    return {"code": code, "vctrl_mv": 1e3 * vctrl, "frequency_mhz": frequency / 1e6,
            "kvco_mhz_per_v": kvco / 1e6, "kvco_per_f": kvco / centre, "icp_ua": 1e6 * loop.icp,
            "r_kohm": loop.r / 1e3, "c1_pf": 1e12 * loop.c1, "c2_pf": 1e12 * loop.c2,
            "ripple_pin_mv": 1e3 * abs(parts["pin"]),
            "supply_sensitivity_per_v": abs(deviation / parts["pin"]),
            "ring_free_pp_ps": 1e12 * peak_to_peak(parts["ring"]),
            "ring_pp_ps": 1e12 * peak_to_peak(error * parts["ring"]),
            "buffer_pp_ps": 1e12 * peak_to_peak(parts["phase"]),
            "clock_pp_ps": 1e12 * peak_to_peak((1 - error) * parts["clock"]),
            "error_transfer": abs(error), "jitter_pp_ps": 1e12 * peak_to_peak(total)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ruban.supply", description=__doc__)
    sim.corner_arguments(parser)
    args = parser.parse_args(argv)

    chosen, tag = sim.chosen_corner(parser, args)
    folder = Path(os.environ.get("SIGNOFF_DIR") or sim.ROOT / "build" / "supply" / tag)
    try:
        sim.print_figures(bench(folder, chosen))
    except (sim.SimulationError, measure.MeasurementError, loopgain.LoopError) as error:
        print(f"supply bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
