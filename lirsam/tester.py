"""Lirsam's production trim as a tester program over the macro's pins, and its two executors.

The program (architecture, "Trim" and "Trim with repair"; the decision from lirsam.trim): for
each level test the trim asks for (the level-0 screen, then L3, L2, L1 in search order, deepest
first; then the kept level's confirmation; after a repair the same again from the screen),

  reset (RST_N low, CS low), release with CS high (three edges: the sequencer's two-flop reset
  release, then the wake edge), then for the checkerboard and then its inverse:
    write the 16 words; CS low at LVL = L (the standby entry edge); stop the clock for the
    standby wait; CS high (the wake edge, nothing requested); read the 16 words, each compared
    with what was written; RDY compared at every edge (RDY = CS of the edge before).

The test passes if every compare holds; a failing test reports the columns of its failing Q bits
(through the repair's shift: with column k replaced, bit j lies in column j + 1 for j >= k) and
RDY's failures as lying in no column. The kept level is the lowest pass plus one step, confirmed
by one more level test at it; a failure in one column with the repair unused sets REP_EN = 1 and
REP_COL = that column on every cycle of the tests that follow (static pins) and restarts the
search; the die is rejected if no level passes, if only L1 passes, if the kept level fails its
confirmation, or if level 0 fails in two or more columns or after the repair
(lirsam.trim.next_action, with the screen). The result names the replaced column.

The program is a list of pin operations: Cycle (the inputs of one clock cycle, changed at CLK's
fall, and the Q and RDY expected just before the next rise), Wait (CLK held low) and Test (a
level test starts). Two executors run it:

- on the model (model/lirsam.sv, Icarus; benches/tester/tester_tb.sv plays the operations), with
  the real standby wait, at the production trim's 1.08 V; each die is its 272 cells' retention
  voltages (+vret file, the spare's 16 included), drawn from a normal fit of the cells' retention
  voltage (`vret_fit`), and optionally a die description of defects (+die file: a column's own VM
  levels, stuck cells; tests/cases/model/);
- on the transistors (command bench `tester`, one die at its corner, through signoff): the
  whole macro, each standby started from its settled DC state (lirsam.macro.standby_dc, holding
  what the program's writes leave in the array) with a short unclocked wait (design review R17),
  then the program's wake and reads through the whole macro, compared as the model executor does.

The standby wait is set by VM's settling time at -20 C: 13.5 ms to within 5 mV (row vm_startup,
ss, -20 C, L2, in the CI run that the README names), and about 10 ms on one column (design review
R16); the tester waits 20 ms, half as much again (L3's settling at -20 C is not measured).

Commands:
  python3 -m lirsam.tester model --params TABLE [--dies 200] [--seed N] [--fit FILE]
      the trim on the model for many dies (make tester-model)
  python3 -m lirsam.tester die --params TABLE [--vret FILE] [--die FILE]
      the trim on the model for one die's retention voltages and defects
  signoff sim signoff/lirsam.toml tester --corner fs
      the transistors (command bench `tester`): the retention voltage of the die's 256 cells (DC
      runs), then the trim; LIRSAM_TESTER_PART=vret runs the first alone (make tester-vret: 4
      mismatch dies at fs, whose fit tests/cases/tester/vret_fit_fs.toml records), =trim the
      second (make tester-transistors: the nominal die at fs, 1.08 V, 85 C; signoff takes no
      --samples 1)
"""
from __future__ import annotations

import argparse
import os
import re
import subprocess
import sys
import tomllib
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import trim

ROOT = Path(__file__).resolve().parent.parent
TB = ROOT / "benches" / "tester" / "tester_tb.sv"
MODEL = Path(os.environ.get("LIRSAM_MODEL_SV", ROOT / "model" / "lirsam.sv"))  # the model (override: hand runs)
SEQ = ROOT / "rtl" / "seq.sv"
BUILD = ROOT / "build" / "tester"

WORDS = 16
BITS = 16
PERIOD_NS = 4.0                 # 250 MHz
WAIT_S = 20e-3                  # standby wait: 1.5 x the measured 13.5 ms settling at -20 C
SHORT_WAIT_S = 20e-9            # on transistors, from the settled DC state (design review R17)
PRODUCTION_VDD = 1.08           # the production trim's supply (architecture, "Trim")
PRODUCTION_TEMP = 85.0


