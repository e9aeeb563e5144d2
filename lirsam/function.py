"""Bench `function` (rows function at tt, function_corners at every corner): the whole macro at its
corner writes and reads the checkerboard and its inverse at 250 MHz, in two runs from reset, one a
pattern (phase A: the read bench's two decks, lirsam.read.operate_deck: word 0 read, the
pattern written over its opposite, every word read; on a defective or repaired die, whose runs no
other bench reads, one continuous run: the checkerboard written and read, then its inverse);
beside them, in a third process, it stands by and wakes: standby at L2 (L3 at tt), wake, every
word read back.

The standby is the settled state of an unclamped DC solution (design review R13), as the die bench
takes it: one ngspice run of the whole macro in its standby state (the sequencer's nets held by
bench sources, no cosimulated sequencer) whose DC sweep opens bench clamps on every cell step by
step (macro.standby_dc); a cell that can't hold its bit at the level's VM is lost there and counts
as an error. The wake run then starts with .ic on every cell node, VM and the bitlines at their
settled values (each checked at t = 0), so the .ic holds nothing away from its own solution; a
20 ns unclocked window confirms VM's drift is under 5 mV before the clock starts (R4). The data
in standby is the inverse checkerboard, what the inverse's run leaves in the array.

The sequencer's outputs switch 0.5 ns after the clock; at tt a second set of runs with 0.1 ns
(design review R1) covers reset release and the first accesses (four words written and read) and
the wake (four words read), from the same settled standby.

Refused requests are checked too: a write at the first edge after reset with CS held high through
reset (second review, case 3) and a write in the wake cycle (R1): no word line may fire, the word must
keep its content, and Q must not change.

Prints: errors (bits wrong over every run and check, lost cells included), errors_tco0p5,
errors_tco0p1 (tt), standby_level, lost_cells (cells lost in the settled standby), vm_standby_v
(VM there), drift_mv, refused_wl_max_v (the highest word line in a refused cycle), cpu_s (the
bench's CPU seconds, its ngspice runs included) and the words read.
Hand run of another level: LIRSAM_STANDBY_LEVEL=3 signoff sim signoff/lirsam.toml function --corner fs
"""
import os
import sys

import numpy as np

from lirsam import macro, read, spice

PERIOD = 4.0e-9
# This bench counts wrong bits: its own runs (the wake and the 0.1 ns runs) on trapezoidal
# integration, with the same bits as gear and less CPU (a hand run at fs 929 -> 643 CPU-s:
# doc/attempts/ci-time-4). Phase A runs on the read bench's decks (gear), simulated once for both
# benches. The wake bench, which measures VM at a word line's crossing through check_wake, passes
# gear.
METHOD = "trap"


def wl_saves():
    return [f"v(xtop.wl{i})" for i in range(16)]


def max_wl(w, t0, t1):
    m = (w["time"] >= t0) & (w["time"] <= t1)
    return max(float(np.max(w[f"v(xtop.wl{i})"][m])) for i in range(16))


def fmt(bits):
    return "".join("x" if b < 0 else str(b) for b in reversed(bits))


def check_reads(w, edges, cyc, vdd, tag, log):
    errors = 0
    for k, exp in sorted(macro.expected_reads(cyc).items()):
        got = macro.word_at(w, edges[k + 1] - 0.05e-9, vdd)
        e = macro.bit_errors(got, exp)
        errors += e
        log.append(f"{tag} edge {k:2d} {cyc[k].note:28s} read {fmt(got)} expected {fmt(exp)}"
                   + (f"  {e} wrong" if e else ""))
    return errors


def check_operate(env, cyc, tco, tag, method=METHOD):
    """One run from reset: the refused request after reset, then every read against its word."""
    saves = ["v(clk)"] + [f"v(q{i})" for i in range(16)] + wl_saves()
    text, edges = macro.deck(env, cyc, PERIOD, tco, saves, method=method)
    w = macro.run(env, text, f"operate_{tag}")
    return judge_operate(env, w, edges, cyc, tag)


def check_phase_a(env, pattern_is_inverse):
    """Phase A, one pattern: the read bench's deck (lirsam.read.operate_deck: word 0 read after
    reset, the pattern written over its opposite, every word read; gear, the cut-off column as in
    use), judged as check_operate judges its run."""
    text, edges, cyc = read.operate_deck(env, PERIOD, pattern_is_inverse)
    name = read.operate_name(pattern_is_inverse)
    w = macro.run(env, text, f"operate_{name}")
    return judge_operate(env, w, edges, cyc, f"tco0p5 {name}")


