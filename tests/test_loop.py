import numpy as np
import pytest

from ruban import loop, measure
from ruban.measure import MeasurementError

MV = loop.ring.ACQUISITION_MV


def band_table(ends):
    table = {}
    for band, (low, high) in enumerate(ends):
        table[band, 0, MV] = low
        table[band, 31, MV] = high
    return table


def test_preset_code_interpolates_inside_the_band():
    ends = [(100.0 + 100 * band, 162.0 + 100 * band) for band in range(8)]
    # 131 MHz lies half-way up band 0, so fine code 15.5 rounds to 16
    assert loop.preset_code(band_table(ends), 131.0) == 16
    assert loop.preset_code(band_table(ends), 400.0) == 3 * 32


def test_preset_code_prefers_the_band_that_puts_the_target_mid_range():
    ends = [(300.0, 400.0), (380.0, 480.0)] + [(500.0 + 100 * band, 600.0 + 100 * band) for band in range(6)]
    # 390 MHz is near the top of band 0 and near the bottom of band 1
    assert loop.preset_code(band_table(ends), 390.0) == 28
    ends[0], ends[1] = (300.0, 440.0), (385.0, 485.0)
    assert loop.preset_code(band_table(ends), 390.0) == 20


def test_preset_code_refuses_a_target_out_of_range_and_a_missing_band():
    ends = [(100.0 + 100 * band, 162.0 + 100 * band) for band in range(8)]
    with pytest.raises(MeasurementError):
        loop.preset_code(band_table(ends), 180.0)
    table = band_table(ends)
    del table[5, 31, MV]
    with pytest.raises(KeyError):
        loop.preset_code(table, 131.0)


def test_fit_line_gives_centre_and_relative_gain():
    points = [(450, 570.0), (600, 600.0), (750, 630.0)]
    centre, gain = loop.fit_line(points)
    assert centre == pytest.approx(600e6)
    # 30 MHz over 150 mV is 200 MHz/V, a third of 600 MHz per volt
    assert gain == pytest.approx(200 / 600)


def test_fit_line_refuses_a_falling_or_short_curve():
    with pytest.raises(MeasurementError):
        loop.fit_line([(450, 630.0), (600, 600.0), (750, 570.0)])
    with pytest.raises(MeasurementError):
        loop.fit_line([(600, 600.0)])


def test_lock_voltage_moves_against_a_fast_ring():
    # a ring 5 % fast at 0.6 V with 0.4 per volt needs 0.125 V less
    assert loop.lock_voltage(630e6, 0.4, 600e6) == pytest.approx(0.6 - 0.05 / 0.4 * 600 / 630, rel=1e-9)
    assert loop.lock_voltage(570e6, 0.4, 600e6) > 0.6
    assert loop.lock_voltage(600e6, 0.4, 600e6) == pytest.approx(0.6)


def write_edges(path, time, vectors):
    columns = []
    for vector in vectors:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns))


def test_ring_edges_read_the_phase_column(tmp_path):
    time = np.arange(0, 50e-9, 5e-12)
    phase = 0.6 + 0.6 * np.sin(2 * np.pi * 600e6 * time)
    other = np.zeros_like(time)
    write_edges(tmp_path / "edges.txt", time, [other, other, other, other, phase])
    edges = loop.ring_edges(tmp_path)
    assert edges.size == 30
    assert measure.frequency(edges, 20e-9) == pytest.approx(600e6, rel=1e-4)


def test_ring_edges_refuse_a_file_without_the_phase(tmp_path):
    time = np.arange(0, 50e-9, 5e-12)
    phase = 0.6 + 0.6 * np.sin(2 * np.pi * 600e6 * time)
    write_edges(tmp_path / "edges.txt", time, [phase, phase, phase, phase])
    with pytest.raises(MeasurementError):
        loop.ring_edges(tmp_path)
    with pytest.raises(MeasurementError):
        loop.ring_edges(tmp_path / "missing")


def test_vctrl_change_has_the_sign_of_the_move():
    time = np.linspace(0, 100e-9, 1001)
    rising = 0.5 + time * 1e6
    edges = np.array([20e-9, 40e-9, 60e-9, 80e-9])
    assert loop.vctrl_change(time, rising, edges) == pytest.approx(60e-3)
    assert loop.vctrl_change(time, 1.0 - rising, edges) == pytest.approx(-60e-3)


