"""Block measurements on transistors at one corner, and the model's parameters fitted from them."""

import math
import os
import re
import shutil
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from ruban import measure, sim
from ruban.measure import MeasurementError

BENCH = sim.ROOT / "bench"
TEMPERATURE_ENDS = (-40.0, 125.0)
CONTROL_POINTS = (0.35, 0.85)
FINE_POINTS = (0, 16, 31)
WORKING_SHARE = 0.10
EDGE = 50e-12
FULL_BANDS = (0, 7)
# fit_ring.sp at typical: the slowest step, fine code 0 to 31 in band 7, came within 0.3 % after 22 cycles
LEAD_CYCLES = 22
SETTLE_CYCLES = 22
WINDOW_CYCLES = 3
STEP_MARGIN = 1.3
# the bottom window holds two periods down to about 110 MHz; band 0 at 0.35 V
# runs about 157 MHz at ss, 1.14 V and -40 C, which a 12 ns window missed
PROBES = {"top": (7, 31, 12e-9, 5e-9, 14e-12), "bottom": (0, 0, 25e-9, 20e-9, 40e-12)}
STEPS_A_CYCLE = 50
RING_CELLS = ["bias", "ring", "ring_ctrl", "phase_buf", "clock_buf"]


# decks at the corner, or at another temperature at its process and supply

def header(chosen=None, temp=None):
    """The corner's model header, with its temperature replaced where one is given."""
    text = sim.signoff_header() if chosen is None else sim.header(chosen)
    if text is None:
        raise sim.SimulationError("no corner given and no signoff header in the environment")
    if temp is None:
        return text
    if len(re.findall(r"(?mi)^\.temp\b", text)) != 1:
        raise sim.SimulationError("the corner header does not hold exactly one .temp line")
    return re.sub(r"(?mi)^\.temp\b.*$", f".temp {temp:g}", text)


def run_deck(deck, folder, chosen, cells, params=None, temp=None, files=(), osdi=()):
    """Run one bench deck in its own folder and return its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for path in files:
        shutil.copy(path, folder)
    lines = Path(BENCH / deck).read_text().splitlines(keepends=True)
    extra = "".join(f".param {key}={value}\n" for key, value in (params or {}).items())
    body = sim.rooted_includes("".join(lines[1:]))
    text = lines[0] + header(chosen, temp) + sim.cell_netlists(cells) + extra + body
    return sim.run(text, folder, osdi)


def corner_temperature(chosen=None):
    if chosen is not None:
        return float(chosen["temp"])
    value = os.environ.get("SIGNOFF_TEMP")
    if value is None:
        raise sim.SimulationError("no corner given and SIGNOFF_TEMP is not set")
    return float(value)


# ring: stepped band, fine code and vctrl

@dataclass(frozen=True)
class Step:
    band: int
    fine: int
    control: float
    start: float
    measure: float
    stop: float


def ring_steps(points, expected):
    """Times of each (band, fine, vctrl) point: settling first, then the measuring window.

    expected gives a frequency for each point, which sets the times in cycles.
    """
    steps = []
    now = 0.0
    for (band, fine, control), frequency in zip(points, expected):
        if not (0 <= band <= 7 and 0 <= fine <= 31):
            raise MeasurementError(f"no code with band {band} and fine code {fine}")
        if not frequency > 0:
            raise MeasurementError(f"no expected frequency for band {band}, fine code {fine}")
        period = 1 / frequency
        wait = (LEAD_CYCLES if not steps else SETTLE_CYCLES) * period
        window = WINDOW_CYCLES * period
        steps.append(Step(band, fine, control, now, now + wait, now + wait + window))
        now += wait + window
    return steps


def expected_frequency(probe, band, fine):
    """Frequency of a code between the probe's lowest and highest, geometric in the code."""
    (low_code, low), (high_code, high) = sorted(probe.items())
    share = (32 * band + fine - low_code) / (high_code - low_code)
    return low * (high / low) ** share


def pwl(times, levels, edge=EDGE):
    """PWL points that hold each level from its time and move to the next within an edge."""
    words = [f"0 {levels[0]:.6g}"]
    for moment, before, after in zip(times[1:], levels[:-1], levels[1:]):
        words.append(f"{moment:.6g} {before:.6g} {moment + edge:.6g} {after:.6g}")
    return " ".join(words)


