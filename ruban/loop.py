"""Closed loop at one corner: the fit, the settling run against the model,
ten reference cycles on transistors started in lock, and the static phase of
the transistor loop from a sweep of the offset through its resting point.

The whole transistor loop from a phase step takes more than 30 minutes a corner,
so the settling run has the ring and divider behavioural, fitted to the ring's
transistor bench at this corner, and detector, pump, filter, bias and ring_ctrl
on transistors. The direct run is `make loop-direct`.
"""

import argparse
import os
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from ruban import comparator, fit, measure, phases, ring, sim

REFERENCE = 50e6
SETTLE_DIVIDE = 8
LOCK_DIVIDE = 12
STEP = 0.5e-9
LOCK_WINDOW = 100e-12
LOCKED_NEEDED = 64
SETTLE_CYCLES = 200
DIRECT_CYCLES = 100
DIRECT_HOURS = 6
LOCK_CYCLES = 10
FIT_MV = (450, 600, 750)
PROBE = 100e-9
PROBE_REFERENCE = 95e-9
SOURCE_EDGE = 50e-12
LOCK_COLUMNS = 5
LOCK_LEAD = 100e-12
LOCK_END = 5
# the cascode bias settles about 150 ns after a cold start, the ring 300 ppm slower over it
START_PERIODS = 8
# after a 22 mV vctrl step the cascode bias recovers over 60 ns, but the off band plates still
# charge 3 mV every 40 ns at 300 to 400 ns from start, so a warm-up keeps eight periods
WARM_PERIODS = 8
WARM_RUNS = 5
# the lock deck's ring ran 1.2 to 1.4 % below the search deck's at the same code
# and vctrl (first warm-ups of the whole run at commit b2132e6), since the divider
# and the counter's captures load the clock buffers
LOAD_SHIFT = 0.013
DRIFT_PERIODS = 2
SETTLED = 3e-4
TRIM_PERIODS = 1.5
# the ring lies within 500 ppm of its new frequency 8 ns after the trim's vctrl step
TRIM_SETTLE = 10e-9
STEPS_PER_CYCLE = 50
DIRECT_LOCK_STEP = 20e-12
COLD_START = ".ic v(vctrl)={vstart} v(xcore.vc1)={vstart} v(xcore.p0)={vdd - 0.1} v(xcore.p4)={vdd - 0.6}\n"
START_LINE = re.compile(r"^\.ic v\(([^()\s]+)\) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")
FILTER_NODES = ("vctrl", "xcore.vc1")
FILTER_INSIDE = "xcore.xlpf."
ENABLE_LEAD = 5e-9
# pump charge to a fraction of a ps of static phase needs tight truncation control
ACCURATE = "trtol=1 reltol=1e-4"
RELEASE = 8e-9
CELLS = ["bias", "pfd", "cp", "lpf", "ring", "ring_ctrl", "phase_buf", "clock_buf", "divider", "sampler"]
FILTER_CELLS = ["bias", "cp", "lpf", "ring", "ring_ctrl"]
OSDI = sim.ROOT / "build" / "va" / "ring_model.osdi"
# fb as the chain and the ten cycles leave it, and with the controller's input on it
FB_OPEN = sim.ROOT / "bench" / "fb_open.spice"
FB_INPUT = sim.ROOT / "bench" / "fb_input.spice"
# static phase sweep: the reference's period is STATIC_WALK shorter than fb's, so
# the offset at the detector walks up from STATIC_START through the point where
# the pump's charge in a cycle is zero; the loop then follows, and the offset
# stalls near +20 ps at typical by the seventh cycle
STATIC_START = -120e-12
STATIC_WALK = 12e-12
STATIC_CYCLES = 9
# the filter's charge is averaged over whole ring periods, so that the ring's
# ripple on vctrl drops out
CHARGE_PERIODS = 3


def preset_code(table, target_mhz):
    """Code whose tuning at vctrl = vmid lies nearest the target, inside a band's fine range."""
    return ring.nearest_code(table, target_mhz)


def code_search(folder, chosen, target):
    """Code, vctrl and relative gain for the target from the phases bench's search at the corner."""
    found = phases.Bench(folder, chosen, target=target, urgent=True)
    code, vctrl, _, slope = phases.search(found, target)
    return code, vctrl, slope / target