def test_correction_sign_follows_the_pump_charge():
    lagging = np.array([80e-12, 60e-12, 40e-12, 30e-12])
    assert loop.correction_sign(lagging, 2e-15) == 1
    assert loop.correction_sign(lagging, -2e-15) == -1
    assert loop.correction_sign(-lagging, -2e-15) == 1
    # every pulse of the run counts, the last one too: it ends before the end state
    assert loop.correction_sign(np.array([50e-12, -10e-12, -60e-12, 500e-12]), 1e-15) == 1
    assert loop.correction_sign(np.array([50e-12, -10e-12, -60e-12, 500e-12]), -1e-15) == -1


def test_filter_moves_from_start_and_end_states():
    start = "* saved\n.ic v(vctrl) = 0.600\n.ic v(xcore.vc1) = 0.600\n.ic v(xcore.p0) = 1.1\n"
    end = ".ic v(vctrl) = 0.5996\n.ic v(xcore.vc1) = 6.001e-01\n"
    vc1, vctrl = loop.filter_moves(start, end)
    assert vc1 == pytest.approx(0.1e-3)
    assert vctrl == pytest.approx(-0.4e-3)
    # the end less the start, not the other way round
    assert loop.filter_moves(end, start)[0] == pytest.approx(-0.1e-3)
    with pytest.raises(MeasurementError):
        loop.filter_moves(start, ".ic v(vctrl) = 0.6\n")
    with pytest.raises(MeasurementError):
        loop.filter_moves(start, end + "garbled line\n")


def test_filter_charge_weighs_the_integrating_capacitor():
    # vctrl falls after the last down pulse while vc1, on 25 pF, still gained charge
    charge = loop.filter_charge((0.1e-3, -0.4e-3), 25e-12, 0.65e-12)
    assert charge == pytest.approx(25e-12 * 0.1e-3 - 0.65e-12 * 0.4e-3)
    assert charge > 0
    # the two capacitors are not interchangeable
    assert loop.filter_charge((0.1e-3, -0.4e-3), 0.65e-12, 25e-12) < 0
    with pytest.raises(MeasurementError):
        loop.filter_charge((0.1e-3, -0.4e-3), 0.0, 0.65e-12)


def test_correction_sign_refuses_what_it_cannot_judge():
    with pytest.raises(MeasurementError):
        loop.correction_sign(np.array([50e-12]), 1e-3)
    with pytest.raises(MeasurementError):
        loop.correction_sign(np.array([50e-12, np.nan, 10e-12]), 1e-3)
    with pytest.raises(MeasurementError):
        loop.correction_sign(np.array([50e-12, 20e-12]), 0.0)
    with pytest.raises(MeasurementError):
        loop.correction_sign(np.array([50e-12, 20e-12]), np.inf)


def test_model_error_is_the_largest_difference_in_percent_of_the_step():
    transistor = np.array([500e-12, 200e-12, 50e-12, 10e-12])
    model = np.array([500e-12, 250e-12, 40e-12, 10e-12, 3e-12])
    # 50 ps at the second cycle on a 500 ps step; the model's extra cycle is not compared
    assert loop.model_error(transistor, model) == pytest.approx(10.0)
    assert loop.model_error(model, transistor) == pytest.approx(10.0)
    # the difference of a model with the opposite sign counts in full
    assert loop.model_error(transistor, -transistor) == pytest.approx(200.0)
    # a step of the other sign gives the same percentage
    assert loop.model_error(-transistor, -model) == pytest.approx(10.0)


def test_model_error_refuses_empty_or_zero_step():
    with pytest.raises(MeasurementError):
        loop.model_error(np.array([]), np.array([1e-12]))
    with pytest.raises(MeasurementError):
        loop.model_error(np.array([0.0, 1e-12]), np.array([0.0, 2e-12]))


def test_frequency_drift_reads_a_slowing_ring():
    # 600 MHz for the first 40 ns, then 599.4 MHz: 1000 ppm slower in the last window
    first = np.arange(0, 40e-9, 1 / 600e6)
    second = first[-1] + np.arange(1, 30) / 599.4e6
    edges = np.concatenate([first, second])
    drift = loop.frequency_drift(edges, 80e-9, 40e-9)
    assert drift == pytest.approx(-1e-3, rel=0.02)
    # the same ring speeding up gives the opposite sign
    faster = np.concatenate([np.arange(0, 40e-9, 1 / 599.4e6), 40e-9 + np.arange(1, 30) / 600e6])
    assert loop.frequency_drift(faster, 80e-9, 40e-9) == pytest.approx(1e-3, rel=0.02)
    steady = np.arange(0, 80e-9, 1 / 600e6)
    assert abs(loop.frequency_drift(steady, 80e-9, 40e-9)) < 1e-9


