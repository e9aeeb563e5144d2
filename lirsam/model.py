"""Bench `model` (row model_access): the macro's real-number model against its transistors.

At the corner that signoff gives, the bench
1. simulates the blocks that give the model's parameters (cells from $SIGNOFF_NETLIST, corner from
   $SIGNOFF_HEADER; no stored results):
   - path: ctrl and rowdec with their real loads: 17 extracted columns on the word lines (their
     bitlines held at VDDA by the bench), and 17 precharge cells, write drivers and sense
     amplifiers on PCH_N, WEN and SAE (bitline inputs held by the bench). Reset, one selected idle
     cycle, reads of words 0 and 1, with the read bench's CLK and input timing. Gives
     t_clk_wl_ns (CLK rising through VDD/2 to the word line rising through VDD/2) and
     t_wl_sae_ns (word line to SAE, both VDD/2), the slower of the two reads, and the waveforms
     of WL0, WL1, PCH_N, SAE and WEN for the next deck;
   - column: one column's slice on its own (extracted col, prech, blclamp, wdrv, sa, dout, 20 fF on
     Q), driven by those waveforms, its cells holding the checkerboard (word 0 holds 0, word 1
     holds 1 in column 0), Q starting at 1: the first read takes Q down, the second up. Gives
     t_sae_q_ns: SAE rising through VDD/2 to Q within 10% of VDD of its new level and staying
     there, the slower of fall and rise;
   - standby: one column (extracted col, prech, blclamp), its header and precharge gates from
     bench sources, from the access state (VM at VDDA, bitlines precharged) into standby at each
     level (BS_N high, DCL_Nk low, PCH_N high: bitlines float), one transient each with the step
     free to grow, until VM has settled (it must move less than 1 mV over the run's last fifth).
     Gives vm_lk_v (VM at the end: settled, a level that loses its cells shows it),
     tau_fall_lk_ms (time to fall 1 - 1/e of the way from VDDA to vm_lk), i_stby_lk_na (VDDA
     current at the end: 16 times the column's and its precharge cell's (the live columns); the header drivers,
     ctrl, rowdec and the read periphery are not in it) for k = 1, 2, 3; tau_fall_ms is L2's,
     the level that must retain on every die (the model falls with it at every level unless
     tau_fall_lk_ms is given);
   - wake: the same column from L3's settled state (.ic), its header gates driven by hdrdrv and
     loaded with the 15 other columns' header slices and gate wire; the sequencer's outputs
     switch (100 ps edges). tau_restore_ns is the time from BS_N_I (the sequencer's output)
     through VDD/2 until VM has risen 1 - 1/e of the way from L3 to VDDA: the header drivers'
     delay and the header slice charging its column's VM;
   - retention: vret_v, the VM at which the nominal cell's hold static noise margin goes to zero
     (lirsam.snm: one cell's butterfly, word line at 0, bitlines at the floated level of L2's
     standby run, as the hold bench takes them; VM bisected to 1 mV: the lowest VM with a
     positive margin);
2. writes the parameter table `model_params.txt` in $SIGNOFF_DIR;
3. runs the model's own read bench in Icarus (model/model_tb.sv: reset, the checkerboard and its
   inverse written and read, every word) with that table: model_access_ns;
4. takes the transistors' access from the read bench's two whole-macro decks at the same corner
   (lirsam.read.operate_deck: each pattern written over its opposite and every word read, as the
   model's bench does), measured by lirsam.read's own analysis (transistor_access_ns: CLK rising
   through VDD/2 to the last Q bit within 10% of VDD, worst over the 34 reads). lirsam.share
   simulates those decks once a corner for the read, function and model benches: in a signoff run
   the read bench's rows come first, so here they are read, not simulated again; a bench run alone
   simulates them beside the block decks.

Prints model_access_ns, transistor_access_ns, error_pct (|model - transistors| / transistors *
100; row model_access), model_errors (bits read wrong by the model's bench, and its own reports),
transistor_errors (bits read wrong on the transistors), the parameters, and cpu_s. Exits non-zero
if any simulation fails or a figure can't be measured.
Run: signoff sim signoff/lirsam.toml model --corner tt
"""
from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from lirsam import macro, nets, read, snm, spice

