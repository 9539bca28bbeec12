"""ngspice runs on the kit, outside signoff and inside its command benches."""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

from ruban import runcache

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "ruban.limits.toml"
NETLISTS = ROOT / "build" / "netlists"
KIT = "ihp-sg13g2"

LIBRARIES = [
    ("cornerMOSlv.lib", "mos_{process}"),
    ("cornerMOShv.lib", "mos_{process}"),
    ("cornerRES.lib", "res_{res}"),
    ("cornerCAP.lib", "cap_{cap}"),
    ("cornerHBT.lib", "hbt_{hbt}"),
    ("cornerDIO.lib", "dio_{process}"),
]
PASSIVE_SECTIONS = ("typ", "bcs", "wcs")
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
# every run but the loop bench's takes this niceness, so that the loop's two
# lines of runs that wait on each other, its lock chain and its settling runs,
# the longest of a whole run, keep a core each while the other runs share the rest
BACKGROUND_NICE = 5
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class SimulationError(RuntimeError):
    pass


def kit_root():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SimulationError("PDK_ROOT is not set")
    path = Path(pdk_root) / KIT
    if not path.is_dir():
        raise SimulationError(f"{path} is not a directory")
    return path


def corners():
    table = tomllib.loads(LIMITS.read_text())
    found = {}
    for corner in table["corner"]:
        found[corner["name"]] = {
            "process": corner["process"],
            "vdd": float(corner["vdd"]),
            "temp": float(corner["temp"]),
            "res": corner.get("res", "typ"),
            "cap": corner.get("cap", "typ"),
            "hbt": corner.get("hbt", "typ"),
        }
    return found


def corner(name, vdd=None, temp=None, res=None, cap=None):
    """A corner of the limits, with its supply, temperature or passive sections replaced where given."""
    table = corners()
    if name not in table:
        raise SimulationError(f"unknown corner {name!r}; the limits give {sorted(table)}")
    chosen = dict(table[name])
    if vdd is not None:
        chosen["vdd"] = float(vdd)
    if temp is not None:
        chosen["temp"] = float(temp)
    for key, section in (("res", res), ("cap", cap)):
        if section is None:
            continue
        if section not in PASSIVE_SECTIONS:
            raise SimulationError(f"unknown {key} section {section!r}; the kit gives {PASSIVE_SECTIONS}")
        chosen[key] = section
    return chosen


def corner_tag(name, vdd=None, temp=None, res=None, cap=None):
    """Folder name of a corner with its replacements."""
    tag = name
    if vdd is not None:
        tag += f"-{vdd:g}V"
    if temp is not None:
        tag += f"-{temp:g}C"
    if res is not None:
        tag += f"-res_{res}"
    if cap is not None:
        tag += f"-cap_{cap}"
    return tag


def header(chosen, seed=1, mismatch=False):
    """Model sections of the corner; with mismatch, the kit's statistical sections draw one sample from seed."""
    models = kit_root() / "libs.tech" / "ngspice" / "models"
    lines = []
    for lib, section in LIBRARIES:
        name = section.format(**chosen)
        if mismatch and not name.startswith("dio_"):
            name += "_mismatch"
        lines.append(f".lib {models / lib} {name}")
    lines += [
        f".include {models / 'sg13g2_bondpad.lib'}",
        f".option seed={seed}",
        f".temp {chosen['temp']:g}",
        f".param vdd={chosen['vdd']:g}",
    ]
    return "\n".join(lines) + "\n"


def signoff_header():
    """The header that signoff wrote for this corner, or None outside a signoff run."""
    path = os.environ.get("SIGNOFF_HEADER")
    return Path(path).read_text() if path else None


