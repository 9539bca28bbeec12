"""Input offset and delay spread of the phase buffer over mismatch samples.

The offset comes from a DC sweep around vring/2, taken both ways so that any
hysteresis shows. The delay is taken on a full-swing differential edge of the
given crossing slope, so its sigma times the slope is the whole offset that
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


def tag(slope):
    return f"{slope:g}".replace(".", "p")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ruban.phase_buf", description=__doc__)
    sim.corner_arguments(parser, default="slow")
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--vring", type=float, default=0.6, help="ring supply in V; the pair crosses at vring/2")
    parser.add_argument("--slope", type=float, action="append", help="differential crossing slope in mV/ps, repeatable")
    args = parser.parse_args(argv)

    chosen, corner_tag = sim.chosen_corner(parser, args)
    folder = sim.ROOT / "build" / "phase_buf_offset" / f"{corner_tag}-{args.vring:g}V"
    slopes = args.slope or [7.0, 10.0]
    offsets, hysteresis, static = [], [], []
    rises = {slope: [] for slope in slopes}
    falls = {slope: [] for slope in slopes}
    try:
        for seed in range(1, args.samples + 1):
            text = sim.assemble(OFFSET_DECK, chosen, ["phase_buf"], {"vring": args.vring}, seed, mismatch=True)
            log = sim.run(text, folder / f"offset{seed}")
            offsets.append(figure(log, "offset_mv"))
            hysteresis.append(figure(log, "hysteresis_mv"))
            static.append(figure(log, "static_ua"))
            for slope in slopes:
                text = sim.assemble(DELAY_DECK, chosen, ["phase_buf", "clock_buf"],
                                    {"vring": args.vring, "slope": slope}, seed, mismatch=True)
                log = sim.run(text, folder / f"delay{seed}-{tag(slope)}")
                rises[slope].append(figure(log, "delay_ps"))
                falls[slope].append(figure(log, "delay_fall_ps"))
        mean, sigma = spread(offsets)
        timing = {slope: (spread(rises[slope]), spread(falls[slope])) for slope in slopes}
    except (sim.SimulationError, measure.MeasurementError) as failure:
        print(f"buffer run failed: {failure}", file=sys.stderr)
        return 1
    print(f"offset_mean_mv = {mean:.3f}")
    print(f"offset_sigma_mv = {sigma:.3f}")
    print(f"hysteresis_max_mv = {max(abs(value) for value in hysteresis):.3f}")
    print(f"static_max_ua = {max(static):.2f}")
    for slope, ((rise, rise_sigma), (fall, fall_sigma)) in timing.items():
        print(f"delay_slope{tag(slope)}_ps = {rise:.2f}")
        print(f"delay_sigma_slope{tag(slope)}_ps = {rise_sigma:.3f}")
        print(f"delay_fall_slope{tag(slope)}_ps = {fall:.2f}")
        print(f"delay_fall_sigma_slope{tag(slope)}_ps = {fall_sigma:.3f}")
        print(f"offset_at_speed_slope{tag(slope)}_mv = {max(rise_sigma, fall_sigma) * slope:.3f}")
    print(f"cpu_s = {sim.cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
