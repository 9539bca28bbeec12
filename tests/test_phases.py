import math

import numpy as np
import pytest

from ruban import phase_buf, phases
from ruban.measure import MeasurementError

PERIOD = 1 / 600e6


def eight_phases(shifts_ps, cycles=6, period=PERIOD):
    """Rising edges of eight phases T/8 apart, phase k moved by shifts_ps[k]."""
    return [np.array([(cycle + k / 8) * period + 1e-12 * shifts_ps[k] for cycle in range(cycles)]) + 0.1e-9
            for k in range(8)]


# spacing errors

def test_even_phases_have_no_spacing_error():
    errors, period = phases.spacing_errors(eight_phases([0] * 8))
    assert period == pytest.approx(PERIOD, rel=1e-9)
    assert np.allclose(errors, 0, atol=1e-16)


def test_a_late_phase_widens_the_spacing_before_it_and_narrows_the_one_after():
    errors, _ = phases.spacing_errors(eight_phases([0, 0, 0, 4, 0, 0, 0, 0]))
    expected = np.array([0, 0, 4, -4, 0, 0, 0, 0]) * 1e-12
    assert np.allclose(errors, expected, atol=1e-15)


def test_the_last_spacing_closes_on_the_next_edge_of_phase_0():
    errors, _ = phases.spacing_errors(eight_phases([0, 0, 0, 0, 0, 0, 0, -3]))
    assert errors[6] == pytest.approx(-3e-12, abs=1e-15)
    assert errors[7] == pytest.approx(3e-12, abs=1e-15)


def test_the_start_drops_earlier_cycles():
    edges = eight_phases([0] * 8, cycles=8)
    table = phases.cycle_edges(edges, start=2.5 * PERIOD)
    assert table.shape == (4, 9)


def test_phases_out_of_order_fail():
    edges = eight_phases([0] * 8)
    edges[2], edges[3] = edges[3], edges[2]
    with pytest.raises(MeasurementError):
        phases.spacing_errors(edges)


def test_a_missing_phase_fails():
    with pytest.raises(MeasurementError):
        phases.spacing_errors(eight_phases([0] * 8)[:7])


def test_a_phase_that_stops_fails():
    edges = eight_phases([0] * 8)
    edges[5] = edges[5][:2]
    with pytest.raises(MeasurementError):
        phases.spacing_errors(edges)


def test_a_phase_with_two_edges_in_a_cycle_fails():
    edges = eight_phases([0] * 8)
    edges[4] = np.sort(np.append(edges[4], edges[4][1] + 10e-12))
    with pytest.raises(MeasurementError):
        phases.spacing_errors(edges)


def test_too_few_cycles_fail():
    with pytest.raises(MeasurementError):
        phases.spacing_errors(eight_phases([0] * 8, cycles=1))


# worst spacing

def test_worst_takes_the_largest_magnitude_in_either_order():
    assert phases.worst([1.0, -3.0]) == (1, -3.0)
    assert phases.worst([-3.0, 1.0]) == (0, -3.0)
    assert phases.worst([2.0, -0.5, 2.5]) == (2, 2.5)
    assert phases.worst([2.5, -0.5, 2.0]) == (0, 2.5)


def test_worst_of_nothing_fails():
    with pytest.raises(MeasurementError):
        phases.worst([])
    with pytest.raises(MeasurementError):
        phases.worst([1.0, math.nan])


# crossing slope

def test_slope_of_a_sine_at_its_crossings():
    time = np.arange(0, 5 * PERIOD, PERIOD / 400)
    amplitude = 0.35
    slopes = phases.crossing_slopes(time, amplitude * np.sin(2 * np.pi * 600e6 * time + 0.3))
    assert slopes.size == 10
    assert np.allclose(slopes, 2 * np.pi * 600e6 * amplitude, rtol=2e-3)


def test_a_signal_that_never_crosses_fails():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasurementError):
        phases.crossing_slopes(time, 0.1 + 0 * time)


# code search

class Ring:
    """Bands 13.7 % apart, each 23 % wide, and a gain of 0.3 f per volt."""

    def __init__(self, scale=1.0):
        self.scale = scale
        self.probes = 0

    def frequency(self, code, vctrl, cycles=None):
        self.probes += 1
        band, fine = divmod(code, 32)
        return self.scale * 250e6 * 1.137 ** band * (1 + 0.23 * fine / 31) * (1 + 0.3 * (vctrl - 0.6))


def test_search_finds_a_code_and_vctrl_that_give_the_target():
    ring = Ring()
    code, vctrl, known, slope = phases.search(ring)
    assert abs(known[code] / phases.TARGET - 1) <= phases.CODE_TOLERANCE
    assert ring.frequency(code, vctrl) == pytest.approx(phases.TARGET, rel=1e-6)
    assert ring.probes <= phases.MAX_PROBES + 2
    # the fake ring's gain at the code: 0.3 of its frequency at vmid per volt
    assert slope == pytest.approx(0.3 * ring.frequency(code, 0.6), rel=1e-6)


def test_search_reaches_another_target_from_its_own_start_code():
    ring = Ring()
    code, vctrl, known, _ = phases.search(ring, 400e6)
    assert abs(known[code] / 400e6 - 1) <= phases.CODE_TOLERANCE
    assert ring.frequency(code, vctrl) == pytest.approx(400e6, rel=1e-6)
    assert phases.start_code(400e6) < phases.START_CODE < phases.start_code(800e6)
    assert phases.start_code(phases.TARGET) == phases.START_CODE


def test_search_fails_when_no_vctrl_reaches_the_target():
    with pytest.raises(MeasurementError):
        phases.search(Ring(scale=0.5))


def test_next_code_stays_inside_the_bracket():
    following = phases.next_code({200: 580e6, 230: 640e6}, 600e6)
    assert 200 < following < 230


def test_next_code_stops_between_adjacent_codes():
    assert phases.next_code({200: 590e6, 201: 606e6}, 600e6) is None


def test_next_code_from_one_probe_moves_towards_the_target():
    assert phases.next_code({128: 400e6}, 600e6) > 128
    assert phases.next_code({128: 800e6}, 600e6) < 128


# buffer offset run

def test_spread_of_known_samples():
    mean, sigma = phase_buf.spread([1.0, 3.0])
    assert mean == pytest.approx(2.0)
    assert sigma == pytest.approx(math.sqrt(2.0))


def test_spread_of_one_sample_fails():
    with pytest.raises(MeasurementError):
        phase_buf.spread([1.0])


def test_a_figure_that_was_not_printed_fails():
    assert phase_buf.figure("offset_mv = -1.5\n", "offset_mv") == -1.5
    with pytest.raises(MeasurementError):
        phase_buf.figure("offset_mv =\n", "offset_mv")


def test_slope_tags_name_the_figures():
    assert phase_buf.tag(7.0) == "7"
    assert phase_buf.tag(1.25) == "1p25"
