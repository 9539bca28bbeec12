"""Controller flow: ruban_ctrl through the kit's OpenROAD flow from scratch,
then OpenSTA on the routed design at the slow and the fast Liberty corner,
one corner at a time, with the flow's extracted parasitics. The routed
netlist is then simulated in Icarus around the logic bench's behavioural
loop at N = 12, and OpenSTA gives its power from that activity, in lock and
over the start-up.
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

FLOW = sim.ROOT / "flow"
CONFIG = FLOW / "config.mk"
SDC = FLOW / "ruban_ctrl.sdc"
TIMING = FLOW / "timing.tcl"
POWER = FLOW / "power.tcl"
DESIGN = "ruban_ctrl"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")
# the flow names its Liberty files by these prefixes
LIBERTY_NAMES = {"typical": "TYP", "slow": "SLOW", "fast": "FAST"}
POWER_CORNERS = ("typical", "slow", "fast")
WINDOWS = ("lock", "startup")
FLOW_FOLDERS = ("logs", "objects", "reports", "results")
FLOW_TIMEOUT = 3600
STA_TIMEOUT = 600

BENCH = sim.ROOT / "bench" / "logic"
BENCH_SOURCES = (BENCH / "ring_sampler.sv", BENCH / "tb_power.sv")
BENCH_TOP = "tb_power"
SCOPE = "tb_power/dut"
CELL_MODELS = ("sg13g2_stdcell.v", "sg13g2_udp.v")
BENCH_END = "end of bench"
# a smaller annotated share means that the VCD and the netlist disagree on names
ANNOTATED_LEAST = 0.9

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SLACK = re.compile(r"^worst slack (max|min) (\S+)$")
SECTION = re.compile(r"^== (\w+)$")
ROUTE = re.compile(rf"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
ANTENNA = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$")
AREA = re.compile(rf"^Design area ({NUMBER}) um\^2 ({NUMBER})% utilization\.$")
CELL_ROW = re.compile(rf"^\s+(\S.*?)\s+(\d+)\s+({NUMBER})$")
UNANNOTATED = re.compile(r"^Found (\d+) (partially )?unannotated drivers\.$")
POWER_TOTAL = re.compile(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+100\.0%$")
POWER_UNIT = re.compile(r"^\s+Power\s+Power\s+Power\s+Power \(Watts\)$")
VCD_PINS = re.compile(r"^Annotated (\d+) pin activities\.$")
ANNOTATION_ROW = re.compile(r"^(vcd|saif|input|unannotated)\s+(\d+)$")
TRACE = re.compile(r"^trace \d+ [0-9a-f]{2} [0-9a-f]{2} [0-9a-f]{2} [0-9a-f] [01]{7}$")
# Icarus skips the specify blocks of the kit's cell models, with this notice for some
MODEL_NOTICE = re.compile(r"^\S+: sorry: ifnone with an edge-sensitive path is not supported\.$")
# the tree builder's dummy loads drive no net, so they have no parasitics
DUMMY_LOAD = re.compile(r"^clkload\d+/\w+$")


class FlowError(RuntimeError):
    pass


# report parsers

def worst(values):
    """The least of the figures of every corner."""
    values = list(values)
    if not values:
        raise MeasurementError("no corner gave a figure")
    return min(values)


def slacks(text):
    """Worst setup (max) and hold (min) slack in ns from OpenSTA's report_worst_slack lines."""
    found = {}
    for line in text.splitlines():
        match = SLACK.match(line.strip())
        if not match:
            continue
        kind, value = match.groups()
        if kind in found:
            raise MeasurementError(f"worst {kind} slack reported twice")
        if not re.fullmatch(NUMBER, value):
            raise MeasurementError(f"worst {kind} slack is {value!r}, not a number")
        found[kind] = float(value)
    for kind in ("max", "min"):
        if kind not in found:
            raise MeasurementError(f"no worst {kind} slack in the timing report")
    return {"setup": found["max"], "hold": found["min"]}


def sections(output, needed=("annotation", "check_setup", "slack", "paths", "end")):
    """A script's output split at its '== name' markers, of which the needed ones must be there."""
    parts = {}
    name = None
    for line in output.splitlines():
        match = SECTION.match(line)
        if match:
            name = match.group(1)
            if name in parts:
                raise MeasurementError(f"section {name} printed twice")
            parts[name] = []
        elif name is not None:
            parts[name].append(line)
    for name in needed:
        if name not in parts:
            raise MeasurementError(f"the OpenSTA run stopped before its {name} section")
    return {key: "\n".join(lines) for key, lines in parts.items()}


