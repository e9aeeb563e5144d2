"""Whole-macro transient runs of Lirsam: stimulus, deck, run and the read-out of Q.

The benches function, read, wake and fast are command benches built on this module. Each one runs
the macro's transistors (cells from $SIGNOFF_NETLIST, corner from $SIGNOFF_HEADER, both written by
signoff) with the sequencer cosimulated (benches/lib/seq.sp), and judges what the macro did from the
saved waveforms. Two kinds of run:

- phase A ("operate"): reset with CS held high, a request at the first edge after reset (must be
  refused), then write the checkerboard, read it, write its inverse, read it, at the given period.
- phase B ("wake"): the standby state at a level, settled from an unclamped DC solution
  (`standby_dc`: a DC sweep that opens bench clamps on every cell, design review R13), set by .ic
  on every cell node, VM and the bitlines at their settled values; a short unclocked transient
  that confirms VM's drift, then the clock: a request in the wake cycle (must be refused), a read
  at the first allowed edge (must be carried out), then every word read.

During phase B's DC solution and drift check the header, precharge and arm nets are held by the bench
at the standby values that the sequencer will then drive itself (the sequencer enters STBY at the
first edge; the hand-over is at equal levels). That hold is bench stimulus, not product.

Every deck runs through lirsam.spice.run (one thread, KLU, logs kept, errors fatal). Cell nets are
named for the netlist in use (lirsam.nets: the schematic or the extracted column), and at t = 0
every .ic node and every T0 check line is compared with ngspice's initial transient solution: a
start that did not take fails the run (design review R14).
"""
import os
import re
import sys

from pathlib import Path

import numpy as np

from lirsam import nets, spice

WORDS = 16
BITS = 16


def checkerboard(inverse=False):
    """Word w, bit c of the checkerboard: (w + c) mod 2; the inverse flips every bit."""
    return [[((w + c) % 2) ^ int(inverse) for c in range(BITS)] for w in range(WORDS)]


def word_value(bits):
    return sum(b << c for c, b in enumerate(bits))


class Cycle:
    """Inputs sampled at one rising edge of CLK."""

    def __init__(self, rst_n=1, cs=1, ce=0, we=0, a=0, d=0, lvl=3, note=""):
        self.rst_n, self.cs, self.ce, self.we, self.a, self.d, self.lvl = rst_n, cs, ce, we, a, d, lvl
        self.note = note


def env_corner():
    """The corner's figures that signoff sets; a missing one is an error, never a default."""
    try:
        return {
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "vdda": float(os.environ.get("SIGNOFF_VDDA", os.environ["SIGNOFF_VDD"])),
            "dir": os.environ["SIGNOFF_DIR"],
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "corner": os.environ.get("SIGNOFF_CORNER", "?"),
        }
    except KeyError as e:
        sys.exit(f"error: {e.args[0]} is not set: run this bench through signoff (signoff sim ...)")


def pwl(points, name, node):
    txt = " ".join(f"{t:.4g} {v:.4g}" for t, v in points)
    return f"V{name} {node} 0 PWL({txt})"


def input_waves(cycles, period, t_first, vdd, edge=0.1e-9, clock_hold=None):
    """PWL sources for CLK and every input. Edge k rises at t_first + k * period; the inputs of
    cycle k change at the falling edge before it (t_first + k * period - period / 2).
    clock_hold = (k, gap): the clock stays low for `gap` seconds before edge k (edges k.. shift)."""
    edges = []
    t = t_first
    for k in range(len(cycles)):
        if clock_hold and k == clock_hold[0]:
            t += clock_hold[1]
        edges.append(t)
        t += period
    # clock
    pts = [(0.0, 0.0)]
    for te in edges:
        pts += [(te - edge / 2, 0.0), (te + edge / 2, vdd), (te + period / 2 - edge / 2, vdd),
                (te + period / 2 + edge / 2, 0.0)]
    lines = [pwl(pts, "CLK", "CLK")]

    def wave(name, node, value_of):
        v0 = value_of(cycles[0]) * vdd
        p = [(0.0, v0)]
        cur = v0
        for k in range(1, len(cycles)):
            v = value_of(cycles[k]) * vdd
            if v != cur:
                tc = edges[k] - period / 2
                p += [(tc - edge / 2, cur), (tc + edge / 2, v)]
                cur = v
        p.append((edges[-1] + period, cur))
        return pwl(p, name, node)

    lines.append(wave("RSTN", "RST_N", lambda c: c.rst_n))
    lines.append(wave("CS", "CS", lambda c: c.cs))
    lines.append(wave("CE", "CE", lambda c: c.ce))
    lines.append(wave("WE", "WE", lambda c: c.we))
    lines.append(wave("LVL1", "LVL1", lambda c: (c.lvl >> 1) & 1))
    lines.append(wave("LVL0", "LVL0", lambda c: c.lvl & 1))
    for i in range(4):
        lines.append(wave(f"A{i}", f"A{i}", lambda c, i=i: (c.a >> i) & 1))
    for i in range(BITS):
        lines.append(wave(f"D{i}", f"D{i}", lambda c, i=i: (c.d >> i) & 1))
    return lines, edges


