from pathlib import Path

import pytest

from ruban import flow
from ruban.measure import MeasurementError

CASES = Path(__file__).resolve().parent / "cases"
TIMING = (CASES / "flow_timing_slow.log").read_text()
ROUTE = (CASES / "flow_route.log").read_text()
DRC = (CASES / "flow_route_drc.rpt").read_text()
REPORT = (CASES / "flow_report.log").read_text()
FINISH = (CASES / "flow_finish.rpt").read_text()
POWER = (CASES / "flow_power_lock.log").read_text()
BENCH = (CASES / "flow_power_bench.log").read_text()


def test_timing_run():
    assert flow.timing_figures(TIMING) == {"setup": 0.819, "hold": 0.2376}


def test_negative_slack_keeps_its_sign():
    text = TIMING.replace("worst slack min 0.2376", "worst slack min -0.0412")
    assert flow.timing_figures(text)["hold"] == -0.0412


@pytest.mark.parametrize("values, answer", [
    ([0.819, 1.3326], 0.819),
    ([1.3326, 0.819], 0.819),
    ([0.2376, -0.0966], -0.0966),
    ([-0.0966, 0.2376], -0.0966),
])
def test_worst_of_corners(values, answer):
    assert flow.worst(values) == answer


def test_worst_of_nothing_raises():
    with pytest.raises(MeasurementError):
        flow.worst([])


def test_route_log():
    assert flow.route_violations(ROUTE) == 3
    assert flow.antenna_violations(ROUTE) == 2


def test_drc_report():
    assert flow.drc_markers(DRC) == 3
    assert flow.drc_markers("") == 0


def test_final_report_log():
    assert flow.design_area(REPORT) == 43651
    assert flow.cell_count(REPORT) == 19798 - 16492


def test_power():
    assert flow.power(FINISH) == {"slow": 1.06e-2, "fast": 1.62e-2}


def test_activity_power():
    assert flow.activity_power(POWER) == {"watts": 1.3447e-3, "share": 1.0}


def test_unannotated_pins_lower_the_share():
    text = POWER.replace("unannotated     0\nUnannotated pins:\n",
                         "unannotated     2\nUnannotated pins:\n _1021_/Q_N\n _1022_/Q_N\n")
    assert flow.activity_power(text)["share"] == pytest.approx(11450 / 11452, abs=1e-6)


def test_unannotated_majority_raises():
    pins = "".join(f" _{index}_/Y\n" for index in range(11451))
    text = POWER.replace("unannotated     0\nUnannotated pins:\n", f"unannotated 11451\nUnannotated pins:\n{pins}")
    with pytest.raises(MeasurementError):
        flow.activity_power(text)


def test_bench_log():
    figures = flow.bench_figures(BENCH, "lock")
    assert figures["fb_period_ns"] == 20.0
    assert figures["lock_cycles"] == 230
    assert figures["window_cycles"] == 200
    assert figures["trace"][-1] == "trace 234 0c 70 1b c 0100100"


def test_startup_log_needs_no_window_cycles():
    text = BENCH.replace("window_cycles = 200\n", "")
    assert flow.bench_figures(text, "startup")["fb_period_ns"] == 20.0
    with pytest.raises(MeasurementError):
        flow.bench_figures(text, "lock")


def test_outputs_compared():
    rtl = flow.bench_figures(BENCH, "lock")["trace"]
    flow.same_outputs(rtl[:4], rtl)
    flow.same_outputs(rtl, rtl)
    with pytest.raises(MeasurementError):
        flow.same_outputs(rtl[:3] + ["trace 6 0c 70 01 c 1010000"], rtl)
    with pytest.raises(MeasurementError):
        flow.same_outputs(rtl + rtl[-1:], rtl)


def lock_bench(text):
    return flow.bench_figures(text, "lock")


