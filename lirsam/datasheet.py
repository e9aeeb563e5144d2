"""Writes doc/datasheet.md and its plots (doc/plots/*.png) from one sign-off run.

    make datasheet RUN="CI run of commit abc1234, 2026-12-25 19:00 UTC"
    python3 -m lirsam.datasheet --run "..." [--spec build/signoff/lirsam] [--column build/signoff/column]

Inputs, all from that run: spec/values.csv (every judged row at every corner, sample and
temperature), the benches' own printed figures in spec/BENCH/WHERE/command.log (access at every
corner, standby current by level, wake energy, the model's figures, the flow's figures), the wake
bench's saved waveforms (VM at wake), report.json of the column's run (the drawn column's area) and
the limits of signoff/lirsam.limits.toml and signoff/lirsam.toml. Nothing is typed in by hand: a
figure that the run does not hold is printed as "not in this run" and listed at the end of the
datasheet. The layout plot is doc/col_layout.png (`make layout-png`).
"""
from __future__ import annotations

import argparse
import csv
import json
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

import numpy as np

from lirsam import area, read, spice

DOC = Path("doc")
PLOTS = DOC / "plots"
CORNERS = ["tt", "ss", "ff", "sf", "fs"]
SEQ_CORNERS = read.SEQ_ENERGY_CORNERS      # where the read bench simulates the sequencer's energy
# where each bench's figure comes from: whole-macro and die benches simulate the 16 extracted
# columns (col's layout key) with the periphery from its schematic
SOURCE = {"function": "extracted", "read": "extracted", "wake": "extracted", "fast": "extracted",
          "entry": "extracted", "standby": "extracted", "hold": "extracted", "write": "extracted",
          "rnm": "schematic (cell)", "saoffset": "schematic (block)", "model": "model and extracted",
          "seqsim": "RTL", "seqflow": "routed layout", "column": "extracted (column alone)",
          "stbypins": "extracted", "rowdec": "schematic (block) on the extracted word-line load"}


class Run:
    def __init__(self, spec_dir: Path, column_dir: Path):
        self.dir = spec_dir
        self.column = column_dir
        self.missing: list[str] = []
        values = spec_dir / "spec" / "values.csv"
        try:
            with open(values) as fh:
                self.rows = list(csv.DictReader(fh))
        except OSError as err:
            sys.exit(f"error: can't read {values}: {err}")
        if not self.rows or "row" not in self.rows[0]:
            sys.exit(f"error: {values} holds no rows")
        self.logs: dict[tuple[str, str], dict[str, float]] = {}

    def printed(self, bench: str, where: str) -> dict[str, float]:
        """The 'name = number' lines that a bench printed in one run folder."""
        key = (bench, where)
        if key not in self.logs:
            path = self.dir / "spec" / bench / where / "command.log"
            figs = {}
            if path.is_file():
                for line in path.read_text().splitlines():
                    m = re.fullmatch(r"([A-Za-z_][\w.]*) = ([-+0-9.eE]+|nan|inf)", line.strip())
                    if m:
                        figs[m.group(1)] = float(m.group(2))
            self.logs[key] = figs
        return self.logs[key]

    def fig(self, bench, where, name, fmt="{:.3g}"):
        v = self.printed(bench, where).get(name)
        if v is None:
            self.missing.append(f"{bench}.{name} at {where}")
            return "not in this run"
        return fmt.format(v)


def limits():
    rows = {}
    for path in ("signoff/lirsam.limits.toml", "signoff/lirsam.toml"):
        with open(path, "rb") as fh:
            for s in tomllib.load(fh).get("spec", []):
                rows[s["name"]] = s
    return rows


def bar(s):
    unit = s.get("unit", "")
    if "min" in s and "max" in s:
        return f"{s['min']} to {s['max']} {unit}".strip()
    if "min" in s:
        return f">= {s['min']} {unit}".strip()
    return f"<= {s['max']} {unit}".strip()


