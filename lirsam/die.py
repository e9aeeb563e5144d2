"""The trim's level test on transistors, and the die's settled states, in one ngspice run.

One die is one ngspice run (with mismatch, when signoff gives a sample): the 16 x 16 core of
benches/die.sp (16 `col` + 16 `prech` + 16 `blclamp`, the standby clamp of BL to BLB on BS_N),
header gates and PCH_N from bench sources, word lines low. Every state asked of the die is a
step of that one run, set by `alter` on bench sources only; the deck is never re-read, so every
level test of the die sees the same mismatch draws.
The first step's DC point is repeated at the end of the run: its VM must come out the same.

A level test at L, for the checkerboard and then its inverse:
  1. standby at L (BS_N = VDDA, DCL_NL = 0, the other DCL_N = VDDA, PCH_N = VDDA: bitlines
     float, each column's pair tied together by its clamp on BS_N), the data written by bench
     clamps (0-nodes to VSS, 1-nodes to VM). VM falls only by leakage (25 us at tt, up to 1 ms
     cold), so it is never simulated through: a DC sweep opens the clamps step by step from
     the written state, and its last point is the settled standby. Every cell must still hold
     its data there: the right sign and |Q - QB| > VM / 2. (Where a cell loses its data, its
     branch of the solution may end; ngspice then restarts that point from scratch and the
     array comes out scrambled: still lost data, but a failing level's lost count and VM mean
     little);
  2. a transient from the clamped state, the clamps let go in its first 0.1 ns, unclocked: VM
     must drift by less than 5 mV in TDRIFT (else the level fails: its standby is not settled);
  3. wake: BS_N low, every DCL_N high, PCH_N low, a transient of TWAKE;
  4. "read": every cell's Q and QB against the pattern: the right sign and |Q - QB| > VDDA / 2.
The cell nets are named for the netlist in use (lirsam.nets: the schematic or the extracted
column), and at the sweep's first point every clamped node must sit at its clamp's level (0-nodes
at VSS, 1-nodes at VM, within 20 mV), or the run fails (design review R14).
The level passes if, for both patterns, no cell lost its data, VM settled and every cell reads
back. This test reads the cells' own nodes: the read
path through the periphery (sense amplifiers, output latches) is judged by the function and read
benches, not here.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import nets, spice

ROWS = 16
COLS = 17             # 16 data columns and the spare (column 16)
BITS = 16
SPARE = 16
TDRIFT = 10e-9        # standby transient before the wake: VM drift window
TWAKE = 4e-9          # wake transient before the read
TREL = 0.1e-9         # the transient's clamps let go over 0.1 ns
X_ON, X_OFF, X_STEP = 4.0, 16.0, 0.1   # clamps of 10^-x S: closed, open, sweep step (see run_levels)
DRIFT_LIMIT = 5e-3    # V
LEVELS = (3, 2, 1)


def standby_gates(level: int, vs: float) -> dict:
    """Header and precharge gates in standby at LEVEL (1..3); bitlines float, each pair tied
    together by its clamp on BS_N."""
    return {"bsn": vs,
            "dcl1": 0.0 if level == 1 else vs,
            "dcl2": 0.0 if level == 2 else vs,
            "dcl3": 0.0 if level == 3 else vs,
            "pch": vs}


def active_gates(vs: float) -> dict:
    """Selected (woken, or held at VDD): Q1 on, every diode path off, bitlines precharged."""
    return {"bsn": 0.0, "dcl1": vs, "dcl2": vs, "dcl3": vs, "pch": 0.0}


@dataclass
class Step:
    """One state of the die: pattern, gates before and after tw, transient length."""
    name: str
    pat: int
    before: dict
    after: dict
    tw: float              # the gates switch from BEFORE to AFTER here
    tstop: float
    defects_on: bool = False   # a switched defect of the die is in the deck in this step


def level_steps(level: int, vs: float) -> list[Step]:
    """The two steps of a level test at LEVEL: checkerboard, then its inverse."""
    return [Step(f"l{level}p{pat}", pat, standby_gates(level, vs), active_gates(vs),
                 TDRIFT, TDRIFT + TWAKE) for pat in (0, 1)]


def cell_bit(row: int, bit: int, pat: int) -> int:
    """Bit BIT of word ROW in the pattern PAT (0: checkerboard, 1: its inverse)."""
    return ((row + bit) % 2) ^ pat


@dataclass(frozen=True)
class Die:
    """What the deck holds besides the product: the repair setting (REP_COL, or None: the spare is
    cut off), a defective die's resistors, and whether every other block on VDDA is in the run
    (hdrdrv on the header gates in the deck, ctrl with its replica and the replica's precharge in
    a deck of its own, ctrl_deck: the standby rows are judged at the macro's VDDA pin, design
    review R20).
    A defect is (kind, column, ohms): kind "vm" (the column's VM to VSS) or "bl" (its BL to
    VSS); a bench resistor of this die, never part of a product netlist. A defect with
    `switched` is out of the deck (1e15 ohm) until a step puts it in (Step.defects_on)."""
    rep: int | None = None
    defects: tuple = ()
    periphery: bool = False

    def cut(self) -> int:
        return SPARE if self.rep is None else self.rep

    def col(self, bit: int) -> int:
        """The column that holds bit BIT."""
        return bit if self.rep is None or bit < self.rep else bit + 1

    def live(self) -> list[int]:
        return [self.col(b) for b in range(BITS)]


SOUND = Die()


def parse_options(argv: list[str], bench: str) -> tuple[Die, bool]:
    """A bench's options for a defective or repaired die: --repair K (REP_EN = 1, REP_COL = K),
    --defect KIND:COL:OHMS (a resistor of this die from column COL's VM or BL to VSS; kind vm or
    bl; OHMS may end in k or meg), --switched (the last defect is out of the deck but for the steps
    that put it in). Bad options exit with a message naming them."""
    rep, defects, switched = None, [], False
    args = list(argv)
    try:
        while args:
            a = args.pop(0)
            if a == "--repair":
                rep = int(args.pop(0))
                if not 0 <= rep <= 15:
                    raise ValueError(a)
            elif a == "--defect":
                kind, col, ohms = args.pop(0).split(":")
                if kind not in ("vm", "bl") or not 0 <= int(col) < COLS:
                    raise ValueError(a)
                defects.append((kind, int(col), ohms_value(ohms)))
            elif a == "--switched":
                switched = True
            else:
                raise ValueError(a)
    except (ValueError, IndexError):
        raise SystemExit(f"{bench}: bad options {' '.join(argv)!r} (known: --repair K, "
                         "--defect KIND:COL:OHMS with KIND vm or bl, --switched)") from None
    if switched:
        if not defects:
            raise SystemExit(f"{bench}: --switched needs a --defect")
        defects[-1] = defects[-1] + (True,)
    return Die(rep=rep, defects=tuple(defects)), switched


def ohms_value(text: str) -> float:
    """'100k' -> 1e5, '1meg' -> 1e6, '470' -> 470."""
    t = text.lower()
    for suffix, mult in (("meg", 1e6), ("k", 1e3)):
        if t.endswith(suffix):
            return float(t[: -len(suffix)]) * mult
    return float(t)


# clamped start (the sweep's first point): each clamped node within this of its clamp's level
CLAMP_TOL = 0.02      # V


def node(cols: nets.ColNets, row: int, col: int, name: str) -> str:
    """Cell (row, col)'s storage net NAME (q or qb) of column COL, named for the netlist in use
    (R14)."""
    return cols.cell(f"xcol{col}", row, name)


def col_nets(setup: spice.Setup) -> nets.ColNets:
    """The netlist's col: the schematic or the extracted column; a missing net raises."""
    try:
        return nets.ColNets.from_file(setup.netlist)
    except nets.NetError as err:
        raise spice.SimulationError(str(err)) from None


