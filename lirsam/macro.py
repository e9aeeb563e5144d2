"""Whole-macro transient runs of Lirsam: stimulus, deck, run and the read-out of Q.

The benches function, read, wake and fast are command benches built on this module. Each one runs
the macro's transistors (cells from $SIGNOFF_NETLIST, corner from $SIGNOFF_HEADER, both written by
signoff) with the sequencer cosimulated (benches/lib/seq.sp), and judges what the macro did from the
saved waveforms. Two kinds of run:

- phase A ("operate"): reset with CS held high, a request at the first edge after reset (must be
  refused), then the cycles given: writes and reads at the given period (the read bench's decks,
  lirsam.read.operate_deck: word 0 read, a pattern written over its opposite and read).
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

from lirsam import nets, share, spice

WORDS = 16
BITS = 16
COLS = 17           # 16 data columns and the spare
SPARE = 16


# --- the repair setting of a run (architecture, "Spare column and its cut-off") ------------------
# env["rep"] is the column k that the repair replaces (REP_EN = 1, REP_COL = k), or None (REP_EN = 0:
# the spare is cut off). Bit j of a word is stored in column j for j < k and in column j + 1 for
# j >= k; column k is cut off. env["defects"] holds a defective die's extra deck lines (a resistor
# that the bench adds to one column: a die, like a mismatch draw; no product netlist holds one).

def cut_col(rep):
    """The column that KILL cuts off: the replaced one, or the unused spare."""
    return SPARE if rep is None else rep


def phys_col(bit, rep):
    """The column that holds bit BIT of every word under the repair setting REP."""
    return bit if rep is None or bit < rep else bit + 1


def live_cols(rep):
    """The columns that hold data (every column but the cut one), in bit order."""
    return [phys_col(b, rep) for b in range(BITS)]


def kill_sh(rep):
    """The repair decode's static outputs: {net: 0 or 1} for KILL0..16 and SH1..16."""
    out = {f"KILL{i}": int(i == cut_col(rep)) for i in range(COLS)}
    out.update({f"SH{i}": int(rep is not None and i > rep) for i in range(1, COLS)})
    return out


def vm_nodes(env):
    """The VM node of every live column (the rows judged on VM take the worst of them, R25)."""
    return [f"xtop.vm{c}" for c in live_cols(env["rep"])]


def vm_saves(env):
    return [f"v({n})" for n in vm_nodes(env)]


def vm_lowest(w, env, t):
    """The lowest live column's VM at time t, and that column."""
    vals = [(at(w, f"v({n})", t), n) for n in vm_nodes(env)]
    v, n = min(vals)
    return v, int(n[len("xtop.vm"):])


def bl_nodes(env, bit):
    """BL and BLB of the column that holds bit BIT."""
    c = phys_col(bit, env["rep"])
    return f"xtop.xarr.bl{c}", f"xtop.xarr.blb{c}"


def repair_options(env, argv, bench):
    """Set the repair setting and defects of ENV from a bench's options (lirsam.die.parse_options:
    --repair K, --defect KIND:COL:OHMS); each defect becomes a bench resistor line on the
    macro's net (VM of column COL: xtop.vmCOL; its BL: xtop.xarr.blCOL)."""
    from lirsam import die
    d, switched = die.parse_options(argv, bench)
    if switched:
        sys.exit(f"{bench}: --switched is for the die benches only")
    env["rep"] = d.rep
    env["defects"] = [f"RDEF{i} {'xtop.vm' if kind == 'vm' else 'xtop.xarr.bl'}{c} 0 {ohms:g}"
                      for i, (kind, c, ohms) in enumerate(d.defects)]
    return env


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
            "rep": None,
            "defects": [],
        }
    except KeyError as e:
        sys.exit(f"error: {e.args[0]} is not set: run this bench through signoff (signoff sim ...)")


