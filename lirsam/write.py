"""Bench `write` (project row write_flips; second review of the plan, case 1): every cell flipped both
ways by the real write drivers and the self-timed word line, at the bench's corner, on the die that
signoff draws.

Two runs side by side (two ngspice processes, the same die): in one the array starts holding the
inverse checkerboard and, after reset, the macro writes the checkerboard into all 16 words (every
cell must flip); in the other it starts holding the checkerboard and writes its inverse (every cell
must flip the other way), at 250 MHz. Two runs of 22 cycles cost one reset prefix more than one run
of 38, and were meant to halve the bench's wall time, since its ten dies come last in a sign-off run
(design review R10). Measured in CI (commit 581c964 against 21673a1): 79.6 CPU minutes against 65.8
(21% more), and the ten dies still took 15 minutes of wall (14.3 before), sharing the cores with
the model, fast and seqflow benches: no gain (doc/attempts/ci-time-3). At the end
of each write cycle the written cells' storage nodes are read directly (Q above QB by VDDA/2, or the
reverse); their names follow the netlist in use (lirsam.nets).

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


def write_run(env, tag):
    """Write pattern TAG ("cb" or "inv") over its complement, held in the array at the start."""
    cb, inv = macro.checkerboard(), macro.checkerboard(True)
    patterns = {"cb": cb, "inv": inv}
    start = inv if tag == "cb" else cb
    cyc = macro.prefix_cycles() + macro.writes(patterns[tag], tag=tag) + [macro.Cycle(ce=0, note="idle")]
    node = {(w, c, n): f"v({macro.cell_node(env, w, c, n)})"
            for w in range(16) for c in range(16) for n in ("q", "qb")}
    wls = [f"v(xtop.wl{i})" for i in range(16)]
    text, edges = macro.deck(env, cyc, PERIOD, 0.5e-9, ["v(clk)"] + wls + list(node.values()), start=start)
    w = macro.run(env, text, f"write_{tag}")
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
    errors, gaps, flips, widths, log = 0, [], [], [], []
    for part in macro.in_parallel([lambda: write_run(env, "cb"), lambda: write_run(env, "inv")]):
        errors += part[0]
        gaps += part[1]
        flips += part[2]
        widths += part[3]
        log += part[4]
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
