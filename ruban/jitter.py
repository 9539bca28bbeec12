"""Random jitter estimate at one corner, from the ring's impulse sensitivity,
.noise of the ring at bias points along its cycle and of its bias, ring
control, pump and filter, and the closed loop's transfer.

ngspice has no periodic noise analysis and its devices are silent in transient,
so every figure here is an estimate built from simulated sensitivities and
device noise, never the jitter of a noiseless run.
"""

import argparse
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from ruban import measure, ring, sim

RING_CELLS = ["bias", "ring", "ring_ctrl", "phase_buf", "clock_buf"]
BENCH = sim.ROOT / "bench"

BANDS = 8
FINE_CODES = 32
FINE_MID = 16
ACQUISITION_V = ring.ACQUISITION_MV / 1e3
NODES = 8

# the replica loop that sets the ring's swing dips first after a step and takes
# up to 25 ns to settle at slow, so every run waits 24 target cycles before it reads
SETTLE_CYCLES = 24
SEARCH_CYCLES = 3
STEPS_FREQUENCY = 50
FASTEST = 1.4
STEPS_JITTER = 200
TUNE_READ_CYCLES = 4
CONTROL_STEP = 0.05
CONTROL_WINDOW = 0.1
TAIL_STEP = 4e-6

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
BAND_START = 10e3
BAND_STOP = 25e6
FILTER_MEASURE = 100e3

NODE_COLUMNS = [f"v(p{k})" for k in range(NODES)]


class Bench:
    """Runs the jitter decks in their own folders, at a corner or under signoff."""

    def __init__(self, folder, chosen):
        self.folder = Path(folder)
        self.chosen = chosen

    def run(self, deck, name, params, cells, control="", state=None):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "state.ic").write_text(state or ".ic v(p0)={vdd - 0.1} v(p4)={vdd - 0.6}\n")
        text = sim.assemble(BENCH / deck, self.chosen, cells if self.chosen is not None else (), params)
        if control:
            head, tail = text.split("\n.control\n", 1)
            text = head + "\n.control\n" + control + tail
        log = sim.run(text, folder)
        return folder, sim.parse_figures(log)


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

    # a coarse scan of the time constant, then golden-section search around the best; the scan
    # reaches six cycles, since the replica-set ring's swing recovers over more than two
    scan = np.geomspace(0.1, 6.0, 41) * period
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


def bias_points(time, nodes, tail, origin, period, count):
    """Node and tail voltages at evenly spaced phases of the cycle starting at origin."""
    at = origin + period * np.arange(count) / count
    if at[-1] > time[-1]:
        raise measure.MeasurementError("the bias points run past the end of the run")
    voltages = np.array([[np.interp(moment, time, node) for node in nodes] for moment in at])
    return voltages, np.interp(at, time, tail)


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


def ring_frequency(time, nodes, start, stop=None):
    """Mean frequency over the nodes that have two rising edges inside the window."""
    periods = []
    for edges in differential_crossings(time, nodes).values():
        edges = measure.within(edges, start, stop)
        if edges.size >= 2:
            periods.append((edges[-1] - edges[0]) / (edges.size - 1))
    if not periods:
        raise measure.MeasurementError("no node has two rising edges in the window")
    return 1 / float(np.mean(periods))