def rows_table(run: Run, spec: dict) -> list[str]:
    """Every judged row at every place it was judged: the worst over samples, and the range."""
    by = defaultdict(list)
    for r in run.rows:
        by[(r["row"], r["where"].split(" sample")[0])].append(float(r["value"]))
    out = ["| row | bar | where | figure (worst; range over samples) | met | source |",
           "|---|---|---|---|---|---|"]
    for name, s in spec.items():
        places = sorted({w for (n, w) in by if n == name},
                        key=lambda w: (CORNERS.index(w.split()[0]) if w.split()[0] in CORNERS else 9, w))
        bench = s["figure"].split(".")[0]
        if not places:
            out.append(f"| {name} | {bar(s)} | | not in this run | | {SOURCE.get(bench, '')} |")
            run.missing.append(f"row {name}")
            continue
        for w in places:
            v = by[(name, w)]
            worst = min(v) if "min" in s else max(v)
            ok = (("min" not in s or worst >= s["min"]) and ("max" not in s or worst <= s["max"]))
            rng = f"; {min(v):.4g} to {max(v):.4g} over {len(v)}" if len(v) > 1 else ""
            tag = "yes" if ok else ("no (stretch)" if s.get("stretch") else "NO")
            out.append(f"| {name} | {bar(s)} | {w} | {worst:.4g}{rng} | {tag} | {SOURCE.get(bench, '')} |")
    return out


def save(fig, plt, name: str) -> str:
    """Lay out, write doc/plots/NAME and close one figure; its path."""
    fig.tight_layout()
    path = PLOTS / name
    fig.savefig(path)
    plt.close(fig)
    return str(path)


def plot_access(run: Run, plt) -> str | None:
    labels, vals = [], []
    for w in ["tt", "ss_temp_-20", "ss_temp_85", "ff", "sf", "fs"]:
        v = run.printed("read", w).get("access_ns")
        if v is None:
            run.missing.append(f"read.access_ns at {w}")
            continue
        labels.append(w.replace("_temp_", " ").replace("ss -20", "ss -20 C").replace("ss 85", "ss 85 C"))
        vals.append(v)
    if not vals:
        return None
    fig, ax = plt.subplots(figsize=(5, 2.8), dpi=100)
    ax.bar(labels, vals, color="#4a7ab0")
    ax.axhline(3.2, color="#b04a4a", ls="--", lw=1)
    ax.text(len(vals) - 0.5, 3.22, "3.2 ns limit", ha="right", va="bottom", fontsize=8)
    ax.set_ylabel("CLK to last Q valid (ns)")
    ax.set_ylim(0, 3.6)
    ax.set_title("Read access over corners and temperature", fontsize=9)
    for i, v in enumerate(vals):
        ax.text(i, v + 0.05, f"{v:.2f}", ha="center", fontsize=7)
    return save(fig, plt, "access.png")


def plot_wake(run: Run, plt) -> str | None:
    fig, ax = plt.subplots(figsize=(5, 2.8), dpi=100)
    any_ = False
    for c in CORNERS:
        dat = run.dir / "spec" / "wake" / c / "wake_wake.dat"
        if not dat.is_file():
            run.missing.append(f"wake waveform at {c}")
            continue
        w = spice.read_wrdata(dat)
        # the lowest live column's VM at each point (every column of the 16 in use: a v(xtop.vmN)
        # vector each; the cut-off one is not saved)
        vms = [w[k] for k in w if re.fullmatch(r"v\(xtop\.vm\d+\)", k)]
        if not vms:
            run.missing.append(f"VM waveforms at {c}")
            continue
        t, vm, clk = w["time"], np.min(np.vstack(vms), axis=0), w["v(clk)"]
        vdd = float(np.max(clk))
        # the wake edge: the last rising CLK edge before VM first rises 20 mV above its start
        rises = t[1:][(clk[1:] >= vdd / 2) & (clk[:-1] < vdd / 2)]
        up = np.nonzero(vm > vm[0] + 0.02)[0]
        if not len(up) or not np.any(rises < t[up[0]]):
            run.missing.append(f"wake edge at {c}")
            continue
        t0 = rises[rises < t[up[0]]][-1]
        m = (t >= t0 - 2e-9) & (t <= t0 + 8e-9)
        ax.plot((t[m] - t0) * 1e9, vm[m], label=f"{c} ({vdd:.2f} V)")
        any_ = True
    if not any_:
        plt.close(fig)
        return None
    ax.set_xlabel("time from the wake edge (ns)")
    ax.set_ylabel("VM (V)")
    ax.set_title("VM at wake from the settled L3 standby", fontsize=9)
    ax.legend(fontsize=7)
    return save(fig, plt, "vm_wake.png")


