"""Bench `read`: read access, bitline split at sense enable, and read energy of the whole macro at
its corner and 250 MHz, over every word of the checkerboard and of its inverse.

Two runs side by side, one per pattern, as the specification's failing case for the read energy
states it: the array starts holding the opposite pattern (its '0' nodes held at 0 V for the
operating point), the macro leaves reset, reads word 0 (that content), writes every word of the
pattern over its opposite and reads all 16 words. Every read is judged, the one after reset too.
The function bench's phase A is these two runs (its rows count the bits; lirsam.share simulates
each deck once a corner, and the model bench's transistor access reads the same). Q starts at the
complement of the first word read, so every bit of every read moves.
The cut-off column (the unused spare) is as the chip has it in use (macro.deck's in_use): KILL and
SH static from the operating point on, so it is never precharged and its floated bitlines start
where its leakage leaves them, and its never-written cells hold both values.

Prints: access_ns (CLK rising through VDD/2 to the last Q bit within 10% of VDD of its new level and
staying there, worst over every read), split_mv (|BL - BLB| when SAE rises through VDD/2, lowest over
every column and read), energy_pj (energy from VDD and VDDA over one read cycle, edge to edge, Q loads
included, averaged over the 34 reads: the transistor netlist's; the cosimulated sequencer draws
nothing in it), errors (bits read wrong; with any, that bit's access time is the whole cycle).
At the corners of SEQ_ENERGY_CORNERS also seq_energy_pj (the sequencer's own energy from VDD a read
cycle: its routed netlist on the kit's transistors with its extracted wire and the macro's loads,
lirsam.seqenergy, run beside the two with the same clock and inputs) and energy_in_use_pj
(energy_pj + seq_energy_pj: all that the macro draws a read, row read_energy_in_use).
cut_bl_max_v: the highest of the cut-off column's BL and BLB as SAE rises, over every read.

Timing inside a read (architecture, "Budgets"; design review R7, R8, R15), worst over every read:
wl_after_pch_ns (the first word line rising through VDD/2 less PCH_N rising through VDD/2: the
precharge is off before any cell opens; must be positive), sae_margin_ns (ACT, ctrl's access window,
falling through VDD/2 less SAE rising through VDD/2: the sense fits in the window; must be
positive), bl_one_min_v (the lowest '1'-side bitline while any word line is above VDD/2: what an
open cell's '1' node sees), bl_max_v (the highest bitline over the read cycles, each from its
clock edge to the next) and bl_over_vdda_mv (that highest bitline less VDDA, in mV: the overshoot
above VDDA, design review R8), bl_over_vdda_all_mv (the same over the whole run, the write cycles
included: the first write after a read kicks the bitlines highest, design notes "Runs that repeat
each other"; no row),
sae_after_wl_ns (SAE rising through VDD/2 less the last word line falling through VDD/2: every word
line is below VDD/2 before SAE rises; must be positive, design review R23).
"""
import sys
from pathlib import Path

import numpy as np

from lirsam import macro, seqenergy, spice

PERIOD = 4.0e-9


def crossing(t, v, level, t0, t1, rising=True):
    m = (t >= t0) & (t <= t1)
    tt, vv = t[m], v[m]
    for i in range(1, len(tt)):
        if (rising and vv[i - 1] < level <= vv[i]) or (not rising and vv[i - 1] > level >= vv[i]):
            return tt[i - 1] + (level - vv[i - 1]) * (tt[i] - tt[i - 1]) / (vv[i] - vv[i - 1])
    return None


def saves(env):
    """Clock, timing nets, supplies, Q, word lines and the bitlines of the 16 live columns."""
    s = ["v(clk)", "v(xtop.sae)", "v(xtop.pch_n)", "v(xtop.xctrl.act)", "i(vvdd)", "i(vvdda)"]
    s += [f"v(q{i})" for i in range(16)] + [f"v(xtop.wl{i})" for i in range(16)]
    s += [f"v({n})" for c in range(16) for n in macro.bl_nodes(env, c)]
    s += [f"v({n})" for n in cut_bl_nodes(env)]
    return s


def cut_bl_nodes(env):
    """BL and BLB of the cut-off column (the unused spare, or the replaced column)."""
    c = macro.cut_col(env["rep"])
    return f"xtop.xarr.bl{c}", f"xtop.xarr.blb{c}"