def test_frequency_drift_refuses_short_or_empty_windows():
    edges = np.arange(0, 30e-9, 1 / 600e6)
    with pytest.raises(MeasurementError):
        loop.frequency_drift(edges, 80e-9, 40e-9)
    with pytest.raises(MeasurementError):
        loop.frequency_drift(edges, 30e-9, 0.0)


SAVED = """* Intermediate Transient Solution
* Circuit: ruban loop on transistors, started in lock
* Recorded at simulation time: 2e-07
.ic v(vdd) = 1.2
.ic v(xcore.xring.plate0_0) = 0.742725
.ic v(vctrl) = 0.490497
.ic v(xcore.vc1) = 0.490506
.ic v(xcore.xlpf.xc1.1) = 0.490506
.ic v(b0) = -1.81767e-05
"""


def test_start_state_keeps_every_node():
    lines = loop.start_state(SAVED).splitlines()
    assert lines == [line for line in SAVED.splitlines() if line.startswith(".ic")]


def test_start_state_resets_the_filter_and_leaves_its_inner_nodes_to_the_operating_point():
    lines = loop.start_state(SAVED, "{vstart}").splitlines()
    assert lines == [".ic v(vdd) = 1.2", ".ic v(xcore.xring.plate0_0) = 0.742725", ".ic v(vctrl) = {vstart}",
                     ".ic v(xcore.vc1) = {vstart}", ".ic v(b0) = -1.81767e-05"]
    assert ".ic v(vctrl) = 0.5" in loop.start_state(SAVED, "0.5")


def test_start_state_refuses_a_garbled_or_incomplete_state():
    with pytest.raises(MeasurementError):
        loop.start_state(SAVED.replace("0.742725", "0.74x"))
    with pytest.raises(MeasurementError):
        loop.start_state(SAVED.replace(".ic v(xcore.vc1) = 0.490506\n", ""))
    with pytest.raises(MeasurementError):
        loop.start_state("")


def test_end_error_takes_the_largest_magnitude_of_the_last_five():
    errors = np.array([300e-12, 80e-12, 60e-12, 40e-12, -95e-12, 20e-12, 10e-12, 5e-12])
    assert loop.end_error(errors) == pytest.approx(95e-12)
    assert loop.end_error(-errors) == pytest.approx(95e-12)
    # the first cycles are not judged, and the largest of the last five is found in either order
    assert loop.end_error(np.array([1e-12, 2e-12, 3e-12, 4e-12, 150e-12])) == pytest.approx(150e-12)
    assert loop.end_error(np.array([150e-12, 4e-12, 3e-12, 2e-12, 1e-12])) == pytest.approx(150e-12)


def test_end_error_refuses_a_short_or_broken_run():
    with pytest.raises(MeasurementError):
        loop.end_error(np.array([50e-12, 40e-12, 30e-12, 20e-12]))
    with pytest.raises(MeasurementError):
        loop.end_error(np.array([50e-12, 40e-12, np.nan, 30e-12, 20e-12]))


def test_worst_sign_takes_the_lower_in_either_order():
    assert loop.worst_sign([1, 1]) == 1
    assert loop.worst_sign([1, -1]) == -1
    assert loop.worst_sign([-1, 1]) == -1


def test_worst_sign_refuses_no_sign_or_a_value_that_is_not_a_sign():
    with pytest.raises(MeasurementError):
        loop.worst_sign([])
    with pytest.raises(MeasurementError):
        loop.worst_sign([1, 0])
    with pytest.raises(MeasurementError):
        loop.worst_sign([2, 1])


def test_next_voltage_uses_the_fitted_gain_then_the_secant():
    # 1 % slow at 0.5 V with 0.4 per volt needs 25 mV more
    assert loop.next_voltage([0.5], [594e6], 0.4, 600e6) == pytest.approx(0.5 + (600 / 594 - 1) / 0.4)
    # a secant through two points with 120 MHz/V lands on the target
    assert loop.next_voltage([0.5, 0.52], [594e6, 596.4e6], 0.4, 600e6) == pytest.approx(0.55)
    # a fast ring moves vctrl down
    assert loop.next_voltage([0.5], [606e6], 0.4, 600e6) < 0.5


def test_next_voltage_takes_the_fitted_gain_on_a_falling_secant():
    # a trim of the loop bench at typical (commit 09544ec, not kept): 0.67 mV up read 4 kHz lower
    voltage = loop.next_voltage([0.626826, 0.627499], [599.8603e6, 599.8562e6], 0.379, 600e6)
    assert voltage == pytest.approx(0.627499 + (600 / 599.8562 - 1) / 0.379)
    with pytest.raises(MeasurementError):
        loop.next_voltage([0.5], [594e6], 0.0, 600e6)