def fit_line(points):
    """Frequency at vmid and its relative slope per volt from (mV, MHz) points."""
    millivolts, megahertz = np.array(sorted(points)).T
    if millivolts.size < 2 or np.any(np.diff(megahertz) <= 0):
        raise measure.MeasurementError(f"frequency does not rise with vctrl: {points}")
    slope, intercept = np.polyfit(millivolts / 1e3, megahertz * 1e6, 1)
    centre = intercept + slope * ring.ACQUISITION_MV / 1e3
    return centre, slope / centre


def loaded_voltage(vctrl, kv, shift=LOAD_SHIFT):
    """vctrl that puts the loaded ring where the search's vctrl put the search deck's, from the relative gain."""
    if not kv > 0:
        raise measure.MeasurementError(f"a relative gain of {kv} per volt is not positive")
    return vctrl + shift / kv


def lock_voltage(centre, kv, target):
    return ring.ACQUISITION_MV / 1e3 + (target / centre - 1) / kv


class Bench:
    def __init__(self, folder, chosen):
        self.folder = Path(folder)
        self.chosen = chosen
        self.cells = CELLS if chosen is not None else ()
        self.timeout = 3600

    def run(self, deck, name, params, extra=(), options="", start=None, copies=None):
        """One run of the loop bench, at normal priority like every run of this bench (sim.run)."""
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        for path in extra:
            shutil.copy(path, folder)
        for target, path in (copies or {}).items():
            shutil.copy(path, folder / target)
        if start is not None:
            (folder / "start.ic").write_text(start)
        text = sim.assemble(sim.ROOT / "bench" / deck, self.chosen, self.cells, params, options=options)
        sim.run(text, folder, extra_osdi=[OSDI] if OSDI.exists() else (), timeout=self.timeout, urgent=True)
        return folder

    def fit(self, code):
        params = {"code": code, "fit_low": FIT_MV[0], "fit_mid": FIT_MV[1], "fit_high": FIT_MV[2]}
        log = (self.run("ring_fit.sp", f"fit-{code}", params) / "ngspice.log").read_text()
        figures = sim.parse_figures(log)
        names = ("f_low", "f_mid", "f_high")
        points = [(mv, figures[name]) for mv, name in zip(FIT_MV, names) if name in figures]
        if len(points) != len(FIT_MV):
            raise measure.MeasurementError(f"ring fit at code {code} printed {sorted(figures)}")
        return fit_line(points)


def detector_edges(folder, columns):
    """Reference and feedback edges at the detector, and the vctrl trace."""
    time, (reference, feedback, vctrl, *_) = measure.read_wrdata(folder / "edges.txt", columns)
    threshold = 0.5 * float(np.max(reference))
    return (measure.crossings(time, reference, threshold), measure.crossings(time, feedback, threshold),
            (time, vctrl))


def reference_delay(folder, columns, source_time):
    """Delay from the reference source's edge to the reference at the detector."""
    time, (reference, *_) = measure.read_wrdata(folder / "edges.txt", columns)
    edges = measure.crossings(time, reference, 0.5 * float(np.max(reference)))
    if edges.size != 1:
        raise measure.MeasurementError(f"{edges.size} reference edges in the probe {folder}")
    return float(edges[0]) - source_time - 0.5 * SOURCE_EDGE


def feedback_edges(folder, columns, least):
    time, (_, feedback, *_) = measure.read_wrdata(folder / "edges.txt", columns)
    edges = measure.crossings(time, feedback, 0.5 * float(np.max(feedback)))
    if edges.size < least:
        raise measure.MeasurementError(f"{edges.size} feedback edges in {folder}, {least} are needed")
    return edges


def settle(bench, centre, kv, model):
    """Phase errors at the detector after a reference step of STEP ahead of feedback.

    A probe with the detector off measures the behavioural ring's own frequency,
    whose trapezoidal-rule error is then taken out of its parameter, and the time
    of the first feedback edge, which places the reference.
    """
    target = SETTLE_DIVIDE * REFERENCE
    params = {"ndiv": SETTLE_DIVIDE, "kv": f"{kv:.5f}", "f_ref": REFERENCE,
              "vstart": f"{lock_voltage(centre, kv, target):.5f}", "behavioural": int(model)}
    blocks = [sim.ROOT / "model" / "blocks.spice"]
    tag = "model" if model else "settle"
    probe = bench.run("loop_settle.sp", f"{tag}-probe",
                      dict(params, f_ring=f"{centre:.6e}", t_enable=1.0, t_ref=PROBE_REFERENCE, tstop=PROBE),
                      blocks, ACCURATE)
    edges = feedback_edges(probe, 3, 3)
    running = SETTLE_DIVIDE / float(np.median(np.diff(edges[1:])))
    corrected = centre * target / running
    start = edges[0] - STEP - reference_delay(probe, 3, PROBE_REFERENCE)
    tstop = start + (SETTLE_CYCLES + 0.5) / REFERENCE
    folder = bench.run("loop_settle.sp", tag,
                       dict(params, f_ring=f"{corrected:.6e}", t_enable=f"{start - ENABLE_LEAD:.6e}",
                            t_ref=f"{start:.6e}", tstop=f"{tstop:.6e}"), blocks, ACCURATE)
    ref_edges, fb_edges, _ = detector_edges(folder, 3)
    return measure.phase_errors(ref_edges, fb_edges)


