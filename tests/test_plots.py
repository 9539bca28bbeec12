import pytest

from ruban import plots
from ruban.measure import MeasurementError


def ring_log(tmp_path, skip=None):
    lines = ["cpu_s = 12"]
    for band in range(plots.BANDS):
        for fine in (0, 16, 31):
            if (band, fine) != skip:
                lines.append(f"f_m{band}_n{fine}_v600 = {300 + 100 * band + 2 * fine:.2f}")
        lines.append(f"f_m{band}_n16_v500 = {250 + 100 * band:.2f}")
    path = tmp_path / "command.log"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_tuning_curves_take_the_acquisition_control_only(tmp_path):
    points = plots.ring_points(ring_log(tmp_path))
    assert points[3, 31, 600] == pytest.approx(662.0)
    assert points[3, 16, 500] == pytest.approx(550.0)
    curves = plots.tuning_curves(points)
    fine, mhz = curves[7]
    assert list(fine) == [0, 16, 31]
    assert list(mhz) == pytest.approx([1000.0, 1032.0, 1062.0])


def test_tuning_curves_need_both_ends_of_every_band(tmp_path):
    points = plots.ring_points(ring_log(tmp_path, skip=(5, 31)))
    with pytest.raises(MeasurementError):
        plots.tuning_curves(points)
    with pytest.raises(MeasurementError):
        plots.ring_points(tmp_path / "missing.log")


def test_lock_transient_needs_its_run(tmp_path):
    with pytest.raises(MeasurementError):
        plots.lock_transient(tmp_path)
    with pytest.raises(MeasurementError):
        plots.bench_log(tmp_path, "ring", "typical")
