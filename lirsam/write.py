"""Bench `write` (second review of the plan, case 1): every cell flipped both ways by the real write
drivers and the self-timed word line, at the bench's corner, on the die that signoff draws.

Two runs side by side: the array starts holding the inverse checkerboard and the macro writes the
checkerboard into all 16 words (every cell must flip); the array starts holding the checkerboard and
the macro writes the inverse (every cell must flip back), at 250 MHz. At the end of each write cycle
the written cells' storage nodes are read directly (Q above QB by VDDA/2, or the reverse). Prints: errors (cells that did not take their new value, both passes),
min_node_gap_v (the smallest |Q - QB| right after the cell's own write cycle), flip_ns_max (the
slowest cell: its word line through VDD/2 to its Q and QB crossing; this moves with mismatch).
"""
import sys

import numpy as np

from lirsam import macro, spice
from lirsam.read import crossing

PERIOD = 4.0e-9


def write_run(env, inverse):
    pattern = macro.checkerboard(inverse)
    start = macro.checkerboard(not inverse)
    name = "inv" if inverse else "cb"
    cyc = macro.prefix_cycles() + macro.writes(pattern, tag=name) + [macro.Cycle(ce=0, note="idle")]
    nodes = [f"v(xtop.xarr.xcol{c}.xc{w}.{n})" for w in range(16) for c in range(16) for n in ("q", "qb")]
    wls = [f"v(xtop.wl{i})" for i in range(16)]
    text, edges = macro.deck(env, cyc, PERIOD, 0.5e-9, ["v(clk)"] + wls + nodes, start=start)
    w = macro.run(env, text, f"write_{name}")
    errors, gaps, flips, log = 0, [], [], []
    tt = w["time"]
    for k, c in enumerate(cyc):
        if not c.note.startswith("write"):
            continue
        t = edges[k + 1] - 0.05e-9            # end of the cell's own write cycle
        twl = crossing(tt, w[f"v(xtop.wl{c.a})"], env["vdd"] / 2, edges[k], edges[k + 1])
        m = (tt >= edges[k]) & (tt <= edges[k + 1])
        for col in range(16):
            q = macro.at(w, f"v(xtop.xarr.xcol{col}.xc{c.a}.q)", t)
            qb = macro.at(w, f"v(xtop.xarr.xcol{col}.xc{c.a}.qb)", t)
            want = pattern[c.a][col]
            gaps.append(abs(q - qb))
            diff = w[f"v(xtop.xarr.xcol{col}.xc{c.a}.q)"][m] - w[f"v(xtop.xarr.xcol{col}.xc{c.a}.qb)"][m]
            sign = np.sign(diff)
            change = np.nonzero(sign[1:] != sign[:-1])[0]
            if twl is not None and len(change):
                flips.append(tt[m][change[-1] + 1] - twl)
            if ((q > qb) != bool(want)) or abs(q - qb) < env["vdda"] / 2:
                errors += 1
                log.append(f"{c.note}: cell word {c.a} bit {col} holds Q={q:.3f} V QB={qb:.3f} V, wanted {want}")
    return errors, gaps, flips, log


def main():
    env = macro.env_corner()
    parts = macro.in_parallel([lambda: write_run(env, False), lambda: write_run(env, True)])
    for p in parts:
        for line in p[3]:
            print("#", line)
    flips = parts[0][2] + parts[1][2]
    print(f"# {len(flips)} of 512 writes flipped their cell inside the write cycle")
    print(f"min_node_gap_v = {min(parts[0][1] + parts[1][1]):.4f}")
    if flips:
        print(f"flip_ns_max = {max(flips) * 1e9:.5f}")
    print(f"errors = {parts[0][0] + parts[1][0]}")
    print(spice.cpu_figure())


if __name__ == "__main__":
    sys.exit(main())