# Source impedances (design review R18), in ohms, the larger of the rise and fall figures of
# `signoff sim signoff/lirsam.toml drive --corner tt,ss,ff,sf,fs` (benches/drive.sp: each cell's
# output forced by a slow ramp, R the mean V/I over the half swing toward mid-rail; commit e6a911d,
# 2026-12-26), each at its corner's own temperature:
# - buf4: the kit's sg13g2_buf_4, in series with every input pin's 100 ps edge;
# - the routed sequencer's output cells (flow/, routed netlist of commit 91db34a): sg13g2_dfrbpq_1
#   on BS_N and ARM, sg13g2_dfrbpq_2 on RDY, sg13g2_inv_2 on DCL_N1, DCL_N2 and PCH_EN, sg13g2_inv_4
#   on DCL_N3; KILL and SH (static: the value only sets how fast they settle after a REP pin
#   changes) through sg13g2_nor2_1, the cell of most of them.
DRIVE_OHMS = {
    #       buf4  dfrbpq_1 dfrbpq_2 inv_2 inv_4 nor2_1
    "tt": (1024, 4094, 2047, 2047, 1023, 8560),
    "ss": (1563, 6253, 3126, 3126, 1563, 13518),
    "ff": (711, 2844, 1422, 1422, 711, 5804),
    "sf": (1136, 4545, 2272, 2272, 1136, 9091),
    "fs": (1424, 5698, 2849, 2849, 1424, 12002),
}
SEQ_CELL = {"BS_N": 1, "ARM": 1, "RDY": 2, "DCL_N1": 3, "DCL_N2": 3, "PCH_EN": 3, "DCL_N3": 4}
STATIC_CELL = 5      # KILL and SH


def drive_ohms(env, net=None):
    """The source resistance of an input pin (net None) or of the sequencer's output NET at the
    run's corner; a corner with no measured figure is an error, never a default."""
    row = DRIVE_OHMS.get(env["corner"].split("_")[0])
    if row is None:
        sys.exit(f"error: no drive resistance measured at corner {env['corner']!r} (benches/drive.sp)")
    if net is None:
        return row[0]
    return row[SEQ_CELL.get(net, STATIC_CELL)]


def pwl(points, name, node, r=None):
    """A PWL source on NODE; with R, through a series resistor of R ohms (a driving cell's
    output resistance)."""
    txt = " ".join(f"{t:.4g} {v:.4g}" for t, v in points)
    if r is None:
        return f"V{name} {node} 0 PWL({txt})"
    return f"V{name} {node}_drv 0 PWL({txt})\nR{name} {node}_drv {node} {r:g}"


def input_waves(cycles, period, t_first, vdd, edge=0.1e-9, clock_hold=None, rep=None, r=None):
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
    lines = [pwl(pts, "CLK", "CLK", r)]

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
        return pwl(p, name, node, r)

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
    # the repair pins: static (the trim's fuse word), like LVL
    lines.append(f"VREP_EN REP_EN 0 {vdd if rep is not None else 0:.4g}")
    for i in range(4):
        lines.append(f"VREP_COL{i} REP_COL{i} 0 {vdd if rep is not None and (rep >> i) & 1 else 0:.4g}")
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
    """Storage net NET (q or qb) of the cell holding bit BIT of word WORD, for this netlist and
    repair setting."""
    return col_nets(env).cell(f"xtop.xarr.xcol{phys_col(bit, env['rep'])}", word, net)


def cut_cell_node(env, word, net):
    """Storage net NET of the cut-off column's cell in row WORD."""
    return col_nets(env).cell(f"xtop.xarr.xcol{cut_col(env['rep'])}", word, net)


def cell_states(pattern, env, cut_mixed=False):
    """Start every cell in its pattern: the node that stores '0' is held at 0 V while the operating
    point is solved (.ic, without uic), and its partner finds its own level (VDDA, or VM in
    standby): at t = 0 it must sit above 0.3 VDDA (a T0 check line, read by `run`). .nodeset does
    not survive ngspice's gmin stepping here: the cells then sat at their metastable point.
    cut_mixed: the cut-off column's cells alternate by row (row w has its Q side at 0 V for even
    w, its QB side for odd w), as a column that was never written holds both values; otherwise
    every one has its Q side at 0 V."""
    out = []
    for w in range(WORDS):
        for c in range(BITS):
            zero, one = ("qb", "q") if pattern[w][c] else ("q", "qb")
            out.append(f".ic v({cell_node(env, w, c, zero)})=0")
            out.append(t0_check(cell_node(env, w, c, one), 0.3 * env["vdda"], 2 * env["vdda"]))
        # the cut-off column holds no data (its VM is off VDDA): one side of each cell is started
        # at 0 V, so that the operating point finds no metastable cell there; it is never judged
        out.append(f".ic v({cut_cell_node(env, w, 'qb' if cut_mixed and w % 2 else 'q')})=0")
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


T_FIRST = 2e-9      # s: the first clock edge of a deck


