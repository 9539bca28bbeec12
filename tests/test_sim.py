import pytest

from ruban import sim


def test_corner_takes_passive_sections():
    chosen = sim.corner("slow", res="bcs", cap="bcs")
    assert (chosen["process"], chosen["vdd"], chosen["temp"]) == ("ss", 1.14, 125.0)
    assert (chosen["res"], chosen["cap"], chosen["hbt"]) == ("bcs", "bcs", "wcs")


def test_corner_keeps_its_sections_unless_replaced():
    chosen = sim.corner("fast", temp=125)
    assert (chosen["res"], chosen["cap"], chosen["temp"]) == ("bcs", "bcs", 125.0)


def test_corner_refuses_an_unknown_section():
    with pytest.raises(sim.SimulationError):
        sim.corner("fast", cap="high")


def test_corner_tag_names_every_replacement():
    assert sim.corner_tag("fast", 1.14, 125, "wcs", None) == "fast-1.14V-125C-res_wcs"
    assert sim.corner_tag("slow", res="bcs", cap="bcs") == "slow-res_bcs-cap_bcs"


def parsed(argv):
    import argparse
    parser = argparse.ArgumentParser()
    sim.corner_arguments(parser)
    return parser, parser.parse_args(argv)


def test_chosen_corner_carries_the_replacements(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    chosen, tag = sim.chosen_corner(*parsed(["--corner", "slow", "--res", "bcs", "--cap", "bcs"]))
    assert (chosen["process"], chosen["res"], chosen["cap"]) == ("ss", "bcs", "bcs")
    assert tag == "slow-res_bcs-cap_bcs"


def test_chosen_corner_refuses_replacements_without_a_corner(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(SystemExit):
        sim.chosen_corner(*parsed(["--res", "bcs"]))
    with pytest.raises(SystemExit):
        sim.chosen_corner(*parsed([]))
    with pytest.raises(SystemExit):
        sim.chosen_corner(*parsed(["--corner", "fast", "--cap", "high"]))


def test_failure_lines_find_a_dead_co_simulator_and_the_usual_failures():
    log = "\n".join([
        "Circuit: ruban behavioural loop, cold start",
        "/tmp/cix/main/build/rtl/ruban_ctrl_cosim.vvp: Unable to open input file.",
        "Instance: actrl   Message: Warning: mismatched XSPICE/co-simulator input counts: 22/0.",
        "Error: no such vector ph0",
        "doAnalyses: TRAN:  Timestep too small; time = 5.5e-07",
        "Initial Transient Solution",
    ])
    found = sim.failure_lines(log)
    assert len(found) == 4
    assert found[0].endswith("Unable to open input file.")
    assert sim.failure_lines("Circuit: fine\nNote: Simulation executed from .control section") == []


def test_only_an_urgent_run_keeps_normal_priority():
    assert sim.command("deck.spice", urgent=True) == ["ngspice", "-b", "deck.spice"]
    background = sim.command("deck.spice")
    assert background[:3] == ["nice", "-n", str(sim.BACKGROUND_NICE)]
    assert background[3:] == ["ngspice", "-b", "deck.spice"]
    assert sim.BACKGROUND_NICE > 0
