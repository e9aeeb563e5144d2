"""Bench standby (rows standby_ratio, standby_ratio_30: ff, 1.32 V, 85 C, nominal).

The ratio of the current into the macro's VDDA pin in standby, at the level the trim keeps, to the
same pin's current held at VDD (selected: Q1 on, bitlines precharged, no access), both settled and
both at the corner's supply (design review R20: every block on VDDA is in the deck). Two ngspice
runs of the die (lirsam.die with Die.periphery: 17 columns with their precharge cells and clamps,
the spare or the replaced column cut off; hdrdrv on the header gates; ctrl with its replica and
the replica's precharge; the sequencer's outputs and PCH_N from bench sources, word lines low):

1. the trim at the production condition (1.08 V, 85 C, the corner's process): the kept level;
2. at the corner's supply: the trim again (its kept level is printed too), the held state (data
   written by the bench clamps, which open in the transient's first 0.1 ns; current averaged over
   6-10 ns of a transient from the DC point), and the standby currents of every level from the
   level tests' standby transients (DC point, then averaged over 6-10 ns, before the wake).
The standby current is split by path: the columns' VDDA pins (header slices and cell wells: the
"headers + array" path) and the precharge cells' VDDA pins (their off current into the floated
bitlines), each with its own 0 V sense source, for the held state too. Checkerboard data.

Prints: ratio (at the production trim's kept level), ratio_corner_trim (at the level the trim
keeps at the corner's own supply), kept_level, kept_level_corner, vm_kept_v, i_held_na,
i_standby_na, the current of each state by block (i_held_* and i_standby_*: col, pch, pch_cut,
hdrdrv, ctrl), and vm_lN_v, i_standby_lN_na for N = 3, 2, 1. A defective or repaired die
(--repair K, --defect KIND:COL:OHMS, --switched: the project's repair rows) prints the same; with
--switched, also i_held_defect_na and defect_extra_na (the held current with the last defect in,
and what it adds). A rejected die (at either trim) prints its reason and
ratio = 1000 (or ratio_corner_trim = 1000): an explicit failing figure. Exits non-zero if a
simulation fails.
Run: signoff sim signoff/lirsam.toml standby --corner ff
"""
from __future__ import annotations

import dataclasses
import sys

from . import die, spice, trim

REJECTED_RATIO = 1000.0
THELD = 10e-9        # held transient; current averaged over its last 40%


def held_step(vs: float, name: str = "held", defects_on: bool = False) -> die.Step:
    gates = die.active_gates(vs)
    return die.Step(name, 0, gates, gates, THELD, THELD, defects_on)


def main() -> int:
    setup = spice.Setup.from_signoff()
    vs = setup.vdda
    d, switched = die.parse_options(sys.argv[1:], "standby")
    d = dataclasses.replace(d, periphery=True)
    lines = []
    extra = [held_step(vs)] + ([held_step(vs, "held_defect", True)] if switched else [])
    try:
        # the production trim decides the kept level only, from the cells' data: hdrdrv's
        # outputs are the bench sources' levels (VDDA or VSS), so that run leaves the periphery out
        prod = die.run_levels(setup.at_temp(spice.PRODUCTION_TEMP), spice.PRODUCTION_VDD,
                              name="standby_production", die=dataclasses.replace(d, periphery=False))
        at_corner = die.run_levels(setup, vs, extra=extra, name="standby_corner", die=d)
    except spice.SimulationError as err:
        print(f"standby: {err}", file=sys.stderr)
        return 1
    print(f"standby: die: repair {'unused' if d.rep is None else f'column {d.rep}'}, cut-off column "
          f"{d.cut()}, defects {list(d.defects) or 'none'}; every block on VDDA in the deck")
    prod_trim = trim.trim(prod.test_level)
    corner_trim = trim.trim(at_corner.test_level)
    print(f"standby: production trim ({spice.PRODUCTION_VDD:g} V, {spice.PRODUCTION_TEMP:g} C): "
          f"{prod_trim.describe()}")
    print(f"standby: trim at {setup.corner} ({vs:g} V, {setup.temp:g} C): "
          f"{corner_trim.describe()}")

    held = at_corner.steps["held"]
    if held.errors or held.lost:
        print(f"standby: {max(held.errors, held.lost)} cells lost their data in the held state",
              file=sys.stderr)
        return 1
    nano = 1e9

    def by_block(prefix: str, step: die.StepResult) -> list[str]:
        """The VDDA pin's current by block: columns (header slices, cells' wells), the live
        columns' precharge, the cut column's precharge, hdrdrv, ctrl (replica and its precharge)."""
        return [spice.figure(f"{prefix}_col_na", step.i_col * nano),
                spice.figure(f"{prefix}_pch_na", step.i_pch * nano),
                spice.figure(f"{prefix}_pch_cut_na", step.i_pchk * nano),
                spice.figure(f"{prefix}_hdrdrv_na", step.i_hd * nano),
                spice.figure(f"{prefix}_ctrl_na", step.i_ctl * nano)]

    lines += [spice.figure("i_held_na", held.i_vdda * nano)] + by_block("i_held", held)
    if switched:
        hd = at_corner.steps["held_defect"]
        # design review R26: the cut-off column's defect, macro selected: what it adds at the pin
        lines += [spice.figure("i_held_defect_na", hd.i_vdda * nano),
                  spice.figure("defect_extra_na", (hd.i_vdda - held.i_vdda) * nano),
                  spice.figure("i_held_defect_pch_cut_na", hd.i_pchk * nano),
                  # what the defect adds at the pin over what the cut column's precharge supply
                  # (its cut-off switch, with the defect's full VDDA across it) lets through
                  spice.figure("defect_over_switch", (hd.i_vdda - held.i_vdda) / hd.i_pchk
                               if hd.i_pchk > 0 else float("inf"), "{:.4f}")]
    for level in die.LEVELS:
        step = at_corner.steps[f"l{level}p0"]
        lines += [spice.figure(f"vm_l{level}_v", at_corner.levels[level].vm_dc, "{:.4f}"),
                  spice.figure(f"i_standby_l{level}_na", step.i_vdda * nano)]

    def ratio(result: trim.TrimResult) -> float:
        if not result.accepted:
            return REJECTED_RATIO
        return at_corner.steps[f"l{result.kept}p0"].i_vdda / held.i_vdda

    lines.append(spice.figure("ratio", ratio(prod_trim), "{:.4f}"))
    lines.append(spice.figure("ratio_corner_trim", ratio(corner_trim), "{:.4f}"))
    if corner_trim.accepted:
        lines.append(spice.figure("kept_level_corner", corner_trim.kept, "{:d}"))
    if prod_trim.accepted:
        kept = at_corner.steps[f"l{prod_trim.kept}p0"]
        lines += [spice.figure("kept_level", prod_trim.kept, "{:d}"),
                  spice.figure("vm_kept_v", at_corner.levels[prod_trim.kept].vm_dc, "{:.4f}"),
                  spice.figure("i_standby_na", kept.i_vdda * nano)] + by_block("i_standby", kept)
    print("\n".join(lines))
    print(spice.cpu_figure())
    return 0


if __name__ == "__main__":
    sys.exit(main())
