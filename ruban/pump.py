"""Charge pump at one corner: up and down currents, dump follower, working range and step charge."""

import argparse
import sys
from pathlib import Path

import numpy as np

from ruban import measure, sim

CELLS = ["bias", "cp", "lpf"]
DECK = sim.ROOT / "bench" / "pump.sp"
STATES = ("up", "dn", "both", "off")
SPAN = (0.35, 0.85)
TOLERANCE = 0.10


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


def run(folder, chosen=None):
    cells = CELLS if chosen is not None else ()
    log = sim.run(sim.assemble(DECK, chosen, cells), folder)
    printed = sim.parse_figures(log)
    for name in ("vmid_mv", "lead_ns"):
        if name not in printed:
            raise measure.MeasurementError(f"pump bench printed no {name}")
    states = {state: sweep(Path(folder) / f"state_{state}.txt") for state in STATES}
    return summary(states, steps_from(printed), printed["vmid_mv"] * 1e-3, printed["lead_ns"] * 1e-9)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ruban.pump", description=__doc__)
    parser.add_argument("--corner", help="run outside signoff at this corner")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--res", help="resistor section in place of the corner's: typ, bcs or wcs")
    parser.add_argument("--cap", help="cap_cmim section in place of the corner's: typ, bcs or wcs")
    args = parser.parse_args(argv)
    sim.lower_priority()

    replaced = (args.vdd, args.temp, args.res, args.cap)
    chosen = sim.corner(args.corner, *replaced) if args.corner else None
    if chosen is None and sim.signoff_header() is None:
        parser.error("give --corner outside a signoff run")
    tag = sim.corner_tag(args.corner, *replaced) if args.corner else ""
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