PERIOD = 4.0e-9
T_FIRST = 2.0e-9
ROWS = 16
COLS = 17          # columns on every line that crosses the array (16 and the spare)
LIVE = 16          # columns that hold data: the cut-off one draws its switch's off current only
ROOT = Path(__file__).resolve().parent.parent
MODEL_SRC = [ROOT / "model" / "model_tb.sv", ROOT / "model" / "lirsam.sv", ROOT / "rtl" / "seq.sv"]
TABLE = "model_params.txt"

# standby transients: the window, and the settling test over its last fifth
T_SWITCH = 1e-9             # the gates switch from access to standby here
# The standby decks' run length: the cold corners 200 ms (ss, -20 C settles in about 14 ms at L2); at the others every live column's VM settles within 5 mV in 2 ms
# or less (row vm_startup: 0.005 ms at ff, 0.02 ms at fs, 0.65 ms at tt; 1.96 ms at sf, which keeps
# 200 ms), so 20 ms is ten times that. The one-column decks take steps of tens of us through the
# whole run (VM moves by +-1.5 mV from step to step: design notes), and at ff 200 ms of L1 took
# 546 CPU-s in CI-1, where the bench then overran its 20 minutes.
T_STANDBY_BY_PROCESS = {"ss": 200e-3, "sf": 200e-3, "tt": 20e-3, "ff": 20e-3, "fs": 20e-3}


def t_standby(env):
    """The standby decks' run length at this corner's process; an unknown one is an error."""
    key = env["corner"].split("_")[0]
    if key not in T_STANDBY_BY_PROCESS:
        raise BenchError(f"no standby run length for corner {env['corner']!r}")
    return T_STANDBY_BY_PROCESS[key]
SETTLED_V = 1e-3            # V: VM's largest move over the last fifth of the run
T_WAKE = 3e-9               # s: the wake transient after the switch
T_MAX_STANDBY = 10e-6       # s: the standby's step limit (tstep 1 ns is the output step only;
                            # without a limit ngspice holds the step near tstep). At 500 us the
                            # one-column decks' VM wandered with the step: at sf, L3 over 0.68-0.79 V
                            # (CI-2); at 50 us its last two tenths' averages differed by 1.9 mV, at
                            # 10 us by 0.2 mV with VM within 0.743-0.745 V (20 CPU-s; hand runs of the
                            # CI-2 deck, 2026-12-26)


class BenchError(RuntimeError):
    """A figure that can't be measured: the bench exits non-zero."""


def crossing(t, v, level, t0, t1, rising=True):
    """First crossing of LEVEL in [t0, t1] (linear between points), or None."""
    return read.crossing(t, v, level, t0, t1, rising)


def need(value, what):
    if value is None:
        raise BenchError(f"no {what}")
    return value


def cell_ics(cols: nets.ColNets, inst: str, col: int, words, v_one: float) -> list[str]:
    """.ic on every cell of column instance INST (array column COL) holding the checkerboard:
    the 0-node at 0 V, the 1-node at V_ONE."""
    out = []
    for w in words:
        bit = (w + col) % 2
        one, zero = ("q", "qb") if bit else ("qb", "q")
        out.append(f".ic v({cols.cell(inst, w, zero)})=0 v({cols.cell(inst, w, one)})={v_one:.6g}")
    return out


PWL_MIN_DT = 1e-12   # s: the replay keeps no two points closer than this


def pwl_of(name, node, t, v, t_end):
    """A PWL source replaying a simulated waveform (its saved points up to t_end, none closer than
    PWL_MIN_DT to the one kept before it: the path's first steps of 0.1 ps made breakpoints that the
    column deck's first time step could not pass at ss and sf, 'timestep too small')."""
    keep, last = [], None
    for a, b in zip(t[t <= t_end], v[t <= t_end]):
        if last is None or a - last >= PWL_MIN_DT:
            keep.append((a, b))
            last = a
    pts = " ".join(f"{a:.6e} {b:.5g}" for a, b in keep)
    return f"V{name} {node} 0 PWL({pts})"


# ---------------------------------------------------------------------------------------------
# path: ctrl + rowdec with the array's loads

def path_cycles():
    return [macro.Cycle(rst_n=0, cs=0, we=1, note="reset (WE high: input latches transparent)"),
            macro.Cycle(rst_n=0, cs=1, note="reset, CS high"),
            macro.Cycle(cs=1, ce=0, note="idle: CS(k-1) set"),
            macro.Cycle(cs=1, ce=1, we=0, a=0, note="read 0"),
            macro.Cycle(cs=1, ce=1, we=0, a=1, note="read 1"),
            macro.Cycle(cs=1, ce=0, note="idle")]


