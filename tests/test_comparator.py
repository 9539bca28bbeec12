import numpy as np
import pytest

from ruban import comparator
from ruban.measure import MeasurementError


def test_patterns_have_four_ones_and_rotate():
    assert comparator.pattern(0) == (1, 0, 0, 0, 0, 1, 1, 1)
    assert comparator.pattern(3) == (1, 1, 1, 1, 0, 0, 0, 0)
    for p in range(8):
        assert comparator.position(comparator.pattern(p)) == p


def test_position_bears_one_wrong_bit():
    for p in range(8):
        for index in range(8):
            samples = list(comparator.pattern(p))
            samples[index] ^= 1
            assert min((comparator.position(samples) - p) % 8, (p - comparator.position(samples)) % 8) <= 1


def test_position_refuses_garbled_samples():
    with pytest.raises(MeasurementError):
        comparator.position([1, 0, 1])
    with pytest.raises(MeasurementError):
        comparator.position([2, 0, 0, 0, 0, 1, 1, 1])


def ideal_words(ratio, windows, start=0.3):
    """Words a perfect sampler gives for a ring at ratio times 8 phase steps a window."""
    words = []
    for window in range(windows):
        theta = start + window * 8 * ratio
        whole, fraction = divmod(theta, 8)
        p = int(fraction)
        c = int(whole) % 64
        k = (c - 1) % 64
        j = (c - 1) % 64 if fraction < 4.5 else c
        words.append(comparator.word(comparator.pattern(p), k, j))
    return words


def test_locked_ring_counts_zero():
    assert comparator.counts(ideal_words(12, 12), 12) == [0] * 11


def test_fast_ring_counts_positive_and_slow_negative():
    fast = comparator.counts(ideal_words(12 + 3 / 8, 12), 12)
    slow = comparator.counts(ideal_words(12 - 3 / 8, 12), 12)
    assert fast == [3] * 11
    assert slow == [-3] * 11


def test_count_tells_a_doubled_divide():
    assert comparator.counts(ideal_words(8, 5), 8) == [0] * 4
    assert comparator.counts(ideal_words(16, 5), 8) == [64] * 4


def test_counts_need_two_words():
    with pytest.raises(MeasurementError):
        comparator.counts([5], 8)


def test_number_from_levels_lsb_first():
    assert comparator.number([1.2, 0.0, 1.1, 0.1], 0.6) == 5
    assert comparator.number([0.0, 1.2], 0.6) == 2


def square_phases(frequency, stop, points_per_cycle=80, supply=1.2):
    """Eight phase waveforms a phase step apart, ph_i rising at (i / 8 + m) / frequency."""
    time = np.linspace(0, stop, int(stop * frequency * points_per_cycle) + 1)
    phases = []
    for index in range(8):
        fraction = (time * frequency - index / 8) % 1
        phases.append(np.where(fraction < 0.5, supply, 0.0))
    return time, phases


def test_phase_edges_count_eight_steps_a_cycle():
    time, phases = square_phases(400e6, 20e-9)
    edges = comparator.phase_edges(time, phases, 0.6)
    assert [edge.size for edge in edges] == [8] * 8
    steps = comparator.step_edges(edges)
    assert np.allclose(np.diff(steps), 2.5e-9 / 8, atol=2e-12)


def test_phase_edges_refuse_seven_phases_and_a_flat_phase():
    time, phases = square_phases(400e6, 20e-9)
    with pytest.raises(MeasurementError):
        comparator.phase_edges(time, phases[:7], 0.6)
    phases[3] = np.zeros_like(time)
    with pytest.raises(MeasurementError):
        comparator.phase_edges(time, phases, 0.6)


def test_window_counts_see_a_fast_and_a_slow_ring():
    divide = 8
    for steps, expected in ((3, 3), (-2, -2)):
        frequency = 50e6 * (divide + steps / 8)
        time, phases = square_phases(frequency, 130e-9)
        edges = comparator.step_edges(comparator.phase_edges(time, phases, 0.6))
        instants = 10.07e-9 + np.arange(6) * 20e-9
        counts = comparator.window_counts(comparator.counted_words(edges, instants), divide)
        assert counts == [expected] * 5


def test_window_alignment_counts_each_edge_once():
    edges = np.arange(1, 200) * 1.0
    instants = np.array([10.5, 74.5, 138.5])
    assert comparator.counted_words(edges, instants).tolist() == [10, 74, 138]
    assert comparator.window_counts([10, 74, 138], 8) == [0, 0]
    assert comparator.window_counts([10, 75, 138], 8) == [1, -1]