C1 = 25e-12
C2 = 0.65e-12
SWEEP_PERIOD = 19.988e-9
SWEEP_EDGES = 10e-9 + SWEEP_PERIOD * np.arange(13)
SWEEP_OFFSETS = -120e-12 + 13e-12 * np.arange(13)


def filter_traces(pulses, tau=15e-9, ripple=1e-3):
    """vctrl and vc1 of a filter given each charge at its reference edge, with 600 MHz ripple on vctrl."""
    time = np.arange(0, 13 * SWEEP_PERIOD + 10e-9, 10e-12)
    total = np.zeros_like(time)
    excess = np.zeros_like(time)
    for edge, charge in zip(SWEEP_EDGES, pulses):
        after = time >= edge
        total[after] += charge
        excess[after] += charge * (1 / C2 - 1 / (C1 + C2)) * np.exp(-(time[after] - edge) / tau)
    vctrl = 0.6 + total / (C1 + C2) + excess
    vc1 = (0.6 * (C1 + C2) + total - C2 * vctrl) / C1
    return time, vctrl + ripple * np.sin(2 * np.pi * 600e6 * time), vc1


def test_cycle_charges_read_each_pulse_through_the_ripple():
    pulses = 20e-6 * (SWEEP_OFFSETS + 27e-12)
    time, vctrl, vc1 = filter_traces(pulses)
    window = 3 / 600e6
    charges = loop.cycle_charges(time, vctrl, vc1, SWEEP_EDGES, C1, C2, window)
    assert charges.size == 11
    assert np.allclose(charges, pulses[1:-1], rtol=0, atol=0.01e-15)
    # vc1 weighed by C2 and vctrl by C1 is not the filter's charge
    swapped = loop.cycle_charges(time, vctrl, vc1, SWEEP_EDGES, C2, C1, window)
    assert not np.allclose(swapped, pulses[1:-1], rtol=0, atol=0.1e-15)


def test_cycle_charges_refuse_a_broken_trace_or_window():
    time, vctrl, vc1 = filter_traces(np.full(13, 1e-15))
    with pytest.raises(MeasurementError):
        loop.cycle_charges(time, vctrl, vc1[:-1], SWEEP_EDGES, C1, C2, 5e-9)
    with pytest.raises(MeasurementError):
        loop.cycle_charges(time, vctrl, vc1, SWEEP_EDGES[:2], C1, C2, 5e-9)
    with pytest.raises(MeasurementError):
        loop.cycle_charges(time, vctrl, vc1, SWEEP_EDGES[::-1], C1, C2, 5e-9)
    with pytest.raises(MeasurementError):
        loop.cycle_charges(time, vctrl, vc1, SWEEP_EDGES + 40e-9, C1, C2, 5e-9)
    with pytest.raises(MeasurementError):
        loop.cycle_charges(time, vctrl, vc1, SWEEP_EDGES, C1, 0.0, 5e-9)
    with pytest.raises(MeasurementError):
        loop.cycle_charges(time, vctrl, vc1, SWEEP_EDGES, C1, C2, 0.0)


def test_zero_charge_offset_finds_the_resting_point():
    offsets = SWEEP_OFFSETS[1:-1]
    assert loop.zero_charge_offset(offsets, 20e-6 * (offsets + 27e-12)) == pytest.approx(-27e-12, abs=1e-15)
    # twice the pump current moves the charge, not the point where it is zero
    assert loop.zero_charge_offset(offsets, 40e-6 * (offsets + 27e-12)) == pytest.approx(-27e-12, abs=1e-15)
    # a curved charge is read between the two cycles around zero
    curved = 20e-6 * (offsets + 27e-12) + 1e5 * (offsets + 27e-12) ** 2
    assert loop.zero_charge_offset(offsets, curved) == pytest.approx(-27e-12, abs=1e-12)
    # a cycle with exactly no charge is the resting point
    exact = 20e-6 * (offsets - offsets[4])
    assert loop.zero_charge_offset(offsets, exact) == pytest.approx(offsets[4], abs=1e-18)
    # a sweep that walks down reads the same point
    assert loop.zero_charge_offset(offsets[::-1], 20e-6 * (offsets[::-1] + 27e-12)) == pytest.approx(-27e-12)