PATH_READS = (3, 4)


def net_caps(netlist: str, pattern: str) -> dict[str, float]:
    """Wire capacitance (F) in one column of each port net whose name matches PATTERN: the sum of
    every capacitor of the extracted `col` from that net to any other (signoff's C-only
    extraction), read from the netlist. The schematic col holds none: 0."""
    sub = nets.subcircuit(Path(netlist).read_text(), "col")
    if sub is None:
        raise BenchError(f"{netlist} holds no subcircuit col")
    caps = {p.upper(): 0.0 for p in sub[0] if re.fullmatch(pattern, p.lower())}
    for line in sub[1]:
        tokens = line.split()
        if not tokens[0].lower().startswith("c") or len(tokens) < 4:
            continue
        for node in tokens[1:3]:
            if node.upper() in caps:
                caps[node.upper()] += macro.spice_number(tokens[3])
    return caps


def wl_wire_cap(netlist: str) -> dict[int, float]:
    """Each word line's wire capacitance in one column (F), by row."""
    caps = net_caps(netlist, r"wl\d+")
    return {int(n[2:]): c for n, c in caps.items()}


def path_deck(env, cols: nets.ColNets):
    """ctrl and rowdec with the array's loads on what they drive: each word line carries 16
    columns' wire (the extracted column's capacitors from that word line, grounded) and, for the
    two word lines that fire (WL0, WL1), 17 columns' access devices: per column one bitcell half
    whose node holds 0 (driver on) and one whose node holds 1, bitlines held at VDDA by the bench;
    PCH_N, WEN and SAE carry 17 precharge cells, write drivers and sense amplifiers, whose
    bitline inputs the bench holds (BL at VDDA, BLB 0.3 V under it, so the sense amplifiers
    resolve as in a read). rowdec's BS_N is held low, as in operation (the drivers' header on)."""
    vdd, vdda = env["vdd"], env["vdda"]
    cyc = path_cycles()
    waves, edges = macro.input_waves(cyc, PERIOD, T_FIRST, vdd, r=macro.drive_ohms(env))
    tstop = edges[-1] + PERIOD / 2
    a = " ".join(f"A{i}" for i in range(4))
    d = " ".join(f"D{i}" for i in range(16))
    aq = " ".join(f"AQ{i}" for i in range(4))
    dq = " ".join(f"DQ{i}" for i in range(16))
    wl = " ".join(f"WL{i}" for i in range(ROWS))
    cw = wl_wire_cap(env["netlist"])
    L = ["* model bench, path: ctrl and rowdec with the array's loads on WL, PCH_N, WEN and SAE",
         f".include {env['header']}", f".include {env['netlist']}",
         "VVDD VDD 0 {vdd}", "VVDDA VDDA 0 {vdda}",
         # the sequencer's permissions, steady in the reads (it is not what is timed here)
         "VARM ARM 0 {vdd}", "VPCHEN PCH_EN 0 {vdd}",
         "VBLH BLH 0 {vdda}", "VBLL BLL 0 {vdda-0.3}",
         f"XCTRL CLK RST_N CE WE CS {a} {d} ARM PCH_EN WLEN PCH_N SAE WEN {aq} {dq} VDD VDDA 0 ctrl",
         f"XDEC {aq} WLEN 0 {wl} VDD 0 rowdec"]
    for r in range(ROWS):
        L.append(f"CWL{r} WL{r} 0 {COLS * cw[r]:.6g}")
    # the estimated wire of the undrawn periphery, as cells/array.sp and cells/lirsam.sp give it
    L += ["CW_PCH PCH_N 0 19.4f", "CW_SAE SAE 0 19.4f", "CW_WEN WEN 0 19.4f", "CW_WLEN WLEN 0 10f"]
    L += [f"CW_AQ{i} AQ{i} 0 10f" for i in range(4)]
    for r in (0, 1):
        for c in range(COLS):
            # bitcell_half: IN OUT BL WL VM VDDA VSS; IN high holds OUT at 0, IN low at VM
            L.append(f"XLZ{r}_{c} VDDA LZ{r}_{c} BLH WL{r} VDDA VDDA 0 bitcell_half")
            L.append(f"XLO{r}_{c} 0 LO{r}_{c} BLH WL{r} VDDA VDDA 0 bitcell_half")
    for c in range(COLS):
        L.append(f"XPC{c} BLH BLL PCH_N 0 VDDA 0 prech")
        L.append(f"XWD{c} BLH BLL DQ{min(c, 15)} DQ{min(c, 15)} 0 0 WEN VDD 0 wdrv")
        L.append(f"XSA{c} BLH BLL SAE 0 SO{c} SOB{c} VDD 0 sa")
    L += waves
    saves = ["v(clk)", "v(wl0)", "v(wl1)", "v(pch_n)", "v(sae)", "v(wen)"]
    L += [".option noopiter reltol=1e-3", ".option klu", ".control", "set wr_singlescale",
          "set wr_vecnames", "option numdgt=7", "save " + " ".join(saves),
          f"tran 10p {tstop:.4g} 0 100p", "wrdata path.dat " + " ".join(saves), "quit 0", ".endc",
          ".end", ""]
    return "\n".join(L), edges, tstop, cw


