"""Runs kept by the content of their deck and of every file that they read.

ngspice in one thread gives the same output for the same deck, models and
inputs. Subcircuits that a deck defines but never reaches, comments and
repeated definitions are left out of the key, so an edited cell changes the
key of exactly the runs that hold it.
"""

import fcntl
import hashlib
import os
import re
import shutil
from pathlib import Path

# files ngspice itself writes in the run folder
WRITTEN_BY_RUN = {"deck.spice", ".spiceinit"}
INCLUDE = re.compile(r"^\s*\.(?:include|inc|lib)\s+['\"]?([^\s'\"]+)", re.I | re.M)
OSDI_LINE = re.compile(r"^\s*osdi\s+['\"]?([^\s'\"]+)", re.I | re.M)
ABSOLUTE = re.compile(r"(?<![\w.])(/[\w.+-]+(?:/[\w.+-]+)+)")
TOKEN = re.compile(r"[\s()=,{}']+")


DIGESTS = {}


def file_digest(path, roots):
    """Digest of a file with the project's own folders named by tag, and the files that it includes."""
    stat = path.stat()
    memo = (path, stat.st_size, stat.st_mtime_ns, tuple(roots))
    if memo not in DIGESTS:
        data = neutral(path.read_bytes(), roots)
        nested = []
        if b"\0" not in data[:4096]:
            nested = INCLUDE.findall(data.decode(errors="replace"))
        DIGESTS[memo] = (hashlib.sha256(data).hexdigest(), nested)
    return DIGESTS[memo]


def neutral(data, roots):
    for path, tag in roots:
        data = data.replace(path.encode(), tag.encode())
    return data


class Key:
    """Digest of one run: its deck, the run folder's inputs and every file they name."""

    def __init__(self, folder, roots):
        # longest first, so that a folder inside the project is named before the project
        self.roots = sorted(((str(path), tag) for path, tag in roots), key=lambda pair: -len(pair[0]))
        self.folder_roots = [(str(Path(folder).resolve()), "@RUN@"), *self.roots]
        self.digest = hashlib.sha256()
        self.seen = set()

    def add(self, label, data):
        self.digest.update(f"{label}\0{len(data)}\0".encode())
        self.digest.update(data)

    def add_local(self, label, data):
        """Data from the run's own folder or deck, with the folder itself named by tag."""
        self.add(label, neutral(data, self.folder_roots))

    def add_file(self, path):
        try:
            resolved = Path(path).resolve(strict=True)
        except (FileNotFoundError, RuntimeError):
            self.add_local("missing", str(path).encode())
            return
        if resolved in self.seen or not resolved.is_file():
            return
        self.seen.add(resolved)
        digest, nested = file_digest(resolved, self.roots)
        self.add_local("file", str(path).encode())
        self.add("content", digest.encode())
        for name in nested:
            self.add_file(resolved.parent / name)

    def hexdigest(self):
        return self.digest.hexdigest()


def joined_lines(text):
    """Lines of a netlist with each continuation line joined to the line before it."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def used_netlist(text):
    """A deck's lines without comments, with only the subcircuits it reaches, each definition once."""
    lines = joined_lines(text)
    body, definitions, current = [], {}, None
    for line in lines[1:]:
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        lower = stripped.lower()
        if lower.startswith(".subckt"):
            current = [stripped]
            definitions.setdefault(lower.split()[1], []).append(current)
            continue
        if current is not None:
            current.append(stripped)
            if lower.startswith(".ends"):
                current = None
            continue
        body.append(stripped)

    # a subcircuit is kept once its name appears as a word in anything kept
    words = {word for line in body for word in TOKEN.split(line.lower())}
    kept, growing = [], True
    while growing:
        growing = False
        for name, blocks in definitions.items():
            if name in kept or name not in words:
                continue
            kept.append(name)
            growing = True
            for block in blocks:
                for line in block[1:]:
                    words.update(TOKEN.split(line.lower()))

    text_kept = list(body)
    for name in sorted(kept):
        unique = []
        for block in definitions[name]:
            if block not in unique:
                unique.append(block)
        for block in unique:
            text_kept += block
    return "\n".join(text_kept) + "\n"


def run_key(deck_text, spiceinit_text, folder, roots, simulator=None):
    """Key of a run from its simulator, its deck, its .spiceinit, the inputs already in its folder and the files they name."""
    folder = Path(folder)
    key = Key(folder, roots)
    if simulator is not None:
        key.add("simulator", file_digest(Path(simulator).resolve(strict=True), key.roots)[0].encode())
    key.add_local("deck", used_netlist(deck_text).encode())
    key.add_local("spiceinit", spiceinit_text.encode())
    texts = [deck_text, spiceinit_text]
    for path in sorted(folder.iterdir()):
        if not path.is_file() or path.name in WRITTEN_BY_RUN:
            continue
        data = path.read_bytes()
        key.add_local("input", path.name.encode())
        key.add_local("input content", data)
        if b"\0" not in data[:4096]:
            texts.append(data.decode(errors="replace"))

    # every absolute path and every include that the deck or its inputs name
    named = set()
    for text in texts:
        named.update(ABSOLUTE.findall(text))
        named.update(INCLUDE.findall(text) + OSDI_LINE.findall(text))
    for name in sorted(named):
        path = Path(name) if os.path.isabs(name) else folder / name
        if path.is_file() and path.parent.resolve() != folder.resolve():
            key.add_file(path)
    return key.hexdigest()


class Cache:
    """Kept runs under one folder, one sub-folder a key, written whole or not at all."""

    def __init__(self, root):
        self.root = Path(root)

    def entry(self, key):
        return self.root / key[:2] / key

    def lock(self, key):
        """An exclusive lock on the key, held while the run is looked up, made and kept."""
        path = self.entry(key).with_suffix(".lock")
        path.parent.mkdir(parents=True, exist_ok=True)
        handle = open(path, "w")
        fcntl.flock(handle, fcntl.LOCK_EX)
        return handle

    def restore(self, key, folder, log_name):
        """Copy a kept run's files into the folder and return its log, or None where none is kept whole."""
        entry = self.entry(key)
        log = entry / log_name
        if not (entry / "complete").is_file() or not log.is_file():
            return None
        listed = (entry / "complete").read_text().splitlines()
        if any(not (entry / name).is_file() for name in listed):
            return None
        for name in listed:
            shutil.copyfile(entry / name, Path(folder) / name)
        return log.read_text()

    def keep(self, key, folder, before):
        """Keep the files the run wrote or changed in the folder, under the key."""
        folder = Path(folder)
        entry = self.entry(key)
        staging = entry.with_name(entry.name + f".{os.getpid()}.part")
        if staging.exists():
            shutil.rmtree(staging)
        written = []
        for path in sorted(folder.iterdir()):
            name = path.name
            if not path.is_file() or name in WRITTEN_BY_RUN:
                continue
            stat = path.stat()
            if before.get(name) == (stat.st_size, stat.st_mtime_ns):
                continue
            staging.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(path, staging / name)
            written.append(name)
        staging.mkdir(parents=True, exist_ok=True)
        (staging / "complete").write_text("".join(f"{name}\n" for name in written))
        if entry.exists():
            shutil.rmtree(entry)
        os.rename(staging, entry)


def snapshot(folder):
    """Size and time of each file in the folder, to tell what a run writes."""
    folder = Path(folder)
    return {path.name: (path.stat().st_size, path.stat().st_mtime_ns) for path in folder.iterdir() if path.is_file()}