def steps_netlist(steps, vdd, maxstep):
    """Stepped sources of fit_ring.sp; each code source carries the complement of its bit."""
    times = [step.start for step in steps]
    lines = [f".param stop={steps[-1].stop:.6g} maxstep={maxstep:.4g}"]
    for bit in range(7):
        levels = [0.0 if step.band <= bit else vdd for step in steps]
        lines.append(f"vb{bit} b{bit}_bar 0 pwl({pwl(times, levels)})")
    for bit in range(5):
        levels = [0.0 if (step.fine >> bit) & 1 else vdd for step in steps]
        lines.append(f"vn{bit} n{bit}_bar 0 pwl({pwl(times, levels)})")
    lines.append(f"vcontrol control 0 pwl({pwl(times, [step.control for step in steps])})")
    return "\n".join(lines) + "\n"


def ring_points(time, difference, control, steps, least=2):
    """Frequency and mean vctrl in each step's window.

    Whole periods are taken between rising and between falling zero crossings
    of p0 - p4, so that a short window at a low band still holds two.
    """
    rising = measure.crossings(time, difference, 0.0, "rise")
    falling = measure.crossings(time, difference, 0.0, "fall")
    found = []
    for step in steps:
        periods = np.concatenate([np.diff(measure.within(edges, step.measure, step.stop))
                                  for edges in (rising, falling)])
        if periods.size < least:
            raise MeasurementError(f"{periods.size} ring periods at band {step.band}, fine code {step.fine}, "
                                   f"vctrl {step.control:g} V; at least {least} are needed")
        keep = (time >= step.measure) & (time <= step.stop)
        found.append((1 / float(np.mean(periods)), float(np.mean(control[keep]))))
    return found


@dataclass(frozen=True)
class Band:
    """Frequencies at fine codes 0, 16 and 31 at vmid, and the relative gain in vctrl."""
    f_n0: float
    f_n16: float
    f_n31: float
    kv: float
    kq: float

    def at_code(self, fine):
        f0, f16, f31 = self.f_n0, self.f_n16, self.f_n31
        return (f0 * (fine - 16) * (fine - 31) / ((0 - 16) * (0 - 31))
                + f16 * fine * (fine - 31) / (16 * (16 - 31))
                + f31 * fine * (fine - 16) / (31 * (31 - 16)))

    def gain(self, offset):
        return 1 + self.kv * offset + self.kq * offset * offset

    def frequency(self, fine, vctrl, vmid):
        return self.at_code(fine) * self.gain(vctrl - vmid)


def fit_band(points, vmid):
    """A band from its five points: fine code 16 at three vctrl, and codes 0 and 31 near vmid.

    points maps (fine, "low", "mid" or "high") to (frequency, measured vctrl).
    The gain in vctrl is taken at code 16 and applied to the whole band.
    """
    try:
        at16 = [points[16, label] for label in ("low", "mid", "high")]
        at0, at31 = points[0, "mid"], points[31, "mid"]
    except KeyError as missing:
        raise MeasurementError(f"ring fit has no point {missing}") from None
    offsets = np.array([volts - vmid for _, volts in at16])
    frequencies = np.array([frequency for frequency, _ in at16])
    if np.min(np.diff(offsets)) <= 0:
        raise MeasurementError(f"vctrl points do not rise: {offsets + vmid}")
    curvature, slope, centre = np.polyfit(offsets, frequencies, 2)
    if not (centre > 0 and slope > 0):
        raise MeasurementError(f"frequency does not rise with vctrl at code 16: {frequencies}")
    band = Band(1.0, centre, 1.0, slope / centre, curvature / centre)
    f_n0 = at0[0] / band.gain(at0[1] - vmid)
    f_n31 = at31[0] / band.gain(at31[1] - vmid)
    if not f_n0 < centre < f_n31:
        raise MeasurementError(f"frequency does not rise with the fine code: {f_n0:.4g}, {centre:.4g}, {f_n31:.4g}")
    return replace(band, f_n0=f_n0, f_n31=f_n31)