def unannotated(text):
    """Drivers without parasitics, other than the tree builder's dummy loads."""
    counts = {}
    listed = []
    for line in text.splitlines():
        match = UNANNOTATED.match(line.strip())
        if match:
            counts["partial" if match.group(2) else "whole"] = int(match.group(1))
        elif line.strip():
            listed.append(line.strip())
    if set(counts) != {"whole", "partial"}:
        raise MeasurementError("the parasitic annotation report has no driver counts")
    if len(listed) != counts["whole"] + counts["partial"]:
        raise MeasurementError(f"{len(listed)} drivers listed for {counts['whole'] + counts['partial']} counted")
    return [name for name in listed if not DUMMY_LOAD.match(name)]


def quiet(output):
    """An OpenSTA run's output, which must have no warning and no error."""
    bad = [line for line in output.splitlines() if line.startswith(("Warning", "Error"))]
    if bad:
        raise MeasurementError(f"the OpenSTA run printed {bad[0]!r}")
    return output


def timing_figures(output):
    """Slacks of one corner's timing run, after checking its parasitics and constraints."""
    parts = sections(quiet(output))
    missing = unannotated(parts["annotation"])
    if missing:
        raise MeasurementError(f"{len(missing)} drivers without parasitics, {missing[0]} first")
    setup_lines = [line for line in parts["check_setup"].splitlines() if line.strip()]
    if setup_lines:
        raise MeasurementError(f"check_setup found {setup_lines[0]!r}")
    return slacks(parts["slack"])


def tagged(lines, tag, pattern):
    """First group of every line that starts with tag, each of which must match pattern."""
    found = []
    for line in lines:
        if line.startswith(tag):
            match = pattern.match(line)
            if not match:
                raise MeasurementError(f"unreadable line {line!r}")
            found.append(match.group(1))
    return found


def finished(lines, tag):
    """The step's time line follows the last line with tag, so that the last count is its final one."""
    ends = [index for index, line in enumerate(lines) if line.startswith("Elapsed time:")]
    counted = [index for index, line in enumerate(lines) if line.startswith(tag)]
    if not ends or (counted and counted[-1] > ends[-1]):
        raise MeasurementError("the route log does not end with the step's time line")


def route_violations(log):
    """Violations left by the detailed router, from the last count in its log."""
    lines = log.splitlines()
    finished(lines, "[INFO DRT-0199]")
    if "[INFO DRT-0198] Complete detail routing." not in lines:
        raise MeasurementError("the route log has no end of detailed routing")
    counts = tagged(lines, "[INFO DRT-0199]", ROUTE)
    if not counts:
        raise MeasurementError("the route log gives no violation count")
    return int(counts[-1])


def drc_markers(report):
    """Violations listed in the detailed router's DRC report."""
    return sum(1 for line in report.splitlines() if line.strip().startswith("violation type:"))


def antenna_violations(log):
    """Nets that break the antenna rule at the route log's last check."""
    lines = log.splitlines()
    finished(lines, "[INFO ANT-0002]")
    counts = tagged(lines, "[INFO ANT-0002]", ANTENNA)
    if not counts:
        raise MeasurementError("the route log has no antenna check")
    return int(counts[-1])


def design_area(log):
    """Standard-cell area in um2 from the final report's report_design_area line."""
    areas = [float(area) for area in tagged(log.splitlines(), "Design area", AREA)]
    if not areas:
        raise MeasurementError("the final report log has no design area")
    return areas[-1]


def cell_count(log):
    """Cells of the routed design less fill, from the final report's cell type report."""
    lines = log.splitlines()
    headings = [index for index, line in enumerate(lines) if line.startswith("Cell type report:")]
    if not headings:
        raise MeasurementError("the final report log has no cell type report")
    rows = {}
    for line in lines[headings[-1] + 1:]:
        match = CELL_ROW.match(line)
        if not match:
            break
        rows[match.group(1)] = int(match.group(2))
    if "Total" not in rows:
        raise MeasurementError("the cell type report has no total")
    cells = rows["Total"] - rows.get("Fill cell", 0)
    if cells <= 0 or sum(count for name, count in rows.items() if name != "Total") != rows["Total"]:
        raise MeasurementError("the cell type report's rows do not add up to its total")
    return cells


def power_total(match, where):
    """Total power in W of a report_power Total row, whose parts must add up to it."""
    internal, switching, leakage, total = map(float, match.groups())
    if abs(internal + switching + leakage - total) > 0.02 * total:
        raise MeasurementError(f"the power parts at {where} do not add up to {total:g} W")
    return total