def deck(env, cycles, period, tco, saves, phase_b_level=None, t_first=T_FIRST, hold=None, tstep=50e-12,
         q_init=0, start=None, settled=None, tstop=None, method="gear", guess=None,
         in_use=False):
    """One transient deck. phase_b_level: standby level whose DC state the run starts from
    (None: start from reset, as phase A). hold = (k, gap) keeps CLK low before edge k.
    start: the array's content at time 0 (default: the inverse checkerboard), each cell's '0'
    node held at 0 V for the operating point. settled: {node: volts} of a settled standby state
    (`standby_dc`), set by .ic on every node instead (phase B). tstop: the run's end (default:
    one period after the last edge). guess: {node: volts} of the same settled state's other nodes
    (`standby_dc`), each a .nodeset: the operating point then starts from it. in_use: the cut-off column
    as the chip has it in use: KILL and SH at their decoded values from the operating point on
    (see below), and its cells holding both values (`cell_states`)."""
    start = start if start is not None else checkerboard(True)
    vdd, vdda = env["vdd"], env["vdda"]
    # every input pin through a buf_4's output resistance (R18)
    waves, edges = input_waves(cycles, period, t_first, vdd, clock_hold=hold, rep=env["rep"],
                               r=drive_ohms(env))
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
    L.append(f"Xtop VDD VDDA 0 CLK RST_N CS CE WE {a} {d} {q} ARM PCH_EN BS_N DCL_N1 DCL_N2 DCL_N3 "
             f"{REPAIR_NETS} lirsam")
    L.append(f"Xseq CLK RST_N CS LVL1 LVL0 REP_EN REP_COL3 REP_COL2 REP_COL1 REP_COL0 {SEQ_OUT} "
             f"{' '.join('S' + n for n in REPAIR_NETS.split())} seq_cosim seq_tco={tco:.4g}")
    # every sequencer output reaches the macro through its routed output cell's resistance (R18).
    # The repair decode's static KILL and SH straight from the sequencer: its outputs are 0 V at
    # the operating point and take their values at seq_tco, before the first edge at 2 ns (KILL
    # of the cut column at VDD within 0.7 ns at tt; a hand run of the read deck, 2026-12-26); `run`
    # checks them at the end. (Held by B sources until 1 ns instead, the deck took 4 times the CPU:
    # design notes.)
    # in_use: KILL and SH from plain sources at the decode's values, through the same resistance,
    # from the operating point on. The chip's decode is gates on the static REP pins, held through
    # reset, so a cut-off column is never precharged and its bitlines rest where its floated state
    # leaves them; the cosimulated outputs instead start at 0 V and would precharge the cut column
    # until seq_tco. The sequencer's own outputs are still checked at the end.
    for n, v in kill_sh(env["rep"]).items():
        if in_use:
            L.append(f"V{n} {n}_dec 0 {v * vdd:.4g}")
            L.append(f"R{n} {n}_dec {n} {drive_ohms(env, n):g}")
        else:
            L.append(f"R{n} {n} S{n} {drive_ohms(env, n):g}")
    if phase_b_level is None:
        for n in ["BS_N", "DCL_N1", "DCL_N2", "DCL_N3", "PCH_EN", "ARM"]:
            L.append(f"R{n} {n} S{n} {drive_ohms(env, n):g}")
        L += cell_states(start, env, cut_mixed=in_use)
    else:
        # hold the six nets at the standby values until the sequencer drives the same values
        t_hand = hand_over(edges, tco)
        for n, v in standby_gates(env, phase_b_level).items():
            if n in ("BS_N", "DCL_N1", "DCL_N2", "DCL_N3", "PCH_EN", "ARM"):
                L.append(f"B{n} {n}_drv 0 V = time < {t_hand:.4g} ? {v:.4g} : v(S{n})")
                L.append(f"R{n} {n}_drv {n} {drive_ohms(env, n):g}")
        L += settled_states(settled) if settled is not None else cell_states(start, env)
        if guess:
            # the settled standby's solution as the operating point's first guess (the .ic nodes
            # are held there as before): plain Newton from it converges in about 60 iterations,
            # where gmin stepping from scratch took about 1,300 (250 of a 460 CPU-s wake run at
            # tt; the same initial solution within 30 uV; design notes)
            L += [f".nodeset v({n})={v:.6g}" for n, v in sorted(guess.items())]
    L += defect_lines(env)
    L.append(f"*EDGE0 {edges[0]:.6g}")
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
    # noopiter: straight to gmin stepping, for a start from reset; with a guess, Newton first
    L.append(f".option {'' if guess else 'noopiter '}reltol=1e-3 method={method}")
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
    saves = list(saves) + [f"v(s{n.lower()})" for n in REPAIR_NETS.split()] + \
        [f"v({n.lower()})" for n in REPAIR_NETS.split()]
    L.append("save " + " ".join(saves))
    L.append(f"tran {tstep:.4g} {tstop:.4g} 0 @TMAX@")
    L.append(f"wrdata {env['dir']}/@OUT@ " + " ".join(saves))
    L.append(".endc")
    L.append(".end")
    return "\n".join(L) + "\n", edges


