"""Model bench: the blocks fitted on transistors at one corner, the behavioural
loop's cold start for N = 8 to 12, phase margin and drift margin."""

import argparse
import os
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ruban import fit, jitter, loopgain, sim
from ruban.measure import MeasurementError

DECK = sim.ROOT / "model" / "loop.sp"
BLOCKS = sim.ROOT / "model" / "blocks.spice"
OSDI = sim.ROOT / "build" / "va" / "ring_fitted.osdi"
CONTROLLER = sim.ROOT / "build" / "rtl" / "ruban_ctrl_cosim.vvp"

F_REF = 50e6
DIVIDES = range(8, 13)
T_REF_EDGE = 10e-9
T_RESET = 50e-9
DETECTOR_LAG = 1e-9
PUMP_STRIDE = 4
COLD_START = 10.2e-6
# start-up waits of 184 reference cycles plus the 64-window time-out, with room
ACQUISITION = 6.5e-6
AFTER_LOCK = 2e-6
AFTER_RELEASE = 0.1e-6
NEVER = 1.0
CONTROLLER_DELAY = 200e-12
LOCK_TOLERANCE = 100e-12
LOCK_CYCLES = 64
RING_POINTS = 50
# the ring's fit in four runs, so that no one run holds the slow bands' long
# settling after others; band 0, slowest and with five points, runs alone
RING_GROUPS = {"band0": (0,), "bands1-3": (1, 2, 3), "bands4-6": (4, 5, 6), "band7": (7,)}
# block runs side by side: the four ring groups at once, then the small blocks,
# the pump at the two temperature ends, the cold starts and the temperature runs.
# The jitter estimate's decks need only the corner and N = 12, so they run from
# the start on a thread of their own, and its loop shaping waits for the fit. A
# fault run gives this bench two job slots for three corners (two rounds), so
# its wall time is set by how well one run fills its cores
WORKERS = 4
JITTER_N = max(DIVIDES)

CODE_BITS = ["n0", "n1", "n2", "n3", "n4"]
BAND_BITS = ["b0", "b1", "b2", "b3", "b4", "b5", "b6"]


# files written by the deck

def read_raw(path):
    """Vectors of an ngspice binary raw file of real data, by name."""
    if not Path(path).is_file():
        raise MeasurementError(f"{path} is missing")
    data = Path(path).read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasurementError(f"{path} is not a binary raw file")
    header = data[:marker].decode("ascii", "replace").splitlines()
    try:
        count = int(next(line for line in header if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in header if line.startswith("No. Points:")).split(":")[1])
        first = header.index("Variables:") + 1
        names = [header[first + i].split()[1] for i in range(count)]
    except (StopIteration, ValueError, IndexError) as error:
        raise MeasurementError(f"{path} has a garbled header") from error
    if any("complex" in line for line in header if line.startswith("Flags:")):
        raise MeasurementError(f"{path} holds complex data")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points or points < 2:
        raise MeasurementError(f"{path} holds {len(body)} bytes, not {points} points of {count} vectors")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    vectors = {}
    for i, name in enumerate(names):
        name = name.lower()
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        vectors[name] = table[:, i].copy()
    if np.any(np.diff(vectors["time"]) < 0):
        raise MeasurementError(f"{path} has time running backwards")
    return vectors