def power(report):
    """Total power in W at each corner of the final report's report_power section, at the default activity."""
    lines = report.splitlines()
    stripped = [line.strip() for line in lines]
    if "finish report_power" not in stripped:
        raise MeasurementError("the final report has no report_power section")
    found = {}
    corner = None
    for line in stripped[stripped.index("finish report_power") + 1:]:
        if line.startswith("====="):
            break
        if line.startswith("Corner:"):
            corner = line.split(":", 1)[1].strip()
            if corner in found:
                raise MeasurementError(f"power reported twice at {corner}")
            continue
        match = POWER_TOTAL.match(line)
        if match:
            if corner is None:
                raise MeasurementError("a power total with no corner")
            found[corner] = power_total(match, corner)
            corner = None
    missing = [name for name in CORNERS if name not in found]
    if missing:
        raise MeasurementError(f"no total power at {', '.join(missing)}")
    return found


def activity_annotation(activity, annotation):
    """Pins annotated from the VCD and all pins, from read_vcd and report_activity_annotation."""
    read = [int(match.group(1)) for match in map(VCD_PINS.match, activity.splitlines()) if match]
    if len(read) != 1:
        raise MeasurementError("read_vcd gives no count of annotated pins")
    rows = {}
    listed = None
    for line in annotation.splitlines():
        match = ANNOTATION_ROW.match(line.strip())
        if listed is not None:
            if line.strip():
                listed.append(line.strip())
        elif line.strip() == "Unannotated pins:":
            listed = []
        elif match:
            if match.group(1) in rows:
                raise MeasurementError(f"{match.group(1)} pins counted twice")
            rows[match.group(1)] = int(match.group(2))
        elif line.strip():
            raise MeasurementError(f"unreadable annotation line {line.strip()!r}")
    if "vcd" not in rows or "unannotated" not in rows or listed is None:
        raise MeasurementError("the activity annotation report has no vcd or unannotated count")
    if rows["vcd"] != read[0]:
        raise MeasurementError(f"read_vcd annotated {read[0]} pins, the report counts {rows['vcd']}")
    if len(listed) != rows["unannotated"]:
        raise MeasurementError(f"{len(listed)} unannotated pins listed for {rows['unannotated']} counted")
    return rows["vcd"], sum(rows.values())


def activity_power(output):
    """Total power in W and the annotated share of one report_power run on a VCD."""
    parts = sections(quiet(output), needed=("activity", "annotation", "power", "end"))
    annotated, pins = activity_annotation(parts["activity"], parts["annotation"])
    share = annotated / pins if pins else 0.0
    if share < ANNOTATED_LEAST:
        raise MeasurementError(f"the VCD annotates {annotated} of {pins} pins")
    lines = parts["power"].splitlines()
    if not any(POWER_UNIT.match(line) for line in lines):
        raise MeasurementError("the power report does not give its unit as watts")
    totals = []
    for line in lines:
        if line.startswith("Total"):
            match = POWER_TOTAL.match(line)
            if not match:
                raise MeasurementError(f"unreadable power total {line!r}")
            totals.append(power_total(match, "the VCD's activity"))
    if len(totals) != 1:
        raise MeasurementError(f"{len(totals)} power totals in the report")
    return {"watts": totals[0], "share": share}


def bench_figures(log, window):
    """Figures and output trace of one tb_power run, which must reach its end line without a failure."""
    lines = log.splitlines()
    if BENCH_END not in lines:
        raise MeasurementError(f"the {window} simulation did not reach its end line")
    failed = [line for line in lines if line.startswith("FAIL")]
    if failed:
        raise MeasurementError(f"the {window} simulation printed {failed[0]!r}")
    figures = {}
    for line in lines:
        match = sim.FIGURE.match(line)
        if match:
            if match.group(1) in figures:
                raise MeasurementError(f"{match.group(1)} printed twice")
            figures[match.group(1)] = float(match.group(2))
    needed = ["failures", "lock_cycles", "window_start_ns", "window_end_ns", "fb_rises"]
    if window == "lock":
        needed.append("window_cycles")
    missing = [name for name in needed if name not in figures]
    if missing:
        raise MeasurementError(f"the {window} simulation gives no {missing[0]}")
    if figures["failures"] != 0:
        raise MeasurementError(f"the {window} simulation counted {figures['failures']:g} failures")
    span = figures["window_end_ns"] - figures["window_start_ns"]
    if span <= 0 or figures["fb_rises"] <= 0:
        raise MeasurementError(f"the {window} window has {span:g} ns and {figures['fb_rises']:g} fb cycles")
    figures["fb_period_ns"] = span / figures["fb_rises"]
    traced = [line for line in lines if line.startswith("trace")]
    garbled = [line for line in traced if not TRACE.match(line)]
    if garbled:
        raise MeasurementError(f"unreadable or unknown trace line {garbled[0]!r}")
    if not traced:
        raise MeasurementError(f"the {window} simulation traced no output")
    figures["trace"] = traced
    return figures