def test_zero_charge_offset_reads_a_sweep_that_stalls_once_the_loop_follows():
    # the loop bench's first sweep at typical (schematic, signoff sim): the offset
    # stops rising near +20 ps while the charge stays positive
    offsets = 1e-12 * np.array([-116.56, -87.59, -60.28, -33.97, -19.18, -4.87, 5.82, 14.01, 19.89, 19.46, 19.61])
    charges = 1e-15 * np.array([-1.892, -1.275, -0.686, -0.159, 0.125, 0.51, 0.749, 0.885, 1.004, 1.011, 1.026])
    static = loop.zero_charge_offset(offsets, charges)
    assert static == pytest.approx(-33.97e-12 + 0.159 / 0.284 * 14.79e-12, abs=0.01e-12)
    # ref and fb swapped at the detector turn every offset round
    with pytest.raises(MeasurementError, match="reversed"):
        loop.zero_charge_offset(-offsets, charges)


def test_zero_charge_offset_refuses_a_reversed_pump_or_an_undecided_sweep():
    offsets = SWEEP_OFFSETS[1:-1]
    charges = 20e-6 * (offsets + 27e-12)
    with pytest.raises(MeasurementError, match="reversed"):
        loop.zero_charge_offset(offsets, -charges)
    with pytest.raises(MeasurementError, match="0 times"):
        loop.zero_charge_offset(offsets, charges + 5e-15)
    noisy = charges.copy()
    noisy[8] = -1e-16
    with pytest.raises(MeasurementError, match="3 times"):
        loop.zero_charge_offset(offsets, noisy)
    with pytest.raises(MeasurementError, match="same offset"):
        loop.zero_charge_offset(np.where(offsets > -30e-12, -20e-12, offsets), charges)
    with pytest.raises(MeasurementError):
        loop.zero_charge_offset(offsets, charges[:-1])
    with pytest.raises(MeasurementError):
        loop.zero_charge_offset(offsets, np.where(offsets > 0, np.nan, charges))


def square(time, edges, vdd=1.2, edge=50e-12, width=5e-9):
    """A train of pulses rising at edges, linear ramps of the given length."""
    points = []
    for start in edges:
        points += [(start - edge / 2, 0.0), (start + edge / 2, vdd),
                   (start + width - edge / 2, vdd), (start + width + edge / 2, 0.0)]
    at, level = np.array(points).T
    return np.interp(time, at, level, left=0.0, right=0.0)


def test_sweep_figures_read_a_written_sweep(tmp_path):
    pulses = 20e-6 * (SWEEP_OFFSETS + 27e-12)
    time, vctrl, vc1 = filter_traces(pulses)
    ref = square(time, SWEEP_EDGES)
    fb = square(time, SWEEP_EDGES + SWEEP_OFFSETS)
    other = np.zeros_like(time)
    write_edges(tmp_path / "edges.txt", time, [ref, fb, vctrl, other, other])
    write_edges(tmp_path / "filter.txt", time, [vctrl, vc1])
    offsets, charges, static = loop.sweep_figures(tmp_path, C1, C2)
    assert np.allclose(offsets, SWEEP_OFFSETS[1:-1], rtol=0, atol=0.05e-12)
    assert np.allclose(charges, pulses[1:-1], rtol=0, atol=0.01e-15)
    assert static == pytest.approx(-27e-12, abs=0.1e-12)

    # fb and ref swapped: fb lags where it led, and the charge no longer fits the offset
    write_edges(tmp_path / "edges.txt", time, [fb, ref, vctrl, other, other])
    with pytest.raises(MeasurementError):
        loop.sweep_figures(tmp_path, C1, C2)


def test_sweep_figures_refuse_a_missing_or_short_filter_file(tmp_path):
    time, vctrl, vc1 = filter_traces(20e-6 * (SWEEP_OFFSETS + 27e-12))
    other = np.zeros_like(time)
    write_edges(tmp_path / "edges.txt", time,
                [square(time, SWEEP_EDGES), square(time, SWEEP_EDGES + SWEEP_OFFSETS), vctrl, other, other])
    with pytest.raises(MeasurementError):
        loop.sweep_figures(tmp_path, C1, C2)
    write_edges(tmp_path / "filter.txt", time, [vctrl])
    with pytest.raises(MeasurementError):
        loop.sweep_figures(tmp_path, C1, C2)


def test_loaded_voltage_raises_vctrl_by_the_shift_over_the_gain():
    assert loop.loaded_voltage(0.6, 0.4, 0.013) == pytest.approx(0.6325)
    assert loop.loaded_voltage(0.6, 0.2, 0.013) == pytest.approx(0.665)
    with pytest.raises(loop.measure.MeasurementError):
        loop.loaded_voltage(0.6, 0.0)