def read_vcd(path):
    """Transitions of each one-bit signal of a VCD file, as (times, states)."""
    if not Path(path).is_file():
        raise MeasurementError(f"{path} is missing")
    text = Path(path).read_text()
    scale = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6}
    names, unit, now = {}, None, None
    changes = {}
    lines = iter(text.splitlines())
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0] == "$timescale":
            if len(words) < 3:
                words += next(lines).split()
            try:
                unit = float(words[1]) * scale[words[2]]
            except (ValueError, KeyError) as error:
                raise MeasurementError(f"{path} has a garbled timescale") from error
        elif words[0] == "$var":
            if len(words) < 6 or words[2] != "1":
                raise MeasurementError(f"{path} has a garbled variable: {line}")
            names[words[3]] = words[4]
            changes[words[4]] = ([], [])
        elif line.startswith("#"):
            try:
                now = int(line[1:]) * unit
            except (ValueError, TypeError) as error:
                raise MeasurementError(f"{path} has a garbled time: {line}") from error
        elif line[0] in "01xXzZ" and line[1:] in names:
            times, states = changes[names[line[1:]]]
            times.append(0.0 if now is None else now)
            states.append(line[0].lower())
        elif not line.startswith("$"):
            raise MeasurementError(f"{path} has a garbled line: {line}")
    if unit is None or not names:
        raise MeasurementError(f"{path} has no timescale or no signals")
    return {name: (np.array(times), states) for name, (times, states) in changes.items()}


# measurements

def transitions(events, name, state):
    """Times at which a signal enters a state from another known state."""
    if name not in events:
        raise MeasurementError(f"no signal {name} in the events")
    times, states = events[name]
    found = [t for t, before, after in zip(times[1:], states[:-1], states[1:])
             if after == state and before != state and before in "01"]
    return np.array(found)


def state_at(events, name, moment):
    times, states = events[name]
    index = np.searchsorted(times, moment, side="right") - 1
    if index < 0:
        raise MeasurementError(f"{name} has no state at {moment:g} s")
    return states[index]


def average_frequency(edges, start, stop):
    """Cycles per second between two moments, from interpolated edge counts."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 2 or start < edges[0] or stop > edges[-1] or stop <= start:
        raise MeasurementError("the edges do not span the window")
    cycles = np.interp([start, stop], edges, np.arange(len(edges)))
    return (cycles[1] - cycles[0]) / (stop - start)


def residual_lsb(frequency, ndiv, f_ref=F_REF):
    """Frequency error in phase steps, f_ref/8 or 1/(8N) of the output."""
    return (frequency - ndiv * f_ref) / (f_ref / 8)


def phase_errors(ref_edges, fb_edges, f_ref=F_REF):
    """Divider edge less reference edge at each reference edge, NaN without a partner."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.sort(np.asarray(fb_edges, dtype=float))
    if len(fb_edges) == 0:
        return np.full(len(ref_edges), np.nan)
    after = np.clip(np.searchsorted(fb_edges, ref_edges), 0, len(fb_edges) - 1)
    before = np.clip(after - 1, 0, len(fb_edges) - 1)
    nearer = np.abs(fb_edges[after] - ref_edges) < np.abs(fb_edges[before] - ref_edges)
    difference = np.where(nearer, fb_edges[after], fb_edges[before]) - ref_edges
    return np.where(np.abs(difference) < 0.5 / f_ref, difference, np.nan)


def settled_time(times, errors, tolerance=LOCK_TOLERANCE, cycles=LOCK_CYCLES):
    """Start of the first run of cycles with every error within tolerance, or None."""
    inside = np.abs(np.nan_to_num(np.asarray(errors, dtype=float), nan=np.inf)) <= tolerance
    run = 0
    for i, good in enumerate(inside):
        run = run + 1 if good else 0
        if run == cycles:
            return times[i - cycles + 1]
    return None