def _array_text(die: Die, vs: float) -> str:
    """17 columns, each with its own VM (vmC), its precharge and clamp; KILL high on the cut
    one (a bench source at VDDA: the sequencer's static decode). The cut column's precharge takes
    VDDA through its own sense source (vdda_pchk), so its off current shows alone."""
    lines = []
    wls = " ".join(["wl"] * ROWS)
    for c in range(COLS):
        kill = "kill_on" if c == die.cut() else "0"
        pch = "vdda_pchk" if c == die.cut() else "vdda_pch"
        lines.append(f"XCOL{c} bl{c} blb{c} {wls} vm{c} vdda_col 0 bs_n dcl_n1 dcl_n2 dcl_n3 {kill} col")
        lines.append(f"XPCH{c} bl{c} blb{c} pch_n {kill} {pch} 0 prech")
        lines.append(f"XBCL{c} bl{c} blb{c} bs_n 0 blclamp")
    lines.append(f"Vkill kill_on 0 {vs:.6g}")
    for i, (kind, c, ohms, *switched) in enumerate(die.defects):
        net = {"vm": f"vm{c}", "bl": f"bl{c}"}[kind]
        value = 1e15 if switched else ohms
        lines.append(f"* defect of this die (bench): {kind} of column {c} to VSS, {ohms:g} ohm"
                     + (" (out of the deck until a step puts it in)" if switched else ""))
        lines.append(f"Rdef{i} {net} 0 {value:g}")
    return "\n".join(lines)


