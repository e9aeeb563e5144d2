# Standby ratio 0.3 (stretch row standby_ratio_30), attempt 2: the cell's driver

Row and figure before: attempt 1 (0.4347 on the schematic column, commit eb0d9df; 0.4356 in CI,
extracted). The driver's off current is 64% of the standby current at L2 (attempt 1).

## Tried
The cell's driver NMOS 0.30/0.13 instead of 0.50/0.13 (cell bitcell_half; a device of the drawn
column, so on the schematic only). A narrower sg13_lv NMOS leaks less down to W 0.2, below which
the narrow-width effect turns it round (W 0.15 leaks more than 0.2), and longer L leaks more
(design notes, "sg13_lv NMOS leak more at longer L"), so width is the one lever. Off current
at ff, 85 C, VDS 0.944 V (hand run): W 0.15 0.448 nA, 0.2 0.355, 0.3 0.431, 0.36 0.502, 0.5
0.691, 1.0 1.486. Commit 1a43c9a, reverted in fd8c369.

## Figure
`signoff sim signoff/lirsam.toml standby --corner ff --schematic`, commit 1a43c9a, started
2026-12-25 16:55 UTC: **ratio 0.4019** (kept L2, VM 0.973 V): standby 218.7 nA (col 197.1,
precharge 21.56), held 544.2 nA (col 313.3, precharge 230.9); L3 187.6 nA (VM 0.789 V, 0.345),
L1 271.5 nA.

The standby current falls 22%, but the held current falls too (16%: the driver leaks in both
states), and VM rises 29 mV at L2 (less array leakage through the same diodes), so the ratio moves
from 0.435 to 0.402 only. A 0.2 driver (least leakage) would give about 0.38 (hand run of one
cell at VM 0.944 V: 0.737 against 1.942 nA) with a drive/access ratio of 1.3.

## Cost
- Read margin: `signoff sim signoff/lirsam.toml rnm --corner fs --schematic --samples 0`
  (commit 1a43c9a): nominal 169.8 mV at fs, 1.08 V, 85 C (203 before; the plan aims at 200);
  with the row's 10 dies (`signoff sim signoff/lirsam.toml rnm --corner fs --schematic`, commit
  1a43c9a): lowest 114.1 mV (159.3 in CI before), against the 100 mV bar: met, with 14 mV left.
- Read current: the driver is in series with the access device in a read, so the bitline split is
  slower; not simulated (whole-macro read bench at ss, -20 C not run: the attempt misses the row).
- Write: not weakened (the 0-node rises further against a weaker driver); not simulated.
- Area: 0.2 um less driver width a half-cell; the drawn column would need redrawing.

Verdict: not adopted alone (0.40); its saving is kept in the combined run of attempt 3.
