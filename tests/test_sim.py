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