def judge_operate(env, w, edges, cyc, tag):
    log = []
    vdd = env["vdd"]
    errors = 0
    k = macro.A_REFUSED
    wlmax = max_wl(w, edges[k], edges[k + 1])
    if wlmax > vdd / 2:
        log.append(f"{tag}: a word line fired in the refused cycle after reset ({wlmax:.3f} V)")
        errors += 16
    errors += check_reads(w, edges, cyc, vdd, tag, log)
    return errors, wlmax, log


def check_wake(env, tco, tag, words=range(16), level=3, keep=False, standby=None, method=METHOD):
    """Standby at `level` from its settled state (`standby`, from macro.standby_dc; solved here
    if not given), drift check, wake, reads."""
    log = []
    if standby is None:
        standby = macro.standby_dc(env, level, macro.checkerboard(True), f"standby_{tag}")
    if standby.level != level or standby.pattern != macro.checkerboard(True):
        raise ValueError("the wake starts from the inverse checkerboard's standby at its own level")
    cyc = macro.phase_b_cycles(level, words)
    saves = ["v(clk)"] + macro.vm_saves(env) + ["v(sbs_n)", "v(sdcl_n1)", "v(sdcl_n2)", "v(sdcl_n3)", "v(spch_en)",
             "v(sarm)", "i(vvdd)", "i(vvdda)"] + [f"v(q{i})" for i in range(16)] + wl_saves()
    text, edges = macro.deck(env, cyc, PERIOD, tco, saves, phase_b_level=level, hold=(macro.B_HOLD, 20e-9),
                             settled=standby.values, guess=standby.guess, method=method)
    w = macro.run(env, text, f"wake_{tag}")
    vdd = env["vdd"]
    errors = 0
    t_hand = macro.hand_over(edges, tco)
    # the sequencer must already drive what the bench held (standby at this level)
    want = {"v(sbs_n)": vdd if level else 0.0, "v(spch_en)": 0.0, "v(sarm)": 0.0}
    for k in (1, 2, 3):
        want[f"v(sdcl_n{k})"] = 0.0 if level == k else vdd
    for n, v in want.items():
        got = macro.at(w, n, t_hand)
        if abs(got - v) > 0.1 * vdd:
            log.append(f"{tag}: at the hand-over the sequencer drives {n} = {got:.3f} V, not {v:.3f} V")
            errors += 1
    t0, t1 = t_hand + 0.5e-9, edges[macro.B_HOLD] - 0.5e-9
    # every live column's VM (R25): the largest drift, and the lowest VM at the start
    drift = max(abs(macro.at(w, f"v({n})", t1) - macro.at(w, f"v({n})", t0)) for n in macro.vm_nodes(env)) * 1e3
    vm0, c0 = macro.vm_lowest(w, env, t0)
    log.append(f"{tag}: VM {vm0:.4f} V (lowest live column, {c0}) at standby start, largest drift "
               f"{drift:.2f} mV over {(t1 - t0) * 1e9:.1f} ns unclocked")
    if drift >= 5.0:
        log.append(f"{tag}: drift {drift:.2f} mV is not under 5 mV: the standby state is not settled")
        errors += 1
    wk = macro.B_WAKE
    wlmax = max_wl(w, edges[wk], edges[wk + 1])
    if wlmax > vdd / 2:
        log.append(f"{tag}: a word line fired in the wake cycle ({wlmax:.3f} V)")
        errors += 16
    q_before = macro.word_at(w, edges[wk] - 0.05e-9, vdd)
    q_after = macro.word_at(w, edges[wk + 1] - 0.05e-9, vdd)
    e = macro.bit_errors(q_after, q_before)
    if e:
        log.append(f"{tag}: Q changed in the wake cycle ({e} bits)")
        errors += e
    errors += check_reads(w, edges, cyc, vdd, tag, log)
    if keep:
        return errors, drift, wlmax, log, w, edges
    return errors, drift, wlmax, log


def continuous_cycles():
    """Phase A in one run (a defective or repaired die): prefix; word 0 read (its reset-time
    content, the inverse checkerboard); the checkerboard written and read; its inverse written and
    read."""
    cb, inv = macro.checkerboard(), macro.checkerboard(True)
    cyc = macro.prefix_cycles()
    cyc += macro.reads(inv, [0], "inv")
    cyc += macro.writes(cb, tag="cb") + macro.reads(cb, tag="cb") + macro.writes(inv, tag="inv") \
        + macro.reads(inv, tag="inv")
    cyc.append(macro.Cycle(ce=0, note="idle"))
    return cyc


