"""Bench `entry` (row vm_startup, design review R11 and R16): standby at L2 entered from the access
state in one transient of the whole macro, until VM settles.

VM is a self-biased node: in standby it falls only by the array's leakage, and the array has a
second, collapsed DC solution (design notes, "Level test of the trim"). This bench shows which one
the macro reaches when it enters standby the way it does in use. Two ngspice runs side by side:

1. the transient: the whole macro with the cosimulated sequencer at the corner, the array holding
   the inverse checkerboard at t = 0 (each cell's 0-node by .ic, its partner checked at t = 0);
   reset with CS high, the refused request after reset, two idle cycles, then a few accesses at
   250 MHz (the checkerboard written into words 0 and 1, both read back), then CS low with LVL = 2
   for three edges (D low from the reads on, as in idle cycles: the write drivers' data devices
   then leave BL's stack one off device from VSS and BLB's two):
   the sequencer enters STBY, opens the two-diode path, turns Q1 and the
   precharge off. The clock then stops (CLK stays low) and the transient goes on to TSTOP with
   its step limit released to TMAX, so the step grows to hundreds of microseconds while VM falls
   by leakage alone (about 10 ms at ss, -20 C: R16). One transient, one process: d_cosim allows
   no second one.
2. the DC level: the same macro in its standby state at L2 holding the same data, settled from an
   unclamped DC solution (lirsam.macro.standby_dc; the level at which every cell holds its data
   when none is lost there).

At the end of the transient every cell is read from its own nodes (the right sign and |Q - QB| >
VM / 2) and the sequencer's outputs must be at their standby values. VM must have settled by
TSTOP (under 1 mV of change over the run's last two thirds), else the bench fails: lost_cells
can't be judged. A VM settled away from the DC level with cells lost is the failure the row
hunts (another solution, R11): lost_cells says how many. Settled away with none lost also fails
the bench (the DC level then describes another state).

Prints: lost_cells (cells not holding their data at the end), vm_final_v, vm_dc_v, vm_offset_mv
(vm_final_v - vm_dc_v), settle_ms (the
time after Q1 turns off, BS_N through VDD/2, from which VM stays within 5 mV of vm_dc_v), access_errors (bits
read wrong in the accesses before standby), dc_lost_cells (cells lost in the DC solution),
points (time points of the transient), cpu_s.
Run: signoff sim signoff/lirsam.toml entry --corner ss
"""
import sys

import numpy as np

from lirsam import macro, spice
from lirsam.function import check_reads
from lirsam.read import crossing

PERIOD = 4.0e-9
LEVEL = 2              # the level that must retain on every die (design review R3)
TSTOP = 60e-3          # s: R16 measured about 6 ms to within 5 mV at ss, -20 C (one column);
# with the standby bitline clamp (BL tied to BLB) the floated pair stays near 0.7 V at ss, -20 C and
# VM takes 13.6 ms, so 30 ms left 10-30 ms (the last two thirds) still moving by 17.7 mV. 60 ms
# costs about 60 more time points (hand run, working tree of 2026-12-25 12:48: 862 points, 107
# CPU-s, VM 0.6155 V at 60 ms against its DC level 0.6156 V, no cell lost)
TMAX = ("500u", "50u")  # step limits; the second is tried on 'timestep too small'
SETTLE = 5e-3          # V: VM within this of its DC level
MOVING = 1e-3          # V: VM's largest change over the run's last two thirds for "settled"


def cycles():
    """Reset, the refused request, idle; the checkerboard written into words 0 and 1 and read;
    then three edges with CS low (standby at LEVEL); the clock stops after the last."""
    cb = macro.checkerboard()
    cyc = [macro.Cycle(rst_n=c.rst_n, cs=c.cs, ce=c.ce, we=c.we, a=c.a, d=c.d, lvl=LEVEL, note=c.note)
           for c in macro.prefix_cycles()]
    cyc += [macro.Cycle(ce=1, we=1, a=w, d=macro.word_value(cb[w]), lvl=LEVEL, note=f"write cb {w}")
            for w in (0, 1)]
    cyc += [macro.Cycle(ce=1, we=0, a=w, lvl=LEVEL, note=f"read cb {w}") for w in (0, 1)]
    cyc += [macro.Cycle(cs=0, lvl=LEVEL, note="standby entry") for _ in range(3)]
    return cyc


def final_pattern():
    """The array's data at the end: the inverse checkerboard, words 0 and 1 rewritten."""
    pat = macro.checkerboard(True)
    cb = macro.checkerboard()
    for w in (0, 1):
        pat[w] = list(cb[w])
    return pat


def settle_time(t, vm, vm_dc, t0):
    """The time after T0 from which VM stays within SETTLE of VM_DC; None if it never does."""
    away = np.nonzero((t >= t0) & (np.abs(vm - vm_dc) >= SETTLE))[0]
    if len(away) == 0:
        return 0.0
    if away[-1] == len(t) - 1:
        return None
    return t[away[-1] + 1] - t0