def _periphery_text() -> str:
    """hdrdrv, the other block on VDDA that the die deck holds, through its own 0 V sense source:
    its inputs are the gate sources (0..VDD = VDDA), its outputs the columns' header gates.
    ctrl, the third block on VDDA, runs in a deck of its own (ctrl_deck)."""
    return "\n".join([
        "Vhdd vdda vdda_hd 0",
        "XHD bs_n_i dcl_n1_i dcl_n2_i dcl_n3_i bs_n dcl_n1 dcl_n2 dcl_n3 vdda_hd 0 hdrdrv",
    ])


# ctrl's deck (benches/die_ctrl.sp): its one gate source, PCH_N, as the die deck's
CTRL_GATES = {"pch": ("vpchn", "pch_n")}


def ctrl_deck(setup: spice.Setup, vs: float, steps: list[Step]) -> str:
    """ctrl in the die's states, a run of its own: it shares only ideal sources with the die deck
    (VDDA, VSS, its VDD, its inputs), and its outputs drive nothing there, so its VDDA current is
    the same as inside the die deck. In one deck with the die, ctrl's replica row (the driver of
    design review R23, with its floating pull-down gate and holder) left the whole matrix's
    operating point at ff to gmin stepping that failed (design notes, "The die deck's operating
    point with ctrl's new replica row")."""
    sources = _gate_sources(steps[0], CTRL_GATES)
    inputs = [f"Vca{i} ca{i} 0 0" for i in range(4)] + [f"Vcd{i} cd{i} 0 0" for i in range(16)]
    control = []
    for i, step in enumerate(steps):
        control.append(f"* step {i}: {step.name}")
        control += _gate_alters(step, CTRL_GATES)
        control.append(f"tran 1n {step.tstop:.6g}")
        control.append(f"wrdata {step.name}_ctrl.txt all")
        control.append("destroy all")
    return spice.fill("die_ctrl.sp", includes=setup.includes(), vs=f"{vs:.6g}",
                      gates="\n".join(sources),
                      a=" ".join(f"ca{i}" for i in range(4)),
                      d=" ".join(f"cd{i}" for i in range(16)),
                      aq=" ".join(f"caq{i}" for i in range(4)),
                      dq=" ".join(f"cdq{i}" for i in range(16)),
                      inputs="\n".join(inputs), steps="\n".join(control))


def _clamps(cols: nets.ColNets, die: Die) -> str:
    lines = []
    for b in range(BITS):
        c = die.col(b)
        for r in range(ROWS):
            # checkerboard bit 1: Q high, QB low; the inverse swaps them
            zero, one = ("qb", "q") if cell_bit(r, b, 0) else ("q", "qb")
            for tag, z, o, p in (("A", zero, one, "pa"), ("B", one, zero, "pb")):
                g = f"pow(10,-(v(x)+12*v(xr)+v({p})))"
                nz, no = node(cols, r, c, z), node(cols, r, c, o)
                lines.append(f"BZ{tag}{c}_{r} {nz} 0 I=v({nz})*{g}")
                lines.append(f"BO{tag}{c}_{r} {no} vm{c} I=(v({no})-v(vm{c}))*{g}")
    return "\n".join(lines)


