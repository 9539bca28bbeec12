"""Logic bench: the controller in Icarus, closed around a behavioural ring,
divider, sampler and analog loop (bench/logic/tb_logic.sv).

No process corner bears on it, so --corner is accepted and changes nothing.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from ruban import sim
from ruban.measure import MeasurementError

BENCH = sim.ROOT / "bench" / "logic"
SOURCES = [BENCH / "ring_sampler.sv", BENCH / "tb_logic.sv"]
TOP = "tb_logic"
FIGURES = ("cases", "failures", "unknown_outputs")
DIVIDES = range(8, 13)
WINDOWS = "windows_to_fine"
CASE = re.compile(r"^case (\S+) (pass|FAIL)( |$)")
END = "end of bench"


def sources():
    rtl = sorted((sim.ROOT / "rtl").glob("*.sv"))
    missing = [str(path) for path in SOURCES if not path.is_file()]
    if missing:
        raise sim.SimulationError(f"bench sources missing: {', '.join(missing)}")
    if not rtl:
        raise sim.SimulationError("no controller sources under rtl/")
    return SOURCES + rtl


def summary(log):
    """Figures of one bench log, after checking them against its case and FAIL lines.

    The log must reach its end line and print each figure exactly once as a
    whole number; the case lines must be as many as the cases figure, and the
    FAIL lines as many as the failures figure. The windows to the fine step are
    printed for each N, and their worst is added.
    """
    lines = log.splitlines()
    if END not in lines:
        raise MeasurementError("the bench log has no end line, so the simulation did not finish")
    figures = {}
    for line in lines:
        match = sim.FIGURE.match(line)
        if not match:
            continue
        name, value = match.group(1), float(match.group(2))
        if name in figures:
            raise MeasurementError(f"{name} printed twice")
        figures[name] = value
    counts = FIGURES + tuple(f"{WINDOWS}_n{divide}" for divide in DIVIDES)
    for name in counts:
        if name not in figures:
            raise MeasurementError(f"the bench log has no {name}")
        if figures[name] < 0 or figures[name] != int(figures[name]):
            raise MeasurementError(f"{name} = {figures[name]} is not a count")

    cases = [line for line in lines if line.startswith("case ")]
    matches = [CASE.match(line) for line in cases]
    garbled = [line for line, match in zip(cases, matches) if match is None]
    if garbled:
        raise MeasurementError(f"unreadable case line: {garbled[0]!r}")
    if len(cases) != figures["cases"]:
        raise MeasurementError(f"{len(cases)} case lines for cases = {figures['cases']:g}")
    names = [match.group(1) for match in matches]
    if len(set(names)) != len(names):
        raise MeasurementError("a case name is repeated")
    failed_lines = sum(1 for line in lines if line.startswith("FAIL"))
    if failed_lines != figures["failures"]:
        raise MeasurementError(f"{failed_lines} FAIL lines for failures = {figures['failures']:g}")
    failed_cases = sum(1 for match in matches if match.group(2) == "FAIL")
    if (failed_cases > 0) != (figures["failures"] > 0):
        raise MeasurementError(f"{failed_cases} failed cases for failures = {figures['failures']:g}")

    result = {name: int(figures[name]) for name in counts}
    result[WINDOWS] = max(result[f"{WINDOWS}_n{divide}"] for divide in DIVIDES)
    result["failed_cases"] = failed_cases
    return result


def run(folder):
    """Compile and run the bench in folder; return the simulator's log."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise sim.SimulationError(f"{tool} is not installed")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / f"{TOP}.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-I", str(BENCH), "-o", str(program), "-s", TOP, *map(str, sources())],
        cwd=sim.ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
    )
    (folder / "iverilog.log").write_text(compiled.stdout)
    if compiled.returncode != 0:
        raise sim.SimulationError(f"iverilog failed (exit {compiled.returncode}):\n{compiled.stdout[-2000:]}")
    simulated = subprocess.run(
        ["vvp", "-n", str(program)], cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
    )
    (folder / "vvp.log").write_text(simulated.stdout)
    if simulated.returncode != 0:
        raise sim.SimulationError(f"vvp failed (exit {simulated.returncode}):\n{simulated.stdout[-2000:]}")
    return simulated.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ruban.logic", description=__doc__)
    parser.add_argument("--corner", help="accepted for symmetry with the other benches")
    args = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR") or sim.ROOT / "build" / "logic")
    try:
        if args.corner:
            sim.corner(args.corner)
        log = run(folder)
        figures = summary(log)
    except (sim.SimulationError, MeasurementError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1
    for line in log.splitlines():
        if line.startswith(("case ", "FAIL")):
            print(line)
    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"cpu_s = {sim.cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
