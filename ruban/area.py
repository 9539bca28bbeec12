"""Area of each analog block estimated from its schematic netlist, for the
datasheet until the block is drawn.

A transistor takes its gate area plus its source and drain areas, a kit
resistor or MIM capacitor its drawn width times length, and a kit standard
cell its LEF size. The devices are taken to fill half of the block, so the
estimate is twice their sum.
"""

import argparse
import os
import re
import sys
from pathlib import Path

from ruban import sim
from ruban.measure import MeasurementError
from ruban.runcache import joined_lines

CELLS = ["bias", "pfd", "cp", "lpf", "ring", "ring_ctrl", "phase_buf", "clock_buf", "divider", "sampler"]
TRANSISTORS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
PASSIVES = {"rppd", "rsil", "rhigh", "cap_cmim"}
WIRE_MODELS = {"cparasitic"}
FILL = 0.5
LEF = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)$", re.IGNORECASE)


def value(text):
    found = NUMBER.match(text)
    if not found:
        raise MeasurementError(f"{text!r} is not a number")
    return float(found.group(1)) * SCALE[found.group(2).lower()]


def cell_sizes(text):
    """Area in m^2 of every macro of a LEF text, by name."""
    sizes, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0] == "MACRO":
            name = words[1]
        elif name and len(words) >= 4 and words[0] == "SIZE" and words[2] == "BY":
            sizes[name] = value(words[1]) * value(words[3].rstrip(";")) * 1e-12
    return sizes


def instance_lines(text):
    """Instance lines of a netlist with continuation lines joined."""
    return [line for line in joined_lines(text) if line[:1] in "xX"]


def device_area(text, sizes):
    """Summed device area in m^2 of one cell's netlist, and the count of devices taken."""
    total, count = 0.0, 0
    for line in instance_lines(text):
        words = line.split()
        params = dict(word.lower().split("=", 1) for word in words if "=" in word)
        plain = [word for word in words[1:] if "=" not in word]
        if not plain:
            raise MeasurementError(f"no model in {line!r}")
        model = plain[-1].lower()
        multiple = value(params.get("m", "1"))
        if model in TRANSISTORS:
            area = value(params["w"]) * value(params["l"]) + value(params["as"]) + value(params["ad"])
        elif model in PASSIVES:
            area = value(params["w"]) * value(params["l"])
        elif model in WIRE_MODELS:
            continue
        elif plain[-1] in sizes:
            area = sizes[plain[-1]]
        else:
            raise MeasurementError(f"no area rule for model {plain[-1]} in {line!r}")
        total += area * multiple
        count += 1
    if count == 0:
        raise MeasurementError("the netlist holds no device")
    return total, count


def instances(text, cells=CELLS):
    """How many times the core's netlist places each block."""
    counts = dict.fromkeys(cells, 0)
    for line in instance_lines(text):
        plain = [word for word in line.split()[1:] if "=" not in word]
        if plain and plain[-1] in counts:
            counts[plain[-1]] += 1
    missing = [cell for cell, count in counts.items() if count == 0]
    if missing:
        raise MeasurementError(f"the core places no {missing}")
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ruban.area", description=__doc__)
    parser.parse_args(argv)
    lef = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LEF
    try:
        sizes = cell_sizes(lef.read_text())
    except OSError as error:
        print(f"area estimate failed: cannot read {lef}: {error}", file=sys.stderr)
        return 1
    try:
        placed = instances((sim.ROOT / "spice" / "pll_core.spice").read_text())
    except (OSError, MeasurementError) as error:
        print(f"area estimate failed: {error}", file=sys.stderr)
        return 1
    whole = 0.0
    for cell in CELLS:
        path = sim.ROOT / "build" / "netlists" / f"{cell}.spice"
        try:
            devices, count = device_area(path.read_text(), sizes)
        except (OSError, KeyError, MeasurementError) as error:
            print(f"area estimate failed for {cell}: {error}", file=sys.stderr)
            return 1
        block = devices / FILL
        whole += block * placed[cell]
        print(f"{cell}_devices = {count}")
        print(f"{cell}_instances = {placed[cell]}")
        print(f"{cell}_area_um2 = {block * 1e12:.0f}")
    print(f"core_area_um2 = {whole * 1e12:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