def _dead_clamps(cols: nets.ColNets, die: Die) -> str:
    """The cut-off column holds no data and every node of it floats in standby (supply cut,
    precharge cut, word lines low): bench clamps to VSS define them, so that the DC solution has
    a start and keeps its branch."""
    c = die.cut()
    nodes = [f"vm{c}", cols.rail(f"xcol{c}"), f"bl{c}", f"blb{c}", f"xpch{c}.pr"]
    nodes += [node(cols, r, c, n) for r in range(ROWS) for n in ("q", "qb")]
    # 10^-x S as the cells' clamps but never below 1e-12 S (lirsam.macro.DEAD_OHMS): as clamps
    # that open to 1e-16 S the sweep lost its branch cold and restarted on the array's collapsed
    # solution
    return "\n".join(f"BK{k} {n} 0 I=v({n})*pow(10,-min(v(x)+12*v(xr),12))"
                     for k, n in enumerate(nodes))


def _saves(cols: nets.ColNets, die: Die) -> str:
    lines = [".save " + " ".join(f"v(bl{c}) v(blb{c})" for c in die.live()),
             ".save " + " ".join(f"v(vm{c})" for c in range(COLS))]
    if die.periphery:
        lines.append(".save i(vhdd)")
    for c in die.live():
        lines.append(".save " + " ".join(f"v({node(cols, r, c, 'q')}) v({node(cols, r, c, 'qb')})"
                                         for r in range(ROWS)))
    return "\n".join(lines)


# bench source of each gate, and its net
GATES = {"bsn": ("vbsn", "bs_n"), "dcl1": ("vdcl1", "dcl_n1"), "dcl2": ("vdcl2", "dcl_n2"),
         "dcl3": ("vdcl3", "dcl_n3"), "pch": ("vpchn", "pch_n")}
# with the periphery in the deck, the same sources drive hdrdrv's inputs (the sequencer's
# outputs); PCH_N is also the waveform of ctrl's deck (ctrl_deck), whose PCH_EN and ARM are its
# complement
GATES_PERIPHERY = {"bsn": ("vbsn", "bs_n_i"), "dcl1": ("vdcl1", "dcl_n1_i"), "dcl2": ("vdcl2", "dcl_n2_i"),
                   "dcl3": ("vdcl3", "dcl_n3_i"), "pch": ("vpchn", "pch_n")}


def _pwl(step: Step, gate: str) -> str:
    v0, v1 = step.before[gate], step.after[gate]
    return f"0 {v0:.6g} {step.tw:.6g} {v0:.6g} {step.tw + 0.1e-9:.6g} {v1:.6g}"


def _gate_sources(first: Step, gates: dict) -> list[str]:
    """The bench's gate sources (GATES, GATES_PERIPHERY or CTRL_GATES), set for the first step."""
    return [f"{source} {net} 0 DC {first.before[gate]:.6g} PWL({_pwl(first, gate)})"
            for gate, (source, net) in gates.items()]


def _gate_alters(step: Step, gates: dict) -> list[str]:
    """The gate sources set for STEP, by alter."""
    lines = []
    for gate, (source, _) in gates.items():
        lines.append(f"alter {source} dc = {step.before[gate]:.6g}")
        lines.append(f"alter {source} pwl = [ {_pwl(step, gate)} ]")
    return lines


def _control(steps: list[Step], die: Die, x_step: float = X_STEP) -> str:
    lines = []
    for i, step in enumerate(steps):
        lines.append(f"* step {i}: {step.name}")
        for k, (kind, c, ohms, *switched) in enumerate(die.defects):
            if switched:
                lines.append(f"alter rdef{k} = {ohms if step.name in step_defects_on(step) else 1e15:g}")
        lines += _gate_alters(step, GATES)
        lines.append(f"alter vpa dc = {0 if step.pat == 0 else 12}")
        lines.append(f"alter vpb dc = {12 if step.pat == 0 else 0}")
        lines.append(f"dc vx {X_ON:g} {X_OFF:g} {x_step:g}")
        lines.append(f"wrdata {step.name}_dc.txt all")
        lines.append(f"alter vx dc = {X_ON:g}")
        lines.append("destroy all")
        # output every 1 ns (.options interp): the DC point, the drift and the wake's end
        lines.append(f"tran 1n {step.tstop:.6g}")
        lines.append(f"wrdata {step.name}.txt all")
        lines.append("destroy all")
    return "\n".join(lines)