def run_path(env, cols):
    text, edges, tstop, cw = path_deck(env, cols)
    rundir = Path(env["dir"])
    (rundir / "path.dat").unlink(missing_ok=True)
    spice.run(text, rundir, "path")
    w = spice.read_wrdata(rundir / "path.dat")
    if w["time"][-1] < 0.999 * tstop:
        raise BenchError("the path transient stopped short of its end")
    t, vdd = w["time"], env["vdd"]
    clk_wl, wl_sae = [], []
    for k, wl in zip(PATH_READS, ("v(wl0)", "v(wl1)")):
        t0, t1 = edges[k], edges[k + 1]
        tclk = need(crossing(t, w["v(clk)"], vdd / 2, t0 - 0.2e-9, t0 + 0.2e-9), f"CLK edge {k}")
        twl = need(crossing(t, w[wl], vdd / 2, t0, t1), f"word line in the read at edge {k}")
        tsae = need(crossing(t, w["v(sae)"], vdd / 2, t0, t1), f"SAE in the read at edge {k}")
        clk_wl.append(twl - tclk)
        wl_sae.append(tsae - twl)
    return {"t_clk_wl": max(clk_wl), "t_wl_sae": max(wl_sae), "wl_wire_ff": COLS * cw[0] * 1e15}, w, edges, tstop


# ---------------------------------------------------------------------------------------------
# column: one column's slice, driven by the path's waveforms

def column_deck(env, cols, w, edges, tstop):
    vdda = env["vdda"]
    t = w["time"]
    wl = " ".join(f"WL{i}" for i in range(ROWS))
    L = ["* model bench, column: one column (extracted col, prech, blclamp, wdrv, sa, dout, 20 fF)",
         "* driven by the path deck's WL0, WL1, PCH_N, SAE and WEN",
         f".include {env['header']}", f".include {env['netlist']}",
         "VVDD VDD 0 {vdd}", "VVDDA VDDA 0 {vdda}", "VBSN BS_N 0 0", "VDCL DCL_N VDDA 0",
         "VDQ DQ 0 0",
         f"XCOL BL BLB {wl} VM VDDA 0 BS_N DCL_N DCL_N DCL_N 0 col",
         "XPC BL BLB PCH_N 0 VDDA 0 prech", "XBC BL BLB BS_N 0 blclamp",
         "XWD BL BLB DQ DQ 0 0 WEN VDD 0 wdrv", "XSA BL BLB SAE 0 OUT OUTB VDD 0 sa",
         # the output latch takes this column (SH low); its other choice, the next column's
         # sense amplifier, sits at its reset level (0 V) as between reads. With both choices on
         # this column's outputs the first time step failed at tt (timestep too small at 1 fs)
         "XDO OUT OUTB 0 0 0 Q VDD 0 dout", "CQ Q 0 20f"]
    for i in range(2, ROWS):
        L.append(f"VWL{i} WL{i} 0 0")
    for name, node in (("WL0", "WL0"), ("WL1", "WL1"), ("PCHN", "PCH_N"), ("SAE", "SAE"), ("WEN", "WEN")):
        L.append(pwl_of(name, node, t, w[f"v({node.lower()})"], tstop))
    L += cell_ics(cols, "xcol", 0, range(ROWS), vdda)
    # Q starts at 1 (the output latch's '0' side held for the operating point): word 0 (a 0 in
    # column 0) takes it down, word 1 up
    L.append(".ic v(xdo.yb)=0")
    saves = ["v(q)", "v(sae)", "v(bl)", "v(blb)"]
    L += [".option noopiter reltol=1e-3", ".option klu", ".control", "set wr_singlescale",
          "set wr_vecnames", "option numdgt=7", "save " + " ".join(saves),
          f"tran 10p {tstop:.4g} 0 50p", "wrdata column.dat " + " ".join(saves), "quit 0", ".endc",
          ".end", ""]
    return "\n".join(L)


