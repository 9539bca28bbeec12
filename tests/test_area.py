from pathlib import Path

import pytest

from ruban import area
from ruban.measure import MeasurementError

CASES = Path(__file__).parent / "cases"


def sizes():
    return area.cell_sizes((CASES / "area_cells.lef").read_text())


def test_lef_sizes():
    found = sizes()
    assert found["sg13g2_inv_1"] == pytest.approx(1.44 * 3.78e-12)
    assert found["sg13g2_inv_2"] == pytest.approx(1.92 * 3.78e-12)


def test_device_area_by_kind():
    total, count = area.device_area((CASES / "area_cell.spice").read_text(), sizes())
    # two transistors of 1 um2 gate and 2 um2 junctions, 100 um2 of MIM, 10 um2 of rppd, one inverter
    assert total == pytest.approx((2 * 3 + 100 + 10 + 1.44 * 3.78) * 1e-12)
    assert count == 4


def test_unknown_model_or_number_fails():
    with pytest.raises(MeasurementError):
        area.device_area("XQ1 a b c unknown_device w=1u\n", sizes())
    with pytest.raises(MeasurementError):
        area.device_area("XC1 a b cap_cmim w=ten l=1u\n", sizes())
    with pytest.raises(MeasurementError):
        area.device_area(".subckt empty a\n.ends\n", sizes())


def test_core_instances():
    text = "xa vdd vss p0 p4 ph0 phase_buf\nxb vdd vss p1\n+ p5 ph1 phase_buf\nxc vdd vss ring\n"
    counts = area.instances(text, ["phase_buf", "ring"])
    assert counts == {"phase_buf": 2, "ring": 1}
    with pytest.raises(MeasurementError):
        area.instances(text, ["phase_buf", "ring", "sampler"])