def same_outputs(netlist, rtl):
    """The routed netlist's output trace must repeat the RTL's from its start."""
    for line, expected in zip(netlist, rtl):
        if line != expected:
            raise MeasurementError(f"the routed netlist gives {line!r} where the RTL gives {expected!r}")
    if len(netlist) > len(rtl):
        raise MeasurementError(f"the routed netlist traced {len(netlist)} cycles, the RTL {len(rtl)}")


# runs

def flow_command(work, *targets):
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    makefile = flow_home / "Makefile"
    if not makefile.is_file():
        raise FlowError(f"no flow Makefile at {makefile}")
    return ["make", "-f", str(makefile), f"FLOW_HOME={flow_home}", f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", *targets]


def run_flow(work):
    """The flow from synthesis to the final report, in work and from nothing."""
    for name in FLOW_FOLDERS:
        shutil.rmtree(work / name, ignore_errors=True)
    log = work / "flow.log"
    try:
        with log.open("w") as output:
            done = subprocess.run(flow_command(work, "finish"), cwd=work, stdout=output,
                                  stderr=subprocess.STDOUT, timeout=FLOW_TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise FlowError(f"the flow timed out after {FLOW_TIMEOUT} s, see {log}") from error
    if done.returncode != 0:
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-10:])
        raise FlowError(f"the flow failed (exit {done.returncode}), see {log}:\n{tail}")


def liberty(work, corner):
    """The flow's Liberty file at a corner."""
    name = f"{LIBERTY_NAMES[corner]}_LIB_FILES"
    done = subprocess.run(flow_command(work, "-s", f"print-{name}"), cwd=work, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, timeout=60)
    prefix = f"{name}: "
    lines = [line for line in done.stdout.splitlines() if line.startswith(prefix)]
    if done.returncode != 0 or len(lines) != 1:
        raise FlowError(f"the flow does not give {name}")
    files = lines[0][len(prefix):].split()
    if len(files) != 1 or not Path(files[0]).is_file():
        raise FlowError(f"{name} is {files}, not one Liberty file")
    return files[0]


def flow_file(folder, name):
    path = folder / name
    if not path.is_file():
        raise MeasurementError(f"the flow left no {path}")
    return path


def run_sta(work, results, corner, script, log, what, **extra):
    """OpenSTA running script on the routed netlist and its parasitics at one corner; its output."""
    env = dict(os.environ, FLOW_LIBERTY=liberty(work, corner), FLOW_SDC=str(SDC),
               FLOW_NETLIST=str(flow_file(results, "6_final.v")), FLOW_SPEF=str(flow_file(results, "6_final.spef")),
               **extra)
    try:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], cwd=work, env=env,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=STA_TIMEOUT)
    except subprocess.TimeoutExpired as error:
        raise FlowError(f"OpenSTA timed out after {STA_TIMEOUT} s {what}") from error
    log.write_text(done.stdout)
    if done.returncode != 0:
        raise FlowError(f"OpenSTA failed {what} (exit {done.returncode}), see {log}")
    return done.stdout


def time_corner(work, results, corner):
    """OpenSTA on the routed netlist at one corner; its figures."""
    if shutil.which("sta") is None:
        raise FlowError("sta is not installed")
    return timing_figures(run_sta(work, results, corner, TIMING, work / f"timing_{corner}.log", f"at {corner}"))


