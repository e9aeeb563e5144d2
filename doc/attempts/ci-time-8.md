# CI time, attempt 8: the longest project row first

Target: as attempt 1 (`.ci/run` under 45 minutes on 8 cores; aim 30 minutes, 240 core-minutes).
Start: the CI runs of commits 5483326 and a4dea09 (attempt 7): 60.0 and 60.5 minutes of wall,
406.5 and 412.1 core-minutes.

Where the wall time went (the run of commit a4dea09, from its run folders' start and end times):
the locked rows fill the 8 cores to about 39 minutes; then the project's rows start in the order
written: the write bench's ten dies (6-7 minutes each), stbypins, and repair_function, whose one
run (11-12 minutes) started at 46.1 minutes and ended at 57.4, alone on the machine for its last
6 minutes; the planted faults then took 3 minutes.

Tried: the row repair_function written first of the project's rows in signoff/lirsam.toml (the
rows and their runs unchanged; signoff starts the runs in the order written).

Result: `bash .ci/run` in a fresh clone of commit e2b87ea (2026-12-27 00:36 UTC, 8
cores, HOME empty, nothing else running; with the runner's .spiceinit fix, design notes "The run
folder's .spiceinit, rewritten under a running start"): exit 0, SIGNOFF PASS for the column and the
macro (32 of 32 rows, 4 of 4 faults), every row figure as in the run of commit 5483326; pytest 119
passed and 5 listed misses; 58.4 minutes of wall and 424.6 core-minutes. repair_function ran from
35.6 to 49.9 minutes; the last of the write bench's dies now ends the row phase at 55.6 minutes, and
the locked rows took longer than in the run of commit a4dea09 (the write dies started at 40.0
against 39.0 minutes; 18 more core-minutes over the whole run, from the machine, not the order).
An earlier run with the order alone (commit dd9ae97, 23:36 UTC) ended in SIGNOFF FAIL on
model_access (the .spiceinit race) after 53.5 minutes.

The order saves about 2 minutes of wall; kept. The bar is missed by 13 minutes; it stays pending
(ci-time).

