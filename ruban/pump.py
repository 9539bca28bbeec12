"""Charge pump at one corner: up and down currents, dump follower, working range and step charge,
then the reference spur of detector, pump and filter in lock with the ring's gain."""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from ruban import measure, sim, supply

CELLS = ["bias", "pfd", "cp", "lpf", "ring", "ring_ctrl", "phase_buf", "clock_buf"]
DECK = sim.ROOT / "bench" / "pump.sp"
STATES = ("up", "dn", "both", "off")
SPAN = (0.35, 0.85)
TOLERANCE = 0.10

# lock: feedback offset by a secant on vctrl's drift, then vctrl's ripple
LOCK_DECK = sim.ROOT / "bench" / "pump_lock.sp"
LOCK_CELLS = ["bias", "pfd", "cp", "lpf", "ring_ctrl"]
REFERENCE = supply.REFERENCE
LOCK_CYCLES = 9
WARM_CYCLES = 3
LOCK_STEP = 100e-12
FIRST_OFFSETS = (0.0, 20e-12)
OFFSET_TOLERANCE = 0.1e-12
SEARCH_RUNS = 5
HARMONICS = 3


def sweep(path):
    """vctrl, pump output current and dump voltage of one static state."""
    vctrl, (current, dump) = measure.read_wrdata(path, 2)
    if np.any(np.diff(vctrl) <= 0):
        raise measure.MeasurementError(f"{path}: vctrl does not rise through the sweep")
    return vctrl, current, dump


def at(vctrl, value, point):
    if not vctrl[0] <= point <= vctrl[-1]:
        raise measure.MeasurementError(f"{point:.3f} V lies outside the sweep {vctrl[0]:.3f} to {vctrl[-1]:.3f} V")
    return float(np.interp(point, vctrl, value))


def span(vctrl, current, centre, tolerance=TOLERANCE):
    """Lowest and highest vctrl of the span around centre where current stays within tolerance of its value there.

    An end that the sweep does not reach is None.
    """
    vctrl = np.asarray(vctrl, dtype=float)
    current = np.asarray(current, dtype=float)
    reference = at(vctrl, current, centre)
    if reference <= 0:
        raise measure.MeasurementError(f"no current at {centre:.3f} V")
    deviation = np.abs(current / reference - 1) - tolerance
    below = vctrl < centre
    above = vctrl > centre
    return (edge(centre, -tolerance, vctrl[below][::-1], deviation[below][::-1]),
            edge(centre, -tolerance, vctrl[above], deviation[above]))


def edge(start, start_deviation, voltages, deviations):
    """First crossing of zero deviation walking outward from start, linearly interpolated."""
    previous = (start, start_deviation)
    for voltage, deviation in zip(voltages, deviations):
        if deviation > 0:
            fraction = previous[1] / (previous[1] - deviation)
            return float(previous[0] + fraction * (voltage - previous[0]))
        previous = (voltage, deviation)
    return None


def working_range(vctrl, up, down, centre, tolerance=TOLERANCE):
    """vctrl span over which up and down currents each stay within tolerance of their value at centre."""
    up_low, up_high = span(vctrl, up, centre, tolerance)
    down_low, down_high = span(vctrl, down, centre, tolerance)
    lows = [value for value in (up_low, down_low) if value is not None]
    highs = [value for value in (up_high, down_high) if value is not None]
    if not lows or not highs:
        raise measure.MeasurementError("up and down currents both stay within tolerance to an end of the sweep")
    return max(lows), min(highs)


def inside(vctrl, low, high):
    keep = (vctrl >= low) & (vctrl <= high)
    if np.count_nonzero(keep) < 2:
        raise measure.MeasurementError(f"fewer than two sweep points between {low:.3f} and {high:.3f} V")
    return keep


def mismatch(vctrl, up, down, low=SPAN[0], high=SPAN[1]):
    """Worst up to down mismatch in % of their mean over low to high, and the vctrl where it falls."""
    keep = inside(vctrl, low, high)
    up, down = np.asarray(up)[keep], np.asarray(down)[keep]
    if np.any(up <= 0) or np.any(down <= 0):
        raise measure.MeasurementError("up or down current is not positive inside the span")
    percent = 200 * np.abs(up - down) / (up + down)
    worst = int(np.argmax(percent))
    return float(percent[worst]), float(np.asarray(vctrl)[keep][worst])