def ring_edges(folder):
    """Rising edges of ph0."""
    time, (*_, phase) = measure.read_wrdata(folder / "edges.txt", LOCK_COLUMNS)
    return measure.crossings(time, phase, 0.5 * float(np.max(phase)))


def frequency_drift(edges, stop, span):
    """Relative change of frequency from the window span before the last one to the last one, ending at stop."""
    if span <= 0:
        raise measure.MeasurementError(f"a drift window of {span} s is not positive")
    early = measure.frequency(edges, stop - 2 * span, stop - span)
    late = measure.frequency(edges, stop - span, stop)
    return late / early - 1


def start_state(text, vstart=None):
    """.ic lines for a run that continues from the node voltages that wrnodev wrote.

    With vstart given, vctrl and vc1 start there instead, so that the filter
    can be stepped without losing the ring's settled state. The filter's own
    inner nodes (the capacitors' series nodes) are then left to the operating
    point, since a saved value there would pull vctrl back to where it was.
    """
    lines, found = [], set()
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        match = START_LINE.match(line)
        if not match:
            raise measure.MeasurementError(f"unreadable line in the saved state: {line!r}")
        node = match.group(1)
        if node in FILTER_NODES:
            found.add(node)
        if vstart is not None and node.startswith(FILTER_INSIDE):
            continue
        if vstart is not None and node in FILTER_NODES:
            line = f".ic v({node}) = {vstart}"
        lines.append(line)
    missing = set(FILTER_NODES) - found
    if missing:
        raise measure.MeasurementError(f"the saved state has no {sorted(missing)}")
    return "\n".join(lines) + "\n"


def saved_voltages(text):
    """Node voltages of a .ic file that wrnodev wrote or start_state made, keyed by node."""
    voltages = {}
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        match = START_LINE.match(line)
        if not match:
            raise measure.MeasurementError(f"unreadable line in a saved state: {line!r}")
        voltages[match.group(1)] = float(match.group(2))
    return voltages


def filter_moves(start_text, end_text):
    """How far vc1 and vctrl moved from a run's start state to its end state, in volts."""
    start, end = saved_voltages(start_text), saved_voltages(end_text)
    moves = []
    for node in (FILTER_NODES[1], FILTER_NODES[0]):
        if node not in start or node not in end:
            raise measure.MeasurementError(f"v({node}) is missing from a run's start or end state")
        moves.append(end[node] - start[node])
    return tuple(moves)


def filter_charge(moves, c1, c2):
    """Charge that the filter's capacitors gained: c1 behind the resistor on vc1, c2 on vctrl."""
    if not (c1 > 0 and c2 > 0):
        raise measure.MeasurementError(f"filter capacitors of {c1} and {c2} F are not positive")
    vc1_move, vctrl_move = moves
    return c1 * vc1_move + c2 * vctrl_move


def end_error(errors, count=LOCK_END):
    """Largest magnitude of the last count phase errors."""
    errors = np.asarray(errors, dtype=float)
    if count < 1 or errors.size < count:
        raise measure.MeasurementError(f"{errors.size} phase errors, the last {count} are needed")
    if not np.all(np.isfinite(errors[-count:])):
        raise measure.MeasurementError("a phase error is not finite")
    return float(np.max(np.abs(errors[-count:])))


def worst_sign(signs):
    """The lower of the correction signs of several runs."""
    signs = [float(sign) for sign in signs]
    if not signs or any(sign not in (-1.0, 1.0) for sign in signs):
        raise measure.MeasurementError(f"signs of +1 or -1 are needed, not {signs}")
    return min(signs)


