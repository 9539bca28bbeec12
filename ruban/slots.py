"""Run slots: how many ngspice runs of every bench on this machine simulate at once.

A whole run of .ci/run starts more runs than there are cores, and a core
shared by two single-thread runs does about a tenth less work than one
running alone. A run therefore waits for one of a fixed count of slots,
first come first served, in a folder that every bench and every copy of the
project on the machine shares. An urgent run never waits: it takes a free
slot where there is one and runs without one where there is none.

A slot is a file named by the ticket and process of its holder. The files of
a process that has ended count for nothing and are removed by the next run
that looks.
"""

import fcntl
import os
import time
from contextlib import contextmanager
from pathlib import Path

POLL_SECONDS = 0.5


def alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


class Slots:
    """count slots under folder; waiters are served in the order of their tickets."""

    def __init__(self, folder, count):
        if count < 1:
            raise ValueError(f"{count} run slots; at least one is needed")
        self.folder = Path(folder)
        self.count = count
        self.folder.mkdir(parents=True, exist_ok=True)

    @contextmanager
    def locked(self):
        with open(self.folder / "lock", "w") as handle:
            fcntl.flock(handle, fcntl.LOCK_EX)
            yield

    def entries(self, prefix):
        """(ticket, pid, path) of the live files that start with prefix, oldest ticket first; dead ones are removed."""
        found = []
        for path in self.folder.glob(f"{prefix}-*"):
            try:
                _, ticket, pid = path.name.split("-")
                ticket, pid = int(ticket), int(pid)
            except ValueError:
                continue
            if alive(pid):
                found.append((ticket, pid, path))
            else:
                path.unlink(missing_ok=True)
        return sorted(found)

    def ticket(self):
        counter = self.folder / "counter"
        number = int(counter.read_text() or 0) + 1 if counter.exists() else 1
        counter.write_text(str(number))
        return number

    def try_take(self, ticket, urgent):
        """Take a slot for the ticket where its turn has come; True once the run may start."""
        running = self.entries("run")
        free = len(running) < self.count
        waiting = self.entries("wait")
        first = not waiting or waiting[0][0] == ticket
        pid = os.getpid()
        if urgent or (free and first):
            (self.folder / f"wait-{ticket}-{pid}").unlink(missing_ok=True)
            if free:
                (self.folder / f"run-{ticket}-{pid}").touch()
                return True, ticket
            return True, None
        return False, None

    @contextmanager
    def slot(self, urgent=False):
        """Hold a slot while the block runs; an urgent block holds one only where one is free."""
        pid = os.getpid()
        with self.locked():
            ticket = self.ticket()
            (self.folder / f"wait-{ticket}-{pid}").touch()
        held = None
        try:
            while True:
                with self.locked():
                    started, held = self.try_take(ticket, urgent)
                if started:
                    break
                time.sleep(POLL_SECONDS)
            yield held is not None
        finally:
            (self.folder / f"wait-{ticket}-{pid}").unlink(missing_ok=True)
            if held is not None:
                (self.folder / f"run-{held}-{pid}").unlink(missing_ok=True)
