import numpy as np
import pytest

from ruban import comparator, comparator_bench
from ruban.measure import MeasurementError

SUPPLY = 1.2


def write_wrdata(path, time, columns):
    data = np.column_stack([array for column in columns for array in (time, column)])
    np.savetxt(path, data)


def sine(time, frequency, delay=0.0):
    """Half-supply sine rising through mid-supply at delay + m / frequency."""
    return 0.5 * SUPPLY * (1 + np.sin(2 * np.pi * (time - delay) * frequency))


def ideal_run(folder, offset_steps, divide=8, windows=20, strobe_delay=150e-12, word_offset=None, delay=0.0):
    """Waveforms of a perfect comparator with the ring offset_steps a window off 8N.

    word_offset, where given, makes the words those of a ring at another offset;
    delay moves the reference later against the ring.
    """
    reference = 50e6
    ring = reference * (divide + offset_steps / 8)
    sampled_ring = reference * (divide + (offset_steps if word_offset is None else word_offset) / 8)
    stop = (windows + 2) / reference + delay
    time = np.linspace(0, stop, int(stop * ring * 64) + 1)
    first = 10e-9 + delay
    ref = sine(time, reference, first)
    strobe = sine(time, reference, first + strobe_delay)
    phases = [sine(time, ring, index / (8 * ring)) for index in range(8)]
    write_wrdata(folder / "phases.txt", time, [ref, strobe, *phases])

    # each word appears 1 ns after its strobe and holds to the next
    levels = np.zeros((20, time.size))
    for edge in range(windows + 2):
        instant = first + strobe_delay + edge / reference
        theta = instant * sampled_ring * 8
        whole, fraction = divmod(theta, 8)
        c = int(whole) % 64
        k = (c - 1) % 64
        j = (c - 1) % 64 if fraction < 4.5 else c
        bits = list(comparator.pattern(int(fraction))) + [(k >> i) & 1 for i in range(6)]
        bits += [(j >> i) & 1 for i in range(6)]
        after = time > instant + 1e-9
        levels[:, after] = np.array(bits)[:, None] * SUPPLY
    write_wrdata(folder / "words.txt", time, list(levels))
    return first


def test_ideal_comparator_reads_zero_error_and_the_offset(tmp_path):
    first = ideal_run(tmp_path, 0.45)
    figures = comparator_bench.figures_from(tmp_path, SUPPLY, 8, first + 0.5e-9)
    assert figures["count_error_lsb"] == 0
    assert figures["windows"] >= 19
    assert figures["offset_steps_per_window"] == pytest.approx(0.45, abs=0.06)
    assert (figures["q_min_lsb"], figures["q_max_lsb"]) == (0, 1)


def test_slow_ring_reads_a_negative_offset(tmp_path):
    first = ideal_run(tmp_path, -0.45)
    figures = comparator_bench.figures_from(tmp_path, SUPPLY, 8, first + 0.5e-9)
    assert figures["count_error_lsb"] == 0
    assert (figures["q_min_lsb"], figures["q_max_lsb"]) == (-1, 0)


def test_words_of_twice_the_offset_show_as_count_error(tmp_path):
    first = ideal_run(tmp_path, 0.45, word_offset=0.9)
    figures = comparator_bench.figures_from(tmp_path, SUPPLY, 8, first + 0.5e-9)
    assert figures["count_error_lsb"] >= 1
    assert figures["q_max_lsb"] == 1


def test_ring_that_never_crosses_a_capture_edge_fails(tmp_path):
    first = ideal_run(tmp_path, 0.02)
    with pytest.raises(MeasurementError):
        comparator_bench.figures_from(tmp_path, SUPPLY, 8, first + 0.5e-9)


def test_missing_or_short_files_fail(tmp_path):
    with pytest.raises(MeasurementError):
        comparator_bench.figures_from(tmp_path, SUPPLY, 8, 0)
    first = ideal_run(tmp_path, 0.45)
    data = np.loadtxt(tmp_path / "words.txt")
    np.savetxt(tmp_path / "words.txt", data[:, :-2])
    with pytest.raises(MeasurementError):
        comparator_bench.figures_from(tmp_path, SUPPLY, 8, first + 0.5e-9)


def test_start_code_follows_the_ring_map():
    assert comparator_bench.start_code(402.8) == 110
    assert comparator_bench.start_code(450.0) == 137
    assert comparator_bench.start_code(602.8) == 200
    assert comparator_bench.start_code(100.0) == 0
    assert comparator_bench.start_code(2000.0) == 255


