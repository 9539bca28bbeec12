import numpy as np
import pytest

from ruban import measure
from ruban.measure import MeasurementError


def sine(frequency, duration, step=5e-12, phase=0.0, offset=0.6, amplitude=0.5):
    time = np.arange(0.0, duration, step)
    return time, offset + amplitude * np.sin(2 * np.pi * frequency * time + phase)


def square(period, delay, count, rise=50e-12, high=1.2):
    points = [(0.0, 0.0)]
    for cycle in range(count):
        start = delay + cycle * period
        points += [(start, 0.0), (start + rise, high),
                   (start + period / 2, high), (start + period / 2 + rise, 0.0)]
    time, value = zip(*points)
    return np.array(time), np.array(value)


# edge times

def test_rising_crossings_of_a_sine_fall_on_its_zero_phase():
    time, value = sine(437e6, 20e-9)
    edges = measure.crossings(time, value, 0.6, "rise")
    period = 1 / 437e6
    assert edges.size == 9
    assert np.allclose(edges, period * np.arange(edges.size), atol=0.05e-12)


def test_falling_crossings_lie_half_a_period_from_rising_ones():
    time, value = sine(500e6, 10e-9)
    rises = measure.crossings(time, value, 0.6, "rise")
    falls = measure.crossings(time, value, 0.6, "fall")
    assert falls[0] == pytest.approx(1e-9, abs=0.05e-12)
    assert rises[1] == pytest.approx(2e-9, abs=0.05e-12)


def test_crossing_of_a_ramp_is_interpolated():
    edges = measure.crossings([0.0, 1e-9], [0.0, 1.2], 0.3)
    assert edges[0] == pytest.approx(0.25e-9)


def test_unknown_edge_name_fails():
    with pytest.raises(MeasurementError):
        measure.crossings([0, 1], [0, 1], 0.5, "up")


@pytest.mark.parametrize("time, value", [
    ([0.0], [0.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, float("nan")], [0.0, 1.0]),
    ([1.0, 0.0], [0.0, 1.0]),
])
def test_garbled_trace_fails(time, value):
    with pytest.raises(MeasurementError):
        measure.crossings(time, value, 0.5)


# frequency

def test_frequency_of_a_sine():
    time, value = sine(612.5e6, 30e-9)
    edges = measure.crossings(time, value, 0.6)
    assert measure.frequency(edges) == pytest.approx(612.5e6, rel=1e-5)


def test_frequency_tells_a_doubled_signal():
    time, value = sine(2 * 300e6, 30e-9)
    edges = measure.crossings(time, value, 0.6)
    assert measure.frequency(edges) == pytest.approx(600e6, rel=1e-5)
    assert measure.frequency(edges) != pytest.approx(300e6, rel=0.1)


def test_frequency_inside_a_window_only():
    time = np.arange(0, 40e-9, 2e-12)
    value = np.where(time < 20e-9, np.sin(2 * np.pi * 400e6 * time), np.sin(2 * np.pi * 800e6 * time))
    edges = measure.crossings(time, value, 0.0)
    assert measure.frequency(edges, 21e-9, 40e-9) == pytest.approx(800e6, rel=1e-3)
    assert measure.frequency(edges, 0, 19e-9) == pytest.approx(400e6, rel=1e-3)


def test_frequency_with_one_edge_fails():
    with pytest.raises(MeasurementError):
        measure.frequency([1e-9])


# phase error

def test_lagging_feedback_gives_a_positive_error():
    reference = 20e-9 * np.arange(10)
    feedback = reference + 30e-12
    _, error = measure.phase_errors(reference, feedback)
    assert np.allclose(error, 30e-12)


def test_leading_feedback_gives_a_negative_error():
    reference = 20e-9 * np.arange(10)
    feedback = reference - 45e-12
    _, error = measure.phase_errors(reference, feedback)
    assert np.allclose(error, -45e-12)


