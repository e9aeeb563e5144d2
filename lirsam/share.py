"""Whole-macro runs shared between benches: a deck that two benches (or two corners' runs of one
bench) write alike is simulated once, and each reads the same waveforms.

Signoff runs each bench once for each corner and temperature of its rows, each in its own folder.
Some of those runs write the same deck: the read bench at ss for the rows at ss and again for
read_access at -20 C (the ss corner's own temperature), and the function, read and model benches
at one corner, which all write and read the checkerboard and its inverse through the same two
decks (lirsam.read.operate_deck). The deck's text names its own folder, so the key is taken on
what the simulation reads, not on file names:
- the deck's text with its run folder's path replaced by a token, and the step limits it is run
  with;
- the content of every file that it names by a path under the project or the run folder (the
  header from signoff, the cells' netlist, cells/array.sp, cells/lirsam.sp, the cosimulated
  sequencer's compiled RTL), SPICE comment lines left out (signoff's first line names the bench);
- the ngspice binary's path, size and time.
Kit files are named by their path alone (the kit is read-only here).

The first run of a key holds a lock on it (fcntl) while ngspice runs, then stores the waveforms
and the log under build/runs-shared/; a second run of the same key waits for the lock and links
the stored waveforms into its own folder, with a note of where they were simulated. A run that
fails stores nothing, so the next one simulates the deck again (and fails the same way).
"""
from __future__ import annotations

import fcntl
import hashlib
import os
import re
import shutil
from contextlib import contextmanager
from pathlib import Path

from lirsam import spice

STORE = spice.ROOT / "build" / "runs-shared"
DIR_TOKEN = "@RUNDIR@"
_PATH = re.compile(r"(/[^\s'\"(){}=,]+)")


def _file_text(path: Path) -> bytes:
    data = path.read_bytes()
    if path.suffix in (".sp", ".spice", ".lib", ".cir"):
        lines = data.decode(errors="replace").splitlines()
        data = "\n".join(l for l in lines if not l.lstrip().startswith("*")).encode()
    return data


def key(text: str, rundir: Path, tmax) -> str:
    """The key of a deck run in RUNDIR with the step limits TMAX (see the module's text)."""
    rundir = Path(rundir).resolve()
    h = hashlib.sha256()
    h.update(text.replace(str(rundir), DIR_TOKEN).encode())
    h.update(repr(tuple(tmax or ())).encode())
    seen = set()
    for token in _PATH.findall(text):
        p = Path(token)
        if p in seen or not p.is_file():
            continue
        seen.add(p)
        rp = p.resolve()
        if rp.is_relative_to(spice.ROOT) or rp.is_relative_to(rundir):
            h.update(str(p).replace(str(rundir), DIR_TOKEN).encode())
            h.update(hashlib.sha256(_file_text(rp)).digest())
        else:
            h.update(str(p).encode())
    ng = Path(spice.ngspice_path()).resolve()
    st = ng.stat()
    h.update(f"{ng}:{st.st_size}:{st.st_mtime_ns}".encode())
    return h.hexdigest()[:32]


@contextmanager
def slot(k: str):
    """Hold the lock of key K; yields the stored (waveform path, log path, source note path)."""
    STORE.mkdir(parents=True, exist_ok=True)
    with open(STORE / f"{k}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        try:
            yield STORE / f"{k}.dat", STORE / f"{k}.log", STORE / f"{k}.src"
        finally:
            fcntl.flock(lock, fcntl.LOCK_UN)


def store(k: str, dat: Path, log: str, source: str) -> None:
    """Keep a finished run's waveforms (linked, else copied), its log and where it ran."""
    target = STORE / f"{k}.dat"
    tmp = STORE / f"{k}.dat.{os.getpid()}"
    tmp.unlink(missing_ok=True)
    try:
        os.link(dat, tmp)
    except OSError:
        shutil.copyfile(dat, tmp)
    (STORE / f"{k}.log").write_text(log)
    (STORE / f"{k}.src").write_text(source + "\n")
    os.replace(tmp, target)


def fetch(stored: Path, dat: Path) -> None:
    """The stored waveforms into this run's folder (linked, else copied)."""
    dat.unlink(missing_ok=True)
    try:
        os.link(stored, dat)
    except OSError:
        shutil.copyfile(stored, dat)