# ------------------------------------------------------------------------------ the program
@dataclass(frozen=True)
class Cycle:
    """One clock cycle on the pins: inputs changed at CLK's fall, then CLK rises; q and rdy are
    compared just before the next rise (None: not compared)."""
    rst_n: int = 1
    cs: int = 1
    ce: int = 0
    we: int = 0
    lvl: int = 0
    a: int = 0
    d: int = 0
    q: int | None = None
    rdy: int | None = None
    note: str = ""
    rep_en: int = 0
    rep_col: int = 0


@dataclass(frozen=True)
class Wait:
    """CLK held low for SECONDS, every input held."""
    seconds: float
    note: str = ""


@dataclass(frozen=True)
class Test:
    """A level test starts: its compares are counted apart."""
    name: str


Op = Cycle | Wait | Test


def checkerboard(inverse: bool = False) -> list[int]:
    """The 16 words of the checkerboard: bit c of word w is (w + c) mod 2; the inverse flips it."""
    words = []
    for w in range(WORDS):
        bits = [((w + c) % 2) ^ int(inverse) for c in range(BITS)]
        words.append(sum(b << c for c, b in enumerate(bits)))
    return words


def test_name(level: int, purpose: str, rep: int | None = None) -> str:
    return f"L{level}_{purpose}" + ("" if rep is None else f"_rep{rep}")


def level_test(level: int, purpose: str, wait_s: float = WAIT_S, rep: int | None = None) -> list[Op]:
    """The pin operations of one level test at LEVEL (0..3; 0 the screen, VM held at VDDA), with
    column REP replaced by the spare (REP_EN, REP_COL on every cycle), or the repair unused."""
    if level not in (0, 1, 2, 3):
        raise ValueError(f"a level test is at L0, L1, L2 or L3, not {level!r}")
    if rep is not None and not 0 <= rep < trim.COLUMNS:
        raise ValueError(f"REP_COL is a column 0..15, not {rep!r}")
    pins = {"lvl": level, "rep_en": int(rep is not None), "rep_col": rep or 0}
    ops: list[Op] = [Test(test_name(level, purpose, rep))]
    ops += [Cycle(rst_n=0, cs=0, rdy=0, note="reset", **pins)] * 2
    # the sequencer leaves reset on the second edge with RST_N high; the third wakes (RDY 1)
    ops += [Cycle(cs=1, rdy=0, note="release", **pins), Cycle(cs=1, rdy=0, note="release", **pins),
            Cycle(cs=1, rdy=1, note="wake after reset", **pins)]
    for tag, words in (("cb", checkerboard()), ("inv", checkerboard(True))):
        ops += [Cycle(ce=1, we=1, a=w, d=words[w], rdy=1, note=f"write {tag} {w}", **pins)
                for w in range(WORDS)]
        ops.append(Cycle(cs=0, rdy=0, note=f"standby entry at L{level}", **pins))
        ops.append(Wait(wait_s, note=f"standby at L{level}"))
        ops.append(Cycle(cs=1, rdy=1, note="wake", **pins))
        ops += [Cycle(ce=1, a=w, q=words[w], rdy=1, note=f"read {tag} {w}", **pins)
                for w in range(WORDS)]
    return ops


def program_text(ops: list[Op]) -> str:
    """The operations as tester_tb reads them, one a line."""
    lines = []
    for op in ops:
        if isinstance(op, Test):
            lines.append(f"T {op.name}")
        elif isinstance(op, Wait):
            lines.append(f"W {op.seconds * 1e9:.6g}")
        else:
            q = "-" if op.q is None else f"{op.q:04x}"
            r = "-" if op.rdy is None else str(op.rdy)
            lines.append(f"C {op.rst_n} {op.cs} {op.ce} {op.we} {op.lvl} {op.a:x} {op.d:04x} {q} {r} "
                         f"{op.rep_en} {op.rep_col:x}")
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------ the model
class TesterError(RuntimeError):
    """The executor could not run the program (a tool, file or parse failure): never a pass."""


