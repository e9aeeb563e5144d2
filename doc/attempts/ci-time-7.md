# CI time, attempt 7: ctrl out of the standby benches' die deck

Target: as attempt 1 (`.ci/run` under 45 minutes on 8 cores; aim 30 minutes, 240 core-minutes).
Start: the CI run of commit f382cdb (attempt 6's second run): 76.2 minutes of wall, 455.5
core-minutes; the standby and repair_standby benches 10.4 and 10.2 core-minutes, the planted
faults 15.7 minutes of wall at the run's end, most of it the standby bench under the fault
prech_dummy_vdda.

Tried: the standby benches' die deck (17 columns, their precharge and clamps, hdrdrv) without ctrl,
which runs beside it in a deck of its own through the same states (benches/die_ctrl.sp,
lirsam.die.ctrl_deck), its VDDA current added at the pin. ctrl shares only ideal sources with the
die, so the figures do not move. Made for a failure, not for time: with the gate-leakage-
suppressing driver's copy in ctrl's replica row the one deck's operating points at ff failed gmin
stepping and the bench overran its 30 minutes (design notes, "The die deck's operating point with
ctrl's new replica row"); in CI-4 every one of that deck's 16 operating points already needed gmin
stepping, 4 of 16 without ctrl.

Hand runs (`signoff sim signoff/lirsam.toml standby --corner ff`, `... repair_standby --corner ff`,
2026-12-26): every figure as in CI-4 (ratio 0.4941; repaired die 0.4943 and 0.0003), 151.6 and
167.3 CPU-s against 623.2 and 611.1.

Result: `bash .ci/run` in a fresh clone of commit 5483326 (2026-12-26 21:25 UTC, 8 cores, HOME
empty, nothing else running), the design with the new word-line driver: exit 0, SIGNOFF PASS for
the column and the macro (32 of 32 rows, 4 of 4 faults), pytest 118 passed and 5 listed misses;
60.0 minutes of wall and 406.5 core-minutes (GNU time over `.ci/run`). Per bench: function 85.8,
read 72.1, write 66.6, hold 61.5, model 22.6, repair_function 16.2, wake 14.3, entry 14.2, fast 9.1,
stbypins 8.1, rnm 4.8, standby 3.2, repair_standby 3.1, seqflow 1.6 core-minutes, 17.2 that no bench
printed; the faults 159 s. Of the 49 core-minutes saved, 14.3 are the standby benches and most of
the faults' tail; the function bench's 29 fewer are mostly its sf run, whose operate deck did not
stop on 'timestep too small' this time (CI-4: it did, and ran again at 40 ps); read_inv at sf still
did, at 39.7 ns.

The bar is missed by 15 minutes; it stays pending (ci-time). What is left is as in attempt 6: the
whole-macro transients, each a row's own run, about 300 of the 406 core-minutes.