def plot_standby(run: Run, plt) -> str | None:
    p = run.printed("standby", "ff")
    keys = [("held at VDD", "i_held_na"), ("L1", "i_standby_l1_na"), ("L2", "i_standby_l2_na"),
            ("L3", "i_standby_l3_na")]
    got = [(k, p[n]) for k, n in keys if n in p]
    if len(got) != len(keys):
        run.missing.append("standby currents by level at ff")
        return None
    fig, ax = plt.subplots(figsize=(5, 2.8), dpi=100)
    ax.bar([k for k, _ in got], [v for _, v in got], color=["#888888", "#4a7ab0", "#4a7ab0", "#4a7ab0"])
    ax.axhline(0.5 * p["i_held_na"], color="#b04a4a", ls="--", lw=1)
    ax.text(3.4, 0.5 * p["i_held_na"] + 5, "50% of held", ha="right", va="bottom", fontsize=8)
    for i, (_, v) in enumerate(got):
        ax.text(i, v + 5, f"{v:.0f}", ha="center", fontsize=7)
    ax.set_ylabel("VDDA pin current (nA)")
    ax.set_title("Standby current by level, ff, 1.32 V, 85 C", fontsize=9)
    return save(fig, plt, "standby.png")


STATIC = """\
## What it is
Lirsam is a 256-bit SRAM macro (16 words of 16 bits) for the line buffers of an image-sensor chip,
on IHP SG13G2 with 1.2 V sg13_lv devices, for 1.08 to 1.32 V and -20 to 85 C. It reads and writes
at 250 MHz. Between frames its array supply VM is lowered by a local DC level controller: a wide
header PMOS (Q1) ties VM to VDDA for access, and paths through one, two or three diode-connected
PMOS hold VM lower in standby (levels L1 to L3), chosen by a production trim. The macro has no
feedback amplifier: VM is a self-biased node, set by the diode path against the array's leakage.

## Ports
| port | dir | meaning |
|---|---|---|
| VDD, VDDA, VSS | supply | periphery; array (headers, precharge, array n-wells); ground |
| CLK | in | rising edge samples CE, WE, A, D, CS |
| RST_N | in | low: VM at VDDA, precharge on, no access (safe power-up state) |
| CS | in | block select: high = VM at VDDA; low = standby at level LVL |
| LVL[1:0] | in | standby level: 0 = VM at VDDA, 1/2/3 = through 1/2/3 diodes; set from the trim |
| CE, WE | in | access this cycle; WE = 1 writes |
| A[3:0], D[15:0] | in | word address; write data |
| Q[15:0] | out | read data, held until the next read; each bit rated for 20 fF |
| REP_EN | in | static: 1 = column REP_COL is replaced by the spare column (set by the trim; a fuse word in production) |
| REP_COL[3:0] | in | static: the replaced column k; bit j of a word is stored in column j for j < k, in column j + 1 for j >= k |
| RDY | out | high after edge k: a request at edge k+1 is carried out (RDY = CS(k), registered) |

The repair pins are decoded in the sequencer into KILL[16:0] (the cut-off of a column's supply,
precharge and write driver) and SH[16:1] (the data path's shift); KILL drives PMOS gates on VDDA
from the sequencer's VDD, so **VDD must equal VDDA** (as at every corner here): a macro with a
lower VDD would need level shifters on KILL. With REP_EN = 0 the spare is cut off and unused.

## Modes
| mode | entered | VM | bitlines | accesses |
|---|---|---|---|---|
| reset | RST_N low | VDDA | precharged | none |
| standby | CS sampled low | the LVL path's level (VDDA at LVL 0) | floating (each pair tied by its clamp) | none; Q holds |
| wake | the first edge with CS high after standby | restores to VDDA within the cycle | precharged | refused (RDY low) |
| active | the edge after wake, CS still high | VDDA | precharged between accesses | one a cycle |

Access rule: a request at edge k is carried out only if CE(k) = CS(k) = CS(k-1) = 1 and the
sequencer is awake (reset released two edges earlier), so VM has had a whole cycle to restore
before any word line fires. A refused request leaves the array and Q as they were.

## Timing (250 MHz)
Inputs change at CLK's fall and settle 2 ns before the rise; a read's Q is valid after the access
time below (CLK rise to the last Q bit within 10% of VDD) and holds until the next read. Word line,
precharge release and sense are self-timed inside the access window, which ends at CLK's fall. Waking
costs one cycle: the first access may be requested at the edge after the wake edge.
"""


