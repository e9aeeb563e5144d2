"""Bench `wake`: VM restore after a one-cycle select from the deepest standby level (three diodes),
at the bench's corner: standby from its settled state (an unclamped DC solution of the whole macro
in standby, design review R13: lirsam.macro.standby_dc), drift checked unclocked, then the clock; a
write request in the wake cycle (must be refused) and reads of words 0, 5, 10 and 15 (word 0 at the
first allowed edge).

Prints: vm_gap_mv (|VDD - VM| when the first word line crosses VDD/2 after the wake edge; VM itself
as vm_at_wl_v), drift_mv (VM's
drift over the unclocked check; design review R4), vm_standby_v (VM at the wake edge), wake_wl_max_v
(highest word line during the wake cycle, R1), lost_cells (cells lost in the settled standby),
errors (bits wrong in the reads and the checks), wake_energy_pj (the energy that waking costs: drawn
from VDD and VDDA over the wake cycle, edge to edge, less the same over the clocked standby cycle
before it; it recharges VM from L3 and the floated bitlines, the deepest level's worst case),
cpu_s.
"""
import sys

import numpy as np

from lirsam import macro, spice
from lirsam.function import check_wake
from lirsam.read import crossing


def cycle_energy(w, edges, k, env):
    """Energy drawn from VDD and VDDA between edges k and k+1 (the sources' currents flow into
    their + node, so the supplied power is -V * I)."""
    t = w["time"]
    m = (t >= edges[k]) & (t <= edges[k + 1])
    p = -(env["vdd"] * w["i(vvdd)"][m] + env["vdda"] * w["i(vvdda)"][m])
    return float(np.trapezoid(p, t[m]))


def main():
    env = macro.env_corner()
    standby = macro.standby_dc(env, 3, macro.checkerboard(True), "standby_l3")
    errors, drift, wlmax, log, w, edges = check_wake(env, 0.5e-9, "wake", words=[0, 5, 10, 15], keep=True,
                                                     standby=standby, method="gear")
    vdd = env["vdd"]
    t = w["time"]
    first = None
    for i in range(16):
        tc = crossing(t, w[f"v(xtop.wl{i})"], vdd / 2, edges[macro.B_WAKE], t[-1])
        if tc is not None and (first is None or tc < first):
            first = tc
    if first is None:
        sys.exit("error: no word line rose after the wake edge")
    # worst over every live column (design review R25): the lowest VM at the first word line
    vm_at, col_at = macro.vm_lowest(w, env, first)
    # "within 30 mV of VDD" is a distance: VM can sit a little above VDD here (the header gate's
    # falling edge couples into VM), so the figure is |VDD - VM| and VM itself is printed beside it
    gap = abs(vdd - vm_at) * 1e3
    e_wake = cycle_energy(w, edges, macro.B_WAKE, env) - cycle_energy(w, edges, macro.B_HOLD, env)
    for line in log:
        print("#", line)
    print(f"# first word line at VDD/2 {(first - edges[macro.B_WAKE + 1]) * 1e9:.3f} ns after the first allowed edge")
    print(f"# lowest VM at the first word line in column {col_at} (of the 16 live columns)")
    print(f"vm_standby_v = {macro.vm_lowest(w, env, edges[macro.B_WAKE])[0]:.4f}")
    print(f"drift_mv = {drift:.3f}")
    print(f"wake_wl_max_v = {wlmax:.4f}")
    print(f"lost_cells = {standby.lost}")
    print(f"errors = {errors}")
    print(f"vm_at_wl_v = {vm_at:.4f}")
    print(f"vm_gap_mv = {gap:.3f}")
    print(f"wake_energy_pj = {e_wake * 1e12:.3f}")
    print(spice.cpu_figure())


if __name__ == "__main__":
    sys.exit(main())