def dump_error(vctrl, dump, low=SPAN[0], high=SPAN[1]):
    """Largest distance of dump from vctrl over low to high, signed, in V."""
    keep = inside(vctrl, low, high)
    error = np.asarray(dump)[keep] - np.asarray(vctrl)[keep]
    return float(error[np.argmax(np.abs(error))])


def step_error(q_phase, q_step, current, lead):
    """Time by which a lone pulse of length lead delivers more charge than current x lead.

    q_step - q_phase is the charge of the lone part of the pulse, so the result is
    zero for a pump whose output sees no charge other than its current.
    """
    if current <= 0 or lead <= 0:
        raise measure.MeasurementError("step error needs a positive current and lead")
    return abs(q_step - q_phase) / current - lead


def label(point, vmid):
    return "vmid" if abs(point - vmid) < 1e-4 else f"{1e3 * point:.0f}"


def summary(states, steps, vmid, lead):
    """Figures from the static sweeps and the step charges.

    states maps each of STATES to (vctrl, current, dump); steps is a list of
    (vctrl, q_phase, q_early, q_late) in V and C; vmid and lead in V and s.
    """
    missing = [state for state in STATES if state not in states]
    if missing:
        raise measure.MeasurementError(f"no sweep for {', '.join(missing)}")
    vctrl = states["up"][0]
    for state in STATES:
        if not np.array_equal(states[state][0], vctrl):
            raise measure.MeasurementError(f"sweep {state} has other vctrl points")
    up = states["up"][1]
    down = -states["dn"][1]

    figures = {}
    low, high = working_range(vctrl, up, down, vmid)
    figures["vctrl_low_mv"] = 1e3 * low
    figures["vctrl_high_mv"] = 1e3 * high
    figures["i_up_ua"] = 1e6 * at(vctrl, up, vmid)
    figures["i_dn_ua"] = 1e6 * at(vctrl, down, vmid)
    worst, where = mismatch(vctrl, up, down)
    figures["mismatch_pct"] = worst
    figures["mismatch_at_mv"] = 1e3 * where
    for point in (SPAN[0], vmid, SPAN[1]):
        up_here, down_here = at(vctrl, up, point), at(vctrl, down, point)
        name = label(point, vmid)
        figures[f"mismatch_{name}_pct"] = 200 * abs(up_here - down_here) / (up_here + down_here)
    figures["both_net_ua"] = 1e6 * at(vctrl, states["both"][1], vmid)

    for state in STATES:
        dump = states[state][2]
        figures[f"dump_{state}_mv"] = 1e3 * at(vctrl, dump, vmid)
        figures[f"dump_error_{state}_mv"] = 1e3 * dump_error(vctrl, dump)
    figures["dump_error_mv"] = max(abs(figures[f"dump_error_{state}_mv"]) for state in STATES)

    if not steps:
        raise measure.MeasurementError("no step charges")
    early, late = [], []
    for level, q_phase, q_early, q_late in steps:
        if q_early >= q_phase or q_late <= q_phase:
            raise measure.MeasurementError(f"step charges at {level:.3f} V have the wrong sign")
        early.append(step_error(q_phase, q_early, at(vctrl, down, level), lead))
        late.append(step_error(q_phase, q_late, at(vctrl, up, level), lead))
        mean = (at(vctrl, up, level) + at(vctrl, down, level)) / 2
        name = label(level, vmid)
        figures[f"static_phase_{name}_ps"] = 1e12 * q_phase / mean
        figures[f"early_error_{name}_ps"] = 1e12 * early[-1]
        figures[f"late_error_{name}_ps"] = 1e12 * late[-1]
    figures["step_error_ps"] = 1e12 * max(abs(value) for value in early + late)
    return figures


def steps_from(figures):
    steps = []
    for index in range(3):
        try:
            if figures[f"failed_step_{index}"] != 0:
                raise measure.MeasurementError(f"a step charge measure failed at level {index}")
            steps.append((figures[f"step_level_{index}"], figures[f"q_phase_{index}"] * 1e-15,
                          figures[f"q_early_{index}"] * 1e-15, figures[f"q_late_{index}"] * 1e-15))
        except KeyError as missing:
            raise measure.MeasurementError(f"pump bench printed no {missing}") from None
    return steps


