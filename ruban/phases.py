"""Eight-phase spacing at 600 MHz: the ring with its buffers and their next stages,
at a code and vctrl found by measurement in the same run.

Outside signoff, --seed draws one mismatch sample from the kit's statistical models.
"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from ruban import measure, ring, sim

CELLS = ["bias", "ring", "ring_ctrl", "phase_buf", "clock_buf"]
DECK = sim.ROOT / "bench" / "phases.sp"
TARGET = 600e6
PHASES = 8
KICK = ".ic v(p0)=0.6 v(p4)=0\n"

# code search at vmid, then vctrl by a secant
# band 6 near its middle, within a few probes of 600 MHz at every corner
START_CODE = 208
CODES = 256
# design band ratio, used only to aim the second probe
GUESS_PER_CODE = math.log(1.15) / 32
CODE_TOLERANCE = 0.015
MAX_PROBES = 8
VCTRL_STEP = 0.1
VCTRL_RANGE = (0.35, 0.85)
FREQUENCY_TOLERANCE = 0.01

# cycles of each run: probes at 50 steps a cycle, the measured run at 200; the
# ring takes about 15 ns to grow from the kick to full swing at slow
START_CYCLES = 18
# vctrl and code steps settle within about five cycles on this ring
PROBE_CYCLES = 8
PROBE_COUNTED = 3
SETTLE_CYCLES = 8
MEASURE_CYCLES = 6
DROPPED_CYCLES = 2
COARSE_STEPS = 50
FINE_STEPS = 200


def cycle_edges(edges, start=None):
    """Rising edges of every phase in each whole cycle of phase 0 after start.

    Returns an array of shape (cycles, phases + 1): the edges of phases 0 to 7
    within one cycle and the next edge of phase 0. Each phase must rise once,
    in order, inside every cycle.
    """
    if len(edges) != PHASES:
        raise measure.MeasurementError(f"{len(edges)} phases given, {PHASES} are needed")
    edges = [np.asarray(phase, dtype=float) for phase in edges]
    first = measure.within(edges[0], start)
    if first.size < 2:
        raise measure.MeasurementError(f"{first.size} edges of phase 0 after the start, two are needed")
    rows = []
    for begin, end in zip(first, first[1:]):
        row = [begin]
        for phase in edges[1:]:
            inside = phase[(phase > begin) & (phase < end)]
            if inside.size != 1:
                raise measure.MeasurementError(
                    f"a phase rises {inside.size} times in the cycle from {begin:.4e} s, once is needed")
            row.append(float(inside[0]))
        row.append(end)
        if np.any(np.diff(row) <= 0):
            raise measure.MeasurementError(f"phases rise out of order in the cycle from {begin:.4e} s")
        rows.append(row)
    return np.array(rows)


def spacing_errors(edges, start=None):
    """Mean spacing of each phase to the next, less T/8, and the mean period.

    Spacing k runs from phase k to phase k + 1, and spacing 7 from phase 7 to
    the next edge of phase 0.
    """
    table = cycle_edges(edges, start)
    spacings = np.diff(table, axis=1)
    period = float(np.mean(table[:, -1] - table[:, 0]))
    return np.mean(spacings, axis=0) - period / PHASES, period


def worst(errors):
    """Index and value of the error largest in magnitude."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise measure.MeasurementError("no finite errors to choose from")
    index = int(np.argmax(np.abs(errors)))
    return index, float(errors[index])


def crossing_slopes(time, difference):
    """Slope of a differential signal at each zero crossing, in V/s, rising and falling alike."""
    time, difference = np.asarray(time, dtype=float), np.asarray(difference, dtype=float)
    sign = np.signbit(difference)
    index = np.nonzero(sign[:-1] != sign[1:])[0]
    if index.size == 0:
        raise measure.MeasurementError("the differential signal never crosses zero")
    return np.abs(difference[index + 1] - difference[index]) / (time[index + 1] - time[index])


def phase_edges(folder, vdd):
    time, columns = measure.read_wrdata(folder / "phases.txt", PHASES)
    return [measure.crossings(time, column, 0.5 * vdd) for column in columns]


