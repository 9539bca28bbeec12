"""Random jitter estimate at one corner, from the ring's impulse sensitivity,
.noise of the ring at bias points along its cycle, the threshold sensitivity of
the ring's devices, .noise of its ring control, bias, pump and filter and of the
reference and divider paths' input stages, and the closed loop's transfer.

ngspice has no periodic noise analysis and its devices are silent in transient,
so every figure here is an estimate built from simulated sensitivities and
device noise, never the jitter of a noiseless run.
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

from ruban import measure, ring, sim

RING_CELLS = ["bias", "ring", "ring_ctrl", "phase_buf", "clock_buf"]
EDGE_CELLS = ["bias", "cp", "pfd", "divider", "sampler", "clock_buf"]
BENCH = sim.ROOT / "bench"

BANDS = 8
FINE_CODES = 32
FINE_MID = 16
ACQUISITION_V = ring.ACQUISITION_MV / 1e3
NODES = 8

# waits measured on the ring at typical: a ring started from START_STATE swings
# rail to rail within two cycles and comes within 1 % of its frequency by 6 ns;
# a step of current into vring or of a gate offset settles within two cycles; a
# vctrl step settles with a time constant of about 4 ns, so 25 ns leaves 0.3 %
SEARCH_FROM = 6e-9
SEARCH_CYCLES = 4
STEPS_FREQUENCY = 50
FASTEST = 1.4
STEPS_JITTER = 200
LEAD_CYCLES = 3
TUNE_CYCLES = 5
CONTROL_STEP = 0.05
CONTROL_SETTLE = 25e-9
CONTROL_WINDOW = 0.1
STEP_SETTLE_CYCLES = 2
STEP_CYCLES = 5
VRING_STEP = 20e-6
GATE_OFFSET = 0.01
SWITCH_DRAIN = 0.1

KICKS = 20
# kicks KICK_WHOLE and KICK_STRIDE / KICKS cycles apart; a stride prime to KICKS
# puts them at KICKS distinct phases
KICK_WHOLE = 1
KICK_STRIDE = 3
KICK_SETTLE = 2
KICK_SKIP = 0.4
KICK_AMPLITUDE = 100e-6
KICK_EDGE = 5e-12
KICK_WIDTH = 5e-12
BIAS_POINTS = 16

NOISE_START = 10e3
NOISE_STOP = 40e6
PER_DECADE = 5
EDGE_START = 1e3
EDGE_STOP = 100e9
BAND_START = 10e3
BAND_STOP = 25e6
FILTER_MEASURE = 100e3
PHASE_NOISE = "phase_noise.txt"

NODE_COLUMNS = [f"v(p{k})" for k in range(NODES)]
START_STATE = ".ic v(p0)=0.6 v(p4)=0 v(p2)=0.3 v(p6)=0.3\n"

# offset groups of the ring's devices by instance name: main inverters, latch
# inverters and band switches, each side on its own, since an offset on an nmos
# and a pmos gate moves the frequency in opposite ways
SHIFT_GROUPS = {"main_n": r"XMn\d", "main_p": r"XMp\d", "latch_n": r"XMln\d", "latch_p": r"XMlp\d",
                "switch": r"XMswitch\d"}

# ring control devices by instance name, the first match taken: the proportional
# path with its reference, the output legs with their cascodes and steering
# switches, the cascodes' bias, and the filtered mirror with its reference branch
CONTROL_GROUPS = {"proportional": r"xm\w*_proportional|xmplus|xmminus|xrplus|xrminus|xmtail|xmprop_diode"
                                  r"|xmminus_diode|xmvref|xrvref",
                  "legs": r"xmbase|xmbit\d",
                  "cascode": r"xmcascode|xrcascode",
                  "mirror": r"x"}


class Bench:
    """Runs the jitter decks in their own folders, at a corner or under signoff."""

    def __init__(self, folder, chosen):
        self.folder = Path(folder)
        self.chosen = chosen
        self.shifted = None

    def cell_text(self, cell):
        """The cell's subcircuit as the runs see it, from the built netlist or from signoff's."""
        return subcircuit(sim.cell_netlists([cell] if self.chosen is not None else []), cell)

    def ring_groups(self):
        """The ring with its gate offsets, and the devices of each offset group."""
        if self.shifted is None:
            self.shifted = shifted_ring(self.cell_text("ring"))
        return self.shifted

    def run(self, deck, name, params, cells, control="", state=None, netlist=""):
        """One deck in its own folder; netlist lines go before its control section, control lines open it."""
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "state.ic").write_text(state or START_STATE)
        (folder / "ring_shifted.spice").write_text(self.ring_groups()[0])
        text = sim.assemble(BENCH / deck, self.chosen, cells if self.chosen is not None else (), params)
        if control or netlist:
            head, tail = text.split("\n.control\n", 1)
            text = head + "\n" + netlist + "\n.control\n" + control + tail
        log = sim.run(text, folder)
        return folder, sim.parse_figures(log)


def subcircuit(text, name):
    """Lines of one subcircuit of a netlist, from .subckt to .ends, with continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    start = next((index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name]), None)
    if start is None:
        raise measure.MeasurementError(f"the netlist holds no subcircuit {name}")
    stop = next((index for index in range(start + 1, len(lines)) if lines[index].lower().startswith(".ends")), None)
    if stop is None:
        raise measure.MeasurementError(f"subcircuit {name} has no .ends")
    return lines[start:stop + 1]


def device_group(name):
    """The offset group of a ring device by its instance name, or None."""
    for group, pattern in SHIFT_GROUPS.items():
        if re.match(pattern, name, re.IGNORECASE):
            return group
    return None


def shifted_ring(lines):
    """The ring as ring_shifted, with a voltage in series with the gate of every grouped device.

    Each group's offsets follow one extra port, shift_GROUP, against ground.
    Returns the subcircuit's text and each group's devices as
    {group: [(name, drain, gate, source, bulk, model and sizes)]}.
    """
    head = lines[0].split()
    out = [" ".join([".subckt", "ring_shifted"] + head[2:] + [f"shift_{group}" for group in SHIFT_GROUPS])]
    devices = {group: [] for group in SHIFT_GROUPS}
    for line in lines[1:-1]:
        tokens = line.split()
        group = device_group(tokens[0]) if tokens and not line.startswith("*") else None
        if group is None:
            out.append(line)
            continue
        if len(tokens) < 6:
            raise measure.MeasurementError(f"ring device line {line!r} has no four terminals and a model")
        name, drain, gate, source, bulk = tokens[:5]
        moved = f"{name.lower()}_gate"
        out.append(" ".join([name, drain, moved, source, bulk] + tokens[5:]))
        out.append(f"eshift_{name.lower()} {moved} {gate} shift_{group} 0 1")
        devices[group].append((name, drain, gate, source, bulk, " ".join(tokens[5:])))
    empty = [group for group, found in devices.items() if not found]
    if empty:
        raise measure.MeasurementError(f"the ring has no device in the offset groups {empty}")
    out.append(".ends ring_shifted")
    return "\n".join(out) + "\n", devices


def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise measure.MeasurementError(f"cannot read {path}: {error}") from error
    if not header or header[0] != "time" or data.shape[1] != len(header):
        raise measure.MeasurementError(f"{path} does not hold a time column and named vectors")
    missing = [name for name in names if name not in header]
    if missing:
        raise measure.MeasurementError(f"{path} lacks {missing}")
    if data.shape[0] < 3 or not np.all(np.isfinite(data)):
        raise measure.MeasurementError(f"{path} holds too few rows or a value that is not finite")
    return data[:, 0], {name: data[:, header.index(name)] for name in names}