# spur in lock

def drift_per_cycle(time, value, moments):
    """Mean change of value from one moment to the next, the moments a reference period apart."""
    time, value = measure._trace(time, value)
    moments = np.asarray(moments, dtype=float)
    if moments.size < 3:
        raise measure.MeasurementError(f"{moments.size} moments, at least three are needed for a drift")
    if moments[0] < time[0] or moments[-1] > time[-1]:
        raise measure.MeasurementError("a drift moment lies outside the run")
    slope, _ = np.polyfit(np.arange(moments.size), np.interp(moments, time, value), 1)
    return float(slope)


def next_offset(offsets, drifts):
    """Offset at which the line through the last two (offset, drift) points crosses zero."""
    if len(offsets) < 2 or len(offsets) != len(drifts):
        raise measure.MeasurementError("a secant needs two offsets, each with its drift")
    (o0, o1), (d0, d1) = offsets[-2:], drifts[-2:]
    if d1 == d0 or o1 == o0:
        raise measure.MeasurementError(f"the drift does not change between offsets {o0:.4g} and {o1:.4g} s")
    return o1 - d1 * (o1 - o0) / (d1 - d0)


def balance(run_at, first=FIRST_OFFSETS, tolerance=OFFSET_TOLERANCE, runs=SEARCH_RUNS, workers=2):
    """Feedback offset at which vctrl holds, by a secant on its drift a cycle.

    run_at(offset) returns the drift first and anything else after it; the
    first two offsets run side by side. Returns the offset, its run's result
    and the number of runs.
    """
    offsets = list(first)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(run_at, offsets))
    drifts = [result[0] for result in results]
    while len(offsets) < runs:
        offsets.append(next_offset(offsets, drifts))
        results.append(run_at(offsets[-1]))
        drifts.append(results[-1][0])
        slope = (drifts[-1] - drifts[-2]) / (offsets[-1] - offsets[-2])
        if abs(drifts[-1]) <= abs(slope) * tolerance:
            return offsets[-1], results[-1], len(offsets)
    raise measure.MeasurementError(f"vctrl still drifts {drifts[-1]:.3g} V a cycle after {runs} runs")


def detrended(time, value, start, stop):
    """Points of value from start to stop, the ends interpolated, less the line through the two ends."""
    time, value = measure._trace(time, value)
    if not time[0] <= start < stop <= time[-1]:
        raise measure.MeasurementError(f"the window {start:.4e} to {stop:.4e} s does not lie inside the run")
    inside = (time > start) & (time < stop)
    window = np.concatenate([[start], time[inside], [stop]])
    level = np.concatenate([[np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]])
    return window, level - level[0] - (level[-1] - level[0]) * (window - start) / (stop - start)


def harmonics(time, value, frequency, start, cycles, count=HARMONICS):
    """Complex amplitudes of the first count harmonics of value over whole cycles from start.

    The line through the window's two ends is taken out first, so that a
    steady drift does not leak into the harmonics.
    """
    if cycles < 1:
        raise measure.MeasurementError("harmonics need at least one whole cycle")
    period = 1 / frequency
    window, level = detrended(time, value, start, start + cycles * period)
    found = []
    for harmonic in range(1, count + 1):
        turn = np.exp(-2j * math.pi * harmonic * (window - start) / period)
        found.append(complex(2 * np.trapezoid(level * turn, window) / (cycles * period)))
    return found


def spur_dbc(kvco, amplitude, frequency, harmonic=1):
    """Sideband at harmonic x frequency of a ring of gain kvco (Hz/V) whose control carries amplitude (V)."""
    if not (kvco > 0 and amplitude > 0 and frequency > 0 and harmonic >= 1):
        raise measure.MeasurementError(f"no spur from gain {kvco!r} Hz/V and amplitude {amplitude!r} V")
    beta = kvco * amplitude / (harmonic * frequency)
    return 20 * math.log10(beta / 2)