def test_counted_words_refuse_short_or_unordered_instants():
    edges = np.arange(1, 100) * 1.0
    with pytest.raises(MeasurementError):
        comparator.counted_words(edges, [5.5])
    with pytest.raises(MeasurementError):
        comparator.counted_words(edges, [50.5, 20.5])
    with pytest.raises(MeasurementError):
        comparator.counted_words(edges, [0.5, 20.5])


def test_worst_difference_in_both_orders():
    assert comparator.worst_difference([0, 1, 0, -2], [0, 0, 0, 0]) == 2
    assert comparator.worst_difference([-2, 0, 1, 0], [0, 0, 0, 0]) == 2
    assert comparator.worst_difference([3, 0], [0, 1]) == 3
    assert comparator.worst_difference([0, 3], [1, 0]) == 3


def test_worst_difference_refuses_unequal_or_empty_lists():
    with pytest.raises(MeasurementError):
        comparator.worst_difference([0, 1], [0])
    with pytest.raises(MeasurementError):
        comparator.worst_difference([], [])


def test_crossing_needs_a_window_with_one_step_more():
    edges = np.arange(0, 1000) * 2.5
    locked = 1.0 + np.arange(6) * 20.0
    assert not comparator.crosses(edges, locked, 8)
    drifting = 1.0 + np.arange(6) * 19.4
    assert comparator.crosses(edges, drifting, 8)


def test_settled_bits_refuse_a_middle_level():
    assert comparator.settled_bits([0.05, 1.15], 1.2) == [0, 1]
    with pytest.raises(MeasurementError):
        comparator.settled_bits([0.05, 0.6], 1.2)


def test_sampled_words_read_phase_and_counts():
    time = np.array([0.0, 1.0, 2.0])
    levels = list(comparator.pattern(5)) + [1, 0, 1, 0, 0, 0] + [0, 1, 0, 0, 0, 1]
    columns = [np.full(3, 1.2 * level) for level in levels]
    words = comparator.sampled_words(time, columns, [0.5, 1.5], 1.2)
    assert words == [(comparator.pattern(5), 5, 34)] * 2
    with pytest.raises(MeasurementError):
        comparator.sampled_words(time, columns[:19], [0.5], 1.2)
    with pytest.raises(MeasurementError):
        comparator.sampled_words(time, columns, [3.0], 1.2)


def test_hex_word_places_s_k_and_j():
    assert comparator.hex_word((1, 0, 0, 0, 0, 0, 0, 0), 0, 0) == "01000"
    assert comparator.hex_word((0,) * 8, 1, 0) == "00040"
    assert comparator.hex_word((0,) * 8, 0, 63) == "0003f"


def replay_words(ratio, windows, start=0.3):
    """(s, k, j) a perfect sampler gives for a ring at ratio times 8 phase steps a window."""
    words = []
    for window in range(windows):
        theta = start + window * 8 * ratio
        whole, fraction = divmod(theta, 8)
        c = int(whole) % 64
        words.append((comparator.pattern(int(fraction)), (c - 1) % 64, (c - 1) % 64 if fraction < 4.5 else c))
    return words


def test_fcomp_replay_counts_fast_and_slow(tmp_path):
    assert comparator.fcomp_counts(replay_words(8 + 3 / 8, 6), 8, tmp_path / "fast") == [3] * 5
    assert comparator.fcomp_counts(replay_words(12 - 2 / 8, 6), 12, tmp_path / "slow") == [-2] * 5
    assert comparator.fcomp_counts(replay_words(12, 4), 12, tmp_path / "locked") == [0] * 3


def test_fcomp_replay_matches_the_python_decode(tmp_path):
    words = replay_words(10 + 0.45 / 8, 21)
    expected = comparator.counts([comparator.word(*word) for word in words], 10)
    assert comparator.fcomp_counts(words, 10, tmp_path) == expected


def test_fcomp_replay_refuses_one_word(tmp_path):
    with pytest.raises(MeasurementError):
        comparator.fcomp_counts(replay_words(8, 1), 8, tmp_path)


def test_fcomp_replay_fails_on_a_broken_source(tmp_path):
    broken = tmp_path / "fcomp.sv"
    broken.write_text("module fcomp (input logic clk;\n")
    with pytest.raises(MeasurementError):
        comparator.fcomp_counts(replay_words(8, 4), 8, tmp_path / "run", broken)
