import cmath
import math
from pathlib import Path

import numpy as np
import pytest

from ruban import loopgain, supply
from ruban.measure import MeasurementError

CASES = Path(__file__).parent / "cases"
F0 = 600e6
PERIOD = 1 / F0
RIPPLE = 10e6
LOOP = loopgain.Loop(icp=20e-6, r=29e3, c1=25e-12, c2=0.6e-12, kvco=180e6, n=12, f_ref=50e6, delay=10e-9)


def modulated_edges(depth, angle, cycles=240, f0=F0):
    """Rising edges of a ring whose frequency is f0 (1 + depth cos(w t + angle)), phase zero at t = 0."""
    omega = 2 * math.pi * RIPPLE
    time = np.linspace(0, (cycles + 2) / f0, 200 * (cycles + 2))
    turns = f0 * time + f0 * depth * (np.sin(omega * time + angle) - math.sin(angle)) / omega
    return np.interp(np.arange(cycles) + 0.25, turns, time)


def run(ring, delay=30e-12, pin=1.2):
    time = np.linspace(0, ring[-1] + PERIOD, 20 * ring.size)
    return {"ring": ring, "phase": ring + delay, "clock": ring + delay / 2, "time": time, "pin": pin + 0 * time}


# phasors

def test_phasor_of_a_sine_with_offset_and_drift():
    times = np.sort(np.random.default_rng(1).uniform(0, 200e-9, 300))
    values = 3e-12 + 4e-5 * times + 7e-12 * np.cos(2 * math.pi * RIPPLE * times + 0.6)
    assert supply.phasor(times, values, RIPPLE) == pytest.approx(7e-12 * cmath.exp(0.6j), abs=1e-16)


def test_phasor_of_a_sine_is_minus_j():
    times = np.linspace(0, 200e-9, 400)
    assert supply.phasor(times, 0.01 * np.sin(2 * math.pi * RIPPLE * times), RIPPLE) == pytest.approx(-0.01j, abs=1e-9)


def test_phasor_needs_a_whole_period_and_finite_input():
    times = np.linspace(0, 50e-9, 100)
    with pytest.raises(MeasurementError):
        supply.phasor(times, np.cos(2 * math.pi * RIPPLE * times), RIPPLE)
    times = np.linspace(0, 200e-9, 100)
    values = np.cos(2 * math.pi * RIPPLE * times)
    values[5] = np.nan
    with pytest.raises(MeasurementError):
        supply.phasor(times, values, RIPPLE)
    with pytest.raises(MeasurementError):
        supply.phasor(times, values[:-1], RIPPLE)


# frequency modulation from edge times

def test_known_frequency_modulation_from_the_edges():
    clean = run(modulated_edges(0, 0))
    rippled = run(modulated_edges(0.01, 0.4))
    parts = supply.modulation(clean, rippled, PERIOD)
    assert supply.relative_deviation(parts["ring"]) == pytest.approx(0.01 * cmath.exp(0.4j), rel=2e-3)


def test_swapped_runs_turn_the_deviation_over():
    clean = run(modulated_edges(0, 0))
    rippled = run(modulated_edges(0.01, 0.4))
    parts = supply.modulation(rippled, clean, PERIOD)
    assert supply.relative_deviation(parts["ring"]) == pytest.approx(-0.01 * cmath.exp(0.4j), rel=1e-2)


def test_buffer_delay_and_supply_phasors():
    ring = modulated_edges(0, 0)
    omega = 2 * math.pi * RIPPLE
    rippled = run(ring, delay=30e-12 - 5e-12 * np.sin(omega * ring))
    rippled["pin"] = 1.2 + 0.01 * np.sin(omega * rippled["time"])
    parts = supply.modulation(run(ring), rippled, PERIOD)
    assert parts["ring"] == pytest.approx(0, abs=1e-18)
    assert parts["phase"] == pytest.approx(5e-12j, abs=1e-15)
    assert parts["clock"] == pytest.approx(2.5e-12j, abs=1e-15)
    assert parts["pin"] == pytest.approx(-0.01j, abs=1e-6)


def test_edges_pair_in_order_whichever_run_is_longer():
    ring = modulated_edges(0.01, 0)
    clean = modulated_edges(0, 0)
    for first, second in ((clean, ring[:-1]), (clean[:-1], ring)):
        times, moved = supply.shifts(first, second, PERIOD)
        assert times == pytest.approx(second[:ring.size - 1])
        assert moved == pytest.approx(second[:ring.size - 1] - first[:ring.size - 1])


def test_edges_pair_past_a_quarter_period_of_shift():
    clean = np.arange(120) * PERIOD
    later = clean + 0.6 * PERIOD * np.arange(120) / 119
    times, moved = supply.shifts(clean, later, PERIOD)
    assert moved[-1] == pytest.approx(0.6 * PERIOD)