@dataclass
class TestResult:
    name: str
    checks: int
    fails: int
    messages: list[str]
    qbits: int = 0            # the Q bits that failed a compare at least once
    other: int = 0            # failed compares in no column (RDY, VM's drift on the transistors)
    rep: int | None = None    # the column replaced by the spare while the test ran

    @property
    def passed(self) -> bool:
        return self.checks > 0 and self.fails == 0

    def columns(self) -> frozenset[int]:
        """The physical columns of the failing bits (trim.NO_COLUMN for failures in none, or a test
        that compared nothing): Q bit j is column j, or j + 1 for j >= REP_COL with the repair."""
        if self.passed:
            return frozenset()
        cols = {j + 1 if self.rep is not None and j >= self.rep else j
                for j in range(BITS) if self.qbits >> j & 1}
        if self.other or self.checks == 0 or not cols:
            cols.add(trim.NO_COLUMN)
        return frozenset(cols)


_TEST = re.compile(r"^TEST (\S+) checks = (\d+) fails = (\d+) qbits = ([0-9a-fA-FxXzZ]+) other = (\d+)$")
_TOTAL = re.compile(r"^tester: checks = (\d+) fails = (\d+)$")
_MODEL_ERROR = re.compile(r"\b(error|fatal)\b", re.I)


def read_params(path: Path) -> dict[str, float]:
    """The model's parameter table, "name value" a line ('#' comments)."""
    out = {}
    for n, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        parts = line.split()
        try:
            out[parts[0]] = float(parts[1])
        except (IndexError, ValueError):
            raise TesterError(f"{path} line {n}: not 'name value': {line!r}") from None
    return out


class ModelExecutor:
    """Plays programs on the model in Icarus: compiled once, one vvp run a program."""

    def __init__(self, params: Path, build: Path = BUILD, vdd: float = PRODUCTION_VDD,
                 model: Path = MODEL):
        self.params, self.build, self.vdd = Path(params).resolve(), Path(build), vdd
        if not self.params.is_file():
            raise TesterError(f"no parameter table {self.params}")
        for path in (TB, model, SEQ):
            if not Path(path).is_file():
                raise TesterError(f"{path} is missing: the tester's model run needs it")
        self.build.mkdir(parents=True, exist_ok=True)
        self.vvp = self.build / "tester_tb.vvp"
        cmd = ["iverilog", "-g2012", "-Wall", "-s", "tester_tb", "-I", str(Path(model).parent),
               "-o", str(self.vvp), str(TB), str(model), str(SEQ)]
        try:
            proc = subprocess.run(cmd, capture_output=True, text=True)
        except FileNotFoundError:
            raise TesterError("iverilog is not on PATH") from None
        if proc.returncode != 0:
            raise TesterError("iverilog failed on the tester's driver and the model:\n"
                              + proc.stdout + proc.stderr)

    def run(self, ops: list[Op], vret: Path | None, name: str, die: Path | None = None) -> list[TestResult]:
        prog = self.build / f"{name}.prog"
        prog.write_text(program_text(ops))
        cmd = ["vvp", "-n", str(self.vvp), f"+prog={prog}", f"+params={self.params}",
               f"+vdd={self.vdd:g}"]
        if vret is not None:
            cmd.append(f"+vret={Path(vret).resolve()}")
        if die is not None:
            cmd.append(f"+die={Path(die).resolve()}")
        proc = subprocess.run(cmd, capture_output=True, text=True, cwd=self.build)
        out = proc.stdout + proc.stderr
        (self.build / f"{name}.log").write_text(out)
        if proc.returncode != 0:
            raise TesterError(f"vvp exited {proc.returncode} on {prog}:\n{out[-2000:]}")
        bad = [line for line in out.splitlines()
               if _MODEL_ERROR.search(line) and not line.startswith(("FAIL", "TEST", "tester:"))]
        if bad:
            raise TesterError(f"the model reported an error on {prog}: " + "; ".join(bad[:3]))
        total = [m for m in map(_TOTAL.match, out.splitlines()) if m]
        if len(total) != 1:
            raise TesterError(f"no summary line from the tester's driver on {prog}:\n{out[-2000:]}")
        results, fails = [], [line for line in out.splitlines() if line.startswith("FAIL")]
        reps = {op.name: rep for op, rep in _test_reps(ops)}
        for m in map(_TEST.match, out.splitlines()):
            if m:
                try:
                    qbits = int(m.group(4), 16)
                except ValueError:
                    raise TesterError(f"{prog}: the driver's failing-bit mask {m.group(4)!r} is not hex") from None
                results.append(TestResult(m.group(1), int(m.group(2)), int(m.group(3)),
                                          [f for f in fails if f.split()[1] == m.group(1)],
                                          qbits, int(m.group(5)), reps.get(m.group(1))))
        want = [op.name for op in ops if isinstance(op, Test)]
        if [r.name for r in results] != want:
            raise TesterError(f"{prog}: the driver reported tests {[r.name for r in results]}, "
                              f"the program has {want}")
        return results


