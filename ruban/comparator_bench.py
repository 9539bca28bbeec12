"""Count error of the counting comparator on transistors at one corner.

The ring, its control and bias, the buffers, divider and sampler run with the
ring a fraction of a phase step a window off 8N times the reference, so that
the reference moves across both capture edges. The controller's fcomp, run
under Icarus on the words sampled at each reference edge, gives Q, which is
compared with the phase steps counted in the waveform over the same window.
A first run finds the code and vctrl and writes the state at its end. The
windows then run as parts side by side, each continuing from that state with
the reference delayed by its share of the windows' phase travel, so that
together they sweep the reference across every phase position once.
"""

import argparse
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from ruban import comparator, loop, measure, sim

CELLS = ["bias", "ring", "ring_ctrl", "phase_buf", "clock_buf", "divider", "sampler"]
DECK = sim.ROOT / "bench" / "comparator.sp"
REFERENCE = 50e6
DIVIDE = 8
# twelve windows 0.875 step apart, 10.5 steps of travel, sample every phase
# position at least once and cross both capture phases, with room for the search
# leaving the ring up to 0.05 step a window off its aim; twenty at 0.45 step ran
# 20/11 times the simulated time of eleven
OFFSET_STEPS = 0.875
WINDOWS = 12
# three parts of four windows each after the shared search
PARTS = 3
# words are read where the controller's flops take them, just before the next edge
READ_AT = 0.9
CAPTURE_PHASES = (0, 4)
RUN_TIMEOUT = 9600
KICK = ".ic v(vctrl)={vctrl} v(p0)=0.6 v(p4)=0 v(p2)=0.3 v(p6)=0.3\n"
# the reference's own nodes, left out of a part's start so that its source starts it
REFERENCE_NODE = re.compile(r"^x?ref(?:[._]|$)", re.I)
SEARCH_START_V = 0.6
# the ring's map at typical, vctrl 600 mV: band 0 at fine code 0, ratio a band and over the fine range
MAP_BAND0_MHZ = 230.6
MAP_BAND_RATIO = 1.161
MAP_FINE_RATIO = 1.286
# the ring at one code against typical, by process: the geometric mean of band 0's
# bottom and band 7's top at slow and fast over typical (ring bench, whole run at
# commit 61bb17e), so that the search starts a pass or two nearer its code
MAP_SCALE = {"tt": 1.0, "ss": 0.825, "ff": 1.232}


def map_scale(chosen):
    process = chosen["process"] if chosen is not None else os.environ["SIGNOFF_PROCESS"]
    if process not in MAP_SCALE:
        raise measure.MeasurementError(f"no ring map scale for process {process!r}")
    return MAP_SCALE[process]


def supply(chosen):
    if chosen is not None:
        return chosen["vdd"]
    return float(os.environ["SIGNOFF_VDD"])


def start_code(target_mhz):
    """Code on the ring's map for the target, in the band whose middle lies nearest it."""
    bands = math.log(target_mhz / MAP_BAND0_MHZ) / math.log(MAP_BAND_RATIO)
    band = min(7, max(0, round(bands - 0.5 * math.log(MAP_FINE_RATIO) / math.log(MAP_BAND_RATIO))))
    fine = 31 * math.log(target_mhz / (MAP_BAND0_MHZ * MAP_BAND_RATIO ** band)) / math.log(MAP_FINE_RATIO)
    return 32 * band + min(31, max(0, round(fine)))