def test_a_missing_edge_fails_the_pairing():
    clean = modulated_edges(0, 0)
    with pytest.raises(MeasurementError):
        supply.shifts(clean, np.delete(clean, 50), PERIOD)
    with pytest.raises(MeasurementError):
        supply.shifts(clean, clean[:-2], PERIOD)
    with pytest.raises(MeasurementError):
        supply.shifts(clean, clean[::-1], PERIOD)


def test_follow_gives_each_edge_its_buffer_delay():
    ring = np.arange(10) * PERIOD
    edges, delays = supply.follow(ring, ring[:-1] + 40e-12, PERIOD)
    assert edges.size == 9
    assert delays == pytest.approx(np.full(9, 40e-12))


def test_follow_fails_on_a_missing_buffer_edge():
    ring = np.arange(10) * PERIOD
    with pytest.raises(MeasurementError):
        supply.follow(ring, np.delete(ring + 40e-12, 4), PERIOD)
    with pytest.raises(MeasurementError):
        supply.follow(ring, np.array([]), PERIOD)


# gain and loop

def test_gain_cancels_a_linear_drift():
    kvco, step, drift = 200e6, 0.05, 0.5e6
    low, high, low_again = 600e6 - kvco * step, 600e6 + kvco * step + drift, 600e6 - kvco * step + 2 * drift
    gain, centre = supply.drift_free_gain(low, high, low_again, step)
    assert gain == pytest.approx(kvco)
    assert centre == pytest.approx(600e6 + drift)


def test_gain_must_rise_with_vctrl():
    with pytest.raises(MeasurementError):
        supply.drift_free_gain(610e6, 590e6, 610e6, 0.05)


def test_error_transfer_and_tracking_add_up_to_one():
    for frequency in (1e5, 2e6, 10e6):
        error = supply.error_transfer(LOOP, frequency)
        assert error + loopgain.closed_loop(LOOP, frequency) / LOOP.n == pytest.approx(1)
    assert abs(supply.error_transfer(LOOP, 1e4)) < 1e-3
    assert abs(supply.error_transfer(LOOP, 1e9)) == pytest.approx(1, abs=1e-3)


def test_output_error_of_each_part():
    parts = {"ring": 100e-12, "phase": 10e-12j, "clock": 4e-12}
    assert supply.output_error(parts, 1) == pytest.approx(100e-12 + 10e-12j)
    assert supply.output_error(parts, 0) == pytest.approx(10e-12j - 4e-12)
    assert supply.peak_to_peak(supply.output_error(parts, 0.5)) == pytest.approx(2 * abs(48e-12 + 10e-12j))


# reading a run

def test_read_run_gives_the_edges():
    found = supply.read_run(CASES / "supply_run", 1.2)
    assert found["ring"] == pytest.approx([0.25e-9, 1.25e-9], abs=1e-13)
    assert found["phase"] == pytest.approx([0.30e-9, 1.30e-9], abs=1e-13)
    assert found["clock"] == pytest.approx([0.35e-9, 1.35e-9], abs=1e-13)


def test_read_run_fails_on_garbled_missing_or_stray_input(tmp_path):
    with pytest.raises(MeasurementError):
        supply.read_run(CASES / "supply_garbled", 1.2)
    with pytest.raises(MeasurementError):
        supply.read_run(tmp_path, 1.2)
    with pytest.raises(MeasurementError):
        supply.read_run(CASES / "supply_run", 1.0)


# probes of the ring

def settling_run(folder, cycles, start=1.2, settle_cycles=4.0):
    """A supply.txt whose ring starts at start times F0 and settles to F0 with a time constant in cycles."""
    folder.mkdir()
    time = np.linspace(0, cycles * PERIOD, 200 * cycles)
    tau = settle_cycles * PERIOD
    turns = F0 * time + F0 * (start - 1) * tau * (1 - np.exp(-time / tau))
    p0 = 0.6 + 0.6 * np.sin(2 * math.pi * turns)
    columns = [p0, 1.2 - p0, p0, p0, 1.2 + 0 * time]
    np.savetxt(folder / "supply.txt", np.column_stack([value for column in columns for value in (time, column)]))
    return folder


def test_probe_waits_for_the_ring_to_settle(tmp_path, monkeypatch):
    ring = supply.Ring(tmp_path, {"vdd": 1.2})
    asked = []

    def run(code, vctrl, cycles, steps, ripple=0.0, name=None, keep=True):
        asked.append(cycles)
        return settling_run(tmp_path / f"run{len(asked)}", cycles)

    monkeypatch.setattr(ring, "run", run)
    assert ring.frequency(208, 0.6, 8) == pytest.approx(F0, rel=1e-3)
    assert asked == [supply.PROBE_SETTLE_CYCLES + supply.phases.PROBE_COUNTED]
    # a run of eight cycles reads the settling ring over 3 % fast
    folder = settling_run(tmp_path / "short", 8)
    assert supply.measure.frequency(supply.read_run(folder, 1.2)["ring"], start=4.5 * PERIOD) > 1.03 * F0
