"""Count error of the counting comparator on transistors at one corner.

The ring, its control and bias, the buffers, divider and sampler run with the
ring a fraction of a phase step a window off 8N times the reference, so that
the reference moves across both capture edges. The controller's fcomp, run
under Icarus on the words sampled at each reference edge, gives Q, which is
compared with the phase steps counted in the waveform over the same window.
"""

import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

from ruban import comparator, measure, sim

CELLS = ["bias", "ring", "ring_ctrl", "phase_buf", "clock_buf", "divider", "sampler"]
DECK = sim.ROOT / "bench" / "comparator.sp"
REFERENCE = 50e6
DIVIDE = 8
OFFSET_STEPS = 0.45
WINDOWS = 20
# words are read where the controller's flops take them, just before the next edge
READ_AT = 0.9
CAPTURE_PHASES = (0, 4)


def supply(chosen):
    if chosen is not None:
        return chosen["vdd"]
    return float(os.environ["SIGNOFF_VDD"])


def figures_from(folder, vdd, divide, windows_from):
    """Counts of fcomp and of the waveform over every window after the search."""
    folder = Path(folder)
    time_axis, (reference, strobe, *phases) = measure.read_wrdata(folder / "phases.txt", 10)
    half = 0.5 * vdd
    period = float(np.median(np.diff(measure.crossings(time_axis, reference, half))))
    # the phase flops decide on the sampler's own strobe, some 150 ps after the
    # reference pin, so the windows are counted between its edges
    strobes = measure.crossings(time_axis, strobe, half)
    instants = strobes[(strobes > windows_from) & (strobes + READ_AT * period < time_axis[-1])]
    if instants.size < 2:
        raise measure.MeasurementError(f"{instants.size} sampler strobes after the search")

    word_time, columns = measure.read_wrdata(folder / "words.txt", 20)
    words = comparator.sampled_words(word_time, columns, instants + READ_AT * period, vdd)
    measured = comparator.fcomp_counts(words, divide, folder / "fcomp")

    edges = comparator.phase_edges(time_axis, phases, half)
    counted = comparator.counted_words(comparator.step_edges(edges), instants)
    truth = comparator.window_counts(counted, divide)
    for phase in CAPTURE_PHASES:
        if not comparator.crosses(edges[phase], instants, divide):
            raise measure.MeasurementError(
                f"the reference never crossed phase {phase} over {len(truth)} windows "
                f"(counted {sum(truth) / len(truth):.3f} steps a window off 8N)")
    differences = [abs(a - b) for a, b in zip(measured, truth)]
    return {
        "count_error_lsb": comparator.worst_difference(measured, truth),
        "windows": len(truth),
        "windows_off_by_one": sum(1 for value in differences if value == 1),
        "q_min_lsb": min(measured),
        "q_max_lsb": max(measured),
        "offset_steps_per_window": (counted[-1] - counted[0]) / len(truth) - 8 * divide,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ruban.comparator_bench", description=__doc__)
    parser.add_argument("--corner", help="run outside signoff at this corner")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--divide", type=int, default=DIVIDE)
    args = parser.parse_args(argv)
    chosen = sim.corner(args.corner, args.vdd, args.temp) if args.corner else None
    if chosen is None and sim.signoff_header() is None:
        parser.error("give --corner outside a signoff run")
    if not 8 <= args.divide <= 12:
        parser.error("--divide must lie in 8 to 12")
    tag = sim.corner_tag(args.corner or "signoff", args.vdd, args.temp)
    folder = Path(os.environ.get("SIGNOFF_DIR") or sim.ROOT / "build" / "comparator" / tag)

    started = time.monotonic()
    params = {"ndiv": args.divide, "f_ref": REFERENCE, "offset_steps": OFFSET_STEPS, "windows": WINDOWS}
    try:
        text = sim.assemble(DECK, chosen, CELLS if chosen is not None else (), params)
        # at fast the search takes seven passes and the run about 650 ns, which took 1800 s of
        # wall time on a loaded machine; the bench's own limit stays under signoff's 60 minutes
        log = sim.run(text, folder / "run", timeout=3300)
        search = sim.parse_figures(log)
        for name in ("code", "vctrl_mv", "search_f_mhz", "target_f_mhz", "windows_from_s"):
            if name not in search:
                raise measure.MeasurementError(f"the deck printed no {name}")
        figures = figures_from(folder / "run", supply(chosen), args.divide, search["windows_from_s"])
    except (sim.SimulationError, measure.MeasurementError, KeyError) as error:
        print(f"comparator bench failed: {error}", file=sys.stderr)
        log_path = folder / "run" / "ngspice.log"
        if log_path.exists():
            for line in log_path.read_text(errors="replace").splitlines():
                if line.startswith("search_"):
                    print(line, file=sys.stderr)
        return 1
    figures.update(divide=args.divide, code=search["code"], vctrl_mv=search["vctrl_mv"],
                   ring_mhz=search["search_f_mhz"], target_mhz=search["target_f_mhz"])
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {sim.cpu_seconds():.0f}")
    print(f"wall_s = {time.monotonic() - started:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
