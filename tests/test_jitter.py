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


RING_TEXT = """* ring netlist
.subckt ring vring vss b0 p0 p1
XMn0a p1 p0 vss vss sg13_lv_nmos w=20u l=0.15u ng=5
XMp0a p1 p0 vring vring sg13_lv_pmos w=40u
+ l=0.15u ng=10
XMln0b p0 p1 vss vss sg13_lv_nmos w=10u l=0.15u
XMlp0b p0 p1 vring vring sg13_lv_pmos w=20u l=0.15u
XMswitch0_0 plate0_0 b0 vss vss sg13_lv_nmos w=2u l=0.13u
XMlift0_0 vring b0_bar plate0_0 vss sg13_lv_nmos w=0.3u l=0.13u
XCband0_0 p0 plate0_0 cap_cmim w=8e-6 l=8e-6
.ends
.subckt other a b
.ends
"""


def test_subcircuit_joins_continuations_and_stops_at_its_end():
    lines = jitter.subcircuit(RING_TEXT, "ring")
    assert lines[0].startswith(".subckt ring ") and lines[-1] == ".ends"
    assert "w=40u l=0.15u ng=10" in lines[2]
    assert len(lines) == 9
    with pytest.raises(MeasurementError):
        jitter.subcircuit(RING_TEXT, "missing")
    with pytest.raises(MeasurementError):
        jitter.subcircuit(".subckt ring a b\nXM1 a b a a nmos\n", "ring")


def test_shifted_ring_puts_one_source_in_series_with_each_grouped_gate():
    text, devices = jitter.shifted_ring(jitter.subcircuit(RING_TEXT, "ring"))
    lines = text.splitlines()
    assert lines[0].split()[-5:] == [f"shift_{group}" for group in jitter.SHIFT_GROUPS]
    assert "XMn0a p1 xmn0a_gate vss vss sg13_lv_nmos w=20u l=0.15u ng=5" in lines
    assert "eshift_xmn0a xmn0a_gate p0 shift_main_n 0 1" in lines
    assert "eshift_xmlp0b xmlp0b_gate p1 shift_latch_p 0 1" in lines
    assert "eshift_xmswitch0_0 xmswitch0_0_gate b0 shift_switch 0 1" in lines
    # devices outside the groups keep their gates
    assert "XMlift0_0 vring b0_bar plate0_0 vss sg13_lv_nmos w=0.3u l=0.13u" in lines
    assert {group: len(found) for group, found in devices.items()} == dict.fromkeys(jitter.SHIFT_GROUPS, 1)
    assert devices["main_p"][0][:5] == ("XMp0a", "p1", "p0", "vring", "vring")
    without_latch = RING_TEXT.replace("XMlp0b", "XMother")
    with pytest.raises(MeasurementError):
        jitter.shifted_ring(jitter.subcircuit(without_latch, "ring"))


def write_raw(path, names, columns, flags="real"):
    """A binary raw file as ngspice writes it from a noise plot."""
    header = "Title: test\nDate: today\nPlotname: Noise Spectral Density Curves\n"
    header += f"Flags: {flags}\nNo. Variables: {len(names)}\nNo. Points: {len(columns[0])}\nVariables:\n"
    header += "".join(f"\t{index}\t{name}\tvoltage-density\n" for index, name in enumerate(names))
    body = np.column_stack(columns).astype("<f8").tobytes()
    path.write_bytes(header.encode() + b"Binary:\n" + body)


NOISE_FREQUENCY = np.array([1e3, 1e4, 1e5, 1e6])


