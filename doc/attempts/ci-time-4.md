# CI time, attempt 4: trapezoidal integration where bits are counted, one run a write die

Target: as attempt 1 (`.ci/run` under 45 minutes on 8 cores; aim 30 minutes, 240 core-minutes).

Tried, since attempt 3:
- The whole-macro deck's integration method chosen by the bench: trapezoidal (`method=trap`) for
  the function and write benches, whose rows count wrong bits; gear kept for read, wake, entry,
  energy, model and tester, which measure times, peaks and levels.
- The write bench's die in one run again (38 cycles), as before attempt 2.
- The rnm bench's butterfly sweep at 10 mV steps instead of 5 mV.
- pytest run beside `signoff run` in `make test` instead of ahead of it (3.3 minutes of wall).

Hand runs behind the choice (`signoff sim`, the working tree of commit 5b65a16, 2026-12-25, the
machine shared with other runs, so CPU seconds compare within a row only):
- earlier on the same day (`signoff sim` runs whose folders were lost in a machine restart; the
  figures are from the notes taken then), gear -> trap: read at ss 427.8 -> 298 CPU-s,
  function at fs 929 -> 643, a write die at sf 452 -> 332; every bench's errors 0 both ways; write
  at sf, dies 1-3, flip_ns_max gear 0.376/0.394/0.385 ns, trap 0.390/0.403/0.418 ns (slower, the
  pessimistic side).
- read_cb and read_inv at ss, 1.08 V, 85 C (one die's decks run by `python3 -m lirsam.read` with
  each variant's copy of the package, 22:02-22:12 UTC), against a tight reference (trap, reltol 1e-4,
  xtrtol 1, step limit 20 ps):

  | variant | CPU-s | access ns | split mV | energy pJ | wl_after_pch ns | sae_margin ns | overshoot mV |
  |---|---|---|---|---|---|---|---|
  | reference | 1223.8 | 2.2096 | 718.07 | 2.3791 | 0.3934 | 0.6534 | 16.4 |
  | gear, xtrtol 7 (CI's read) | 398.3 | 2.2791 | 726.34 | 2.3878 | 0.4003 | 0.6080 | 15.0 |
  | trap, xtrtol 7 | 281.1 | 2.3265 | 746.48 | 2.3569 | 0.4106 | 0.5635 | 11.5 |
  | trap, xtrtol 3 | 386.9 | 2.2649 | 722.30 | 2.3942 | 0.3992 | 0.6358 | 15.6 |
  | trap, xtrtol 2 | 454.5 | 2.2451 | 723.10 | 2.3884 | 0.4022 | 0.6400 | 15.2 |

  (the trap, xtrtol 7 row is from the `signoff sim read --corner ss` run of 21:53-21:58 UTC, beside
  the two rnm runs, 7 processes on 8 cores; the other four ran together, 8 processes.) Trap at
  xtrtol 7 misses the bitline's peak by 4.9 mV against a 20 mV limit, so the read bench stays on
  gear; gear itself reads the peak 1.4 mV low (design notes, "Benches and CI cost").
- rnm at fs, ten dies, 5 mV (commit 5b65a16) against 10 mV (its working tree), 21:55 UTC: each die
  0.01-0.23 mV lower at 10 mV, never higher; 8.6-9.7 -> 6.0-6.4 CPU-s a die.
- write at sf, two dies, one run a die on trap (22:19 UTC): errors 0, flip_ns_max 0.382-0.403 ns,
  wl_width_ns_min 0.774-0.787 ns, 259-265 CPU-s a die (two runs at once).

Figure: `bash .ci/run` in a fresh clone of commit 40720f7 beside a copy of the shared documents,
started 2026-12-25 22:25 UTC, 8 cores, nothing else running, HOME empty (GNU time -v): 40.8 minutes
of wall, 281.2 core-minutes; pytest 86 passed (7.4 minutes of wall beside sign-off); `signoff run
signoff/lirsam.toml` 40.6 minutes and 277.1 core-minutes; SIGNOFF PASS for both configurations.
Against attempt 3: 52.9 -> 40.8 minutes, 348.7 -> 281.2 core-minutes.

Where it goes (lirsam.cputable on that run): function 65.0 (86.7 before), read 51.0, hold 50.2,
write 48.4 (79.6), model 13.8, wake 12.2, entry 10.4, fast 6.8, rnm 5.1 (8.0), standby 1.5, seqflow
1.3, plain decks, faults and signoff 11.4 core-minutes. The run's timeline (each run folder's last
log, minutes from the sign-off run's start, to about half a minute): read 7-17, function 14-15.5,
entry, wake and standby 17-20, hold 19-25, rnm and seqsim 25-26, seqflow and model 28-28.5, fast 30,
the ten write dies 31-38 (started after the locked rows), the faults to 40.6.

Result: the 45-minute bar is met. The aim (30 minutes, 240 core-minutes) is not: the CPU alone
needs 35.2 minutes on 8 cores with perfect packing. What is left: the read bench on trapezoidal
at xtrtol 3 (closer to the reference than gear for about the same CPU, so no gain in time), the die
deck (hold, 50 runs) on KLU again (16% less in a hand run, but one die of 50 stopped on KLU in CI),
and signoff's order, which runs the write dies last (not the project's to change).

Repeat: `bash .ci/run` in a fresh clone of commit b0b1682 (since 40720f7 only comments,
documents and `make test` changed),
started 2026-12-26 00:54 UTC, 8 cores, nothing else running, HOME empty (GNU time -v): 41.2 minutes of
wall, 284.3 core-minutes; `signoff run signoff/lirsam.toml` 40.9 minutes and 279.7 core-minutes;
pytest 86 passed (8.2 minutes beside sign-off); SIGNOFF PASS for both configurations; exit 0.