class Estimate:
    def __init__(self, bench, target, workers=2):
        self.bench = bench
        self.target = target
        self.workers = workers
        self.figures = {}
        self.state = None

    def ring(self, name, code, control, maxstep, tstop, **extra):
        params = {"code": code, "control": f"{control:.5f}", "dv": 0, "di": 0, "lead": f"{tstop:.4e}",
                  "dwell": f"{tstop:.4e}", "kick_amp": 0, "kick_start": f"{2 * tstop:.4e}",
                  "kick_period": f"{tstop:.4e}", "kick_width": KICK_WIDTH, "kick_edge": KICK_EDGE,
                  "tstop": f"{tstop:.4e}", "maxstep": f"{maxstep:.4e}"}
        params.update(extra)
        folder, _ = self.bench.run("jitter_ring.sp", name, params, RING_CELLS, state=self.state)
        time, columns = read_table(folder / "ring.txt", NODE_COLUMNS + ["v(tail)"])
        return folder, time, [columns[name] for name in NODE_COLUMNS], columns["v(tail)"]

    def search_frequency(self, code, control):
        """Ring frequency at a code; a ring too slow for two edges in the window gives the window's bound."""
        start = SETTLE_CYCLES / self.target
        stop = start + SEARCH_CYCLES / self.target
        folder, time, nodes, _ = self.ring(f"search-{code}", code, control, self.frequency_step(), stop)
        self.state = (folder / "final.ic").read_text()
        try:
            return ring_frequency(time, nodes, start)
        except measure.MeasurementError:
            return 1 / (stop - start)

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

        # a second stepped run at a corrected fine code where vctrl would leave its window
        predicted = middle + per_code * (fine - FINE_MID)
        base, kvco, tail_sensitivity = self.tune(FINE_CODES * band + fine, predicted < self.target)
        control = ACQUISITION_V + (self.target - base) / kvco
        corrected = int(min(max(fine + round((self.target - base) / per_code), 0), FINE_CODES - 1))
        if abs(control - ACQUISITION_V) > CONTROL_WINDOW and corrected != fine:
            predicted = base + per_code * (corrected - fine)
            fine = corrected
            base, kvco, tail_sensitivity = self.tune(FINE_CODES * band + fine, predicted < self.target)
            control = ACQUISITION_V + (self.target - base) / kvco
        code = FINE_CODES * band + fine
        self.figures.update(code=code, vctrl_v=control, kvco_ring_hz_per_v=kvco,
                            kvco_per_f=kvco / self.target, tail_sensitivity_hz_per_ua=tail_sensitivity * 1e-6)
        return code, control, kvco, tail_sensitivity

    def tune(self, code, rising):
        """Frequency at the acquisition point, gain on the side given, and tail current sensitivity."""
        # the gain is measured on the side where the target lies, since it bends with vctrl
        step = CONTROL_STEP if rising else -CONTROL_STEP
        dwell = (SETTLE_CYCLES + TUNE_READ_CYCLES) / self.target
        lead = dwell
        settle = SETTLE_CYCLES / self.target
        tstop = lead + 2 * dwell
        folder, time, nodes, _ = self.ring(f"tune-{code}", code, ACQUISITION_V, 1 / (STEPS_FREQUENCY * self.target),
                                           tstop, dv=f"{step:.4f}", di=TAIL_STEP, lead=f"{lead:.4e}",
                                           dwell=f"{dwell:.4e}")
        self.state = (folder / "final.ic").read_text()
        base, tail_step, control_step = (ring_frequency(time, nodes, stop - dwell + settle, stop)
                                         for stop in (lead, lead + dwell, lead + 2 * dwell))
        kvco = (control_step - base) / step
        tail_sensitivity = (tail_step - base) / TAIL_STEP
        if kvco <= 0 or tail_sensitivity <= 0:
            raise measure.MeasurementError(f"ring gain {kvco:g} Hz/V or tail sensitivity {tail_sensitivity:g} Hz/A "
                                           "is not positive")
        if not 1e-3 < tail_step / base - 1 < 0.1:
            raise measure.MeasurementError(f"the tail step moved the ring {100 * (tail_step / base - 1):.3g} %, "
                                           "outside 0.1 to 10 %")
        return base, kvco, tail_sensitivity

    def kicks(self, code, control):
        """Impulse sensitivity of node 0 from a kicked and an unkicked run side by side."""
        period = 1 / self.target
        maxstep = period / STEPS_JITTER
        spacing = (KICK_WHOLE + KICK_STRIDE / KICKS) * period
        start = KICK_SETTLE * period
        stop = start + KICKS * spacing - KICK_EDGE
        charge = KICK_AMPLITUDE * (KICK_WIDTH + KICK_EDGE)
        params = dict(kick_start=f"{start:.6e}", kick_period=f"{spacing:.6e}")

        # both kick runs start from a ring settled at the operating point
        folder, *_ = self.ring("settle", code, control, self.frequency_step(), SETTLE_CYCLES * period)
        self.state = (folder / "final.ic").read_text()

        def one(name, amplitude):
            return self.ring(name, code, control, maxstep, stop, kick_amp=amplitude, **params)

        with ThreadPoolExecutor(max_workers=self.workers) as pool:
            base_run = pool.submit(one, "unkicked", 0)
            kicked_run = pool.submit(one, "kicked", KICK_AMPLITUDE)
            _, base_time, base_nodes, base_tail = base_run.result()
            _, kicked_time, kicked_nodes, _ = kicked_run.result()

        base = differential_crossings(base_time, base_nodes)
        kicked = differential_crossings(kicked_time, kicked_nodes)
        running, origin = period_and_origin(base[0], start)
        kick_times = start + spacing * np.arange(KICKS)
        shifts, constant, residual = kick_shifts(base, kicked, kick_times, stop, running, KICK_SKIP * running)
        centres = kick_times + KICK_EDGE + KICK_WIDTH / 2
        phases = ((centres - origin) / running) % 1.0
        sensitivity = shifts / charge
        delays = node_delays(base, origin, running)
        voltages, tails = bias_points(base_time, base_nodes, base_tail, origin, running, BIAS_POINTS)
        whole = (base_time >= origin) & (base_time <= origin + running)

        self.figures.update(f_ring_mhz=1e-6 / running, kick_charge_fc=charge * 1e15,
                            isf_max_ps_per_fc=float(np.max(np.abs(sensitivity))) * 1e-3,
                            isf_mean_ps_per_fc=float(np.mean(sensitivity)) * 1e-3,
                            isf_rms_ps_per_fc=float(np.sqrt(np.mean(sensitivity ** 2))) * 1e-3,
                            kick_settle_cycles=constant / running, kick_fit_residual_fs=residual * 1e15)
        return {"phases": phases, "sensitivity": sensitivity, "delays": delays, "voltages": voltages,
                "tails": tails, "tail_mean": float(np.mean(base_tail[whole])), "period": running}

    def ring_noise(self, code, isf):
        """Spectrum of the edge-delay rate of the ring's own devices, averaged over the cycle."""
        lines = []
        for index in range(BIAS_POINTS):
            weights = node_weights(isf["phases"], isf["sensitivity"], isf["delays"], index / BIAS_POINTS)
            lines += [f"alter vhold{k} dc = {isf['voltages'][index][k]:.6f}" for k in range(NODES)]
            lines.append(f"alter vholdtail dc = {isf['tails'][index]:.6f}")
            lines += [f"alter hweight{k} gain = {weights[k]:.6e}" for k in range(NODES)]
            lines += ["noise v(out) vin dec $&per_decade $&fstart $&fstop", "setplot previous",
                      f"wrdata noise_{index + 1} onoise_spectrum"]
        params = {"code": code, "fstart": NOISE_START, "fstop": NOISE_STOP, "per_decade": PER_DECADE}
        folder, _ = self.bench.run("jitter_ring_noise.sp", "ring-noise", params,
                                   ["bias", "ring", "phase_buf", "clock_buf"], "\n".join(lines) + "\n")
        spectra = [read_spectrum(folder / f"noise_{index + 1}") for index in range(BIAS_POINTS)]
        frequency = spectra[0][0]
        if any(other.shape != frequency.shape or np.any(other != frequency) for other, _ in spectra):
            raise measure.MeasurementError("the bias points' spectra differ in frequency")
        return frequency, np.mean([density ** 2 for _, density in spectra], axis=0)

    def tail_noise(self, code, control, vtail):
        """Noise current into the tail mirror from the whole ring control and from its own devices."""
        params = {"code": code, "control": f"{control:.5f}", "vtail": f"{vtail:.6f}", "fstart": NOISE_START,
                  "fstop": NOISE_STOP, "per_decade": PER_DECADE}
        folder, figures = self.bench.run("jitter_tail.sp", "tail-noise", params, ["bias", "cp", "ring_ctrl"])
        frequency, total = read_spectrum(folder / "noise_total")
        own_frequency, own = read_spectrum(folder / "noise_own")
        if own_frequency.shape != frequency.shape or np.any(own_frequency != frequency):
            raise measure.MeasurementError("the tail spectra differ in frequency")
        bias = total ** 2 - own ** 2
        # the two analyses agree to rounding where the bias filter leaves nothing
        self.figures["tail_split"] = 1.0
        if np.any(bias < -1e-3 * own ** 2):
            # with nb held ideal the ring control's own noise reaches the tail by another path than on
            # the bias's nb, so the difference is no share of its own: the whole tail noise is counted once
            print("tail noise not split: the ring control on an ideal nb is noisier than on the bias, "
                  "so rj_ctrl_ps holds the whole tail noise and rj_bias_ps none", file=sys.stderr)
            self.figures["tail_split"] = 0.0
            return frequency, np.full(frequency.shape, 1e-40), total ** 2
        return frequency, np.maximum(bias, 1e-40), own ** 2


