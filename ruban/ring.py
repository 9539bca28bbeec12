"""Ring tuning at one corner: range, band overlaps, gain, supply sensitivity,
crossing slope, DAC step at the acquisition point and start from a latched state."""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ruban import measure, sim

CELLS = ["bias", "ring", "ring_ctrl", "phase_buf", "clock_buf"]
DECK = sim.ROOT / "bench" / "ring_tune.sp"
HELD = sim.ROOT / "bench" / "ring_held.sp"
START = sim.ROOT / "bench" / "ring_start.sp"
WINDOW = re.compile(r"^start_(f_m\d_n\d+_v\d+(?:_up|_down)?)$")
START_CASES = ("band0_even", "band0_odd", "band7_even", "band7_odd")
START_WINDOW = (50e-9, 80e-9)
POINT = re.compile(r"^f_m(\d)_n(\d+)_v(\d+)$")
SLOPE = re.compile(r"^slope_f_m(\d)_n(\d+)_v(\d+)$")
ACQUISITION_MV = 600
SUPPLY_STEP_V = 0.025
SLOPE_MHZ = 600.0
HALVES = (0, 1)
# the two tuning halves and the start cases side by side. In a whole run the
# five ring runs and the comparator's three hold the eight job slots at the
# start, and the loop bench at fast starts when six of them have ended: one
# thread a ring run moved that from 28 to 35 minutes, as the ring runs then
# ended after the comparator at typical
WORKERS = 3
TEMPERATURES = (-40, 27, 125)


def tuning(figures):
    """Frequencies in MHz keyed by (band, fine code, vctrl in mV)."""
    table = {}
    for name, value in figures.items():
        match = POINT.match(name)
        if match:
            table[tuple(int(group) for group in match.groups())] = value
    return table


def slopes(figures):
    """Differential crossing slopes in mV/ps keyed like the tuning table."""
    table = {}
    for name, value in figures.items():
        match = SLOPE.match(name)
        if match:
            table[tuple(int(group) for group in match.groups())] = value
    return table


def slope_at(table, crossing, target=SLOPE_MHZ):
    """Crossing slope at the target frequency and the frequency it was taken at.

    Between the two acquisition points that bracket the target the slope is
    interpolated in frequency; outside the tuning range the nearest point is used.
    """
    pairs = sorted((table[key], crossing[key]) for key in crossing
                   if key in table and key[2] == ACQUISITION_MV)
    if not pairs:
        raise measure.MeasurementError("ring tuning has no crossing slopes")
    if any(value <= 0 for _, value in pairs):
        raise measure.MeasurementError("a crossing slope is not positive")
    below = [pair for pair in pairs if pair[0] <= target]
    above = [pair for pair in pairs if pair[0] >= target]
    if below and above:
        (f0, s0), (f1, s1) = below[-1], above[0]
        if f1 == f0:
            return s0, target
        return s0 + (s1 - s0) * (target - f0) / (f1 - f0), target
    nearest = min(pairs, key=lambda pair: abs(pair[0] - target))
    return nearest[1], nearest[0]


def summary(table):
    bands = []
    for band in range(8):
        try:
            bands.append((table[band, 0, ACQUISITION_MV], table[band, 31, ACQUISITION_MV]))
        except KeyError as missing:
            raise measure.MeasurementError(f"ring tuning has no point {missing}") from None
    overlap = measure.overlaps(bands)
    worst, least = measure.least(overlap)
    figures = {"fmin_mhz": bands[0][0], "fmax_mhz": bands[7][1], "overlap_pct": least,
               "overlap_worst_pair": worst}
    for band, value in enumerate(overlap):
        figures[f"overlap_{band}{band + 1}_pct"] = value
    steps = [100.0 * (high[0] / low[0] - 1) for low, high in zip(bands, bands[1:])]
    figures["band_step_min_pct"] = min(steps)
    figures["band_step_max_pct"] = max(steps)
    figures["fine_range_min_pct"] = min(100.0 * (high / low - 1) for low, high in bands)

    control = sorted({(band, fine) for band, fine, millivolts in table if millivolts != ACQUISITION_MV})
    if not control:
        raise measure.MeasurementError("ring tuning has no vctrl points")
    band, fine = control[0]
    points = sorted((millivolts, value) for (m, n, millivolts), value in table.items()
                    if (m, n) == (band, fine))
    if len(points) < 3 or points[0][0] >= ACQUISITION_MV or points[-1][0] <= ACQUISITION_MV:
        raise measure.MeasurementError("vctrl points must lie on both sides of the acquisition value")
    centre = dict(points)[ACQUISITION_MV]
    (low_mv, low_f), (high_mv, high_f) = points[0], points[-1]
    gains = [(b[1] - a[1]) / (b[0] - a[0]) * 1e3 for a, b in zip(points, points[1:])]
    if min(gains) <= 0:
        raise measure.MeasurementError("frequency does not rise with vctrl")
    kvco = (high_f - low_f) / (high_mv - low_mv) * 1e3
    figures["kvco_mhz_per_v"] = kvco
    figures["kvco_per_f"] = kvco / centre
    figures["kvco_band"] = band
    return figures