SEQ_OUT = "SBS_N SDCL_N1 SDCL_N2 SDCL_N3 SPCH_EN SARM RDY"
REPAIR_NETS = " ".join([f"KILL{i}" for i in range(COLS)] + [f"SH{i}" for i in range(1, COLS)])


# 1e12 ohm: 1 pA at 1 V, where the cut column's own leakage is fA cold and nA hot; nothing of a
# live column hangs on these nodes
DEAD_OHMS = 1e12
DEAD_EXP = 12


def cut_floating_nodes(env):
    """The cut-off column's nodes that float in standby: its VM and header rail, its bitlines,
    its precharge rail, its cells' storage nodes."""
    c = cut_col(env["rep"])
    cols = col_nets(env)
    out = [f"xtop.vm{c}", cols.rail(f"xtop.xarr.xcol{c}"), f"xtop.xarr.bl{c}", f"xtop.xarr.blb{c}",
           f"xtop.xarr.xpc{c}.pr"]
    for w in range(WORDS):
        out += [cols.cell(f"xtop.xarr.xcol{c}", w, n) for n in ("q", "qb")]
    return out


def defect_lines(env):
    """A defective die's resistors (bench lines, never product), with a comment each."""
    return [f"* defect of this die (bench): {d}\n{d}" for d in env["defects"]]


def standby_gates(env, level):
    """The sequencer's outputs in standby at LEVEL (0..3): what the benches hold them at, the
    repair decode's static KILL and SH with them."""
    vdd = env["vdd"]
    forced = {"BS_N": vdd if level else 0.0, "PCH_EN": 0.0, "ARM": 0.0}
    for k in (1, 2, 3):
        forced[f"DCL_N{k}"] = 0.0 if level == k else vdd
    for n, v in kill_sh(env["rep"]).items():
        forced[n] = v * vdd
    return forced


def check_repair_outputs(w, env):
    """The sequencer's KILL and SH at the run's end against the repair setting: a mismatch means
    the bench held them at values the sequencer does not drive."""
    vdd, bad = env["vdd"], []
    for n, v in kill_sh(env["rep"]).items():
        got = float(w[f"v(s{n.lower()})"][-1])
        if abs(got - v * vdd) > 0.1 * vdd:
            bad.append(f"{n} = {got:.3f} V, not {v * vdd:.3f} V")
    return bad


def repair_settled_by(w, env, t_edge):
    """The latest time at which a KILL or SH net of the macro crosses VDD/2 before T_EDGE (the
    first clock edge): every one must have taken its value before any access."""
    vdd, t = env["vdd"], w["time"]
    m = t <= t_edge
    last = 0.0
    for n, v in kill_sh(env["rep"]).items():
        x = w[f"v({n.lower()})"][m]
        off = np.nonzero((x > vdd / 2) != bool(v))[0]
        if len(off):
            last = max(last, float(t[m][off[-1]]))
    return last