def reference_delay(part, divide, parts=PARTS):
    """Delay of the reference in one part, which moves the ring by that part's share of the windows' travel."""
    target = REFERENCE * (divide + OFFSET_STEPS / 8)
    return part * (WINDOWS // parts) * OFFSET_STEPS / (8 * target)


def part_start(state):
    """The search's end state for a part: every node but the reference's own.

    The state is read as the loop bench reads a saved state, so that an
    unreadable line fails.
    """
    voltages = loop.saved_voltages(state)
    if "vctrl" not in voltages:
        raise measure.MeasurementError("the search's state holds no vctrl")
    kept = {node: value for node, value in voltages.items() if not REFERENCE_NODE.match(node)}
    if len(kept) == len(voltages):
        raise measure.MeasurementError("the search's state holds no reference node")
    return "".join(f".ic v({node}) = {value:.9g}\n" for node, value in kept.items())


def figures_from(folder, vdd, divide, windows_from):
    """Counts of fcomp and of the waveform over every window after the search."""
    return combined([half_counts(folder, vdd, divide, windows_from)], divide)


def half_counts(folder, vdd, divide, windows_from):
    """fcomp's and the waveform's counts of one run's windows, and which capture phases the reference crossed."""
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
    crossed = {phase for phase in CAPTURE_PHASES if comparator.crosses(edges[phase], instants, divide)}
    return measured, truth, crossed


def combined(halves, divide):
    """Figures over the windows of every run; each capture phase must be crossed in one of them."""
    measured = [count for half in halves for count in half[0]]
    truth = [count for half in halves for count in half[1]]
    crossed = set().union(*(half[2] for half in halves))
    if len(measured) != len(truth):
        raise measure.MeasurementError(f"{len(measured)} measured and {len(truth)} counted windows")
    for phase in CAPTURE_PHASES:
        if phase not in crossed:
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
        "offset_steps_per_window": sum(truth) / len(truth),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ruban.comparator_bench", description=__doc__)
    sim.corner_arguments(parser)
    parser.add_argument("--divide", type=int, default=DIVIDE)
    args = parser.parse_args(argv)
    chosen, tag = sim.chosen_corner(parser, args)
    if not 8 <= args.divide <= 12:
        parser.error("--divide must lie in 8 to 12")
    folder = Path(os.environ.get("SIGNOFF_DIR") or sim.ROOT / "build" / "comparator" / tag)

    started = time.monotonic()
    target_mhz = REFERENCE * (args.divide + OFFSET_STEPS / 8) / 1e6

    try:
        first_code = start_code(target_mhz / map_scale(chosen))
    except measure.MeasurementError as error:
        print(f"comparator bench failed: {error}", file=sys.stderr)
        return 1

    params = {"ndiv": args.divide, "f_ref": REFERENCE, "offset_steps": OFFSET_STEPS}

    def run(name, start_state, **extra):
        run_folder = folder / name
        run_folder.mkdir(parents=True, exist_ok=True)
        (run_folder / "start.ic").write_text(start_state)
        text = sim.assemble(DECK, chosen, CELLS if chosen is not None else (), dict(params, **extra))
        # the run's own limit stays under the bench's time-out in signoff/ruban.toml
        return sim.parse_figures(sim.run(text, run_folder, timeout=RUN_TIMEOUT))

    def part(index):
        found = run(f"part{index}", start, windows=WINDOWS // PARTS, code_start=int(search["code"]),
                    vctrl_start=f"{search['vctrl_mv'] / 1e3:.6f}", part=index,
                    ref_delay=f"{reference_delay(index, args.divide):.6e}")
        if "windows_from_s" not in found:
            raise measure.MeasurementError(f"part {index} printed no windows_from_s")
        return half_counts(folder / f"part{index}", supply(chosen), args.divide, found["windows_from_s"])

    try:
        search = run("search", KICK.format(vctrl=SEARCH_START_V), windows=0, code_start=first_code,
                     vctrl_start=SEARCH_START_V, part=-1, ref_delay=0)
        for name in ("code", "vctrl_mv", "search_f_mhz", "target_f_mhz", "search_passes"):
            if name not in search:
                raise measure.MeasurementError(f"the search printed no {name}")
        start = part_start((folder / "search" / "state.ic").read_text())
        with ThreadPoolExecutor(max_workers=PARTS) as pool:
            counts = list(pool.map(part, range(PARTS)))
        figures = combined(counts, args.divide)
    except (sim.SimulationError, measure.MeasurementError, KeyError, OSError) as error:
        print(f"comparator bench failed: {error}", file=sys.stderr)
        log_path = folder / "search" / "ngspice.log"
        if log_path.exists():
            for line in log_path.read_text(errors="replace").splitlines():
                if line.startswith("search_"):
                    print(line, file=sys.stderr)
        return 1
    figures.update(divide=args.divide, code=search["code"], vctrl_mv=search["vctrl_mv"],
                   ring_mhz=search["search_f_mhz"], target_mhz=search["target_f_mhz"],
                   search_passes=search["search_passes"], parts=PARTS)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {sim.cpu_seconds():.0f}")
    print(f"wall_s = {time.monotonic() - started:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