def next_voltage(voltages, frequencies, kv, target):
    """vctrl for the target from the last two (vctrl, frequency) points, or from the fitted gain.

    A trim of well under a millivolt moves the ring less than the plates'
    drift between the two readings, so a secant that does not rise gives way
    to the fitted gain.
    """
    if kv <= 0:
        raise measure.MeasurementError("the fitted gain is not positive")
    if len(voltages) >= 2 and voltages[-1] != voltages[-2]:
        slope = (frequencies[-1] - frequencies[-2]) / (voltages[-1] - voltages[-2])
        if slope > 0:
            return voltages[-1] + (target - frequencies[-1]) / slope
    return voltages[-1] + (target / frequencies[-1] - 1) / kv


class LockStart:
    """Warm-up runs with the detector off, each continuing from the last.

    After a cold start, and for about 60 ns after a vctrl step, the cascode
    bias of the ring control settles, and the open band capacitors' plates
    charge for hundreds of ns, so the ring runs until its frequency stays
    within SETTLED over the length of the lock run. The first warm-up covers
    the start, later ones follow a vctrl step. A short trim run from the
    same state, whose frequency is measured against the last warm-up's, sets
    vctrl for the target. A last probe from the settled state at that vctrl
    checks the frequency and places the reference.
    """

    def __init__(self, bench, code, voltage, kv, divide, name, step, options=""):
        self.bench = bench
        self.options = options
        self.target = divide * REFERENCE
        self.kv = kv
        self.name = name
        self.length = (LOCK_CYCLES + 0.6) / REFERENCE + ENABLE_LEAD
        self.params = {"ndiv": divide, "code": code, "f_ref": REFERENCE, "t_release": RELEASE,
                       "t_enable": 1.0, "t_ref": 1.0, "step": f"{step:.4g}"}
        self.core = [sim.ROOT / "spice" / "pll_core.spice"]
        self.voltages = [voltage]
        self.frequencies = []
        self.drift = None
        self.warm_runs = 0

    def run(self, name, voltage, tstop, start, running=1, load=None, **extra):
        """One run of the lock deck; load is the file that fb drives outside the core, none by default."""
        if not 0 < voltage < bench_vdd(self.bench):
            raise measure.MeasurementError(f"vctrl of {voltage:.3f} V for {self.name}-{name} is outside the supply")
        params = dict(self.params, vstart=f"{voltage:.6f}", running=running, tstop=f"{tstop:.6e}", **extra)
        return self.bench.run("loop_lock.sp", f"{self.name}-{name}", params, self.core, self.options, start,
                              {"fb_load.spice": load or FB_OPEN})

    def settle(self):
        """The saved state of a settled ring on target, and its vctrl."""
        span = DRIFT_PERIODS / REFERENCE
        start, running = COLD_START, 0
        for index in range(WARM_RUNS):
            duration = (START_PERIODS if index == 0 else WARM_PERIODS) / REFERENCE
            voltage = self.voltages[-1]
            folder = self.run(f"warm{index + 1}", voltage, duration, start, running)
            edges = ring_edges(folder)
            frequency = measure.frequency(edges, duration - span)
            self.drift = frequency_drift(edges, duration, span) * self.length / span
            self.warm_runs = index + 1
            saved, running = (folder / "final.ic").read_text(), 1
            self.frequencies.append(frequency)

            # half the tolerance on target leaves the probe room for the restart
            on_target = abs(frequency / self.target - 1) <= SETTLED / 2
            if on_target and abs(self.drift) <= SETTLED:
                return start_state(saved), voltage
            if on_target or index == WARM_RUNS - 1:
                self.voltages.append(voltage)
                start = start_state(saved)
                continue

            # a short trim run from the same state gives the slope for the secant
            start = start_state(saved, "{vstart}")
            trim = next_voltage(self.voltages[-1:], self.frequencies[-1:], self.kv, self.target)
            folder = self.run(f"trim{index + 1}", trim, TRIM_PERIODS / REFERENCE, start)
            self.voltages.append(trim)
            self.frequencies.append(measure.frequency(ring_edges(folder), TRIM_SETTLE))
            self.voltages.append(next_voltage(self.voltages, self.frequencies, self.kv, self.target))
        raise measure.MeasurementError(
            f"ring not settled on {self.target / 1e6:.1f} MHz after {WARM_RUNS} warm-up runs: "
            f"{self.frequencies[-1] / 1e6:.4f} MHz, drift {self.drift:.2e} over the lock run")

    def probe(self, start, voltage):
        """Frequency offset from the target, first usable feedback edge and reference delay."""
        period = 1 / REFERENCE
        tstop = 2 * ENABLE_LEAD + 1.2 * period
        folder = self.run("probe", voltage, tstop, start, t_ref=f"{tstop - 0.1 * period:.6e}")
        offset = measure.frequency(ring_edges(folder), ENABLE_LEAD) / self.target - 1
        if abs(offset) > SETTLED:
            raise measure.MeasurementError(f"ring {offset * 1e6:.0f} ppm from the target in {self.name}-probe")
        edges = feedback_edges(folder, LOCK_COLUMNS, 1)
        edges = edges[edges > 2 * ENABLE_LEAD]
        if edges.size == 0:
            raise measure.MeasurementError(f"no feedback edge after {2 * ENABLE_LEAD * 1e9:.0f} ns in {self.name}-probe")
        first = float(edges[0])
        return offset, first, reference_delay(folder, LOCK_COLUMNS, tstop - 0.1 * period)


