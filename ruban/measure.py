"""Waveform measurements shared by the benches."""

import math

import numpy as np


class MeasurementError(ValueError):
    pass


def _trace(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasurementError(f"time and value differ in shape: {time.shape} and {value.shape}")
    if time.size < 2:
        raise MeasurementError("a trace needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("trace holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time runs backwards")
    return time, value


def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level, linearly interpolated."""
    time, value = _trace(time, value)
    if edge not in ("rise", "fall"):
        raise MeasurementError(f"edge must be rise or fall, not {edge!r}")
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def within(times, start=None, stop=None):
    times = np.asarray(times, dtype=float)
    keep = np.ones(times.shape, dtype=bool)
    if start is not None:
        keep &= times >= start
    if stop is not None:
        keep &= times <= stop
    return times[keep]


def frequency(edges, start=None, stop=None):
    """Mean frequency from the first to the last edge inside the window."""
    edges = within(edges, start, stop)
    if edges.size < 2:
        raise MeasurementError(f"{edges.size} edges in the window, at least two are needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


def phase_errors(reference, feedback):
    """For each reference edge, the nearest feedback edge minus the reference edge.

    Positive means feedback lags. Reference edges with no feedback edge within half
    a reference period are dropped; the returned times are the reference edges kept.
    """
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if reference.size < 2 or feedback.size < 2:
        raise MeasurementError("phase errors need two reference and two feedback edges")
    half = 0.5 * float(np.median(np.diff(reference)))
    index = np.clip(np.searchsorted(feedback, reference), 1, feedback.size - 1)
    before, after = feedback[index - 1], feedback[index]
    nearest = np.where(np.abs(before - reference) <= np.abs(after - reference), before, after)
    error = nearest - reference
    keep = np.abs(error) < half
    return reference[keep], error[keep]


def locked_cycles(errors, limit):
    """Consecutive cycles at the end of the run whose error lies within the limit."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0:
        raise MeasurementError("no phase errors to judge")
    if not np.all(np.isfinite(errors)):
        raise MeasurementError("a phase error is not finite")
    outside = np.nonzero(np.abs(errors) > limit)[0]
    return int(errors.size if outside.size == 0 else errors.size - 1 - outside[-1])


def static_phase(errors, count):
    """Mean of the last count errors."""
    errors = np.asarray(errors, dtype=float)
    if count < 1 or errors.size < count:
        raise MeasurementError(f"{errors.size} errors, {count} are needed")
    return float(np.mean(errors[-count:]))


def overlaps(bands):
    """Overlap of each adjacent band pair, as a share of the band step, in percent.

    bands lists (f at the lowest fine code, f at the highest fine code) for bands
    0, 1, 2 ... in order. For bands m and m + 1 the overlap is
    (f(m, top) - f(m + 1, bottom)) / (f(m + 1, bottom) - f(m, bottom)).
    """
    bands = [tuple(map(float, band)) for band in bands]
    if len(bands) < 2:
        raise MeasurementError("overlap needs at least two bands")
    for low, high in bands:
        if not (math.isfinite(low) and math.isfinite(high)) or low <= 0 or high <= low:
            raise MeasurementError(f"band ({low}, {high}) does not rise with the fine code")
    result = []
    for (low, high), (next_low, _) in zip(bands, bands[1:]):
        step = next_low - low
        if step <= 0:
            raise MeasurementError(f"band starting at {next_low} is not above the one at {low}")
        result.append(100.0 * (high - next_low) / step)
    return result


def least(values):
    """Index and value of the smallest entry."""
    values = [float(value) for value in values]
    if not values:
        raise MeasurementError("no values to choose from")
    if not all(math.isfinite(value) for value in values):
        raise MeasurementError("a value is not finite")
    index = min(range(len(values)), key=values.__getitem__)
    return index, values[index]


def mean_power(time, supply_current, voltage, start=None, stop=None):
    """Mean power drawn from a supply; supply_current is the current into the circuit."""
    time, current = _trace(time, supply_current)
    keep = np.ones(time.shape, dtype=bool)
    if start is not None:
        keep &= time >= start
    if stop is not None:
        keep &= time <= stop
    if np.count_nonzero(keep) < 2:
        raise MeasurementError("fewer than two points in the power window")
    t, i = time[keep], current[keep]
    return float(voltage * np.trapezoid(i, t) / (t[-1] - t[0]))


def read_wrdata(path, columns):
    """Read an ngspice wrdata file written with the given number of vectors.

    wrdata writes a time column before every vector; the first time column and
    every value column are returned.
    """
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if data.shape[1] != 2 * columns:
        raise MeasurementError(f"{path} has {data.shape[1]} columns, {2 * columns} were expected")
    if data.shape[0] < 2:
        raise MeasurementError(f"{path} holds fewer than two rows")
    return data[:, 0], [data[:, 2 * column + 1] for column in range(columns)]


FULL_SWING = 0.9


def ring_window(time, node, complement, supply, start, stop):
    """Frequency, differential crossing slope and swing of a ring node pair inside a window.

    The frequency is read from the rising zero crossings of node - complement.
    It is given only where both nodes swing from rail to rail in every cycle of
    the window: each cycle's high must reach FULL_SWING of the mean supply and
    its low stay under 1 - FULL_SWING of it. Returns frequency in Hz, slope in
    V/s at the mean crossing and the smallest swing as a share of the supply.
    """
    time, node = _trace(time, node)
    _, complement = _trace(time, complement)
    _, supply = _trace(time, supply)
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 3:
        raise MeasurementError(f"fewer than three points between {start:g} and {stop:g} s")
    level = float(np.mean(supply[keep]))
    if level <= 0:
        raise MeasurementError("the ring's supply is not positive in the window")
    difference = node - complement
    edges = within(crossings(time, difference, 0.0, "rise"), start, stop)
    if edges.size < 3:
        raise MeasurementError(f"{edges.size} rising crossings in the window, at least three are needed")
    swings = []
    for first, second in zip(edges, edges[1:]):
        cycle = (time >= first) & (time <= second)
        for trace in (node, complement):
            high, low = float(np.max(trace[cycle])), float(np.min(trace[cycle]))
            swings.append(min(high, level) / level - max(low, 0.0) / level)
            if high < FULL_SWING * level or low > (1 - FULL_SWING) * level:
                raise MeasurementError(f"the ring does not swing from rail to rail: a cycle from {first:g} s "
                                       f"spans {low:.3f} to {high:.3f} V on a supply of {level:.3f} V")
    frequency = (edges.size - 1) / (edges[-1] - edges[0])
    slopes = []
    for edge in edges:
        index = int(np.searchsorted(time, edge))
        low, high = max(index - 1, 0), min(index, time.size - 1)
        if time[high] > time[low]:
            slopes.append((difference[high] - difference[low]) / (time[high] - time[low]))
    return frequency, float(np.mean(slopes)), min(swings)


def oscillates(time, node, complement, supply, start, stop):
    """Whether the pair swings from rail to rail in every cycle of the window."""
    try:
        ring_window(time, node, complement, supply, start, stop)
    except MeasurementError as error:
        if "rail to rail" in str(error) or "rising crossings" in str(error):
            return False
        raise
    return True