def settle_time(t, v, target, band, t0, t1):
    """Time after which V stays within BAND of TARGET in [t0, t1); None if it is out at t1."""
    m = (t >= t0) & (t < t1)
    out = np.abs(v[m] - target) > band
    if not out.any():
        return t0
    last = np.nonzero(out)[0][-1]
    if last == np.count_nonzero(m) - 1:
        return None
    return float(t[m][last + 1])


def run_column(env, cols, w, edges, tstop):
    rundir = Path(env["dir"])
    (rundir / "column.dat").unlink(missing_ok=True)
    spice.run(column_deck(env, cols, w, edges, tstop), rundir, "column")
    c = spice.read_wrdata(rundir / "column.dat")
    if c["time"][-1] < 0.999 * tstop:
        raise BenchError("the column transient stopped short of its end")
    t, vdd = c["time"], env["vdd"]
    out = {}
    for k, level, tag in ((PATH_READS[0], 0.0, "fall"), (PATH_READS[1], vdd, "rise")):
        t0, t1 = edges[k], edges[k + 1]
        tsae = need(crossing(t, c["v(sae)"], vdd / 2, t0, t1), f"SAE in the column's read at edge {k}")
        tq = need(settle_time(t, c["v(q)"], level, 0.1 * vdd, tsae, t1), f"Q settling ({tag})")
        out[tag] = tq - tsae
        out[f"split_{tag}"] = abs(macro.at(c, "v(bl)", tsae) - macro.at(c, "v(blb)", tsae))
    return out


# ---------------------------------------------------------------------------------------------
# standby: one column into each level, and L3's wake

def standby_deck(env, cols, level, name):
    """One column (extracted col, prech, blclamp) from the access state into standby at LEVEL, its
    header and precharge gates from bench sources (0.1 ns edges at T_SWITCH). VARR senses the
    column and its precharge cell."""
    vdda = env["vdda"]
    wl = " ".join(["WL"] * ROWS)
    ts, te = T_SWITCH, T_SWITCH + 0.1e-9

    def gate(node, v_access, v_standby):
        return f"V{node} {node} 0 PWL(0 {v_access:.4g} {ts:.4g} {v_access:.4g} {te:.4g} {v_standby:.4g})"

    L = [f"* model bench, standby: one column from the access state into L{level}",
         f".include {env['header']}", f".include {env['netlist']}",
         "VVDDA VDDA 0 {vdda}", "VARR VDDA VDDA_ARR 0", "VWL WL 0 0",
         f"XCOL BL BLB {wl} VM VDDA_ARR 0 BS_N DCL_N1 DCL_N2 DCL_N3 0 col",
         "XPC BL BLB PCH_N 0 VDDA_ARR 0 prech", "XBC BL BLB BS_N 0 blclamp",
         gate("BS_N", 0.0, vdda), gate("PCH_N", 0.0, vdda)]
    for k in (1, 2, 3):
        L.append(gate(f"DCL_N{k}", vdda, 0.0 if k == level else vdda))
    L += cell_ics(cols, "xcol", 0, range(ROWS), vdda)
    saves = ["v(vm)", "i(varr)", "v(bl)", "v(blb)"]
    # the step is free to grow through the standby (limit T_MAX_STANDBY)
    L += [".option noopiter reltol=1e-3", ".option klu", ".control", "set wr_singlescale",
          "set wr_vecnames", "option numdgt=15", "save " + " ".join(saves),
          f"tran 1n {t_standby(env):.12g} 0 {T_MAX_STANDBY:g}", f"wrdata {name}.dat " + " ".join(saves),
          "quit 0", ".endc", ".end", ""]
    return "\n".join(L), t_standby(env)


