"""Running ngspice for Lirsam's command benches and tests.

A run needs three texts: a header (models, corner, temperature, seed), the cells' netlist, and a
deck. Under signoff they come from $SIGNOFF_HEADER and $SIGNOFF_NETLIST; for hand runs and pytest
`Setup.from_kit` builds the header from the kit under $PDK_ROOT and reads the cells from a folder.
Every run is one ngspice process, one thread, in its own folder beside a copy of the kit's
.spiceinit. A run that ends with an error, or whose log shows an error, raises SimulationError.
"""
from __future__ import annotations

import os
import re
import resource
import shutil
import subprocess
import threading
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
KIT_NAME = "ihp-sg13g2"

# The project's corners (signoff/lirsam.limits.toml): process, vdd = vdda, temperature.
CORNERS = {
    "tt": ("tt", 1.20, 27.0),
    "ss": ("ss", 1.08, -20.0),
    "ff": ("ff", 1.32, 85.0),
    "sf": ("sf", 1.08, -20.0),
    "fs": ("fs", 1.08, 85.0),
}

# The production trim's condition (architecture, "Trim"): 1.08 V, 85 C, the die's own process.
PRODUCTION_VDD = 1.08
PRODUCTION_TEMP = 85.0


class SimulationError(RuntimeError):
    """ngspice failed, or printed an error: the bench must exit non-zero."""


