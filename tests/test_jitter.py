import math

import numpy as np
import pytest

from ruban import jitter
from ruban.measure import MeasurementError

F0 = 600e6
PERIOD = 1 / F0
CHARGE = 1e-15
KICKS = 20
SPACING = (1 + 3 / KICKS) * PERIOD
START = 3 * PERIOD


def gamma(phase):
    """A made-up sensitivity of node 0 in s/C: a sine with a mean."""
    return 2e3 * np.sin(2 * np.pi * phase) + 0.5e3


def ring_nodes(time, delay):
    """Eight ring nodes whose edges run late by delay(t), node k a k/8 cycle after node 0."""
    phase = 2 * np.pi * F0 * (time - delay)
    return [0.6 + 0.3 * np.sin(phase - 2 * np.pi * k / 8) for k in range(8)]


def kick_runs(sign=1.0, settling=0.5 * PERIOD):
    """Unkicked and kicked edges; each kick's delay reaches 40 % less at once and settles exponentially."""
    time = np.arange(0, START + KICKS * SPACING, PERIOD / 200)
    kick_times = START + SPACING * np.arange(KICKS)
    phases = (kick_times / PERIOD) % 1.0
    shifts = sign * gamma(phases) * CHARGE
    delay = np.zeros_like(time)
    for kick, shift in zip(kick_times, shifts):
        after = time >= kick
        delay[after] += shift * (1 - 0.4 * np.exp(-(time[after] - kick) / settling))
    base = jitter.differential_crossings(time, ring_nodes(time, np.zeros_like(time)))
    kicked = jitter.differential_crossings(time, ring_nodes(time, delay))
    return base, kicked, kick_times, time[-1], phases, shifts


def test_kicks_recover_a_sinusoidal_sensitivity():
    base, kicked, kick_times, stop, phases, shifts = kick_runs()
    measured, constant, residual = jitter.kick_shifts(base, kicked, kick_times, stop, PERIOD, 0.25 * PERIOD)
    assert np.allclose(measured / CHARGE, gamma(phases), rtol=0.01, atol=20)
    assert constant == pytest.approx(0.5 * PERIOD, rel=0.1)
    assert residual < 10e-15


def test_kicks_keep_the_sign_of_the_shift():
    base, kicked, kick_times, stop, phases, _ = kick_runs(sign=-1.0)
    measured, _, _ = jitter.kick_shifts(base, kicked, kick_times, stop, PERIOD, 0.25 * PERIOD)
    assert np.allclose(measured / CHARGE, -gamma(phases), rtol=0.01, atol=20)


def test_kicks_fail_on_edges_that_do_not_pair():
    base, kicked, kick_times, stop, _, _ = kick_runs()
    kicked[3] = kicked[3][1:]
    with pytest.raises(MeasurementError):
        jitter.kick_shifts(base, kicked, kick_times, stop, PERIOD, 0.25 * PERIOD)


def test_node_delays_and_weights_follow_the_ring_order():
    time = np.arange(0, 4 * PERIOD, PERIOD / 200)
    crossings = jitter.differential_crossings(time, ring_nodes(time, np.zeros_like(time)))
    period, origin = jitter.period_and_origin(crossings[0], 3.5 * PERIOD)
    assert period == pytest.approx(PERIOD, rel=1e-6)
    delays = jitter.node_delays(crossings, origin, period)
    assert np.allclose(delays, np.arange(8) / 8, atol=1e-4)

    phases = np.arange(KICKS) / KICKS
    weights = jitter.node_weights(phases, gamma(phases), delays, 0.25)
    assert weights[0] == pytest.approx(gamma(0.25), rel=0.02)
    assert weights[2] == pytest.approx(gamma(0.0), rel=0.02)
    assert weights[4] == pytest.approx(gamma(0.75), rel=0.02)


def test_periodic_interpolation_wraps():
    phases = np.array([0.9, 0.1, 0.5])
    values = np.array([3.0, 1.0, 2.0])
    assert jitter.periodic_interpolate(phases, values, 0.0) == pytest.approx(2.0)
    assert jitter.periodic_interpolate(phases, values, 1.3) == pytest.approx(1.5)