def _test_reps(ops: list[Op]):
    """(each Test of OPS, the repair its cycles set: the column, or None)."""
    out, cur = [], None
    for op in ops:
        if isinstance(op, Test):
            cur = [op, None]
            out.append(cur)
        elif isinstance(op, Cycle) and cur is not None and op.rep_en:
            cur[1] = op.rep_col
    return [tuple(x) for x in out]


@dataclass
class DieTrim:
    result: trim.TrimResult
    tests: list[TestResult]


def trim_die(test_level_ops, runner, screen: bool = True) -> DieTrim:
    """The trim of one die: lirsam.trim.next_action decides (with the level-0 screen unless
    SCREEN is false), TEST_LEVEL_OPS(level, purpose, rep) gives a level test's operations,
    RUNNER(ops, name) plays them and returns its TestResult; a repair sets the pins of the
    tests after it."""
    log: list[trim.Trial] = []
    tests: list[TestResult] = []
    while True:
        action = trim.next_action(log, screen)
        if action.kind == "test":
            ops = test_level_ops(action.level, action.purpose, action.rep)
            res = runner(ops, test_name(action.level, action.purpose, action.rep))
            res.rep = action.rep
            tests.append(res)
            log.append(trim.as_trial(action.level, action.purpose, action.rep, res.columns()))
        elif action.kind == "keep":
            return DieTrim(trim.TrimResult(action.level, "", tuple(log)), tests)
        else:
            return DieTrim(trim.TrimResult(None, action.reason, tuple(log)), tests)


def trim_on_model(executor: ModelExecutor, vret: Path | None, name: str,
                  wait_s: float = WAIT_S, die: Path | None = None) -> DieTrim:
    def runner(ops, test):
        [res] = executor.run(ops, vret, f"{name}_{test}", die)
        return res
    return trim_die(lambda level, purpose, rep: level_test(level, purpose, wait_s, rep), runner)


# ------------------------------------------------------------------------------ the dies
SPARE = trim.SPARE
NCOL = SPARE + 1                # physical columns: 16 and the spare


