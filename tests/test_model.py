import dataclasses
import numpy as np
import pytest

from ruban import fit, model
from ruban.model import MeasurementError

F_REF = 50e6
T_RESET = 50e-9


def clock(first, period, stop):
    """Transitions of a square wave with rising edges at first + k period."""
    rises = np.arange(first, stop, period)
    times = np.concatenate([[0.0], np.column_stack([rises, rises + period / 2]).ravel()])
    return times, ["0"] + ["1", "0"] * len(rises)


def steps(*changes):
    times = np.array([0.0] + [moment for moment, _ in changes])
    states = ["0"] + [state for _, state in changes]
    return times, states


def write_raw(path, names, table):
    header = ["Title: synthetic", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(table)}", "Variables:"]
    header += [f"\t{i}\t{name}\t{'time' if i == 0 else 'voltage'}" for i, name in enumerate(names)]
    header += ["Binary:"]
    path.write_bytes(("\n".join(header) + "\n").encode() + np.asarray(table, dtype="<f8").tobytes())


# frequency

def test_average_frequency_of_known_edges():
    frequency = 412.5e6
    edges = np.arange(400) / frequency + 3e-9
    assert model.average_frequency(edges, 100e-9, 120e-9) == pytest.approx(frequency, rel=1e-9)


def test_average_frequency_counts_fractions_of_a_cycle():
    edges = np.arange(100) * 2e-9
    assert model.average_frequency(edges, 1e-9, 8e-9) == pytest.approx(500e6, rel=1e-9)


def test_average_frequency_needs_edges_around_the_window():
    edges = np.arange(10) * 2e-9
    with pytest.raises(MeasurementError):
        model.average_frequency(edges, 5e-9, 40e-9)
    with pytest.raises(MeasurementError):
        model.average_frequency([], 0, 1e-9)


def test_residual_is_in_steps_of_an_eighth_of_the_reference():
    assert model.residual_lsb(400e6 + 0.5 * 6.25e6, 8) == pytest.approx(0.5)
    assert model.residual_lsb(600e6 - 6.25e6, 12) == pytest.approx(-1.0)
    assert model.residual_lsb(500e6, 10) == pytest.approx(0.0)


# phase error and settling

def test_phase_error_is_divider_less_reference():
    ref = np.arange(10) * 20e-9
    assert np.allclose(model.phase_errors(ref, ref + 30e-12), 30e-12)
    assert np.allclose(model.phase_errors(ref, ref - 45e-12), -45e-12)


def test_phase_error_without_a_partner_is_nan():
    ref = np.arange(5) * 20e-9
    errors = model.phase_errors(ref, np.delete(ref, 2) + 1e-9)
    assert np.isnan(errors[2])
    assert np.allclose(np.delete(errors, 2), 1e-9)
    assert np.all(np.isnan(model.phase_errors(ref, [])))


def test_settled_time_is_the_start_of_the_first_full_run():
    times = np.arange(200) * 20e-9
    errors = np.full(200, 20e-12)
    errors[:10] = 500e-12
    errors[40] = -150e-12
    assert model.settled_time(times, errors) == pytest.approx(times[41])
    errors[40] = 20e-12
    assert model.settled_time(times, errors) == pytest.approx(times[10])


def test_settled_time_needs_a_whole_run():
    times = np.arange(100) * 20e-9
    errors = np.full(100, 500e-12)
    errors[30:93] = 0.0
    assert model.settled_time(times, errors) is None
    errors[50] = np.nan
    errors[93] = 0.0
    assert model.settled_time(times, errors) is None


def test_step_after_keeps_its_sign():
    time = np.linspace(0, 100e-9, 1001)
    rising = np.where(time < 40e-9, 0.6, 0.605)
    assert model.step_after(time, rising, 40e-9, 20e-9) == pytest.approx(5e-3, rel=1e-2)
    assert model.step_after(time, 1.2 - rising, 40e-9, 20e-9) == pytest.approx(-5e-3, rel=1e-2)
    with pytest.raises(MeasurementError):
        model.step_after(time, rising, 90e-9, 20e-9)