def next_code(known, target):
    """Next code to probe from the codes measured so far.

    Frequency rises with the code inside a band and falls back a little at each
    band boundary, so a bracket with one code below the target and one above
    always holds a code between them that reaches it. The next code lies
    inside the bracket, on the log-linear interpolation of its ends.
    """
    below = [code for code, value in known.items() if value < target]
    above = [code for code, value in known.items() if value >= target]
    low = max(below) if below else None
    high = min((code for code in above if low is None or code > low), default=None)
    if low is not None and high is not None:
        if high - low <= 1:
            return None
        slope = (math.log(known[high]) - math.log(known[low])) / (high - low)
        guess = low + math.log(target / known[low]) / slope if slope > 0 else (low + high) / 2
        return int(min(max(round(guess), low + 1), high - 1))
    code = low if low is not None else min(above)
    guess = code + round(math.log(target / known[code]) / GUESS_PER_CODE)
    guess = min(max(guess, 0), CODES - 1)
    return None if guess == code else guess


class Bench:
    def __init__(self, folder, chosen, seed=1, mismatch=False, target=TARGET, urgent=False):
        self.folder = Path(folder)
        self.chosen = chosen
        self.target = target
        self.seed = seed
        self.mismatch = mismatch
        self.cells = CELLS if chosen is not None else ()
        self.vdd = chosen["vdd"] if chosen is not None else float(os.environ["SIGNOFF_VDD"])
        self.state = KICK
        self.runs = 0
        self.urgent = urgent

    def run(self, code, vctrl, cycles, steps, counted=0):
        """One transient from the state the last run ended in; returns its folder."""
        self.runs += 1
        folder = self.folder / f"run{self.runs}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "start.ic").write_text(self.state)
        period = 1 / self.target
        params = {"code": code, "vctrl": f"{vctrl:.5f}", "tstop": f"{cycles * period:.6e}",
                  "tmax": f"{period / steps:.6e}", "tsave": f"{(cycles - counted - 1) * period:.6e}"
                  if counted else 0}
        text = sim.assemble(DECK, self.chosen, self.cells, params, self.seed, mismatch=self.mismatch)
        sim.run(text, folder, urgent=self.urgent)
        state = folder / "state.ic"
        if not state.exists():
            raise sim.SimulationError(f"{folder} wrote no state")
        self.state = state.read_text()
        return folder

    def frequency(self, code, vctrl, cycles=PROBE_CYCLES):
        folder = self.run(code, vctrl, cycles, COARSE_STEPS, PROBE_COUNTED)
        edges = phase_edges(folder, self.vdd)[0]
        return measure.frequency(edges, start=(cycles - PROBE_COUNTED - 0.5) / self.target)


def start_code(target):
    """First code of the search: START_CODE moved by the design band ratio to the target."""
    return int(min(max(START_CODE + round(math.log(target / TARGET) / GUESS_PER_CODE), 0), CODES - 1))


def search(bench, target=TARGET):
    """Code nearest the target at vmid, then vctrl for the target by a secant.

    Returns the code, its vctrl, the frequency of each code probed at vmid and
    the ring's gain in Hz per volt at the code, from the secant's last pair.
    """
    vmid = ring.ACQUISITION_MV / 1e3
    known = {}
    code = start_code(target)
    for count in range(MAX_PROBES):
        known[code] = bench.frequency(code, vmid, START_CYCLES if count == 0 else PROBE_CYCLES)
        if abs(known[code] / target - 1) <= CODE_TOLERANCE:
            break
        following = next_code(known, target)
        if following is None or following in known:
            break
        code = following
    code = min(known, key=lambda chosen: abs(math.log(known[chosen] / target)))
    if abs(known[code] / target - 1) > 0.5:
        raise measure.MeasurementError(f"no code comes near {target / 1e6:.0f} MHz: {known}")

    start = known[code]
    step = VCTRL_STEP if start < target else -VCTRL_STEP
    moved = bench.frequency(code, vmid + step)
    slope = (moved - start) / step
    if slope <= 0:
        raise measure.MeasurementError(f"frequency does not rise with vctrl at code {code}")
    vctrl = vmid + (target - start) / slope
    # one more secant step, since the gain bends with vctrl
    if VCTRL_RANGE[0] <= vctrl <= VCTRL_RANGE[1]:
        reached = bench.frequency(code, vctrl)
        if reached != moved and abs(reached / target - 1) > FREQUENCY_TOLERANCE / 4:
            secant = (reached - moved) / (vctrl - vmid - step)
            if secant > 0:
                slope = secant
                vctrl = vctrl + (target - reached) / slope
    if not VCTRL_RANGE[0] <= vctrl <= VCTRL_RANGE[1]:
        raise measure.MeasurementError(
            f"code {code} needs vctrl {vctrl:.3f} V for {target / 1e6:.0f} MHz, outside {VCTRL_RANGE}")
    return code, vctrl, known, slope


