# CI time, attempt 9: runs that repeat each other simulated once

Target: as attempt 1 (`.ci/run` under 45 minutes on 8 cores; aim 30 minutes, 240 core-minutes),
and first of all within CI's own 120 minutes: the CI run of commit 28860e7 on CI's machine did not
end within them.
Start: run CI-12 (`bash .ci/run` in a fresh clone of commit 5005dd2, 2026-12-27 15:36 UTC, this
project's 8-core machine): after 100 minutes of the macro's sign-off it was still in the write
bench's dies, about 880 core-minutes in all; the function bench 189 core-minutes, read 159, write
about 150, hold 117, model 51.

Where it repeated itself: at each corner the function bench's phase A (the checkerboard and its
inverse written and read, one 71-cycle run), the read bench (both read, two 22-cycle runs) and the
model bench's transistor read (8 words) simulated the same macro in the same state three times;
the read bench at ss ran its two decks twice (the rows at ss and read_access at -20 C, the ss
corner's own temperature).

Tried (design notes, "Runs that repeat each other"):
- the read bench's two decks write each pattern over its opposite, then read every word; the
  function bench's phase A is those two decks on the sound die, and the model bench takes the
  transistors' access from them;
- lirsam.share: a deck simulated once, whichever run writes it first; the others wait on its lock
  and read its waveforms;
- a defective or repaired die keeps one continuous phase-A run on trapezoidal integration;
- write_flips second of the project's rows.

Result: `bash .ci/run` in a fresh clone of commit 74c6762 (2026-12-27 20:01 UTC, the same machine,
HOME empty, nothing else running; run CI-13 of the README): exit 0, SIGNOFF PASS for the column and
the macro (33 of 33 rows, 4 of 4 faults), pytest 146 passed and 5 listed misses; 101.4 minutes of
wall and 753.8 core-minutes (the macro's sign-off 100.8 and 741.4). The function, read and model
benches 292 core-minutes against 399; the first wave of runs (function and read at every corner)
ended at 37 minutes against 46; the rows at 95 minutes, the planted faults at 100.8.

Again for commit 9c3c635 (the same tree with its documents, 22:06 UTC, run CI-14): SIGNOFF PASS,
98.7 minutes of wall, 733.8 core-minutes.

Within CI's 120 minutes on this machine, by 19-21; the 45-minute bar stays missed (pending: ci-time).
