import os
import subprocess
import threading

import pytest

from ruban import sim, slots


def waiting(shared):
    """A ticket with its waiting file, as slot() makes it."""
    with shared.locked():
        ticket = shared.ticket()
    (shared.folder / f"wait-{ticket}-{os.getpid()}").touch()
    return ticket


def dead_pid():
    process = subprocess.Popen(["true"])
    process.wait()
    return process.pid


def test_waiters_are_served_in_ticket_order(tmp_path):
    shared = slots.Slots(tmp_path, 1)
    first, second, third = waiting(shared), waiting(shared), waiting(shared)
    # the third cannot pass the second, and the second must wait for the first
    assert shared.try_take(third, False) == (False, None)
    assert shared.try_take(first, False) == (True, first)
    assert shared.try_take(second, False) == (False, None)
    (tmp_path / f"run-{first}-{os.getpid()}").unlink()
    assert shared.try_take(third, False) == (False, None)
    assert shared.try_take(second, False) == (True, second)


def test_every_free_slot_is_taken_before_anyone_waits(tmp_path):
    shared = slots.Slots(tmp_path, 2)
    first, second, third = waiting(shared), waiting(shared), waiting(shared)
    assert shared.try_take(first, False)[0]
    assert shared.try_take(second, False)[0]
    assert shared.try_take(third, False) == (False, None)


def test_an_urgent_run_starts_without_a_slot_when_none_is_free(tmp_path):
    shared = slots.Slots(tmp_path, 1)
    first, urgent = waiting(shared), waiting(shared)
    assert shared.try_take(first, False) == (True, first)
    assert shared.try_take(urgent, True) == (True, None)
    assert not list(tmp_path.glob(f"wait-{urgent}-*"))


def test_an_urgent_run_takes_a_free_slot_ahead_of_older_waiters(tmp_path):
    shared = slots.Slots(tmp_path, 1)
    older, urgent = waiting(shared), waiting(shared)
    assert shared.try_take(urgent, True) == (True, urgent)
    assert shared.try_take(older, False) == (False, None)


def test_files_of_an_ended_process_hold_nothing(tmp_path):
    shared = slots.Slots(tmp_path, 1)
    gone = dead_pid()
    (tmp_path / f"run-1-{gone}").touch()
    (tmp_path / f"wait-2-{gone}").touch()
    (tmp_path / "counter").write_text("2")
    mine = waiting(shared)
    assert mine == 3
    assert shared.try_take(mine, False) == (True, mine)
    assert not (tmp_path / f"run-1-{gone}").exists()
    assert not (tmp_path / f"wait-2-{gone}").exists()


def test_slot_blocks_a_second_run_until_the_first_ends(tmp_path, monkeypatch):
    monkeypatch.setattr(slots, "POLL_SECONDS", 0.01)
    shared = slots.Slots(tmp_path, 1)
    order = []

    def second():
        with shared.slot():
            order.append("second")

    with shared.slot() as held:
        assert held
        worker = threading.Thread(target=second)
        worker.start()
        worker.join(0.3)
        assert worker.is_alive()
        order.append("first")
    worker.join(5)
    assert order == ["first", "second"]
    assert not list(tmp_path.glob("run-*")) and not list(tmp_path.glob("wait-*"))


def test_no_slots_is_refused(tmp_path):
    with pytest.raises(ValueError):
        slots.Slots(tmp_path, 0)


@pytest.mark.parametrize("setting", ["many", "0", "-2", "1.5"])
def test_a_garbled_slot_count_fails(setting, monkeypatch, tmp_path):
    monkeypatch.setenv("RUBAN_RUN_SLOTS", setting)
    monkeypatch.setenv("RUBAN_RUN_SLOTS_DIR", str(tmp_path))
    with pytest.raises(sim.SimulationError):
        sim.run_slots()


def test_slots_follow_the_setting(monkeypatch, tmp_path):
    monkeypatch.setenv("RUBAN_RUN_SLOTS_DIR", str(tmp_path))
    monkeypatch.setenv("RUBAN_RUN_SLOTS", "3")
    assert sim.run_slots().count == 3
    monkeypatch.setenv("RUBAN_RUN_SLOTS", "off")
    assert sim.run_slots() is None
    monkeypatch.delenv("RUBAN_RUN_SLOTS")
    assert sim.run_slots().count == len(os.sched_getaffinity(0))
