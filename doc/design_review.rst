Lirsam: design review table
===========================

The one table of every finding made on Lirsam: the review of the plan (R1-R6), the cases of the
second review of the plan (C1-C3), the review of the first cut (R7-R12), the review of the plan
for the drawn column, the model and the tester (R13-R17), and the review of the signed-off macro and
of the plan's fourth step, the spare column and its repair (R18-R28). The findings themselves are told in the
document "Lirsam: design review of the plan"; each row here gives the case, its severity, the fix
(or the reason for none), the test or run that answers it, and its latest result with the run that
made it.

Runs named below:

- **CI**: ``bash .ci/run`` in a fresh clone of commit 40720f7, started 2026-12-25 22:25 UTC on 8
  cores (40.8 minutes of wall, 281.2 core-minutes; pytest 86 passed; SIGNOFF PASS for the column
  and for the macro). Its row figures (the datasheet's, compared line by line) equal those of the
  CI run of commit 581c964 (18:56 UTC) except read_margin (the rnm sweep at 10 mV steps: its lowest 0-0.1 mV
  lower); the write bench's slowest flips moved with its integration method (0.365-0.418 ns against
  0.353-0.394 ns)
- **CI-1**: ``bash .ci/run`` in a fresh clone of commit fe6a3c7 (the spare column and its repair),
  started 2026-12-26 06:07 UTC on 8 cores, HOME empty; in its last 20 minutes hand runs of the hold
  and model benches shared the machine. 74.3 minutes of wall, 500.5 core-minutes; pytest 111
  passed, 5 listed misses; SIGNOFF PASS for the column, SIGNOFF FAIL for the macro on hold_margin
  and model_access, every other row met
- **CI-2**: ``bash .ci/run`` in a fresh clone of commit 852f4e9 (CI-1's two failures mended in
  lirsam/die.py, lirsam/hold.py and lirsam/model.py), started 2026-12-26 07:26 UTC: 72.2 minutes of wall, 487.9 core-minutes; pytest 111 passed, 5 listed misses; SIGNOFF PASS for the column, SIGNOFF FAIL for the macro on model_access alone (its bench overran its time-out at ff and failed its settling test at sf), every other row met; the model bench was mended after it and run by hand at every corner (commit f16242f: 0.06-1.48%)