def step_after(time, value, moment, window):
    """Mean of value over the window after a moment, less its value at the moment."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if moment < time[0] or moment + window > time[-1]:
        raise MeasurementError("the waveform does not span the step window")
    grid = np.linspace(moment, moment + window, 401)
    return np.interp(grid, time, value).mean() - np.interp(moment, time, value)


def code_at(events, moment):
    """Controller code 32 m + n, with band m the count of low b bits."""
    fine_code = sum(2**i for i, bit in enumerate(CODE_BITS) if state_at(events, bit, moment) == "1")
    band = sum(state_at(events, bit, moment) == "0" for bit in BAND_BITS)
    return 32 * band + fine_code


def truncate(events, vectors, until):
    """Events and vectors up to a moment."""
    events = {name: (times[times <= until], states[:int(np.count_nonzero(times <= until))])
              for name, (times, states) in events.items()}
    keep = vectors["time"] <= until
    return events, {name: values[keep] for name, values in vectors.items()}


def stop_time(events, after_lock, after_release, t_reset=T_RESET):
    """When the deck stopped the ring: after the first lock or after the first hand-over."""
    moments = []
    locked = transitions(events, "lock", "1")
    locked = locked[locked > t_reset]
    if len(locked):
        moments.append(locked[0] + after_lock)
    released = transitions(events, "hold", "0")
    released = released[released > t_reset]
    if len(released):
        moments.append(released[0] + after_release)
    return min(moments) if moments else None


def measure(events, vectors, ndiv, t_reset=T_RESET, f_ref=F_REF, until=None):
    """Cold-start figures from the deck's events and vectors, up to a moment where one is given."""
    for name in ["time", "vctrl"]:
        if name not in vectors:
            raise MeasurementError(f"no vector {name}")
    if until is not None:
        events, vectors = truncate(events, vectors, until)

    # hand-over and the last window before it
    released = transitions(events, "hold", "0")
    released = released[released > t_reset]
    if len(released) == 0:
        raise MeasurementError("hold was never released")
    handover = released[0]
    ref = transitions(events, "ref", "1")
    before = ref[ref <= handover]
    if len(before) < 2:
        raise MeasurementError("fewer than two reference edges before hand-over")
    frequency = average_frequency(transitions(events, "ph0", "1"), before[-2], before[-1])
    step = step_after(vectors["time"], vectors["vctrl"], handover, 1 / f_ref)

    # phase lock at the detector and lock from the controller
    after = ref[ref > handover]
    errors = phase_errors(after, transitions(events, "fb", "1"), f_ref)
    settled = settled_time(after, errors)
    locked = transitions(events, "lock", "1")
    locked = locked[locked > t_reset]
    tail = errors[-LOCK_CYCLES:]

    figures = {}
    if len(locked):
        figures["lock_time_us"] = (locked[0] - t_reset) * 1e6
    if settled is not None:
        figures["phase_lock_time_us"] = (settled - t_reset) * 1e6
    figures["residual_lsb"] = abs(residual_lsb(frequency, ndiv, f_ref))
    figures["vctrl_step_mv"] = abs(step) * 1e3
    figures["lol_seen"] = float(len(transitions(events, "lol", "1")) > 0)
    figures["cal_fail"] = float(len(transitions(events, "cal_fail", "1")) > 0)
    figures["handover_us"] = (handover - t_reset) * 1e6
    figures["code"] = code_at(events, handover)
    figures["handover_mhz"] = frequency * 1e-6
    if len(tail) == LOCK_CYCLES and not np.any(np.isnan(tail)):
        figures["final_phase_ps"] = float(np.mean(tail)) * 1e12
    return figures


# running the deck

def controller_model(ndiv):
    """The co-simulated controller, by the name of its copy in the run's folder.

    ngspice lowers the case of a model's string parameters, so a path with a
    capital letter in it would not open; the copy's own name has none.
    """
    arguments = [CONTROLLER.name, f"+ndiv={ndiv}"]
    quoted = " ".join(f'"{argument}"' for argument in arguments)
    return (f".model ruban_ctrl d_cosim simulation=\"ivlng\" sim_args=[{quoted}]"
            f" delay={CONTROLLER_DELAY:g}\n")


@dataclass
class Blocks:
    """Everything the behavioural loop and the small-signal loop take from the transistor runs."""
    temperature: float
    vdd: float
    bands: dict
    pumps: dict
    reset_pulse: float
    detector_delay: float
    divider_delay: float
    count_delay: float
    sampler_delay: float
    clock_delay: float
    phase_delay: float
    r: float
    c1: float
    c2: float
    control_load: float

    @property
    def pump(self):
        return self.pumps[self.temperature]

    @property
    def vmid(self):
        return self.pump.vmid

    @property
    def loop_delay(self):
        """Half a reference period for the sampling, then the detector, clock buffer and divider."""
        return 0.5 / F_REF + self.detector_delay + self.clock_delay + self.divider_delay