def read_spectrum(path):
    """Frequencies and one-sided noise densities from a two-column wrdata file."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise measure.MeasurementError(f"cannot read {path}: {error}") from error
    if data.shape[1] != 2 or data.shape[0] < 2:
        raise measure.MeasurementError(f"{path} is not a spectrum of two columns")
    frequency, density = data[:, 0], data[:, 1]
    if not (np.all(np.isfinite(data)) and np.all(frequency > 0) and np.all(np.diff(frequency) > 0)):
        raise measure.MeasurementError(f"{path} holds a frequency or density that is not usable")
    # a device model with negative thermal noise shows as a density at or below zero
    if np.any(density <= 0):
        raise measure.MeasurementError(f"{path} holds a noise density at or below zero")
    return frequency, density


def read_noise_raw(path):
    """Vectors of a real ngspice binary raw file, as written by write FILE all from a noise plot.

    Returns the names in their order and an array with one column a vector;
    a name can appear twice.
    """
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise measure.MeasurementError(f"cannot read {path}: {error}") from error
    head, marker, body = data.partition(b"Binary:\n")
    try:
        text = head.decode("ascii")
    except UnicodeDecodeError:
        raise measure.MeasurementError(f"{path} has no text header") from None
    fields = {}
    for line in text.splitlines():
        key, colon, value = line.partition(":")
        if colon and not line.startswith("\t"):
            fields[key.strip()] = value.strip()
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise measure.MeasurementError(f"{path} does not give its vector and point counts") from None
    if not marker or "real" not in fields.get("Flags", "") or count < 2 or points < 2:
        raise measure.MeasurementError(f"{path} is not a binary raw file of real vectors")
    listing = text.split("Variables:\n", 1)[-1].splitlines()
    names = [line.split("\t")[2] for line in listing if line.count("\t") >= 3][:count]
    if len(names) != count or len(body) < 8 * count * points:
        raise measure.MeasurementError(f"{path} lists {len(names)} of {count} vectors or holds too few values")
    values = np.frombuffer(body[:8 * count * points], dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise measure.MeasurementError(f"{path} holds a value that is not finite")
    return names, values


def device_noise(names, values):
    """Frequency and, for every device, its output noise power and the flicker part of it.

    A device's own vector onoise_DEVICE is its total; its components follow as
    onoise_DEVICE_SOURCE, and a source name can appear twice, each a separate
    source. The flicker part sums every component whose name holds flicker.
    Returns frequency, {device: (total power, flicker power)} and the output's
    power, checked against the devices' sum.
    """
    if "frequency" not in names or "onoise_spectrum" not in names:
        raise measure.MeasurementError("the noise vectors lack frequency or onoise_spectrum")
    frequency = values[:, names.index("frequency")]
    output = values[:, names.index("onoise_spectrum")] ** 2
    vectors = [(name[len("onoise_"):], index) for index, name in enumerate(names)
               if name.startswith("onoise_") and name != "onoise_spectrum"]
    keys = {key for key, _ in vectors}

    def owner(key):
        cuts = [index for index, letter in enumerate(key) if letter == "_"]
        return next((key[:cut] for cut in reversed(cuts) if key[:cut] in keys), None)

    devices = {key: [np.zeros(frequency.shape), np.zeros(frequency.shape)] for key in keys if owner(key) is None}
    for key, index in vectors:
        power = values[:, index] ** 2
        if key in devices:
            devices[key][0] += power
            continue
        total = owner(key)
        while total not in devices:
            total = owner(total)
        if "flicker" in key[len(total) + 1:]:
            devices[total][1] += power
    total = sum(pair[0] for pair in devices.values())
    if not devices or np.any(np.abs(total - output) > 1e-3 * output + 1e-300):
        raise measure.MeasurementError("the devices' noise does not add up to the output's")
    return frequency, {key: (pair[0], pair[1]) for key, pair in devices.items()}, output


def group_noise(devices, group_of):
    """Total and flicker power summed by group; group_of maps a device path to its group."""
    groups = {}
    for key, (total, flicker) in devices.items():
        group = group_of(key)
        summed = groups.setdefault(group, [np.zeros(total.shape), np.zeros(total.shape)])
        summed[0] += total
        summed[1] += flicker
    return {group: (pair[0], pair[1]) for group, pair in groups.items()}


def differential_crossings(time, nodes):
    """Rising zero crossings of p(k) - p(k + 4) for every node k, keyed by k."""
    result = {}
    for k in range(NODES):
        difference = nodes[k] - nodes[(k + NODES // 2) % NODES]
        result[k] = measure.crossings(time, difference, 0.0)
    return result


def period_and_origin(edges, before):
    """Mean period of node 0's rising edges and the last edge a whole period before the given time."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 3:
        raise measure.MeasurementError(f"{edges.size} ring edges, at least three are needed")
    period = float(np.median(np.diff(edges)))
    early = edges[edges + period <= before]
    if early.size == 0:
        raise measure.MeasurementError("no whole ring cycle before the first kick")
    return period, float(early[-1])


def node_delays(crossings, origin, period):
    """Delay of each node's rising edge after node 0's, as a fraction of a cycle."""
    delays = []
    for k in range(NODES):
        later = crossings[k][crossings[k] >= origin]
        if later.size == 0:
            raise measure.MeasurementError(f"node {k} has no edge after the origin")
        delays.append(((later[0] - origin) / period) % 1.0)
    return np.array(delays)


def kick_shifts(base, kicked, kick_times, stop, period, skip):
    """Final edge delay added by each kick, from the edges of a kicked and an unkicked run.

    base and kicked map each node to its edge times. After a kick the delay
    keeps moving while the ring's swing recovers, so the delays are fitted by a
    sum of steps, each settling exponentially with one time constant that is
    scanned, and each step's final value is its kick's shift. Edges less than
    skip after a kick are left out, because the kicked node moves first, and
    so are edges that the kick itself straddles.
    Returns the shifts, the time constant and the fit's rms residual.
    """
    kick_times = np.asarray(kick_times, dtype=float)
    if kick_times.size < 2 or np.any(np.diff(kick_times) <= period) or stop <= kick_times[-1] + period / 2:
        raise measure.MeasurementError("kicks must be more than a cycle apart, the last half a cycle before the end")
    times, delays = [], []
    for k in sorted(base):
        count = min(base[k].size, kicked[k].size)
        if count < 2:
            raise measure.MeasurementError(f"node {k} has too few edges to compare")
        difference = kicked[k][:count] - base[k][:count]
        if np.any(np.abs(difference) > period / 8):
            raise measure.MeasurementError(f"node {k} edges of the two runs do not pair up")
        times.append(base[k][:count])
        delays.append(difference)
    times, delays = np.concatenate(times), np.concatenate(delays)

    keep = (times >= kick_times[0] - period) & (times < stop)
    for kick in kick_times:
        keep &= ~((times >= kick - period / 16) & (times < kick + skip))
    times, delays = times[keep], delays[keep]
    ends = np.append(kick_times[1:], stop)
    if min(np.count_nonzero((times >= kick) & (times < end)) for kick, end in zip(kick_times, ends)) < 2:
        raise measure.MeasurementError("a kick has fewer than two edges to fit")
    after = times[:, None] >= kick_times[None, :]

    elapsed = np.where(after, times[:, None] - kick_times[None, :], 0.0)

    def fitted(constant):
        settling = np.where(after, -np.exp(-elapsed / constant), 0.0)
        columns = np.hstack([np.ones((times.size, 1)), after.astype(float), settling])
        solution, *_ = np.linalg.lstsq(columns, delays, rcond=None)
        residual = float(np.sqrt(np.mean((columns @ solution - delays) ** 2)))
        return residual, constant, solution[1:1 + kick_times.size]

    # a coarse scan of the time constant, then golden-section search around the best
    scan = np.geomspace(0.1, 2.5, 33) * period
    index = min(range(scan.size), key=lambda i: fitted(scan[i])[0])
    low, high = math.log(scan[max(index - 1, 0)]), math.log(scan[min(index + 1, scan.size - 1)])
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(40):
        first, second = high - ratio * (high - low), low + ratio * (high - low)
        if fitted(math.exp(first))[0] < fitted(math.exp(second))[0]:
            high = second
        else:
            low = first
    best = fitted(math.exp((low + high) / 2))
    residual, constant, shifts = best
    return shifts, constant, residual


