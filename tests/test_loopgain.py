import math

import numpy as np
import pytest

from ruban import loopgain
from ruban.loopgain import Loop, LoopError

LOOP = Loop(icp=20e-6, r=29e3, c1=25e-12, c2=25e-12 / 40, kvco=0.3 * 600e6, n=12, f_ref=50e6)


def second_order(loop):
    """Crossover and margin of the loop with C2 and the delay left out, in closed form."""
    gain = loop.icp * loop.kvco / loop.n
    a, b, c = loop.c1 ** 2, -(gain * loop.r * loop.c1) ** 2, -gain ** 2
    omega = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return omega / (2 * math.pi), math.degrees(math.atan(omega * loop.r * loop.c1))


def test_crossover_and_margin_of_the_second_order_loop():
    bare = Loop(icp=20e-6, r=29e3, c1=25e-12, c2=1e-18, kvco=180e6, n=12, f_ref=50e6)
    frequency, margin = second_order(bare)
    assert loopgain.crossover(bare) == pytest.approx(frequency, rel=1e-6)
    assert loopgain.phase_margin(bare) == pytest.approx(margin, abs=1e-3)


def test_third_pole_and_delay_take_their_phase():
    frequency = loopgain.crossover(LOOP)
    omega = 2 * math.pi * frequency
    zero = LOOP.r * LOOP.c1
    pole = LOOP.r * LOOP.c1 * LOOP.c2 / (LOOP.c1 + LOOP.c2)
    expected = math.degrees(math.atan(omega * zero) - math.atan(omega * pole))
    assert loopgain.phase_margin(LOOP) == pytest.approx(expected, abs=1e-6)
    delayed = Loop(**{**LOOP.__dict__, "delay": 10e-9})
    assert loopgain.phase_margin(delayed) == pytest.approx(expected - 360 * frequency * 10e-9, abs=1e-6)


def test_design_loop_has_the_planned_margin():
    # the plan's loop: crossover near 1.4 MHz, margin near 72 degrees without delay
    assert 1.0e6 < loopgain.crossover(LOOP) < 2.0e6
    assert 65 < loopgain.phase_margin(LOOP) < 75


def test_twice_the_pump_current_moves_the_crossover_up():
    doubled = Loop(**{**LOOP.__dict__, "icp": 2 * LOOP.icp})
    assert loopgain.crossover(doubled) > 1.5 * loopgain.crossover(LOOP)
    halved = Loop(**{**LOOP.__dict__, "kvco": LOOP.kvco / 2})
    assert loopgain.crossover(halved) < 0.7 * loopgain.crossover(LOOP)


def test_open_loop_gain_falls_with_frequency_and_is_n_times_less_at_high_n():
    low, high = np.abs(loopgain.open_loop(LOOP, [1e4, 1e7]))
    assert low > 1 > high
    twice = Loop(**{**LOOP.__dict__, "n": 24})
    assert abs(loopgain.open_loop(twice, 1e5)) == pytest.approx(abs(loopgain.open_loop(LOOP, 1e5)) / 2)


def test_closed_loop_is_n_in_band_and_falls_above_the_bandwidth():
    assert abs(loopgain.closed_loop(LOOP, 1e3)) == pytest.approx(LOOP.n, rel=1e-4)
    bandwidth = loopgain.bandwidth(LOOP)
    assert abs(loopgain.closed_loop(LOOP, bandwidth)) == pytest.approx(LOOP.n / math.sqrt(2), rel=1e-6)
    assert loopgain.crossover(LOOP) < bandwidth < 3 * loopgain.crossover(LOOP)


def test_filter_impedance_is_r_between_the_zero_and_the_pole():
    assert abs(loopgain.filter_impedance(LOOP, 3e6)) == pytest.approx(LOOP.r, rel=0.2)
    assert abs(loopgain.filter_impedance(LOOP, 1e3)) == pytest.approx(
        1 / (2 * math.pi * 1e3 * (LOOP.c1 + LOOP.c2)), rel=1e-3)


@pytest.mark.parametrize("name, value", [("icp", 0.0), ("r", -1.0), ("c1", float("nan")), ("kvco", None),
                                         ("delay", -1e-9), ("n", float("inf"))])
def test_a_missing_or_garbled_parameter_fails(name, value):
    with pytest.raises(LoopError):
        Loop(**{**LOOP.__dict__, name: value})