def test_map_scale_moves_the_start_code_by_process():
    target = 50 * (8 + 0.875 / 8)
    codes = {process: comparator_bench.start_code(target / comparator_bench.map_scale({"process": process}))
             for process in ("tt", "ss", "ff")}
    # a slower ring needs a higher code, a faster one a lower code
    assert codes == {"tt": 110, "ss": 148, "ff": 71}


def test_map_scale_of_an_unknown_process_fails(monkeypatch):
    with pytest.raises(MeasurementError):
        comparator_bench.map_scale({"process": "nokit"})
    monkeypatch.delenv("SIGNOFF_PROCESS", raising=False)
    with pytest.raises(KeyError):
        comparator_bench.map_scale(None)


def test_each_part_starts_its_share_of_the_travel_later():
    assert comparator_bench.reference_delay(0, 8, 3) == 0
    # four of the twelve windows at 0.875 step a window for each part before
    target = 50e6 * (8 + 0.875 / 8)
    assert comparator_bench.reference_delay(1, 8, 3) * 8 * target == pytest.approx(3.5)
    assert comparator_bench.reference_delay(2, 8, 3) * 8 * target == pytest.approx(7.0)
    # the parts together sweep more than the eight steps of a cycle
    assert comparator_bench.WINDOWS * comparator_bench.OFFSET_STEPS > 8


STATE = """* Intermediate Transient Solution
.ic v(vdd) = 1.2
.ic v(ref_drive) = 1.2
.ic v(ref_pin) = 1.19
.ic v(ref_mid) = 0
.ic v(ref) = 1.2
.ic v(xref_source.dt) = 0
.ic v(vctrl) = 0.56
.ic v(xsmp.sense) = 1.2
.ic v(refresh) = 0.3
"""


def test_a_part_starts_from_every_node_but_the_references():
    kept = comparator_bench.part_start(STATE).splitlines()
    assert kept == [".ic v(vdd) = 1.2", ".ic v(vctrl) = 0.56", ".ic v(xsmp.sense) = 1.2", ".ic v(refresh) = 0.3"]


def test_a_state_without_vctrl_or_reference_fails():
    with pytest.raises(MeasurementError):
        comparator_bench.part_start(STATE.replace(".ic v(vctrl) = 0.56\n", ""))
    no_reference = "\n".join(line for line in STATE.splitlines() if "ref_" not in line and "v(ref)" not in line)
    with pytest.raises(MeasurementError):
        comparator_bench.part_start(no_reference)
    with pytest.raises(MeasurementError):
        comparator_bench.part_start("")
    with pytest.raises(MeasurementError):
        comparator_bench.part_start(STATE + ".ic v(p0) = high\n")


def halves(tmp_path, offset_steps, word_offsets=(None, None)):
    """Counts of two ideal runs of ten windows each, the second delayed by half the travel."""
    counts = []
    for index, word_offset in enumerate(word_offsets):
        folder = tmp_path / f"half{index}"
        folder.mkdir()
        first = ideal_run(folder, offset_steps, windows=10, word_offset=word_offset,
                          delay=comparator_bench.reference_delay(index, 8, 2))
        counts.append(comparator_bench.half_counts(folder, SUPPLY, 8, first + 0.5e-9))
    return counts


def test_two_halves_read_like_one_run(tmp_path):
    counts = halves(tmp_path, 0.45)
    figures = comparator_bench.combined(counts, 8)
    assert figures["count_error_lsb"] == 0
    assert figures["windows"] == len(counts[0][1]) + len(counts[1][1]) >= 18
    assert figures["offset_steps_per_window"] == pytest.approx(0.45, abs=0.06)
    assert set().union(*(crossed for _, _, crossed in counts)) == {0, 4}


def test_count_error_of_either_half_is_kept(tmp_path):
    counts = halves(tmp_path, 0.45, (None, 0.9))
    assert comparator_bench.combined(counts, 8)["count_error_lsb"] >= 1
    assert comparator_bench.combined(counts[::-1], 8)["count_error_lsb"] >= 1
    assert comparator.worst_difference(counts[0][0], counts[0][1]) == 0


def test_a_capture_phase_crossed_in_neither_half_fails():
    uncrossed = ([0, 1], [0, 1], {0})
    with pytest.raises(MeasurementError):
        comparator_bench.combined([uncrossed, uncrossed], 8)
    assert comparator_bench.combined([uncrossed, ([1], [1], {4})], 8)["windows"] == 3
    with pytest.raises(MeasurementError):
        comparator_bench.combined([([0, 1], [0], {0, 4})], 8)