def compile_bench(folder, name, design):
    """tb_power compiled against one design's sources; any message but the cell models' notice fails."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise FlowError("iverilog or vvp is not installed")
    program = folder / f"{name}.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-I", str(BENCH), "-o", str(program), "-s", BENCH_TOP,
                           *map(str, BENCH_SOURCES), *map(str, design)],
                          cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / f"{name}_iverilog.log").write_text(done.stdout)
    other = [line for line in done.stdout.splitlines() if line.strip() and not MODEL_NOTICE.match(line)]
    if done.returncode != 0 or other:
        raise FlowError(f"iverilog failed on the {name} bench (exit {done.returncode}): {other[:1]}")
    return program


def simulate(folder, program, window, dump=None):
    """One run of tb_power over a window, with a VCD of the controller where dump is given."""
    arguments = ["vvp", "-n", str(program), f"+window={window}"]
    if dump is not None:
        dump.unlink(missing_ok=True)
        arguments.append(f"+vcd={dump}")
    done = subprocess.run(arguments, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = folder / f"{program.stem}_{window}.log"
    log.write_text(done.stdout)
    if done.returncode != 0:
        raise FlowError(f"vvp failed (exit {done.returncode}), see {log}")
    if dump is not None and not dump.is_file():
        raise FlowError(f"the {window} simulation wrote no {dump}")
    return bench_figures(done.stdout, window)


def cell_models():
    folder = sim.kit_root() / "libs.ref" / "sg13g2_stdcell" / "verilog"
    missing = [name for name in CELL_MODELS if not (folder / name).is_file()]
    if missing:
        raise FlowError(f"no cell model {missing[0]} in {folder}")
    return [folder / name for name in CELL_MODELS]


def power_corner(work, results, corner, dump, fb_period):
    """OpenSTA's report_power on the routed design at one corner with a VCD's activity."""
    output = run_sta(work, results, corner, POWER, work / f"power_{dump.stem}_{corner}.log",
                     f"on {dump.name} at {corner}", FLOW_VCD=str(dump), FLOW_SCOPE=SCOPE,
                     FLOW_FB_PERIOD=f"{fb_period:.4f}")
    return activity_power(output)


def operating_power(work, results):
    """Power of the routed controller from its gate-level activity in lock and over the start-up."""
    if shutil.which("sta") is None:
        raise FlowError("sta is not installed")
    folder = work / "power"
    folder.mkdir(exist_ok=True)
    rtl = compile_bench(folder, "rtl", sorted((sim.ROOT / "rtl").glob("*.sv")))
    netlist = compile_bench(folder, "netlist", [flow_file(results, "6_final.v"), *cell_models()])
    expected = simulate(folder, rtl, "lock")["trace"]
    runs = {window: simulate(folder, netlist, window, folder / f"{window}.vcd") for window in WINDOWS}
    for window in WINDOWS:
        same_outputs(runs[window]["trace"], expected)

    lock = {corner: power_corner(work, results, corner, folder / "lock.vcd", runs["lock"]["fb_period_ns"])
            for corner in POWER_CORNERS}
    startup = power_corner(work, results, "typical", folder / "startup.vcd", runs["startup"]["fb_period_ns"])
    figures = {"power_lock_mw": lock["typical"]["watts"] * 1e3}
    for corner in CORNERS:
        figures[f"power_lock_{corner}_mw"] = lock[corner]["watts"] * 1e3
    figures.update({
        "power_startup_mw": startup["watts"] * 1e3,
        "power_annotated_pct": 100 * min(run["share"] for run in (*lock.values(), startup)),
        "power_window_cycles": runs["lock"]["window_cycles"],
        "power_lock_after_cycles": runs["lock"]["lock_cycles"],
    })
    return figures


def measure(work):
    folder = f"{PLATFORM}/{DESIGN}/base"
    results, reports, logs = (work / kind / folder for kind in ("results", "reports", "logs"))

    slack = {corner: time_corner(work, results, corner) for corner in CORNERS}

    route_log = flow_file(logs, "5_2_route.log").read_text()
    drc = route_violations(route_log)
    markers = drc_markers(flow_file(reports, "5_route_drc.rpt").read_text())
    if markers != drc:
        raise MeasurementError(f"the DRC report lists {markers} violations, the route log {drc}")
    antennas = antenna_violations(route_log)

    final_log = flow_file(logs, "6_report.log").read_text()
    watts = power(flow_file(reports, "6_finish.rpt").read_text())

    figures = {
        "setup_slack_ns": worst(slack[corner]["setup"] for corner in CORNERS),
        "hold_slack_ns": worst(slack[corner]["hold"] for corner in CORNERS),
    }
    for corner in CORNERS:
        figures[f"setup_slack_{corner}_ns"] = slack[corner]["setup"]
        figures[f"hold_slack_{corner}_ns"] = slack[corner]["hold"]
    figures.update({
        "violations": drc + antennas,
        "drc_violations": drc,
        "antenna_violations": antennas,
        "area_um2": design_area(final_log),
        "cells": cell_count(final_log),
    })
    figures.update(operating_power(work, results))
    for corner in CORNERS:
        figures[f"power_default_activity_{corner}_mw"] = watts[corner] * 1e3
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ruban.flow", description=__doc__)
    parser.parse_args(argv)

    work = Path(os.environ.get("SIGNOFF_DIR") or sim.ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        run_flow(work)
        figures = measure(work)
    except (FlowError, MeasurementError, sim.SimulationError, OSError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        return 1
    sim.print_figures(figures, digits=6)
    return 0


if __name__ == "__main__":
    sys.exit(main())
