import pytest

from ruban import ring
from ruban.measure import MeasurementError


def table(step=1.137, fine=1.23, kvco=0.3):
    points = {}
    for band in range(8):
        low = 290.0 * step ** band
        points[band, 0, 600] = low
        points[band, 31, 600] = low * fine
    centre = points[4, 16, 600] = 290.0 * step ** 4 * (1 + (fine - 1) / 2)
    points[4, 16, 350] = centre * (1 - 0.25 * kvco)
    points[4, 16, 850] = centre * (1 + 0.25 * kvco)
    return points


def test_tuning_reads_point_names():
    parsed = ring.tuning({"f_m3_n31_v600": 512.0, "fmax_mhz": 1.0, "f_m0_n0_v350": 200.0})
    assert parsed == {(3, 31, 600): 512.0, (0, 0, 350): 200.0}


def test_summary_of_equal_ratio_bands():
    figures = ring.summary(table())
    assert figures["fmin_mhz"] == pytest.approx(290.0)
    assert figures["fmax_mhz"] == pytest.approx(290.0 * 1.137 ** 7 * 1.23)
    assert figures["overlap_pct"] == pytest.approx(100 * (1.23 - 1.137) / 0.137)
    assert figures["kvco_per_f"] == pytest.approx(0.3)


def test_summary_finds_the_worst_pair_in_either_place():
    low = table()
    low[2, 31, 600] = low[3, 0, 600] * 1.01
    figures = ring.summary(low)
    assert figures["overlap_worst_pair"] == 2
    high = table()
    high[6, 31, 600] = high[7, 0, 600] * 1.01
    assert ring.summary(high)["overlap_worst_pair"] == 6


def test_summary_tells_a_doubled_gain():
    assert ring.summary(table(kvco=0.6))["kvco_per_f"] == pytest.approx(0.6)


def test_summary_refuses_a_missing_band_or_a_falling_gain():
    missing = table()
    del missing[5, 31, 600]
    with pytest.raises(MeasurementError):
        ring.summary(missing)
    falling = table()
    falling[4, 16, 350], falling[4, 16, 850] = falling[4, 16, 850], falling[4, 16, 350]
    with pytest.raises(MeasurementError):
        ring.summary(falling)


def test_crossing_slope_is_interpolated_at_600_mhz():
    table = {(4, 0, 600): 500.0, (4, 31, 600): 700.0, (4, 16, 350): 550.0}
    crossing = {(4, 0, 600): 1.0, (4, 31, 600): 2.0, (4, 16, 350): 9.0}
    slope, where = ring.slope_at(table, crossing)
    assert slope == pytest.approx(1.5)
    assert where == 600.0
    crossing = {(4, 0, 600): 2.0, (4, 31, 600): 1.0}
    assert ring.slope_at(table, crossing)[0] == pytest.approx(1.5)


def test_crossing_slope_outside_the_range_names_its_frequency():
    table = {(7, 31, 600): 580.0, (7, 0, 600): 450.0}
    slope, where = ring.slope_at(table, {(7, 31, 600): 1.8, (7, 0, 600): 1.1})
    assert (slope, where) == (1.8, 580.0)


def test_crossing_slope_refuses_missing_or_negative_values():
    with pytest.raises(MeasurementError):
        ring.slope_at({(4, 0, 600): 500.0}, {})
    with pytest.raises(MeasurementError):
        ring.slope_at({(4, 0, 600): 500.0}, {(4, 0, 600): -1.0})


def test_slopes_read_point_names():
    parsed = ring.slopes({"slope_f_m4_n16_v600": 1.2, "f_m4_n16_v600": 600.0})
    assert parsed == {(4, 16, 600): 1.2}


def test_dac_step_of_an_even_dac_and_of_a_short_or_long_step():
    points = table()
    low, high = points[4, 0, 600], points[4, 31, 600]
    step = (high - low) / 31
    points[4, 15, 600] = low + 15 * step
    points[4, 16, 600] = low + 16 * step
    assert ring.dac_step(points, 4, 16) == pytest.approx(0.0, abs=1e-9)
    points[4, 16, 600] = low + 15.5 * step
    assert ring.dac_step(points, 4, 16) == pytest.approx(-0.5)
    points[4, 16, 600] = low + 17 * step
    assert ring.dac_step(points, 4, 16) == pytest.approx(1.0)
    del points[4, 15, 600]
    with pytest.raises(MeasurementError):
        ring.dac_step(points, 4, 16)


