"""Input offset and delay spread of the phase buffer over mismatch samples.

The offset comes from a DC sweep. The delay is taken on a differential sine of
the given crossing slope, so its sigma times the slope is the whole offset that
the buffer shows at speed, later stages included.
"""

import argparse
import statistics
import sys

from ruban import measure, sim

OFFSET_DECK = sim.ROOT / "bench" / "phase_buf_offset.sp"
DELAY_DECK = sim.ROOT / "bench" / "phase_buf_delay.sp"


def figure(log, name):
    figures = sim.parse_figures(log)
    if name not in figures:
        raise measure.MeasurementError(f"the run printed no {name}: a measure found nothing")
    return figures[name]


def spread(values):
    """Mean and sample sigma; two samples at least."""
    values = [float(value) for value in values]
    if len(values) < 2:
        raise measure.MeasurementError("a sigma needs two samples")
    return statistics.fmean(values), statistics.stdev(values)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ruban.phase_buf", description=__doc__)
    parser.add_argument("--corner", default="slow")
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--cm", type=float, default=0.6, help="input common mode in V")
    parser.add_argument("--slope", type=float, action="append", help="crossing slope in mV/ps, repeatable")
    args = parser.parse_args(argv)

    chosen = sim.corner(args.corner)
    folder = sim.ROOT / "build" / "phase_buf_offset" / args.corner
    slopes = args.slope or [1.0, 2.0]
    offsets = []
    delays = {slope: [] for slope in slopes}
    try:
        for seed in range(1, args.samples + 1):
            text = sim.assemble(OFFSET_DECK, chosen, ["phase_buf"], {"cm": args.cm}, seed, mismatch=True)
            offsets.append(figure(sim.run(text, folder / f"offset{seed}"), "offset_mv"))
            for slope in slopes:
                text = sim.assemble(DELAY_DECK, chosen, ["phase_buf"], {"cm": args.cm, "slope": slope}, seed,
                                    mismatch=True)
                delays[slope].append(figure(sim.run(text, folder / f"delay{seed}"), "delay_ps"))
        mean, sigma = spread(offsets)
        timing = {slope: spread(values) for slope, values in delays.items()}
    except (sim.SimulationError, measure.MeasurementError) as failure:
        print(f"buffer run failed: {failure}", file=sys.stderr)
        return 1
    print(f"offset_mean_mv = {mean:.3f}")
    print(f"offset_sigma_mv = {sigma:.3f}")
    for slope, (delay, jitter) in timing.items():
        tag = f"{slope:g}".replace(".", "p")
        print(f"delay_slope{tag}_ps = {delay:.2f}")
        print(f"delay_sigma_slope{tag}_ps = {jitter:.3f}")
        print(f"offset_at_speed_slope{tag}_mv = {jitter * slope:.3f}")
    print(f"cpu_s = {sim.cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