def prefix_cycles():
    """Reset with CS held high, a write request at the first edge after release (refused: CS(k-1)
    was cleared in reset and the sequencer's reset synchroniser keeps ARM low), two idle selected
    cycles; the next edge (A_FIRST) is the first that may carry out a request. WE is high in the
    first reset cycle, so that every input latch of ctrl (the data latches are clocked only in
    writes) is transparent at the operating point: closed, their state is undetermined, and at ss,
    -20 C ngspice then found no operating point at all."""
    cb = checkerboard()
    return [Cycle(rst_n=0, cs=0, we=1, note="reset (WE high: input latches transparent)"),
            Cycle(rst_n=0, cs=1, note="reset, CS high"),
            Cycle(cs=1, ce=1, we=1, a=0, d=word_value(cb[0]) ^ 0x5A5A, note="refused: first edge after reset"),
            Cycle(cs=1, ce=0, note="idle (sequencer leaving reset)"),
            Cycle(cs=1, ce=0, note="idle (sequencer to WAKE)")]


def writes(pattern, words=range(WORDS), tag=""):
    return [Cycle(ce=1, we=1, a=w, d=word_value(pattern[w]), note=f"write {tag} {w}") for w in words]


def reads(pattern, words=range(WORDS), tag=""):
    return [Cycle(ce=1, we=0, a=w, note=f"read {tag} {w}", ) for w in words]


def phase_a_cycles():
    """The continuous run: prefix; read word 0 (its reset-time content, the inverse checkerboard);
    the checkerboard written and read; its inverse written and read."""
    cb, inv = checkerboard(), checkerboard(True)
    cyc = prefix_cycles()
    cyc += reads(inv, [0], "inv")
    cyc += writes(cb, tag="cb") + reads(cb, tag="cb") + writes(inv, tag="inv") + reads(inv, tag="inv")
    cyc.append(Cycle(ce=0, note="idle"))
    return cyc


def expected_reads(cyc):
    """{edge index: expected word} for every read cycle, from the cycle notes."""
    cb, inv = checkerboard(), checkerboard(True)
    out = {}
    for k, c in enumerate(cyc):
        if c.note.startswith("read cb"):
            out[k] = cb[c.a]
        elif c.note.startswith("read inv"):
            out[k] = inv[c.a]
    return out


A_REFUSED, A_FIRST = 2, 5
B_HOLD, B_WAKE = 4, 5


def phase_b_cycles(level, words=range(WORDS)):
    """Standby at `level`: reset, then three edges with CS low (the sequencer's reset synchroniser
    takes two, the third enters STBY), the clock held while the drift is checked, one more standby
    edge, then the wake edge (CS first sampled high) with a write request that must be refused, a
    read at the first allowed edge that must be carried out, then the other words read."""
    inv = checkerboard(True)
    cyc = [Cycle(rst_n=0, cs=0, we=1, lvl=level, note="reset (WE high: input latches transparent)")]
    for k in range(3):
        cyc.append(Cycle(cs=0, lvl=level, note="standby entry"))
    cyc.append(Cycle(cs=0, lvl=level, note="standby (clock resumes after the drift check)"))
    cyc.append(Cycle(cs=1, ce=1, we=1, a=5, d=word_value(inv[5]) ^ 0xFFFF, lvl=level,
                     note="wake cycle: write request, refused"))
    for w in words:
        cyc.append(Cycle(cs=1, ce=1, we=0, a=w, lvl=level, note=f"read inv {w}"))
    cyc.append(Cycle(cs=1, ce=0, lvl=level, note="idle"))
    return cyc