def analyse(env, w, edges, cyc):
    vdd = env["vdd"]
    t = w["time"]
    access, splits, energies, errors = [], [], [], 0
    timing = {"wl_after_pch": [], "sae_margin": [], "bl_one_min": [], "sae_after_wl": [], "cut_bl": [],
              "bl_max": []}
    wl_max = np.max(np.vstack([w[f"v(xtop.wl{i})"] for i in range(16)]), axis=0)
    for k, exp in sorted(macro.expected_reads(cyc).items()):
        t0, t1 = edges[k], edges[k + 1]
        tclk = crossing(t, w["v(clk)"], vdd / 2, t0 - 0.2e-9, t0 + 0.2e-9)
        if tclk is None:
            sys.exit(f"error: no clock edge found near {t0:.3g} s")
        m = (t >= tclk) & (t < t1)
        worst = 0.0
        for i in range(16):
            out = np.abs(w[f"v(q{i})"][m] - exp[i] * vdd) > 0.1 * vdd
            if out.any():
                last = np.nonzero(out)[0][-1]
                if last == np.count_nonzero(m) - 1:       # not settled by the next edge
                    worst = max(worst, t1 - tclk)
                    errors += 1
                else:
                    worst = max(worst, t[m][last + 1] - tclk)
        access.append(worst)
        tsae = crossing(t, w["v(xtop.sae)"], vdd / 2, t0, t1)
        if tsae is None:
            sys.exit(f"error: SAE did not rise in the read at edge {k}")
        splits.append(min(abs(macro.at(w, f"v({bl})", tsae) - macro.at(w, f"v({blb})", tsae))
                          for bl, blb in (macro.bl_nodes(env, c) for c in range(16))))
        # the cut-off column's bitlines as its sense amplifier fires (it fires in every column)
        timing["cut_bl"].append([macro.at(w, f"v({n})", tsae) for n in cut_bl_nodes(env)])
        # R7: precharge off before the first word line rises
        tpch = crossing(t, w["v(xtop.pch_n)"], vdd / 2, t0, t1)
        twl = crossing(t, wl_max, vdd / 2, t0, t1)
        if tpch is None or twl is None:
            sys.exit(f"error: PCH_N or no word line rose in the read at edge {k}")
        timing["wl_after_pch"].append(twl - tpch)
        # R23: every word line below VDD/2 before SAE rises (the highest one falls last)
        twl_fall = crossing(t, wl_max, vdd / 2, twl, t1, rising=False)
        if twl_fall is None:
            sys.exit(f"error: the word line did not fall in the read at edge {k}")
        timing["sae_after_wl"].append(tsae - twl_fall)
        # R15: SAE rises inside the access window (ACT falls at CLK's fall)
        tact = crossing(t, w["v(xtop.xctrl.act)"], vdd / 2, tsae, t1, rising=False)
        if tact is None:
            sys.exit(f"error: ACT did not fall after SAE in the read at edge {k}")
        timing["sae_margin"].append(tact - tsae)
        # R8: the '1'-side bitline (BL where the cell holds 1) while any word line is open
        mwl = (t >= t0) & (t < t1) & (wl_max > vdd / 2)
        if not mwl.any():
            sys.exit(f"error: no word line above VDD/2 in the read at edge {k}")
        timing["bl_one_min"].append(min(float(np.min(w[f"v({macro.bl_nodes(env, c)[0 if exp[c] else 1]})"][mwl]))
                                        for c in range(16)))
        mm = (t >= t0) & (t <= t1)
        p = -(vdd * w["i(vvdd)"][mm] + env["vdda"] * w["i(vvdda)"][mm])
        energies.append(np.trapezoid(p, t[mm]))
        # R8: the highest bitline over the read cycle, edge to edge
        timing["bl_max"].append(max(float(np.max(w[f"v({n})"][mm])) for c in range(16)
                                    for n in macro.bl_nodes(env, c)))
    # the same over the whole run: reset, writes and reads
    timing["bl_max_all"] = [max(float(np.max(w[f"v({n})"])) for c in range(16) for n in macro.bl_nodes(env, c))]
    return access, splits, energies, errors, timing


def read_cycles(pattern_is_inverse, write_first=True):
    """write_first (the read and function benches at 250 MHz): reset; word 0 read (the opposite
    pattern, the array's content at the start); every word of the pattern written over its
    opposite; every word read; one idle cycle. Otherwise (the fast bench): reset, every word of the
    pattern read (the array starting with it), one idle cycle."""
    name = "inv" if pattern_is_inverse else "cb"
    pattern = macro.checkerboard(pattern_is_inverse)
    cyc = macro.prefix_cycles()
    if write_first:
        other = macro.checkerboard(not pattern_is_inverse)
        cyc += macro.reads(other, [0], "cb" if pattern_is_inverse else "inv")
        cyc += macro.writes(pattern, tag=name)
    return cyc + macro.reads(pattern, tag=name) + [macro.Cycle(ce=0, note="idle")]


def operate_deck(env, period, pattern_is_inverse, write_first=True, tco=0.5e-9):
    """The deck of one pattern (read_cycles), the cut-off column as the chip has it in use, gear
    integration; Q starts at the complement of the first word read, so every bit of every read
    moves. The function bench's phase A runs the same two decks at 250 MHz (lirsam.share then
    simulates each once a corner). Returns (text, edges, cycles)."""
    pattern = macro.checkerboard(pattern_is_inverse)
    start = macro.checkerboard(not pattern_is_inverse) if write_first else pattern
    cyc = read_cycles(pattern_is_inverse, write_first)
    text, edges = macro.deck(env, cyc, period, tco, saves(env), start=start,
                             q_init=macro.complement(start[0]), in_use=True)
    return text, edges, cyc


def operate_name(pattern_is_inverse, write_first=True):
    return ("wr" if write_first else "rd") + ("_inv" if pattern_is_inverse else "_cb")


