import subprocess

import pytest

from ruban import runcache, sim

DECK = """* divider
.include {part}
vin a 0 1
x1 a 0 half
.control
tran 1n 10n
wrdata out.txt v(x1.m)
.endc
.end
"""

PART = """.subckt half top bottom
r1 top m 1k
r2 m bottom {lower}
.ends half
.subckt spare a b
r1 a b 1k
.ends spare
"""


@pytest.fixture
def cached(tmp_path, monkeypatch):
    monkeypatch.setenv("RUBAN_RUN_CACHE_DIR", str(tmp_path / "runs"))
    monkeypatch.delenv("RUBAN_RUN_CACHE", raising=False)
    part = tmp_path / "part.spice"
    part.write_text(PART.format(lower="1k"))
    return tmp_path, part


def level(folder):
    return float((folder / "out.txt").read_text().split()[-1])


def no_simulator(monkeypatch):
    def refuse(*args, **kwargs):
        raise AssertionError("ngspice ran for a kept run")
    monkeypatch.setattr(subprocess, "run", refuse)


def test_same_deck_in_another_folder_is_taken_from_the_kept_run(cached, monkeypatch):
    tmp_path, part = cached
    deck = DECK.format(part=part)
    sim.run(deck, tmp_path / "first")
    assert level(tmp_path / "first") == pytest.approx(0.5)

    no_simulator(monkeypatch)
    log = sim.run(deck, tmp_path / "second")
    assert level(tmp_path / "second") == pytest.approx(0.5)
    assert log == (tmp_path / "first" / "ngspice.log").read_text()


def test_a_changed_include_is_simulated_again(cached):
    tmp_path, part = cached
    deck = DECK.format(part=part)
    sim.run(deck, tmp_path / "first")
    part.write_text(PART.format(lower="3k"))
    sim.run(deck, tmp_path / "second")
    assert level(tmp_path / "second") == pytest.approx(0.75)


def test_a_changed_input_in_the_folder_is_simulated_again(cached):
    tmp_path, part = cached
    part.unlink()
    deck = DECK.format(part="part.spice")
    for name, lower, expected in (("first", "1k", 0.5), ("second", "3k", 0.75)):
        folder = tmp_path / name
        folder.mkdir()
        (folder / "part.spice").write_text(PART.format(lower=lower))
        sim.run(deck, folder)
        assert level(folder) == pytest.approx(expected)


def test_a_failed_run_is_not_kept(cached, monkeypatch):
    tmp_path, part = cached
    deck = DECK.format(part=part).replace("x1 a 0 half", "x1 a 0 missing_cell")
    with pytest.raises(sim.SimulationError):
        sim.run(deck, tmp_path / "first")
    no_simulator(monkeypatch)
    with pytest.raises(AssertionError, match="ngspice ran"):
        sim.run(deck, tmp_path / "second")


def test_a_kept_run_missing_a_file_is_simulated_again(cached):
    tmp_path, part = cached
    deck = DECK.format(part=part)
    sim.run(deck, tmp_path / "first")
    kept = [path for path in (tmp_path / "runs").rglob("out.txt")]
    assert len(kept) == 1
    kept[0].unlink()
    sim.run(deck, tmp_path / "second")
    assert level(tmp_path / "second") == pytest.approx(0.5)


def test_switched_off_every_run_is_simulated(cached, monkeypatch):
    tmp_path, part = cached
    monkeypatch.setenv("RUBAN_RUN_CACHE", "off")
    deck = DECK.format(part=part)
    sim.run(deck, tmp_path / "first")
    assert not (tmp_path / "runs").exists()


def test_key_ignores_unused_cells_comments_and_repeats(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    base = "* title\nx1 a 0 outer\n.subckt outer a b\nx2 a b inner\n.ends\n.subckt inner a b\nr1 a b 1k\n.ends\n"
    spare = base + "* a comment\n.subckt spare a b\nr1 a b 2k\n.ends\n.subckt inner a b\nr1 a b 1k\n.ends\n"
    nested = base.replace("r1 a b 1k", "r1 a b 2k")

    def key(text):
        return runcache.run_key(text, "", folder, [])

    assert key(base) == key(spare)
    assert key(base) != key(nested)


def test_key_names_the_run_folder_and_project_by_tag(tmp_path):
    keys = []
    for name in ("one", "two"):
        folder = tmp_path / name
        folder.mkdir()
        keys.append(runcache.run_key(f"* t\n.include {folder}/x.spice\n", "", folder, []))
    assert keys[0] == keys[1]


def test_runs_of_one_key_side_by_side_simulate_once(cached, monkeypatch):
    from concurrent.futures import ThreadPoolExecutor

    tmp_path, part = cached
    deck = DECK.format(part=part)
    calls = []
    real = subprocess.run

    def counted(*args, **kwargs):
        calls.append(args)
        return real(*args, **kwargs)

    monkeypatch.setattr(subprocess, "run", counted)
    with ThreadPoolExecutor(max_workers=3) as pool:
        list(pool.map(lambda name: sim.run(deck, tmp_path / name), ["a", "b", "c"]))
    assert len(calls) == 1
    assert all(level(tmp_path / name) == pytest.approx(0.5) for name in "abc")


def test_another_simulator_is_another_key(tmp_path):
    (tmp_path / "run").mkdir()
    one, other = tmp_path / "one", tmp_path / "other"
    one.write_bytes(b"\x7fELF one")
    other.write_bytes(b"\x7fELF two")
    keys = [runcache.run_key(DECK, "", tmp_path / "run", [], path) for path in (one, other, one)]
    assert keys[0] != keys[1]
    assert keys[0] == keys[2]


def test_kept_runs_lie_outside_the_project(monkeypatch, tmp_path):
    monkeypatch.delenv("RUBAN_RUN_CACHE_DIR", raising=False)
    monkeypatch.delenv("RUBAN_RUN_CACHE", raising=False)
    monkeypatch.setenv("XDG_CACHE_HOME", str(tmp_path / "cache"))
    (tmp_path / "run").mkdir()
    cache = sim.run_cache(tmp_path / "run")
    assert cache.root == tmp_path / "cache" / "ruban" / "runs"
    assert not cache.root.is_relative_to(sim.ROOT)