def pump_netlist(pump):
    """pump_fitted: the up and down currents as tables in vctrl, and the hold ties of pump_model."""
    def table(currents):
        points = list(zip(pump.vctrl, currents))
        points = points[::PUMP_STRIDE] + ([points[-1]] if (len(points) - 1) % PUMP_STRIDE else [])
        return ", ".join(f"{volts:.4f}, {amperes:.5e}" for volts, amperes in points)
    return "\n".join([
        ".subckt pump_fitted up dn hold vctrl vc1 vmid vdd vss",
        "abridge [up dn hold] [up_on dn_on hold_on] switch_level",
        ".model switch_level dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=20p t_fall=20p",
        f"bup vdd vctrl i = (1 - v(hold_on))*v(up_on)*pwl(v(vctrl), {table(pump.up)})",
        f"bdown vctrl vss i = (1 - v(hold_on))*v(dn_on)*pwl(v(vctrl), {table(pump.down)})",
        "stie_vctrl vctrl vmid hold_on vss tie",
        "stie_vc1 vc1 vmid hold_on vss tie",
        ".model tie sw vt=0.5 vh=0 ron=1k roff=1e12",
        ".ends", ""])


def deck_parameters(blocks, bands, ndiv, length, after_lock=AFTER_LOCK, after_release=NEVER):
    params = {"ndiv": ndiv, "stop_after_lock": after_lock, "stop_after_release": after_release,
              "f_ref": F_REF, "t_ref": T_REF_EDGE, "t_reset": T_RESET, "t_stop": T_RESET + length,
              "vmid": blocks.vmid, "points": RING_POINTS,
              "clock_delay": blocks.clock_delay - 1e-12, "phase_delay": blocks.phase_delay,
              "divider_delay": blocks.divider_delay - 1e-12,
              "count_delay": blocks.count_delay - 1e-12, "sampler_delay": blocks.sampler_delay - 1e-12,
              "detector_delay": blocks.detector_delay - 1e-12, "control_load": blocks.control_load}
    # the model's reset passes the and gate, the or gate (20 ps) and the flop's clear (1 ps, and
    # 1 ps to the output), so the and gate takes the rest of the measured pulse
    params["clear_delay"] = 1e-12
    params["reset_delay"] = blocks.reset_pulse - 22e-12
    if params["reset_delay"] <= 0 or min(params[name] for name in ["clock_delay", "phase_delay", "divider_delay",
                                                                     "count_delay", "sampler_delay",
                                                                     "detector_delay"]) <= 0:
        raise MeasurementError(f"a fitted delay leaves no delay for its model gate: {params}")
    for band, fitted in bands.items():
        params.update({f"f{band}_n0": fitted.f_n0, f"f{band}_n16": fitted.f_n16, f"f{band}_n31": fitted.f_n31,
                       f"kv{band}": fitted.kv, f"kq{band}": fitted.kq})
    return {key: f"{value:.10g}" for key, value in params.items()}