def dac_step(table, band, code):
    """DNL in LSB of the fine step from code - 1 to code, against the band's mean step."""
    try:
        low, high = table[band, 0, ACQUISITION_MV], table[band, 31, ACQUISITION_MV]
        before, after = table[band, code - 1, ACQUISITION_MV], table[band, code, ACQUISITION_MV]
    except KeyError as missing:
        raise measure.MeasurementError(f"ring tuning has no point {missing}") from None
    mean = (high - low) / 31
    if mean <= 0:
        raise measure.MeasurementError(f"band {band} does not rise with its fine code")
    return (after - before) / mean - 1


def supply_sensitivity(figures, band, code):
    """Relative frequency change per volt of supply from the two stepped points."""
    try:
        centre = figures[f"f_m{band}_n{code}_v{ACQUISITION_MV}"]
        up = figures[f"f_m{band}_n{code}_v{ACQUISITION_MV}_up"]
        down = figures[f"f_m{band}_n{code}_v{ACQUISITION_MV}_down"]
    except KeyError as missing:
        raise measure.MeasurementError(f"ring tuning has no supply point {missing}") from None
    return (up - down) / (2 * SUPPLY_STEP_V) / centre


def windows(figures, path):
    """Frequency in MHz and crossing slope in mV/ps of every window the tuning deck marked.

    The deck prints start_NAME and stop_NAME for each step and writes p0, p4 and
    vring; a frequency is read only where both nodes swing rail to rail.
    """
    time, (node, complement, supply) = measure.read_wrdata(path, 3)
    result = {}
    for key in figures:
        match = WINDOW.match(key)
        if not match:
            continue
        name = match.group(1)
        if f"stop_{name}" not in figures:
            raise measure.MeasurementError(f"the tuning deck marked no end for {name}")
        try:
            frequency, slope, _ = measure.ring_window(time, node, complement, supply,
                                                      figures[key], figures[f"stop_{name}"])
        except measure.MeasurementError as error:
            raise measure.MeasurementError(f"{name}: {error}") from None
        result[name] = frequency / 1e6
        result[f"slope_{name}"] = slope * 1e-9
    if not result:
        raise measure.MeasurementError("the tuning deck marked no windows")
    return result


def start_failures(paths, window=START_WINDOW):
    """Start cases that do not swing rail to rail in the window, from each case's own start deck file."""
    failed = []
    for case in START_CASES:
        if case not in paths:
            raise measure.MeasurementError(f"no start file for case {case}")
        time, (node, complement, supply) = measure.read_wrdata(paths[case], 3)
        if not measure.oscillates(time, node, complement, supply, *window):
            failed.append(case)
    return failed


def run_figures(folder, chosen=None, halves=HALVES, start_deck=True):
    """Both halves of the tuning deck and, where asked, the start decks, WORKERS at a time; figures of all in one dictionary."""
    cells = CELLS if chosen is not None else ()
    folder = Path(folder)

    def one(half):
        text = sim.assemble(DECK, chosen, cells, {"half": half})
        figures = sim.parse_figures(sim.run(text, folder / f"half{half}"))
        figures.update(windows(figures, folder / f"half{half}" / "ring.txt"))
        return figures

    def start_case(case):
        band, parity = case.split("_")
        params = {"band": int(band[len("band"):]), "odd": int(parity == "odd")}
        sim.run(sim.assemble(START, chosen, cells, params), folder / "start" / case)
        return case, folder / "start" / case / "start.txt"

    def start():
        # one case after another beside the tuning halves, each shorter than either half
        failed = start_failures(dict(start_case(case) for case in START_CASES))
        if failed:
            print(f"ring start failed in {', '.join(failed)}", file=sys.stderr)
        return {"start_failures": float(len(failed))}

    figures = {}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = [pool.submit(one, half) for half in halves] + ([pool.submit(start)] if start_deck else [])
        for job in jobs:
            figures.update(job.result())
    return figures


def run(folder, chosen=None):
    """Tuning table of both halves, keyed as tuning() keys it."""
    return tuning(run_figures(folder, chosen, start_deck=False))


def report(figures):
    table = tuning(figures)
    result = summary(table)
    slope, where = slope_at(table, slopes(figures))
    result["crossing_slope_mv_per_ps"] = slope
    result["crossing_slope_at_mhz"] = where
    result["dnl_15_16_lsb"] = dac_step(table, 4, 16)
    result["supply_sensitivity_per_v"] = supply_sensitivity(figures, 4, 16)
    for name in ("power_ring_mw", "power_ctrl_mw", "start_failures"):
        if name not in figures:
            raise measure.MeasurementError(f"ring tuning printed no {name}")
        result[name] = figures[name]
    return table, result