def test_integration_of_known_spectra():
    frequency = np.geomspace(1e3, 1e8, 60)
    assert jitter.integrate(frequency, 1e-24 / frequency ** 2) == pytest.approx(
        math.sqrt(1e-24 * (1 / 10e3 - 1 / 25e6)), rel=1e-3)
    assert jitter.integrate(frequency, np.full(frequency.shape, 4e-30)) == pytest.approx(
        math.sqrt(4e-30 * (25e6 - 10e3)), rel=1e-3)


def test_integration_fails_outside_its_spectrum():
    frequency = np.geomspace(1e5, 1e8, 20)
    with pytest.raises(MeasurementError):
        jitter.integrate(frequency, np.full(frequency.shape, 1e-30))
    with pytest.raises(MeasurementError):
        jitter.integrate(np.geomspace(1e3, 1e8, 5), np.array([1, 1, -1, 1, 1]) * 1e-30)


LOOP = {"icp_a": 20e-6, "r_ohm": 29e3, "c1_f": 25e-12, "c2_f": 0.5e-12, "kvco_hz_per_v": 180e6, "n": 12,
        "f_ref_hz": 50e6}


def test_loop_gain_by_hand():
    frequency = np.array([1e6])
    s = 2j * np.pi * frequency
    c1, c2, r = LOOP["c1_f"], LOOP["c2_f"], LOOP["r_ohm"]
    impedance = 1 / (s * c2 + 1 / (r + 1 / (s * c1)))
    by_hand = (LOOP["icp_a"] / (2 * np.pi)) * impedance * (2 * np.pi * LOOP["kvco_hz_per_v"] / s) / LOOP["n"]
    by_hand *= np.exp(-s / (2 * LOOP["f_ref_hz"]))
    assert jitter.open_loop(frequency, LOOP)[0] == pytest.approx(by_hand[0], rel=1e-9)
    total = jitter.high_pass(frequency, LOOP) + jitter.low_pass(frequency, LOOP)
    assert total[0] == pytest.approx(1.0)


def test_loop_shapes_ring_and_pump_noise():
    low, high = np.array([10e3]), np.array([100e6])
    assert abs(jitter.high_pass(low, LOOP)[0]) < 1e-3
    assert abs(jitter.high_pass(high, LOOP)[0]) == pytest.approx(1.0, abs=0.02)
    assert abs(jitter.low_pass(low, LOOP)[0]) == pytest.approx(1.0, abs=1e-3)

    # far above the loop, a current of PSD S into R moves vctrl by R and the phase by kvco/f
    frequency = np.array([200e6])
    psd = jitter.pump_timing(frequency, np.array([1e-22]), 600e6, dict(LOOP, c2_f=1e-18))
    expected = 1e-22 * LOOP["r_ohm"] ** 2 * (LOOP["kvco_hz_per_v"] / 200e6 / (2 * np.pi * 600e6)) ** 2
    assert psd[0] == pytest.approx(expected, rel=0.03)


def test_current_sensitivity_scales_as_its_square():
    frequency = np.geomspace(1e4, 3e7, 30)
    one = jitter.current_timing(frequency, np.full(30, 1e-22), 1e12, 600e6, LOOP)
    two = jitter.current_timing(frequency, np.full(30, 1e-22), 2e12, 600e6, LOOP)
    assert np.allclose(two, 4 * one)


def test_loop_values_must_be_complete_and_positive():
    jitter.check_loop(LOOP)
    with pytest.raises(MeasurementError):
        jitter.check_loop({key: value for key, value in LOOP.items() if key != "c2_f"})
    with pytest.raises(MeasurementError):
        jitter.check_loop(dict(LOOP, icp_a=-20e-6))
    with pytest.raises(MeasurementError):
        jitter.check_loop(dict(LOOP, r_ohm=None))