def hand_over(edges, tco):
    """Phase B: when the bench stops holding the header nets (the sequencer is in STBY by then)."""
    return edges[B_HOLD - 1] + tco + 1.0e-9


_COLS = {}


def col_nets(env):
    """col's inner nets in the netlist of this run (the schematic or the extracted column)."""
    path = env["netlist"]
    if path not in _COLS:
        try:
            _COLS[path] = nets.ColNets.from_file(path)
        except nets.NetError as err:
            sys.exit(f"error: {err}")
    return _COLS[path]


def cell_node(env, word, bit, net):
    """Storage net NET (q or qb) of the cell holding bit BIT of word WORD, for this netlist."""
    return col_nets(env).cell(f"xtop.xarr.xcol{bit}", word, net)


def cell_states(pattern, env):
    """Start every cell in its pattern: the node that stores '0' is held at 0 V while the operating
    point is solved (.ic, without uic), and its partner finds its own level (VDDA, or VM in
    standby): at t = 0 it must sit above 0.3 VDDA (a T0 check line, read by `run`). .nodeset does
    not survive ngspice's gmin stepping here: the cells then sat at their metastable point."""
    out = []
    for w in range(WORDS):
        for c in range(BITS):
            zero, one = ("qb", "q") if pattern[w][c] else ("q", "qb")
            out.append(f".ic v({cell_node(env, w, c, zero)})=0")
            out.append(t0_check(cell_node(env, w, c, one), 0.3 * env["vdda"], 2 * env["vdda"]))
    return out


def settled_states(values):
    """.ic on every node of a settled standby state (cells, VM, bitlines) at its settled value;
    `run` checks at t = 0 that each one sits there."""
    return [f".ic v({n})={v:.6g}" for n, v in sorted(values.items())]


def t0_check(node, lo, hi):
    """A comment line that `run` reads: NODE must lie in [LO, HI] V at t = 0."""
    return f"*T0 {node} {lo:.6g} {hi:.6g}"


IC_TOL = 5e-3      # V: an .ic node at t = 0 within this of its value


def t0_misses(text, log):
    """.ic nodes and T0 checks of the deck against ngspice's initial transient solution."""
    solution = spice.initial_solution(log)
    if not solution:
        return ["the log holds no initial transient solution"]
    bad = []
    for m in re.finditer(r"^\.ic\s+(.*)$", text, re.M | re.I):
        for node, value in re.findall(r"v\(([^)]+)\)\s*=\s*(\S+)", m.group(1)):
            bad += nets.check_levels(solution, {node.lower(): float(value)}, IC_TOL, "t = 0")
    for node, lo, hi in re.findall(r"^\*T0 (\S+) (\S+) (\S+)$", text, re.M):
        got = solution.get(node.lower())
        if got is None or not float(lo) <= got <= float(hi):
            bad.append(f"t = 0: {node} at {got} V, not within [{lo}, {hi}] V")
    return bad