def test_supply_sensitivity_of_a_known_step_and_its_sign():
    figures = {"f_m4_n16_v600": 600.0, "f_m4_n16_v600_up": 603.0, "f_m4_n16_v600_down": 597.0}
    assert ring.supply_sensitivity(figures, 4, 16) == pytest.approx(0.2)
    figures["f_m4_n16_v600_up"], figures["f_m4_n16_v600_down"] = 597.0, 603.0
    assert ring.supply_sensitivity(figures, 4, 16) == pytest.approx(-0.2)
    del figures["f_m4_n16_v600_up"]
    with pytest.raises(MeasurementError):
        ring.supply_sensitivity(figures, 4, 16)


def test_drift_takes_the_larger_move_in_either_order():
    worst, end_to_end, spread = ring.drift_pct({-40: 594.0, 27: 600.0, 125: 603.0})
    assert worst == pytest.approx(-1.0)
    assert end_to_end == pytest.approx(100 * (603 / 594 - 1))
    assert spread == pytest.approx(100 * (603 / 594 - 1))
    worst, end_to_end, _ = ring.drift_pct({-40: 603.0, 27: 600.0, 125: 594.0})
    assert worst == pytest.approx(-1.0)
    assert end_to_end == pytest.approx(100 * (594 / 603 - 1))
    worst, _, spread = ring.drift_pct({-40: 612.0, 27: 600.0, 125: 612.0})
    assert worst == pytest.approx(2.0)
    assert spread == pytest.approx(2.0)


def test_drift_refuses_a_missing_temperature():
    with pytest.raises(MeasurementError):
        ring.drift_pct({-40: 594.0, 27: 600.0})
    with pytest.raises(MeasurementError):
        ring.drift_pct({-40: 0.0, 27: 600.0, 125: 600.0})


def test_nearest_code_puts_the_target_inside_a_band():
    points = table()
    code = ring.nearest_code(points, 290.0 * 1.137 ** 3 * 1.115)
    assert code // 32 == 3
    assert abs(code % 32 - 15.5) < 1
    with pytest.raises(MeasurementError):
        ring.nearest_code(points, 10000.0)


def start_files(folder, stuck=(), decaying=(), columns=None):
    """Each start case's wrdata file: its node, complement and vring, 600 MHz from rail to rail."""
    import numpy as np
    time = np.linspace(0, 80e-9, 16001)
    period = 1 / 600e6
    paths = {}
    for case in ring.START_CASES:
        supply = np.full_like(time, 0.7)
        wave = 0.5 + 0.5 * np.tanh(8 * np.sin(2 * np.pi * time / period))
        if case in decaying:
            wave = 0.5 + (wave - 0.5) * np.exp(-time / 8e-9)
        node, complement = 0.7 * wave, 0.7 * (1 - wave)
        if case in stuck:
            node, complement = supply.copy(), np.zeros_like(time)
        rows = []
        for column in (node, complement, supply):
            rows.extend([time, column])
        data = np.column_stack(rows if columns is None else rows[:columns])
        paths[case] = folder / f"{case}.txt"
        np.savetxt(paths[case], data)
    return paths


def test_start_failures_none_on_four_running_rings(tmp_path):
    assert ring.start_failures(start_files(tmp_path)) == []


def test_start_failures_name_a_latched_and_a_dying_ring(tmp_path):
    paths = start_files(tmp_path, stuck=("band7_odd",), decaying=("band0_even",))
    assert ring.start_failures(paths) == ["band0_even", "band7_odd"]
    other = tmp_path / "other"
    other.mkdir()
    paths = start_files(other, stuck=("band0_even",), decaying=("band7_odd",))
    assert ring.start_failures(paths) == ["band0_even", "band7_odd"]


def test_start_failures_fail_on_a_short_or_missing_file(tmp_path):
    with pytest.raises(MeasurementError):
        ring.start_failures(start_files(tmp_path, columns=4))
    paths = start_files(tmp_path)
    paths["band7_even"] = tmp_path / "missing.txt"
    with pytest.raises(MeasurementError):
        ring.start_failures(paths)
    del paths["band7_even"]
    with pytest.raises(MeasurementError):
        ring.start_failures(paths)
