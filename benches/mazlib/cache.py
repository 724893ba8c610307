"""Results of a deterministic bench step, kept by the content of its inputs.

The lane and the model bench both fit the sub-receiver model at each
corner, from the same cells, header and bench sources. The first run at a
corner makes the fit and keeps it under build/cache, named by a hash of
every input; the other takes it from there. A lock makes a second run wait
for the first, so two runs of one fit never overlap. Any change to a cell,
the corner's header or a bench source changes the name, so a kept result
is only ever read for the same inputs.
"""

import fcntl
import hashlib
import json
import shutil
import time
from contextlib import contextmanager
from pathlib import Path

from . import bench, operating

CACHE = bench.ROOT / "build" / "cache"

# Bench sources that a kept step may read, hashed with the cells and header
SOURCES = ("benches", "circuits", "channel")
SUFFIXES = (".py", ".sp", ".sv", ".v", ".txt", ".toml", ".json")


class CacheError(bench.BenchError):
    pass


def cell_closure(netlist_text, cells):
    """Text of each named subcircuit and of every subcircuit below it, sorted by name."""
    subckts = operating.read_subckts(netlist_text)
    found, todo = {}, [cell.lower() for cell in cells]
    while todo:
        name = todo.pop()
        if name in found:
            continue
        if name not in subckts:
            raise CacheError(f"the netlist has no subcircuit {name}")
        found[name] = subckts[name]
        todo += [inst.cell for inst in subckts[name].instances if inst.cell in subckts]
    return sorted(found)


def _subckt_texts(netlist_text):
    """Source text of every subcircuit, by lower-case name."""
    texts, name, lines = {}, None, []
    for line in netlist_text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            name, lines = words[1].lower(), [line]
        elif name is not None:
            lines.append(line)
            if words and words[0].lower() == ".ends":
                texts[name] = "\n".join(lines)
                name = None
    return texts


def key(step, header_text, netlist_text, cells, extra=""):
    """Hash of the step's name, the header, the cells it uses and every bench source."""
    digest = hashlib.sha256()
    digest.update(step.encode())
    digest.update(b"\0header\0" + header_text.encode())
    texts = _subckt_texts(netlist_text)
    for name in cell_closure(netlist_text, cells):
        digest.update(b"\0cell\0" + texts[name].encode())
    for top in SOURCES:
        folder = bench.ROOT / top
        if not folder.is_dir():
            continue
        for path in sorted(folder.rglob("*")):
            if path.is_file() and path.suffix in SUFFIXES and "__pycache__" not in path.parts:
                digest.update(b"\0file\0" + str(path.relative_to(bench.ROOT)).encode() + b"\0")
                digest.update(path.read_bytes())
    digest.update(b"\0extra\0" + extra.encode())
    return digest.hexdigest()[:32]


class Entry:
    """One kept result: its folder, the saved output and whether it is complete."""

    def __init__(self, folder):
        self.folder = folder
        self.record = folder / "kept.json"

    @property
    def complete(self):
        return self.record.is_file()

    def restore(self, target):
        """Copy the kept files into target and return the saved output."""
        record = json.loads(self.record.read_text())
        files = self.folder / "files"
        for path in sorted(files.rglob("*")):
            if path.is_file():
                destination = Path(target) / path.relative_to(files)
                destination.parent.mkdir(parents=True, exist_ok=True)
                shutil.copy2(path, destination)
        return record

    def store(self, source, output, made_by, names=None):
        """Keep a copy of source's files, or of the named ones alone, and the step's output."""
        files = self.folder / "files"
        if files.exists():
            shutil.rmtree(files)
        if names is None:
            shutil.copytree(source, files)
        else:
            files.mkdir(parents=True)
            for name in names:
                shutil.copy2(Path(source) / name, files / name)
        record = {"output": output, "made_by": str(made_by), "made_at": time.strftime("%Y-%m-%d %H:%M:%S")}
        partial = self.folder / "kept.json.part"
        partial.write_text(json.dumps(record, indent=1))
        partial.replace(self.record)


@contextmanager
def entry(step, digest):
    """Hold the lock of one kept result while the caller reads or makes it."""
    folder = CACHE / step / digest
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        try:
            yield Entry(folder)
        finally:
            fcntl.flock(lock, fcntl.LOCK_UN)