def read_run(env, period, pattern_is_inverse, tag, write_first=True):
    text, edges, cyc = operate_deck(env, period, pattern_is_inverse, write_first)
    w = macro.run(env, text, f"{tag}_{operate_name(pattern_is_inverse, write_first)}")
    return analyse(env, w, edges, cyc)


def measure_timing(period, tag, beside=None, write_first=True):
    """Both patterns side by side: access, splits, energies, errors as measure(), and the timing
    figures of every read (lists under wl_after_pch, sae_margin, bl_one_min, bl_max). beside: one
    more job (a no-argument callable) run beside the two; its result is returned last."""
    env = macro.env_corner()
    jobs = [lambda: read_run(env, period, False, tag, write_first),
            lambda: read_run(env, period, True, tag, write_first)]
    parts = macro.in_parallel(jobs + ([beside] if beside else []), workers=len(jobs) + bool(beside))
    access = parts[0][0] + parts[1][0]
    splits = parts[0][1] + parts[1][1]
    energies = parts[0][2] + parts[1][2]
    errors = parts[0][3] + parts[1][3]
    timing = {k: parts[0][4][k] + parts[1][4][k] for k in parts[0][4]}
    if beside:
        return access, splits, energies, errors, timing, parts[2]
    return access, splits, energies, errors, timing


def measure(period, tag, write_first=True):
    return measure_timing(period, tag, write_first=write_first)[:4]


# The sequencer's energy is simulated at the corners of the row read_energy_in_use alone: the
# routed netlist on the kit's transistors (lirsam.seqenergy), about 200 CPU-s a run at tt (the
# route about 100, the deck about 90; hand runs of the bench seqenergy), on a third core beside
# the two read decks
SEQ_ENERGY_CORNERS = ("tt",)


def sequencer_job(env, corners=SEQ_ENERGY_CORNERS):
    """The sequencer's own energy from VDD in each read cycle of the read decks (both patterns
    have the same sequencer inputs): a job for measure_timing, or None at a corner not in CORNERS
    (None: every corner)."""
    if corners is not None and env["corner"].split("_")[0] not in corners:
        return None
    cyc = read_cycles(False)
    edges = macro.input_waves(cyc, PERIOD, macro.T_FIRST, env["vdd"])[1]
    windows = [(edges[k], edges[k + 1]) for k in sorted(macro.expected_reads(cyc))]
    return lambda: seqenergy.cycle_energies(env, cyc, PERIOD, macro.T_FIRST, windows,
                                            Path(env["dir"]) / "seq")


def main():
    seq = sequencer_job(macro.env_corner())
    access, splits, energies, errors, timing, *seq_e = measure_timing(PERIOD, "read", beside=seq)
    print(f"# {len(access)} reads; slowest {max(access) * 1e9:.3f} ns; median {np.median(access) * 1e9:.3f} ns")
    print(f"# split at SAE: lowest {min(splits) * 1e3:.1f} mV, median {np.median(splits) * 1e3:.1f} mV")
    print(f"errors = {errors}")
    print(f"access_ns = {max(access) * 1e9:.4f}")
    print(f"split_mv = {min(splits) * 1e3:.2f}")
    print(f"# energy per read: {min(energies) * 1e12:.4f} to {max(energies) * 1e12:.4f} pJ")
    print(f"energy_pj = {np.mean(energies) * 1e12:.4f}")
    if seq_e:
        e_seq = np.mean(seq_e[0])
        print(f"# the sequencer's own energy a read cycle (its routed netlist on transistors): "
              f"{min(seq_e[0]) * 1e12:.4f} to {max(seq_e[0]) * 1e12:.4f} pJ")
        print(f"seq_energy_pj = {e_seq * 1e12:.4f}")
        print(f"energy_in_use_pj = {(np.mean(energies) + e_seq) * 1e12:.4f}")
    else:
        print("# the sequencer's own energy is simulated at " + ", ".join(SEQ_ENERGY_CORNERS)
              + " only: energy_pj here is the transistor netlist's alone")
    print(f"wl_after_pch_ns = {min(timing['wl_after_pch']) * 1e9:.4f}")
    print(f"sae_margin_ns = {min(timing['sae_margin']) * 1e9:.4f}")
    print(f"sae_after_wl_ns = {min(timing['sae_after_wl']) * 1e9:.4f}")
    print(f"bl_one_min_v = {min(timing['bl_one_min']):.4f}")
    print(f"bl_max_v = {max(timing['bl_max']):.4f}")
    print(f"bl_over_vdda_mv = {(max(timing['bl_max']) - macro.env_corner()['vdda']) * 1e3:.1f}")
    print(f"bl_over_vdda_all_mv = {(max(timing['bl_max_all']) - macro.env_corner()['vdda']) * 1e3:.1f}")
    cut = np.array(timing["cut_bl"])
    print(f"# cut-off column's BL and BLB as SAE rises: first read {cut[0][0]:.3f} and {cut[0][1]:.3f} V, "
          f"over every read {cut.min():.3f} to {cut.max():.3f} V")
    print(f"cut_bl_max_v = {cut.max():.4f}")
    print(spice.cpu_figure())


if __name__ == "__main__":
    sys.exit(main())