def fill_bands(points, vmid):
    """Every band from its points: full bands by fit_band, the others between them.

    A band with codes 0 and 31 only takes its gain in vctrl and the share of
    its range at code 16 linear in band index between the nearest full bands.
    """
    full = {band: fit_band(found, vmid) for band, found in points.items() if (16, "low") in found}
    if not full:
        raise MeasurementError("the ring fit has no band with vctrl points")
    bands = {}
    for band, found in points.items():
        if band in full:
            bands[band] = full[band]
            continue
        below = [other for other in full if other < band]
        above = [other for other in full if other > band]
        near = [max(below)] if below else []
        near += [min(above)] if above else []
        if len(near) == 1:
            weights = {near[0]: 1.0}
        else:
            share = (band - near[0]) / (near[1] - near[0])
            weights = {near[0]: 1 - share, near[1]: share}
        kv = sum(weight * full[other].kv for other, weight in weights.items())
        kq = sum(weight * full[other].kq for other, weight in weights.items())
        middle = sum(weight * (full[other].f_n16 - full[other].f_n0) / (full[other].f_n31 - full[other].f_n0)
                     for other, weight in weights.items())
        gain = Band(1.0, 1.0, 1.0, kv, kq).gain
        try:
            at0, at31 = found[0, "mid"], found[31, "mid"]
        except KeyError as missing:
            raise MeasurementError(f"ring fit has no point {missing} in band {band}") from None
        f_n0 = at0[0] / gain(at0[1] - vmid)
        f_n31 = at31[0] / gain(at31[1] - vmid)
        if not f_n0 < f_n31:
            raise MeasurementError(f"frequency does not rise with the fine code in band {band}")
        bands[band] = Band(f_n0, f_n0 + middle * (f_n31 - f_n0), f_n31, kv, kq)
    return bands


def shift_to_points(bands, points, vmid):
    """Bands at another temperature from single codes near vmid there, each band scaled by its code's ratio.

    points maps a code to (frequency, measured vctrl); a band without a
    measured code takes the ratio of the nearest band with one.
    """
    if not points:
        raise MeasurementError("no code measured at the other temperature")
    ratios = {}
    for code, (frequency, volts) in points.items():
        band, fine = divmod(int(code), 32)
        ratio = frequency / bands[band].frequency(fine, volts, vmid)
        if not ratio > 0:
            raise MeasurementError(f"ring frequency of code {code} at another temperature is not positive")
        ratios.setdefault(band, []).append(ratio)
    shifted = {}
    for band, fitted in bands.items():
        nearest = min(ratios, key=lambda other: (abs(other - band), other))
        ratio = float(np.mean(ratios[nearest]))
        shifted[band] = replace(fitted, f_n0=fitted.f_n0 * ratio, f_n16=fitted.f_n16 * ratio,
                                f_n31=fitted.f_n31 * ratio)
    return shifted


def holding_voltage(band, fine, target, vmid):
    """vctrl at which a code runs at the target frequency, on the branch through vmid.

    Where the target lies beyond the top of the fitted curve, no vctrl holds
    it, and the linear gain alone places it, far outside the pump's range.
    """
    need = target / band.at_code(fine) - 1
    discriminant = band.kv ** 2 + 4 * band.kq * need
    if abs(band.kq) < 1e-12 or discriminant < 0:
        return vmid + need / band.kv
    return vmid + (-band.kv + math.sqrt(discriminant)) / (2 * band.kq)


def code_frequency(bands, code, vctrl, vmid):
    band, fine = divmod(int(code), 32)
    return bands[band].frequency(fine, vctrl, vmid)


def ring_plan(bands, full=()):
    """(band, fine, label) points, bands falling and codes zigzagging so that each step is small.

    A band in full has code 16 at three vctrl between codes 0 and 31 at vmid;
    the others have codes 0 and 31 only.
    """
    plan = []
    for order, band in enumerate(sorted(bands, reverse=True)):
        inner = [(16, "low"), (16, "mid"), (16, "high")] if band in full else []
        rising = [(0, "mid")] + inner + [(31, "mid")]
        plan += [(band, fine, label) for fine, label in (rising[::-1] if order % 2 == 0 else rising)]
    return plan


def run_ring(folder, chosen, plan, vmid, vdd, expected, temp=None):
    """One stepped ring run: per band the points of fit_band, and the clock and phase buffer delays.

    expected gives each point's frequency, from the probe or from an earlier
    fit, and sets the times and the largest time step.
    """
    levels = {"low": CONTROL_POINTS[0], "mid": vmid, "high": CONTROL_POINTS[1]}
    points = [(band, fine, levels[label]) for band, fine, label in plan]
    steps = ring_steps(points, expected)
    maxstep = 1 / (STEPS_A_CYCLE * STEP_MARGIN * max(expected))
    found, delays = stepped_run(folder, chosen, steps, vdd, maxstep, temp)
    by_band = {}
    for (band, fine, label), value in zip(plan, found):
        by_band.setdefault(band, {})[fine, label] = value
    return by_band, delays


