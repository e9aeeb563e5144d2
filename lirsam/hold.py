"""Bench hold (row hold_margin): the trim on this die, then the hold margin at the kept level.

One signoff sample is one die. Two ngspice runs at the corner's supply and temperature:

1. the die's level tests (lirsam.die: 17 columns, each with its own VM, and their precharge
   cells, the spare cut off; one run, all levels on the same mismatch draws), then the trim
   (lirsam.trim) on them: search from L3 up, keep one step above the lowest pass, confirm the kept
   level;
2. the hold static noise margin (lirsam.snm) of 256 cell draws of the same die's models and seed:
   512 `bitcell_half` open loop, word line at 0, bitline at the highest floated bitline of the
   kept level's DC point, VM at the kept level's DC VM of the lowest of the 16 live columns (the
   lower of the two patterns), VDDA (the load's well) at the corner's supply. The locked row asks
   for each cell at its own column's VM: every cell is judged here at the lowest live column's VM,
   never above its own, and a cell's hold margin grows with VM, so the figure is never easier
   than the row's (one sweep instead of sixteen). These are fresh instances: their draws are not those of
   the array in run 1, which the level test reads whole instead.

A rejected die prints its reason and snm_mv = -1000: an explicit failing figure, never a silent
skip, since the row asks every die for its margin at the level the trim keeps.

Prints: snm_mv (weakest of 256), snm_median_mv, kept_level, vm_kept_v, bl_float_v, rejected,
the simulated level tests (vm_lN_v, lN_pass, lN_lost: cells that lost their data in the settled
standby, lN_errors: cells read wrong after the wake, both patterns, lN_drift_mv: VM's drift in
the standby transient, for N = 3, 2, 1), trim_tests (level tests the trim asked for), drift_mv
(largest drift of the passing levels; a failing level's clamped DC point is not its settled state),
vm_repeat_diff_uv (the first step's settled VM, repeated at the end of run 1). Exits non-zero if
a simulation fails.
Run: signoff sim signoff/lirsam.toml hold --corner fs --samples 10
"""
from __future__ import annotations

import sys

from . import die, snm, spice, trim

REJECTED_SNM_MV = -1000.0


def report_levels(run: die.DieRun, prefix: str = "") -> list[str]:
    lines = []
    for level, res in sorted(run.levels.items(), reverse=True):
        lines.append(spice.figure(f"{prefix}vm_l{level}_v", res.vm_dc, "{:.4f}"))
        lines.append(spice.figure(f"{prefix}l{level}_pass", int(res.passed), "{:d}"))
        lines.append(spice.figure(f"{prefix}l{level}_lost", res.lost, "{:d}"))
        lines.append(spice.figure(f"{prefix}l{level}_errors", res.errors, "{:d}"))
        lines.append(spice.figure(f"{prefix}l{level}_drift_mv", res.drift * 1e3, "{:.3f}"))
    lines.append(spice.figure(f"{prefix}drift_mv", run.max_drift * 1e3, "{:.3f}"))
    lines.append(spice.figure(f"{prefix}vm_repeat_diff_uv",
                              abs(run.repeat_vm - run.first_vm) * 1e6, "{:.2f}"))
    return lines


def main() -> int:
    setup = spice.Setup.from_signoff()
    vs = setup.vdda
    try:
        run = die.run_levels(setup, vs, name="hold_levels", lazy_l1=True)
        result = trim.trim(run.test_level)
        lines = report_levels(run)
        lines.append(spice.figure("trim_tests", len(result.log), "{:d}"))
        lines.append(spice.figure("rejected", int(not result.accepted), "{:d}"))
        print(f"hold: trim at {setup.corner}, {vs:g} V: {result.describe()}")
        if not result.accepted:
            lines.append(spice.figure("snm_mv", REJECTED_SNM_MV, "{:.1f}"))
            print("\n".join(lines))
            print(spice.cpu_figure())
            return 0
        kept = run.levels[result.kept]
        cells = snm.run(setup, vdda=vs, vm=kept.vm_dc, wl=0.0, bl=kept.bl_max, name="hold_snm",
                        step=min(0.005, kept.vm_dc / 200))
    except spice.SimulationError as err:
        print(f"hold: {err}", file=sys.stderr)
        return 1
    lines += [spice.figure("kept_level", result.kept, "{:d}"),
              spice.figure("vm_kept_v", kept.vm_dc, "{:.4f}"),
              spice.figure("bl_float_v", kept.bl_max, "{:.4f}"),
              spice.figure("snm_mv", cells.weakest * 1e3, "{:.2f}"),
              spice.figure("snm_median_mv", cells.median * 1e3, "{:.2f}")]
    print("\n".join(lines))
    print(spice.cpu_figure())
    return 0


if __name__ == "__main__":
    sys.exit(main())