def sweep_run(chain, start, voltage, offset, first, delay):
    """The loop from the settled ring with the reference's period STATIC_WALK shorter than fb's.

    The offset at the detector starts near STATIC_START and walks up by
    STATIC_WALK a cycle and more, since the pump pulls the ring the same way
    until the charge turns.
    """
    period = 1 / (REFERENCE * (1 + offset)) - STATIC_WALK
    t_ref = first - STATIC_START - delay
    return chain.run("sweep", voltage, t_ref + (STATIC_CYCLES + 0.6) * period, start, load=FB_INPUT,
                     f_ref=f"{1 / period:.9e}", t_enable=f"{t_ref - ENABLE_LEAD:.6e}", t_ref=f"{t_ref:.6e}")


def lock_run(bench, code, voltage, kv, divide=LOCK_DIVIDE, leads=(LOCK_LEAD,), cycles=LOCK_CYCLES, name="lock",
             options="", step=None, workers=1, sweep=False):
    """The whole loop on transistors from a settled ring, once for each lead of the reference.

    voltage and kv start the search for the vctrl that puts the ring on
    target. A positive lead puts the reference ahead of the first feedback edge.
    With sweep, the static phase sweep runs beside them from the same state,
    and its folder is returned.
    """
    if step is None:
        step = 1 / (STEPS_PER_CYCLE * divide * REFERENCE)
    chain = LockStart(bench, code, voltage, kv, divide, name, step, options)
    start, voltage = chain.settle()
    offset, first, delay = chain.probe(start, voltage)

    def one(lead, tag):
        t_ref = first - lead - delay
        folder = chain.run(tag, voltage, t_ref + (cycles + 0.6) / REFERENCE, start,
                           t_enable=f"{t_ref - ENABLE_LEAD:.6e}", t_ref=f"{t_ref:.6e}")
        return lock_figures(folder, divide, bench_vdd(bench))

    tags = ["lead" if lead > 0 else "lag" for lead in leads]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        swept = pool.submit(sweep_run, chain, start, voltage, offset, first, delay) if sweep else None
        runs = list(pool.map(one, leads, tags))
        folder = swept.result() if swept else None
    return runs, offset, chain, folder


def lock_figures(folder, divide, vdd):
    """Phase errors, comparator counts, vctrl change, supply power and the filter's moves of a run of loop_lock.sp."""
    ref_edges, fb_edges, (time, vctrl) = detector_edges(folder, LOCK_COLUMNS)
    _, errors = measure.phase_errors(ref_edges, fb_edges)

    data_time, columns = measure.read_wrdata(folder / "words.txt", 20)
    threshold = 0.5 * vdd
    words = []
    for edge in ref_edges[ref_edges + 0.5 / REFERENCE < data_time[-1]]:
        index = int(np.searchsorted(data_time, edge + 0.5 / REFERENCE))
        levels = [column[index] for column in columns]
        samples = comparator.bits(levels[:8], threshold)
        k = comparator.number(levels[8:14], threshold)
        j = comparator.number(levels[14:20], threshold)
        words.append(comparator.word(samples, k, j))
    counts = comparator.counts(words[1:], divide)

    edge_time, (_, _, _, supply, _) = measure.read_wrdata(folder / "edges.txt", LOCK_COLUMNS)
    power = measure.mean_power(edge_time, -supply, vdd, ref_edges[1], ref_edges[-1])
    moves = filter_moves((folder / "start.ic").read_text(), (folder / "final.ic").read_text())
    return errors, counts, vctrl_change(time, vctrl, ref_edges), power, moves


