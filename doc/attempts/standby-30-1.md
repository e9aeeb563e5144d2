# Standby ratio 0.3 (stretch row standby_ratio_30), attempt 1: the precharge path

Row: standby current at the kept level at most 30% of the array held at VDD (ff, 1.32 V, 85 C).
Before: 0.4356 in CI (commit 21673a1, extracted column; 280.9 nA against 644.9 nA, precharge path
21.6 nA). On the schematic column, commit eb0d9df: 0.4347 (281.4 nA against 647.4 nA; col 259.9,
precharge 21.56 nA).
Run: `signoff sim signoff/lirsam.toml standby --corner ff --schematic`, working tree of
2026-12-25 16:49 UTC (clean, commit eb0d9df).

## Where the 281 nA go at L2 (hand run, not a sign-off figure)
One cell at ff, 1.32 V, 85 C, VM 0.944 V, bitlines at their floated 0.042 V (the die bench's L2
sweep), plain ngspice on the kit's corner library: 1.084 nA a cell, 256 cells 277 nA:
- the off driver of the 1-node, 0.691 nA (64%: 177 nA over the array);
- the 1-node's access device into the floated bitline, 0.216 nA (55 nA); the bitline passes it,
  with the precharge's off current, into the 0-nodes' access devices;
- the off load of the 0-node, 0.089 nA (23 nA; its reverse body bias cuts it 7x from the held
  state);
- the off precharge devices, 21.6 nA over the die (the bench's precharge path), the off headers
  (Q1, switches) a few nA, which only feed VM.
Held at VDD the same cell draws 2.477 nA: driver 0.863, load 0.621, access from the precharged
bitline 0.859. The driver is the part that the lowered VM hardly touches: sg13_lv NMOS at ff, 85 C
show little DIBL (0.5/0.13 off: 0.863 nA at VDS 1.32 V, 0.691 at 0.944 V, 0.469 at 0.5 V; the plan
assumed 1.8x at L2).

## Tried
The precharge devices (cell prech, not part of the drawn column, so on the extracted column): each
bitline's 0.4/0.2 PMOS replaced by a stack of two 0.8/0.2 PMOS, both on PCH_N (the same
on-resistance), the release dummies 0.4/0.2 (half the bitline-side device). Commit b98cf62,
reverted in dcb08ed.

## Figure
`signoff sim signoff/lirsam.toml standby --corner ff`, commit b98cf62 (extracted column), started
2026-12-25 16:52 UTC: **ratio 0.4287** (kept L2, VM 0.943 V): standby 278.5 nA (col 262.7,
precharge 15.79), held 649.7 nA (col 414.2, precharge 235.5); L3 234.9 nA, L1 346.1 nA.

The precharge path fell by 5.8 nA, the standby current by 2.4 nA only: with less current fed in,
the floated bitlines sit lower and the 1-nodes' access devices leak more into them (col +2.8 nA).
The stack cuts little because sg13_lv PMOS off current scales about as W/L at these lengths (0.4
wide off at VDS 1.22 V: 1.93 nA at L 0.13, 0.55 at 0.2, 0.30 at 0.3, 0.18 at 0.5, 0.10 at 1.0;
hand run) and the stack effect is weak (little DIBL): at equal on-resistance the off current
stays. Even a precharge path of zero would leave about 0.42 (extrapolated: 2.4 nA saved for
every 5.8 nA taken off the path).

Cost (`signoff sim signoff/lirsam.toml prech --corner C`, block deck of one extracted column,
commit b98cf62 against dcb08ed, whose cells equal eb0d9df's): restore after a write 0.567 ns at ff
(0.497 before), 0.878 ns at ss (0.782); release overshoot over_mv 78.6 mV at ff (31.0 before),
59.5 mV at ss (17.6); blb_dip_mv 100.9 at ff (24.9): the dummies, half the bitline-side device as
before, no longer cancel the stack's release charge. The row read_bl_overshoot (20 mV; 16.0 mV at
ff in CI) is judged on the whole-macro read bench, not run here; with the block deck's overshoot
2.5x larger it would most likely fail without resized dummies. Four times the gate area on PCH_N.

Verdict: not adopted; the precharge path is not where the ratio is lost.