def main():
    env = macro.env_corner()
    vdd = env["vdd"]
    cyc = cycles()
    pattern = final_pattern()
    cells = [(w, c, macro.cell_node(env, w, c, "q"), macro.cell_node(env, w, c, "qb"))
             for w in range(macro.WORDS) for c in range(macro.BITS)]
    seq = ["v(sbs_n)", "v(sdcl_n1)", "v(sdcl_n2)", "v(sdcl_n3)", "v(spch_en)", "v(sarm)"]
    saves = (["v(clk)"] + macro.vm_saves(env) + seq + [f"v(q{i})" for i in range(16)]
             + [f"v({n})" for c in range(16) for n in macro.bl_nodes(env, c)]
             + [f"v({n})" for _, _, q, qb in cells for n in (q, qb)])
    # tstep 1 ns: the output step only (the step limit is TMAX); keeps ngspice from sizing its
    # vectors for TSTOP / 50 ps points
    text, edges = macro.deck(env, cyc, PERIOD, 0.5e-9, saves, tstop=TSTOP, tstep=1e-9)

    def transient():
        return macro.run(env, text, "entry", tmax=TMAX)

    def dc():
        return macro.standby_dc(env, LEVEL, pattern, "standby_l2")

    w, standby = macro.in_parallel([transient, dc])
    t = w["time"]
    live = macro.live_cols(env["rep"])
    vms = {c: w[f"v(xtop.vm{c})"] for c in live}
    log = []
    access_errors = check_reads(w, edges, cyc, vdd, "entry", log)
    for line in log:
        print("#", line)

    # the sequencer must hold the standby values at the end
    want = macro.standby_gates(env, LEVEL)
    bad = []
    for n, v in want.items():
        got = float(w[f"v(s{n.lower()})"][-1])
        if abs(got - v) > 0.1 * vdd:
            bad.append(f"{n} = {got:.3f} V, not {v:.3f} V")
    if bad:
        sys.exit("error: at the end the sequencer is not in standby at L2: " + "; ".join(bad))

    lost = 0
    lost_by_word = {}
    for wd, c, q, qb in cells:
        d = float(w[f"v({q})"][-1] - w[f"v({qb})"][-1])
        want_sign = 1 if pattern[wd][c] else -1
        if not d * want_sign > float(vms[macro.phys_col(c, env["rep"])][-1]) / 2:
            lost += 1
            lost_by_word.setdefault(wd, []).append(c)
    for wd, bits in sorted(lost_by_word.items()):
        print(f"# word {wd:2d}: lost bits {bits} (stored {macro.word_value(pattern[wd]):04x})")
    bls = [float(w[f"v({n})"][-1]) for c in range(16) for n in macro.bl_nodes(env, c)]
    print(f"# bitlines at the end: {min(bls):.4f}-{max(bls):.4f} V")
    # standby starts where the sequencer turns Q1 off (BS_N through VDD/2, after the accesses)
    t_standby = crossing(t, w["v(sbs_n)"], vdd / 2, edges[macro.A_FIRST], t[-1])
    if t_standby is None:
        sys.exit("error: the sequencer never turned Q1 off (BS_N stayed low)")
    # every live column against its own DC level (R25): the slowest settles last; the figures
    # below are the lowest column's (the one that sets the hold), the settling time the slowest
    times = {c: settle_time(t, vms[c], standby.vms[c], t_standby) for c in live}
    settle = None if any(v is None for v in times.values()) else max(times.values())
    low = min(live, key=lambda c: standby.vms[c])
    vm, vm_end = vms[low], float(vms[low][-1])
    print(f"# lowest live column {low}: DC level {standby.vms[low]:.4f} V; live columns' DC levels "
          f"{min(standby.vms.values()):.4f}-{max(standby.vms.values()):.4f} V")
    after = t >= t_standby
    print(f"# Q1 off (BS_N at VDD/2) at {t_standby * 1e9:.2f} ns; VM peaks at "
          f"{float(vm[after].max()):.4f} V after it; VM {vm_end:.4f} V at {t[-1] * 1e3:.1f} ms, "
          f"DC level {standby.vm:.4f} V ({standby.lost} cells lost there); {len(t)} time points")
    for tm in (1e-6, 10e-6, 100e-6, 1e-3, 10e-3):
        if tm < t[-1]:
            print(f"# VM {float(np.interp(t_standby + tm, t, vm)):.4f} V at {tm * 1e3:g} ms after Q1 turned off")
    print(f"access_errors = {access_errors}")
    print(f"dc_lost_cells = {standby.lost}")
    print(f"vm_dc_v = {standby.vm:.4f}")
    print(f"vm_final_v = {vm_end:.4f}")
    print(f"points = {len(t)}")
    # still moving: VM's change over the last two thirds of the run
    moving = max(abs(float(vms[c][-1]) - float(np.interp(TSTOP / 3, t, vms[c]))) for c in live)
    print(f"vm_offset_mv = {max(float(vms[c][-1]) - standby.vms[c] for c in live) * 1e3:.2f}")
    print(f"lost_cells = {lost}")
    if settle is not None:
        print(f"settle_ms = {settle * 1e3:.4f}")
    print(spice.cpu_figure())
    if moving > MOVING:
        sys.exit(f"error: VM still moves at {TSTOP * 1e3:g} ms ({moving * 1e3:.2f} mV over the last "
                 f"two thirds of the run): standby has not settled, lost_cells can't be judged")
    if settle is None and lost == 0:
        sys.exit(f"error: VM settled at {vm_end:.4f} V, not within {SETTLE * 1e3:g} mV of its DC level "
                 f"{standby.vm:.4f} V, with no cell lost: the standby's DC solution does not describe it")
    if settle is None:
        print(f"# VM settled {abs(vm_end - standby.vm) * 1e3:.1f} mV away from the DC level of the "
              f"retaining state, with {lost} cells lost: the macro entered another solution (R11)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
