from pathlib import Path

import pytest

from ruban import logic, sim
from ruban.measure import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"
PASSED = (CASES / "logic_pass.log").read_text()
FAILED = (CASES / "logic_fail.log").read_text()


WINDOWS_PASSED = {"windows_to_fine_n8": 15, "windows_to_fine_n9": 12, "windows_to_fine_n10": 15,
                  "windows_to_fine_n11": 18, "windows_to_fine_n12": 15, "windows_to_fine": 18}
WINDOWS_FAILED = {"windows_to_fine_n8": 15, "windows_to_fine_n9": 15, "windows_to_fine_n10": 15,
                  "windows_to_fine_n11": 24, "windows_to_fine_n12": 21, "windows_to_fine": 24}


def test_passing_log():
    assert logic.summary(PASSED) == {"cases": 3, "failures": 0, "unknown_outputs": 0, "failed_cases": 0,
                                     **WINDOWS_PASSED}


def test_failing_log():
    assert logic.summary(FAILED) == {"cases": 3, "failures": 2, "unknown_outputs": 4, "failed_cases": 1,
                                     **WINDOWS_FAILED}


@pytest.mark.parametrize("first, last", [(8, 12), (12, 8), (9, 11)])
def test_worst_windows_in_either_order(first, last):
    text = PASSED.replace(f"windows_to_fine_n{first} = {WINDOWS_PASSED[f'windows_to_fine_n{first}']}",
                          f"windows_to_fine_n{first} = 40")
    text = text.replace(f"windows_to_fine_n{last} = {WINDOWS_PASSED[f'windows_to_fine_n{last}']}",
                        f"windows_to_fine_n{last} = 30")
    assert logic.summary(text)["windows_to_fine"] == 40


@pytest.mark.parametrize("old, new", [
    ("end of bench\n", ""),
    ("failures = 0\n", ""),
    ("unknown_outputs = 0\n", ""),
    ("cases = 3\n", "cases = 3\ncases = 3\n"),
    ("cases = 3", "cases = 6"),
    ("cases = 3", "cases = 2"),
    ("failures = 0", "failures = 1"),
    ("unknown_outputs = 0", "unknown_outputs = 0.5"),
    ("unknown_outputs = 0", "unknown_outputs = -1"),
    ("case registers pass", "case registers maybe"),
    ("case registers pass", "case cold_n8 pass"),
    ("windows_to_fine_n10 = 15\n", ""),
    ("windows_to_fine_n12 = 15", "windows_to_fine_n12 = 15.5"),
    ("windows_to_fine_n9 = 12", "windows_to_fine_n9 = -12"),
    ("windows_to_fine_n8 = 15\n", "windows_to_fine_n8 = 15\nwindows_to_fine_n8 = 15\n"),
])
def test_garbled_passing_log_raises(old, new):
    assert old in PASSED
    with pytest.raises(MeasurementError):
        logic.summary(PASSED.replace(old, new))


@pytest.mark.parametrize("old, new", [
    ("failures = 2", "failures = 1"),
    ("failures = 2", "failures = 4"),
    ("case never_locks FAIL", "case never_locks pass"),
])
def test_garbled_failing_log_raises(old, new):
    assert old in FAILED
    with pytest.raises(MeasurementError):
        logic.summary(FAILED.replace(old, new))


def test_empty_log_raises():
    with pytest.raises(MeasurementError):
        logic.summary("")


def test_missing_source_raises(monkeypatch, tmp_path):
    monkeypatch.setattr(logic, "SOURCES", [tmp_path / "absent.sv"])
    with pytest.raises(sim.SimulationError):
        logic.run(tmp_path)


def test_bench_on_the_controller(tmp_path):
    figures = logic.summary(logic.run(tmp_path))
    assert figures["failures"] == 0
    assert figures["unknown_outputs"] == 0
    assert figures["cases"] >= 23
