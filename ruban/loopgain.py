"""Small-signal transfer of the charge-pump loop.

The detector and pump give Icp/(2 pi) amperes a radian, the filter turns the
current into vctrl, the ring integrates Kvco (in Hz/V) into phase, and the
divider takes 1/N. The reference sampling and the detector's own delay add a
pure delay in the loop.
"""

import math
from dataclasses import dataclass

import numpy as np


class LoopError(ValueError):
    pass


@dataclass(frozen=True)
class Loop:
    icp: float
    r: float
    c1: float
    c2: float
    kvco: float
    n: int
    f_ref: float
    delay: float = 0.0

    def __post_init__(self):
        for name in ["icp", "r", "c1", "c2", "kvco", "n", "f_ref"]:
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise LoopError(f"loop parameter {name} must be positive and finite, not {value!r}")
        if not (math.isfinite(self.delay) and self.delay >= 0):
            raise LoopError(f"loop delay must be zero or positive, not {self.delay!r}")


def filter_impedance(loop, frequency):
    """vctrl over pump current: R in series with C1, both in parallel with C2."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    branch = loop.r + 1 / (s * loop.c1)
    return branch / (1 + s * loop.c2 * branch)


def open_loop(loop, frequency):
    """Loop gain from reference phase to divided phase."""
    frequency = np.asarray(frequency, dtype=float)
    s = 2j * np.pi * frequency
    detector = loop.icp / (2 * np.pi)
    oscillator = 2 * np.pi * loop.kvco / s
    return detector * filter_impedance(loop, frequency) * oscillator / loop.n * np.exp(-s * loop.delay)


def closed_loop(loop, frequency):
    """Output phase over reference phase, N at low frequency."""
    gain = open_loop(loop, frequency)
    return loop.n * gain / (1 + gain)


def _bisect(function, low, high, steps=200):
    """Frequency in [low, high] where a function falling through zero crosses it."""
    if not function(low) > 0 > function(high):
        raise LoopError("no crossing inside the search range")
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if function(middle) > 0:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def crossover(loop):
    """Frequency in Hz where the open-loop gain falls through 1."""
    return _bisect(lambda f: abs(open_loop(loop, f)) - 1, 1.0, 100 * loop.f_ref)


def phase_margin(loop):
    """Phase margin in degrees at the crossover, the delay included."""
    frequency = crossover(loop)
    phase = math.degrees(np.angle(open_loop(loop, frequency) * np.exp(2j * np.pi * frequency * loop.delay)))
    return 180 + phase - 360 * frequency * loop.delay


def bandwidth(loop):
    """Frequency in Hz where the closed loop falls 3 dB below N, above its peak."""
    grid = np.logspace(0, math.log10(100 * loop.f_ref), 2000)
    response = np.abs(closed_loop(loop, grid)) / loop.n
    peak = int(np.argmax(response))
    below = np.nonzero(response[peak:] < 1 / math.sqrt(2))[0]
    if below.size == 0:
        raise LoopError("the closed loop does not fall 3 dB inside the search range")
    high = grid[peak + below[0]]
    low = grid[peak + below[0] - 1]
    return _bisect(lambda f: abs(closed_loop(loop, f)) / loop.n - 1 / math.sqrt(2), low, high)