def cycle_charges(time, vctrl, vc1, ref_edges, c1, c2, window):
    """Charge that the pump gave the filter in each reference cycle but the first and the last.

    The filter holds c1 vc1 + c2 vctrl, whatever its resistor is doing, so the
    charge of the cycle around a reference edge is the difference of that sum
    between the two idle points half-way to the edges on either side, each
    averaged over window.
    """
    time, vctrl = measure._trace(time, vctrl)
    _, vc1 = measure._trace(time, vc1)
    if not window > 0:
        raise measure.MeasurementError(f"a charge window of {window} s is not positive")
    ref_edges = np.asarray(ref_edges, dtype=float)
    if ref_edges.size < 3 or np.any(np.diff(ref_edges) <= 0):
        raise measure.MeasurementError(f"{ref_edges.size} reference edges; three or more rising in time are needed")
    middles = 0.5 * (ref_edges[:-1] + ref_edges[1:])
    if middles[0] - window / 2 < time[0] or middles[-1] + window / 2 > time[-1]:
        raise measure.MeasurementError("a charge window lies outside the trace")
    charge = filter_charge((vc1, vctrl), c1, c2)
    stored = [np.mean(np.interp(np.linspace(middle - window / 2, middle + window / 2, 201), time, charge))
              for middle in middles]
    return np.diff(stored)


def zero_charge_offset(offsets, charges):
    """Offset at which the pump's charge in a cycle is zero, between the two cycles on either side of it.

    The cycles are taken in the order run. Once the charge has turned, the
    loop starts to follow the reference's shorter period and the offset
    stalls, so it need not rise all along; but the charge must pass zero
    once, and rise with the offset there, since a lagging fb pumps up.
    """
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.shape != charges.shape or offsets.ndim != 1 or offsets.size < 2:
        raise measure.MeasurementError(f"{offsets.size} offsets and {charges.size} charges; two pairs or more are needed")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise measure.MeasurementError("an offset or a charge is not finite")
    positive = charges > 0
    turns = np.nonzero(positive[:-1] != positive[1:])[0]
    if turns.size != 1:
        raise measure.MeasurementError(f"the charge passes zero {turns.size} times over offsets of "
                                       f"{offsets.min() * 1e12:.1f} to {offsets.max() * 1e12:.1f} ps, once is needed")
    index = int(turns[0])
    low, high = charges[index], charges[index + 1]
    step = offsets[index + 1] - offsets[index]
    if step == 0:
        raise measure.MeasurementError("the two cycles on either side of zero charge have the same offset")
    if (high - low) / step < 0:
        raise measure.MeasurementError("the charge falls as fb lags more: the pump's sign is reversed")
    return float(offsets[index] - low * step / (high - low))


def sweep_figures(folder, c1, c2, divide=LOCK_DIVIDE):
    """Offsets at the detector and the pump's charge of each inner cycle of the sweep, and the static phase."""
    ref_edges, fb_edges, _ = detector_edges(folder, LOCK_COLUMNS)
    kept, errors = measure.phase_errors(ref_edges, fb_edges)
    if kept.size != ref_edges.size:
        raise measure.MeasurementError(f"{ref_edges.size - kept.size} reference edges without fb in {folder}")
    time, (vctrl, vc1) = measure.read_wrdata(folder / "filter.txt", 2)
    charges = cycle_charges(time, vctrl, vc1, kept, c1, c2, CHARGE_PERIODS / (divide * REFERENCE))
    offsets = errors[1:-1]
    return offsets, charges, zero_charge_offset(offsets, charges)


def model_error(errors, model_errors):
    """Largest difference of two phase-error sequences over their common cycles, in % of the first step."""
    count = min(len(errors), len(model_errors))
    if count == 0 or errors[0] == 0:
        raise measure.MeasurementError("the model comparison needs a common cycle and a nonzero first transistor error")
    difference = np.abs(np.asarray(errors[:count]) - np.asarray(model_errors[:count]))
    return 100 * float(np.max(difference)) / abs(errors[0])