def step_defects_on(step: Step) -> tuple:
    """The names of the steps in which a switched defect is in the deck."""
    return (step.name,) if step.defects_on else ()


def deck(setup: spice.Setup, vs: float, steps: list[Step], cols: nets.ColNets, die: Die = SOUND,
         x_step: float = X_STEP) -> str:
    first = steps[0]
    gates = GATES_PERIPHERY if die.periphery else GATES
    sources = _gate_sources(first, gates)
    array = _array_text(die, vs)
    if die.periphery:
        array += "\n" + _periphery_text()
    return spice.fill("die.sp", includes=setup.includes(), vs=f"{vs:.6g}", trel=f"{TREL:.6g}",
                      gates="\n".join(sources), array=array,
                      clamps=_clamps(cols, die) + "\n" + _dead_clamps(cols, die),
                      saves=_saves(cols, die), steps=_control(steps, die, x_step))


@dataclass
class StepResult:
    """What one step of the run shows."""
    name: str
    pat: int
    vm_dc: float           # lowest live column's VM at the settled standby (the sweep's last point)
    vm_op: float           # that column's VM at the transient's DC point (clamps closed)
    drift: float           # largest VM(TDRIFT) - VM(0) of the live columns, by magnitude
    bl_max: float          # highest bitline at the settled standby (floated in standby)
    bl_min: float
    lost: int              # cells not holding their data at the settled standby
    errors: int            # cells whose Q/QB at the end of the transient disagree with the pattern
    i_vdda: float          # VDDA current, mean over the last 40% before tw (A)
    i_col: float           # through the columns' VDDA pins
    i_pch: float           # through the live columns' precharge cells' VDDA pins
    i_pchk: float = 0.0    # through the cut column's precharge cell
    i_hd: float = 0.0      # through hdrdrv (with the periphery in the deck)
    i_ctl: float = 0.0     # through ctrl's VDDA pin (its replica and the replica's precharge)
    vms: dict = field(default_factory=dict)       # {column: settled VM} of the live columns
    fail_cols: tuple = ()  # columns with a lost or wrong cell


def _cells(data: dict, index: int, pat: int, limit, cols: nets.ColNets, die: Die) -> dict:
    """{column: cells} whose Q - QB at row INDEX has the wrong sign or is under LIMIT (a number,
    or a function of the column)."""
    bad = {}
    for b in range(BITS):
        c = die.col(b)
        lim = limit(c) if callable(limit) else limit
        for r in range(ROWS):
            d = data[node(cols, r, c, "q")][index] - data[node(cols, r, c, "qb")][index]
            want = 1 if cell_bit(r, b, pat) else -1
            if not (d * want > lim):
                bad[c] = bad.get(c, 0) + 1
    return bad


def clamp_misses(data: dict, index: int, pat: int, cols: nets.ColNets, die: Die = SOUND) -> list[str]:
    """Clamped nodes that are not at their clamp's level at row INDEX (R14): 0-nodes at VSS,
    1-nodes at their column's VM, within CLAMP_TOL."""
    bad = []
    for b in range(BITS):
        c = die.col(b)
        vm = data[f"vm{c}"][index]
        for r in range(ROWS):
            one, zero = ("q", "qb") if cell_bit(r, b, pat) else ("qb", "q")
            wanted = {node(cols, r, c, zero): 0.0, node(cols, r, c, one): vm}
            values = {n: float(data[n][index]) for n in wanted if n in data}
            bad += nets.check_levels(values, wanted, CLAMP_TOL, "clamped start")
    return bad


