"""Datasheet plots from bench runs: the ring's tuning curves over bands and
corners, the model's cold start and the phase noise of each source."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from ruban import jitter, model, ring
from ruban.measure import MeasurementError

CORNERS = ("typical", "slow", "fast")
BANDS = 8
FINE_CODES = 32
DIVIDE = 12
GENERATED = {"Software": "python3 -m ruban.plots (make plots)",
             "Description": "generated from bench runs, see doc/datasheet.rst"}
POINT = re.compile(r"^f_m(\d)_n(\d+)_v(\d+) = ([-+0-9.eE]+)$")


def ring_points(path):
    """Ring frequencies in MHz by (band, fine code, vctrl in mV) from the ring bench's printout."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    points = {}
    for line in lines:
        found = POINT.match(line.strip())
        if found:
            band, fine, millivolts = (int(found.group(index)) for index in (1, 2, 3))
            points[band, fine, millivolts] = float(found.group(4))
    return points


def tuning_curves(points, millivolts=ring.ACQUISITION_MV):
    """Fine codes and frequencies of every band at one vctrl, each band with both ends of its fine range."""
    curves = {}
    for band in range(BANDS):
        fine = sorted(code for (m, code, mv) in points if m == band and mv == millivolts)
        if not fine or fine[0] != 0 or fine[-1] != FINE_CODES - 1:
            raise MeasurementError(f"band {band} lacks fine code 0 or {FINE_CODES - 1} at {millivolts} mV")
        curves[band] = (np.array(fine), np.array([points[band, code, millivolts] for code in fine]))
    return curves


def lock_transient(folder, ndiv=DIVIDE, f_ref=model.F_REF):
    """Time, controller code, vctrl and the phase error at each reference edge of a cold start."""
    folder = Path(folder)
    events = model.read_vcd(folder / "loop.vcd")
    vectors = model.read_raw(folder / "loop.raw")
    # the deck stops the ring a while after lock, and what follows is no part of the start
    until = model.stop_time(events, model.AFTER_LOCK, model.NEVER)
    if until is not None:
        events, vectors = model.truncate(events, vectors, until)
    ref = model.transitions(events, "ref", "1")
    if len(ref) < 2:
        raise MeasurementError(f"{folder}: fewer than two reference edges")
    codes = np.array([model.code_at(events, moment) for moment in ref])
    errors = model.phase_errors(ref, model.transitions(events, "fb", "1"), f_ref)
    locked = model.transitions(events, "lock", "1")
    return {"ref": ref, "code": codes, "error": errors, "time": vectors["time"], "vctrl": vectors["vctrl"],
            "lock": float(locked[0]) if len(locked) else None}


def plot_tuning(curves_by_corner, path):
    import matplotlib.pyplot as pyplot
    figure, axis = pyplot.subplots(figsize=(6.4, 4.0), dpi=100)
    styles = {"typical": "-", "slow": "--", "fast": ":"}
    for corner, curves in curves_by_corner.items():
        for band, (fine, mhz) in curves.items():
            axis.plot(band * FINE_CODES + fine, mhz, styles[corner], color=f"C{band}",
                      label=corner if band == 0 else None)
    axis.axhspan(400, 600, color="0.9", zorder=0)
    axis.set_xlabel("code 32 m + n (vctrl at 0.6 V)")
    axis.set_ylabel("ring frequency (MHz)")
    axis.set_yscale("log")
    axis.legend(title="corner", loc="upper left")
    axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, metadata=GENERATED)
    pyplot.close(figure)


def plot_lock(transient, path):
    import matplotlib.pyplot as pyplot
    figure, axes = pyplot.subplots(3, 1, figsize=(6.4, 5.6), dpi=100, sharex=True)
    axes[0].step(transient["ref"] * 1e6, transient["code"], where="post")
    axes[0].set_ylabel("code 32 m + n")
    axes[1].plot(transient["time"] * 1e6, transient["vctrl"])
    axes[1].set_ylabel("vctrl (V)")
    axes[2].plot(transient["ref"] * 1e6, transient["error"] * 1e9, ".", markersize=2)
    axes[2].set_ylabel("fb - ref (ns)")
    axes[2].set_xlabel("time from power-up (us)")
    if transient["lock"] is not None:
        for axis in axes:
            axis.axvline(transient["lock"] * 1e6, color="0.5", linestyle="--")
    for axis in axes:
        axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, metadata=GENERATED)
    pyplot.close(figure)


def plot_noise(f_out, offsets, columns, path):
    import matplotlib.pyplot as pyplot
    figure, axis = pyplot.subplots(figsize=(6.4, 4.0), dpi=100)
    for name, values in columns.items():
        axis.semilogx(offsets, values, color="k" if name == "total" else None,
                      linewidth=2 if name == "total" else 1, label=name)
    # a source far below the total is left at the bottom edge
    axis.set_ylim(float(np.min(columns["total"])) - 50, float(np.max(columns["total"])) + 10)
    axis.set_xlabel("offset frequency (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title(f"estimate from .noise and impulse sensitivity, {f_out / 1e6:.0f} MHz", fontsize=9)
    axis.legend(loc="lower left", fontsize=8)
    axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, metadata=GENERATED)
    pyplot.close(figure)


def bench_log(run, bench, corner):
    """The printout of one bench at one corner in a signoff sim output folder."""
    path = Path(run) / "spec" / bench / corner / "command.log"
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ruban.plots", description=__doc__)
    parser.add_argument("runs", type=Path, help="folder with ring_CORNER and model_typical signoff sim outputs")
    parser.add_argument("--out", type=Path, default=Path("doc/img"))
    args = parser.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)
    try:
        curves = {corner: tuning_curves(ring_points(bench_log(args.runs / f"ring_{corner}", "ring", corner)))
                  for corner in CORNERS}
        model_run = args.runs / "model_typical" / "spec" / "model" / "typical"
        transient = lock_transient(model_run / f"coldstart_{DIVIDE}")
        f_out, offsets, columns = jitter.read_phase_noise(model_run / "jitter" / jitter.PHASE_NOISE)
    except MeasurementError as error:
        print(f"plots failed: {error}", file=sys.stderr)
        return 1
    plot_tuning(curves, args.out / "tuning.png")
    plot_lock(transient, args.out / "lock.png")
    plot_noise(f_out, offsets, columns, args.out / "phase_noise.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
