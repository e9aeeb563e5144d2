# CI time, attempt 1

Target (design review R10; the issue "Corners and mismatch closed, then one column drawn and
extracted", item 3): `.ci/run` under 45 minutes on 8 cores, aiming at 30 minutes and 240
core-minutes.

Tried:
- `.option klu` and `set num_threads=1` in every deck the project runs itself (one runner for every
  command bench); the die deck went back to Sparse after KLU's "singular matrix" warnings there.
- The write bench in one transient a die (38 cycles, not two runs of 22).
- The function bench's 0.1 ns sequencer runs at tt alone.
- Read path: no change in simulated time.

Against that came the new rows: the function bench at five corners (function_corners), the entry
bench at five corners (vm_startup, 60 ms of standby each), the drawn column's extraction in every
whole-macro bench, and the hold bench's die deck.

Figure: `bash .ci/run` in a fresh clone of commit 21673a1, 2026-12-25 13:55 UTC, 8 cores, nothing
else running: 50.7 minutes of wall, 316 core-minutes (GNU time); `signoff run
signoff/lirsam.toml` alone 47.0 minutes and 312.5 core-minutes; 18 of 50 hold runs stopped early,
so a complete run needs about 15 core-minutes more.

Not yet tried (next): start the long multi-die bench (write, 10 dies at sf) first, since signoff
runs the project's own rows after the locked ones and the run ends on its tail; hold's L1 level
simulated only when L3 fails (about a third of hold); the function bench's operate run shortened
where a row does not need a cycle.