def _read(rundir: Path, step: Step, vs: float, cols: nets.ColNets, die: Die = SOUND) -> StepResult:
    sweep = spice.read_wrdata(rundir / f"{step.name}_dc.txt")
    x_end = sweep["v-sweep"][-1]
    if abs(x_end - X_OFF) > 1e-6:
        raise spice.SimulationError(f"{step.name}: the standby sweep stopped at x = {x_end:g}")
    missed = clamp_misses(sweep, 0, step.pat, cols, die)
    if missed:
        raise spice.SimulationError(f"{step.name}: {len(missed)} clamped nodes are not at their "
                                    f"level at the sweep's first point: " + "; ".join(missed[:4]))
    vms = {c: float(sweep[f"vm{c}"][-1]) for c in die.live()}
    low = min(vms, key=vms.get)
    vm_dc = vms[low]
    bls = np.array([sweep[f"{b}{c}"][-1] for c in die.live() for b in ("bl", "blb")])
    lost_by = _cells(sweep, -1, step.pat, lambda c: vms[c] / 2, cols, die)

    data = spice.read_wrdata(rundir / f"{step.name}.txt")
    time = data["time"]
    vm = data[f"vm{low}"]

    def at(t: float) -> int:
        return min(int(np.searchsorted(time, t - 1e-13)), len(time) - 1)

    def mean(name: str, lo: float, hi: float, run: dict = data) -> float:
        """NAME's mean over lo..hi in RUN (the die deck's data, or ctrl's deck's); nan if no point."""
        t = run["time"]
        sel = (t >= lo - 1e-13) & (t <= hi + 1e-13)
        return float(np.mean(run[name][sel])) if sel.any() else float("nan")

    before = (0.6 * step.tw, step.tw)
    k = at(min(TDRIFT, step.tw))
    drift = max((float(data[f"vm{c}"][k] - data[f"vm{c}"][0]) for c in die.live()), key=abs)
    err_by = _cells(data, -1, step.pat, vs / 2, cols, die)
    fail = tuple(sorted(set(lost_by) | set(err_by)))
    # a source delivering current counts it negative through Vdda; the sense sources (vdda ->
    # blocks) count it positive
    extra, i_vdda = {}, -mean("vdda#branch", *before)
    if die.periphery:
        # ctrl's run (ctrl_deck): its VDDA current over the same window, added to the pin's
        i_ctl = mean("vctl#branch", *before, run=spice.read_wrdata(rundir / f"{step.name}_ctrl.txt"))
        if np.isnan(i_ctl):
            raise spice.SimulationError(f"{step.name}_ctrl.txt: no point in {before[0]:g}..{before[1]:g} s")
        extra = {"i_hd": mean("vhdd#branch", *before), "i_ctl": i_ctl}
        i_vdda += extra["i_ctl"]
    return StepResult(step.name, step.pat, vm_dc, float(vm[0]), drift,
                      float(bls.max()), float(bls.min()), sum(lost_by.values()),
                      sum(err_by.values()),
                      i_vdda, mean("vcol#branch", *before),
                      mean("vpch#branch", *before), mean("vpchk#branch", *before),
                      vms=vms, fail_cols=fail, **extra)


# One thread: spice.run writes the kit's .spiceinit with `set num_threads=1` beside every deck.
def run_steps(setup: spice.Setup, vs: float, steps: list[Step], name: str,
              die: Die = SOUND, x_step: float = X_STEP) -> dict[str, StepResult]:
    """Simulate STEPS in one ngspice run; raise SimulationError if it fails or a file is missing."""
    rundir = Path(setup.rundir)
    ends = ("", "_dc") + (("_ctrl",) if die.periphery else ())
    files = [rundir / f"{step.name}{end}.txt" for step in steps for end in ends]
    for path in files:
        path.unlink(missing_ok=True)
    cols = col_nets(setup)
    spice.run(deck(setup, vs, steps, cols, die, x_step), rundir, name)
    if die.periphery:
        spice.run(ctrl_deck(setup, vs, steps), rundir, name + "_ctrl")
    for path in files:
        if not path.is_file():
            raise spice.SimulationError(f"{name}: no data in {path.name}")
    return {step.name: _read(rundir, step, vs, cols, die) for step in steps}