def run_standby(env, cols, level):
    name = f"standby_l{level}"
    text, tstop = standby_deck(env, cols, level, name)
    rundir = Path(env["dir"])
    (rundir / f"{name}.dat").unlink(missing_ok=True)
    spice.run(text, rundir, name)
    s = spice.read_wrdata(rundir / f"{name}.dat")
    t, vm = s["time"], s["v(vm)"]
    if t[-1] < 0.999 * tstop:
        raise BenchError(f"{name}: the transient stopped short of its end")
    vdda = env["vdda"]
    # settled: VM's time average over the last tenth of the run within SETTLED_V of its average
    # over the tenth before. Averages, not points: at L1 (VM near VDDA - 0.2 V, the diode at a
    # fraction of a nA) VM moves by +-1.5 mV from one time step to the next around a steady
    # level (tt, the column with its cut-off switch; design notes), as the macro's supply current
    # does (shared notes on ngspice), and the level and current are those averages
    def window(x, a, b):
        m = (t >= a * tstop) & (t <= b * tstop)
        return float(np.trapezoid(x[m], t[m]) / (t[m][-1] - t[m][0]))
    v_end, v_before = window(vm, 0.9, 1.0), window(vm, 0.8, 0.9)
    move = abs(v_end - v_before)
    if move > SETTLED_V:
        raise BenchError(f"{name}: VM's average moved {move * 1e3:.2f} mV from the ninth to the last "
                         f"tenth of {tstop * 1e3:g} ms: not settled")
    target = v_end + (vdda - v_end) / math.e
    t_fall = crossing(t, vm, target, T_SWITCH, tstop, rising=False)
    return {"vm": v_end, "i_na": LIVE * window(s["i(varr)"], 0.9, 1.0) * 1e9,
            "bl_float": max(window(s["v(bl)"], 0.9, 1.0), window(s["v(blb)"], 0.9, 1.0)),
            "tau_fall_ms": (need(t_fall, f"{name}: VM's fall through {target:.4f} V") - T_SWITCH) * 1e3}


def wake_deck(env, cols, l3):
    """The wake from L3's settled state: one column (extracted col, prech, blclamp) with hdrdrv
    on its header gates, loaded as in the macro by the 15 other columns' header slices (their VM
    held at VDDA: gate load only) and their wire on the header gates (the extracted column's
    capacitors from each gate net, grounded). VM, the cells' nodes (1-nodes at VM) and the
    bitlines start at L3's settled values (.ic); the sequencer's outputs (0..VDD, 100 ps edges)
    switch from standby to access at T_SWITCH."""
    vdd, vdda = env["vdd"], env["vdda"]
    wl = " ".join(["WL"] * ROWS)
    ts, te = T_SWITCH, T_SWITCH + 0.1e-9
    cw = net_caps(env["netlist"], r"(bs_n|dcl_n[123])")

    def gate(node, v_standby, v_access):
        return f"V{node} {node} 0 PWL(0 {v_standby:.4g} {ts:.4g} {v_standby:.4g} {te:.4g} {v_access:.4g})"

    L = ["* model bench, wake: one column from its settled L3 state, header gates through hdrdrv",
         f".include {env['header']}", f".include {env['netlist']}",
         "VVDDA VDDA 0 {vdda}", "VWL WL 0 0",
         f"XCOL BL BLB {wl} VM VDDA 0 BS_N DCL_N1 DCL_N2 DCL_N3 0 col",
         "XPC BL BLB PCH_N 0 VDDA 0 prech", "XBC BL BLB BS_N 0 blclamp",
         "XHD BS_N_I DCL_N1_I DCL_N2_I DCL_N3_I BS_N DCL_N1 DCL_N2 DCL_N3 VDDA 0 hdrdrv",
         gate("BS_N_I", vdd, 0.0), gate("PCH_N", vdda, 0.0),
         gate("DCL_N1_I", vdd, vdd), gate("DCL_N2_I", vdd, vdd), gate("DCL_N3_I", 0.0, vdd)]
    for c in range(1, COLS):
        L.append(f"XHL{c} VDDA VDDA BS_N DCL_N1 DCL_N2 DCL_N3 0 hdr")
    for net, c in cw.items():
        L.append(f"CW{net} {net} 0 {(COLS - 1) * c:.6g}")
    L.append(f".ic v(vm)={l3['vm']:.6g} v(bl)={l3['bl_float']:.6g} v(blb)={l3['bl_float']:.6g}")
    for w in range(ROWS):
        one, zero = ("q", "qb") if w % 2 else ("qb", "q")
        L.append(f".ic v({cols.cell('xcol', w, zero)})=0 v({cols.cell('xcol', w, one)})={l3['vm']:.6g}")
    saves = ["v(vm)", "v(bs_n_i)", "v(bs_n)"]
    L += [".option noopiter reltol=1e-3", ".option klu", ".control", "set wr_singlescale",
          "set wr_vecnames", "option numdgt=7", "save " + " ".join(saves),
          f"tran 1p {T_SWITCH + T_WAKE:.6g} 0 20p", "wrdata wake.dat " + " ".join(saves),
          "quit 0", ".endc", ".end", ""]
    return "\n".join(L), T_SWITCH + T_WAKE


