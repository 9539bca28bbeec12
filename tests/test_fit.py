import numpy as np
import pytest

from ruban import fit
from ruban.fit import Band, MeasurementError, Step

VMID = 0.6
BAND = Band(f_n0=430e6, f_n16=545e6, f_n31=615e6, kv=0.32, kq=-0.1)


def square(frequency, stop, points_a_cycle=200, start=0.0):
    time = np.arange(start, stop, 1 / (frequency * points_a_cycle))
    return time, np.sin(2 * np.pi * frequency * (time - start) + 0.3)


# temperature in the header

def test_header_takes_the_other_temperature(monkeypatch, tmp_path):
    path = tmp_path / "header.spice"
    path.write_text("* slow\n.lib models mos_ss\n.temp 125\n.param vdd=1.14\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(path))
    text = fit.header(None, -40)
    assert ".temp -40\n" in text and ".temp 125" not in text and ".param vdd=1.14" in text
    assert fit.header(None) == path.read_text()


def test_header_without_one_temperature_fails(monkeypatch, tmp_path):
    path = tmp_path / "header.spice"
    monkeypatch.setenv("SIGNOFF_HEADER", str(path))
    for text in ["* none\n.param vdd=1.2\n", ".temp 27\n.temp 125\n"]:
        path.write_text(text)
        with pytest.raises(fit.sim.SimulationError):
            fit.header(None, -40)
    monkeypatch.delenv("SIGNOFF_HEADER")
    with pytest.raises(fit.sim.SimulationError):
        fit.header(None, -40)


# ring schedule and measurement

def test_steps_are_set_in_cycles_of_the_expected_frequency():
    steps = fit.ring_steps([(7, 31, 0.6), (7, 0, 0.6), (2, 0, 0.6)], [900e6, 660e6, 330e6])
    period = 1 / 660e6
    assert steps[0].measure == pytest.approx(max(fit.LEAD_CYCLES / 900e6, fit.SETTLE_TIME))
    assert steps[1].start == pytest.approx(steps[0].stop)
    assert steps[1].measure - steps[1].start == pytest.approx(max(fit.SETTLE_CYCLES * period, fit.SETTLE_TIME))
    assert steps[1].stop - steps[1].measure == pytest.approx(fit.WINDOW_CYCLES * period)
    assert steps[2].stop - steps[2].measure == pytest.approx(2 * (steps[1].stop - steps[1].measure))
    with pytest.raises(MeasurementError):
        fit.ring_steps([(8, 0, 0.6)], [500e6])
    with pytest.raises(MeasurementError):
        fit.ring_steps([(7, 0, 0.6)], [0.0])


def test_expected_frequency_is_geometric_between_the_probe_codes():
    probe = {0: 250e6, 255: 1000e6}
    assert fit.expected_frequency(probe, 0, 0) == pytest.approx(250e6)
    assert fit.expected_frequency(probe, 7, 31) == pytest.approx(1000e6)
    assert fit.expected_frequency(probe, 3, 31.5) == pytest.approx(500e6)


def test_plan_zigzags_and_puts_vctrl_points_in_full_bands():
    plan = fit.ring_plan([6, 7], full=(7,))
    assert plan == [(7, 31, "mid"), (7, 16, "high"), (7, 16, "mid"), (7, 16, "low"), (7, 0, "mid"),
                    (6, 0, "mid"), (6, 31, "mid")]


def test_step_sources_carry_the_complement_of_each_bit():
    steps = fit.ring_steps([(7, 1, 0.35), (3, 16, 0.85)], [900e6, 500e6])
    text = fit.steps_netlist(steps, 1.2, 16e-12)
    lines = {line.split()[0]: line for line in text.splitlines()}
    # band m sets bits m to 6, so band 7 clears every b bit and band 3 sets b3 to b6
    assert lines["vb0"].startswith("vb0 b0_bar 0 pwl(0 1.2 ")
    assert lines["vb0"].rstrip(")").endswith(" 1.2")
    assert lines["vb3"].startswith("vb3 b3_bar 0 pwl(0 1.2 ")
    assert lines["vb3"].rstrip(")").endswith(" 0")
    assert lines["vn0"].startswith("vn0 n0_bar 0 pwl(0 0 ") and lines["vn0"].rstrip(")").endswith(" 1.2")
    assert lines["vn4"].startswith("vn4 n4_bar 0 pwl(0 1.2 ") and lines["vn4"].rstrip(")").endswith(" 0")
    assert "pwl(0 0.35 " in lines["vcontrol"] and lines["vcontrol"].rstrip(")").endswith(" 0.85")
    assert ".param stop=" in text


def test_ring_points_read_each_window():
    steps = [Step(7, 0, 0.6, 0, 2e-9, 12e-9), Step(7, 31, 0.7, 12e-9, 14e-9, 24e-9)]
    first_time, first = square(700e6, 12e-9)
    second_time, second = square(910e6, 24e-9, start=12e-9)
    time = np.concatenate([first_time, second_time])
    wave = np.concatenate([first, second])
    control = np.where(time < 12e-9, 0.6, 0.7)
    found = fit.ring_points(time, wave, control, steps)
    assert found[0][0] == pytest.approx(700e6, rel=1e-4)
    assert found[1][0] == pytest.approx(910e6, rel=1e-4)
    assert found[1][1] == pytest.approx(0.7)


def test_ring_points_need_two_periods():
    time, wave = square(100e6, 20e-9)
    with pytest.raises(MeasurementError):
        fit.ring_points(time, wave, np.full(time.size, 0.6), [Step(0, 0, 0.6, 0, 2e-9, 8e-9)])


def test_resolution_fails_on_coarse_steps():
    time, wave = square(1e9, 20e-9, points_a_cycle=30)
    steps = [Step(7, 0, 0.6, 0, 2e-9, 20e-9)]
    found = fit.ring_points(time, wave, np.full(time.size, 0.6), steps)
    with pytest.raises(MeasurementError):
        fit.resolution(time, steps, found)
    fine_time, fine_wave = square(1e9, 20e-9, points_a_cycle=80)
    fit.resolution(fine_time, steps, fit.ring_points(fine_time, fine_wave, np.full(fine_time.size, 0.6), steps))


def test_buffer_delay_pairs_each_ring_edge_with_the_next_buffer_edge():
    time, wave = square(800e6, 10e-9, points_a_cycle=400)
    clock = 0.6 + 0.6 * np.sign(np.sin(2 * np.pi * 800e6 * (time - 90e-12) + 0.3))
    assert fit.buffer_delay(time, wave, clock, 1.2) == pytest.approx(90e-12, abs=5e-12)
    with pytest.raises(MeasurementError):
        fit.buffer_delay(time[:10], wave[:10], clock[:10], 1.2)


# band fits

def band_points(band, vmid=VMID, control=(0.35, 0.85), wander=0.0):
    points = {}
    for fine, label, volts in [(16, "low", control[0]), (16, "mid", vmid), (16, "high", control[1]),
                               (0, "mid", vmid + wander), (31, "mid", vmid - wander)]:
        points[fine, label] = (band.frequency(fine, volts, vmid), volts)
    return points


def test_fit_band_recovers_a_known_band():
    fitted = fit.fit_band(band_points(BAND, wander=0.01), VMID)
    for name in ["f_n0", "f_n16", "f_n31", "kv", "kq"]:
        assert getattr(fitted, name) == pytest.approx(getattr(BAND, name), rel=1e-6)
    assert fitted.frequency(16, 0.85, VMID) == pytest.approx(BAND.frequency(16, 0.85, VMID))


def test_fit_band_fails_on_a_falling_gain_or_a_swapped_fine_code_or_a_missing_point():
    points = band_points(BAND)
    falling = dict(points)
    falling[16, "low"], falling[16, "high"] = (points[16, "high"][0], 0.35), (points[16, "low"][0], 0.85)
    with pytest.raises(MeasurementError):
        fit.fit_band(falling, VMID)
    swapped = dict(points)
    swapped[0, "mid"], swapped[31, "mid"] = points[31, "mid"], points[0, "mid"]
    with pytest.raises(MeasurementError):
        fit.fit_band(swapped, VMID)
    del points[16, "low"]
    with pytest.raises(MeasurementError):
        fit.fit_band(points, VMID)


def test_fill_bands_takes_the_gain_between_full_bands():
    upper = Band(660e6, 820e6, 910e6, 0.30, -0.12)
    lower = Band(256e6, 320e6, 367e6, 0.40, -0.02)
    middle = Band(433e6, 0, 616e6, 0, 0)
    points = {0: band_points(lower), 4: {(0, "mid"): (middle.f_n0, VMID), (31, "mid"): (middle.f_n31, VMID)},
              8 - 1: band_points(upper)}
    bands = fit.fill_bands({0: points[0], 4: points[4], 7: points[7]}, VMID)
    assert bands[4].kv == pytest.approx(0.40 + (0.30 - 0.40) * 4 / 7)
    assert bands[4].f_n0 == pytest.approx(433e6) and bands[4].f_n31 == pytest.approx(616e6)
    share_low = (320 - 256) / (367 - 256)
    share_high = (820 - 660) / (910 - 660)
    share = share_low + (share_high - share_low) * 4 / 7
    assert bands[4].f_n16 == pytest.approx(433e6 + share * (616e6 - 433e6))
    with pytest.raises(MeasurementError):
        fit.fill_bands({4: points[4]}, VMID)


def test_shift_to_points_scales_each_band_by_its_code_or_the_nearest():
    hot = {4 * 32 + 16: (BAND.frequency(16, 0.61, VMID) * 1.03, 0.61), 6 * 32 + 3: (BAND.frequency(3, VMID, VMID) * 0.98, VMID)}
    shifted = fit.shift_to_points({3: BAND, 4: BAND, 6: BAND, 7: BAND}, hot, VMID)
    assert shifted[4].f_n16 == pytest.approx(BAND.f_n16 * 1.03)
    assert shifted[3].f_n0 == pytest.approx(BAND.f_n0 * 1.03)
    assert shifted[6].f_n31 == pytest.approx(BAND.f_n31 * 0.98)
    assert shifted[7].f_n31 == pytest.approx(BAND.f_n31 * 0.98)
    assert shifted[4].kv == BAND.kv
    with pytest.raises(MeasurementError):
        fit.shift_to_points({4: BAND}, {}, VMID)
    with pytest.raises(MeasurementError):
        fit.shift_to_points({4: BAND}, {4 * 32: (-1.0, VMID)}, VMID)


def test_holding_voltage_runs_the_code_at_the_target():
    for target in [520e6, 545e6, 580e6]:
        volts = fit.holding_voltage(BAND, 16, target, VMID)
        assert BAND.frequency(16, volts, VMID) == pytest.approx(target)
    assert fit.holding_voltage(BAND, 16, 580e6, VMID) > VMID > fit.holding_voltage(BAND, 16, 520e6, VMID)
    linear = Band(430e6, 545e6, 615e6, 0.3, 0.0)
    assert fit.holding_voltage(linear, 16, 545e6 * 1.03, VMID) == pytest.approx(VMID + 0.1)
    # beyond the top of the curve the linear gain places it
    assert fit.holding_voltage(Band(430e6, 545e6, 615e6, 0.3, -1.0), 16, 545e6 * 1.5, VMID) == pytest.approx(
        VMID + 0.5 / 0.3)


# pump

def pump_sweep(low=0.25, high=1.05, centre=18e-6):
    vctrl = np.linspace(0, 1.2, 241)
    current = centre * np.clip(1 - np.maximum(low + 0.1 - vctrl, 0) * 2 - np.maximum(vctrl - high + 0.1, 0) * 2, 0, 1)
    return vctrl, current


def test_working_range_ends_where_the_current_leaves_ten_percent():
    vctrl, current = pump_sweep()
    low, high = fit.working_range(vctrl, current, VMID)
    assert low == pytest.approx(0.30, abs=1e-6)
    assert high == pytest.approx(1.00, abs=1e-6)


def test_working_range_stops_at_the_rail_where_the_current_stays():
    vctrl = np.linspace(0, 1.2, 241)
    assert fit.working_range(vctrl, np.full(vctrl.size, 18e-6), VMID) == (0.0, 1.2)


def test_pump_range_is_the_narrower_of_up_and_down_in_either_order():
    vctrl, wide = pump_sweep(0.25, 1.05)
    _, narrow = pump_sweep(0.40, 0.90)
    for up, down in [(wide, narrow), (narrow, wide)]:
        pump = fit.fit_pump(vctrl, up, down, VMID)
        assert pump.low == pytest.approx(0.45, abs=1e-6)
        assert pump.high == pytest.approx(0.85, abs=1e-6)
    pump = fit.fit_pump(vctrl, wide, 1.1 * wide, VMID)
    assert pump.icp == pytest.approx(1.05 * 18e-6)


@pytest.mark.parametrize("case", ["negative", "short", "falling", "outside"])
def test_garbled_pump_sweep_fails(case):
    vctrl, current = pump_sweep()
    if case == "negative":
        current = -current
    elif case == "short":
        vctrl, current = vctrl[:2], current[:2]
    elif case == "falling":
        vctrl = vctrl[::-1]
    elif case == "outside":
        vctrl = vctrl + 1.0
    with pytest.raises(MeasurementError):
        fit.working_range(vctrl, current, VMID)


def test_read_sweep_of_a_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        fit.read_sweep(tmp_path / "pump_up.txt")


# detector

def detector_waves(reset=250e-12, delay=450e-12, lag=1e-9, period=10e-9, skew=30e-12):
    time = np.arange(0, 2e-9 + 8 * period, 2e-12)
    ref = np.zeros(time.size)
    up = np.zeros(time.size)
    dn = np.zeros(time.size)
    for cycle in range(8):
        edge = 2e-9 + cycle * period
        ref[(time >= edge) & (time < edge + period / 2)] = 1.2
        late = lag if cycle >= 4 else skew
        up_start = edge + delay
        dn_start = edge + late + delay
        end = max(up_start, dn_start) + reset
        up[(time >= up_start) & (time < end)] = 1.2
        dn[(time >= dn_start) & (time < end)] = 1.2
    return time, ref, up, 1.2 - up, dn, 1.2 - dn


def test_detector_reset_pulse_and_delay():
    time, *waves = detector_waves()
    figures = fit.detector_figures(time, *waves, vdd=1.2, period=10e-9, lag=1e-9)
    assert figures["reset_pulse"] == pytest.approx(250e-12, abs=5e-12)
    assert figures["delay"] == pytest.approx(450e-12, abs=5e-12)


def test_detector_with_swapped_up_and_down_fails():
    time, ref, up, upb, dn, dnb = detector_waves()
    with pytest.raises(MeasurementError):
        fit.detector_figures(time, ref, dn, dnb, up, upb, vdd=1.2, period=10e-9, lag=1e-9)
    with pytest.raises(MeasurementError):
        fit.detector_figures(time, ref, up, upb, dn, dnb, vdd=1.2, period=10e-9, lag=2e-9)


def test_detector_without_pulses_fails():
    time, ref, up, upb, dn, dnb = detector_waves()
    with pytest.raises(MeasurementError):
        fit.detector_figures(time, ref, np.zeros(time.size), upb, dn, dnb, vdd=1.2, period=10e-9, lag=1e-9)


# divider and sampler

def test_counter_delays():
    time = np.arange(0, 20e-9, 1e-12)
    clock = np.where((time % 1.6e-9) < 0.8e-9, 1.2, 0.0)
    fb = np.where(((time - 0.39e-9) % 12.8e-9) < 6.4e-9, 1.2, 0.0) * (time > 0.39e-9)
    c0 = np.where(((time - 0.135e-9) % 3.2e-9) < 1.6e-9, 1.2, 0.0) * (time > 0.135e-9)
    ref = np.where(time > 10e-9, 1.2, 0.0)
    sampled = np.where(time > 10.36e-9, 1.2, 0.0)
    figures = fit.counter_figures(time, [clock, fb, c0, ref, sampled, np.zeros(time.size)], 1.2)
    assert figures["divider"] == pytest.approx(0.39e-9, abs=2e-12)
    assert figures["count"] == pytest.approx(0.135e-9, abs=2e-12)
    assert figures["sampler"] == pytest.approx(0.36e-9, abs=2e-12)
    with pytest.raises(MeasurementError):
        fit.counter_figures(time, [clock, np.zeros(time.size), c0, ref, sampled], 1.2)


# filter

def test_filter_figures_need_every_value():
    log = "r_ohm = 2.9e4\nc1_f = 2.5e-11\nc2_f = 4.9e-13\nload_f = 4.5e-14\n"
    assert fit.filter_figures(log) == {"r_ohm": 2.9e4, "c1_f": 2.5e-11, "c2_f": 4.9e-13, "load_f": 4.5e-14}
    with pytest.raises(MeasurementError):
        fit.filter_figures(log.replace("c1_f = 2.5e-11\n", ""))
    with pytest.raises(MeasurementError):
        fit.filter_figures(log.replace("r_ohm = 2.9e4", "r_ohm = -2.9e4"))