def paired_delays(base, other, period):
    """Delay of each node's edges in one run against the same edge of a base run.

    base and other map each node to its edge times; both runs start from one
    state, so edges pair by their count from the start. The first pair must
    lie within a quarter period and no delay may move by a quarter period from
    one edge to the next, or an edge was lost. Returns {node: (base edges, delays)}.
    """
    result = {}
    for k in sorted(base):
        edges, partners = np.asarray(base[k], dtype=float), np.asarray(other.get(k, ()), dtype=float)
        count = min(edges.size, partners.size)
        if count < 2:
            raise measure.MeasurementError(f"node {k} has too few edges to compare")
        delay = partners[:count] - edges[:count]
        if abs(delay[0]) > period / 4 or np.any(np.abs(np.diff(delay)) > period / 4):
            raise measure.MeasurementError(f"node {k} edges of the two runs do not pair up")
        result[k] = (edges[:count], delay)
    return result


def frequency_shifts(base, other, windows, period):
    """Relative frequency change of one run against a base run in each window.

    In every window the delays of all nodes' edges are fitted by one slope and
    an intercept for each node, since a step can move the nodes' spacing a
    little; the frequency ratio is 1/(1 + slope). Each window needs at least
    three edges of every node.
    """
    delays = paired_delays(base, other, period)
    shifts = []
    for start, stop in windows:
        if not stop > start:
            raise measure.MeasurementError(f"window {start:g} to {stop:g} s is empty")
        times, values, columns = [], [], []
        for column, (edges, delay) in enumerate(delays.values()):
            keep = (edges >= start) & (edges <= stop)
            if np.count_nonzero(keep) < 3:
                raise measure.MeasurementError(f"fewer than three paired edges of a node in {start:g} to {stop:g} s")
            times.append(edges[keep])
            values.append(delay[keep])
            columns.append(np.full(np.count_nonzero(keep), column))
        times, values, columns = np.concatenate(times), np.concatenate(values), np.concatenate(columns)
        design = np.column_stack([times - start] + [(columns == column).astype(float)
                                                    for column in range(len(delays))])
        solution, *_ = np.linalg.lstsq(design, values, rcond=None)
        shifts.append(1 / (1 + solution[0]) - 1)
    return np.array(shifts)


def periodic_interpolate(phases, values, at):
    """Linear interpolation of samples of a function of period 1."""
    phases = np.mod(np.asarray(phases, dtype=float), 1.0)
    values = np.asarray(values, dtype=float)
    if phases.size < 3 or phases.shape != values.shape:
        raise measure.MeasurementError("periodic interpolation needs three samples and one value each")
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    phases = np.concatenate([[phases[-1] - 1.0], phases, [phases[0] + 1.0]])
    values = np.concatenate([[values[-1]], values, [values[0]]])
    return np.interp(np.mod(at, 1.0), phases, values)


def node_weights(kick_phases, sensitivity, delays, phase):
    """Sensitivity of every node at one phase of node 0's cycle.

    The ring's stages are alike, so node k at phase x behaves as node 0 at
    phase x minus node k's delay.
    """
    return np.array([periodic_interpolate(kick_phases, sensitivity, phase - delay) for delay in delays])


def bias_points(time, nodes, vring, origin, period, count):
    """Node and vring voltages at evenly spaced phases of the cycle starting at origin."""
    at = origin + period * np.arange(count) / count
    if at[-1] > time[-1]:
        raise measure.MeasurementError("the bias points run past the end of the run")
    voltages = np.array([[np.interp(moment, time, node) for node in nodes] for moment in at])
    return voltages, np.interp(at, time, vring)


def edge_phases(edges, moments):
    """Phase of each moment in the cycle of node 0, from the rising edges on either side of it."""
    edges = np.asarray(edges, dtype=float)
    moments = np.asarray(moments, dtype=float)
    index = np.searchsorted(edges, moments, side="right")
    if np.any(index < 1) or np.any(index >= edges.size):
        raise measure.MeasurementError("a moment lies outside node 0's edges")
    before, after = edges[index - 1], edges[index]
    return (moments - before) / (after - before)


def grid(start=BAND_START, stop=BAND_STOP, points=400):
    return np.geomspace(start, stop, points)


def resample(frequency, density, at):
    """Power spectral density on new frequencies, interpolated in log-log."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if at[0] < frequency[0] * (1 - 1e-9) or at[-1] > frequency[-1] * (1 + 1e-9):
        raise measure.MeasurementError(
            f"spectrum covers {frequency[0]:g} to {frequency[-1]:g} Hz, not {at[0]:g} to {at[-1]:g} Hz")
    if np.any(density <= 0):
        raise measure.MeasurementError("a power density at or below zero cannot be interpolated in log-log")
    return np.exp(np.interp(np.log(at), np.log(frequency), np.log(density)))


def integrate(frequency, psd, start=BAND_START, stop=BAND_STOP):
    """Root of the integral of a one-sided power spectral density from start to stop."""
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequency.shape != psd.shape or frequency.size < 2:
        raise measure.MeasurementError("integration needs a density for every frequency")
    if not (np.all(np.isfinite(psd)) and np.all(psd >= 0)):
        raise measure.MeasurementError("a power density is negative or not finite")
    at = grid(start, stop, 2000)
    values = resample(frequency, np.maximum(psd, 1e-300), at)
    return math.sqrt(float(np.trapezoid(values * at, np.log(at))))


def filter_impedance(frequency, loop):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    r, c1, c2 = loop["r_ohm"], loop["c1_f"], loop["c2_f"]
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))


def open_loop(frequency, loop):
    """Loop gain with the detector's sampling delay of half a reference period."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    detector = loop["icp_a"] / (2 * np.pi)
    oscillator = 2 * np.pi * loop["kvco_hz_per_v"] / s
    delay = np.exp(-s / (2 * loop["f_ref_hz"]))
    return detector * filter_impedance(frequency, loop) * oscillator / loop["n"] * delay


def high_pass(frequency, loop):
    return 1 / (1 + open_loop(frequency, loop))


def low_pass(frequency, loop):
    gain = open_loop(frequency, loop)
    return gain / (1 + gain)


def check_loop(loop):
    needed = ("icp_a", "r_ohm", "c1_f", "c2_f", "kvco_hz_per_v", "n", "f_ref_hz")
    missing = [key for key in needed if key not in loop]
    if missing:
        raise measure.MeasurementError(f"loop values lack {missing}")
    for key in needed:
        value = loop[key]
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise measure.MeasurementError(f"loop value {key} = {value!r} is not a positive number")


def ring_timing(frequency, rate_psd, loop):
    """Output timing noise of the ring from the spectrum of its edge-delay rate."""
    return rate_psd / (2 * np.pi * frequency) ** 2 * np.abs(high_pass(frequency, loop)) ** 2


def current_timing(frequency, current_psd, sensitivity, f_out, loop):
    """Output timing noise of a current that moves the ring by sensitivity Hz per A."""
    rate_psd = current_psd * (sensitivity / f_out) ** 2
    return ring_timing(frequency, rate_psd, loop)


def control_timing(frequency, vctrl_psd, f_out, loop):
    """Output timing noise of a noise voltage on vctrl, inside the loop."""
    phase = loop["kvco_hz_per_v"] / frequency
    return vctrl_psd * (phase / (2 * np.pi * f_out)) ** 2 * np.abs(high_pass(frequency, loop)) ** 2