# files

def test_raw_file_reads_back(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    write_raw(tmp_path / "a.raw", ["time", "v(vctrl)", "v(vc1)"], np.column_stack([time, time * 2, -time]))
    vectors = model.read_raw(tmp_path / "a.raw")
    assert np.allclose(vectors["time"], time)
    assert np.allclose(vectors["vctrl"], time * 2)
    assert np.allclose(vectors["vc1"], -time)


def test_garbled_or_missing_raw_file_fails(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    path = tmp_path / "a.raw"
    write_raw(path, ["time", "v(vctrl)"], np.column_stack([time, time]))
    (tmp_path / "short.raw").write_bytes(path.read_bytes()[:-8])
    (tmp_path / "text.raw").write_text("Title: nothing here\n")
    for name in ["short.raw", "text.raw", "none.raw"]:
        with pytest.raises(MeasurementError):
            model.read_raw(tmp_path / name)


VCD = """$timescale 1 fs $end
$var wire 1 ! ref $end
$var wire 1 # lock $end
$enddefinitions $end
$dumpvars
0!
x#
$end
#10000000
1!
0#
#20000000
0!
#2500000000
1#
"""


def test_vcd_reads_back(tmp_path):
    (tmp_path / "a.vcd").write_text(VCD)
    events = model.read_vcd(tmp_path / "a.vcd")
    assert np.allclose(model.transitions(events, "ref", "1"), [10e-9])
    assert np.allclose(model.transitions(events, "lock", "1"), [2.5e-6])
    assert model.state_at(events, "ref", 15e-9) == "1"
    assert model.state_at(events, "ref", 25e-9) == "0"


def test_garbled_or_missing_vcd_fails(tmp_path):
    (tmp_path / "bad.vcd").write_text(VCD.replace("1!\n", "1?\n"))
    (tmp_path / "empty.vcd").write_text("$enddefinitions $end\n")
    for name in ["bad.vcd", "empty.vcd", "none.vcd"]:
        with pytest.raises(MeasurementError):
            model.read_vcd(tmp_path / name)
    with pytest.raises(MeasurementError):
        model.transitions({}, "hold", "0")


# cold start as a whole

def cold_start(ndiv=8, ring_frequency=401e6, lock_at=2.5e-6, lol_at=None):
    ref_period = 1 / F_REF
    handover = 10e-9 + 90 * ref_period + 200e-12
    ref = clock(10e-9, ref_period, 6e-6)
    ref_rises = np.arange(10e-9, 6e-6, ref_period)
    after = ref_rises[ref_rises > handover]
    errors = np.where(np.arange(len(after)) < 20, 400e-12, -12e-12)
    fb = (np.sort(np.concatenate([[0.0], after + errors, after + errors + 2e-9])),
          ["0"] + ["1", "0"] * len(after))
    events = {
        "ref": ref,
        "ph0": clock(1e-9, 1 / ring_frequency, 6e-6),
        "fb": fb,
        "hold": steps((20e-9, "1"), (handover, "0")),
        "lock": steps((lock_at, "1")),
        "lol": steps((lol_at, "1")) if lol_at else steps(),
        "cal_fail": steps(),
    }
    # code 73 is band 2, fine code 9
    for i in range(7):
        events[f"b{i}"] = steps((20e-9, "1" if i >= 2 else "0"))
    for i in range(5):
        events[f"n{i}"] = steps((20e-9, "1" if (9 >> i) & 1 else "0"))
    time = np.linspace(0, 6e-6, 60001)
    vectors = {"time": time, "vctrl": np.where(time < handover + 5e-9, 0.6, 0.6 - 4e-3)}
    return events, vectors, handover, after


def test_cold_start_figures():
    events, vectors, handover, after = cold_start()
    figures = model.measure(events, vectors, 8, T_RESET)
    assert figures["handover_us"] == pytest.approx((handover - T_RESET) * 1e6)
    assert figures["code"] == 73
    assert figures["handover_mhz"] == pytest.approx(401.0, abs=1e-6)
    assert figures["residual_lsb"] == pytest.approx(0.16, abs=1e-6)
    assert figures["vctrl_step_mv"] == pytest.approx(4 * 0.75, rel=2e-2)
    assert figures["phase_lock_time_us"] == pytest.approx((after[20] - T_RESET) * 1e6)
    assert figures["lock_time_us"] == pytest.approx((2.5e-6 - T_RESET) * 1e6)
    assert figures["final_phase_ps"] == pytest.approx(-12.0)
    assert figures["lol_seen"] == 0
    assert figures["cal_fail"] == 0


def test_cold_start_residual_of_a_fast_and_a_slow_ring_at_n_12():
    fast, vectors, _, _ = cold_start(ndiv=12, ring_frequency=600e6 + 0.4 * 6.25e6)
    slow, _, _, _ = cold_start(ndiv=12, ring_frequency=600e6 - 0.7 * 6.25e6)
    assert model.measure(fast, vectors, 12, T_RESET)["residual_lsb"] == pytest.approx(0.4, abs=1e-6)
    assert model.measure(slow, vectors, 12, T_RESET)["residual_lsb"] == pytest.approx(0.7, abs=1e-6)


def test_cold_start_reports_loss_of_lock():
    events, vectors, _, _ = cold_start(lol_at=4e-6)
    assert model.measure(events, vectors, 8, T_RESET)["lol_seen"] == 1


def test_cold_start_without_hand_over_or_vector_fails():
    events, vectors, _, _ = cold_start()
    held = dict(events, hold=steps((20e-9, "1")))
    with pytest.raises(MeasurementError):
        model.measure(held, vectors, 8, T_RESET)
    with pytest.raises(MeasurementError):
        model.measure(events, {"time": vectors["time"]}, 8, T_RESET)
    with pytest.raises(MeasurementError):
        model.measure({key: value for key, value in events.items() if key != "ph0"}, vectors, 8, T_RESET)


# fitted blocks and the figures taken from them

BAND = fit.Band(f_n0=430e6, f_n16=545e6, f_n31=615e6, kv=0.32, kq=-0.1)


def pump(low=0.26, high=1.05, vmid=0.6, current=18e-6):
    vctrl = np.linspace(0, 1.2, 241)
    flat = np.full(vctrl.size, current)
    return fit.Pump(tuple(vctrl), tuple(flat), tuple(flat), vmid, low, high)


def blocks(bands=None, pumps=None, temperature=27.0, reset_pulse=250e-12):
    return model.Blocks(temperature=temperature, vdd=1.2, bands=bands or {4: BAND},
                        pumps=pumps or {temperature: pump()}, reset_pulse=reset_pulse, detector_delay=450e-12,
                        divider_delay=390e-12, count_delay=135e-12, sampler_delay=360e-12, clock_delay=390e-12,
                        phase_delay=400e-12,
                        r=29e3, c1=25e-12, c2=0.49e-12, control_load=45e-15)


def test_loop_delay_adds_half_a_reference_period_to_the_path():
    assert blocks().loop_delay == pytest.approx(10e-9 + 450e-12 + 390e-12 + 390e-12)


def test_loops_take_each_band_that_holds_n_and_its_gain():
    wide = fit.Band(f_n0=300e6, f_n16=450e6, f_n31=700e6, kv=0.3, kq=0.0)
    found = model.loops(blocks(bands={4: wide}))
    assert sorted(found) == [(ndiv, 4) for ndiv in model.DIVIDES]
    assert found[12, 4].kvco == pytest.approx(600e6 * 0.3)
    assert found[8, 4].c2 == pytest.approx(0.49e-12 + 45e-15)
    narrow = fit.Band(f_n0=500e6, f_n16=520e6, f_n31=540e6, kv=0.1, kq=0.0)
    with pytest.raises(MeasurementError):
        model.loops(blocks(bands={4: narrow}))


def test_worst_picks_the_least_in_either_order():
    assert model.worst({"a": 61.0, "b": 57.0}) == ("b", 57.0)
    assert model.worst({"b": 57.0, "a": 61.0}) == ("b", 57.0)
    assert model.worst({"a": 0.2, "b": 0.7}, lowest=False) == ("b", 0.7)
    with pytest.raises(MeasurementError):
        model.worst({})


def test_drift_margin_is_the_least_distance_to_either_end_in_either_order():
    cold = fit.Band(f_n0=430e6 * 0.97, f_n16=545e6 * 0.97, f_n31=615e6 * 0.97, kv=0.32, kq=0.0)
    hot = fit.Band(f_n0=430e6 * 1.02, f_n16=545e6 * 1.02, f_n31=615e6 * 1.02, kv=0.32, kq=0.0)
    linear = fit.Band(430e6, 545e6, 615e6, 0.32, 0.0)
    pumps = {27.0: pump(), -40.0: pump(low=0.45), 125.0: pump(high=0.95)}
    bands_at = {27.0: {4: linear}, -40.0: {4: cold}, 125.0: {4: hot}}
    codes = {ndiv: 4 * 32 + 16 for ndiv in model.DIVIDES}
    for order in [[-40.0, 125.0], [125.0, -40.0]]:
        margins = model.drift_margins(blocks(pumps=pumps), {key: bands_at[key] for key in order + [27.0]},
                                      {key: codes for key in order})
        # code 144 at 545 MHz, N = 11 wants 550 MHz: cold needs the most vctrl, 0.6 + (550/528.65 - 1)/0.32
        volts = 0.6 + (550e6 / (545e6 * 0.97) - 1) / 0.32
        (case, margin) = margins[11]
        assert margin == pytest.approx(min(volts - 0.45, 1.05 - volts), abs=1e-9)
        assert case[1] == -40.0


def test_pump_netlist_tables_both_currents():
    text = model.pump_netlist(pump(current=18.5e-6))
    assert ".subckt pump_fitted up dn hold vctrl vc1 vmid vdd vss" in text
    assert "1.8500e-05" in text.replace("1.85000e-05", "1.8500e-05")
    assert text.count("pwl(v(vctrl), 0.0000, ") == 2
    assert "1.2000, " in text


def test_deck_parameters_carry_the_fit_and_refuse_a_short_reset():
    params = model.deck_parameters(blocks(), {4: BAND}, 12, 5e-6)
    assert float(params["f4_n31"]) == pytest.approx(615e6)
    assert float(params["kq4"]) == pytest.approx(-0.1)
    assert float(params["reset_delay"]) == pytest.approx(250e-12 - 22e-12)
    assert float(params["vmid"]) == pytest.approx(0.6)
    with pytest.raises(MeasurementError):
        model.deck_parameters(blocks(reset_pulse=20e-12), {4: BAND}, 12, 5e-6)


def test_deck_parameters_carry_the_phase_buffer_delay_apart_from_the_clock_buffer():
    params = model.deck_parameters(dataclasses.replace(blocks(), clock_delay=600e-12), {4: BAND}, 12, 5e-6)
    assert float(params["phase_delay"]) == pytest.approx(400e-12)
    assert float(params["clock_delay"]) == pytest.approx(599e-12)
    with pytest.raises(MeasurementError):
        model.deck_parameters(dataclasses.replace(blocks(), phase_delay=0.0), {4: BAND}, 12, 5e-6)


def test_stop_time_is_the_earlier_of_lock_and_hand_over_plus_their_waits():
    events = {"lock": steps((3e-6, "1")), "hold": steps((20e-9, "1"), (2e-6, "0"))}
    assert model.stop_time(events, 2e-6, 1.0) == pytest.approx(5e-6)
    assert model.stop_time(events, 1.0, 0.1e-6) == pytest.approx(2.1e-6)
    assert model.stop_time({"lock": steps(), "hold": steps((20e-9, "1"))}, 2e-6, 1.0) is None


def test_measure_ignores_what_follows_the_stop():
    events, vectors, _, _ = cold_start(lol_at=4e-6)
    assert model.measure(events, vectors, 8, T_RESET, until=3.5e-6)["lol_seen"] == 0
    assert model.measure(events, vectors, 8, T_RESET, until=4.5e-6)["lol_seen"] == 1
