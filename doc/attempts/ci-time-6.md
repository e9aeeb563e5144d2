# CI time, attempt 6: the wake decks' operating point, the die sweep, the standby bench side by side

Target: as attempt 1 (`.ci/run` under 45 minutes on 8 cores; aim 30 minutes, 240 core-minutes).
Start: attempt 5's run (commit 852f4e9): 72.2 minutes of wall, 487.9 core-minutes.

Where the CPU went (hand runs on this machine, 2026-12-26 10:05-11:15 UTC, `rusage all` on copies of
the benches' own decks; the machine shared with other runs, so CPU seconds compare within a pair):
- the whole-macro transient: about 18 ms of device evaluation a Newton iteration (3,689 PSP devices
  through OSDI; the matrix solve is 1%), 4.7 iterations a time point, about 19 time points a ns
  (a 40 ns window of the function deck at tt: 761 points, 3,580 iterations, 72 CPU-s of transient,
  31 CPU-s of operating point, 10 CPU-s of parsing);
- the function bench's wake run at tt: 462 CPU-s for 114 ns, 250 of them in its operating point
  (1,345 iterations of gmin stepping from zero);
- the hold bench: 0.8-7.1 CPU minutes a die in CI, the spread from sweep points restarted from
  scratch (10-20 CPU-s each) and the second look at a failing level.

Kept (each compared on the figures it touches; design notes, "The wake decks' operating point" and
"The die sweep's step"):
- the wake decks start from the standby DC sweep's whole solution (.nodeset on every node of the
  macro that has no .ic): the function bench at tt 1,623 -> 1,178 CPU-s, every figure the same;
  the wake bench at tt 136 CPU-s, vm_gap_mv 2.028 as before;
- the die sweep at steps of 0.1 with 1000 iterations a point and no second look: the hold bench's
  50 dies 55.1 core-minutes by hand (98.1 in CI before), every die kept, the lowest margins as in CI
  but at sf (316.6 against 292.3 mV); the standby benches, whose sweeps carry hdrdrv and ctrl,
  went from 4.5 and 5.0 to about 9.3 CPU minutes each.

Tried and not kept:
- chgtol 3e-14 (ngspice's 1e-14 sets a quarter of the steps) on the trapezoidal benches: 19% fewer
  Newton iterations on the 40 ns window, the same bits, but the write bench's flip times at sf came
  out 52 ps later (0.4356 against 0.3838 ns, die 1) and its word line's width 28 ps longer: a figure
  moved, so no;
- a step limit of 200 ps instead of 100 ps: 6% fewer points on a write die and 551 rejected steps
  (97 before on the window): no gain in CPU;
- after the run below, the standby bench's corner run split in two (L3 and L2; L1 and the held
  states) beside the production run, three processes in folders of their own: the same figures
  (ratio 0.4918, repaired die 0.4920 and 0.0003), wall time 450 s instead of about 560 s, but 827
  and 903 CPU-s against about 560 (the two benches at once, six processes: a repeated step, the
  parsing and the operating point again, and the machine's own slowdown with six runs): no;
- reltol 2e-3: 13% fewer iterations on the window, accuracy not measured: not tried further;
- abstol 1e-10, vntol 1e-5, itl4 30: iterations within 1%;
- the operating point from reset by source stepping or three gmin steps: 831 and 835 iterations
  against 271 for dynamic gmin stepping.

Result: `bash .ci/run` in a fresh clone of commit f3a8cd6 (2026-12-26 11:16 UTC, 8 cores, HOME empty;
in its first 20 minutes other simulations shared the machine at nice 19, about 12 core-minutes, then
under SCHED_IDLE): exit 0, SIGNOFF PASS for the column and the macro (22 of 22 rows, 4 of 4 faults),
pytest 111 passed and 5 listed misses; 86.7 minutes of wall and 421.1 core-minutes (GNU time over
`.ci/run`). Per bench: function 81.3, hold 73.5, read 66.6, write 66.0, model 21.9, repair_function
15.9, entry 14.3, wake 13.0, standby 12.3, repair_standby 11.4, fast 8.8, rnm 5.6, seqflow 1.7
core-minutes, 22.3 that no bench printed. The core-minutes fell by 67, the wall time rose by 14.5
minutes: signoff runs the rows in the order they are written, the locked rows first, so the write
bench's ten dies, repair_function and repair_standby (the project's rows) start about 60 minutes
in and run with the machine half idle; the planted faults come after every row, and the fault
prech_dummy_vdda runs the standby bench, whose corner run (9 CPU minutes, one process) took most
of the faults' 12.9 minutes.

The bar is missed by about 40 minutes; it stays pending (ci-time). What is left: the whole-macro
transients, each a row's own run (function 5 corners, read 7 runs, write 10 dies, repair_function,
model, entry, wake, fast), about 290 of the 421 core-minutes; a run's cost is device evaluation,
which neither the solver nor the tolerances tried here cut without moving a figure.

Second run, with ctrl's replica bitline parked in standby, SAE armed by the replica word line's own
fall, the bench stbypins and its row (`bash .ci/run` in a fresh clone of commit f382cdb, 2026-12-26
12:53 UTC, nothing else running): exit 0, SIGNOFF PASS for the column and the macro (24 of 24 rows,
4 of 4 faults), pytest 116 passed and 5 listed misses; 76.2 minutes of wall and 455.5 core-minutes.
Per bench: function 114.7, read 89.3, write 59.7, hold 54.0, model 19.5, wake 15.9, repair_function
14.3, entry 13.6, standby 10.4, repair_standby 10.2, fast 8.0, stbypins 6.9, rnm 4.8, seqflow 1.4
core-minutes, 24.4 that no bench printed; the faults 15.7 minutes of wall at the end. At sf the read
and function decks stopped on 'timestep too small' at 100 ps (ctrl's CLKN) and ran again at 40 ps,
nearly doubling those runs; the other corners' read and function runs also took 20-30% more CPU
than in CI-3, for reasons not examined (the decks differ by ctrl's two devices and one inverter).
