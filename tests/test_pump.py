import cmath
import math
from pathlib import Path

import numpy as np
import pytest

from ruban import pump
from ruban.measure import MeasurementError

CASES = Path(__file__).parent / "cases"
VCTRL = np.round(np.arange(0.0, 1.2001, 0.01), 6)
LEAD = 5e-9


def source(vctrl=VCTRL, level=20e-6, knee=0.8, zero=1.0):
    """Flat up current that falls linearly to nothing between knee and zero."""
    return level * np.clip((zero - vctrl) / (zero - knee), 0, 1)


def sink(vctrl=VCTRL, level=20e-6, knee=0.3, zero=0.1):
    return level * np.clip((vctrl - zero) / (knee - zero), 0, 1)


def states(up=None, down=None, dump_offset=0.0):
    up = source(knee=0.86, zero=1.06) if up is None else up
    down = sink(knee=0.34, zero=0.14) if down is None else down
    dump = VCTRL + dump_offset
    return {"up": (VCTRL, up, dump), "dn": (VCTRL, -down, dump),
            "both": (VCTRL, up - down, dump), "off": (VCTRL, 0 * VCTRL, dump)}


def steps(current=20e-6, short=100e-12):
    charge = current * (LEAD - short)
    return [(level, 0.0, -charge, charge) for level in (0.35, 0.6, 0.85)]


def test_span_of_a_current_that_falls_at_each_end():
    assert pump.span(VCTRL, source(), 0.6) == (None, pytest.approx(0.82))
    assert pump.span(VCTRL, sink(), 0.6) == (pytest.approx(0.28), None)


def test_span_tolerance_is_not_doubled():
    assert pump.span(VCTRL, source(), 0.6, 0.2)[1] == pytest.approx(0.84)


def test_working_range_takes_the_tighter_end_in_either_order():
    assert pump.working_range(VCTRL, source(), sink(), 0.6) == (pytest.approx(0.28), pytest.approx(0.82))
    first = source() * sink(knee=0.22, zero=0.02) / 20e-6
    second = sink() * source(knee=0.88, zero=1.08) / 20e-6
    assert pump.span(VCTRL, first, 0.6) == (pytest.approx(0.2), pytest.approx(0.82))
    assert pump.span(VCTRL, second, 0.6) == (pytest.approx(0.28), pytest.approx(0.9))
    assert pump.working_range(VCTRL, first, second, 0.6) == (pytest.approx(0.28), pytest.approx(0.82))
    assert pump.working_range(VCTRL, second, first, 0.6) == (pytest.approx(0.28), pytest.approx(0.82))


def test_working_range_needs_an_end_on_each_side():
    with pytest.raises(MeasurementError):
        pump.working_range(VCTRL, source(), source(), 0.6)


def test_working_range_needs_current_at_the_centre():
    with pytest.raises(MeasurementError):
        pump.working_range(VCTRL, -source(), sink(), 0.6)
    with pytest.raises(MeasurementError):
        pump.working_range(VCTRL, source(), sink(), 1.5)


def test_mismatch_of_two_percent():
    worst, where = pump.mismatch(VCTRL, 0 * VCTRL + 20.2e-6, 0 * VCTRL + 19.8e-6)
    assert worst == pytest.approx(2.0)


def test_mismatch_finds_the_worst_end_in_either_place():
    up = 0 * VCTRL + 20e-6
    down = np.where(VCTRL < 0.4, 19e-6, np.where(VCTRL > 0.8, 19.5e-6, 20e-6))
    worst, where = pump.mismatch(VCTRL, up, down)
    assert (worst, where) == (pytest.approx(200 / 39), pytest.approx(0.35))
    down = np.where(VCTRL > 0.8, 19e-6, np.where(VCTRL < 0.4, 19.5e-6, 20e-6))
    worst, where = pump.mismatch(VCTRL, down, up)
    assert (worst, where) == (pytest.approx(200 / 39), pytest.approx(0.81))


def test_mismatch_only_inside_the_span():
    up = np.where(VCTRL > 0.9, 10e-6, 20e-6)
    assert pump.mismatch(VCTRL, up, 0 * VCTRL + 20e-6)[0] == pytest.approx(0.0)


def test_dump_error_keeps_its_sign():
    assert pump.dump_error(VCTRL, VCTRL + 0.005) == pytest.approx(0.005)
    assert pump.dump_error(VCTRL, VCTRL - 0.005) == pytest.approx(-0.005)
    high = VCTRL + np.where(VCTRL > 0.8, 0.5, 0.001)
    assert pump.dump_error(VCTRL, high) == pytest.approx(0.5)


