import math
import re
from pathlib import Path

import pytest

from ruban import code_map, sim
from ruban.measure import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"
MEASURED = (CASES / "ring_typical.log").read_text()


def log(step=1.2, fine=1.3, base=200.0, run="# ring bench at typical, test map"):
    lines = [run]
    for band in range(8):
        low = base * step ** band
        lines.append(f"f_m{band}_n0_v600 = {low:.4f}")
        lines.append(f"f_m{band}_n31_v600 = {low * fine:.4f}")
    lines.append("f_m4_n16_v350 = 300.00")
    lines.append("fmin_mhz = 200.0")
    return "\n".join(lines) + "\n"


def test_band_ends_and_run_line():
    run, ends = code_map.read(log())
    assert run == "ring bench at typical, test map"
    assert len(ends) == 16
    assert ends[3, 31] == pytest.approx(200.0 * 1.2 ** 3 * 1.3, abs=1e-3)
    assert (4, 16) not in ends


def test_frequency_on_the_straight_line():
    _, ends = code_map.read(log())
    assert code_map.frequency(ends, 0) == pytest.approx(200.0)
    assert code_map.frequency(ends, 31) == pytest.approx(260.0)
    assert code_map.frequency(ends, 32) == pytest.approx(240.0)
    assert code_map.frequency(ends, 32 + 31) == pytest.approx(240.0 * 1.3)
    assert code_map.frequency(ends, 15) == pytest.approx(200.0 * (1 + 0.3 * 15 / 31))


def test_slopes_of_a_known_map():
    _, ends = code_map.read(log(step=1.2, fine=1.3))
    assert code_map.slope_across(ends) == pytest.approx(math.log(1.2) / 32, rel=1e-5)
    for slope in code_map.slopes_within(ends):
        assert slope == pytest.approx(math.log(1.3) / 31, rel=1e-4)


def test_gain_of_a_known_map():
    _, ends = code_map.read(log(step=1.2, fine=1.3))
    gains = code_map.coarse_gains(ends)
    slope = math.log(1.3) / 31
    for divide, sixteenths in gains.items():
        assert sixteenths == round(16 / (8 * divide * slope))
    assert gains[8] == 30
    assert gains[12] == 20
    across, low, high = code_map.loop_gains(ends, gains[12], 12)
    assert across == pytest.approx(1.25 * 96 * math.log(1.2) / 32, rel=1e-4)
    assert low == pytest.approx(high)
    assert high == pytest.approx(1.0, abs=0.03)


def test_steeper_fine_range_halves_the_gain():
    _, shallow = code_map.read(log(fine=1.3))
    _, steep = code_map.read(log(fine=1.3 ** 2))
    for divide in code_map.DIVIDES:
        ratio = code_map.coarse_gains(shallow)[divide] / code_map.coarse_gains(steep)[divide]
        assert ratio == pytest.approx(2.0, abs=0.1)


@pytest.mark.parametrize("band", [2, 6])
def test_steepest_band_sets_the_gain(band):
    text = log(step=1.2, fine=1.3)
    low = 200.0 * 1.2 ** band
    old = f"f_m{band}_n31_v600 = {low * 1.3:.4f}"
    assert old in text
    _, ends = code_map.read(text.replace(old, f"f_m{band}_n31_v600 = {low * 1.5:.4f}"))
    slope = math.log(1.5) / 31
    assert code_map.coarse_gains(ends) == {divide: round(16 / (8 * divide * slope)) for divide in code_map.DIVIDES}
    across, least, most = code_map.loop_gains(ends, 16, 8)
    assert across == pytest.approx(64 * math.log(1.2) / 32, rel=1e-4)
    assert least == pytest.approx(64 * math.log(1.3) / 31, rel=1e-4)
    assert most == pytest.approx(64 * slope, rel=1e-4)


@pytest.mark.parametrize("old, new", [
    ("# ring bench at typical, test map\n", ""),
    ("f_m5_n31_v600", "f_m5_n30_v600"),
    ("f_m0_n0_v600 = 200.0000", "f_m0_n0_v600 = 280.0000"),
    ("f_m3_n0_v600 = 345.6000", "f_m3_n0_v600 = 280.0000"),
    ("f_m7_n0_v600 = 716.6362", "f_m7_n0_v600 = -716.6362"),
    ("f_m1_n0_v600 = 240.0000\n", "f_m1_n0_v600 = 240.0000\nf_m1_n0_v600 = 240.0000\n"),
])
def test_garbled_log_raises(old, new):
    text = log()
    assert old in text
    with pytest.raises(MeasurementError):
        code_map.read(text.replace(old, new))


def test_empty_log_raises():
    with pytest.raises(MeasurementError):
        code_map.read("")


def test_missing_log_fails(tmp_path, capsys):
    assert code_map.main([str(tmp_path / "absent.log"), str(tmp_path / "map.svh")]) == 1
    assert not (tmp_path / "map.svh").exists()


def test_generated_map_is_current():
    run, ends = code_map.read(MEASURED)
    expected = code_map.verilog(run, ends, code_map.SOURCE.relative_to(sim.ROOT))
    assert code_map.TARGET.read_text() == expected


def test_controller_gain_table_follows_the_map():
    _, ends = code_map.read(MEASURED)
    text = (sim.ROOT / "rtl" / "acq.sv").read_text()
    table = {int(divide): int(value) for divide, value in
             re.findall(r"4'd(\d+):\s*gain = \d+'d(\d+);", text)}
    default = re.search(r"default:\s*gain = \d+'d(\d+);", text)
    assert default, "acq.sv has no default gain"
    table.setdefault(12, int(default.group(1)))
    assert table == code_map.coarse_gains(ends)
