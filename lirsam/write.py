"""Bench `write` (project row write_flips; second review of the plan, case 1): every cell flipped both
ways by the real write drivers and the self-timed word line, at the bench's corner, on the die that
signoff draws.

One run (one ngspice process): the array starts holding the inverse checkerboard; after reset the
macro writes the checkerboard into all 16 words (every cell must flip), then its inverse into all
16 words (every cell must flip back), at 250 MHz: 38 cycles, one reset prefix. Two runs side by
side (each pattern over its complement, 22 cycles each) were tried to halve the bench's wall time
at the end of a sign-off run (design review R10) and cost 21% more CPU for no wall gain in CI
(doc/attempts/ci-time-3), so the die is one run again. At the end of each write cycle the written
cells' storage nodes are read directly (Q above QB by VDDA/2, or the reverse); their names follow
the netlist in use (lirsam.nets).

Prints: errors (cells that did not take their new value, both passes), min_node_gap_v (the smallest
|Q - QB| right after the cell's own write cycle), flip_ns_max (the slowest cell: its word line
through VDD/2 to its Q and QB crossing; this moves with mismatch), wl_width_ns_min (the write word
line's width, VDD/2 rising to VDD/2 falling, shortest over the 32 writes: the window a slow flip
has), cpu_s (the bench's CPU seconds).
Writing with mismatch at the other four corners: `make write-corners` (results in the README).
"""
import sys

import numpy as np

from lirsam import macro, spice
from lirsam.read import crossing

PERIOD = 4.0e-9
# The row counts cells that did not flip: trapezoidal integration, about a quarter less CPU than gear,
# no bit changed; its flip times come out 0.01-0.03 ns slower than gear's (sf, dies 1-3,
# doc/attempts/ci-time-4), on the pessimistic side
METHOD = "trap"


def write_run(env):
    cb, inv = macro.checkerboard(), macro.checkerboard(True)
    cyc = (macro.prefix_cycles() + macro.writes(cb, tag="cb") + macro.writes(inv, tag="inv")
           + [macro.Cycle(ce=0, note="idle")])
    patterns = {"cb": cb, "inv": inv}
    node = {(w, c, n): f"v({macro.cell_node(env, w, c, n)})"
            for w in range(16) for c in range(16) for n in ("q", "qb")}
    wls = [f"v(xtop.wl{i})" for i in range(16)]
    text, edges = macro.deck(env, cyc, PERIOD, 0.5e-9, ["v(clk)"] + wls + list(node.values()), start=inv,
                             method=METHOD)
    w = macro.run(env, text, "write")
    errors, gaps, flips, widths, log = 0, [], [], [], []
    tt = w["time"]
    vdd = env["vdd"]
    for k, c in enumerate(cyc):
        if not c.note.startswith("write"):
            continue
        pattern = patterns[c.note.split()[1]]
        t = edges[k + 1] - 0.05e-9            # end of the cell's own write cycle
        wl = w[f"v(xtop.wl{c.a})"]
        twl = crossing(tt, wl, vdd / 2, edges[k], edges[k + 1])
        twl_off = crossing(tt, wl, vdd / 2, twl, edges[k + 1], rising=False) if twl is not None else None
        if twl is None or twl_off is None:
            errors += 16
            log.append(f"{c.note}: the word line did not rise and fall through VDD/2 in its cycle")
            continue
        widths.append(twl_off - twl)
        m = (tt >= edges[k]) & (tt <= edges[k + 1])
        for col in range(16):
            q = macro.at(w, node[(c.a, col, "q")], t)
            qb = macro.at(w, node[(c.a, col, "qb")], t)
            want = pattern[c.a][col]
            gaps.append(abs(q - qb))
            diff = w[node[(c.a, col, "q")]][m] - w[node[(c.a, col, "qb")]][m]
            sign = np.sign(diff)
            change = np.nonzero(sign[1:] != sign[:-1])[0]
            if len(change):
                flips.append(tt[m][change[-1] + 1] - twl)
            if ((q > qb) != bool(want)) or abs(q - qb) < env["vdda"] / 2:
                errors += 1
                log.append(f"{c.note}: cell word {c.a} bit {col} holds Q={q:.3f} V QB={qb:.3f} V, wanted {want}")
    return errors, gaps, flips, widths, log


def main():
    env = macro.env_corner()
    errors, gaps, flips, widths, log = write_run(env)
    for line in log:
        print("#", line)
    print(f"# {len(flips)} of 512 writes flipped their cell inside the write cycle")
    print(f"min_node_gap_v = {min(gaps):.4f}")
    if flips:
        print(f"flip_ns_max = {max(flips) * 1e9:.5f}")
    if widths:
        print(f"wl_width_ns_min = {min(widths) * 1e9:.5f}")
    print(f"errors = {errors}")
    print(spice.cpu_figure())


if __name__ == "__main__":
    sys.exit(main())