def test_step_error_of_a_short_pulse():
    assert pump.step_error(0.0, -20e-6 * 4.9e-9, 20e-6, LEAD) == pytest.approx(-100e-12)
    assert pump.step_error(1e-15, 1e-15 + 20e-6 * 5.1e-9, 20e-6, LEAD) == pytest.approx(100e-12)


def test_summary_of_a_known_pump():
    figures = pump.summary(states(dump_offset=0.002), steps(), 0.6, LEAD)
    assert figures["vctrl_low_mv"] == pytest.approx(320)
    assert figures["vctrl_high_mv"] == pytest.approx(880)
    assert figures["i_up_ua"] == pytest.approx(20)
    assert figures["i_dn_ua"] == pytest.approx(20)
    assert figures["mismatch_pct"] == pytest.approx(0)
    assert figures["dump_error_dn_mv"] == pytest.approx(2)
    assert figures["dump_dn_mv"] == pytest.approx(602)
    assert figures["early_error_vmid_ps"] == pytest.approx(-100)
    assert figures["late_error_850_ps"] == pytest.approx(-100)
    assert figures["step_error_ps"] == pytest.approx(100)


def test_summary_reads_the_down_current_as_a_sink():
    figures = pump.summary(states(down=sink(level=10e-6, knee=0.34, zero=0.14)), steps(10e-6), 0.6, LEAD)
    assert figures["i_dn_ua"] == pytest.approx(10)
    assert figures["mismatch_pct"] == pytest.approx(200 / 3)


def test_summary_rejects_swapped_step_charges():
    swapped = [(level, phase, late, early) for level, phase, early, late in steps()]
    with pytest.raises(MeasurementError):
        pump.summary(states(), swapped, 0.6, LEAD)


def test_summary_needs_every_state():
    partial = states()
    del partial["both"]
    with pytest.raises(MeasurementError):
        pump.summary(partial, steps(), 0.6, LEAD)


def test_sweep_reads_wrdata():
    vctrl, current, dump = pump.sweep(CASES / "pump_state_up.txt")
    assert vctrl.tolist() == [0.3, 0.4, 0.5, 0.6]
    assert current[3] == pytest.approx(18.6e-6)
    assert dump[0] == pytest.approx(0.297)


def test_sweep_rejects_garbled_and_missing_files(tmp_path):
    with pytest.raises(MeasurementError):
        pump.sweep(CASES / "pump_state_garbled.txt")
    with pytest.raises(MeasurementError):
        pump.sweep(tmp_path / "state_up.txt")
    backwards = tmp_path / "backwards.txt"
    backwards.write_text("0.6 1e-5 0.6 0.6\n0.5 1e-5 0.5 0.5\n")
    with pytest.raises(MeasurementError):
        pump.sweep(backwards)


def test_printed_step_charges():
    printed = {"step_level_0": 0.35, "q_phase_0": 0.1, "q_early_0": -90.0, "q_late_0": 90.0,
               "failed_step_0": 0}
    for index in (1, 2):
        printed.update({f"{name}_{index}": value for name, value in
                        (("step_level", 0.6), ("q_phase", 0.0), ("q_early", -1.0), ("q_late", 1.0),
                         ("failed_step", 0))})
    assert pump.steps_from(printed)[0] == (0.35, pytest.approx(0.1e-15), pytest.approx(-90e-15),
                                           pytest.approx(90e-15))
    printed["failed_step_2"] = 1
    with pytest.raises(MeasurementError):
        pump.steps_from(printed)
    del printed["q_late_1"]
    with pytest.raises(MeasurementError):
        pump.steps_from(printed)


# spur in lock

REFERENCE = 50e6
RIPPLE_PERIOD = 1 / REFERENCE


def ripple(time, start=3e-9):
    """vctrl with a drift, 40 uV at 50 MHz at 0.7 rad and 15 uV at 100 MHz at -1.2 rad from start."""
    phase = 2 * math.pi * REFERENCE * (time - start)
    return 0.6 + 2e3 * time * 1e-6 + 40e-6 * np.cos(phase + 0.7) + 15e-6 * np.cos(2 * phase - 1.2)


def test_harmonics_of_a_known_ripple_with_drift():
    time = np.sort(np.concatenate([np.linspace(0, 200e-9, 3000), np.random.default_rng(2).uniform(0, 200e-9, 500)]))
    found = pump.harmonics(time, ripple(time), REFERENCE, 3e-9, 5)
    assert found[0] == pytest.approx(40e-6 * cmath.exp(0.7j), abs=2e-8)
    assert found[1] == pytest.approx(15e-6 * cmath.exp(-1.2j), abs=2e-8)
    assert abs(found[2]) < 2e-8