def short_operate_cycles():
    """Reset release and the first accesses: four words written and read back."""
    cb, inv = macro.checkerboard(), macro.checkerboard(True)
    cyc = macro.prefix_cycles() + macro.reads(inv, [0], "inv")
    cyc += macro.writes(cb, range(4), "cb") + macro.reads(cb, range(4), "cb")
    cyc.append(macro.Cycle(ce=0, note="idle"))
    return cyc


def standby_level(env):
    """L3 at tt (row function), L2 elsewhere (row function_corners: the level that must retain on
    every die). LIRSAM_STANDBY_LEVEL overrides it for hand runs (such as L3 at fs, design review
    R13); the level is printed as a figure, standby_level."""
    forced = os.environ.get("LIRSAM_STANDBY_LEVEL")
    if forced:
        if forced not in ("1", "2", "3"):
            sys.exit(f"error: LIRSAM_STANDBY_LEVEL={forced!r}: 1, 2 or 3")
        return int(forced)
    return 3 if env["corner"] == "tt" else 2


def main():
    # a defective or repaired die (project row repair_function): --repair K --defect vm:5:100k
    env = macro.repair_options(macro.env_corner(), sys.argv[1:], "function")
    if env["rep"] is not None or env["defects"]:
        print(f"# die: repair {'unused' if env['rep'] is None else 'column %d' % env['rep']}, "
              f"defects {env['defects'] or 'none'}")
    level = standby_level(env)
    # the sequencer's outputs at 0.1 ns: at typical, on the sound die alone (a defective die's
    # runs would repeat them: the defect sits in the array, not on the sequencer's outputs)
    tt = env["corner"] == "tt" and env["rep"] is None and not env["defects"]

    def phase_a(pattern_is_inverse):
        return lambda: [("tco0p5", check_phase_a(env, pattern_is_inverse))]

    def continuous():
        return [("tco0p5", check_operate(env, continuous_cycles(), 0.5e-9, "tco0p5"))]

    # the sound die: the read bench's two decks, simulated once for both benches; a defective or
    # repaired die (no other bench reads its runs): one continuous run on trapezoidal integration,
    # 71 cycles against the two decks' 78 on gear (about 40% less CPU)
    sound = env["rep"] is None and not env["defects"]
    first = [phase_a(False), phase_a(True)] if sound else [continuous]

    def rest():
        standby = macro.standby_dc(env, level, macro.checkerboard(True), f"standby_l{level}")
        out = [("standby", standby)]
        e, d, wl, log = check_wake(env, 0.5e-9, "tco0p5", level=level, standby=standby)
        out.append(("tco0p5", (e, wl, log, d)))
        if tt:
            # the sequencer's outputs at 0.1 ns (design review R1): at typical alone
            out.append(("tco0p1", check_operate(env, short_operate_cycles(), 0.1e-9, "tco0p1")))
            e, d, wl, log = check_wake(env, 0.1e-9, "tco0p1", words=[0, 5, 10, 15], level=level,
                                       standby=standby)
            out.append(("tco0p1", (e, wl, log, d)))
        return out

    results = [r for part in macro.in_parallel(first + [rest], workers=len(first) + 1) for r in part]
    standby = dict(results)["standby"]
    results = [r for r in results if r[0] != "standby"]
    per_tag, worst_wl, worst_drift = {}, 0.0, 0.0
    print(f"# standby at L{level}, settled from an unclamped DC solution: VM {standby.vm:.4f} V, "
          f"bitlines {standby.bl_min:.3f}-{standby.bl_max:.3f} V, {standby.lost} of 256 cells lost")
    for tag, res in results:
        errors, wl, log = res[0], res[1], res[2]
        if len(res) > 3:
            worst_drift = max(worst_drift, res[3])
        for line in log:
            print("#", line)
        per_tag[tag] = per_tag.get(tag, 0) + errors
        worst_wl = max(worst_wl, wl)
    for tag, e in per_tag.items():
        print(f"errors_{tag} = {e}")
    print(f"standby_level = {level}")
    print(f"lost_cells = {standby.lost}")
    print(f"vm_standby_v = {standby.vm:.4f}")
    print(f"drift_mv = {worst_drift:.3f}")
    print(f"refused_wl_max_v = {worst_wl:.4f}")
    print(f"errors = {sum(per_tag.values()) + standby.lost}")
    print(spice.cpu_figure())


if __name__ == "__main__":
    sys.exit(main())
