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
  figures are from that session's notes), gear -> trap: read at ss 427.8 -> 298 CPU-s,
  function at fs 929 -> 643, a write die at sf 452 -> 332; every bench's errors 0 both ways; write
  at sf, dies 1-3, flip_ns_max gear 0.376/0.394/0.385 ns, trap 0.390/0.403/0.418 ns (slower, the
  pessimistic side).
- read_cb and read_inv at ss, 1.08 V, 85 C (one die's decks run by `python3 -m lirsam.read` with
  each variant's copy of the package, 21:57-22:25 UTC), against a tight reference (trap, reltol 1e-4,
  xtrtol 1, step limit 20 ps):

  | variant | CPU-s | access ns | split mV | energy pJ | wl_after_pch ns | sae_margin ns | overshoot mV |
  |---|---|---|---|---|---|---|---|
  | reference | 1223.8 | 2.2096 | 718.07 | 2.3791 | 0.3934 | 0.6534 | 16.4 |
  | gear, xtrtol 7 (CI's read) | 398.3 | 2.2791 | 726.34 | 2.3878 | 0.4003 | 0.6080 | 15.0 |
  | trap, xtrtol 7 | 281.1 | 2.3265 | 746.48 | 2.3569 | 0.4106 | 0.5635 | 11.5 |
  | trap, xtrtol 3 | 386.9 | 2.2649 | 722.30 | 2.3942 | 0.3992 | 0.6358 | 15.6 |
  | trap, xtrtol 2 | 454.5 | 2.2451 | 723.10 | 2.3884 | 0.4022 | 0.6400 | 15.2 |

  (the trap, xtrtol 7 row is from the `signoff sim read --corner ss` run beside them, 7 processes
  on 8 cores; the others ran 8 or 9 at once.) Trap at xtrtol 7 misses the bitline's peak by 4.9 mV
  against a 20 mV limit, so the read bench stays on gear; gear itself reads the peak 1.4 mV low
  (design notes, "Benches and CI cost").
- rnm at fs, ten dies, 5 mV (commit 5b65a16) against 10 mV (its working tree), 21:55 UTC: each die
  0.01-0.23 mV lower at 10 mV, never higher; 8.6-9.7 -> 6.0-6.4 CPU-s a die.
- write at sf, two dies, one run a die on trap (22:33 UTC): errors 0, flip_ns_max 0.382-0.403 ns,
  wl_width_ns_min 0.774-0.787 ns, 259-265 CPU-s a die (two runs at once).

Figure: the whole CI, below.