def probe_ring(folder, chosen, vmid, vdd, name, temp=None):
    """Frequency of the highest code at the top of vctrl or the lowest at the bottom, keyed by code.

    Nothing is known of the ring before this run, so its times and largest
    step are fixed; the resolution check still holds it to its steps a cycle.
    """
    band, fine, lead, window, maxstep = PROBES[name]
    control = CONTROL_POINTS[1] if name == "top" else CONTROL_POINTS[0]
    steps = [Step(band, fine, control, 0.0, lead, lead + window)]
    found, _ = stepped_run(folder, chosen, steps, vdd, maxstep, temp)
    return {32 * band + fine: found[0][0]}


def stepped_run(folder, chosen, steps, vdd, maxstep, temp):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "steps.spice").write_text(steps_netlist(steps, vdd, maxstep))
    run_deck("fit_ring.sp", folder, chosen, RING_CELLS, temp=temp)
    time, (p0, p4, control, clock, phase) = measure.read_wrdata(folder / "ring.txt", 5)
    found = ring_points(time, p0 - p4, control, steps)
    resolution(time, steps, found)
    return found, (buffer_delay(time, p0 - p4, clock, vdd), buffer_delay(time, p0 - p4, phase, vdd))


def resolution(time, steps, found, least=STEPS_A_CYCLE):
    """Fail where a window holds fewer time points a cycle than the frequency needs."""
    for step, (frequency, _) in zip(steps, found):
        count = np.count_nonzero((time >= step.measure) & (time <= step.stop))
        per_cycle = count / ((step.stop - step.measure) * frequency)
        if per_cycle < least:
            raise MeasurementError(f"{per_cycle:.0f} time points a cycle at band {step.band}, "
                                   f"fine code {step.fine}; {least} are needed")


def buffer_delay(time, difference, output, vdd):
    """Median delay from the ring's rising zero crossing to the next rising crossing of a buffer output."""
    ring = measure.crossings(time, difference, 0.0, "rise")
    buffered = measure.crossings(time, output, vdd / 2, "rise")
    delays = []
    for edge in ring[1:]:
        later = buffered[buffered > edge]
        if later.size:
            delays.append(later[0] - edge)
    if len(delays) < 3:
        raise MeasurementError("fewer than three buffer edges follow the ring")
    delays = np.array(delays)
    period = float(np.median(np.diff(ring)))
    if np.median(delays) > 0.5 * period:
        raise MeasurementError("the buffer delay is over half a ring period; the edges are paired wrongly")
    return float(np.median(delays))


# pump

@dataclass(frozen=True)
class Pump:
    vctrl: tuple
    up: tuple
    down: tuple
    vmid: float
    low: float
    high: float

    @property
    def icp(self):
        return 0.5 * (self.current_up + self.current_down)

    @property
    def current_up(self):
        return float(np.interp(self.vmid, self.vctrl, self.up))

    @property
    def current_down(self):
        return float(np.interp(self.vmid, self.vctrl, self.down))


def working_range(vctrl, current, vmid, share=WORKING_SHARE):
    """Ends of the interval around vmid where the current stays within a share of its value at vmid.

    A current that stays in range to an end of the sweep, which runs from rail
    to rail, is limited there by the rail.
    """
    vctrl = np.asarray(vctrl, dtype=float)
    current = np.asarray(current, dtype=float)
    if vctrl.ndim != 1 or vctrl.shape != current.shape or vctrl.size < 3:
        raise MeasurementError("the pump sweep needs matching vctrl and current vectors")
    if np.any(np.diff(vctrl) <= 0):
        raise MeasurementError("the pump sweep's vctrl does not rise")
    if not vctrl[0] < vmid < vctrl[-1]:
        raise MeasurementError(f"the pump sweep does not span vmid {vmid:g} V")
    centre = float(np.interp(vmid, vctrl, current))
    if not centre > 0:
        raise MeasurementError(f"the pump current at vmid is {centre:g} A, not positive")
    error = np.abs(current / centre - 1) - share
    ends = []
    for direction in (-1, 1):
        index = int(np.searchsorted(vctrl, vmid))
        index = index - 1 if direction < 0 else index
        while 0 <= index < vctrl.size and error[index] <= 0:
            index += direction
        if not 0 <= index < vctrl.size:
            ends.append(float(vctrl[0] if direction < 0 else vctrl[-1]))
            continue
        inside = index - direction
        a, b = error[inside], error[index]
        ends.append(float(vctrl[inside] + (vctrl[index] - vctrl[inside]) * (0 - a) / (b - a)))
    return ends[0], ends[1]