def test_band_search_finds_the_nearer_band_either_way():
    rising = [300, 350, 400, 460, 530, 610, 700, 800]
    first = jitter.first_reaching(lambda band: rising[band], 8, 600)
    assert first == 5
    assert jitter.nearer(lambda band: rising[band], first, 8, 600) == 5
    below = [300, 350, 400, 460, 590, 680, 780, 900]
    first = jitter.first_reaching(lambda band: below[band], 8, 600)
    assert first == 5
    assert jitter.nearer(lambda band: below[band], first, 8, 600) == 4
    assert jitter.first_reaching(lambda band: rising[band], 8, 1000) == 8
    assert jitter.nearer(lambda band: rising[band], 8, 8, 1000) == 7


def test_spectrum_files(tmp_path):
    good = tmp_path / "noise_good"
    good.write_text(" 1.0e4 2.0e-9\n 1.0e5 1.0e-9\n")
    frequency, density = jitter.read_spectrum(good)
    assert list(frequency) == [1e4, 1e5] and list(density) == [2e-9, 1e-9]

    with pytest.raises(MeasurementError):
        jitter.read_spectrum(tmp_path / "noise_missing")
    garbled = tmp_path / "noise_garbled"
    garbled.write_text(" 1.0e4 2.0e-9\n 1.0e5 oops\n")
    with pytest.raises(MeasurementError):
        jitter.read_spectrum(garbled)
    negative = tmp_path / "noise_negative"
    negative.write_text(" 1.0e4 2.0e-9\n 1.0e5 -1.0e-9\n")
    with pytest.raises(MeasurementError):
        jitter.read_spectrum(negative)


def test_waveform_table(tmp_path):
    table = tmp_path / "ring.txt"
    table.write_text(" time v(p0) v(tail)\n 0 0.1 0.4\n 1e-12 0.2 0.4\n 2e-12 0.3 0.4\n")
    time, columns = jitter.read_table(table, ["v(p0)", "v(tail)"])
    assert list(columns["v(p0)"]) == [0.1, 0.2, 0.3]
    with pytest.raises(MeasurementError):
        jitter.read_table(table, ["v(p1)"])
    with pytest.raises(MeasurementError):
        jitter.read_table(tmp_path / "missing.txt", ["v(p0)"])


def test_phase_noise_of_a_known_timing_density():
    # at f_out = 1/(2 pi) Hz the phase density equals the timing density, and L is half of it
    assert jitter.phase_noise_dbc(2e-10, 1 / (2 * math.pi)) == pytest.approx(-100.0)
    # twice the output frequency is 6 dB more phase noise for the same timing noise
    assert jitter.phase_noise_dbc(1e-30, 1.2e9) - jitter.phase_noise_dbc(1e-30, 600e6) == pytest.approx(6.02, abs=0.01)


def test_phase_noise_table_round_trip(tmp_path):
    frequency = np.array([1e4, 1e5, 1e6])
    shares = {"ring": np.array([4e-30, 2e-31, 1e-32]), "pump": np.array([1e-30, 1e-31, 1e-33])}
    path = tmp_path / "phase_noise.txt"
    jitter.write_phase_noise(path, frequency, shares, F0)
    f_out, offsets, columns = jitter.read_phase_noise(path)
    assert f_out == pytest.approx(F0)
    assert list(offsets) == pytest.approx(list(frequency))
    assert columns["ring"][0] == pytest.approx(jitter.phase_noise_dbc(4e-30, F0), abs=1e-3)
    assert columns["total"][0] == pytest.approx(jitter.phase_noise_dbc(5e-30, F0), abs=1e-3)
    assert columns["total"][1] == pytest.approx(jitter.phase_noise_dbc(3e-31, F0), abs=1e-3)


@pytest.mark.parametrize("text", [
    None,
    "f_out_hz 6e8\nfrequency ring total\n1e4 -90 -89\n1e5 oops -99\n",
    "1e4 -90 -89\n1e5 -100 -99\n",
    "f_out_hz fast\nfrequency ring total\n1e4 -90 -89\n1e5 -100 -99\n",
], ids=["missing", "garbled", "headless", "no output frequency"])
def test_phase_noise_table_must_be_whole(tmp_path, text):
    path = tmp_path / "phase_noise.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasurementError):
        jitter.read_phase_noise(path)