def signoff_corner():
    name = os.environ.get("SIGNOFF_CORNER")
    if not name:
        return None
    return {
        "name": name,
        "process": os.environ["SIGNOFF_PROCESS"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "res": os.environ.get("SIGNOFF_RES", "typ"),
        "cap": os.environ.get("SIGNOFF_CAP", "typ"),
        "hbt": os.environ.get("SIGNOFF_HBT", "typ"),
    }


def cell_netlists(cells):
    """Subcircuits of the project's cells and of the kit's standard cells."""
    path = os.environ.get("SIGNOFF_NETLIST")
    text = []
    if path:
        text.append(Path(path).read_text())
    for cell in ([] if path else cells):
        netlist = NETLISTS / f"{cell}.spice"
        if not netlist.exists():
            raise SimulationError(f"{netlist} is missing; run make netlists")
        text.append(netlist.read_text())
    stdcells = kit_root() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    text.append(f".include {stdcells}\n")
    return "\n".join(text)


def spiceinit(extra_osdi=()):
    osdi = kit_root() / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1"]
    lines += [f"osdi '{osdi / name}'" for name in OSDI]
    lines += [f"osdi '{Path(name).resolve()}'" for name in extra_osdi]
    return "\n".join(lines) + "\n"


def cpu_seconds(own=False):
    """CPU of the simulator runs this process waited for, and its own where asked."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = usage.ru_utime + usage.ru_stime
    if own:
        usage = resource.getrusage(resource.RUSAGE_SELF)
        seconds += usage.ru_utime + usage.ru_stime
    return seconds


def print_figures(figures, started=None, digits=4):
    """A bench's figures as name = number, then its CPU and, from a start, its wall time."""
    for name, value in figures.items():
        print(f"{name} = {value:.{digits}g}")
    print(f"cpu_s = {cpu_seconds():.0f}")
    if started is not None:
        print(f"wall_s = {time.monotonic() - started:.0f}")


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def failure_lines(text):
    """Lines of an ngspice log that show a failed run, even where ngspice exits with 0.

    A co-simulated controller whose file cannot be opened leaves only a warning
    and a digital instance with no pins, so the run goes on with a dead
    controller; those lines count as failures too.
    """
    return [line for line in text.splitlines()
            if re.match(r"^\s*(Error|ERROR)\b", line) or "fatal error" in line
            or "Timestep too small" in line or "simulation(s) aborted" in line
            or "Unable to open input file" in line or "mismatched XSPICE/co-simulator" in line]


def run(deck_text, folder, extra_osdi=(), timeout=3600, log_name="ngspice.log", urgent=False):
    """Run one deck in its own folder and return its log text.

    An urgent run keeps normal priority; every other run takes BACKGROUND_NICE.

    A non-zero exit, an ngspice error line or a time-out raises SimulationError.
    A run whose deck, inputs, model files and simulator equal those of a kept
    run takes the kept run's files instead (ruban.runcache); a failed run is
    never kept.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = spiceinit(extra_osdi)
    cache = run_cache(folder)
    if cache is None:
        return simulate(deck_text, init, folder, timeout, log_name, urgent)

    key = runcache.run_key(deck_text, init, folder, cache_roots(), simulator())
    with cache.lock(key):
        log = cache.restore(key, folder, log_name)
        if log is not None:
            (folder / ".spiceinit").write_text(init)
            (folder / "deck.spice").write_text(deck_text)
            return log
        before = runcache.snapshot(folder)
        log = simulate(deck_text, init, folder, timeout, log_name, urgent)
        cache.keep(key, folder, before)
        return log


def run_cache(folder):
    """Kept runs, or None where they are switched off or the folder holds other folders.

    They lie outside the project, under the user's cache folder, so that the
    copies of the project that signoff plants faults in share them without
    copying them, and the project's own size stays that of its builds.
    """
    if os.environ.get("RUBAN_RUN_CACHE", "on") == "off":
        return None
    if any(path.is_dir() for path in Path(folder).iterdir()):
        return None
    place = os.environ.get("RUBAN_RUN_CACHE_DIR")
    if not place:
        place = Path(os.environ.get("XDG_CACHE_HOME") or Path.home() / ".cache") / "ruban" / "runs"
    return runcache.Cache(Path(place))


def simulator():
    """The ngspice that runs the decks, a file whose content is part of each run's key."""
    found = shutil.which("ngspice")
    if found is None:
        raise SimulationError("ngspice is not on PATH")
    return Path(found)


def cache_roots():
    """Folders that differ between copies of the project, named by tag in a run's key."""
    roots = [(ROOT, "@ROOT@")]
    bench = os.environ.get("SIGNOFF_DIR")
    if bench:
        roots.append((Path(bench).resolve(), "@BENCH@"))
    return roots


def command(deck_name, urgent=False):
    """ngspice in batch mode on the deck, under nice unless the run is urgent."""
    words = ["ngspice", "-b", deck_name]
    return words if urgent else ["nice", "-n", str(BACKGROUND_NICE), *words]


def simulate(deck_text, init, folder, timeout, log_name, urgent=False):
    (folder / ".spiceinit").write_text(init)
    deck = folder / "deck.spice"
    deck.write_text(deck_text)
    log = folder / log_name
    env = dict(os.environ, PDK=KIT)
    try:
        done = subprocess.run(
            command(deck.name, urgent), cwd=folder, env=env,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=timeout,
        )
    except subprocess.TimeoutExpired as error:
        output = error.stdout or ""
        log.write_text(output.decode(errors="replace") if isinstance(output, bytes) else output)
        raise SimulationError(f"ngspice timed out after {timeout} s in {folder}") from error
    log.write_text(done.stdout)
    bad = failure_lines(done.stdout)
    if done.returncode != 0 or bad:
        tail = "\n".join(bad[:5] or done.stdout.splitlines()[-15:])
        raise SimulationError(f"ngspice failed in {folder} (exit {done.returncode}):\n{tail}")
    return done.stdout


def rooted_includes(body):
    """A deck's body with the project's own bench includes given from the project's root."""
    return re.sub(r"^\.include (bench/\S+)$", lambda match: f".include {ROOT / match.group(1)}", body, flags=re.M)


def assemble(deck_path, chosen=None, cells=(), params=None, seed=1, options="", mismatch=False):
    """Title line of the deck, then models, cells, parameters and options, then the deck's body."""
    lines = Path(deck_path).read_text().splitlines(keepends=True)
    title, body = lines[0], "".join(lines[1:])
    head = signoff_header() if chosen is None else header(chosen, seed, mismatch)
    if head is None:
        raise SimulationError("no corner given and no signoff header in the environment")
    body = rooted_includes(body)
    extra = "".join(f".param {key}={value}\n" for key, value in (params or {}).items())
    if options:
        extra += f".options {options}\n"
    return title + head + cell_netlists(cells) + extra + body


def corner_arguments(parser, default=None):
    """--corner and the conditions that may replace the corner's own, on a bench's command line."""
    parser.add_argument("--corner", default=default,
                        help="run outside signoff at this corner" if default is None else None)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--res", help="rppd, rsil and rhigh section in place of the corner's: typ, bcs or wcs")
    parser.add_argument("--cap", help="cap_cmim section in place of the corner's: typ, bcs or wcs")


def chosen_corner(parser, args):
    """The corner that corner_arguments gave, or None under signoff, and its run folder tag."""
    replaced = (args.vdd, args.temp, args.res, args.cap)
    if not args.corner:
        if any(value is not None for value in replaced):
            parser.error("--vdd, --temp, --res and --cap need --corner")
        if signoff_header() is None:
            parser.error("give --corner outside a signoff run")
        return None, "signoff"
    try:
        return corner(args.corner, *replaced), corner_tag(args.corner, *replaced)
    except SimulationError as error:
        parser.error(str(error))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ruban.sim", description=__doc__)
    parser.add_argument("deck")
    corner_arguments(parser, default="typical")
    parser.add_argument("--cells", default="", help="comma-separated cells under build/netlists")
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE, repeatable")
    parser.add_argument("--osdi", action="append", default=[])
    parser.add_argument("--out", help="run folder (default build/sim/DECK-CORNER)")
    args = parser.parse_args(argv)

    chosen, tag = chosen_corner(parser, args)
    cells = [name for name in args.cells.split(",") if name]
    params = dict(item.split("=", 1) for item in args.param)
    folder = Path(args.out) if args.out else ROOT / "build" / "sim" / f"{Path(args.deck).stem}-{tag}"
    try:
        log = run(assemble(args.deck, chosen, cells, params), folder, args.osdi)
    except SimulationError as error:
        print(error, file=sys.stderr)
        return 1
    for name, value in parse_figures(log).items():
        print(f"{name} = {value:g}")
    print(f"run folder: {folder}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