def resistor_timing(frequency, voltage_psd, f_out, loop):
    """The filter resistor's noise voltage, divided onto vctrl by the filter's capacitors."""
    s = 2j * np.pi * frequency
    r, c1, c2 = loop["r_ohm"], loop["c1_f"], loop["c2_f"]
    share = (1 / (s * c2)) / (r + 1 / (s * c1) + 1 / (s * c2))
    return control_timing(frequency, voltage_psd * np.abs(share) ** 2, f_out, loop)


def pump_timing(frequency, current_psd, f_out, loop):
    impedance = np.abs(filter_impedance(frequency, loop)) ** 2
    return control_timing(frequency, current_psd * impedance, f_out, loop)


def threshold_rates(offsets, gate_psd, counts):
    """Spectra of the ring's relative frequency noise from its devices' threshold noise, by group.

    offsets holds each group's relative frequency change per volt of one offset
    on the gates of all its devices, gate_psd each group's gate-referred flicker
    density and counts the devices that share the offset. The devices of a
    group are alike, so each carries an equal share of the group's sensitivity,
    and their noise is independent: the group's rate density is the offset's
    sensitivity squared times the density over the count.
    """
    missing = [group for group in offsets if group not in gate_psd or group not in counts]
    if missing:
        raise measure.MeasurementError(f"no gate noise or device count for {missing}")
    if any(counts[group] < 1 for group in offsets):
        raise measure.MeasurementError(f"a group has no device: {counts}")
    return {group: per_volt ** 2 * np.asarray(gate_psd[group], dtype=float) / counts[group]
            for group, per_volt in offsets.items()}


def stage_noise(names, values):
    """Input-referred flicker spectrum and white power of a stage held at its switching point.

    The raw vectors come from .noise with the stage's input source as input.
    The white part of the output noise is integrated over the whole sweep,
    which the stage's own pole bounds, and referred to the input through the
    gain at the lowest frequency; the flicker part is referred back at each
    frequency. Returns frequency, flicker density and white power at the input.
    """
    frequency, devices, output = device_noise(names, values)
    if "inoise_spectrum" not in names:
        raise measure.MeasurementError("the noise vectors lack inoise_spectrum")
    inoise = values[:, names.index("inoise_spectrum")] ** 2
    if np.any(inoise <= 0) or np.any(output <= 0):
        raise measure.MeasurementError("a stage's noise is zero, so it has no gain to refer it back")
    gain = output / inoise
    flicker = sum(pair[1] for pair in devices.values())
    white = np.maximum(output - flicker, 0.0)
    white_power = float(np.trapezoid(white * frequency, np.log(frequency)))
    return frequency, flicker / gain, white_power / gain[0]


def edge_timing(frequency, flicker_psd, white_power, slope, f_ref, loop):
    """Output timing noise of an input stage that its edge samples once a reference cycle.

    The edge moves by the stage's input noise voltage over the edge's slope.
    Flicker noise is slow against the reference and keeps its spectrum; the
    white noise is sampled once a cycle, so its whole power folds into 0 to
    f_ref/2. The stage sits in the reference or the feedback path, where the
    loop passes its timing to the output through the low-pass.
    """
    if not (slope > 0 and f_ref > 0 and white_power >= 0):
        raise measure.MeasurementError(f"edge slope {slope!r} V/s, white power {white_power!r} V^2 "
                                       "or reference frequency not usable")
    timing = np.asarray(flicker_psd, dtype=float) / slope ** 2 + 2 * white_power / (slope ** 2 * f_ref)
    return timing * np.abs(low_pass(frequency, loop)) ** 2


def phase_noise_dbc(timing_psd, f_out):
    """Single-sideband phase noise in dBc/Hz of an output timing noise density in s^2/Hz."""
    return 10 * np.log10(0.5 * (2 * np.pi * f_out) ** 2 * np.asarray(timing_psd, dtype=float))


def write_phase_noise(path, frequency, shares, f_out):
    """Phase noise of each source and of their sum, a row a frequency, for the datasheet's plot."""
    names = list(shares)
    columns = [phase_noise_dbc(shares[name], f_out) for name in names]
    columns.append(phase_noise_dbc(sum(shares.values()), f_out))
    table = np.column_stack([frequency] + columns)
    header = f"f_out_hz {f_out:.6g}\nfrequency " + " ".join(names) + " total"
    np.savetxt(path, table, fmt="%.6g", header=header, comments="")


def read_phase_noise(path):
    """Output frequency, offset frequencies and phase noise by source from write_phase_noise's table."""
    try:
        with open(path) as handle:
            first = handle.readline().split()
            names = handle.readline().split()
        data = np.loadtxt(path, skiprows=2, ndmin=2)
    except (OSError, ValueError) as error:
        raise measure.MeasurementError(f"cannot read {path}: {error}") from error
    if len(first) != 2 or first[0] != "f_out_hz" or not names or names[0] != "frequency" or names[-1] != "total":
        raise measure.MeasurementError(f"{path} does not start with the output frequency and named columns")
    if data.shape[1] != len(names) or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise measure.MeasurementError(f"{path} holds rows that do not match its columns or values not finite")
    try:
        f_out = float(first[1])
    except ValueError as error:
        raise measure.MeasurementError(f"{path}: output frequency {first[1]!r} is not a number") from error
    return f_out, data[:, 0], {name: data[:, index] for index, name in enumerate(names) if index}


def first_reaching(frequency_of, count, target):
    """Lowest index whose frequency reaches the target, by bisection over a rising sequence; count if none."""
    low, high = 0, count
    while low < high:
        middle = (low + high) // 2
        if frequency_of(middle) >= target:
            high = middle
        else:
            low = middle + 1
    return low


def nearer(frequency_of, first, count, target):
    """Of the first index reaching the target and the one below it, the one nearer the target in ratio."""
    candidates = [index for index in (first - 1, first) if 0 <= index < count]
    if not candidates:
        raise measure.MeasurementError("no candidate band")
    return min(candidates, key=lambda index: abs(math.log(frequency_of(index) / target)))