def run_wake(env, cols, l3):
    """tau_restore: from BS_N_I (the sequencer's output) through VDD/2 until VM has risen 1 - 1/e
    of the way from its L3 level to VDDA."""
    text, tstop = wake_deck(env, cols, l3)
    rundir = Path(env["dir"])
    (rundir / "wake.dat").unlink(missing_ok=True)
    spice.run(text, rundir, "wake")
    s = spice.read_wrdata(rundir / "wake.dat")
    t, vm = s["time"], s["v(vm)"]
    if t[-1] < 0.999 * tstop:
        raise BenchError("wake: the transient stopped short of its end")
    vdd, vdda = env["vdd"], env["vdda"]
    v0 = float(np.interp(T_SWITCH, t, vm))
    if abs(v0 - l3["vm"]) > 5e-3:
        raise BenchError(f"wake: VM at {v0:.4f} V before the wake, not at L3's {l3['vm']:.4f} V")
    tb = need(crossing(t, s["v(bs_n_i)"], vdd / 2, 0, tstop, rising=False), "BS_N_I's fall")
    goal = v0 + (vdda - v0) * (1 - 1 / math.e)
    tr = need(crossing(t, vm, goal, tb, tstop), f"VM's restore through {goal:.4f} V")
    tbs = need(crossing(t, s["v(bs_n)"], vdda / 2, tb, tstop, rising=False), "BS_N's fall")
    return {"tau_restore_ns": (tr - tb) * 1e9, "vm_wake_end": float(vm[-1]),
            "bs_n_delay_ns": (tbs - tb) * 1e9}


# ---------------------------------------------------------------------------------------------
# retention: the VM at which the nominal cell's hold margin goes to zero

def hold_snm(setup, vdda, bl, mv: int):
    """The nominal cell's hold margin (V) at VM = MV millivolts, word line at 0, bitlines at BL
    (the sweep's 0.5 mV step divides VM, so the sweep ends on VM exactly). Transfer curves that
    share no range of the turned coordinate (lirsam.snm) hold no lobe: the cell is not bistable
    there, a margin of zero."""
    try:
        cell = snm.run(setup, vdda=vdda, vm=mv * 1e-3, wl=0.0, bl=bl, name="vret_snm",
                       step=0.5e-3, cells=1)
    except ValueError:
        return 0.0
    return cell.weakest


def run_vret(setup, vdda, bl):
    """Bisection in whole millivolts: the lowest VM with a positive hold margin."""
    lo, hi = 20, int(round(vdda * 1e3))
    if hold_snm(setup, vdda, bl, hi) <= 0:
        raise BenchError("the cell has no hold margin at VM = VDDA")
    if hold_snm(setup, vdda, bl, lo) > 0:
        return lo * 1e-3
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if hold_snm(setup, vdda, bl, mid) > 0:
            hi = mid
        else:
            lo = mid
    return hi * 1e-3


# ---------------------------------------------------------------------------------------------
# the model in Icarus

