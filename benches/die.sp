* Lirsam die under test: the 16 x 16 core and its spare without the read and write periphery: 17
* columns (cells/col.sp: cells, header slice with its cut-off, the column's own VM), their 17
* precharge cells (cells/prech.sp) and their 17 standby bitline clamps (cells/blclamp.sp: BL tied
* to BLB while bs_n is high, as in the array); the cut-off column (the spare, or the column the
* repair replaces) has KILL high. For the standby rows the deck also holds hdrdrv, and ctrl runs
* beside it in a deck of its own (benches/die_ctrl.sp): every other block on VDDA (lirsam.die,
* Die.periphery).
* The header gates and PCH_N come from bench sources (what hdrdrv and ctrl would drive); every word
* line is held low (no access). Used by lirsam/die.py for the trim's level test (hold, standby and
* the planted-die tests) and for the standby bench's currents; it fills the @...@ fields.
*
* The states are steps of the .control block, set by alter on bench sources only: the deck is
* never re-read, so every step sees the same mismatch draws. A step has two analyses.
*
* 1. The settled standby, by one DC sweep of x from 4 to 16, each point starting from the one
*    before. Bench clamps (the tester's write, not part of the macro) tie every cell node that
*    holds a 0 to VSS, and every node that holds a 1 to VM, each with 10^-x S. At x = 4 they hold
*    the data in place, so the operating point of the standby state (gates at the level, bitlines
*    floated, each pair tied together) has one solution: VM at its level, the bitlines at their
*    floated level. Over the sweep the clamps open; at x = 16 (1e-16 S, 0.1 fA at 1 V) they are
*    gone, and the last point is the settled standby of the written data: a cell that can't
*    hold them at this VM has lost them there. VM falls only by leakage (25 us at tt, up to 1 ms
*    cold), so the standby is never simulated through. Where a cell loses its data on the way,
*    its branch of the solution may end and ngspice start that point from scratch: the cells
*    then come out scrambled, which still shows as lost data, but a failing level's count of
*    lost cells and its VM mean little.
*    A plain operating point can't be trusted here: with .nodeset it fell back to gmin stepping
*    and lost the pattern, or converged on metastable cells (cold, 16 columns); the floated
*    bitlines, defined by leakage only, start far from their solution; and the array has a
*    second, collapsed solution (cold: the cells' 1-nodes near 0, the bitlines low, VM lower).
* 2. The wake, by a transient from the clamped standby state (the sweep's first point, which for
*    cells that hold their data is their settled state), the clamps let go over its first 0.1 ns.
*    VM's drift is watched until tw; then the gates switch (standby to wake) and the cells are
*    read at the end.
@INCLUDES@

* vs: the array supply VDDA
.param vs=@VS@
* DC sweep: up to 1000 iterations a point before ngspice restarts it from scratch (a restart lands on
* the collapsed solution: lirsam.die, run_levels)
.options itl2=1000

* VDDA feeds the columns (header slices, cell wells) and the precharge cells through separate
* 0 V sense sources, so that the standby bench splits the current by path.
Vdda vdda 0 {vs}
Vcol vdda vdda_col 0
Vpch vdda vdda_pch 0
Vpchk vdda vdda_pchk 0
Vwl wl 0 0

* x: the clamps' exponent (swept; 4 outside the sweep); xr: their release in the transient
Vx x 0 DC 4
Vxr xr 0 DC 0 PWL(0 0 @TREL@ 1)
* gates: one level before tw, another after it (0.1 ns edges); the DC value is the first
@GATES@

@ARRAY@

* data: cell (row r, column c) holds ((r + c) mod 2) xor pat on its node Q (BL side), pat 0 for
* the checkerboard, 1 for its inverse. Clamps BZA/BOA write the checkerboard (0-node to VSS,
* 1-node to VM), BZB/BOB its inverse; pa and pb (0 or 12) add to x, to leave one set open.
Vpa pa 0 DC 0
Vpb pb 0 DC 12
@CLAMPS@

.save i(vdda) i(vcol) i(vpch) i(vpchk)
@SAVES@

* Sparse, not KLU. With the extracted column KLU finds the matrix singular at a header node (xh_b2,
* between two off diode-connected devices) in the first Newton step of some operating points. Mostly
* ngspice then solves the point by gmin stepping, which the runner accepts (lirsam.spice), and the
* figures equal Sparse's (hold at ff and ss, 10 dies each); but in CI (2026-12-25 17:58 UTC) one die
* at tt needed source stepping after gmin stepping failed, and the run stopped there. Sparse never
* met the singular matrix in 50 dies (CI rerun of 14:48 UTC): 16% more CPU, kept for its certainty.
.options interp
.control
set wr_singlescale
set wr_vecnames
@STEPS@
quit 0
.endc
.end