def locked_cycles(time, ref, fb, vc1, warm=WARM_CYCLES):
    """Drift of vc1 a cycle, the detector's mean phase error and the moments used, after warm cycles.

    vc1 is read a quarter period before each reference edge at the detector,
    away from the pump's pulses.
    """
    references = measure.crossings(time, ref, 0.5 * float(np.max(ref)))
    feedbacks = measure.crossings(time, fb, 0.5 * float(np.max(fb)))
    if references.size < warm + 3:
        raise measure.MeasurementError(f"{references.size} reference edges in the lock run, {warm + 3} are needed")
    kept, errors = measure.phase_errors(references[warm:], feedbacks)
    if kept.size != references.size - warm:
        raise measure.MeasurementError("a reference edge in the lock run has no feedback edge near it")
    moments = references[warm:] - 0.25 / REFERENCE
    return drift_per_cycle(time, vc1, moments), float(np.mean(errors)), moments


def lock_run(folder, chosen, code, vlock, offset):
    params = {"code": code, "offset": f"{offset:.6e}", "vlock": f"{vlock:.5f}", "cycles": LOCK_CYCLES,
              "tmax": f"{LOCK_STEP:g}"}
    sim.run(sim.assemble(LOCK_DECK, chosen, LOCK_CELLS if chosen is not None else (), params), folder)
    time, (ref, fb, vctrl, vc1) = measure.read_wrdata(Path(folder) / "lock.txt", 4)
    drift, static, moments = locked_cycles(time, ref, fb, vc1)
    return drift, static, time, vctrl, moments


def spur(folder, chosen):
    """Figures of the lock runs at the code and vctrl where the ring runs at the target, with its gain there."""
    folder = Path(folder)
    _, code, vlock, kvco, centre = supply.ring_gain(folder / "ring", chosen)

    def run_at(offset):
        return lock_run(folder / f"lock_{1e12 * offset:+.3f}ps", chosen, code, vlock, offset)

    offset, (drift, static, time, vctrl, moments), runs = balance(run_at)
    cycles = moments.size - 1
    found = harmonics(time, vctrl, REFERENCE, moments[0], cycles)
    _, level = detrended(time, vctrl, moments[0], moments[-1])
    figures = {"spur_dbc": spur_dbc(kvco, abs(found[0]), REFERENCE)}
    for harmonic, amplitude in enumerate(found[1:], start=2):
        figures[f"spur{harmonic}_dbc"] = spur_dbc(kvco, abs(amplitude), REFERENCE, harmonic)
    figures.update({"ripple_uv": 1e6 * abs(found[0]),
                    "ripple_pp_uv": 1e6 * float(np.ptp(level)),
                    "kvco_mhz_per_v": kvco / 1e6, "kvco_per_f": kvco / centre, "lock_code": code,
                    "vlock_mv": 1e3 * vlock, "static_phase_ps": 1e12 * static,
                    "feedback_offset_ps": 1e12 * offset, "residual_drift_uv": 1e6 * drift, "lock_runs": runs})
    for harmonic, amplitude in enumerate(found[1:], start=2):
        figures[f"ripple{harmonic}_uv"] = 1e6 * abs(amplitude)
    return figures


def run(folder, chosen=None):
    cells = CELLS if chosen is not None else ()
    log = sim.run(sim.assemble(DECK, chosen, cells), folder)
    printed = sim.parse_figures(log)
    for name in ("vmid_mv", "lead_ns"):
        if name not in printed:
            raise measure.MeasurementError(f"pump bench printed no {name}")
    states = {state: sweep(Path(folder) / f"state_{state}.txt") for state in STATES}
    figures = summary(states, steps_from(printed), printed["vmid_mv"] * 1e-3, printed["lead_ns"] * 1e-9)
    figures.update(spur(Path(folder) / "spur", chosen))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ruban.pump", description=__doc__)
    sim.corner_arguments(parser)
    args = parser.parse_args(argv)

    chosen, tag = sim.chosen_corner(parser, args)
    folder = Path(sim.os.environ.get("SIGNOFF_DIR") or sim.ROOT / "build" / "pump" / tag)
    try:
        figures = run(folder, chosen)
    except (sim.SimulationError, measure.MeasurementError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        return 1
    sim.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