def deck(env, cycles, period, tco, saves, phase_b_level=None, t_first=2e-9, hold=None, tstep=50e-12,
         q_init=0, start=None, settled=None, tstop=None, method="gear"):
    """One transient deck. phase_b_level: standby level whose DC state the run starts from
    (None: start from reset, as phase A). hold = (k, gap) keeps CLK low before edge k.
    start: the array's content at time 0 (default: the inverse checkerboard), each cell's '0'
    node held at 0 V for the operating point. settled: {node: volts} of a settled standby state
    (`standby_dc`), set by .ic on every node instead (phase B). tstop: the run's end (default:
    one period after the last edge)."""
    start = start if start is not None else checkerboard(True)
    vdd, vdda = env["vdd"], env["vdda"]
    waves, edges = input_waves(cycles, period, t_first, vdd, clock_hold=hold)
    tstop = tstop if tstop is not None else edges[-1] + period
    root = os.getcwd()
    L = [f"* lirsam macro run ({'wake from L%d' % phase_b_level if phase_b_level is not None else 'operate'})",
         f".include {env['header']}", f".include {env['netlist']}",
         f".include {root}/cells/array.sp", f".include {root}/cells/lirsam.sp",
         seq_netlist(root),
         f".param seq_tco={tco:.4g}",
         "VVDD VDD 0 {vdd}", "VVDDA VDDA 0 {vdda}"]
    a = " ".join(f"A{i}" for i in range(4)); d = " ".join(f"D{i}" for i in range(BITS))
    q = " ".join(f"Q{i}" for i in range(BITS))
    L.append(f"Xtop VDD VDDA 0 CLK RST_N CS CE WE {a} {d} {q} ARM PCH_EN BS_N DCL_N1 DCL_N2 DCL_N3 lirsam")
    seq_out = "SBS_N SDCL_N1 SDCL_N2 SDCL_N3 SPCH_EN SARM RDY"
    L.append(f"Xseq CLK RST_N CS LVL1 LVL0 {seq_out} seq_cosim seq_tco={tco:.4g}")
    if phase_b_level is None:
        for n in ["BS_N", "DCL_N1", "DCL_N2", "DCL_N3", "PCH_EN", "ARM"]:
            L.append(f"R{n} {n} S{n} 1")
        L += cell_states(start, env)
    else:
        # hold the six nets at the standby values until the sequencer drives the same values
        t_hand = hand_over(edges, tco)
        for n, v in standby_gates(env, phase_b_level).items():
            L.append(f"B{n} {n} 0 V = time < {t_hand:.4g} ? {v:.4g} : v(S{n})")
        L += settled_states(settled) if settled is not None else cell_states(start, env)
    for i in range(BITS):
        L.append(f"CQ{i} Q{i} 0 20f")
    for i in range(BITS):
        # output latches: hold the '0' side of each (dout: Y follows Q, YB is its complement)
        L.append(f".ic v(xtop.xarr.xdo{i}.{'yb' if (q_init >> i) & 1 else 'y'})=0")
    L += waves
    # the operating point of ~3,000 devices with latches: Newton from zero stalls, gmin stepping
    # (straight away) converges in seconds. reltol 1e-3 here (1e-4 in the project's [spice]
    # options) took a 16 ns window from 138 s to 94 s (hand run); not yet compared on a whole run.
    # method: gear (the default) for benches that measure times and peaks; trap for the benches that
    # count wrong bits (function, write): a quarter to a third less CPU there, no bit changed, but it
    # misses bitline peaks (read at ss, 85 C: overshoot 11.5 mV, gear 15.0, a tight reference 16.4;
    # doc/attempts/ci-time-4)
    L.append(f".option noopiter reltol=1e-3 method={method}")
    # KLU: about 20% less CPU than Sparse 1.3 on a 30 ns window of this deck, same steps and
    # figures (design review R10); one thread comes from the run folder's .spiceinit
    L.append(".option klu")
    L.append(".control")
    # ngspice lowers trtol from 7 to 1 for the whole circuit when XSPICE devices (the cosimulated
    # sequencer) are present; xtrtol keeps the usual 7 (about a quarter fewer time points)
    L.append("set xtrtol=7")
    L.append("set wr_singlescale")
    L.append("set wr_vecnames")
    L.append("option numdgt=6")
    L.append("save " + " ".join(saves))
    L.append(f"tran {tstep:.4g} {tstop:.4g} 0 @TMAX@")
    L.append(f"wrdata {env['dir']}/@OUT@ " + " ".join(saves))
    L.append(".endc")
    L.append(".end")
    return "\n".join(L) + "\n", edges


def standby_gates(env, level):
    """The sequencer's outputs in standby at LEVEL (0..3): what the benches hold them at."""
    vdd = env["vdd"]
    forced = {"BS_N": vdd if level else 0.0, "PCH_EN": 0.0, "ARM": 0.0}
    for k in (1, 2, 3):
        forced[f"DCL_N{k}"] = 0.0 if level == k else vdd
    return forced


class Standby:
    """The settled standby state of the whole macro at one level, with one pattern."""

    def __init__(self, level, pattern, values, lost, vm, bl_max, bl_min):
        self.level, self.pattern, self.values = level, pattern, values
        self.lost, self.vm, self.bl_max, self.bl_min = lost, vm, bl_max, bl_min


CLAMP_ON, CLAMP_OFF, CLAMP_STEP = 4.0, 16.0, 0.5    # the clamps' 10^-x S: closed, open, step
CLAMP_TOL = 0.02                                    # V: a clamped node at its level, first point