def write_vret(path: Path, volts: np.ndarray) -> None:
    """A die's retention voltages as the model reads them, 'row col volts' a line: 256 lines
    (columns 0..15) or 272 (the spare, column 16, too), by the array's shape."""
    volts = np.asarray(volts, float)
    volts = volts.reshape(WORDS, volts.size // WORDS)
    if volts.shape[1] not in (BITS, NCOL):
        raise TesterError(f"a die has 16 or 17 columns, not {volts.shape[1]}")
    Path(path).write_text("".join(f"{r} {c} {volts[r, c]:.5f}\n"
                                  for r in range(WORDS) for c in range(volts.shape[1])))


def read_vret(path: Path) -> np.ndarray:
    """A retention file as a (16, 16) array, or (16, 17) if it gives the spare's cells too."""
    out = np.full((WORDS, NCOL), np.nan)
    for n, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        try:
            r, c, v = line.split()
            out[int(r), int(c)] = float(v)
        except ValueError:
            raise TesterError(f"{path} line {n}: not 'row col volts': {line!r}") from None
    if not np.isnan(out[:, SPARE]).all():
        if np.isnan(out).any():
            raise TesterError(f"{path}: {int(np.isnan(out).sum())} of 272 cells have no voltage")
        return out
    out = out[:, :BITS]
    if np.isnan(out).any():
        raise TesterError(f"{path}: {int(np.isnan(out).sum())} of 256 cells have no voltage")
    return out


@dataclass(frozen=True)
class VretFit:
    """A normal fit of the cells' retention voltage, and the run that made it."""
    mean_v: float
    sigma_v: float
    source: str


def read_fit(path: Path) -> VretFit:
    data = tomllib.loads(Path(path).read_text())
    try:
        return VretFit(float(data["mean_v"]), float(data["sigma_v"]), str(data["source"]))
    except KeyError as err:
        raise TesterError(f"{path}: no {err.args[0]}") from None


def draw_dies(fit: VretFit, dies: int, seed: int) -> np.ndarray:
    """DIES dies of 272 retention voltages (16 x 17: the spare's column last), independent normal
    draws (fixed seed). The 16 columns are drawn first, as before the spare, so a die's first 256
    cells are those of the same seed without it; the spare's cells are the next draws."""
    rng = np.random.default_rng(seed)
    main = rng.normal(fit.mean_v, fit.sigma_v, size=(dies, WORDS, BITS))
    spare = rng.normal(fit.mean_v, fit.sigma_v, size=(dies, WORDS, 1))
    return np.concatenate([main, spare], axis=2)


def model_many(params: Path, fit: VretFit, dies: int, seed: int, wait_s: float = WAIT_S) -> int:
    executor = ModelExecutor(params)
    table = read_params(params)
    levels = {k: table.get(f"vm_l{k}_v") for k in (1, 2, 3)}
    draws = draw_dies(fit, dies, seed)
    kept, rejected, repaired, lines = Counter(), Counter(), Counter(), []
    diedir = BUILD / "dies"
    diedir.mkdir(parents=True, exist_ok=True)
    for i, volts in enumerate(draws):
        path = diedir / f"die{i:03d}.vret"
        write_vret(path, volts)
        res = trim_on_model(executor, path, f"die{i:03d}", wait_s).result
        if res.accepted:
            kept[res.kept] += 1
        else:
            rejected[res.reason] += 1
        repaired[res.accepted] += res.repaired is not None
        lines.append(f"# die {i:3d}: weakest cell {volts.max():.4f} V: {res.describe()}")
    print(f"# the trim on the model: {dies} dies, seed {seed}, retention voltages N({fit.mean_v:.4f} V, "
          f"{fit.sigma_v * 1e3:.2f} mV) a cell ({fit.source}); parameters {params}; "
          f"VM by level " + ", ".join(f"L{k} {v} V" for k, v in sorted(levels.items())) +
          f"; standby wait {wait_s * 1e3:g} ms; {PRODUCTION_VDD} V")
    print("\n".join(lines))
    weak = draws.reshape(dies, -1).max(axis=1)
    print(f"# weakest cell of a die: {weak.min():.4f}-{weak.max():.4f} V (median {np.median(weak):.4f} V); "
          + ", ".join(f"L{k}'s VM {v} V" for k, v in sorted(levels.items())))
    for k in (2, 1):      # the kept level is one step above a pass: never L3
        print(f"kept_l{k} = {kept[k]}")
    for reason in trim.REASONS:
        print(f"rejected_{reason} = {rejected[reason]}")
    print(f"rejected = {sum(rejected.values())}")
    print(f"repaired_kept = {repaired[True]}")
    print(f"repaired_rejected = {repaired[False]}")
    return 0


# ------------------------------------------------------------------------------ the transistors
# V: VM of the hold-margin sweeps. A cell's margin jumps from about zero (one lobe) to some mV
# within a few mV of VM, so the grid is fine (5 mV) and a cell's voltage is the middle of its
# bracket, +-2.5 mV; a first grid of 25 mV put every cell of 4 dies at fs in 0.225-0.325 V
VRET_GRID = np.round(np.arange(0.17, 0.3701, 0.005), 4)
VRET_BL = 0.05        # V: the bitlines in standby, floated: the fs hold run's highest, 0.043-0.051 V


def vret_of_cells(grid: np.ndarray, margins: np.ndarray) -> np.ndarray:
    """Each cell's retention voltage: the VM at which its hold margin (the smaller lobe's, at
    each VM of GRID; MARGINS is len(grid) x cells) turns positive for good, taken as the middle
    between the highest grid VM at which it does not hold and the next one up (the margin is no
    straight line there: it jumps from about zero to some mV). A cell already holding at the
    lowest VM, or not at the highest, is an error: the grid must bracket every cell."""
    grid, margins = np.asarray(grid, float), np.asarray(margins, float)
    out = np.empty(margins.shape[1])
    for k in range(margins.shape[1]):
        m = margins[:, k]
        if m[0] > 0 or m[-1] <= 0:
            raise TesterError(f"cell {k}: hold margin {m[0] * 1e3:.1f} mV at {grid[0]} V and "
                              f"{m[-1] * 1e3:.1f} mV at {grid[-1]} V: the grid does not bracket it")
        # the highest VM at which it does not hold, and the next point up
        i = int(np.nonzero(m <= 0)[0].max())
        out[k] = 0.5 * (grid[i] + grid[i + 1])
    return out


def vret_fit_spice(setup) -> tuple[VretFit, np.ndarray, list[str]]:
    """The retention voltage of the die's 256 cells from DC runs: the hold bench's butterfly deck
    (lirsam.snm: 512 bitcell halves open loop, word line low, bitline at VRET_BL, VDDA at the
    corner's supply; the same draws in every run, one seed) at each VM of VRET_GRID; then a
    normal fit (mean, sample sigma) of the 256 voltages."""
    from . import snm
    margins = []
    for vm in VRET_GRID:
        cells = snm.run(setup, vdda=setup.vdda, vm=float(vm), wl=0.0, bl=VRET_BL,
                        name=f"vret_{int(round(vm * 1000)):03d}mv", step=float(vm) / 200)
        margins.append(cells.snm_v)
    volts = vret_of_cells(VRET_GRID, np.array(margins))
    fit = VretFit(float(volts.mean()), float(volts.std(ddof=1)),
                  f"DC run at {setup.corner}, {setup.vdda:g} V, {setup.temp:g} C, seed {setup.seed}")
    lines = [f"# retention voltage of 256 cells ({fit.source}): mean {fit.mean_v:.4f} V, sigma "
             f"{fit.sigma_v * 1e3:.2f} mV, {volts.min():.4f}-{volts.max():.4f} V",
             f"vret_mean_v = {fit.mean_v:.5f}", f"vret_sigma_v = {fit.sigma_v:.5f}",
             f"vret_min_v = {volts.min():.5f}", f"vret_max_v = {volts.max():.5f}"]
    return fit, volts, lines


class TransistorExecutor:
    """Plays a level test on the whole macro's transistors (lirsam.macro), one die at the corner
    that signoff gives. Each Wait of the program becomes the settled standby state at its level
    holding what the program's writes left in the array (macro.standby_dc: the writes and the
    standby entry before the wait are not simulated, design review R17), then an unclocked
    window of SHORT_WAIT_S (VM's drift under 5 mV, else the test fails), then the program's
    cycles after the wait (wake, reads) through the whole macro with the cosimulated sequencer,
    Q and RDY compared 0.05 ns before the next rise. The two standbys of a level test run side by
    side (two ngspice processes)."""

    TCO = 0.5e-9      # the sequencer's outputs after CLK (architecture, "Modes")

    def __init__(self, env):
        self.env = env

    @staticmethod
    def segments(ops: list[Op]):
        """(level, words in the array, the wake and reads after the wait) for each Wait of OPS."""
        content: dict[int, int] = {}
        out, last, i = [], None, 0
        while i < len(ops):
            op = ops[i]
            if isinstance(op, Cycle):
                if op.rst_n and op.cs and op.ce and op.we:
                    content[op.a] = op.d
                last = op
            elif isinstance(op, Wait):
                if last is None or last.cs != 0:
                    raise TesterError("a wait that no standby entry (CS low) comes before")
                if len(content) != WORDS:
                    raise TesterError(f"a standby with {len(content)} of 16 words written")
                after = []
                j = i + 1
                # the wake and the reads: up to the next standby entry or the next write (the
                # writes before a standby are what its settled state stands for)
                while (j < len(ops) and isinstance(ops[j], Cycle) and ops[j].cs
                       and not (ops[j].ce and ops[j].we)):
                    after.append(ops[j])
                    j += 1
                out.append((last.lvl, [content[w] for w in range(WORDS)], after))
            i += 1
        return out

    def _segment(self, level: int, words: list[int], after: list[Cycle], name: str):
        from . import macro
        env, vdd = self.env, self.env["vdd"]
        bits = [[(words[w] >> c) & 1 for c in range(BITS)] for w in range(WORDS)]
        standby = macro.standby_dc(env, level, bits, f"{name}_standby")
        cyc = [macro.Cycle(rst_n=0, cs=0, we=1, lvl=level, note="reset (WE high: input latches transparent)")]
        cyc += [macro.Cycle(cs=0, lvl=level, note="standby entry") for _ in range(3)]
        cyc.append(macro.Cycle(cs=0, lvl=level, note="standby (the clock resumes after the short wait)"))
        first = len(cyc)
        cyc += [macro.Cycle(rst_n=op.rst_n, cs=op.cs, ce=op.ce, we=op.we, a=op.a, d=op.d, lvl=op.lvl,
                            note=op.note) for op in after]
        cyc.append(macro.Cycle(cs=1, ce=0, lvl=level, note="idle"))
        saves = ["v(clk)", "v(rdy)"] + macro.vm_saves(env) + [f"v(q{i})" for i in range(BITS)]
        text, edges = macro.deck(env, cyc, PERIOD_NS * 1e-9, self.TCO, saves, phase_b_level=level,
                                 hold=(macro.B_HOLD, SHORT_WAIT_S), settled=standby.values,
                                 guess=standby.guess)
        w = macro.run(env, text, f"{name}_wake")
        checks, fails, msgs, qbits, other = 0, 0, [], 0, 0
        t_hand = macro.hand_over(edges, self.TCO)
        t0, t1 = t_hand + 0.5e-9, edges[macro.B_HOLD] - 0.5e-9
        # every live column's VM (R25): the largest drift
        drift = max(abs(macro.at(w, f"v({v})", t1) - macro.at(w, f"v({v})", t0)) for v in macro.vm_nodes(env))
        checks += 1
        if drift >= 5e-3:
            fails += 1
            other += 1
            msgs.append(f"{name}: VM drifts {drift * 1e3:.2f} mV in the short wait: not settled")
        for k, op in enumerate(after, start=first):
            t = edges[k + 1] - 0.05e-9
            if op.q is not None:
                checks += 1
                got = macro.word_at(w, t, vdd)
                want = [(op.q >> c) & 1 for c in range(BITS)]
                if got != want:
                    fails += 1
                    qbits |= sum(1 << c for c in range(BITS) if got[c] != want[c])
                    msgs.append(f"{name}: {op.note}: Q = "
                                + "".join("x" if b < 0 else str(b) for b in reversed(got))
                                + f", expected {op.q:016b}")
            if op.rdy is not None:
                checks += 1
                v = macro.at(w, "v(rdy)", t)
                got_r = 1 if v > 0.9 * vdd else 0 if v < 0.1 * vdd else -1
                if got_r != op.rdy:
                    fails += 1
                    other += 1
                    msgs.append(f"{name}: {op.note}: RDY at {v:.3f} V, expected {op.rdy}")
        info = (f"{name}: standby at L{level} settled from an unclamped DC solution: VM {standby.vm:.4f} V, "
                f"{standby.lost} of 256 cells lost; drift {drift * 1e3:.3f} mV in {SHORT_WAIT_S * 1e9:g} ns")
        return checks, fails, msgs, info, qbits, other

    def run(self, ops: list[Op], name: str) -> TestResult:
        from . import macro
        # the repair pins are static: one setting a test, which the decks take as env["rep"]
        reps = {op.rep_col if op.rep_en else None for op in ops if isinstance(op, Cycle)}
        if len(reps) > 1:
            raise TesterError(f"a level test that changes the repair pins inside it: {sorted(reps, key=str)}")
        self.env = dict(self.env, rep=reps.pop() if reps else None)
        segs = self.segments(ops)
        jobs = [lambda s=s, i=i: self._segment(s[0], s[1], s[2], f"{name}_{i}")
                for i, s in enumerate(segs)]
        parts = macro.in_parallel(jobs, workers=2)
        checks = sum(p[0] for p in parts)
        fails = sum(p[1] for p in parts)
        msgs = [m for p in parts for m in p[2]]
        for p in parts:
            print(f"# {p[3]}", flush=True)
        tests = [op.name for op in ops if isinstance(op, Test)]
        qbits, other = 0, 0
        for p in parts:
            qbits |= p[4]
            other += p[5]
        return TestResult(tests[0] if tests else name, checks, fails, msgs, qbits, other)


def transistors_main() -> int:
    """The command bench `tester`: one die at signoff's corner."""
    from . import macro, spice
    part = os.environ.get("LIRSAM_TESTER_PART", "all")
    if part not in ("all", "vret", "trim"):
        print(f"error: LIRSAM_TESTER_PART={part!r}: all, vret or trim", file=sys.stderr)
        return 2
    try:
        setup = spice.Setup.from_signoff()
        lines = []
        if part in ("all", "vret"):
            fit, volts, flines = vret_fit_spice(setup)
            lines += flines
            path = Path(setup.rundir) / "die.vret"
            write_vret(path, volts)
            print(f"# the die's retention voltages: {path}")
        if part in ("all", "trim"):
            env = macro.env_corner()
            ex = TransistorExecutor(env)
            res = trim_die(lambda level, purpose, rep: level_test(level, purpose, rep=rep), ex.run)
            for t in res.tests:
                print(f"# {t.name}: {t.checks} compares, {t.fails} failed")
                for msg in t.messages[:20]:
                    print(f"#   {msg}")
            print(f"# trim on the transistors at {env['corner']}, {env['vdd']:g} V: {res.result.describe()}")
            for t, trial in zip(res.tests, res.result.log):
                lines.append(f"{test_name(trial.level, trial.purpose, trial.rep).lower()}_fails = {t.fails}")
            lines.append(f"kept_level = {res.result.kept or 0}")
            lines.append(f"rejected = {int(not res.result.accepted)}")
            lines.append(f"trim_tests = {len(res.result.log)}")
    except (spice.SimulationError, TesterError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    print(spice.cpu_figure())
    return 0


# ------------------------------------------------------------------------------ command line
def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m lirsam.tester", description=__doc__.split("\n")[0])
    sub = ap.add_subparsers(dest="what")
    m = sub.add_parser("model", help="the trim on the model for many dies")
    m.add_argument("--params", required=True, type=Path)
    m.add_argument("--fit", type=Path, default=ROOT / "tests" / "cases" / "tester" / "vret_fit_fs.toml")
    m.add_argument("--dies", type=int, default=200)
    m.add_argument("--seed", type=int, default=20261225)
    m.add_argument("--wait-ms", type=float, default=WAIT_S * 1e3)
    d = sub.add_parser("die", help="the trim on the model for one die")
    d.add_argument("--params", required=True, type=Path)
    d.add_argument("--vret", type=Path)
    d.add_argument("--die", type=Path, help="a die description of defects (tests/cases/model/)")
    d.add_argument("--wait-ms", type=float, default=WAIT_S * 1e3)
    sub.add_parser("transistors", help="the transistors, under signoff (the bench `tester`)")
    args = ap.parse_args(argv)
    try:
        if args.what == "model":
            return model_many(args.params, read_fit(args.fit), args.dies, args.seed, args.wait_ms * 1e-3)
        if args.what == "die":
            if args.vret is not None:
                read_vret(args.vret)
            res = trim_on_model(ModelExecutor(args.params), args.vret, "die", args.wait_ms * 1e-3, args.die)
            for t in res.tests:
                print(f"# {t.name}: {t.checks} compares, {t.fails} failed")
                for msg in t.messages:
                    print(f"#   {msg}")
            print(f"# {res.result.describe()}")
            print(f"kept_level = {res.result.kept or 0}")
            print(f"rejected = {int(not res.result.accepted)}")
            print(f"repaired_col = {-1 if res.result.repaired is None else res.result.repaired}")
            return 0
        if args.what in (None, "transistors"):
            return transistors_main()
        ap.error(f"unknown command {args.what}")
    except TesterError as err:
        print(f"error: {err}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
