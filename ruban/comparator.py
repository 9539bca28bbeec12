"""Count error Q of the multi-phase counting comparator, read from sampled words.

The decode is the one the controller's fcomp makes: a phase position p from the
eight phase samples, a whole count from the capture half a cycle away from the
sampled edge, W = 8 C + p, and Q = (W - W_previous) - 8 N modulo 512.
"""

import shutil
import subprocess
from pathlib import Path

import numpy as np

from ruban import measure
from ruban.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent


def pattern(position):
    """Phase samples at ring phase position p: ph_i is high where (p - i) mod 8 < 4."""
    return tuple(1 if (position - index) % 8 < 4 else 0 for index in range(8))


def position(samples):
    """Phase position with the best agreement, the lowest on a tie."""
    samples = tuple(int(bit) for bit in samples)
    if len(samples) != 8 or any(bit not in (0, 1) for bit in samples):
        raise MeasurementError(f"eight phase samples of 0 or 1 are needed, not {samples}")
    scores = [sum(a == b for a, b in zip(samples, pattern(p))) for p in range(8)]
    return max(range(8), key=lambda p: (scores[p], -p))


def whole_count(p, k, j):
    if p in (2, 3, 4, 5):
        return (k + 1) % 64
    if p in (6, 7):
        return j % 64
    return (j + 1) % 64


def word(samples, k, j):
    p = position(samples)
    return 8 * whole_count(p, k, j) + p


def counts(words, divide):
    """Q of each window between successive words, signed, in phase steps."""
    if len(words) < 2:
        raise MeasurementError("Q needs two sampled words")
    result = []
    for previous, present in zip(words, words[1:]):
        q = (present - previous - 8 * divide) % 512
        result.append(q - 512 if q >= 256 else q)
    return result


def bits(levels, threshold):
    """Logic values of sampled node voltages."""
    return [1 if level > threshold else 0 for level in levels]


def number(levels, threshold):
    """Unsigned integer from sampled node voltages, least significant bit first."""
    return sum(bit << index for index, bit in enumerate(bits(levels, threshold)))


def phase_edges(time, phases, threshold):
    """Rising edges of each of the eight phases."""
    if len(phases) != 8:
        raise MeasurementError(f"eight phases are needed, not {len(phases)}")
    edges = [measure.crossings(time, phase, threshold) for phase in phases]
    if any(edge.size == 0 for edge in edges):
        raise MeasurementError("a phase has no rising edge")
    return edges


def step_edges(edges):
    """Rising edges of all eight phases in time order, one a phase step."""
    return np.sort(np.concatenate(edges))


def counted_words(edges, instants):
    """Phase steps counted before each sampling instant."""
    instants = np.asarray(instants, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if instants.size < 2 or np.any(np.diff(instants) <= 0):
        raise MeasurementError("sampling instants must be at least two and rise")
    if edges.size == 0 or edges[0] >= instants[0] or edges[-1] <= instants[-1]:
        raise MeasurementError("phase edges must run from before the first instant to after the last")
    return np.searchsorted(edges, instants).astype(int)


def window_counts(words, divide):
    """Count error of each window from phase steps counted in the waveform."""
    words = np.asarray(words, dtype=int)
    if words.size < 2:
        raise MeasurementError("a window needs two counted words")
    return [int(step) - 8 * divide for step in np.diff(words)]


def settled_bits(levels, supply):
    """Logic values of sampled levels, each within a fifth of the supply of a rail."""
    result = []
    for level in levels:
        if level < 0.2 * supply:
            result.append(0)
        elif level > 0.8 * supply:
            result.append(1)
        else:
            raise MeasurementError(f"sampled level {level:.3f} V is not settled on a {supply:g} V supply")
    return result


def sampled_words(time, columns, instants, supply):
    """(s, k, j) read from the sampler's twenty outputs at each instant."""
    if len(columns) != 20:
        raise MeasurementError(f"twenty sampler outputs are needed, not {len(columns)}")
    time = np.asarray(time, dtype=float)
    result = []
    for instant in instants:
        if not time[0] <= instant <= time[-1]:
            raise MeasurementError(f"instant {instant:g} s lies outside the waveform")
        levels = [float(np.interp(instant, time, column)) for column in columns]
        bits_read = settled_bits(levels, supply)
        s = tuple(bits_read[:8])
        k = sum(bit << index for index, bit in enumerate(bits_read[8:14]))
        j = sum(bit << index for index, bit in enumerate(bits_read[14:20]))
        result.append((s, k, j))
    return result


def worst_difference(measured, counted):
    """Largest difference between the comparator's counts and the counted ones."""
    measured = list(measured)
    counted = list(counted)
    if not measured or len(measured) != len(counted):
        raise MeasurementError(f"{len(measured)} measured and {len(counted)} counted windows")
    return max(abs(int(a) - int(b)) for a, b in zip(measured, counted))


def crosses(edges, instants, divide):
    """Whether the reference moves across one phase's rising edge in some window.

    The phase then has divide + 1 or divide - 1 rising edges in that window
    instead of divide.
    """
    counts = np.diff(counted_words(edges, instants))
    return bool(np.any(counts != divide))


def hex_word(s, k, j):
    """Word as fcomp takes it, {s[7:0], k[5:0], j[5:0]} with s0 least significant."""
    value = sum(bit << index for index, bit in enumerate(s))
    return f"{(value << 12) | (k << 6) | j:05x}"


def fcomp_counts(words, divide, folder, source=None):
    """Q of each window from the controller's own fcomp, run under Icarus on the sampled words."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasurementError(f"{tool} is not installed")
    (folder / "words.hex").write_text("".join(hex_word(*word) + "\n" for word in words))
    sources = [ROOT / "bench" / "fcomp_replay.sv", Path(source) if source else ROOT / "rtl" / "fcomp.sv"]
    build = subprocess.run(["iverilog", "-g2012", "-o", "replay.vvp", "-s", "fcomp_replay",
                            *map(str, sources)], cwd=folder, capture_output=True, text=True)
    if build.returncode != 0:
        raise MeasurementError(f"iverilog failed: {build.stdout}{build.stderr}")
    run = subprocess.run(["vvp", "-n", "replay.vvp", f"+ndiv={divide}", f"+count={len(words)}"],
                         cwd=folder, capture_output=True, text=True)
    if run.returncode != 0 or "FATAL" in run.stdout or "ERROR" in run.stdout:
        raise MeasurementError(f"fcomp replay failed: {run.stdout}{run.stderr}")
    counts = {}
    for line in run.stdout.splitlines():
        fields = line.split()
        if fields[:1] == ["q"]:
            if len(fields) != 3:
                raise MeasurementError(f"unparsed replay line {line!r}")
            counts[int(fields[1])] = int(fields[2])
    if sorted(counts) != list(range(1, len(words))):
        raise MeasurementError(f"fcomp gave windows {sorted(counts)}, 1 to {len(words) - 1} were expected")
    return [counts[index] for index in range(1, len(words))]