def standby_dc(env, level, pattern, name):
    """The standby state of the whole macro at LEVEL holding PATTERN, settled from an unclamped
    DC solution (design review R13), as the die bench does: the sequencer's six nets held at
    their standby values by bench sources (no cosimulated sequencer: d_cosim allows one
    transient a process, and this is a DC run), RST_N low, WE high, every other input low; bench clamps
    (the tester's write, not part of the macro) tie each cell's 0-node to VSS and its 1-node to
    VM with 10^-x S, and one DC sweep of x from 4 to 16 opens them, each point starting from the
    one before. Its last point is the settled standby: every cell node, VM and the bitlines.
    At the first point every clamped node must sit at its clamp's level (R14); a cell lost is one
    whose Q - QB has the wrong sign or is under VM / 2 at the last point."""
    vdd, vdda = env["vdd"], env["vdda"]
    root = os.getcwd()
    a = " ".join(f"A{i}" for i in range(4)); d = " ".join(f"D{i}" for i in range(BITS))
    q = " ".join(f"Q{i}" for i in range(BITS))
    L = [f"* lirsam standby at L{level}, settled by a DC sweep that opens the cell clamps",
         f".include {env['header']}", f".include {env['netlist']}",
         f".include {root}/cells/array.sp", f".include {root}/cells/lirsam.sp",
         "VVDD VDD 0 {vdd}", "VVDDA VDDA 0 {vdda}",
         f"Xtop VDD VDDA 0 CLK RST_N CS CE WE {a} {d} {q} ARM PCH_EN BS_N DCL_N1 DCL_N2 DCL_N3 lirsam"]
    # WE high (in reset, with CS low, it starts nothing): ctrl's data latches are clocked only in
    # writes (DCLK = CLKBN . WE), and closed at the operating point their state is undetermined,
    # which left ngspice's gmin and source stepping without a solution at ss, -20 C
    L.append("VWE WE 0 {vdd}")
    for n in ["CLK", "RST_N", "CS", "CE"] + [f"A{i}" for i in range(4)] + [f"D{i}" for i in range(BITS)]:
        L.append(f"V{n} {n} 0 0")
    for n, v in standby_gates(env, level).items():
        L.append(f"V{n} {n} 0 {v:.4g}")
    for i in range(BITS):
        L.append(f"CQ{i} Q{i} 0 20f")
    L.append(f"Vx x 0 DC {CLAMP_ON:g}")
    cells, saves = [], ["xtop.vm"]
    for c in range(BITS):
        saves += [f"xtop.xarr.bl{c}", f"xtop.xarr.blb{c}"]
    for w in range(WORDS):
        for c in range(BITS):
            one, zero = ("q", "qb") if pattern[w][c] else ("qb", "q")
            n1, n0 = cell_node(env, w, c, one), cell_node(env, w, c, zero)
            cells.append((w, c, n1, n0))
            saves += [n1, n0]
            L.append(f"BZ{w}_{c} {n0} 0 I=v({n0})*pow(10,-v(x))")
            L.append(f"BO{w}_{c} {n1} xtop.vm I=(v({n1})-v(xtop.vm))*pow(10,-v(x))")
    L += [".save " + " ".join(f"v({n})" for n in saves[i:i + 16]) for i in range(0, len(saves), 16)]
    # the same options as the transient decks (their operating point is this state); a sweep
    # point gets 200 iterations before ngspice restarts it from scratch. Sparse 1.3, not KLU: KLU
    # is for transients (design review R10), and on this sweep at ss, -20 C, with the standby
    # bitline clamps in the array, KLU's first factorisation reports a singular matrix (an access
    # device's PSP noise node at zero bias) before gmin stepping converges; Sparse gives no such
    # line and the same state (VM within 20 uV; hand run, working tree of 2026-12-25 12:45)
    L.append(".option noopiter reltol=1e-3 itl2=200")
    L += [".control", "set wr_singlescale", "set wr_vecnames",
          f"dc vx {CLAMP_ON:g} {CLAMP_OFF:g} {CLAMP_STEP:g}", f"wrdata {name}.txt all", "quit 0",
          ".endc", ".end", ""]
    rundir = Path(env["dir"])
    path = rundir / f"{name}.txt"
    path.unlink(missing_ok=True)
    try:
        spice.run("\n".join(L), rundir, name)
        if not path.is_file():
            raise spice.SimulationError(f"{name}: the standby sweep wrote no data")
        data = spice.read_wrdata(path)
    except spice.SimulationError as err:
        sys.exit(f"error: {err}")
    x = data["v-sweep"]
    if abs(x[-1] - CLAMP_OFF) > 1e-6:
        sys.exit(f"error: {name}: the standby sweep stopped at x = {x[-1]:g}")
    vm0 = float(data["xtop.vm"][0])
    missed = []
    for w, c, n1, n0 in cells:
        missed += nets.check_levels({n1: float(data[n1][0]), n0: float(data[n0][0])},
                                    {n1: vm0, n0: 0.0}, CLAMP_TOL, "clamped standby")
    if missed:
        sys.exit(f"error: {name}: {len(missed)} clamped nodes are not at their level at the sweep's "
                 "first point (R14): " + "; ".join(missed[:4]))
    vm = float(data["xtop.vm"][-1])
    lost = sum(1 for w, c, n1, n0 in cells if not data[n1][-1] - data[n0][-1] > vm / 2)
    values = {n: float(data[n][-1]) for n in saves}
    bls = [values[n] for n in saves if ".bl" in n]
    return Standby(level, pattern, values, lost, vm, max(bls), min(bls))