class Standby:
    """The settled standby state of the whole macro at one level, with one pattern."""

    def __init__(self, level, pattern, values, lost, vm, bl_max, bl_min, vms, guess=None):
        self.level, self.pattern, self.values = level, pattern, values
        self.lost, self.vm, self.bl_max, self.bl_min = lost, vm, bl_max, bl_min
        self.vms = vms      # {column: settled VM} of the live columns; vm is the lowest of them
        # {node: volts}: every other node of the macro (xtop.*) in the same solution, the wake
        # deck's first guess for its operating point (.nodeset)
        self.guess = guess or {}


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
         f"Xtop VDD VDDA 0 CLK RST_N CS CE WE {a} {d} {q} ARM PCH_EN BS_N DCL_N1 DCL_N2 DCL_N3 "
         f"{REPAIR_NETS} lirsam"]
    L += defect_lines(env)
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
    cells, saves = [], list(vm_nodes(env))
    for c in range(BITS):
        saves += list(bl_nodes(env, c))
    for w in range(WORDS):
        for c in range(BITS):
            one, zero = ("q", "qb") if pattern[w][c] else ("qb", "q")
            n1, n0 = cell_node(env, w, c, one), cell_node(env, w, c, zero)
            vmc = f"xtop.vm{phys_col(c, env['rep'])}"
            cells.append((w, c, n1, n0, vmc))
            saves += [n1, n0]
            L.append(f"BZ{w}_{c} {n0} 0 I=v({n0})*pow(10,-v(x))")
            L.append(f"BO{w}_{c} {n1} {vmc} I=(v({n1})-v({vmc}))*pow(10,-v(x))")
    # the cut-off column holds no data and every node of it floats in standby (its supply cut,
    # its precharge cut, the word lines low): bench clamps to VSS define them, 10^-x S as the
    # cells' but never below 1/DEAD_OHMS. At ss, -20 C: without them the operating point has no
    # start (gmin and source stepping fail), as fixed 1e12 ohm resistors neither, and as clamps
    # that open to 1e-16 S the sweep lost its branch at x = 14 and restarted on the collapsed
    # solution of the whole array (design notes)
    for k, node in enumerate(cut_floating_nodes(env)):
        L.append(f"BK{k} {node} 0 I=v({node})*pow(10,-min(v(x),{DEAD_EXP:g}))")
    # every node is saved (no .save): the last point's macro nodes are the wake deck's guess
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
    missed = []
    for w, c, n1, n0, vmc in cells:
        missed += nets.check_levels({n1: float(data[n1][0]), n0: float(data[n0][0])},
                                    {n1: float(data[vmc][0]), n0: 0.0}, CLAMP_TOL, "clamped standby")
    if missed:
        sys.exit(f"error: {name}: {len(missed)} clamped nodes are not at their level at the sweep's "
                 "first point (R14): " + "; ".join(missed[:4]))
    vms = {int(n[len("xtop.vm"):]): float(data[n][-1]) for n in vm_nodes(env)}
    lost = sum(1 for w, c, n1, n0, vmc in cells if not data[n1][-1] - data[n0][-1] > data[vmc][-1] / 2)
    values = {n: float(data[n][-1]) for n in saves}
    bls = [values[n] for n in saves if ".bl" in n]
    # the macro's own nodes (xtop.*; not devices' inner nodes, named with '#'), less the .ic ones
    guess = {n: float(data[n][-1]) for n in data
             if n.startswith("xtop.") and "#" not in n and n not in values}
    return Standby(level, pattern, values, lost, min(vms.values()), max(bls), min(bls), vms, guess)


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
        # a deck that another bench's run (or this bench's at another of its rows' conditions)
        # writes alike is simulated once (lirsam.share; design notes, "Runs that repeat each other")
        k = share.key(text, rundir, tmax)
        with share.slot(k) as (s_dat, s_log, s_src):
            if s_dat.is_file():
                (rundir / f"{name}.sp").write_text(text.replace("@OUT@", out))
                share.fetch(s_dat, datp)
                log = s_log.read_text()
                src = s_src.read_text().strip()
                (rundir / f"{name}.shared.txt").write_text(
                    f"{name}.sp is the same deck as {src}: its waveforms were simulated there "
                    f"(key {k}) and linked here as {out}; its log follows.\n\n" + log)
                print(f"# {name}: the same deck as {src}, simulated there; its waveforms are read here",
                      flush=True)
            else:
                log = spice.run(text.replace("@OUT@", out), rundir, name, tmax=tmax)
                if datp.is_file():
                    share.store(k, datp, log, str(rundir / f"{name}.sp"))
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
    if env is not None and "v(skill0)" in w:
        bad = check_repair_outputs(w, env)
        if bad:
            sys.exit(f"error: {rundir / name}.sp: the sequencer's repair outputs at the end: " + "; ".join(bad))
        m = re.search(r"\*EDGE0 (\S+)", text)
        t_edge = float(m.group(1)) if m else None
        if t_edge is not None and repair_settled_by(w, env, t_edge) > t_edge - 0.5e-9:
            sys.exit(f"error: {rundir / name}.sp: a KILL or SH net took its value less than 0.5 ns "
                     "before the first clock edge")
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