PIN_BLOCKS = ("cols", "rowdec", "ctrl", "hdrdrv", "dout")
PIN_VOLTS = {"tt": 1.20, "ff": 1.32}     # VDD = VDDA at the corners of the row standby_floating_inputs


def pins_table(run: Run) -> list[str]:
    """The macro's whole standby current at both pins by level (bench stbypins, tt and ff), the
    power it draws, and how long a standby must last to save the wake's energy: t = E_wake /
    (P_held - P_standby), with P = VDD x I_VDD + VDDA x I_VDDA and E_wake from the wake bench at the
    same corner (both pins; from L3)."""
    L = ["Current into both pins, the whole macro (bench stbypins: the settled state of each level "
         "from the standby DC solution, then a 20 ns unclocked transient from it, currents as the "
         "mean over its last 15 ns; CLK low, RST_N high, CS low, every other input low; held = "
         "selected with CS high, no access):", "",
         "| corner | state | VM (V) | VDD (nA) | VDDA (nA) | power (nW) | standby pays after |",
         "|---|---|---|---|---|---|---|"]
    for c in ("tt", "ff"):
        p = run.printed("stbypins", c)
        ew = run.printed("wake", c).get("wake_energy_pj")
        v = PIN_VOLTS[c]
        held = None
        if "i_vdd_held_na" in p and "i_vdda_held_na" in p:
            held = v * (p["i_vdd_held_na"] + p["i_vdda_held_na"]) * 1e-9
        for state in ("held", "l1", "l2", "l3"):
            label = state.upper() if state != "held" else "held"
            iv, ia = p.get(f"i_vdd_{state}_na"), p.get(f"i_vdda_{state}_na")
            if iv is None or ia is None:
                run.missing.append(f"stbypins.i_vdd_{state}_na or i_vdda_{state}_na at {c}")
                L.append(f"| {c} | {label} | | not in this run | | | |")
                continue
            power = v * (iv + ia) * 1e-9
            pays = ""
            if state != "held":
                if held is None or ew is None:
                    pays = "not in this run"
                elif held > power:
                    pays = f"{ew * 1e-12 / (held - power) * 1e6:.2f} us"
                else:
                    pays = "never (no saving)"
            vm = run.fig("stbypins", c, f"vm_{state}_v", "{:.3f}") if state != "held" else f"{v:.2f}"
            L.append(f"| {c} | {label} | {vm} | {iv:.1f} | "
                     f"{ia:.1f} | {power * 1e9:.1f} | {pays} |")
    L += ["", "The same by block (nA, VDD / VDDA):", "",
          "| corner | state | " + " | ".join(PIN_BLOCKS) + " |",
          "|---|---|" + "---|" * len(PIN_BLOCKS)]
    for c in ("tt", "ff"):
        p = run.printed("stbypins", c)
        for state in ("held", "l2", "l3"):
            cells = []
            for b in PIN_BLOCKS:
                iv, ia = p.get(f"i_vdd_{state}_{b}_na"), p.get(f"i_vdda_{state}_{b}_na")
                cells.append(f"{iv:.1f}" if iv is not None else "-")
                cells[-1] += f" / {ia:.1f}" if ia is not None else " / -"
            L.append(f"| {c} | {state.upper() if state != 'held' else 'held'} | " + " | ".join(cells) + " |")
    L += ["", "A block without a pin prints '-' (rowdec and the output latches are on VDD alone, "
          "hdrdrv on VDDA alone). Static gate inputs between 10% and 90% of their supply in any "
          f"of these states: {run.fig('stbypins', 'tt', 'floating_inputs', '{:.0f}')} at tt, "
          f"{run.fig('stbypins', 'ff', 'floating_inputs', '{:.0f}')} at ff (row "
          "standby_floating_inputs). The wake energy is from L3 (the most charge to restore), so "
          "the times for L1 and L2 are upper bounds.", ""]
    return L


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--run", required=True, help="which run made the figures (commit, date)")
    ap.add_argument("--spec", default="build/signoff/lirsam", type=Path)
    ap.add_argument("--column", default="build/signoff/column", type=Path)
    a = ap.parse_args(argv)
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        sys.exit("error: matplotlib is missing (make datasheet installs it into build/venv)")
    run = Run(a.spec, a.column)
    spec = limits()
    PLOTS.mkdir(parents=True, exist_ok=True)
    plots = [plot_access(run, plt), plot_wake(run, plt), plot_standby(run, plt)]

    L = ["# Lirsam: datasheet", "",
         f"<!-- generated by `python3 -m lirsam.datasheet` (lirsam/datasheet.py) from {a.run}; "
         "do not edit by hand -->", "",
         f"Every figure here comes from one run: **{a.run}** (`signoff run` of signoff/lirsam.toml "
         "and signoff/column.toml, its folders build/signoff/lirsam and build/signoff/column). "
         "Source: extracted = the 17 drawn and extracted columns (16 and the spare) with the periphery from its "
         "schematic; schematic = the cell or block alone; model = the real-number model.", "",
         STATIC, "## Rows at every corner",
         "Corners: tt 1.20 V 27 C; ss 1.08 V -20 C; ff 1.32 V 85 C; sf 1.08 V -20 C; fs 1.08 V 85 C "
         "(VDDA = VDD). Mismatch rows give the worst die and the range over the dies.", ""]
    L += rows_table(run, spec)
    L += ["", "### Access time at every corner (read bench, extracted)", "",
          "Read energy: from VDD and VDDA over one read cycle at 250 MHz, averaged over the 34 reads (each "
          "pattern written over its opposite, then every word read; word 0 of the opposite read after "
          "reset), Q loads included, with the cut-off column (the unused spare) as the chip has it in use: KILL "
          "static from power-up, so it is never precharged and its floated bitlines rest low. "
          "'Transistors' is the macro's transistor netlist, in which the sequencer is cosimulated as RTL "
          "and draws nothing; 'sequencer' is the sequencer's own energy from VDD a read cycle, its routed "
          "netlist (the flow's, with its extracted wire capacitance and the macro's loads on its outputs) "
          "simulated on the kit's transistors with the same clock and inputs beside the read decks "
          "(at tt, the row read_energy_in_use, only); 'in use' is their sum, the energy per read access.", "",
          "| corner | access (ns) | split at SAE (mV) | read energy, transistors (pJ) | sequencer (pJ) | "
          "read energy in use (pJ) |", "|---|---|---|---|---|---|"]
    for w in ["tt", "ss_temp_-20", "ss_temp_85", "ff", "sf", "fs"]:
        seq = "seq_energy_pj" in run.printed("read", w) or w in SEQ_CORNERS
        L.append(f"| {w.replace('_temp_', ' at ')} | {run.fig('read', w, 'access_ns', '{:.3f}')} | "
                 f"{run.fig('read', w, 'split_mv', '{:.0f}')} | {run.fig('read', w, 'energy_pj', '{:.2f}')} | "
                 + (f"{run.fig('read', w, 'seq_energy_pj', '{:.2f}')} | "
                    f"{run.fig('read', w, 'energy_in_use_pj', '{:.2f}')} |" if seq else "not simulated | - |"))
    L += ["", "### The model against the transistors (model bench)", "",
          "| corner | model access (ns) | transistors (ns) | error (%) |", "|---|---|---|---|"]
    for c in CORNERS:
        L.append(f"| {c} | {run.fig('model', c, 'model_access_ns', '{:.3f}')} | "
                 f"{run.fig('model', c, 'transistor_access_ns', '{:.3f}')} | "
                 f"{run.fig('model', c, 'error_pct', '{:.1f}')} |")
    p = run.printed("standby", "ff")
    L += ["", "## Standby", "",
          "Current into the VDDA pin (every block on VDDA: the columns' header slices and cells' wells, "
          "the precharge devices, the header drivers, the control block's replica and its precharge; "
          "the spare column cut off), ff, 1.32 V, 85 C, settled states (standby bench, extracted):", "",
          "| state | VM (V) | current (nA) | over held at VDD |", "|---|---|---|---|",
          f"| held at VDD (selected, no access, bitlines precharged) | {run.fig('standby', 'ff', 'vdd_v', '{:.2f}') if 'vdd_v' in p else '1.32'} | {run.fig('standby', 'ff', 'i_held_na', '{:.1f}')} | 1 |"]
    for k in (1, 2, 3):
        i = p.get(f"i_standby_l{k}_na")
        ratio = f"{i / p['i_held_na']:.3f}" if i is not None and "i_held_na" in p else "not in this run"
        L.append(f"| L{k} | {run.fig('standby', 'ff', f'vm_l{k}_v', '{:.3f}')} | "
                 f"{run.fig('standby', 'ff', f'i_standby_l{k}_na', '{:.1f}')} | {ratio} |")
    L += ["", f"The trim keeps L{int(p['kept_level']) if 'kept_level' in p else '?'} at ff "
          "(the production trim at 1.08 V, 85 C, on this die).", "",
          "The VDDA pin's current by block (nA):", "",
          "| state | columns | precharge (live) | precharge (cut-off column) | header drivers | control's replica |",
          "|---|---|---|---|---|---|"]
    for state, pre in (("held at VDD", "i_held"), ("standby at the kept level", "i_standby")):
        L.append(f"| {state} | " + " | ".join(run.fig("standby", "ff", f"{pre}_{b}_na", "{:.1f}")
                                               for b in ("col", "pch", "pch_cut", "hdrdrv", "ctrl")) + " |")
    L += [""] + pins_table(run)
    q = run.printed("repair_standby", "ff")
    L += ["## Repair", "",
          "A spare column (column 16) replaces one failed column by shift: the failed column's "
          "header slice is cut off VDDA by two 1.3/0.13 PMOS in series with its headers (their "
          "on-resistance at most a quarter of Q1's at ss, -20 C: row kill_ron_ratio of the column's "
          "configuration), and its precharge and write driver are turned off, so a defect in it "
          "draws nothing from VDDA while the macro is selected. The trim finds and repairs it "
          "(one repair; a die whose failures at level 0 span two columns is rejected).", "",
          "| figure | value | row |", "|---|---|---|",
          f"| bits wrong, die with column 5's VM shorted to VSS by 100 kohm, repaired (tt) | "
          f"{run.fig('repair_function', 'tt', 'errors', '{:.0f}')} | repair_function (0) |",
          f"| standby ratio at the VDDA pin of that die (ff) | {run.fig('repair_standby', 'ff', 'ratio', '{:.4f}')} "
          "| repair_standby_ratio (at most 0.5) |",
          f"| VDDA current that a 1 kohm BL-to-VSS short in the cut-off column adds, selected (ff, nA) | "
          f"{run.fig('repair_standby', 'ff', 'defect_extra_na', '{:.4f}')} | |",
          f"| the cut-off column's precharge supply current with that short (nA) | "
          f"{run.fig('repair_standby', 'ff', 'i_held_defect_pch_cut_na', '{:.2f}')} | |",
          f"| the first over the second | {run.fig('repair_standby', 'ff', 'defect_over_switch', '{:.4f}')} "
          "| repair_bl_short (at most 1) |", ""]
    ew = run.printed("wake", "ff").get("wake_energy_pj")
    vdda_ff = 1.32
    L += ["### Wake energy and when standby pays", ""]
    if ew is not None and "i_held_na" in p:
        L.append("Wake energy: the energy drawn from VDD and VDDA over the wake cycle less that of a "
                 "clocked standby cycle (wake bench, from the settled L3, the deepest level). Standby "
                 "pays once the current it saves has saved the wake's energy: t = E_wake / (VDDA x "
                 "(I_held - I_standby)), here at the VDDA pin alone (both pins: the table under "
                 "Standby).")
        L += ["", "| corner | wake energy (pJ) |", "|---|---|"]
        for c in CORNERS:
            L.append(f"| {c} | {run.fig('wake', c, 'wake_energy_pj', '{:.2f}')} |")
        L += ["", "| level (ff, 1.32 V, 85 C) | saved current (nA) | standby pays after |", "|---|---|---|"]
        for k in (1, 2, 3):
            i = p.get(f"i_standby_l{k}_na")
            if i is None:
                continue
            saved = (p["i_held_na"] - i) * 1e-9
            t = ew * 1e-12 / (vdda_ff * saved) if saved > 0 else float("inf")
            L.append(f"| L{k} | {saved * 1e9:.0f} | {t * 1e6:.2f} us |")
        L.append("")
        L.append("The wake energy is from L3 (the most charge to restore), so these times are "
                 "upper bounds for L1 and L2. At the cooler corners the saved current is smaller "
                 "and the time longer; the standby currents are measured at ff alone.")
    else:
        run.missing.append("wake energy at ff or the standby currents")
        L.append("Not in this run.")
    # area
    L += ["", "## Area", ""]
    rep = a.column / "report.json"
    try:
        col_um2 = float(json.loads(rep.read_text())["figures"]["col.area_um2"])
    except (OSError, KeyError, ValueError):
        col_um2 = None
        run.missing.append("the column's area")
    if col_um2 is not None:
        seq = None
        flowlog = run.dir / "spec" / "seqflow" / "tt" / "command.log"
        m = re.search(r"^# cells: (\d+), die ([\d.]+) x\s*([\d.]+) um", flowlog.read_text(), re.M) \
            if flowlog.is_file() else None
        if m:
            seq = float(m.group(2)) * float(m.group(3))
        else:
            run.missing.append("the routed sequencer's die size (seqflow)")
        e = area.estimate(col_um2, seq)
        L += [f"- Drawn column (16 cells, header slice with its cut-off switch, the column's own VM), as signoff measures it: **{col_um2:.1f} um2** "
              f"(5.72 um pitch).",
              f"- Array, 17 drawn columns (16 and the spare) abutted at the pitch ({e['col_height_um']:.2f} um high): {e['array_um2']:.0f} um2; "
              f"the spare column costs one pitch of it, {e['array_um2'] / 17:.0f} um2.",
              f"- Periphery (sense amplifiers, write drivers, precharge, clamps, output latches, row "
              f"decoder, control, header drivers): **{e['periphery_um2']:.0f} um2, an ESTIMATE** "
              "(lirsam.area: device footprints at the drawn column's density; ctrl's standard cells "
              "at their LEF size over a 0.7 row utilisation). Not drawn.",
              f"- Sequencer: {f'{seq:.0f} um2, the routed block standing alone (its die from the flow, at 30% utilisation)' if seq is not None else 'not in this run'}.",
              f"- Macro: **about {e['total_um2']:.0f} um2, an ESTIMATE** (no floorplan drawn)."]
    L += ["", "## Plots", ""]
    for pth, cap in zip(plots, ["Read access over corners and temperature",
                                "VM at wake", "Standby current by level"]):
        if pth:
            L.append(f"![{cap}](plots/{Path(pth).name})")
            L.append("")
    L += ["![The drawn column](col_layout.png)", ""]
    L += ["## Not in this run", ""]
    L += [f"- {m}" for m in sorted(set(run.missing))] or ["- nothing: every figure above is from the run named."]
    (DOC / "datasheet.md").write_text("\n".join(L) + "\n")
    print(f"wrote {DOC / 'datasheet.md'} and {len([p for p in plots if p])} plots; "
          f"{len(set(run.missing))} figures not in this run")


if __name__ == "__main__":
    sys.exit(main())