def seq_netlist(root):
    """benches/lib/seq.sp with $ROOT replaced by the project's root (signoff does this for plain
    decks; these decks are written here)."""
    path = os.path.join(root, "benches", "lib", "seq.sp")
    if not os.path.exists(os.path.join(root, "build", "cosim", "seq_cosim.vvp")):
        sys.exit("error: build/cosim/seq_cosim.vvp is missing: run `make cosim` first")
    return open(path).read().replace("$ROOT", root)


# One thread: spice.run writes the kit's .spiceinit with `set num_threads=1` beside every deck.
def run(env, text, name, tmax=spice.TMAX_RETRY):
    """Run one deck in the bench's folder through the project's runner (lirsam.spice.run: the
    kit's .spiceinit with one thread, PDK set, logs kept, errors fatal); returns the saved
    waveforms as a dict of arrays. The deck's own integration method, a 100 ps step limit; if ngspice
    stops on 'timestep too small', the same deck is run again with 40 ps, then 15 ps (TMAX). At t = 0
    every .ic node must sit at its value and every T0 check hold (read from ngspice's initial
    transient solution; design review R14). A run that fails, misses a start level, writes no
    waveforms, or stops short of its end exits the bench with an error."""
    rundir = Path(env["dir"])
    out = f"{name}.dat"
    datp = rundir / out
    datp.unlink(missing_ok=True)
    try:
        log = spice.run(text.replace("@OUT@", out), rundir, name, tmax=tmax)
        missed = t0_misses(text, log)
        if missed:
            raise spice.SimulationError(f"{rundir / name}.sp: {len(missed)} nodes not at their "
                                        "initial level (R14): " + "; ".join(missed[:4]))
        if not datp.is_file():
            raise spice.SimulationError(f"ngspice wrote no waveforms for {rundir / name}.sp")
        w = spice.read_wrdata(datp)
    except spice.SimulationError as err:
        sys.exit(f"error: {err}")
    m = re.search(r"^tran \S+ (\S+)", text, re.M)
    if m is None or len(w["time"]) < 2 or w["time"][-1] < 0.999 * spice_number(m.group(1)):
        sys.exit(f"error: the transient of {rundir / name}.sp stopped short of its end")
    return w


def spice_number(text):
    """A SPICE number with its scale suffix (1.5n, 30m, 2e-9)."""
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
             "p": 1e-12, "f": 1e-15}
    m = re.fullmatch(r"([-+0-9.eE]+?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if m is None:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * scale.get(m.group(2) or "", 1.0)


def at(w, node, t):
    return float(np.interp(t, w["time"], w[node]))


def word_at(w, t, vdd):
    """Q read as a word at time t; a bit between 10% and 90% of VDD counts as unknown (-1)."""
    bits = []
    for i in range(BITS):
        v = at(w, f"v(q{i})", t)
        bits.append(1 if v > 0.9 * vdd else 0 if v < 0.1 * vdd else -1)
    return bits


def bit_errors(bits, expected):
    return sum(1 for b, e in zip(bits, expected) if b != e)


def in_parallel(jobs, workers=2):
    """Run independent simulations side by side: each job is a no-argument callable that runs one
    single-thread ngspice process. Results come back in the jobs' order."""
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max_workers=workers) as ex:
        futures = [ex.submit(j) for j in jobs]
        return [f.result() for f in futures]


def complement(bits):
    return (~word_value(bits)) & 0xFFFF