def run_model(env, table: Path):
    rundir = Path(env["dir"])
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    vvp = rundir / "model_tb.vvp"
    vvp.unlink(missing_ok=True)
    comp = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "model_tb", "-o", str(vvp)]
                          + [str(p) for p in MODEL_SRC], capture_output=True, text=True)
    if comp.returncode != 0 or not vvp.is_file():
        raise BenchError(f"iverilog failed: {comp.stdout}{comp.stderr}")
    run = subprocess.run(["vvp", "-n", str(vvp), f"+params={table}", f"+vdd={env['vdd']:.6g}"],
                         capture_output=True, text=True, cwd=rundir)
    (rundir / "model_tb.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"^(ERROR|FATAL)", run.stdout + run.stderr, re.M):
        raise BenchError(f"the model's bench failed (exit {run.returncode}); see {rundir}/model_tb.log")
    figs = dict(re.findall(r"^(\w+) = (\S+)$", run.stdout, re.M))
    try:
        return float(figs["access_ns"]), int(figs["errors"]) + int(figs["model_errors"]), int(figs["reads"])
    except KeyError as err:
        raise BenchError(f"the model's bench printed no {err}; see {rundir}/model_tb.log") from None


# ---------------------------------------------------------------------------------------------
# the transistors: the read bench's two decks

def transistor_read(env):
    """Both patterns' decks of the read bench (each written over its opposite, then every word
    read), side by side."""
    parts = macro.in_parallel([lambda: read.read_run(env, PERIOD, False, "macro"),
                               lambda: read.read_run(env, PERIOD, True, "macro")])
    access = parts[0][0] + parts[1][0]
    errors = parts[0][3] + parts[1][3]
    return max(access), errors, len(access)


# ---------------------------------------------------------------------------------------------

def blocks(env, setup, cols):
    p = {}
    path, w, edges, tstop = run_path(env, cols)
    col = run_column(env, cols, w, edges, tstop)
    p["t_clk_wl_ns"] = path["t_clk_wl"] * 1e9
    p["t_wl_sae_ns"] = path["t_wl_sae"] * 1e9
    p["t_sae_q_ns"] = max(col["fall"], col["rise"]) * 1e9
    info = {"wl0_wire_ff": path["wl_wire_ff"], "t_sae_q_fall_ns": col["fall"] * 1e9, "t_sae_q_rise_ns": col["rise"] * 1e9,
            "column_split_mv": min(col["split_fall"], col["split_rise"]) * 1e3}
    levels = {k: run_standby(env, cols, k) for k in (1, 2, 3)}
    wake = run_wake(env, cols, levels[3])
    p["tau_restore_ns"] = wake["tau_restore_ns"]
    for k in (1, 2, 3):
        p[f"vm_l{k}_v"] = levels[k]["vm"]
    p["tau_fall_ms"] = levels[2]["tau_fall_ms"]
    for k in (1, 2, 3):
        p[f"tau_fall_l{k}_ms"] = levels[k]["tau_fall_ms"]
        p[f"i_stby_l{k}_na"] = levels[k]["i_na"]
    p["vret_v"] = run_vret(setup, env["vdda"], min(levels[2]["bl_float"], env["vdda"]))
    info["bl_float_l2_v"] = levels[2]["bl_float"]
    info["vm_after_wake_v"] = wake["vm_wake_end"]
    info["bs_n_delay_ns"] = wake["bs_n_delay_ns"]
    return p, info


def write_table(env, p, path: Path):
    lines = [f"# Lirsam model parameters at corner {env['corner']} ({env['vdd']:g} V, "
             f"{os.environ.get('SIGNOFF_TEMP', '?')} C), from block simulations of the model bench",
             f"vdd_v {env['vdd']:.6g}", f"vdda_v {env['vdda']:.6g}"]
    lines += [f"{k} {v:.6g}" for k, v in p.items()]
    path.write_text("\n".join(lines) + "\n")


def main() -> int:
    env = macro.env_corner()
    try:
        setup = spice.Setup.from_signoff()
        cols = nets.ColNets.from_file(env["netlist"])
        (p, info), (t_access, t_errors, t_reads) = macro.in_parallel(
            [lambda: blocks(env, setup, cols), lambda: transistor_read(env)])
        table = Path(env["dir"]) / TABLE
        write_table(env, p, table)
        m_access, m_errors, m_reads = run_model(env, table)
    except (spice.SimulationError, nets.NetError, BenchError) as err:
        print(f"model: {err}", file=sys.stderr)
        return 1
    t_ns = t_access * 1e9
    print(f"# parameter table: {table}")
    print(f"# model: {m_reads} reads; transistors: {t_reads} reads")
    for k, v in info.items():
        print(f"# {k} = {v:.4f}")
    print(spice.figure("model_access_ns", m_access, "{:.4f}"))
    print(spice.figure("transistor_access_ns", t_ns, "{:.4f}"))
    print(spice.figure("error_pct", abs(m_access - t_ns) / t_ns * 100, "{:.2f}"))
    print(spice.figure("model_errors", m_errors, "{:d}"))
    print(spice.figure("transistor_errors", t_errors, "{:d}"))
    for k, v in p.items():
        print(spice.figure(k, v, "{:.5g}"))
    print(spice.cpu_figure())
    return 0


if __name__ == "__main__":
    sys.exit(main())