@dataclass
class LevelResult:
    level: int
    passed: bool
    vm_dc: float           # lower of the two patterns' settled VM
    drift: float           # largest |drift| of the two patterns
    bl_max: float          # highest floated bitline of the two patterns
    lost: int              # cells not holding their data in the settled standby, both patterns
    errors: int            # cells read wrong after the wake, both patterns
    settled: bool          # both drifts under DRIFT_LIMIT
    fail_cols: tuple = ()  # columns with a lost or wrong cell, either pattern
    vms: dict = field(default_factory=dict)   # {column: lower of the two patterns' settled VM}


@dataclass
class DieRun:
    """The level tests of one die, all from one ngspice run."""
    vs: float
    levels: dict[int, LevelResult]
    repeat_vm: float        # DC VM of the first step, repeated at the run's end
    first_vm: float
    steps: dict[str, StepResult] = field(default_factory=dict)

    def test_level(self, level: int) -> bool:
        return self.levels[level].passed

    def failing_columns(self, level: int) -> tuple:
        """The columns with a lost or wrong cell at LEVEL (empty if it passes)."""
        return () if self.levels[level].passed else self.levels[level].fail_cols

    @property
    def max_drift(self) -> float:
        """Largest VM drift of the levels that pass (of all levels if none does): a failing
        level's clamped DC point is not its settled state, so its VM moves anyway."""
        passing = [r for r in self.levels.values() if r.passed] or list(self.levels.values())
        return max(abs(r.drift) for r in passing)


def run_levels(setup: spice.Setup, vs: float, levels=LEVELS, name: str = "levels",
               extra: list[Step] | None = None, die: Die = SOUND, lazy_l1: bool = False) -> DieRun:
    """Level tests at the levels in LEVELS on one die.

    All of them are simulated in one ngspice run (the trim then asks for the ones it needs: L3 and
    L2 always, L1 whenever L3 fails), or with LAZY_L1 every level but L1 first and L1 only if L3
    fails, in a second run of the same netlist (the same mismatch draws: only the .control block
    differs; the hold bench: the trim never reads L1 otherwise). EXTRA steps (the standby bench's
    currents) run in the first run, after the level tests; its last step repeats the first one's
    DC point.
    The sweep opens the clamps in steps of X_STEP = 0.1, with up to 1000 Newton iterations a point
    (itl2, benches/die.sp). With each column's own VM a point that Newton can't solve from the one
    before is restarted from scratch (gmin stepping), and that lands on the array's collapsed
    solution, every live column's VM falling at once (tt, die 3: L3 held at 0.516 V, then L2
    "lost" 135 cells at 0.566 V with 200 iterations a point, at steps of 0.1 as of 0.05; with 1000
    it holds L2 at 0.747 V). Coarser steps need more iterations a point and restart more often,
    each restart costing more than the points saved (design notes, "The die sweep's step").
    """
    tests = {level: level_steps(level, vs) for level in levels}
    lazy = lazy_l1 and 1 in levels and 3 in levels
    first_levels = [level for level in levels if not (lazy and level == 1)]
    steps = [s for level in first_levels for s in tests[level]] + list(extra or [])
    first = steps[0]
    steps.append(Step("repeat_" + first.name, first.pat, first.before, first.before,
                      1e-9, 1e-9))
    res = run_steps(setup, vs, steps, name, die)
    out = {}

    def judge(level):
        pair = [res[s.name] for s in tests[level]]
        drift = max(abs(p.drift) for p in pair)
        settled = drift < DRIFT_LIMIT
        ok = settled and all(p.errors == 0 and p.lost == 0 for p in pair)
        fail = tuple(sorted(set(pair[0].fail_cols) | set(pair[1].fail_cols)))
        vms = {c: min(p.vms[c] for p in pair) for c in pair[0].vms}
        out[level] = LevelResult(level, ok, min(p.vm_dc for p in pair), drift,
                                 max(p.bl_max for p in pair), sum(p.lost for p in pair),
                                 sum(p.errors for p in pair), settled, fail, vms)

    for level in first_levels:
        judge(level)
    if lazy and not out[3].passed:
        res.update(run_steps(setup, vs, tests[1], name + "_l1", die))
        judge(1)
    out = {level: out[level] for level in levels if level in out}
    return DieRun(vs, out, res[steps[-1].name].vm_dc, res[first.name].vm_dc, res)