def test_harmonics_need_whole_cycles_inside_the_run():
    time = np.linspace(0, 100e-9, 1000)
    with pytest.raises(MeasurementError):
        pump.harmonics(time, ripple(time), REFERENCE, 3e-9, 5)
    with pytest.raises(MeasurementError):
        pump.harmonics(time, ripple(time), REFERENCE, 3e-9, 0)
    with pytest.raises(MeasurementError):
        pump.harmonics(time[::-1], ripple(time), REFERENCE, 3e-9, 2)


def test_spur_of_a_known_ripple():
    assert pump.spur_dbc(200e6, 1e-3, REFERENCE) == pytest.approx(20 * math.log10(2e-3))
    assert pump.spur_dbc(200e6, 1e-3, REFERENCE, 2) == pytest.approx(20 * math.log10(1e-3))
    assert pump.spur_dbc(200e6, 2e-3, REFERENCE) - pump.spur_dbc(200e6, 1e-3, REFERENCE) == pytest.approx(6.0206)
    with pytest.raises(MeasurementError):
        pump.spur_dbc(200e6, 0.0, REFERENCE)
    with pytest.raises(MeasurementError):
        pump.spur_dbc(-200e6, 1e-3, REFERENCE)


def test_drift_per_cycle_of_a_ramp():
    time = np.linspace(0, 200e-9, 2001)
    value = 0.6 - 0.8e-6 * time / RIPPLE_PERIOD
    moments = 15e-9 + np.arange(6) * RIPPLE_PERIOD
    assert pump.drift_per_cycle(time, value, moments) == pytest.approx(-0.8e-6)
    with pytest.raises(MeasurementError):
        pump.drift_per_cycle(time, value, moments[:2])
    with pytest.raises(MeasurementError):
        pump.drift_per_cycle(time, value, moments + 100e-9)


def test_secant_lands_on_the_zero_of_a_line():
    assert pump.next_offset([0.0, 20e-12], [-15e-6, -1e-6]) == pytest.approx(21.428571e-12)
    assert pump.next_offset([20e-12, 0.0], [-1e-6, -15e-6]) == pytest.approx(21.428571e-12)
    with pytest.raises(MeasurementError):
        pump.next_offset([0.0, 20e-12], [1e-6, 1e-6])
    with pytest.raises(MeasurementError):
        pump.next_offset([0.0], [1e-6])


def test_balance_finds_the_offset_of_a_linear_pump():
    seen = []

    def run_at(offset):
        seen.append(offset)
        return 0.7e6 * (offset - 13.2e-12), offset

    offset, result, runs = pump.balance(run_at)
    assert offset == pytest.approx(13.2e-12, abs=1e-16)
    assert result == (pytest.approx(0, abs=1e-9), offset)
    assert runs == 3 and sorted(seen[:2]) == [0.0, 20e-12]


def test_balance_gives_up_by_count():
    def run_at(offset):
        return (np.cbrt(offset * 1e12 - 13.2) * 1e-6,)

    with pytest.raises(MeasurementError):
        pump.balance(run_at)


def clocks(lag=5e-12, cycles=9, step=1e-12):
    """Reference and feedback at 50 MHz from 2 ns, feedback lag behind, and vc1 rising 1 uV a cycle."""
    time = np.arange(0, 2e-9 + (cycles - 0.25) * RIPPLE_PERIOD, step)
    ref = np.where(((time - 2e-9) % RIPPLE_PERIOD < RIPPLE_PERIOD / 2) & (time >= 2e-9), 1.2, 0.0)
    fb = np.where(((time - 2e-9 - lag) % RIPPLE_PERIOD < RIPPLE_PERIOD / 2) & (time >= 2e-9 + lag), 1.2, 0.0)
    return time, ref, fb, 0.6 + 1e-6 * time / RIPPLE_PERIOD


def test_locked_cycles_of_a_lagging_feedback():
    drift, static, moments = pump.locked_cycles(*clocks())
    assert drift == pytest.approx(1e-6, rel=1e-4)
    assert static == pytest.approx(5e-12, abs=1.1e-12)
    assert moments.size == 6
    drift, static, _ = pump.locked_cycles(*clocks(lag=-5e-12))
    assert static == pytest.approx(-5e-12, abs=1.1e-12)


def test_locked_cycles_fail_without_feedback():
    time, ref, fb, vc1 = clocks()
    with pytest.raises(MeasurementError):
        pump.locked_cycles(time, ref, 0 * fb, vc1)
    with pytest.raises(MeasurementError):
        pump.locked_cycles(time[:50000], ref[:50000], fb[:50000], vc1[:50000])