def test_phase_error_from_square_waves_at_the_detector():
    ref_t, ref_v = square(20e-9, 1e-9, 8)
    fb_t, fb_v = square(20e-9, 1e-9 + 120e-12, 8)
    reference = measure.crossings(ref_t, ref_v, 0.6)
    feedback = measure.crossings(fb_t, fb_v, 0.6)
    _, error = measure.phase_errors(reference, feedback)
    assert error.size == 8
    assert np.allclose(error, 120e-12, atol=1e-15)
    wrong_edge = measure.crossings(fb_t, fb_v, 0.6, "fall")
    _, misread = measure.phase_errors(reference, wrong_edge)
    assert not np.allclose(misread, 120e-12, atol=1e-12)


def test_phase_error_needs_edges():
    with pytest.raises(MeasurementError):
        measure.phase_errors([0.0], [0.0, 1.0])
    with pytest.raises(MeasurementError):
        measure.phase_errors([0.0, 1.0], [])


# lock and static phase

def test_locked_cycles_counts_the_tail_inside_the_limit():
    errors = np.array([500, 300, 150, 90, -40, 20, -10, 5]) * 1e-12
    assert measure.locked_cycles(errors, 100e-12) == 5


def test_locked_cycles_is_zero_when_the_last_cycle_is_out():
    errors = np.array([10, 20, 30, 150]) * 1e-12
    assert measure.locked_cycles(errors, 100e-12) == 0
    errors = np.array([150, 10, 20, 30]) * 1e-12
    assert measure.locked_cycles(errors, 100e-12) == 3


def test_locked_cycles_judges_magnitude_on_both_signs():
    assert measure.locked_cycles(np.array([-150e-12, 20e-12]), 100e-12) == 1
    assert measure.locked_cycles(np.array([20e-12, -150e-12]), 100e-12) == 0


def test_locked_cycles_refuses_no_errors():
    with pytest.raises(MeasurementError):
        measure.locked_cycles([], 100e-12)
    with pytest.raises(MeasurementError):
        measure.locked_cycles([float("nan")], 100e-12)


def test_static_phase_reads_a_fixed_offset_within_2_ps():
    rng = np.random.default_rng(7)
    settle = 500e-12 * np.exp(-np.arange(200) / 12.0)
    errors = 45e-12 + settle + rng.normal(0, 3e-12, 200)
    assert measure.static_phase(errors, 64) == pytest.approx(45e-12, abs=2e-12)
    assert measure.static_phase(-errors, 64) == pytest.approx(-45e-12, abs=2e-12)


def test_static_phase_needs_enough_cycles():
    with pytest.raises(MeasurementError):
        measure.static_phase([1e-12] * 10, 64)


# band overlap

def test_overlap_of_equal_ratio_bands():
    bands = [(f, 1.23 * f) for f in 290e6 * 1.137 ** np.arange(8)]
    result = measure.overlaps(bands)
    assert len(result) == 7
    assert np.allclose(result, 100 * (1.23 - 1.137) / 0.137)


def test_overlap_of_a_gap_is_negative():
    assert measure.overlaps([(100, 110), (120, 130)]) == [pytest.approx(-50.0)]


@pytest.mark.parametrize("bands, worst", [
    ([(100, 130), (120, 145), (140, 175)], (1, 25.0)),
    ([(100, 125), (120, 150), (140, 175)], (0, 25.0)),
])
def test_least_overlap_is_found_in_either_position(bands, worst):
    index, value = measure.least(measure.overlaps(bands))
    assert index == worst[0]
    assert value == pytest.approx(worst[1])


def test_overlap_refuses_bands_out_of_order_or_flat():
    with pytest.raises(MeasurementError):
        measure.overlaps([(120, 130), (100, 140)])
    with pytest.raises(MeasurementError):
        measure.overlaps([(100, 100), (120, 130)])
    with pytest.raises(MeasurementError):
        measure.overlaps([(100, 130)])


def test_least_in_both_orders():
    assert measure.least([3.0, 1.0, 2.0]) == (1, 1.0)
    assert measure.least([1.0, 3.0, 2.0]) == (0, 1.0)
    assert measure.least([2.0, 3.0, 1.0]) == (2, 1.0)
    with pytest.raises(MeasurementError):
        measure.least([])


# power

def test_mean_power_of_a_pulsed_current():
    time = np.array([0, 1, 1, 2, 2, 4]) * 1e-9
    current = np.array([4e-3, 4e-3, 1e-3, 1e-3, 1e-3, 1e-3])
    assert measure.mean_power(time, current, 1.2) == pytest.approx(1.2 * (4e-3 + 3 * 1e-3) / 4)
    assert measure.mean_power(time, current, 1.2, start=1.5e-9) == pytest.approx(1.2e-3)