def measure_phases(bench, code, vctrl):
    """Spacing errors, period, crossing slope and buffer power from a settled run."""
    bench.run(code, vctrl, SETTLE_CYCLES, COARSE_STEPS)
    cycles = DROPPED_CYCLES + MEASURE_CYCLES + 1
    folder = bench.run(code, vctrl, cycles, FINE_STEPS, MEASURE_CYCLES + 1)
    start = (DROPPED_CYCLES + 0.5) / TARGET
    edges = phase_edges(folder, bench.vdd)
    errors, period = spacing_errors(edges, start)
    half = start + MEASURE_CYCLES / 2 / TARGET
    early, _ = spacing_errors([phase[phase < half + 1 / TARGET] for phase in edges], start)
    late, _ = spacing_errors(edges, half)

    time, columns = measure.read_wrdata(folder / "nodes.txt", PHASES + 1)
    keep = time >= start
    slopes = [crossing_slopes(time[keep], columns[k][keep] - columns[k + PHASES // 2][keep])
              for k in range(PHASES // 2)]
    first = measure.within(edges[0], start)
    power = -measure.mean_power(time, columns[PHASES], bench.vdd, first[0], first[-1]) / PHASES
    return {"errors": errors, "period": period, "settling": float(np.max(np.abs(late - early))),
            "slope": float(min(np.mean(slope) for slope in slopes)), "power": power}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ruban.phases", description=__doc__)
    sim.corner_arguments(parser)
    parser.add_argument("--seed", type=int, help="mismatch sample outside signoff")
    args = parser.parse_args(argv)

    chosen, tag = sim.chosen_corner(parser, args)
    seed = args.seed or int(os.environ.get("SIGNOFF_SEED") or 1)
    if args.seed:
        tag += f"-{args.seed}"
    folder = Path(os.environ.get("SIGNOFF_DIR") or sim.ROOT / "build" / "phases" / tag)
    bench = Bench(folder, chosen, seed, args.seed is not None)
    try:
        code, vctrl, known, _ = search(bench)
        found = measure_phases(bench, code, vctrl)
        index, error = worst(found["errors"])
        frequency = 1 / found["period"]
        if abs(frequency / TARGET - 1) > FREQUENCY_TOLERANCE:
            raise measure.MeasurementError(f"the measured run ran at {frequency / 1e6:.2f} MHz")
    except (sim.SimulationError, measure.MeasurementError) as failure:
        print(f"phases bench failed: {failure}", file=sys.stderr)
        return 1
    for probe, value in known.items():
        print(f"probe_code{probe}_mhz = {value / 1e6:.2f}")
    print(f"code = {code}")
    print(f"vctrl_mv = {1e3 * vctrl:.1f}")
    print(f"frequency_mhz = {frequency / 1e6:.2f}")
    for k, value in enumerate(found["errors"]):
        print(f"spacing{k}_error_ps = {1e12 * value:.3f}")
    print(f"spacing_worst_index = {index}")
    print(f"spacing_error_ps = {1e12 * abs(error):.3f}")
    print(f"spacing_settling_ps = {1e12 * found['settling']:.3f}")
    print(f"crossing_slope_mv_per_ps = {found['slope'] * 1e-9:.3f}")
    print(f"buffer_power_uw = {1e6 * found['power']:.1f}")
    print(f"runs = {bench.runs}")
    print(f"cpu_s = {sim.cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