def fit_pump(vctrl, up, down, vmid):
    """Up current (sourced) and down current (sunk) as positive values, and the working range."""
    up_low, up_high = working_range(vctrl, up, vmid)
    down_low, down_high = working_range(vctrl, down, vmid)
    return Pump(tuple(vctrl), tuple(up), tuple(down), vmid, max(up_low, down_low), min(up_high, down_high))


def read_sweep(path):
    data = measure.read_wrdata(path, 1)
    return data[0], data[1][0]


# detector

def pulses(time, plus, minus):
    """Start and end of each pulse where plus rises above minus."""
    difference = np.asarray(plus, dtype=float) - np.asarray(minus, dtype=float)
    rises = measure.crossings(time, difference, 0.0, "rise")
    falls = measure.crossings(time, difference, 0.0, "fall")
    found = []
    for rise in rises:
        after = falls[falls > rise]
        if after.size:
            found.append((float(rise), float(after[0])))
    return found


def detector_figures(time, ref, up, upb, dn, dnb, vdd, period, lag, lock_cycles=4):
    """Reset pulse in lock, delay from ref to the up switch, and the gain check on the lagging cycles.

    In lock both pulses end together, so the later one's width is the reset
    pulse. With fb lagging, up must outlast dn by the lag.
    """
    references = measure.crossings(time, ref, vdd / 2, "rise")
    up_pulses, dn_pulses = pulses(time, up, upb), pulses(time, dn, dnb)
    locked, lagging, delays = [], [], []
    for index, edge in enumerate(references):
        up_here = [p for p in up_pulses if edge - 0.25 * period < p[0] < edge + 0.5 * period]
        dn_here = [p for p in dn_pulses if edge - 0.25 * period < p[0] < edge + 0.5 * period]
        if len(up_here) != 1 or len(dn_here) != 1:
            raise MeasurementError(f"reference edge {index} has {len(up_here)} up and {len(dn_here)} down pulses")
        widths = (up_here[0][1] - up_here[0][0], dn_here[0][1] - dn_here[0][0])
        if index < lock_cycles:
            locked.append(widths)
        else:
            lagging.append(widths)
            delays.append(up_here[0][0] - edge)
    if len(locked) < 2 or len(lagging) < 2:
        raise MeasurementError("the detector run needs two locked and two lagging cycles")
    locked, lagging = np.array(locked), np.array(lagging)
    gained = np.mean(lagging[:, 0] - lagging[:, 1]) - np.mean(locked[:, 0] - locked[:, 1])
    if abs(gained / lag - 1) > 0.2:
        raise MeasurementError(f"up outlasts down by {gained * 1e12:.0f} ps for a {lag * 1e12:.0f} ps lag")
    return {"reset_pulse": float(np.mean(np.min(locked, axis=1))), "delay": float(np.mean(delays))}


# divider and sampler

def edge_delays(time, clock, output, vdd, either=False):
    """Delay from each output crossing back to the clock's last rising crossing before it."""
    clocks = measure.crossings(time, clock, vdd / 2, "rise")
    outputs = measure.crossings(time, output, vdd / 2, "rise")
    if either:
        outputs = np.sort(np.concatenate([outputs, measure.crossings(time, output, vdd / 2, "fall")]))
    delays = []
    for moment in outputs:
        before = clocks[clocks < moment]
        if before.size:
            delays.append(moment - before[-1])
    return delays


def counter_figures(time, columns, vdd):
    """Divider delay (clk0 to fb), count delay (clk0 to c0) and sampler delay (ref to s and k)."""
    clk0, fb, c0, ref = columns[:4]
    divider = edge_delays(time, clk0, fb, vdd)
    count = edge_delays(time, clk0, c0, vdd, either=True)
    sampled = []
    for output in columns[4:]:
        sampled += edge_delays(time, ref, output, vdd, either=True)
    for name, found in [("fb", divider), ("c0", count), ("sampler output", sampled)]:
        if len(found) < 1:
            raise MeasurementError(f"no {name} edge after its clock in the counter run")
    return {"divider": float(np.median(divider)), "count": float(np.median(count)), "sampler": float(np.max(sampled))}


# filter

def filter_figures(log):
    figures = sim.parse_figures(log)
    found = {}
    for name in ["r_ohm", "c1_f", "c2_f", "load_f"]:
        value = figures.get(name)
        if value is None or not math.isfinite(value) or value <= 0:
            raise MeasurementError(f"the filter run gives {name} = {value}")
        found[name] = value
    return found
