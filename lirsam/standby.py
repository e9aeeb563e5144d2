"""Bench standby (rows standby_ratio, standby_ratio_30: ff, 1.32 V, 85 C, nominal).

The ratio of the array's VDDA current in standby, at the level the trim keeps, to the same array's
VDDA current held at VDD (selected: Q1 on, bitlines precharged, no access), both settled and both
at the corner's supply. Two ngspice runs of the die (lirsam.die: 16 columns and their precharge
cells, header gates and PCH_N from bench sources, word lines low):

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
i_standby_na, i_held_col_na, i_held_pch_na, i_standby_col_na, i_standby_pch_na, and vm_lN_v,
i_standby_lN_na for N = 3, 2, 1. A rejected die (at either trim) prints its reason and
ratio = 1000 (or ratio_corner_trim = 1000): an explicit failing figure. Exits non-zero if a
simulation fails.
Run: signoff sim signoff/lirsam.toml standby --corner ff
"""
from __future__ import annotations

import sys

from . import die, spice, trim

REJECTED_RATIO = 1000.0
THELD = 10e-9        # held transient; current averaged over its last 40%


def held_step(vs: float) -> die.Step:
    gates = die.active_gates(vs)
    return die.Step("held", 0, gates, gates, THELD, THELD)


def main() -> int:
    setup = spice.Setup.from_signoff()
    vs = setup.vdda
    lines = []
    try:
        prod = die.run_levels(setup.at_temp(spice.PRODUCTION_TEMP), spice.PRODUCTION_VDD,
                              name="standby_production")
        at_corner = die.run_levels(setup, vs, extra=[held_step(vs)], name="standby_corner")
    except spice.SimulationError as err:
        print(f"standby: {err}", file=sys.stderr)
        return 1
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
    lines += [spice.figure("i_held_na", held.i_vdda * nano),
              spice.figure("i_held_col_na", held.i_col * nano),
              spice.figure("i_held_pch_na", held.i_pch * nano)]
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
                  spice.figure("i_standby_na", kept.i_vdda * nano),
                  spice.figure("i_standby_col_na", kept.i_col * nano),
                  spice.figure("i_standby_pch_na", kept.i_pch * nano)]
    print("\n".join(lines))
    print(spice.cpu_figure())
    return 0


if __name__ == "__main__":
    sys.exit(main())
