"""Bench `energy` (design review R9): read energy at the bench's corner and 250 MHz, measured block
by block.

The same macro and the same cycles as the read bench (each pattern written over its opposite,
then every word read; two runs side by side), with each block on its own supply sense source: an ideal source at the supply's voltage on a net
of the block's own (VDD_<block> or VDDA_<block>), one for ctrl (on VDD, and on VDDA for its replica cells and
precharge), rowdec, hdrdrv, and one for each kind of the 16 columns' blocks (col on VDDA, prech on
VDDA, wdrv, sa and dout on VDD). The deck is macro.deck's; only the two levels above the leaf cells
(cells/lirsam.sp and cells/array.sp) are rewritten here, with the same instance names and nets, so
the run is the read bench's circuit with the supplies split. (0 V sources in series with one
supply, the usual probe, made ngspice with KLU take some 30 times as long over these decks; ideal
sources in parallel are the same circuit, and the matrix keeps the shape of the read bench's.)

Prints energy_pj (from VDD and VDDA over one read cycle, edge to edge, Q loads included, averaged
over the 34 reads, as the read bench: here the sum of every source) and energy_BLOCK_pj for each
block (the Q loads count to dout, which drives them); where the read bench simulates the
sequencer's own energy (lirsam.read.SEQ_ENERGY_CORNERS), energy_seq_pj, the same run of it beside
these two, and energy_in_use_pj, the sum. The cut-off column is as the chip has it in use, as in
the read bench. What the macro's own VDD and VDDA sources
still deliver must stay under 1% of the total (an error otherwise: a block left on them), and bits
read wrong are an error too.
"""
import os
import re
import sys

import numpy as np

from lirsam import macro
from lirsam.read import PERIOD, read_cycles, sequencer_job

# block: (subcircuit instance prefix, level, supplies)
BLOCKS = {
    "ctrl": ("XCTRL", "lirsam", ("VDD", "VDDA")),
    "rowdec": ("XDEC", "lirsam", ("VDD",)),
    "hdrdrv": ("XHD", "lirsam", ("VDDA",)),
    "col": ("XCOL", "array", ("VDDA",)),
    "prech": ("XPC", "array", ("VDDA",)),
    "wdrv": ("XWD", "array", ("VDD",)),
    "sa": ("XSA", "array", ("VDD",)),
    "dout": ("XDO", "array", ("VDD",)),
}


def split_supplies(path, level, volts):
    """The subcircuit `level` from `path` with each block's supply pins on nets of its own, each fed
    by its own ideal source (VS_<block>_<supply>) at the supply's voltage (volts[supply])."""
    text = open(path).read()
    out, sources = [], []
    for line in text.splitlines():
        toks = line.split()
        hit = [b for b, (pre, lev, _) in BLOCKS.items() if lev == level and toks
               and re.fullmatch(pre + r"\d*", toks[0], re.I)]
        if hit:
            b = hit[0]
            sup = BLOCKS[b][2]
            # supply pins are whole tokens among the instance's nets (not the subcircuit name)
            nets = [f"{t}_{b}" if t in sup else t for t in toks[1:-1]]
            if not any(n.endswith(f"_{b}") for n in nets):
                sys.exit(f"error: no supply pin {sup} found on {toks[0]} in {path}")
            line = " ".join([toks[0]] + nets + [toks[-1]])
        elif toks and toks[0].lower() == ".ends" and level in line:
            for b, (_, lev, sup) in BLOCKS.items():
                if lev == level:
                    sources += [f"VS_{b}_{s} {s}_{b} VSS {volts[s]:.6g}" for s in sup]
            out += sources
        out.append(line)
    if not sources:
        sys.exit(f"error: no .ends {level} in {path}")
    return "\n".join(out) + "\n"


def probes():
    p = []
    for b, (_, lev, sup) in BLOCKS.items():
        inst = "xtop" if lev == "lirsam" else "xtop.xarr"
        p += [(b, s, f"i(v.{inst}.vs_{b}_{s})".lower()) for s in sup]
    return p