def noise_vectors(scale=1.0):
    """Two devices: a transistor with a doubled flicker name and a resistor with no components."""
    flicker = 1e-9 / np.sqrt(NOISE_FREQUENCY / 1e3)
    thermal = np.full(4, 2e-11)
    second = np.full(4, 1e-12)
    resistor = np.full(4, 3e-11)
    device = np.sqrt(flicker ** 2 + thermal ** 2 + second ** 2)
    output = np.sqrt(device ** 2 + resistor ** 2) * scale
    names = ["frequency", "inoise_spectrum", "onoise_spectrum", "onoise_n.xm1.nsg13_lv_nmos",
             "onoise_n.xm1.nsg13_lv_nmos_flicker", "onoise_n.xm1.nsg13_lv_nmos_flicker",
             "onoise_n.xm1.nsg13_lv_nmos_idid", "onoise_r.xr1.rr1"]
    columns = [NOISE_FREQUENCY, output / 10, output, device, np.zeros(4), flicker, thermal, resistor]
    return names, columns, flicker, thermal, second, resistor


def test_noise_raw_round_trip_and_device_totals(tmp_path):
    names, columns, flicker, thermal, second, resistor = noise_vectors()
    # the doubled flicker name and a third source left out of the listed components
    names = names[:6] + ["onoise_n.xm1.nsg13_lv_nmos_igig"] + names[6:]
    columns = columns[:6] + [second] + columns[6:]
    write_raw(tmp_path / "noise.raw", names, columns)
    read_names, values = jitter.read_noise_raw(tmp_path / "noise.raw")
    assert read_names == names
    frequency, devices, output = jitter.device_noise(read_names, values)
    assert list(frequency) == list(NOISE_FREQUENCY)
    assert set(devices) == {"n.xm1.nsg13_lv_nmos", "r.xr1.rr1"}
    total, flicker_power = devices["n.xm1.nsg13_lv_nmos"]
    assert np.allclose(flicker_power, flicker ** 2, rtol=1e-12)
    assert np.allclose(total, flicker ** 2 + thermal ** 2 + second ** 2, rtol=1e-12)
    assert np.allclose(devices["r.xr1.rr1"][1], 0.0)
    assert np.allclose(output, total + resistor ** 2, rtol=1e-12)
    groups = jitter.group_noise(devices, lambda key: key.split(".")[0])
    assert np.allclose(groups["r"][0], resistor ** 2)


@pytest.mark.parametrize("damage", ["missing", "truncated", "complex", "headless", "no output"])
def test_noise_raw_must_be_whole(tmp_path, damage):
    names, columns, *_ = noise_vectors()
    path = tmp_path / "noise.raw"
    if damage == "no output":
        names, columns = names[:2] + names[3:], columns[:2] + columns[3:]
    if damage != "missing":
        write_raw(path, names, columns, "complex" if damage == "complex" else "real")
    if damage == "truncated":
        path.write_bytes(path.read_bytes()[:-20])
    if damage == "headless":
        path.write_bytes(path.read_bytes().split(b"Binary:\n")[1])
    with pytest.raises(MeasurementError):
        jitter.device_noise(*jitter.read_noise_raw(path))


def test_device_noise_must_add_up_to_the_output(tmp_path):
    names, columns, *_ = noise_vectors(scale=2.0)
    write_raw(tmp_path / "noise.raw", names, columns)
    with pytest.raises(MeasurementError):
        jitter.device_noise(*jitter.read_noise_raw(tmp_path / "noise.raw"))


def test_device_paths_find_their_groups():
    assert jitter.ring_group("n.xring.xmn3b.nsg13_lv_nmos") == "main_n"
    assert jitter.ring_group("n.xring.xmlp0a.nsg13_lv_pmos") == "latch_p"
    assert jitter.ring_group("n.xring.xmswitch7_6.nsg13_lv_nmos") == "switch"
    assert jitter.ring_group("n.xring.xmlift7_6.nsg13_lv_nmos") == "rest"
    assert jitter.ring_group("n.xloads.xph0.xmfirst_n.nsg13_lv_nmos") == "rest"
    assert jitter.control_group("n.xown.xmbase.nsg13_lv_pmos", "xown") == "legs"
    assert jitter.control_group("n.xown.xmbit3_cascode.nsg13_lv_pmos", "xown") == "legs"
    assert jitter.control_group("n.xown.xmbase_proportional.nsg13_lv_pmos", "xown") == "proportional"
    assert jitter.control_group("r.xown.xrfilter.rrhigh", "xown") == "mirror"
    assert jitter.control_group("n.xown.xmdiode.nsg13_lv_pmos", "xown") == "mirror"
    assert jitter.control_group("n.xown.xmcascode_sink.nsg13_lv_nmos", "xown") == "cascode"
    assert jitter.control_group("n.xbias.xmp1.nsg13_lv_pmos", "xctrl") == "bias"
    assert jitter.control_group("n.xown.xmbase.nsg13_lv_pmos", "xctrl") == "bias"


