# Standby ratio 0.3 (stretch row standby_ratio_30), attempt 3: the header bank and the kept level

Row and figure before: attempt 1 (0.4347 on the schematic column, commit eb0d9df; 0.4356 in CI,
extracted). Attempts 1 and 2 cut the precharge path and the cell's driver; what is left is VM.

## Why VM moves the ratio so little
Per cell at ff, 1.32 V, 85 C, bitlines tied and floated, fed their share of the off precharge
(hand run, one cell; held 2.477 nA with the 0.50 driver, 2.074 with the 0.30 one):

| VM (V) | 0.3 | 0.4 | 0.5 | 0.6 | 0.7 | 0.8 | 0.944 | 1.1 |
|---|---|---|---|---|---|---|---|---|
| driver 0.50: nA a cell | 0.625 | 0.691 | 0.756 | 0.821 | 0.889 | 0.962 | 1.089 | 1.290 |
| over held | 0.25 | 0.28 | 0.31 | 0.33 | 0.36 | 0.39 | 0.44 | 0.52 |
| driver 0.30: nA a cell | 0.505 | 0.548 | 0.590 | 0.633 | 0.678 | 0.728 | 0.820 | 0.977 |
| over held | 0.24 | 0.26 | 0.28 | 0.31 | 0.33 | 0.35 | 0.40 | 0.47 |

0.3 needs the kept level at about 0.47 V (today's cell) or 0.57 V (0.30 driver) at 1.32 V by this
table (the bench, with the header and the precharge, puts the second at 0.62 V: last rows below).
The trim keeps one level above the lowest that passes at 1.08 V, and the levels move about one for
one with VDD, so the kept level would sit near 0.3 V at 1.08 V and the level below it, a full step
of guard lower, would have to retain at about 0.1 V at 1.08 V, 85 C; at fs the settled L3 already
loses every cell at 0.24 V, and L2 must retain on every die at every corner (specification, "Bench
conditions").

## Tried (cell hdr, a device of the drawn column: schematic only)
1. All six diodes at L 0.3 (were 0.15/0.13): each diode drops more for the same current. Commit
   fd8c369 (diode change alone; the change itself is commit e54f436, whose tree still held attempt
   2's driver).
2. All six diodes at L 1.0. Commit 2aaea3e.
3. Attempts 1, 2 and 3 (L 1.0) together, commit 0936851; then with path 2's two diodes alone at
   L 10, which puts L2 just above L3 ("a level between L2 and L3"), commit bec23a2.

## Figures
Every run `signoff sim signoff/lirsam.toml standby --corner C --schematic` on the commit named,
started 2026-12-25 between 16:58 and 17:08 UTC. Kept level by the production trim (1.08 V, 85 C).

| run | commit | ff ratio | kept | VM L1/L2/L3 at ff (V) | standby at L2 (col + precharge) nA | held nA | L3 over held |
|---|---|---|---|---|---|---|---|
| before | eb0d9df | 0.4347 | L2 | 1.136 / 0.944 / 0.742 | 281.4 (259.9 + 21.56) | 647.4 | 0.367 |
| diodes L 0.3 | fd8c369 | 0.4194 | L2 | 1.117 / 0.904 / 0.680 | 271.5 (249.9 + 21.56) | 647.4 | 0.350 |
| diodes L 0.3, driver 0.30 | e54f436 | 0.3881 | L2 | 1.131 / 0.936 / 0.731 | 211.2 (189.7 + 21.56) | 544.2 | 0.331 |
| diodes L 1.0 | 2aaea3e | 0.3957 | L2 | 1.081 / 0.836 / 0.581 | 256.2 (234.6 + 21.56) | 647.4 | 0.323 |
| 1 + 2 + diodes L 1.0 | 0936851 | **0.3583** | L2 | 1.095 / 0.865 / 0.625 | 196.8 (181.0 + 15.79) | 549.1 | 0.3005 |
| the same, path 2 at L 10 | bec23a2 | 0.3072 | L2 | 1.094 / 0.656 / 0.624 | 168.7 (152.9 + 15.79) | 549.1 | 0.3003 |

At fs (1.08 V, 85 C; the ratio rows are judged at ff only, this checks that L2 still retains, the
trim keeping L1 there): 0936851 L1/L2/L3 0.792 / 0.475 / 0.234 V, kept L1 (L2 passes, L3 fails);
2aaea3e 0.776 / 0.447 / 0.230 V, kept L1; bec23a2 0.792 / 0.301 / 0.234 V, kept L1 (L2 passes on
the nominal die).

## What it shows
- Longer diodes lower every level, but the array's leakage falls so slowly with VM that the step
  buys little: L 1.0 moves L2 by 0.11 V at ff and the ratio by 0.04.
- With every change of the three attempts, L3 itself gives 0.3005: a kept level above L3 can't
  go below 0.3. The last row comes within 0.007 of the bar only by placing L2 32 mV above L3 at ff
  (a step of 0.25 V at ff is the plan's, architecture "Blocks"), so the trim's step of guard is
  gone in all but name: the die is kept practically at the lowest level that passed at 1.08 V,
  85 C. At fs the same L2 sits at 0.301 V against an L3 that loses its cells at 0.234 V.
- The combination is a schematic figure: the driver and the diodes are devices of the drawn
  column (a redraw), and the precharge stack more than doubles the release overshoot (attempt 1).

The hold row on the last row's design, `signoff sim signoff/lirsam.toml hold --corner fs --schematic
-j 2`, commit bec23a2, started 2026-12-25 17:10 UTC, stopped by hand once two dies had ended: die 1
rejected (L2 at 0.295 V loses 240 cells, L3 506, only L1 passes: snm_mv -1000), die 2 stopped on a
failed operating point (gmin and source stepping failed, "Transient op started"). So L2 placed near
L3 does not retain on every die at fs: the row hold_margin fails, and the 0.3072 design is out.

Not run: hold margin of 0936851's kept level (its fs L2, 0.475 V, is where today's is: 0.468 V in
CI), vm_restore from the deeper L3 (0.58-0.62 V at ff instead of 0.74), vm_startup into the
lower, weaker L2, read access at ss, -20 C with the 0.30 driver.

Verdict: unmet. Best figure that keeps the plan's level steps: 0.3583 (schematic, commit 0936851);
with the guard step collapsed: 0.3072 (schematic, commit bec23a2), still over 0.3, and it loses
cells at L2 at fs (hold row fails). The cells are back to commit eb0d9df's in commit 74349fc.