def ring_frequency(time, nodes, vring, start, stop=None):
    """Mean frequency of the node pairs inside a window, read only where each pair swings rail to rail."""
    stop = time[-1] if stop is None else stop
    values = [measure.ring_window(time, nodes[k], nodes[k + NODES // 2], vring, start, stop)[0]
              for k in range(NODES // 2)]
    return float(np.mean(values))


def rising_count(time, nodes, start, stop):
    """Fewest rising crossings of a node pair inside a window."""
    return min(measure.within(measure.crossings(time, nodes[k] - nodes[k + NODES // 2], 0.0), start, stop).size
               for k in range(NODES // 2))


def control_lines(analysis, index):
    """The control lines that run one noise analysis with device vectors and write them."""
    return [f"{analysis} 1", "setplot previous", f"write noise_{index}.raw all", "destroy all"]


def ring_group(key):
    """Offset group of a device in the ring noise deck by its path, or rest."""
    parts = key.split(".")
    if len(parts) > 2 and parts[1] == "xring":
        return device_group(parts[2]) or "rest"
    return "rest"


def control_group(key, instance):
    """Group of a ring control device under the instance given, bias for devices outside it."""
    parts = key.split(".")
    if len(parts) < 3 or parts[1] != instance:
        return "bias"
    return next(group for group, pattern in CONTROL_GROUPS.items() if re.match(pattern, parts[2], re.IGNORECASE))


class Estimate:
    def __init__(self, bench, target, workers=2):
        self.bench = bench
        self.target = target
        self.workers = workers
        self.figures = {}
        self.state = None

    def ring(self, name, code, control, maxstep, tstop, state=None, **extra):
        params = {"code": code, "control": f"{control:.5f}", "dv": 0, "dv_start": f"{2 * tstop:.4e}",
                  "dv_stop": f"{3 * tstop:.4e}", "di": 0, "di_start": f"{2 * tstop:.4e}",
                  "di_stop": f"{3 * tstop:.4e}", "kick_amp": 0, "kick_start": f"{2 * tstop:.4e}",
                  "kick_period": f"{tstop:.4e}", "kick_width": KICK_WIDTH, "kick_edge": KICK_EDGE,
                  "offset": 0, "offset_start": f"{2 * tstop:.4e}", "offset_spacing": f"{tstop:.4e}",
                  "offset_width": f"{tstop / 2:.4e}", "tstop": f"{tstop:.4e}", "maxstep": f"{maxstep:.4e}"}
        params.update(extra)
        folder, _ = self.bench.run("jitter_ring.sp", name, params, RING_CELLS,
                                   state=self.state if state is None else state)
        time, columns = read_table(folder / "ring.txt", NODE_COLUMNS + ["v(vring)"])
        return folder, time, [columns[name] for name in NODE_COLUMNS], columns["v(vring)"]

    def pair(self, name, code, control, maxstep, tstop, **steps):
        """An unstepped and a stepped run side by side from one state; their edges and the base run."""
        def one(label, extra):
            return self.ring(f"{name}-{label}", code, control, maxstep, tstop, **extra)

        with ThreadPoolExecutor(max_workers=self.workers) as pool:
            base_run = pool.submit(one, "base", {})
            stepped_run = pool.submit(one, "stepped", steps)
            base_folder, time, nodes, vring = base_run.result()
            _, stepped_time, stepped_nodes, _ = stepped_run.result()
        self.state = (base_folder / "final.ic").read_text()
        return (time, nodes, vring, differential_crossings(time, nodes),
                differential_crossings(stepped_time, stepped_nodes))

    def search_frequency(self, code, control):
        """Ring frequency at a code; a ring too slow for three edges in the window gives the window's bound."""
        stop = SEARCH_FROM + SEARCH_CYCLES / self.target
        folder, time, nodes, vring = self.ring(f"search-{code}", code, control, self.frequency_step(), stop)
        self.state = (folder / "final.ic").read_text()
        if rising_count(time, nodes, SEARCH_FROM, stop) < 3:
            return 3 / (stop - SEARCH_FROM)
        return ring_frequency(time, nodes, vring, SEARCH_FROM, stop)

    def frequency_step(self):
        return 1 / (STEPS_FREQUENCY * FASTEST * self.target)

    def operating_point(self):
        """Band, fine code and vctrl that put the ring at the target frequency.

        Bands are bisected at the middle fine code for the first that reaches the
        target, the nearer of it and the band below is taken, the fine code is
        interpolated from a second point in that band, and vctrl takes up the
        rest through the measured gain. Where that would move vctrl more than
        CONTROL_WINDOW, the fine code is corrected once and measured again.
        """
        found = {}

        def band_frequency(band):
            if band not in found:
                found[band] = self.search_frequency(FINE_CODES * band + FINE_MID, ACQUISITION_V)
            return found[band]

        band = nearer(band_frequency, first_reaching(band_frequency, BANDS, self.target), BANDS, self.target)
        middle = band_frequency(band)
        other = 0 if middle > self.target else FINE_CODES - 1
        edge = self.search_frequency(FINE_CODES * band + other, ACQUISITION_V)
        if (edge - middle) * (other - FINE_MID) <= 0:
            raise measure.MeasurementError(f"band {band} does not rise with its fine code")
        per_code = (edge - middle) / (other - FINE_MID)
        fine = int(min(max(round(FINE_MID + (self.target - middle) / per_code), 0), FINE_CODES - 1))

        # a second tuning at a corrected fine code where vctrl would leave its window
        predicted = middle + per_code * (fine - FINE_MID)
        base, kvco = self.tune(FINE_CODES * band + fine, predicted < self.target)
        control = ACQUISITION_V + (self.target - base) / kvco
        corrected = int(min(max(fine + round((self.target - base) / per_code), 0), FINE_CODES - 1))
        if abs(control - ACQUISITION_V) > CONTROL_WINDOW and corrected != fine:
            predicted = base + per_code * (corrected - fine)
            fine = corrected
            base, kvco = self.tune(FINE_CODES * band + fine, predicted < self.target)
            control = ACQUISITION_V + (self.target - base) / kvco
        code = FINE_CODES * band + fine
        self.figures.update(code=code, vctrl_v=control, kvco_ring_hz_per_v=kvco, kvco_per_f=kvco / self.target)
        return code, control, kvco

    def tune(self, code, rising):
        """Frequency at the acquisition point and the gain on the side given, from a stepped and an unstepped run."""
        # the gain is measured on the side where the target lies, since it bends with vctrl
        step = CONTROL_STEP if rising else -CONTROL_STEP
        lead = LEAD_CYCLES / self.target
        start = lead + CONTROL_SETTLE
        stop = start + TUNE_CYCLES / self.target
        time, nodes, vring, base, stepped = self.pair(f"tune-{code}", code, ACQUISITION_V, self.frequency_step(),
                                                      stop, dv=f"{step:.4f}", dv_start=f"{lead:.4e}",
                                                      dv_stop=f"{2 * stop:.4e}")
        frequency = ring_frequency(time, nodes, vring, start, stop)
        shift = frequency_shifts(base, stepped, [(start, stop)], 1 / frequency)[0]
        kvco = shift * frequency / step
        if kvco <= 0:
            raise measure.MeasurementError(f"ring gain {kvco:g} Hz/V is not positive")
        return frequency, kvco

    def sensitivities(self, code, control):
        """Current sensitivity of vring and the frequency change per volt of each group's gate offset.

        Against an unstepped run, the stepped run takes a current step into vring
        and then a gate offset on each group in turn, each for STEP_SETTLE_CYCLES
        and STEP_CYCLES, and each window's frequency change is read from the
        slope of the edge delay over its last STEP_CYCLES.
        """
        period = 1 / self.target
        width = (STEP_SETTLE_CYCLES + STEP_CYCLES) * period
        lead = CONTROL_SETTLE
        count = 1 + len(SHIFT_GROUPS)
        stop = lead + count * width
        time, nodes, vring, base, stepped = self.pair(
            "sensitivity", code, control, self.frequency_step(), stop, di=VRING_STEP, di_start=f"{lead:.4e}",
            di_stop=f"{lead + width:.4e}", offset=GATE_OFFSET, offset_start=f"{lead + width:.4e}",
            offset_spacing=f"{width:.4e}", offset_width=f"{width:.4e}")
        frequency = ring_frequency(time, nodes, vring, lead, stop)
        windows = [(lead + index * width + STEP_SETTLE_CYCLES * period, lead + (index + 1) * width)
                   for index in range(count)]
        shifts = frequency_shifts(base, stepped, windows, 1 / frequency)
        if not 1e-3 < shifts[0] < 0.1:
            raise measure.MeasurementError(f"the current step into vring moved the ring {100 * shifts[0]:.3g} %, "
                                           "outside 0.1 to 10 %")
        sensitivity = shifts[0] * frequency / VRING_STEP
        offsets = {group: float(shift / GATE_OFFSET) for group, shift in zip(SHIFT_GROUPS, shifts[1:])}
        self.figures.update(vring_sensitivity_hz_per_ua=sensitivity * 1e-6, f_operating_mhz=frequency / 1e6)
        self.figures.update({f"offset_{group}_per_v": value for group, value in offsets.items()})
        return sensitivity, offsets

    def kicks(self, code, control):
        """Impulse sensitivity of node 0 from a kicked and an unkicked run side by side."""
        period = 1 / self.target
        maxstep = period / STEPS_JITTER
        spacing = (KICK_WHOLE + KICK_STRIDE / KICKS) * period
        start = KICK_SETTLE * period
        stop = start + KICKS * spacing - KICK_EDGE
        charge = KICK_AMPLITUDE * (KICK_WIDTH + KICK_EDGE)
        params = dict(kick_start=f"{start:.6e}", kick_period=f"{spacing:.6e}")

        def one(name, amplitude):
            return self.ring(name, code, control, maxstep, stop, kick_amp=amplitude, **params)

        with ThreadPoolExecutor(max_workers=self.workers) as pool:
            base_run = pool.submit(one, "unkicked", 0)
            kicked_run = pool.submit(one, "kicked", KICK_AMPLITUDE)
            _, base_time, base_nodes, base_vring = base_run.result()
            _, kicked_time, kicked_nodes, _ = kicked_run.result()

        base = differential_crossings(base_time, base_nodes)
        kicked = differential_crossings(kicked_time, kicked_nodes)
        running, origin = period_and_origin(base[0], start)
        kick_times = start + spacing * np.arange(KICKS)
        shifts, constant, residual = kick_shifts(base, kicked, kick_times, stop, running, KICK_SKIP * running)
        centres = kick_times + KICK_EDGE + KICK_WIDTH / 2
        phases = edge_phases(base[0], centres)
        sensitivity = shifts / charge
        delays = node_delays(base, origin, running)
        voltages, vrings = bias_points(base_time, base_nodes, base_vring, origin, running, BIAS_POINTS)
        whole = (base_time >= origin) & (base_time <= origin + running)
        _, slope, swing = measure.ring_window(base_time, base_nodes[0], base_nodes[NODES // 2], base_vring,
                                              origin, stop)
        crossings = base[0][base[0] >= origin]
        crossing = float(np.mean(np.interp(crossings, base_time, base_nodes[0])))

        self.figures.update(f_ring_mhz=1e-6 / running, kick_charge_fc=charge * 1e15,
                            isf_max_ps_per_fc=float(np.max(np.abs(sensitivity))) * 1e-3,
                            isf_mean_ps_per_fc=float(np.mean(sensitivity)) * 1e-3,
                            isf_rms_ps_per_fc=float(np.sqrt(np.mean(sensitivity ** 2))) * 1e-3,
                            kick_settle_cycles=constant / running, kick_fit_residual_fs=residual * 1e15,
                            vring_v=float(np.mean(base_vring[whole])), crossing_v=crossing,
                            crossing_slope_mv_per_ps=slope * 1e-9, swing_share=swing)
        return {"phases": phases, "sensitivity": sensitivity, "delays": delays, "voltages": voltages,
                "vrings": vrings, "vring_mean": float(np.mean(base_vring[whole])), "period": running,
                "slope": slope, "crossing": crossing}

    def ring_noise(self, code, isf, sensitivity):
        """Spectra of the edge-delay rate of the ring's own devices, averaged over the cycle, by group.

        Returns frequency and {group: (total, flicker)} of the rate density, the
        groups being the offset groups and rest, every other device of the deck.
        """
        lines = []
        analysis = "noise v(out) vin dec $&per_decade $&fstart $&fstop"
        for index in range(BIAS_POINTS):
            weights = node_weights(isf["phases"], isf["sensitivity"], isf["delays"], index / BIAS_POINTS)
            lines += [f"alter vhold{k} dc = {isf['voltages'][index][k]:.6f}" for k in range(NODES)]
            lines.append(f"alter vholdvring dc = {isf['vrings'][index]:.6f}")
            lines += [f"alter hweight{k} gain = {weights[k]:.6e}" for k in range(NODES)]
            lines.append(f"alter hweightvring gain = {-sensitivity / self.target:.6e}")
            lines += control_lines(analysis, index + 1)
        params = {"code": code, "fstart": NOISE_START, "fstop": NOISE_STOP, "per_decade": PER_DECADE}
        cells = ["ring", "phase_buf", "clock_buf"]
        folder, _ = self.bench.run("jitter_ring_noise.sp", "ring-noise", params, cells, "\n".join(lines) + "\n")
        frequency, groups = None, {}
        for index in range(BIAS_POINTS):
            found, devices, _ = device_noise(*read_noise_raw(folder / f"noise_{index + 1}.raw"))
            if frequency is None:
                frequency = found
            elif found.shape != frequency.shape or np.any(found != frequency):
                raise measure.MeasurementError("the bias points' spectra differ in frequency")
            for group, (total, flicker) in group_noise(devices, ring_group).items():
                summed = groups.setdefault(group, [0.0, 0.0])
                summed[0] = summed[0] + total / BIAS_POINTS
                summed[1] = summed[1] + flicker / BIAS_POINTS
        return frequency, {group: (pair[0], pair[1]) for group, pair in groups.items()}

    def gate_noise(self, code, isf):
        """Gate-referred flicker density of each offset group's devices at the ring's bias points.

        One device of each group is copied from the ring with a source on every
        terminal, set to the ring's voltages at each bias point; for the band
        switches, which sit at their plate's voltage, the drain is held at
        SWITCH_DRAIN above the source, and every switch that is on is copied.
        The density is the devices' drain flicker noise summed over the bias
        points over their summed gm squared, which weights each point by how
        strongly the device conducts there, where a threshold change counts.
        Returns frequency, {group: density} and the count of devices that share
        each group's offset; the fastest band connects no capacitor, so no band
        switch is on and that group has no density.
        """
        _, devices = self.bench.ring_groups()
        band = code // FINE_CODES
        probes, counts = {}, {}
        for group, members in devices.items():
            if group == "switch":
                on = [member for member in members if re.fullmatch(r"b(\d)", member[2])
                      and int(member[2][1:]) >= band]
                counts[group] = len(on)
                # one switch of each size, the first on each band line
                chosen = list({member[2]: member for member in reversed(on)}.values())
                probes.update({f"switch{index}": (group, member) for index, member in enumerate(chosen)})
            else:
                counts[group] = len(members)
                probes[group] = (group, members[0])

        def level(node, index):
            if node == "vss":
                return "0"
            if node == "vring":
                return f"{isf['vrings'][index]:.6f}"
            match = re.fullmatch(r"p(\d)", node)
            if not match:
                raise measure.MeasurementError(f"probe terminal {node} is not a ring node, vring or vss")
            return f"{isf['voltages'][index][int(match.group(1))]:.6f}"

        netlist, chain = [], "0"
        for number, (name, (group, (_, drain, gate, source, bulk, model))) in enumerate(probes.items()):
            terminals = {"d": drain, "g": gate, "s": source, "b": bulk}
            netlist.append(f"xprobe_{name} " + " ".join(f"{name}_{key}" for key in "dgsb") + f" {model}")
            for key, node in terminals.items():
                ac = " ac 1" if key == "g" else ""
                netlist.append(f"vprobe_{name}_{key} {name}_{key} 0 dc 0{ac}")
            netlist.append(f"hprobe_{name} sum{number + 1} {chain} vprobe_{name}_d 1")
            chain = f"sum{number + 1}"
        netlist.append(f"rprobe_out {chain} 0 1e12")

        lines = []
        for index in range(BIAS_POINTS):
            for name, (group, (_, drain, gate, source, bulk, _)) in probes.items():
                if group == "switch":
                    values = {"d": str(SWITCH_DRAIN), "g": "$&supply", "s": "0", "b": "0"}
                else:
                    values = {key: level(node, index) for key, node in zip("dgsb", (drain, gate, source, bulk))}
                lines += [f"alter vprobe_{name}_{key} dc = {value}" for key, value in values.items()]
            lines.append("ac lin 1 1e3 1e3")
            lines += [f"let gm = abs(i(vprobe_{name}_d))\necho \"gm_{name}_{index + 1} = $&gm\"" for name in probes]
            lines.append("destroy all")
            lines += control_lines(f"noise v({chain}) vprobe_{next(iter(probes))}_g dec $&per_decade "
                                   "$&fstart $&fstop", index + 1)
        params = {"fstart": NOISE_START, "fstop": NOISE_STOP, "per_decade": PER_DECADE}
        netlist.append(".csparam fstart={fstart} fstop={fstop} per_decade={per_decade} supply={vdd}")
        folder, figures = self.bench.run("jitter_gate.sp", "gate-noise", params, [], "\n".join(lines) + "\n",
                                         netlist="\n".join(netlist) + "\n")
        flicker = {name: 0.0 for name in probes}
        gm = {name: 0.0 for name in probes}
        frequency = None
        for index in range(BIAS_POINTS):
            frequency, found, _ = device_noise(*read_noise_raw(folder / f"noise_{index + 1}.raw"))
            for name in probes:
                key = next((key for key in found if key.split(".")[1:2] == [f"xprobe_{name}"]), None)
                if key is None or f"gm_{name}_{index + 1}" not in figures:
                    raise measure.MeasurementError(f"the gate noise deck gave nothing for probe {name}")
                flicker[name] = flicker[name] + found[key][1]
                gm[name] += figures[f"gm_{name}_{index + 1}"] ** 2
        density = {}
        for name, (group, _) in probes.items():
            if gm[name] <= 0:
                raise measure.MeasurementError(f"probe {name} never conducts at the bias points")
            density.setdefault(group, []).append(flicker[name] / gm[name])
        return frequency, {group: np.mean(values, axis=0) for group, values in density.items()}, counts

    def control_noise(self, code, control, vring):
        """Noise current into vring from the whole ring control on the bias and from its own devices.

        Returns frequency, the bias's share (every device outside the ring
        control in the run on the real nb), the ring control's own share from
        the copy on a noiseless nb, and that share by group.
        """
        params = {"code": code, "control": f"{control:.5f}", "vring": f"{vring:.6f}", "fstart": NOISE_START,
                  "fstop": NOISE_STOP, "per_decade": PER_DECADE}
        folder, figures = self.bench.run("jitter_control.sp", "control-noise", params, ["bias", "cp", "ring_ctrl"])
        frequency, total_devices, total = device_noise(*read_noise_raw(folder / "noise_total.raw"))
        own_frequency, own_devices, own = device_noise(*read_noise_raw(folder / "noise_own.raw"))
        if own_frequency.shape != frequency.shape or np.any(own_frequency != frequency):
            raise measure.MeasurementError("the ring control's spectra differ in frequency")
        if "ring_ua" not in figures or figures["ring_ua"] <= 0:
            raise measure.MeasurementError(f"the ring control feeds no current into vring: {figures}")
        bias = group_noise(total_devices, lambda key: control_group(key, "xctrl")).get("bias")
        groups = group_noise(own_devices, lambda key: control_group(key, "xown"))
        groups.pop("bias", None)
        # the split by difference: an ideal nb must not leave the ring control noisier
        self.figures["control_split"] = float(np.all(total - own >= -1e-3 * own))
        self.figures["ring_current_ma"] = figures["ring_ua"] * 1e-3
        return frequency, (np.zeros(frequency.shape) if bias is None else bias[0]), own, \
            {group: pair[0] for group, pair in groups.items()}

    def edges(self, control, isf, ndiv, f_ref):
        """Input-stage noise and edge slopes of the reference and divider paths.

        Each path's timing noise is taken where an edge crosses an input stage's
        switching point: the stage's input-referred noise voltage over the
        edge's slope there. The reference pin drives the detector's flop, whose
        first clock inverter is held at its switching point (the input that puts
        its output at half the supply) for .noise; the reference's slope at that
        level comes from a transient with the pin driven through kit buffers and
        loaded by the detector and the sampler. The feedback path has the same
        flop on fb, with the slope of fb as the divider drives it at N = ndiv,
        and the clock buffer on the ring pair, held at the pair's crossing level,
        with the ring's crossing slope. The divider's own dynamic stages have no
        dc switching point and are not counted. Returns the stages of each path
        as ((frequency, flicker density, white power), slope).
        """
        params = {"control": f"{control:.5f}", "f_out": f"{self.target:.6e}", "f_ref": f"{f_ref:.6e}",
                  "ndiv": ndiv, "crossing": f"{isf['crossing']:.5f}", "fstart": EDGE_START, "fstop": EDGE_STOP,
                  "per_decade": PER_DECADE}
        folder, figures = self.bench.run("jitter_edges.sp", "edges", params, EDGE_CELLS)
        missing = [name for name in ("switching_v", "ref_slope", "fb_slope") if name not in figures]
        if missing or min(figures.get("ref_slope", 0), figures.get("fb_slope", 0)) <= 0:
            raise measure.MeasurementError(f"the edge deck gave no usable {missing or 'slopes'}: {figures}")
        flop = stage_noise(*read_noise_raw(folder / "noise_flop.raw"))
        buffer = stage_noise(*read_noise_raw(folder / "noise_buffer.raw"))
        self.figures.update(ref_slope_mv_per_ps=figures["ref_slope"] * 1e-9,
                            fb_slope_mv_per_ps=figures["fb_slope"] * 1e-9, detector_switching_v=figures["switching_v"])
        return {"reference": [(flop, figures["ref_slope"])],
                "divider": [(flop, figures["fb_slope"]), (buffer, isf["slope"])]}


def estimate(folder, chosen, loop, target=None, workers=2):
    """Random jitter figures at the corner for the loop values given.

    loop holds icp_a, r_ohm, c1_f, c2_f, kvco_hz_per_v, n and f_ref_hz, and may
    hold pulse_s, the detector's reset pulse in lock, which sets the pump's
    noise duty. chosen is a corner from ruban.sim, or None under signoff. A
    value of None is taken from this estimate's own decks: the ring's gain at
    its operating point, the pump's mean current and reset pulse, and the
    filter's resistor and capacitors.
    """
    for key in ("n", "f_ref_hz"):
        if not isinstance(loop.get(key), (int, float)) or loop[key] <= 0:
            raise measure.MeasurementError(f"loop value {key} = {loop.get(key)!r} is not a positive number")
    sources = measure_sources(folder, chosen, int(loop["n"]), loop["f_ref_hz"], target, workers)
    return shape(sources, loop)


class Sources:
    """What the decks measured at the corner, before any loop shapes it."""

    def __init__(self, **values):
        self.__dict__.update(values)


def measure_sources(folder, chosen, n, f_ref, target=None, workers=2):
    """Every noise deck of the estimate at the corner for N and the reference given.

    Nothing here needs the loop's filter, pump or gain, so a caller can run
    it beside the runs that fit them, and shape the result once they are known.
    """
    if n <= 0 or f_ref <= 0:
        raise measure.MeasurementError(f"N = {n} and a reference of {f_ref} Hz must be positive")
    target = target or n * f_ref
    bench = Bench(folder, chosen)
    work = Estimate(bench, target, workers)
    code, control, kvco = work.operating_point()
    sensitivity, offsets = work.sensitivities(code, control)
    isf = work.kicks(code, control)

    # the ring's noise deck is the longest, so the others run beside it one after another
    def others():
        pump = pump_spectrum(bench, control)
        resistor = resistor_spectrum(bench, control)
        gate = work.gate_noise(code, isf)
        feed = work.control_noise(code, control, isf["vring_mean"])
        edges = work.edges(control, isf, n, f_ref)
        return pump, resistor, gate, feed, edges

    with ThreadPoolExecutor(max_workers=min(workers, 2)) as pool:
        ring_job = pool.submit(work.ring_noise, code, isf, sensitivity)
        other_job = pool.submit(others) if workers > 1 else None
        frequency, ring_groups = ring_job.result()
        results = other_job.result() if other_job else others()
    return Sources(bench=bench, work=work, target=target, n=n, f_ref=f_ref, kvco=kvco, sensitivity=sensitivity,
                   offsets=offsets, frequency=frequency, ring_groups=ring_groups, results=results)


def shape(sources, loop):
    """The estimate's figures: each measured source shaped by the loop's transfer and integrated.

    loop is as for estimate; its N and reference must be those the sources were measured for.
    """
    loop = dict(loop)
    if loop.get("n") != sources.n or loop.get("f_ref_hz") != sources.f_ref:
        raise measure.MeasurementError(
            f"the sources were measured for N = {sources.n} at {sources.f_ref} Hz, "
            f"not for N = {loop.get('n')} at {loop.get('f_ref_hz')} Hz")
    bench, work, target, kvco = sources.bench, sources.work, sources.target, sources.kvco
    sensitivity, offsets = sources.sensitivity, sources.offsets
    frequency, ring_groups, results = sources.frequency, sources.ring_groups, sources.results
    (pump, pump_frequency, pump_current), (filter_values, resistor_frequency, resistor_current), \
        (gate_frequency, gate_psd, counts), (feed_frequency, bias_current, ctrl_current, ctrl_groups), paths = results

    measured = dict(pump, **filter_values, kvco_hz_per_v=kvco)
    for key, value in measured.items():
        if loop.get(key) is None:
            loop[key] = value
    check_loop(loop)
    if not (isinstance(loop["pulse_s"], float) and loop["pulse_s"] > 0):
        raise measure.MeasurementError(f"loop value pulse_s = {loop['pulse_s']!r} is not a positive time")

    at = grid()

    def ring_share(rate):
        return ring_timing(at, resample(frequency, np.maximum(rate, 1e-300), at), loop)

    def feed_share(current):
        return current_timing(at, resample(feed_frequency, np.maximum(current, 1e-300), at), sensitivity,
                              target, loop)

    # the ring's own devices: white part from the impulse sensitivity, flicker of the offset
    # groups from their threshold sensitivity, and every other device's flicker at its bound
    white = sum(total - flicker for total, flicker in ring_groups.values())
    bound_flicker = {group: pair[1] for group, pair in ring_groups.items()}
    rates = threshold_rates({group: value for group, value in offsets.items() if counts[group]},
                            {group: resample(gate_frequency, np.maximum(psd, 1e-300), frequency)
                             for group, psd in gate_psd.items()}, counts)
    flicker = {group: ring_share(rate) for group, rate in rates.items()}
    flicker["rest"] = ring_share(bound_flicker.get("rest", np.zeros(frequency.shape)))

    duty = loop["pulse_s"] * loop["f_ref_hz"]
    path_shares = {}
    for name, stages in paths.items():
        path_shares[name] = sum(edge_timing(at, resample(stage[0], np.maximum(stage[1], 1e-300), at), stage[2],
                                            slope, loop["f_ref_hz"], loop) for stage, slope in stages)
    shares = {
        "ring": ring_share(white) + sum(flicker.values()),
        "bias": feed_share(bias_current),
        "ctrl": feed_share(ctrl_current),
        "resistor": resistor_timing(at, resample(resistor_frequency, resistor_current, at) * loop["r_ohm"] ** 2,
                                    target, loop),
        "pump": pump_timing(at, resample(pump_frequency, pump_current, at) * duty, target, loop),
        "reference": path_shares["reference"],
        "divider": path_shares["divider"],
    }
    figures = dict(work.figures)
    figures.update(icp_ua=loop["icp_a"] * 1e6, pulse_ps=loop["pulse_s"] * 1e12, r_kohm=loop["r_ohm"] / 1e3,
                   c1_pf=loop["c1_f"] * 1e12, c2_pf=loop["c2_f"] * 1e12,
                   kvco_loop_mhz_per_v=loop["kvco_hz_per_v"] / 1e6)
    total = 0.0
    for name, psd in shares.items():
        value = integrate(at, psd)
        figures[f"rj_{name}_ps"] = value * 1e12
        total += value ** 2
    figures["rj_ps"] = math.sqrt(total) * 1e12
    write_phase_noise(bench.folder / PHASE_NOISE, at, shares, target)

    figures["rj_ring_white_ps"] = integrate(at, ring_share(white)) * 1e12
    figures["rj_ring_flicker_ps"] = integrate(at, sum(flicker.values())) * 1e12
    for group in list(offsets) + ["rest"]:
        figures[f"rj_ring_flicker_{group}_ps"] = integrate(at, flicker[group]) * 1e12 if group in flicker else 0.0
    figures["rj_ring_bound_ps"] = integrate(at, ring_share(sum(pair[0] for pair in ring_groups.values()))) * 1e12
    for group in offsets:
        figures[f"rj_ring_bound_{group}_ps"] = integrate(
            at, ring_share(bound_flicker.get(group, np.zeros(frequency.shape)))) * 1e12
    for group in CONTROL_GROUPS:
        if group in ctrl_groups:
            figures[f"rj_ctrl_{group}_ps"] = integrate(at, feed_share(ctrl_groups[group])) * 1e12
    return figures


def pump_spectrum(bench, control):
    """Mean pump current, the detector's reset pulse and the pump's noise current with both switches on."""
    params = {"control": f"{control:.5f}", "fstart": NOISE_START, "fstop": NOISE_STOP, "per_decade": PER_DECADE}
    folder, figures = bench.run("jitter_pump.sp", "pump", params, ["bias", "cp"])
    _, pulse = bench.run("jitter_pulse.sp", "pulse", {"control": f"{control:.5f}"}, ["bias", "cp", "pfd"])
    figures.update(pulse)
    missing = [name for name in ("up_ua", "down_ua", "pulse_ps") if name not in figures]
    if missing:
        raise measure.MeasurementError(f"the pump decks did not print {missing}")
    if min(figures["up_ua"], figures["down_ua"], figures["pulse_ps"]) <= 0:
        raise measure.MeasurementError(f"pump currents or reset pulse not positive: {figures}")
    values = {"icp_a": 0.5e-6 * (figures["up_ua"] + figures["down_ua"]), "pulse_s": figures["pulse_ps"] * 1e-12}
    frequency, density = read_spectrum(folder / "noise_pump")
    return values, frequency, density ** 2


def resistor_spectrum(bench, control):
    """Filter resistor and capacitors, and the resistor's short-circuit noise current."""
    folder, figures = bench.run("jitter_filter.sp", "filter",
                                {"control": f"{control:.5f}", "fmeasure": FILTER_MEASURE, "fstart": NOISE_START,
                                 "fstop": NOISE_STOP, "per_decade": PER_DECADE}, ["lpf"])
    missing = [name for name in ("r_ohm", "c1_f", "c2_f") if name not in figures]
    if missing:
        raise measure.MeasurementError(f"the filter deck did not print {missing}")
    values = {name: figures[name] for name in ("r_ohm", "c1_f", "c2_f")}
    frequency, density = read_spectrum(folder / "noise_resistor")
    return values, frequency, density ** 2


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ruban.jitter", description=__doc__)
    parser.add_argument("--corner", help="run outside signoff at this corner")
    parser.add_argument("--n", type=int, default=12)
    parser.add_argument("--f-ref", type=float, default=50e6)
    parser.add_argument("--workers", type=int, choices=(1, 2), default=2,
                        help="ngspice runs side by side for the kicks")
    args = parser.parse_args(argv)
    chosen = sim.corner(args.corner) if args.corner else None
    if chosen is None and sim.signoff_header() is None:
        parser.error("give --corner outside a signoff run")
    folder = Path(os.environ.get("SIGNOFF_DIR") or sim.ROOT / "build" / "jitter" / str(args.corner))
    started = time.monotonic()
    loop = {"icp_a": None, "r_ohm": None, "c1_f": None, "c2_f": None, "kvco_hz_per_v": None, "n": args.n,
            "f_ref_hz": args.f_ref}
    try:
        figures = estimate(folder, chosen, loop, workers=args.workers)
    except (sim.SimulationError, measure.MeasurementError, KeyError) as error:
        print(f"jitter estimate failed: {error}", file=sys.stderr)
        return 1
    sim.print_figures(figures, started)
    return 0


if __name__ == "__main__":
    sys.exit(main())