def shifted_edges(period, windows, shifts, stop, lag=0.0):
    """Edges of eight nodes of a ring whose frequency is (1 + shift) times higher inside each window."""
    time = np.arange(0.0, stop, period / 400)
    rate = np.ones_like(time)
    for (start, end), shift in zip(windows, shifts):
        rate[(time >= start) & (time < end)] = 1 + shift
    phase = np.concatenate([[0.0], np.cumsum(rate[:-1] * np.diff(time))]) / period
    return {k: np.interp(np.arange(1, int(phase[-1]) - 1) + k / 8 + lag, phase, time) for k in range(8)}


def test_frequency_shifts_in_windows_keep_size_and_sign():
    period = 1 / 600e6
    windows = [(5 * period, 12 * period), (12 * period, 19 * period), (19 * period, 26 * period)]
    shifts = [0.011, -0.0053, 0.0]
    base = shifted_edges(period, windows, [0, 0, 0], 30 * period)
    stepped = shifted_edges(period, windows, shifts, 30 * period)
    measured = jitter.frequency_shifts(base, stepped, [(start + 2 * period, end) for start, end in windows], period)
    assert measured == pytest.approx(shifts, abs=2e-5)
    # in the other order the signs turn
    measured = jitter.frequency_shifts(stepped, base, [(start + 2 * period, end) for start, end in windows], period)
    assert measured[0] == pytest.approx(-0.011 / 1.011, abs=2e-5)
    with pytest.raises(MeasurementError):
        jitter.frequency_shifts(base, stepped, [(5 * period, 6 * period)], period)
    with pytest.raises(MeasurementError):
        jitter.frequency_shifts(base, {k: base[k][:1] for k in base}, windows, period)
    lost = {**stepped, 3: np.delete(stepped[3], 10)}
    with pytest.raises(MeasurementError):
        jitter.frequency_shifts(base, lost, windows, period)


def test_edge_phases_from_the_edges_around_each_moment():
    edges = np.array([0.0, 1.0, 2.1, 3.3])
    assert jitter.edge_phases(edges, [0.25, 1.55, 3.0]) == pytest.approx([0.25, 0.5, 0.75])
    with pytest.raises(MeasurementError):
        jitter.edge_phases(edges, [3.5])
    with pytest.raises(MeasurementError):
        jitter.edge_phases(edges, [-0.1])


def test_threshold_rates_share_a_group_offset_between_its_devices():
    density = np.array([4e-12, 1e-12])
    rates = jitter.threshold_rates({"main_n": 0.8, "main_p": -1.2}, {"main_n": density, "main_p": 2 * density},
                                   {"main_n": 8, "main_p": 4})
    assert rates["main_n"] == pytest.approx(0.64 * density / 8)
    assert rates["main_p"] == pytest.approx(1.44 * 2 * density / 4)
    with pytest.raises(MeasurementError):
        jitter.threshold_rates({"main_n": 0.8}, {}, {"main_n": 8})
    with pytest.raises(MeasurementError):
        jitter.threshold_rates({"main_n": 0.8}, {"main_n": density}, {"main_n": 0})