GARBLED = {
    flow.timing_figures: (TIMING, [
        ("worst slack max 0.8190\n", ""),
        ("worst slack min 0.2376\n", ""),
        ("worst slack max 0.8190", "worst slack max INF"),
        ("worst slack min 0.2376\n", "worst slack min 0.2376\nworst slack min 0.2376\n"),
        ("== end\n", ""),
        ("== check_setup\n", "== check_setup\nThere are 3 unclocked register/latch pins.\n"),
        ("== annotation\n", "== annotation\nWarning: 6_final.spef line 12, net _0412_ not found.\n"),
        (" clkload1/Y\n", " clkload1/Y\n _0412_/Y\n"),
        ("Found 2 unannotated drivers.", "Found 3 unannotated drivers."),
        ("Found 0 partially unannotated drivers.\n", ""),
    ]),
    flow.route_violations: (ROUTE, [
        ("Elapsed time:", "elapsed time:"),
        ("[INFO DRT-0198] Complete detail routing.\n", ""),
        ("[INFO DRT-0199]   Number of violations = 3.", "[INFO DRT-0199]   Number of violations = three."),
    ]),
    flow.antenna_violations: (ROUTE, [
        ("Elapsed time:", "elapsed time:"),
        ("[INFO ANT-0002] Found 2 net violations.", "[INFO ANT-0002] Found two net violations."),
    ]),
    flow.design_area: (REPORT, [
        ("Design area 43651 um^2 43% utilization.", ""),
        ("Design area 43651 um^2", "Design area 43,651 um^2"),
    ]),
    flow.cell_count: (REPORT, [
        ("Cell type report:", "Cell report:"),
        ("  Total                                 19798", "  Total                                 19799"),
        ("  Total                                 19798  101657.20\n", ""),
    ]),
    flow.power: (FINISH, [
        ("finish report_power", "finish report_energy"),
        ("Corner: fast\n", ""),
        ("Corner: slow", "Corner: fast"),
        ("1.62e-02 100.0%", "3.24e-02 100.0%"),
        ("Total                  4.75e-03", "Total                  4.75e-0x"),
    ]),
    flow.activity_power: (POWER, [
        ("== end\n", ""),
        ("== power\n", "== power\nWarning 1452: clock fb vcd period 20.000 differs from SDC clock period 5.700\n"),
        ("Annotated 11450 pin activities.", "Annotated 11449 pin activities."),
        ("Annotated 11450 pin activities.\n", ""),
        ("vcd         11450", "vcd         eleven"),
        ("unannotated     0\n", ""),
        ("Unannotated pins:\n", "Unannotated pins:\n _1021_/Q_N\n"),
        ("Power (Watts)", "Power (mW)"),
        ("1.344700e-03 100.0%", "2.689400e-03 100.0%"),
        ("Total                1.121190e-03", "Total                1.121190e-0x"),
        ("Total                1.121190e-03", "Total                1.121190e-03\nTotal                1.121190e-03"),
    ]),
    lock_bench: (BENCH, [
        ("end of bench\n", ""),
        ("failures = 0", "failures = 1"),
        ("failures = 0", "failures = 0\nFAIL lock not held in the window at 7000000"),
        ("fb_rises = 200\n", ""),
        ("fb_rises = 200", "fb_rises = 0"),
        ("window_end_ns = 9651.000", "window_end_ns = 5651.000"),
        ("lock_cycles = 230", "lock_cycles = 230\nlock_cycles = 230"),
        ("trace 234 0c 70 1b c 0100100", "trace 234 0c 70 1b c 01001x0"),
        ("trace 234 0c 70 1b c 0100100", "trace 234 0c 70 1b 0100100"),
    ]),
}


@pytest.mark.parametrize("parser, text, old, new", [
    (parser, text, old, new) for parser, (text, edits) in GARBLED.items() for old, new in edits
])
def test_garbled_report_raises(parser, text, old, new):
    assert old in text
    with pytest.raises(MeasurementError):
        parser(text.replace(old, new))


@pytest.mark.parametrize("parser", list(GARBLED))
def test_empty_report_raises(parser):
    with pytest.raises(MeasurementError):
        parser("")


def test_missing_report_raises(tmp_path):
    with pytest.raises(MeasurementError):
        flow.flow_file(tmp_path, "5_2_route.log")