def correction_sign(errors, charge):
    """+1 where the filter's stored charge moved as the pump's net charge over the run says it must.

    A lagging feedback edge (positive error) pumps up, so the charge that the
    filter's capacitors gain from the run's start to its end, after its last
    pulse, must have the sign of the sum of the errors. vctrl at one instant
    does not serve: about 19 ns after a pulse it still holds a third of that
    pulse's step on the small capacitor (R C2 near 19 ns at typical), which is
    larger than the ten cycles' net change.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.size < 2 or not np.all(np.isfinite(errors)) or not np.isfinite(charge):
        raise measure.MeasurementError("the correction needs two finite errors and a finite filter charge")
    pumped = float(np.sum(errors))
    if pumped == 0 or charge == 0:
        raise measure.MeasurementError("no net pump charge or no filter charge to judge")
    return float(np.sign(pumped) * np.sign(charge))


def vctrl_change(time, vctrl, ref_edges):
    start = np.interp(ref_edges[0] - 1e-9, time, vctrl)
    stop = np.interp(ref_edges[-1] - 1e-9, time, vctrl)
    return float(stop - start)


def bench_vdd(bench):
    if bench.chosen is not None:
        return bench.chosen["vdd"]
    return float(os.environ["SIGNOFF_VDD"])


def direct(bench, folder, chosen, options=ACCURATE):
    """The whole transistor loop from the phase step, against the model on the same step."""
    started = time.monotonic()
    bench.timeout = DIRECT_HOURS * 3600
    try:
        table = ring.run(folder / "tune", chosen)
        code = preset_code(table, SETTLE_DIVIDE * REFERENCE / 1e6)
        centre, kv = bench.fit(code)
        start = lock_voltage(centre, kv, SETTLE_DIVIDE * REFERENCE)
        runs, offset, _, _ = lock_run(bench, code, start, kv, SETTLE_DIVIDE, (STEP,), DIRECT_CYCLES, "direct",
                                      options, DIRECT_LOCK_STEP)
        errors, counts, _, power, _ = runs[0]
        _, model_errors = settle(bench, centre, kv, True)
    except (sim.SimulationError, measure.MeasurementError, KeyError) as error:
        print(f"direct loop run failed: {error}", file=sys.stderr)
        return 1
    static = measure.static_phase(errors, LOCKED_NEEDED)
    print(f"direct_code = {code}")
    print(f"direct_step_ps = {errors[0] * 1e12:.4g}")
    print(f"direct_start_offset_ppm = {offset * 1e6:.4g}")
    print(f"direct_locked_cycles = {measure.locked_cycles(errors, LOCK_WINDOW)}")
    print(f"direct_static_phase_ps = {static * 1e12:.4g}")
    tail = measure.static_phase(model_errors[:errors.size], LOCKED_NEEDED)
    print(f"direct_model_tail_ps = {tail * 1e12:.4g}")
    print(f"direct_model_error_pct = {model_error(errors, model_errors):.4g}")
    print(f"direct_q_max_lsb = {max(abs(q) for q in counts[-LOCKED_NEEDED:])}")
    print(f"direct_power_mw = {power * 1e3:.4g}")
    print(f"cpu_s = {sim.cpu_seconds():.0f}")
    print(f"wall_s = {time.monotonic() - started:.0f}")
    np.savetxt(folder / "direct_errors_ps.txt", errors * 1e12, fmt="%.3f")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ruban.loop", description=__doc__)
    parser.add_argument("--corner", help="run outside signoff at this corner")
    parser.add_argument("--direct", action="store_true",
                        help="the whole transistor loop from the phase step instead of the split")
    parser.add_argument("--default-truncation", action="store_true",
                        help="the direct run with ngspice's default truncation control instead of "
                             "trtol=1 reltol=1e-4: about four times faster, with a less exact static phase")
    parser.add_argument("--lagging", action="store_true",
                        help="a second ten-cycle run beside the first, with the reference lagging feedback; "
                             "about ten CPU minutes more")
    args = parser.parse_args(argv)
    chosen = sim.corner(args.corner) if args.corner else None
    if chosen is None and sim.signoff_header() is None:
        parser.error("give --corner outside a signoff run")
    if args.default_truncation and not args.direct:
        parser.error("--default-truncation applies to --direct only")
    if args.lagging and args.direct:
        parser.error("--lagging applies to the split run only")
    leads = (LOCK_LEAD, -LOCK_LEAD) if args.lagging else (LOCK_LEAD,)
    tag = f"direct-{args.corner}" if args.direct else args.corner
    if args.default_truncation:
        tag = f"direct-default-{args.corner}"
    folder = Path(os.environ.get("SIGNOFF_DIR") or sim.ROOT / "build" / "loop" / str(tag))
    bench = Bench(folder, chosen)
    if args.direct:
        return direct(bench, folder, chosen, "" if args.default_truncation else ACCURATE)
    figures = {}
    started = time.monotonic()
    try:
        # independent runs go side by side, one ngspice thread each. Each code
        # comes from the phases bench's search on the ring with its buffers; the
        # lock runs, the longest chain, start at once from the search's vctrl
        # and relative gain, which their secant corrects, and measure their own
        # ring, whose loads the search deck does not carry in full
        with ThreadPoolExecutor(max_workers=3) as pool:
            settle_search = pool.submit(code_search, folder / "search-settle", chosen, SETTLE_DIVIDE * REFERENCE)
            lock_code, lock_vctrl, tuning_kv = code_search(folder / "search-lock", chosen, LOCK_DIVIDE * REFERENCE)
            locked = pool.submit(lock_run, bench, lock_code, loaded_voltage(lock_vctrl, tuning_kv), tuning_kv,
                                 leads=leads, workers=len(leads) + 1, sweep=True)
            settle_code = settle_search.result()[0]
            centre, kv = bench.fit(settle_code)
            transistor = pool.submit(settle, bench, centre, kv, False)
            behavioural = pool.submit(settle, bench, centre, kv, True)
            # the filter's capacitors weigh its two nodes' moves into the charge that the sign reads
            filter_values = fit.filter_figures(fit.run_deck("fit_filter.sp", folder / "filter", chosen, FILTER_CELLS))
            _, errors = transistor.result()
            _, model_errors = behavioural.result()
            runs, offset, chain, swept = locked.result()

        c2 = filter_values["c2_f"] + filter_values["load_f"]
        offsets, charges, static = sweep_figures(swept, filter_values["c1_f"], c2)
        np.savetxt(swept / "charges.txt", np.column_stack([offsets * 1e12, charges * 1e15]), fmt="%.4f",
                   header="offset at the detector (ps), pump charge in the cycle (fC)")
        figures["static_phase_ps"] = abs(static) * 1e12
        figures["static_phase_signed_ps"] = static * 1e12
        figures["sweep_offset_first_ps"] = offsets[0] * 1e12
        figures["sweep_offset_last_ps"] = offsets[-1] * 1e12
        figures["sweep_charge_first_fc"] = charges[0] * 1e15
        figures["sweep_charge_last_fc"] = charges[-1] * 1e15

        figures.update(settle_code=settle_code, settle_f_mhz=centre / 1e6, settle_kv_per_v=kv)
        figures["step_ps"] = errors[0] * 1e12
        figures["locked_cycles"] = measure.locked_cycles(errors, LOCK_WINDOW)
        figures["settle_static_phase_ps"] = measure.static_phase(errors, LOCKED_NEEDED) * 1e12
        figures["model_tail_ps"] = measure.static_phase(model_errors, LOCKED_NEEDED) * 1e12
        figures["model_error_pct"] = model_error(errors, model_errors)

        figures.update(lock_code=lock_code, lock_f_mhz=chain.frequencies[0] / 1e6, lock_warm_runs=chain.warm_runs)
        figures["lock_start_kv_per_v"] = tuning_kv
        figures["lock_warm_drift_ppm"] = chain.drift * 1e6
        figures["lock_start_offset_ppm"] = offset * 1e6
        signs = []
        for lead, (lock_errors, counts, change, _, moves) in zip(leads, runs):
            prefix = "lock" if lead > 0 else "lock_lag"
            charge = filter_charge(moves, filter_values["c1_f"], c2)
            signs.append(correction_sign(lock_errors, charge))
            figures[f"{prefix}_vc1_change_mv"] = moves[0] * 1e3
            figures[f"{prefix}_filter_charge_fc"] = charge * 1e15
            figures[f"{prefix}_windows"] = len(counts)
            figures[f"{prefix}_error_first_ps"] = lock_errors[0] * 1e12
            figures[f"{prefix}_error_last_ps"] = lock_errors[-1] * 1e12
            figures[f"{prefix}_vctrl_change_mv"] = change * 1e3
            figures[f"lock_{'lead' if lead > 0 else 'lag'}_sign"] = signs[-1]
        figures["lock_q_max_lsb"] = max(abs(q) for _, counts, _, _, _ in runs for q in counts)
        figures["lock_error_end_ps"] = max(end_error(lock_errors) for lock_errors, *_ in runs) * 1e12
        figures["lock_correction_sign"] = worst_sign(signs)
        figures["filter_c1_pf"] = filter_values["c1_f"] * 1e12
        figures["filter_c2_pf"] = c2 * 1e12
        figures["power_mw"] = runs[0][3] * 1e3
    except (sim.SimulationError, measure.MeasurementError, KeyError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1
    sim.print_figures(figures, started)
    return 0


if __name__ == "__main__":
    sys.exit(main())
