# CI time, attempt 3: the whole CI with the write bench split and the third step built

Target: as attempt 1 (`.ci/run` under 45 minutes on 8 cores; aim 30 minutes, 240 core-minutes).

Tried, since attempt 1: the write bench's die in two runs side by side (attempt 2); the die deck
on KLU again (16% less CPU for hold, hand run of 20 dies), then back on Sparse after one die of 50
stopped on KLU in a CI run (commit 8c1c6d5, 17:58 UTC: 52.8 minutes, SIGNOFF FAIL on that die alone).
Against that came the third step's benches: model at five corners (15.7 CPU minutes), seqflow (1.7),
the planted model and sequencer faults, the tester's and the model's pytest cases.

Figure: `bash .ci/run` in a fresh clone of commit 581c964 beside a copy of the shared documents,
started 2026-12-25 18:56 UTC, 8 cores, nothing else running, HOME empty (GNU time -v): 52.9 minutes
of wall, 348.7 core-minutes (659% of a core); pytest 3.8 minutes (86 passed); `signoff run
signoff/lirsam.toml` 48.8 minutes and 344.5 core-minutes; SIGNOFF PASS for both configurations.

Where it goes (lirsam.cputable on that run): function 86.7, write 79.6, hold 55.9 (Sparse), read 51.7,
model 15.7, wake 11.2, entry 10.9, rnm 8.0, fast 7.6, seqflow 1.7, standby 1.5, plain decks, faults
and signoff 14.0 core-minutes. The run's timeline (the run folders' times, minutes from the sign-off
run's start): function and read 0-20, hold 21-29, model, fast and seqflow 29-36, the ten write dies
29-44.5, the faults 44.5-48.8 (signoff runs them after every row).

The write bench's split (attempt 2) did not pay: 79.6 CPU minutes against 65.8 in the run of attempt
1 (21% more), and the ten dies still took 15 minutes of wall (14.3 in attempt 1), their twenty
processes sharing the cores with the model, fast and seqflow benches. Going back to one run a die
would save about 14 core-minutes; not done: it needs one more whole CI run to compare, which was not made.

Analysis: the CPU alone, 348.7 core-minutes, needs 43.6 minutes on 8 cores with perfect packing,
before pytest runs ahead of sign-off and before signoff's order (the project's rows, the write dies
among them, after the locked ones; the faults after every row) leaves cores idle at the end. Every
bench in the run is a row at its corners, a row's mismatch dies, or a planted fault that the rules
ask for; the simulator's cost is the PSP model's evaluation (attempt 2: 319 of 351 s of a write die),
not the solver or the step limit. Out of reach without dropping rows from CI; the next steps would
be pytest beside sign-off instead of before it (about 4 minutes of wall), and cheaper whole-macro
runs (fewer devices switching per step), neither tried.