def kit_root() -> Path:
    """The kit's folder; raises if $PDK_ROOT or the kit is missing (a check that can't run fails)."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SimulationError("PDK_ROOT is not set: the IHP kit is needed")
    kit = Path(pdk_root) / KIT_NAME
    if not (kit / "libs.tech" / "ngspice" / ".spiceinit").is_file():
        raise SimulationError(f"no ngspice set-up in {kit}: the IHP kit is needed")
    return kit


def ngspice_path() -> str:
    path = shutil.which("ngspice")
    if path is None:
        raise SimulationError("ngspice is not on PATH")
    return path


@dataclass
class Setup:
    """Where and how one die is simulated: header and netlist files, corner figures, run folder."""

    header: Path
    netlist: Path
    corner: str
    process: str
    vdd: float
    vdda: float
    temp: float
    rundir: Path
    seed: int = 0
    temp_override: float | None = None          # a .temp after the header's own

    @classmethod
    def from_signoff(cls) -> "Setup":
        """The run that signoff gives a command bench (one corner, one sample)."""
        env = os.environ
        try:
            return cls(header=Path(env["SIGNOFF_HEADER"]), netlist=Path(env["SIGNOFF_NETLIST"]),
                       corner=env["SIGNOFF_CORNER"],
                       process=env.get("SIGNOFF_PROCESS", env["SIGNOFF_CORNER"]),
                       vdd=float(env["SIGNOFF_VDD"]),
                       vdda=float(env.get("SIGNOFF_VDDA", env["SIGNOFF_VDD"])),
                       temp=float(env["SIGNOFF_TEMP"]), rundir=Path(env["SIGNOFF_DIR"]),
                       seed=int(env.get("SIGNOFF_SEED", "0") or 0))
        except KeyError as err:
            raise SimulationError(f"not run by signoff: {err} is not set") from None

    @classmethod
    def from_kit(cls, corner: str, rundir: Path, cells_dir: Path, cells: list[str],
                 mismatch: bool = False, seed: int = 1) -> "Setup":
        """A header of our own for hand runs and pytest, from the kit under $PDK_ROOT."""
        process, vdd, temp = CORNERS[corner]
        kit = kit_root()
        rundir = Path(rundir)
        rundir.mkdir(parents=True, exist_ok=True)
        lib = kit / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
        section = f"mos_{process}" + ("_mismatch" if mismatch else "")
        header = rundir / "header.spice"
        header.write_text(f"* {corner} (Lirsam's own header, from the kit)\n"
                          f".lib {lib} {section}\n"
                          f".option seed={seed} reltol=1e-4 method=gear\n"
                          f".temp {temp:g}\n.param vdd={vdd:g}\n.param vdda={vdd:g}\n")
        netlist = rundir / "cells.spice"
        texts = []
        for name in cells:
            path = Path(cells_dir) / f"{name}.sp"
            texts.append(f"* {name}\n{path.read_text()}\n")
        netlist.write_text("".join(texts))
        return cls(header=header, netlist=netlist, corner=corner, process=process, vdd=vdd,
                   vdda=vdd, temp=temp, rundir=rundir, seed=seed)

    def includes(self) -> str:
        """The lines that bring models and cells into a deck."""
        lines = [f".include {self.header}", f".include {self.netlist}"]
        if self.temp_override is not None:
            lines.append(f"* at {self.temp_override:g} C, not the corner's {self.temp:g} C "
                         "(the last .temp holds)")
            lines.append(f".temp {self.temp_override:g}")
        return "\n".join(lines)

    def at_temp(self, temp: float) -> "Setup":
        """The same die (models, seed, cells) at another temperature."""
        return replace(self, temp_override=None if temp == self.temp else temp)


def fill(template: str, **values) -> str:
    """Fill a deck template from benches/: each @NAME@ gets its value."""
    text = (BENCHES / template).read_text()
    for key, value in values.items():
        text = text.replace(f"@{key.upper()}@", str(value))
    left = re.findall(r"@[A-Z_0-9]+@", text)
    if left:
        raise ValueError(f"{template}: unfilled {sorted(set(left))}")
    return text


def prepare(rundir: Path) -> None:
    """A copy of the kit's .spiceinit beside the deck, limited to one thread.

    Benches run two ngspice processes side by side in one folder (lirsam.macro.in_parallel), each
    through run(): the file is never rewritten in place, since an ngspice starting in the other
    thread could read it truncated and run without the kit's OSDI models ('Unknown model type
    psp103va': design notes, "The run folder's .spiceinit, rewritten under a running start"). It
    is left alone when it already holds the text, else written beside and renamed over."""
    rundir.mkdir(parents=True, exist_ok=True)
    init = (kit_root() / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    text = init + "\nset num_threads=1\n"
    target = rundir / ".spiceinit"
    if target.is_file() and target.read_text() == text:
        return
    tmp = rundir / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
    tmp.write_text(text)
    os.replace(tmp, target)


# Lines that void a run. "Transient op started" means the DC operating point failed and ngspice
# fell back to a pseudo-transient one, which can leave latches metastable: a failure here. An .ic
# or .nodeset on a name the netlist lacks is only a warning in ngspice: a failure here (design
# review R14).
_ERROR = re.compile(r"^(error|.*\berror:|.*fatal|.*aborted|.*timestep too small|.*no convergence|"
                    r".*singular matrix|.*transient op started|.*simulation interrupted|"
                    r".*no such vector|.*non-existent node)", re.I)
_TOO_SMALL = re.compile(r"timestep too small", re.I)

# Whole-macro decks: the step limits tried in turn when ngspice stops on 'timestep too small'
# (gear integration; the whole deck is run again, its log of each try kept)
TMAX_RETRY = ("100p", "40p", "15p")


def _ngspice(deck_text: str, rundir: Path, name: str, log_name: str) -> tuple[int, str]:
    """One ngspice process on NAME.sp; its output goes to LOG_NAME. Prints the run's CPU time as
    a comment line ('# NAME: ngspice N CPU-s'), from the process's own rusage."""
    deck = rundir / f"{name}.sp"
    deck.write_text(deck_text)
    env = dict(os.environ, PDK=KIT_NAME)
    log_path = rundir / log_name
    with open(log_path, "w") as out:
        proc = subprocess.Popen([ngspice_path(), "-b", deck.name], cwd=rundir, env=env,
                                stdout=out, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(proc.pid, 0)
    proc.returncode = os.waitstatus_to_exitcode(status)
    print(f"# {name}: ngspice {usage.ru_utime + usage.ru_stime:.1f} CPU-s", flush=True)
    return proc.returncode, log_path.read_text(errors="replace")


# KLU can find an operating point's first Newton matrix singular where a node hangs between two
# off devices; ngspice then starts gmin stepping, and if that completes, the point is solved. Such
# a warning, followed by the start and the completion of gmin stepping, is no failure; any other
# singular matrix (in a transient step, or with gmin stepping that fails) is.
_SINGULAR_SOLVED = re.compile(r"(?:warning: singular matrix:[^\n]*\n\s*\n)+"
                              r"note: starting dynamic gmin stepping\nnote: dynamic gmin stepping completed$",
                              re.I | re.M)


def _check(code: int, log: str, deck: Path, log_path: Path) -> None:
    log = _SINGULAR_SOLVED.sub("", log)
    bad = [line.strip() for line in log.splitlines() if _ERROR.match(line.strip())]
    if code != 0 or bad:
        raise SimulationError(f"ngspice {deck} failed (exit {code}): "
                              + ("; ".join(bad[:5]) or "no message") + f"; see {log_path}")


def run(deck_text: str, rundir: Path, name: str, tmax: tuple[str, ...] | None = None) -> str:
    """The one ngspice runner of every command bench and test: write DECK as NAME.sp in RUNDIR
    beside the kit's .spiceinit (one thread), run ngspice in batch mode there with PDK set, keep
    its log (NAME.log), and return the log.

    TMAX: for decks that hold the field @TMAX@ (the whole macro's transient step limit), the
    limits to try in turn: on 'timestep too small' the whole deck is run again with the next one
    (logs NAME.tmaxVALUE.log, each kept). Raises SimulationError when ngspice exits non-zero, its
    log holds an error line, or every step limit stopped on 'timestep too small'.
    """
    rundir = Path(rundir)
    prepare(rundir)
    deck = rundir / f"{name}.sp"
    if tmax is None:
        if "@TMAX@" in deck_text:
            raise ValueError(f"{name}: the deck holds @TMAX@ but no step limits were given")
        code, log = _ngspice(deck_text, rundir, name, f"{name}.log")
        _check(code, log, deck, rundir / f"{name}.log")
        return log
    for limit in tmax:
        log_name = f"{name}.tmax{limit}.log"
        code, log = _ngspice(deck_text.replace("@TMAX@", limit), rundir, name, log_name)
        if _TOO_SMALL.search(log):
            print(f"# {name}: timestep too small with a {limit} step limit"
                  + ("; trying a smaller one" if limit != tmax[-1] else ""), flush=True)
            continue
        _check(code, log, deck, rundir / log_name)
        return log
    raise SimulationError(f"ngspice {deck} stopped on 'timestep too small' at every step limit "
                          f"({', '.join(tmax)}); see {rundir / log_name}")


def cpu_seconds() -> float:
    """CPU time of this bench so far: its own, and its finished children's (every ngspice run),
    user and system (resource.getrusage)."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def cpu_figure() -> str:
    """The bench's CPU time as a figure, printed last by every command bench (design review R10)."""
    return figure("cpu_s", cpu_seconds(), "{:.1f}")


def read_wrdata(path: Path) -> dict[str, np.ndarray]:
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by lower-case name."""
    with open(path) as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    if data.shape[1] != len(names):
        raise SimulationError(f"{path}: {len(names)} names for {data.shape[1]} columns")
    return {n.lower(): data[:, i] for i, n in enumerate(names)}


def figure(name: str, value: float, fmt: str = "{:.4g}") -> str:
    """One 'name = number' line, as signoff reads them."""
    return f"{name} = {fmt.format(value)}"


def initial_solution(log: str) -> dict[str, float]:
    """Node voltages of the 'Initial Transient Solution' table that ngspice prints at a
    transient's start (t = 0), by lower-case node name; empty if the log holds none."""
    lines = log.splitlines()
    try:
        start = next(i for i, line in enumerate(lines) if line.strip() == "Initial Transient Solution")
    except StopIteration:
        return {}
    out: dict[str, float] = {}
    for line in lines[start + 1:]:
        tokens = line.split()
        if not tokens or set(line.strip()) <= {"-"} or tokens[0] == "Node" or tokens[0] == "----":
            if out and not tokens:
                break
            continue
        if len(tokens) != 2:
            break
        try:
            out[tokens[0].lower()] = float(tokens[1])
        except ValueError:
            break
    return out
