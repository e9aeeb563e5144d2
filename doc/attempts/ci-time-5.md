# CI time, attempt 5: the spare column, its repair and the bench conditions in full

Target: `.ci/run` under 45 minutes on 8 cores (aim 30 minutes, 240 core-minutes), with everything
that the spare column and its repair add (design review R24): 17 columns, the repair's devices in
every column's periphery, wire capacitors on the periphery's lines (R19), every pin and sequencer
output through a source resistance (R18), the standby rows with every VDDA block in the deck (R20),
and the new rows (repair_function, repair_standby_ratio, repair_bl_short, kill_ron_ratio).

What each deck costs now (hand runs on this machine, 2026-12-26, one bench at a time or with a few
others running, so CPU seconds compare within a pair only):
- the read bench at tt, 27 C, on the extracted column: 475.2 CPU-s on the tree before the spare
  column (commit d4c1112) against 569.5 CPU-s on the tree with it (+20%): the 17th column, the
  repair's devices and the estimated wire.
- on a 40 ns window of that read deck (prefix and three reads): the output latch's transmission
  gates left out 114.8 CPU-s, the source resistors left out 120.5, the wire capacitors left out
  122.4, against 120.1 with all of them: none of the three costs more than a few percent.
- the same window's 30 ns on gear at reltol 1e-3 (the CI's read deck): 722 time points, 2872 Newton
  iterations, 106.5 s of analysis, 98.8 s of it loading the matrix (device evaluation, 93%).
  `.option bypass=1`: 125.9 CPU-s (no gain; the kit's PSP devices come through OSDI); `vntol=1e-4
  abstol=1e-10`: 121.7 CPU-s (no gain here). Trapezoidal at reltol 1e-3: 550 points, 68.9 s; at
  2e-3: 449 points, 63.3 s. Trapezoidal stays out of the read bench (it reads the bitline's peak
  low: attempt 4), and 2e-3 buys 8% more at a cost in accuracy that was not measured.

Kept from this step's work, each compared on the figures it touches:
- KILL and SH straight from the cosimulated sequencer: a first cut held them with B sources until
  before the first edge and took about four times the CPU on a 12 ns window (over 300 CPU-s against
  46); straight, the same as plain sources (46.4 against 45.9 CPU-s).
- The standby bench's production-trim run without the periphery (it only decides the kept level
  from the cells): about 3.5 CPU minutes less a standby run.

Result: `bash .ci/run` in a fresh clone of commit 852f4e9 (2026-12-26 07:26 UTC, 8 cores, HOME empty;
in its last 50 minutes hand runs of the model bench shared the machine, at most three processes):
72.2 minutes of wall, 487.9 core-minutes (GNU time over `.ci/run`), against 40.8 and 281.2 before the
spare column. Per bench (README, "Bench CPU"): function 102.0, hold 98.1, read 68.0, write 63.6,
wake 29.4, repair_function 21.6, model 18.8 (three runs of five), entry 13.4, fast 8.7, rnm 5.6,
repair_standby 5.0, standby 4.5, seqflow 1.7 core-minutes; 39.9 that no bench printed. An earlier
run (commit fe6a3c7, 06:07 UTC) took 74.3 minutes and 500.5 core-minutes with 22 hold dies failing
(their sweeps restarted). The bar is missed by 27 minutes; it stays pending (ci-time).

Not tried: trapezoidal integration in the fast, wake and model benches (about 12 core-minutes over
the corners, each needing its own comparison); the hold bench's L1 test only when the trim asks
for it (about 10-15 core-minutes); removing the read bench's run at ss that repeats the run at ss
and -20 C (signoff schedules the row read_access at both temperature ends and the other rows at
the corner's own -20 C, the same run twice: about 9 CPU minutes; signoff's scheduling, not the
project's).