def estimate(folder, chosen, loop, target=None, workers=2):
    """Random jitter figures at the corner for the loop values given.

    loop holds icp_a, r_ohm, c1_f, c2_f, kvco_hz_per_v, n and f_ref_hz, and may
    hold pulse_s, the detector's reset pulse in lock, which sets the pump's
    noise duty. chosen is a corner from ruban.sim, or None under signoff. A
    value of None is taken from this estimate's own decks: the ring's gain at
    its operating point, the pump's mean current and reset pulse, and the
    filter's resistor and capacitors.
    """
    loop = dict(loop)
    for key in ("n", "f_ref_hz"):
        if not isinstance(loop.get(key), (int, float)) or loop[key] <= 0:
            raise measure.MeasurementError(f"loop value {key} = {loop.get(key)!r} is not a positive number")
    target = target or loop["n"] * loop["f_ref_hz"]
    bench = Bench(folder, chosen)
    work = Estimate(bench, target, workers)
    code, control, kvco, tail_sensitivity = work.operating_point()
    pump, pump_frequency, pump_current = pump_spectrum(bench, control)
    filter_values, resistor_frequency, resistor_current = resistor_spectrum(bench, control)
    measured = dict(pump, **filter_values, kvco_hz_per_v=kvco)
    for key, value in measured.items():
        if loop.get(key) is None:
            loop[key] = value
    check_loop(loop)
    if not (isinstance(loop["pulse_s"], float) and loop["pulse_s"] > 0):
        raise measure.MeasurementError(f"loop value pulse_s = {loop['pulse_s']!r} is not a positive time")

    isf = work.kicks(code, control)
    frequency, ring_rate = work.ring_noise(code, isf)
    tail_frequency, bias_current, ctrl_current = work.tail_noise(code, control, isf["tail_mean"])

    at = grid()
    duty = loop["pulse_s"] * loop["f_ref_hz"]
    shares = {
        "ring": ring_timing(at, resample(frequency, ring_rate, at), loop),
        "bias": current_timing(at, resample(tail_frequency, bias_current, at), tail_sensitivity, target, loop),
        "ctrl": current_timing(at, resample(tail_frequency, ctrl_current, at), tail_sensitivity, target, loop),
        "resistor": resistor_timing(at, resample(resistor_frequency, resistor_current, at) * loop["r_ohm"] ** 2,
                                    target, loop),
        "pump": pump_timing(at, resample(pump_frequency, pump_current, at) * duty, target, loop),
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

    # the ring's share with its flicker left out, from its highest-frequency density
    white = ring_timing(at, np.full(at.shape, ring_rate[-1]), loop)
    figures["rj_ring_white_ps"] = integrate(at, white) * 1e12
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