def cold_start(blocks, bands, pump, ndiv, folder, header, acquisition=False):
    """One behavioural run from reset; its figures.

    A run for the acquired code alone stops the ring shortly after hand-over,
    a cold start stops it a while after lock.
    """
    after_lock, after_release = (NEVER, AFTER_RELEASE) if acquisition else (AFTER_LOCK, NEVER)
    length = ACQUISITION if acquisition else COLD_START
    for path, rule in [(OSDI, "make va"), (CONTROLLER, "make rtl")]:
        if not path.exists():
            raise sim.SimulationError(f"{path} is missing; run {rule}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ["loop.vcd", "loop.raw"]:
        (folder / stale).unlink(missing_ok=True)
    shutil.copy(BLOCKS, folder / BLOCKS.name)
    shutil.copy(CONTROLLER, folder / CONTROLLER.name)
    (folder / "pump.spice").write_text(pump_netlist(pump))
    lines = DECK.read_text().splitlines(keepends=True)
    params = deck_parameters(blocks, bands, ndiv, length, after_lock=after_lock, after_release=after_release)
    text = lines[0] + controller_model(ndiv) + header
    text += sim.cell_netlists(["lpf"])
    text += "".join(f".param {key}={value}\n" for key, value in params.items()) + "".join(lines[1:])
    sim.run(text, folder, [OSDI])
    events, vectors = read_vcd(folder / "loop.vcd"), read_raw(folder / "loop.raw")
    released = transitions(events, "hold", "0")
    if not np.any(released > T_RESET):
        # acquisition never handed over, so there is no residual to measure
        failed = float(len(transitions(events, "cal_fail", "1")) > 0)
        return {"acquired": 0.0, "cal_fail": failed, "measured_us": length * 1e6}
    until = stop_time(events, after_lock, after_release)
    figures = measure(events, vectors, ndiv, until=until)
    figures["acquired"] = 1.0
    figures["measured_us"] = ((until if until is not None else length + T_RESET) - T_RESET) * 1e6
    return figures


# fits

def fit_blocks(folder, chosen, pool):
    """Every block measurement at the corner, then the ring at its temperature."""
    folder = Path(folder)
    temperature = fit.corner_temperature(chosen)
    vdd = float(chosen["vdd"]) if chosen is not None else float(os.environ["SIGNOFF_VDD"])
    pump = pool.submit(run_pump, folder / f"pump_{temperature:g}", chosen, temperature).result()
    probes = [pool.submit(fit.probe_ring, folder / f"ring_{name}", chosen, pump.vmid, vdd, name)
              for name in fit.PROBES]
    probe = {code: frequency for run in probes for code, frequency in run.result().items()}
    groups = {}
    for name, bands in RING_GROUPS.items():
        plan = fit.ring_plan(bands, fit.FULL_BANDS)
        expected = [fit.expected_frequency(probe, band, fine) for band, fine, _ in plan]
        groups[name] = pool.submit(fit.run_ring, folder / f"ring_{name}", chosen, plan, pump.vmid, vdd, expected)
    small = pool.submit(run_small, folder, chosen)
    pump_runs = {temp: pool.submit(run_pump, folder / f"pump_{temp:g}", chosen, temp)
                 for temp in fit.TEMPERATURE_ENDS if temp != temperature}
    figures = small.result()
    points, clock_delays, phase_delays = {}, [], []
    for run in groups.values():
        found, (clock_delay, phase_delay) = run.result()
        points.update(found)
        clock_delays.append(clock_delay)
        phase_delays.append(phase_delay)
    pumps = {temperature: pump, **{temp: run.result() for temp, run in pump_runs.items()}}
    bands = fit.fill_bands(points, pump.vmid)
    return Blocks(temperature=temperature, vdd=vdd, bands=bands, pumps=pumps,
                  clock_delay=float(np.mean(clock_delays)), phase_delay=float(np.mean(phase_delays)),
                  **figures)


def run_pump(folder, chosen, temp):
    log = fit.run_deck("fit_pump.sp", folder, chosen, ["bias", "cp", "lpf"], temp=temp)
    vmid = sim.parse_figures(log).get("vmid_v")
    if vmid is None:
        raise MeasurementError(f"the pump run at {temp:g} C printed no vmid")
    vctrl, up = fit.read_sweep(Path(folder) / "pump_up.txt")
    down_vctrl, down = fit.read_sweep(Path(folder) / "pump_down.txt")
    if not np.allclose(vctrl, down_vctrl):
        raise MeasurementError("the pump's up and down sweeps differ in vctrl")
    # the forcing source takes what up sources and gives what down sinks
    return fit.fit_pump(vctrl, up, -down, vmid)


def run_small(folder, chosen):
    figures = fit.filter_figures(fit.run_deck("fit_filter.sp", folder / "filter", chosen,
                                              ["bias", "cp", "lpf", "ring", "ring_ctrl"]))
    vdd = float(chosen["vdd"]) if chosen is not None else float(os.environ["SIGNOFF_VDD"])
    detector_folder = folder / "detector"
    fit.run_deck("fit_detector.sp", detector_folder, chosen, ["bias", "pfd", "cp", "lpf"], {"lag": DETECTOR_LAG})
    time, (ref, _, up, upb, dn, dnb) = fit.measure.read_wrdata(detector_folder / "detector.txt", 6)
    detector = fit.detector_figures(time, ref, up, upb, dn, dnb, vdd, 1 / F_REF, DETECTOR_LAG)
    counter_folder = folder / "counter"
    fit.run_deck("fit_counter.sp", counter_folder, chosen, ["pfd", "divider", "sampler"])
    time, columns = fit.measure.read_wrdata(counter_folder / "counter.txt", 14)
    counter = fit.counter_figures(time, columns, vdd)
    return {"r": figures["r_ohm"], "c1": figures["c1_f"], "c2": figures["c2_f"],
            "control_load": figures["load_f"], "reset_pulse": detector["reset_pulse"],
            "detector_delay": detector["delay"], "divider_delay": counter["divider"],
            "count_delay": counter["count"], "sampler_delay": counter["sampler"]}


# loop figures

def loops(blocks):
    """The small-signal loop at every N in every band that holds N f_ref inside the pump's range."""
    found = {}
    for ndiv in DIVIDES:
        target = ndiv * F_REF
        for band, fitted in blocks.bands.items():
            low = fitted.at_code(0) * fitted.gain(blocks.pump.low - blocks.vmid)
            high = fitted.at_code(31) * fitted.gain(blocks.pump.high - blocks.vmid)
            if low <= target <= high:
                found[ndiv, band] = loopgain.Loop(icp=blocks.pump.icp, r=blocks.r, c1=blocks.c1,
                                                  c2=blocks.c2 + blocks.control_load, kvco=target * fitted.kv,
                                                  n=ndiv, f_ref=F_REF, delay=blocks.loop_delay)
    missing = [ndiv for ndiv in DIVIDES if not any(key[0] == ndiv for key in found)]
    if missing:
        raise MeasurementError(f"no band holds N = {missing} times the reference inside the pump's range")
    return found


def worst(values, lowest=True):
    """The key and value of the least (or greatest) value."""
    if not values:
        raise MeasurementError("nothing to take the worst of")
    key = (min if lowest else max)(values, key=lambda item: values[item])
    return key, values[key]


def drift_margins(blocks, bands_at, codes_at, divides=DIVIDES):
    """Least distance from the holding vctrl to the pump's working range, for each N.

    codes_at maps an acquisition temperature to {N: code}; the code is held at
    every measured temperature, with the ring and pump measured there.
    """
    margins = {}
    for ndiv in divides:
        cases = {}
        for acquired, codes in codes_at.items():
            band, fine = divmod(codes[ndiv], 32)
            for held, bands in bands_at.items():
                pump = blocks.pumps[held]
                volts = fit.holding_voltage(bands[band], fine, ndiv * F_REF, blocks.vmid)
                cases[acquired, held] = min(volts - pump.low, pump.high - volts)
        margins[ndiv] = worst(cases)
    return margins


def jitter_sources(folder, chosen):
    """The jitter estimate's decks at the corner for N = 12, before any loop is known."""
    return jitter.measure_sources(Path(folder) / "jitter", chosen, JITTER_N, F_REF, workers=2)


def jitter_figures(loop, sources):
    """Random jitter at N = 12 from ruban.jitter on the fitted loop of the band that N acquired.

    The detector's reset pulse is left to the estimate's own deck, which
    measures it with the pump's noise.
    """
    values = {"icp_a": loop.icp, "r_ohm": loop.r, "c1_f": loop.c1, "c2_f": loop.c2,
              "kvco_hz_per_v": loop.kvco, "n": loop.n, "f_ref_hz": loop.f_ref, "pulse_s": None}
    return jitter.shape(sources, values)


def bench(folder, chosen):
    folder = Path(folder)
    header = fit.header(chosen)
    figures = {}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool, ThreadPoolExecutor(max_workers=1) as aside:
        noise_job = aside.submit(jitter_sources, folder, chosen)
        blocks = fit_blocks(folder / "fit", chosen, pool)
        figures.update(icp_ua=blocks.pump.icp * 1e6, vmid_v=blocks.vmid, pump_low_v=blocks.pump.low,
                       pump_high_v=blocks.pump.high, r_kohm=blocks.r / 1e3, c1_pf=blocks.c1 * 1e12,
                       c2_pf=(blocks.c2 + blocks.control_load) * 1e12, reset_pulse_ps=blocks.reset_pulse * 1e12,
                       detector_delay_ps=blocks.detector_delay * 1e12, clock_delay_ps=blocks.clock_delay * 1e12,
                       phase_delay_ps=blocks.phase_delay * 1e12,
                       divider_delay_ps=blocks.divider_delay * 1e12, sampler_delay_ps=blocks.sampler_delay * 1e12)
        for band, fitted in sorted(blocks.bands.items()):
            figures[f"ring_m{band}_n0_mhz"] = fitted.f_n0 / 1e6
            figures[f"ring_m{band}_n31_mhz"] = fitted.f_n31 / 1e6
            figures[f"ring_m{band}_kv_per_v"] = fitted.kv

        # cold starts at the corner
        runs = {ndiv: pool.submit(cold_start, blocks, blocks.bands, blocks.pump, ndiv,
                                  folder / f"coldstart_{ndiv}", header) for ndiv in DIVIDES}
        starts = {ndiv: run.result() for ndiv, run in runs.items()}

        # the ring at the other ends of the temperature range, at the codes acquired
        acquired = {ndiv: int(start["code"]) for ndiv, start in starts.items() if start["acquired"]}
        if not acquired:
            raise MeasurementError("acquisition handed over at no N, so no band is known to measure")

        # the small-signal loop in the band each N acquired
        loop_set = loops(blocks)
        chosen_loops = {ndiv: loop_set.get((ndiv, code // 32)) for ndiv, code in acquired.items()}
        if any(loop is None for loop in chosen_loops.values()):
            raise MeasurementError("an acquired band does not hold its N inside the pump's range")

        codes = sorted(set(acquired.values()), reverse=True)
        others = [temp for temp in fit.TEMPERATURE_ENDS if temp != blocks.temperature]
        plan = [(code // 32, code % 32, "mid") for code in codes]
        expected = [blocks.bands[band].at_code(fine) for band, fine, _ in plan]
        ring_runs = {temp: pool.submit(fit.run_ring, folder / "fit" / f"ring_{temp:g}", chosen, plan,
                                       blocks.vmid, blocks.vdd, expected, temp) for temp in others}
        bands_at = {blocks.temperature: blocks.bands}
        for temp, run in ring_runs.items():
            measured = run.result()[0]
            points = {32 * band + fine: value for band, found in measured.items() for (fine, _), value in found.items()}
            bands_at[temp] = fit.shift_to_points(blocks.bands, points, blocks.vmid)

        # acquisition at the ends of the range that the corner does not sit on
        codes_at = {}
        if blocks.temperature in fit.TEMPERATURE_ENDS:
            codes_at[blocks.temperature] = acquired
        acquisitions = {(temp, ndiv): pool.submit(cold_start, blocks, bands_at[temp], blocks.pumps[temp], ndiv,
                                                  folder / f"acquire_{temp:g}_{ndiv}", fit.header(chosen, temp), True)
                        for temp in others for ndiv in DIVIDES}
        for (temp, ndiv), run in acquisitions.items():
            result = run.result()
            figures[f"acquired_n{ndiv}_at_{temp:g}"] = result["acquired"]
            if result["acquired"]:
                codes_at.setdefault(temp, {})[ndiv] = int(result["code"])
        # jitter estimate on the fitted loop of the band that N = 12 acquired
        jitter_values = None
        if JITTER_N in chosen_loops:
            jitter_values = jitter_figures(chosen_loops[JITTER_N], noise_job.result())

    for ndiv, start in starts.items():
        figures[f"acquired_n{ndiv}"] = start["acquired"]
        figures[f"cal_fail_n{ndiv}"] = start["cal_fail"]
        if not start["acquired"]:
            print(f"N = {ndiv}: acquisition never handed over, so it has no residual and no lock", file=sys.stderr)
            figures[f"lock_time_us_n{ndiv}"] = start["measured_us"]
            continue
        if "lock_time_us" not in start:
            print(f"N = {ndiv} did not lock within {start['measured_us']:g} us; its lock time is the run's length",
                  file=sys.stderr)
        figures[f"residual_lsb_n{ndiv}"] = start["residual_lsb"]
        figures[f"lock_time_us_n{ndiv}"] = start.get("lock_time_us", start["measured_us"])
        figures[f"lol_seen_n{ndiv}"] = start["lol_seen"]
        figures[f"code_n{ndiv}"] = start["code"]
    for temp, codes in codes_at.items():
        for ndiv, code in codes.items():
            figures[f"code_n{ndiv}_at_{temp:g}"] = code

    # small-signal loop
    margins = {key: loopgain.phase_margin(loop) for key, loop in loop_set.items()}
    for ndiv in DIVIDES:
        (_, band), value = worst({key: margin for key, margin in margins.items() if key[0] == ndiv})
        figures[f"phase_margin_deg_n{ndiv}"] = value
        figures[f"phase_margin_band_n{ndiv}"] = band
        figures[f"bandwidth_mhz_n{ndiv}"] = loopgain.bandwidth(loop_set[ndiv, band]) / 1e6

    # drift over temperature, for each N acquired at both ends
    complete = {temp: codes for temp, codes in codes_at.items()}
    drift_divides = [ndiv for ndiv in DIVIDES if all(ndiv in codes for codes in complete.values())]
    drift = drift_margins(blocks, bands_at, complete, drift_divides)
    for ndiv, (_, value) in drift.items():
        figures[f"drift_margin_mv_n{ndiv}"] = value * 1e3

    # worst of N, left out where an N has no figure, so that its row fails as unmeasured
    for name, pick in [("residual_lsb", max), ("lock_time_us", max), ("phase_margin_deg", min),
                       ("drift_margin_mv", min), ("lol_seen", max)]:
        values = [figures.get(f"{name}_n{ndiv}") for ndiv in DIVIDES]
        if any(value is None for value in values):
            print(f"{name} is not printed: N = {[n for n, v in zip(DIVIDES, values) if v is None]} "
                  f"has no figure", file=sys.stderr)
            continue
        figures[name] = pick(values)

    # jitter estimate, run above beside the temperature runs
    if jitter_values is not None:
        figures.update(jitter_values)
    else:
        print(f"rj_ps is not printed: N = {max(DIVIDES)} was not acquired", file=sys.stderr)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ruban.model", description=__doc__)
    sim.corner_arguments(parser)
    args = parser.parse_args(argv)
    chosen, tag = sim.chosen_corner(parser, args)
    folder = Path(os.environ.get("SIGNOFF_DIR") or sim.ROOT / "build" / "model" / tag)
    start = sim.cpu_seconds(own=True)
    try:
        figures = bench(folder, chosen)
    except (sim.SimulationError, MeasurementError, loopgain.LoopError, KeyError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    figures["cpu_s"] = sim.cpu_seconds(own=True) - start
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