def energy_run(env, pattern_is_inverse):
    root = os.getcwd()
    # as lirsam.read.operate_deck: the array starts with the opposite pattern, which is read at
    # word 0 and then written over
    start = macro.checkerboard(not pattern_is_inverse)
    name = "inv" if pattern_is_inverse else "cb"
    cyc = read_cycles(pattern_is_inverse)
    saves = ["v(clk)", "i(vvdd)", "i(vvdda)"] + [f"v(q{i})" for i in range(16)] + [p[2] for p in probes()]
    text, edges = macro.deck(env, cyc, PERIOD, 0.5e-9, saves, start=start,
                             q_init=macro.complement(start[0]), in_use=True)
    for lev in ("array", "lirsam"):
        inc = f".include {root}/cells/{lev}.sp"
        if inc not in text:
            sys.exit(f"error: the deck does not include {lev}.sp as expected")
        split = os.path.join(env["dir"], f"{lev}_split.sp")
        with open(split, "w") as f:
            f.write(split_supplies(os.path.join(root, "cells", f"{lev}.sp"), lev, {"VDD": env["vdd"], "VDDA": env["vdda"]}))
        text = text.replace(inc, f".include {split}")
    w = macro.run(env, text, f"energy_{name}")
    t = w["time"]
    vdd, vdda = env["vdd"], env["vdda"]
    volt = {"VDD": vdd, "VDDA": vdda}
    totals, rest, blocks, errors = [], [], {b: [] for b in BLOCKS}, 0
    for k, exp in sorted(macro.expected_reads(cyc).items()):
        t0, t1 = edges[k], edges[k + 1]
        m = (t >= t0) & (t <= t1)
        rest.append(np.trapezoid(-(vdd * w["i(vvdd)"][m] + vdda * w["i(vvdda)"][m]), t[m]))
        for b in BLOCKS:
            blocks[b].append(sum(np.trapezoid(-volt[s] * w[n][m], t[m]) for bb, s, n in probes() if bb == b))
        totals.append(rest[-1] + sum(blocks[b][-1] for b in BLOCKS))
        bits = macro.word_at(w, t1 - 0.05e-9, vdd)
        errors += macro.bit_errors(bits, exp)
    return totals, blocks, errors, rest


def main():
    env = macro.env_corner()
    seq = sequencer_job(env)
    parts = macro.in_parallel([lambda: energy_run(env, False), lambda: energy_run(env, True)]
                              + ([seq] if seq else []), workers=3 if seq else 2)
    totals = parts[0][0] + parts[1][0]
    errors = parts[0][2] + parts[1][2]
    if errors:
        sys.exit(f"error: {errors} bits read wrong in the energy runs")
    total = np.mean(totals) * 1e12
    share = {b: np.mean(parts[0][1][b] + parts[1][1][b]) * 1e12 for b in BLOCKS}
    rest = np.mean(parts[0][3] + parts[1][3]) * 1e12
    print(f"# {len(totals)} reads; the macro's own VDD and VDDA sources deliver {rest:.4f} pJ of {total:.4f} pJ")
    if abs(rest) > 0.01 * abs(total):
        sys.exit(f"error: {rest:.4f} pJ of {total:.4f} pJ comes from no block's source: a block is not split off")
    print(f"energy_pj = {total:.4f}")
    for b, e in share.items():
        print(f"energy_{b}_pj = {e:.4f}")
    if seq:
        e_seq = np.mean(parts[2]) * 1e12
        print(f"energy_seq_pj = {e_seq:.4f}")
        print(f"energy_in_use_pj = {total + e_seq:.4f}")
    else:
        print("# the sequencer's own energy (energy_seq_pj) is simulated at the corners of "
              "lirsam.read.SEQ_ENERGY_CORNERS only")


if __name__ == "__main__":
    sys.exit(main())