- **CI-3**: ``bash .ci/run`` in a fresh clone of commit f3a8cd6 (the wake decks started from the
  settled standby's whole solution, the die sweep at 0.1 with 1000 iterations a point), started
  2026-12-26 11:16 UTC; in its first 20 minutes other simulations shared the machine at nice 19:
  86.7 minutes of wall, 421.1 core-minutes; pytest 111 passed, 5 listed misses; SIGNOFF PASS for the
  column and for the macro (22 of 22 rows, 4 of 4 faults)
- **CI-4**: ``bash .ci/run`` in a fresh clone of commit f382cdb (ctrl's replica bitline parked in
  standby, SAE armed by the replica word line's own fall, the bench stbypins, the rows
  read_sae_after_wl and standby_floating_inputs), started 2026-12-26 12:53 UTC, nothing else
  running: 76.2 minutes of wall, 455.5 core-minutes; pytest 116 passed, 5 listed misses; SIGNOFF PASS for the column and for the macro (24 of 24 rows, 4 of 4 faults)
- **CI-7**: ``bash .ci/run`` in a fresh clone of commit 5483326 (the gate-leakage-suppressing
  word-line driver in rowdec with its header on BS_N, ctrl's replica row copying it, rowdec's bench
  and its rows, ctrl beside the standby benches' die deck in a deck of its own), started
  2026-12-26 21:25 UTC, nothing else running: 60.0 minutes of wall, 406.5 core-minutes; pytest 118
  passed, 5 listed misses; SIGNOFF PASS for the column and for the macro (32 of 32 rows, 4 of 4
  faults). The CI runs of commits 312c086 and c68c2ac between CI-4 and CI-7 ended in SIGNOFF ERROR
  (operating points of the standby decks with the new replica row; design notes, "The whole
  macro's standby operating point at ss with the new replica row" and "The die deck's operating
  point with ctrl's new replica row")
- **CI-10**: ``bash .ci/run`` in a fresh clone of commit e2b87ea (the runner's .spiceinit never
  rewritten in place; repair_function first of the project's rows), started 2026-12-27 00:36 UTC,
  nothing else running: 58.4 minutes of wall, 424.6 core-minutes; pytest 119 passed, 5 listed
  misses; SIGNOFF PASS for the column and for the macro (32 of 32 rows, every figure as in CI-7, 4
  of 4 faults). Between CI-7 and CI-10: the run of commit a4dea09 (CI-7's design and its documents,
  2026-12-26 22:30 UTC) SIGNOFF PASS, every figure as in CI-7, 60.5 minutes and 412.1 core-minutes;
  the run of commit dd9ae97 (the order alone, 23:36 UTC) SIGNOFF FAIL on model_access at sf (the
  .spiceinit race; design notes)
- **CI-11**: ``bash .ci/run`` in a fresh clone of commit 12f80e2 (the read bench's cut-off column
  in use, the sequencer's energy on transistors, the sense amplifiers' cut-off by KILL), started
  2026-12-27 13:40 UTC on a slower machine (every bench 1.7-2.2 times CI-10's CPU): 112.4 minutes,
  700 core-minutes; pytest 138 passed, 5 listed misses; SIGNOFF PASS for the column, SIGNOFF FAIL
  for the macro on function and function_corners alone (the bench's 40-minute time-out), 31 rows
  met, 4 of 4 faults
- **CI-13**: ``bash .ci/run`` in a fresh clone of commit 74c6762 (the read bench's decks writing each
  pattern over its opposite before they read, shared with the function and model benches and
  simulated once a corner; CI-11's circuits), started 2026-12-27 20:01 UTC on CI-11's machine:
  101.4 minutes, 754 core-minutes; pytest 146 passed, 5 listed misses; SIGNOFF PASS for the column
  and for the macro (33 of 33 rows, 4 of 4 faults). Between CI-11 and CI-13: the run of commit
  5005dd2 (CI-12, every bench's time-out doubled) passed the function rows at every corner and was
  stopped before its end, about 100 minutes into the macro's sign-off; CI's own run of commit 28860e7 did not end within CI's 120
  minutes
- **CI-14**: the same for commit 9c3c635 (CI-13's tree with its documents), started 2026-12-27
  22:06 UTC: 98.7 minutes, 734 core-minutes; pytest 146 passed, 5 listed misses; SIGNOFF PASS for
  the column and for the macro
- **hand**: one bench at one corner, ``signoff sim signoff/lirsam.toml BENCH --corner C``, on the
  tree named with the figure (a design run, not a sign-off).

Severity: *bug* (the macro does the wrong thing), *risk* (a binding row or its margin at risk),
*test* (a check that could not see a fault), *cost* (CI time), *open* (an item hidden from the
pending list).

.. list-table::
   :header-rows: 1
   :widths: 4 20 6 22 20 28

   * - id
     - case
     - severity
     - fix, or why none
     - test or run
     - latest result
   * - R1
     - first access after wake dropped, or its word line cut short
     - bug
     - ctrl decides CE(k) . CS(k) . CS(k-1) from its own latches and flop on one buffered clock; ARM
       is a steady permission (1 in WAKE and ACTIVE)
     - ``function`` (sequencer outputs at 0.5 ns, and at 0.1 ns at tt): a write request in the wake
       cycle fires no word line and changes nothing, the read at the first allowed edge is carried
       out; ``wake`` the same at every corner
     - met: function at tt 0 bits wrong with sequencer outputs at 0.5 and 0.1 ns; the refused requests fired no word line (highest 6.5 mV at tt, 3.7-8.4 mV at the other corners); wake 0 errors at tt, ss, ff and sf; at fs the wake bench's settled L3 holds no cell (256 lost, 32 bits read wrong: the level that the trim never keeps there, R13), while its row vm_restore is met (CI)
   * - R2
     - standby ratio: precharge leakage uncounted, level step too small
     - risk
     - long-L precharge (now 0.4/0.2 with a compensated release, see R8), bitlines floated in
       standby and tied together by ``blclamp``; level steps set by minimum diodes
     - ``standby`` at ff, 1.32 V, 85 C: kept level, its VM, current by path, ratio
     - met: ratio 0.4356 at ff (kept L2 by the 1.08 V and the 1.32 V trims; VM 0.944 V; 280.9 nA against 644.9 nA held; precharge path 21.6 nA in standby) (CI)
   * - R3
     - trim keeps levels that can't meet the standby row
     - bug
     - reject a die kept at L0, confirm the kept level, trim at 1.08 V and 85 C
     - pytest cases of the trim with planted dies (patches applied to a copy): one failing every
       level, one passing only at L1, one failing its confirmation; a sound die kept one step above
       its lowest pass
     - met: the trim's pytest cases pass, the three planted dies rejected for the expected reason and the sound die kept at L2; the tester's own cases on the model likewise (86 of 86 pytest cases, CI)
   * - R4
     - VM settles only by leakage: benches that clock through standby never end
     - cost
     - every standby starts from the settled state of a DC solution; a drift check before the clock
     - ``function`` and ``wake`` print VM's drift over the unclocked window; the README's bench table
     - met: every standby starts from the settled state of an unclamped DC solution; VM's drift over the unclocked check 0.000 mV (function, every corner) (CI); bench CPU table in the README
   * - R5
     - bitline split against 4 sigma had no margin
     - risk
     - split budget 90 mV (ratio 6)
     - ``read`` prints the split at every corner; ``saoffset`` at every corner (50 dies); goal
       split_over_offset
     - met: split lowest 723 mV (sf) against the largest offset sigma 9.81 mV (ff): ratio 73.8 (CI)
   * - R6
     - read margin: drive/access of 1.8 too weak at fs
     - risk
     - driver 0.50/0.13 against access 0.15/0.16 (4.1 in W/L)
     - ``rnm`` at every corner, 10 dies x 256 cells; nominal at fs
     - met: read margin lowest over 10 dies x 256 cells: fs 159.2 mV, the others 201-225 mV (CI)
   * - C1
     - second review, case 1: nothing checked writing at the weak-write corner or with mismatch
     - test
     - the ``write`` bench writes the checkerboard and its inverse through the real write drivers
       and the self-timed word line and checks every cell's nodes; load 0.15/0.15 for this margin
     - project row write_flips, 10 dies at sf in CI; ``make write-corners`` for tt, ss, ff, fs
     - met at sf: 0 cells wrong on 10 dies, slowest flip 0.365-0.418 ns, write word line 0.774-0.808 ns (CI, trapezoidal integration); ``make write-corners``, 10 dies a corner: 0 cells wrong at tt and ss (commit 824159a) and at ff and fs (commit 9244582); slowest flip 0.458 ns (ss)
   * - C2
     - second review, case 2: the standby row trimmed at 1.32 V while production trims at 1.08 V
     - bug
     - ``standby`` trims at 1.08 V, 85 C (the production trim), then measures at 1.32 V
     - ``standby`` at ff prints both kept levels
     - met: both trims keep L2 at ff; ratio 0.4356 (CI)
   * - C3
     - second review, case 3: leaving reset with CS high let a late ARM edge start a refused access
     - bug
     - ctrl takes RST_N and clears its CS(k-1) flop and decision latch; RDY low in reset
     - ``function``: CS held high through reset, a write request at the first edge after release
       must fire no word line and change nothing
     - met: no word line above 8.4 mV in the refused cycle at any corner, and the word kept its content (CI)
   * - R7
     - precharge still on when the word line rises
     - bug
     - PCH_N rises from CLKB . GO, three gates ahead of ACT (ctrl)
     - project row read_wl_after_pch: t(WL) - t(PCH_N), worst over the reads, > 0 at every corner
     - met: tt 0.246, ss 0.411, ff 0.174, sf 0.319, fs 0.318 ns (CI; -0.07 to -0.12 ns before the fix)
   * - R8
     - sense-amplifier kickback meets an open cell; bitlines kicked above VDDA
     - risk
     - SAE rises only once the replica word line is falling (bitlines float while the amplifier
       decides); the precharge returns after SAE falls; the precharge release is compensated by a
       half-size dummy PMOS per bitline on the complement of PCH_N
     - ``read`` prints the lowest '1'-side bitline while a word line is high (bl_one_min_v) and the
       highest bitline; project row read_bl_overshoot (highest bitline less VDDA, at most 20 mV,
       every corner)
     - met: lowest '1'-side bitline while a word line is high 1.157 V at tt (0.72 V before); highest bitline over VDDA tt 15.7, ss 15.8, ff 16.0, sf 17.3, fs 12.4 mV against 20 (CI; 0.10-0.25 V before)
   * - R9
     - read energy 3.88 of 4 pJ before extraction
     - risk
     - data latches clocked only in writes, smaller SAE, PCH_N and Q drivers, 3 um sense pair,
       8-cell replica (lower split), smaller precharge; each block's share measured
     - row read_energy (``read`` at tt, extracted column); bench ``energy`` for the breakdown (design
       notes, "Read energy and bitline overshoot")
     - met: 3.05 pJ at tt on the extracted column (CI; 3.88 pJ on the schematic before); the project's budget of 3.2 pJ met; by block (energy bench, commit 3eb5696): ctrl 1.17, sense amplifiers 0.83, output 0.55, precharge 0.34, row decoder 0.14 pJ
   * - R10
     - CI cost: 376 core-minutes before the new rows and the extracted column
     - cost
     - one ngspice runner; KLU and one thread in every deck the project runs (the die deck on Sparse:
       KLU stopped one die of 50 in CI); the function bench's 0.1 ns runs at tt alone; the write
       bench's die in two runs side by side (21% more CPU, no gain in wall: attempt 3), then one run
       again; trapezoidal integration for the function and write benches, which count bits (gear
       kept where times and peaks are measured: trap read the bitline's overshoot 4.9 mV low); rnm
       at 10 mV steps; pytest beside sign-off (attempt 4)
     - GNU time over each ``signoff run`` and over ``.ci/run``, each command bench's cpu_s; the
       README's bench table; four attempts (doc/attempts/ci-time-1 to -4)
     - met the 45-minute bar: 40.8 minutes of wall and 281.2 core-minutes (CI); the aim of 30 minutes and 240 core-minutes not reached (the CPU alone needs 35.2 minutes on 8 cores); pending: ci-time-aim
   * - R11
     - VM is a self-biased node with a second, collapsed solution; no run entered standby by transient
     - test
     - the ``entry`` bench; it found 128 cells lost at fs (bitlines sinking apart), fixed by
       ``blclamp`` (BL tied to BLB while Q1 is off)
     - row vm_startup, every corner
     - met after the fix: 0 cells lost at every corner (CI); 128 lost at fs before ``blclamp``
   * - R12
     - planted faults and the function row at every corner not on the pending list
     - open
     - every row, cell and fault not built stood on ``signoff/pending`` until built
     - four planted faults, each a patch that signoff applies to a copy: the cell's driver at the
       access width (row read_margin), the layout's missing via (LVS), the precharge dummy's source on
       VDDA (moves the model bench's standby current; row standby_ratio), the sequencer's standby paths
       in the wrong bit order (row sequencer_bench)
     - met: every planted fault caught (CI: faults 3 of 3 for the macro, 1 of 1 for the column); the pending list holds only the unmet stretch standby ratio, CI time, and a listed miss of the sa block bench at slow-cold
   * - R13
     - function_corners at fs: a settled L3 loses every cell, while a clamped start reports 0
     - test
     - the function bench stands by at L2 (L3 at tt) in the settled state of an unclamped DC
       solution (a DC sweep opens the cell clamps; the wake run starts from its values)
     - rows function and function_corners; by hand at fs with L3 forced (``LIRSAM_STANDBY_LEVEL=3``)
     - met: 0 bits wrong and 0 cells lost at every corner, VM in standby tt 0.592 (L3), ss 0.616, ff 0.942, sf 0.820, fs 0.468 V (CI); at fs with L3 forced (hand run, branch bench of 2026-12-25 12:00 UTC): 256 of 256 cells lost at VM 0.239 V, 128 bits read wrong, as the finding said
   * - R14
     - extracted column renames inner nets; .ic and clamps on schematic names silently miss
     - test
     - ``lirsam/nets.py`` names col's inner nets from the netlist in use and errs on a missing one;
       every bench checks at its first point that each .ic or clamp node sits at its level; a
       missed .ic fails the runner
     - pytest cases on small netlists (tests/cases/nets); every whole-macro and die bench in CI runs
       on the extracted column
     - met: the pytest cases pass (CI); every whole-macro bench in CI ran on the extracted column (its netlist names xc0_q) and checked its .ic nodes at t = 0
   * - R15
     - the access window ends at CLK's fall, not at 3.2 ns
     - risk
     - the repairs of R7 and R8 paid for by an earlier sense (8-cell replica), not by the window
     - project row read_sae_margin: ACT's fall less SAE's rise, > 0 at every corner
     - met: tt 1.124, ss 0.605, ff 1.363, sf 0.898, fs 0.873 ns (CI; 0.96 ns at ss before the repairs, 0.50 ns after the first repair)
   * - R16
     - vm_startup at ss needs milliseconds of transient; a 100 ps step cap makes it impossible
     - cost
     - the ``entry`` bench stops the clock after the standby edge and lets the step grow to 500 us
       over 60 ms
     - ``entry`` at every corner prints settle_ms, points and cpu_s
     - met: entry at every corner in 860-900 time points, 2.1-2.4 CPU minutes a run; VM within 5 mV in 0.005 ms (ff) to 13.5 ms (ss) (CI)
   * - R17
     - the tester on transistors with real waits needs 40-60 minutes a die
     - cost
     - the trim as one tester program over the macro's pins (lirsam/tester.py) with two executors:
       on the model, the real 20 ms waits; on the transistors, each standby started from its settled
       DC state (the whole macro's unclamped DC solution) with a 20 ns unclocked wait, then the
       program's wake and reads through the whole macro
     - ``make tester-transistors`` (one die, fs, 1.08 V, 85 C); ``make tester-model`` (200 dies);
       pytest cases of the tester on the model (planted dies)
     - met: on the transistors one nominal die in 25.9 CPU minutes (15 minutes of wall), L3 fails with 256 cells lost, L2 passes, L1 confirmed, kept L1 (commit c7e2711, 2026-12-25 16:46 UTC); on the model 200 dies with 20 ms waits in 1 minute 50 s, all kept at L1 (commit cd02b33, 17:21 UTC); the tester's pytest cases pass (CI)
   * - R18
     - every input pin a voltage source on the pin, the sequencer's outputs through 1 ohm
     - test
     - every input pin through the output resistance of sg13g2_buf_4 and every sequencer output
       through its routed output cell's (sg13g2_dfrbpq_1, _2, inv_2, inv_4; nor2_1 for KILL and
       SH), the larger of rise and fall, at each corner (``lirsam.macro.DRIVE_OHMS``)
     - ``benches/drive.sp`` at every corner (``signoff sim signoff/lirsam.toml drive``); every
       whole-macro bench
     - met: buf_4 711-1563 ohm, dfrbpq_1 2844-6253 ohm over the corners (drive bench, commit
       e6a911d); every whole-macro bench in CI-1 (commit fe6a3c7) ran through them: read access at ss 2.435 ns (-20 C), 2.442 ns (85 C), every row of the read and function benches met
   * - R19
     - the undrawn periphery's lines simulated with no wire
     - test
     - estimated wire capacitors at 0.2 fF/um, each with its length: PCH_N, SAE, WEN 19.4 fF (97 um
       across 17 columns), DQ(i) (i + 1.5) pitches plus 10 um, WLEN and AQ 10 fF, the predecode
       lines 9 fF, the sequencer's outputs 12 fF, KILL and SH 60 um plus their column's distance
     - the read bench at every corner (access, read_sae_margin, energy)
     - met: read_sae_margin 0.543 ns at ss (lowest), access 1.121-2.442 ns, read energy at tt 3.28 pJ against the row's 4 pJ (the plan's 3.2 pJ budget missed, pending: energy-budget-3p2) (CI-1)
   * - R20
     - the standby rows judged on the die without hdrdrv and ctrl's replica (0.474 at the pin
       against 0.4356 reported)
     - risk
     - the standby bench's deck holds every block on VDDA (hdrdrv, ctrl with its replica and the
       replica's precharge, the cut-off column) in both states, each on its own sense source; the
       replica keeps VDDA (measured: 36.4 nA of the pin's 350.1 nA in standby at ff)
     - row standby_ratio (``standby`` at ff); the current by block
     - met: 0.4941 at the VDDA pin at ff (357.9 / 724.4 nA), 0.474 predicted by the review; the replica's share 38.3 nA in standby (CI-4; 0.4918 and 36.4 nA before the replica bitline was parked, CI-3)
   * - R21
     - the design notes and attempt files spoke of who made a first cut
     - test
     - the notes and attempts speak of the design only (five headings and three sentences
       rewritten)
     - read by ``git grep`` of doc, README and the sources for those words
     - met: no such word in the project's files (this commit's tree)
   * - R22
     - a column with a VM short passes only L1 and the die is rejected; the spare is never tested
     - bug
     - the trim repairs during the search: a failure in one column with the repair unused replaces
       it and restarts from the deepest level (every search opens with a level-0 screen); one
       repair; two failing columns at level 0 reject the die
     - pytest on the model: 1 Mohm VM short repaired and kept, stuck cell repaired at level 0, two
       columns rejected, a failing spare rejected, a sound die keeps the repair unused; the rule
       cases of ``tests/cases/trim_repair.toml``
     - met: 111 pytest cases passed and 5 listed misses written before the repair (pending: tester-cases-before-repair) (CI-1); ``make tester-model``: 200 dies, all kept at L1, none repaired (commit 837399f)
   * - R23
     - a word-line pull-down gate charged through a pass device that stops at VDD - Vt falls
       through the small holder alone; SAE armed one gate before the replica word line falls
     - risk
     - SAE armed by the replica word line's own fall through VDD/2 (an inverter at VDD/2 on RWL);
       the driver (architecture, "Gate-leakage-suppressing word-line driver") charges the
       pull-down's gate from VDD through a PMOS pass device on the word line's local complement
       (MPX, MPS), refreshes every unselected row's gate while WLEN is high, holds a released
       word line with a small NMOS; its pull-ups on a rail cut in standby by a header on BS_N; the
       replica row in ctrl copies the row device for device
     - project row read_sae_after_wl (read bench, every corner); rowdec's bench on the extracted
       17-column word line (rows rowdec_wl_rise, rowdec_wl_fall and rowdec_wake_rise at ss,
       rowdec_wl_unselected at ss and ff, the first access after a standby, a power-up and a wake,
       and the decode, at every corner)
     - met: every word line below VDD/2 0.151-0.309 ns before SAE rises; WLEN to WL 0.345 / 0.349 ns
       at ss, 0.334 ns in the first access after a wake; unselected word lines at most 0.073 V (ss)
       and 0.085 V (ff); one word line in the first access after a standby, a power-up and a wake,
       and no wrong sample, at every corner (CI-7). rowdec's standby current from VDD 5.65 -> 6.18
       nA at tt, 325 -> 276 nA at ff (the first cut without the header: 8.97 and 505 nA; design
       notes, "The word-line drivers' header")
   * - R24
     - the fourth step adds about a fifth of the devices; CI over its bar
     - cost
     - KILL and SH straight from the sequencer (the first cut's B-source holds took four times the
       CPU); pins through resistors, not cells; standby's production trim without the periphery;
       the wake decks' operating point from the settled standby's whole solution; the die sweep
       at 0.1 with 1000 iterations a point and no second look; ctrl beside the standby benches'
       die deck in a deck of its own; the read, function and model benches on the same two decks,
       each simulated once a corner (lirsam.share)
     - GNU time over ``.ci/run`` in a fresh clone
     - not met: 101.4 minutes of wall, 754 core-minutes (CI-13, on a machine on which every bench takes 1.7-2.2 times CI-10's CPU; design notes, "Runs that repeat each other"), 58.4 minutes of wall, 424.6 core-minutes (CI-10), 60.0 and 406.5 (CI-7), 76.2 and 455.5 (CI-4), 86.7 minutes and 421.1 core-minutes (CI-3), 72.2 and 487.9 (CI-2), over the 45-minute bar (pending: ci-time, doc/attempts/ci-time-5 to -9); a 2-core machine would not finish within 120 minutes
   * - R25
     - the cut-off switch's effect on VM restore below the decks' tolerance; one VM node no longer
       speaks for the array
     - test
     - the switch bounded by its on-resistance (two 1.3/0.13 PMOS, at most a quarter of Q1's at
       ss, -20 C, DC); every VM row over the live columns (wake, function, entry, tester, die)
     - project row kill_ron_ratio (``signoff/column.toml``); vm_restore, column_vm_restore
     - met: kill_ron_ratio 0.232 at ss (column CI-1); vm_restore 1.38-2.28 mV over the live columns, column_vm_restore 0.000-0.103 mV (CI-1)
   * - R26
     - a bitline bridged to VSS in the cut-off column still fed by its precharge (77 uA at ff)
     - bug
     - KILL opens the column's precharge supply (a 4 um PMOS in series) and turns its write
       driver's pull-downs off
     - ``repair_standby`` at ff: the selected repaired die's VDDA current with and without a 1 kohm
       BL-to-VSS short in the cut-off column
     - met: the short adds 0.0024 nA to the selected repaired die's 724.2 nA at ff, against 9.64 nA through the cut column's precharge supply (row repair_bl_short 0.0003, at most 1) (CI-2)
   * - R27
     - the replica bitline floats in standby (0.36 V at tt), the input of a skewed inverter: the
       macro draws 274 nA from VDD against 2.9 nA from VDDA
     - bug
     - RBL parked at VSS in standby by two minimum NMOS in series (gates on when no access can be
       granted and the precharge is off), restored by the precharge in the wake cycle
     - project row standby_floating_inputs (bench stbypins at tt and ff: the whole macro's settled
       states, every static gate input of the periphery); the currents at both pins by block
     - met: 0 floating inputs at tt and ff; VDD 27.5 nA and VDDA 4.7 nA at tt in L3 (122.7 nA at
       VDD in the same bench before the fix; 26.5 nA in CI-4, before the new driver), 1375 and 308
       nA at ff (CI-7)
   * - R28
     - a cut-off column's sense amplifier conducts while SAE is high: 4.17 pJ a read in use
     - bug
     - KILL holds its latch tail off
     - project row read_energy_in_use
     - met: 3.85 pJ at tt, each pattern written over its opposite before its reads (CI-13); 3.83 pJ over reads alone (CI-11)