def nearest_code(table, target_mhz):
    """Code whose tuning at the acquisition point lies nearest the target, by interpolation."""
    best = None
    for band in range(8):
        low, high = table[band, 0, ACQUISITION_MV], table[band, 31, ACQUISITION_MV]
        if not low <= target_mhz <= high:
            continue
        fine = round(31 * (target_mhz - low) / (high - low))
        distance = abs(fine - 15.5)
        if best is None or distance < best[0]:
            best = (distance, 32 * band + fine)
    if best is None:
        raise measure.MeasurementError(f"no band reaches {target_mhz:.1f} MHz")
    return best[1]


def drift_pct(frequencies):
    """Largest move from the middle temperature, the end-to-end move and the spread, in percent."""
    if set(frequencies) != set(TEMPERATURES):
        raise measure.MeasurementError(f"drift needs the temperatures {TEMPERATURES}, got {sorted(frequencies)}")
    if min(frequencies.values()) <= 0:
        raise measure.MeasurementError("a held-code frequency is not positive")
    middle = frequencies[27]
    moves = [100.0 * (frequencies[t] / middle - 1) for t in TEMPERATURES]
    values = frequencies.values()
    spread = 100.0 * (max(values) / min(values) - 1)
    return max(moves, key=abs), 100.0 * (frequencies[125] / frequencies[-40] - 1), spread


def temperature(corner_names, folder):
    """Held codes nearest 400 and 600 MHz at 27 C, run at -40, 27 and 125 C at each corner."""
    rows = []
    for name in corner_names:
        table = run(folder / name / "27", sim.corner(name, temp=27))
        codes = {target: nearest_code(table, target) for target in (400.0, 600.0)}
        held = {code: {} for code in codes.values()}
        jobs = [(code, temp) for code in held for temp in TEMPERATURES]

        def one(job):
            code, temp = job
            text = sim.assemble(HELD, sim.corner(name, temp=temp), CELLS, {"code": code})
            run_folder = folder / name / f"held-{code}-{temp}"
            figures = sim.parse_figures(sim.run(text, run_folder))
            if "start_held" not in figures or "stop_held" not in figures:
                raise measure.MeasurementError(f"held code {code} at {temp} C printed {sorted(figures)}")
            time, (node, complement, supply) = measure.read_wrdata(run_folder / "held.txt", 3)
            try:
                frequency, _, _ = measure.ring_window(time, node, complement, supply,
                                                      figures["start_held"], figures["stop_held"])
            except measure.MeasurementError as error:
                raise measure.MeasurementError(f"held code {code} at {temp} C: {error}") from None
            return code, temp, frequency / 1e6

        with ThreadPoolExecutor(max_workers=2) as pool:
            for code, temp, value in pool.map(one, jobs):
                held[code][temp] = value
        for target, code in codes.items():
            rows.append((name, target, code, held[code], *drift_pct(held[code])))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ruban.ring", description=__doc__)
    sim.corner_arguments(parser)
    parser.add_argument("--temperature", action="store_true",
                        help="held codes near 400 and 600 MHz over -40, 27 and 125 C at every corner")
    args = parser.parse_args(argv)

    if args.temperature:
        if any(value is not None for value in (args.vdd, args.temp, args.res, args.cap)):
            parser.error("--temperature runs every corner at its own supply and passives")
        names = [args.corner] if args.corner else list(sim.corners())
        try:
            rows = temperature(names, sim.ROOT / "build" / "ring-temperature")
        except (sim.SimulationError, measure.MeasurementError) as error:
            print(f"ring temperature sweep failed: {error}", file=sys.stderr)
            return 1
        for name, target, code, held, worst, end_to_end, spread in rows:
            points = " ".join(f"{held[t]:.1f}" for t in TEMPERATURES)
            print(f"{name} near {target:.0f} MHz: code {code}, {points} MHz at -40/27/125 C, "
                  f"drift {worst:+.2f} % from 27 C, {end_to_end:+.2f} % end to end, spread {spread:.2f} %")
        print(f"cpu_s = {sim.cpu_seconds():.0f}")
        return 0

    chosen, tag = sim.chosen_corner(parser, args)
    folder = Path(sim.os.environ.get("SIGNOFF_DIR") or sim.ROOT / "build" / "ring" / tag)
    try:
        table, figures = report(run_figures(folder / "tune", chosen))
    except (sim.SimulationError, measure.MeasurementError) as error:
        print(f"ring bench failed: {error}", file=sys.stderr)
        return 1
    for (band, fine, millivolts), value in sorted(table.items()):
        print(f"f_m{band}_n{fine}_v{millivolts} = {value:.2f}")
    sim.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