# wrdata

def test_read_wrdata_takes_every_second_column(tmp_path):
    path = tmp_path / "trace.txt"
    rows = [[t, t * 2, t, t * 3] for t in (0.0, 1.0, 2.0)]
    path.write_text("\n".join(" ".join(map(str, row)) for row in rows))
    time, (first, second) = measure.read_wrdata(path, 2)
    assert list(time) == [0.0, 1.0, 2.0]
    assert list(first) == [0.0, 2.0, 4.0]
    assert list(second) == [0.0, 3.0, 6.0]


def test_read_wrdata_fails_on_a_missing_or_short_file(tmp_path):
    with pytest.raises(MeasurementError):
        measure.read_wrdata(tmp_path / "none.txt", 1)
    path = tmp_path / "short.txt"
    path.write_text("0 1 0\n")
    with pytest.raises(MeasurementError):
        measure.read_wrdata(path, 2)
    path.write_text("0 1 0 x\n1 2 1 3\n")
    with pytest.raises(MeasurementError):
        measure.read_wrdata(path, 2)


# ring windows

def ring_pair(frequency, duration, supply=0.7, decay=None, step=2e-12, rise=0.15):
    """Full-swing node pair of a ring: clipped sines, decaying in amplitude where asked."""
    time = np.arange(0.0, duration, step)
    phase = 2 * np.pi * frequency * time
    envelope = 1.0 if decay is None else np.exp(-time / decay)
    shape = np.clip(np.sin(phase) / rise, -1, 1) * envelope
    node = supply / 2 * (1 + shape)
    complement = supply / 2 * (1 - shape)
    return time, node, complement, np.full(time.shape, supply)


def test_ring_window_reads_the_frequency_of_a_full_swing_pair():
    time, node, complement, supply = ring_pair(612e6, 30e-9)
    frequency, slope, swing = measure.ring_window(time, node, complement, supply, 5e-9, 25e-9)
    assert frequency == pytest.approx(612e6, rel=1e-4)
    assert swing == pytest.approx(1.0, abs=1e-3)
    # differential slope at the crossing: 2 * (supply / 2) / rise * 2 pi f
    assert slope == pytest.approx(0.7 / 0.15 * 2 * np.pi * 612e6, rel=0.02)


def test_ring_window_fails_on_a_decaying_ring():
    time, node, complement, supply = ring_pair(407.5e6, 60e-9, decay=8e-9)
    with pytest.raises(MeasurementError, match="rail to rail"):
        measure.ring_window(time, node, complement, supply, 20e-9, 60e-9)
    assert not measure.oscillates(time, node, complement, supply, 20e-9, 60e-9)


def test_ring_window_fails_on_a_pair_stuck_at_a_rail():
    time = np.arange(0.0, 20e-9, 2e-12)
    high, low = np.full(time.shape, 0.7), np.zeros(time.shape)
    assert not measure.oscillates(time, high, low, high, 5e-9, 20e-9)
    with pytest.raises(MeasurementError):
        measure.ring_window(time, high, low, high, 5e-9, 20e-9)


def test_ring_window_slope_follows_the_edge_rate():
    slow = measure.ring_window(*ring_pair(600e6, 20e-9, rise=0.3), 5e-9, 15e-9)[1]
    fast = measure.ring_window(*ring_pair(600e6, 20e-9, rise=0.15), 5e-9, 15e-9)[1]
    assert fast == pytest.approx(2 * slow, rel=0.03)


def test_ring_window_needs_points_in_the_window():
    time, node, complement, supply = ring_pair(600e6, 10e-9)
    with pytest.raises(MeasurementError, match="fewer than three points"):
        measure.ring_window(time, node, complement, supply, 20e-9, 30e-9)


def test_ring_window_rejects_garbled_traces():
    time, node, complement, supply = ring_pair(600e6, 10e-9)
    node[100] = np.nan
    with pytest.raises(MeasurementError):
        measure.ring_window(time, node, complement, supply, 2e-9, 9e-9)