def test_stage_noise_refers_flicker_and_white_power_to_the_input(tmp_path):
    frequency = np.geomspace(1e3, 1e11, 41)
    gain = 10.0
    flicker = 1e-6 * np.sqrt(1e3 / frequency)
    white = np.where(frequency < 1e9, 1e-8, 1e-8 * (1e9 / frequency))
    output = np.sqrt(flicker ** 2 + white ** 2)
    names = ["frequency", "inoise_spectrum", "onoise_spectrum", "onoise_n.xm1.nsg13_lv_nmos",
             "onoise_n.xm1.nsg13_lv_nmos_flicker", "onoise_n.xm1.nsg13_lv_nmos_idid"]
    write_raw(tmp_path / "stage.raw", names, [frequency, output / gain, output, output, flicker, white])
    found, flicker_in, white_in = jitter.stage_noise(*jitter.read_noise_raw(tmp_path / "stage.raw"))
    assert flicker_in == pytest.approx(flicker ** 2 / gain ** 2, rel=1e-9)
    # 1e-16 V^2/Hz to 1 GHz and a single pole's tail past it, over the gain squared
    expected = 1e-16 * (1e9 - 1e3 + 1e9 * (1 - 1e9 / 1e11)) / gain ** 2
    assert white_in == pytest.approx(expected, rel=0.03)
    write_raw(tmp_path / "bad.raw", names[:1] + names[2:], [frequency, output, output, flicker, white])
    with pytest.raises(MeasurementError):
        jitter.stage_noise(*jitter.read_noise_raw(tmp_path / "bad.raw"))


def test_edge_timing_folds_white_noise_and_divides_by_the_slope():
    frequency = np.array([1e3])
    slope = 10e9
    # far inside the loop the low-pass is one
    one = jitter.edge_timing(frequency, np.array([0.0]), 1e-8, slope, 50e6, LOOP)
    assert one[0] == pytest.approx(2 * 1e-8 / (slope ** 2 * 50e6), rel=1e-3)
    flicker = jitter.edge_timing(frequency, np.array([4e-14]), 0.0, slope, 50e6, LOOP)
    assert flicker[0] == pytest.approx(4e-14 / slope ** 2, rel=1e-3)
    steeper = jitter.edge_timing(frequency, np.array([4e-14]), 1e-8, 2 * slope, 50e6, LOOP)
    assert steeper[0] == pytest.approx((flicker[0] + one[0]) / 4, rel=1e-6)
    # far above the loop it is filtered away
    assert jitter.edge_timing(np.array([100e6]), np.array([0.0]), 1e-8, slope, 50e6, LOOP)[0] < 1e-3 * one[0]
    with pytest.raises(MeasurementError):
        jitter.edge_timing(frequency, np.array([0.0]), 1e-8, -slope, 50e6, LOOP)


def test_ring_frequency_only_at_full_swing():
    period = 1 / 600e6
    time = np.arange(0, 12 * period, period / 100)
    phase = 2 * np.pi * time / period
    swing = [0.35 + 0.38 * np.sin(phase - 2 * np.pi * k / 8) for k in range(8)]
    swing = [np.clip(node, 0.0, 0.7) for node in swing]
    vring = np.full(time.shape, 0.7)
    assert jitter.ring_frequency(time, swing, vring, 2 * period) == pytest.approx(600e6, rel=1e-4)
    decaying = [0.35 + (node - 0.35) * np.exp(-time / (3 * period)) for node in swing]
    with pytest.raises(MeasurementError):
        jitter.ring_frequency(time, decaying, vring, 2 * period)


def test_shaping_refuses_a_loop_of_another_divide_or_reference():
    sources = jitter.Sources(n=12, f_ref=50e6)
    loop = {"icp_a": 50e-6, "r_ohm": 10e3, "c1_f": 50e-12, "c2_f": 2e-12, "kvco_hz_per_v": 200e6,
            "f_ref_hz": 50e6, "pulse_s": 100e-12}
    with pytest.raises(MeasurementError):
        jitter.shape(sources, dict(loop, n=8))
    with pytest.raises(MeasurementError):
        jitter.shape(sources, dict(loop, n=12, f_ref_hz=25e6))
    with pytest.raises(MeasurementError):
        jitter.shape(sources, {key: value for key, value in loop.items() if key != "f_ref_hz"} | {"n": 12})


def test_measuring_refuses_a_divide_that_is_not_positive(tmp_path):
    with pytest.raises(MeasurementError):
        jitter.measure_sources(tmp_path, None, 0, 50e6)
