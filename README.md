# Lirsam

Lirsam is a 256-bit (16 words x 16 bits) SRAM macro for the line buffers of an image-sensor chip, on
IHP SG13G2 with 1.2 V sg13_lv devices (1.08-1.32 V, -20 to 85 C). It reads in 3.2 ns at 250 MHz, and
between frames it lowers its array supply VM through a local DC level controller: a bank of PMOS
headers per column, one wide header straight to VDDA for access and full-level retention, and three
paths through one, two or three diode-connected PMOS for the standby levels L1, L2 and L3. A tester
trim keeps each die one level above the lowest level at which it retains its data. A spare column
(the 17th) replaces one failed column by shift: each column has its own piece of VM, and the failed
one is cut off VDDA by a switch in its header slice, with its precharge and write driver; the trim
finds and repairs it (pins REP_EN and REP_COL[3:0]).

Everything here is hand-written: the cells are ngspice subcircuits of sg13_lv transistors, the
sequencer is synthesisable SystemVerilog cosimulated with the transistors (ngspice d_cosim on
Icarus) and taken through the kit's OpenROAD flow (`flow/`), the column's layout is a KLayout Python
script that places the kit's PCells and draws the wires, the macro's real-number SystemVerilog model
(`model/lirsam.sv`) takes its parameters from block simulations at each corner, and the trim
procedure and its tester program are Python. The datasheet is `doc/datasheet.md`.

## Block diagram

```
 CLK RST_N CS LVL[1:0]        CE WE A[3:0]             D[15:0]                  Q[15:0]  RDY
 REP_EN REP_COL[3:0]             |  |   |                  |                        ^      ^
   |    |   |   |              |  |   |                  |                        |      |
   v    v   v   v              v  v   v                  |                        |      |
 +--------------+  ARM     +----------------+  WLEN  +--------+ WL[15:0] +--------------------------+
 | seq  (SV,    |--------->| ctrl: CLK buf,  |------->| rowdec |--------->| 17 x col (drawn; 16 and  |
 | d_cosim)     |  PCH_EN  | input latches,  |        | NAND-  |          |  the spare)              |
 |              |--------->| CS(k-1) flop,   |  PCH_N | NOR +  |          |  16 bitcells on BL/BLB   |
 |              |  BS_N,   | replica bitline,|-----------------------+    |  hdr slice: cut-off, Q1, |
 |              |  DCL_N3:1| SAE, WEN        |  SAE, WEN            |    |  1-2-3 diode paths -> VM |
 |              |          +--------+--------+----------------+   |    |  (each column its own VM)|
 |              |  KILL[16:0] (each column's cut-off) ---------------+--> +------------+-------------+
 |              |  SH[16:1] (the shift) -------------------------+  |                 | BL/BLB x17
 +------+-------+                                                 |  |                 v
        | BS_N, DCL_N  -> hdrdrv (buffers on VDDA) -> every col's header gates (and blclamp)
        +--> RDY                                         +-------------------------------------+
                                                         | 17 x prech (cut by KILL), blclamp,  |
                                                         | wdrv (DQ(i) or DQ(i-1); cut by KILL)|
                                                         | sa (cut by KILL); 16 x dout (j, j+1)|--> Q
                                                         +-------------------------------------+
```

| cell (cells/) | what |
|---|---|
| bitcell_half, bitcell | 6T cell (driver 0.50/0.13, access 0.15/0.16, load 0.15/0.15); load sources on VM, n-well on VDDA |
| hdr | one column's header slice: the cut-off switch (two 1.3/0.13 PMOS, gate KILL) from VDDA to the slice's rail, Q1 1.2/0.3 to VM, paths of 1, 2, 3 diode-connected 0.15/0.13 PMOS |
| col | 16 cells, the header slice and the column's own piece of VM (cut at both edges); drawn in layout/col.py (5.72 um pitch) and simulated extracted in every whole-macro bench |
| prech | precharge PMOS per bitline (their off current counts in standby), with a compensated release so that the bitlines don't rise above VDDA when the precharge lets go; their supply through a 4.0/0.13 PMOS that KILL opens |
| blclamp | one NMOS tying BL to BLB while Q1 is off, so the floated bitlines sink together into standby (row vm_startup) |
| wdrv | NMOS pull-downs gated by data and WEN; the data chosen from DQ(i) or DQ(i-1) by SH (transmission gates), both pull-downs off when KILL is high |
| sa | double-tail latch sense amplifier, bitlines on gates only; KILL holds its latch tail off (the SAE inverter's pull-down opened by a 2.8/0.13 NMOS on not KILL), so a cut-off column's sa draws only leakage whatever its floated bitlines do (bench `sacut`) |
| dout | output latch holding Q between reads, Q driver into 20 fF; set and reset from column j or column j + 1 by SH(j+1) (transmission gates) |
| rowdec | 2-to-4 NAND predecode (WLEN in one group), NOR2 per row, a gate-leakage-suppressing word-line driver (separate pull-up and pull-down gates; the pull-down's gate charged to VDD on release, then left floating; a holder); the drivers' pull-ups on a rail cut in standby by a header on BS_N |
| ctrl | clock buffer, input latches (data latches clocked only in writes), CS(k-1) flop, access decision, replica row and bitline (the bitline parked at VSS in standby, restored in the wake cycle), self-timed PCH_N/WLEN/SAE/WEN (SAE armed by the replica word line's own fall through VDD/2) |
| hdrdrv | inverter buffers on VDDA for the header gates |
| array, lirsam | the levels above (included by the decks, not leaf cells) |

The sequencer `rtl/seq.sv` runs the modes STBY, WAKE and ACTIVE and decodes the static repair pins into
KILL[16:0] and SH[16:1] (gates on the pins, held through reset); `ctrl` carries out a request at edge
k only if CE(k) = CS(k) = CS(k-1) = 1 and the sequencer's ARM is 1, so VM has one whole cycle to
restore before any word line fires. Inside a read, from CLK's rise: the precharge lets go, then the
word line rises; the replica bitline ends the word line; the sense amplifiers fire only once the
replica word line has fallen through VDD/2 (so their kickback meets no open cell: project row
read_sae_after_wl), and the precharge returns after they let go; the access window ends at CLK's
fall. In standby the replica bitline is parked at VSS, so no gate input of the periphery floats
(design review R27; bench stbypins).

The macro has no feedback amplifier. VM is its one self-biased node: in standby it is set by the
array's leakage through the chosen diode path, and it has a second, collapsed DC solution. The row
vm_startup shows its start-up: the bench `entry` enters standby at L2 from the access state in one
transient, with the clock stopped and the step free to grow, until VM has settled within 5 mV of its
DC level, and counts the cells lost.

## Results

Every figure below is from one run unless it names another: `bash .ci/run` in a fresh clone of
commit 74c6762, started 2026-12-27 20:01 UTC on this project's 8-core machine (an Intel Xeon at 2.0
GHz), HOME empty, nothing else running (`signoff run signoff/column.toml -j 8`, then `signoff run
signoff/lirsam.toml -j 8`; run "CI-13" below): exit 0, **SIGNOFF PASS** for the column and for the
macro (33 of 33 rows met at every corner, the four planted faults caught), pytest 146 passed and 5
listed misses (pending: tester-cases-before-repair); 101.4 minutes of wall and 754 core-minutes,
within CI's 120 minutes and over the 45 that CI may take (pending: ci-time); the same tree with
these documents (commit 9c3c635, run "CI-14", 22:06 UTC) gave SIGNOFF PASS again in 98.7 minutes
and 734 core-minutes. In this run the read
bench's two decks write each pattern over its opposite before reading every word, the function
bench's phase A is those two decks, and the model bench takes the transistors' access from them:
each such deck is simulated once a corner (lirsam.share; design notes, "Runs that repeat each
other"). The circuits are those of run "CI-11" (commit 12f80e2, 2026-12-27 13:40 UTC: SIGNOFF
FAIL, the function bench's runs stopped at their time-out on this machine) and of run "CI-12"
(commit 5005dd2, 15:36 UTC, every bench's time-out doubled: its function bench ran through at
every corner, 0 bits; it was stopped before its verdict, heading past CI's 120 minutes); the
table names CI-10 (commit e2b87ea, 2026-12-27 00:36 UTC), or the earlier CI-4 (commit f382cdb),
where a figure is from an earlier design.

**Extracted:** the column `col` (16 cells, its header slice with the cut-off switch, its own piece of
VM) is drawn (`layout/col.py`) and every whole-macro and die bench simulates 17 extracted columns (C
only; 16 and the spare); the periphery (ctrl, rowdec, hdrdrv, prech, blclamp, wdrv, sa, dout) is
simulated from its schematic, with estimated wire on the lines that cross it (design review R19),
every input pin through a buf_4's output resistance and every sequencer output through its routed
cell's (R18). The drawn column itself (`signoff run signoff/column.toml`: SIGNOFF PASS): DRC 0
(the kit's KLayout deck), LVS matched (108 devices, 26 ports), area 337.4 um2 as signoff measures it
(6.28 x 53.73 um: the 5.72 um pitch and the shared edge lines), 84.7 fF of wire; column_vm_restore
0.000-0.103 mV at every corner; the cut-off switch's on-resistance 0.232 of Q1's at ss, -20 C (project
row kill_ron_ratio, at most 0.25).

| row (specification) | bar | corners | figure | state |
|---|---|---|---|---|
| function: checkerboard and inverse written and read at 250 MHz, standby at L3 (settled, unclamped DC), wake, every word read | 0 bits | tt | 0 bits (sequencer outputs at 0.5 and 0.1 ns; VM 0.592 V in standby, lowest live column; no cell lost) | met, extracted |
| function_corners: the same at every corner, standby at L2 (L3 at tt) | 0 bits | all | 0 bits at every corner; VM in standby (lowest live column) ss 0.616, ff 0.942, sf 0.820, fs 0.468 V; no cell lost | met, extracted |
| read access, CLK to the last Q bit within 10% | <= 3.2 ns | ss at -20 and 85 C | 2.661 ns (-20 C), 2.655 ns (85 C); tt 1.701, ff 1.232, sf 2.096, fs 2.179, over 34 reads, each pattern written over its opposite first (CI-11, reads alone: 2.654 and 2.651 ns at ss; CI-10, before the sense amplifiers' cut-off: 2.644 and 2.630 ns; CI-4, before the new word-line driver: 2.481 and 2.497 ns) | met, extracted |
| bitline split at sense enable (stretch) | >= 90 mV | all | lowest 760.3 mV (sf); 759-921 at the others | met, extracted |
| sense amplifier offset sigma, 50 dies (stretch) | <= 15 mV | all | 8.71-9.90 mV, largest at ff | met |
| split over offset sigma (goal) | >= 4 | worst | 760.3 / 9.90 = 76.8 | met |
| VM at the first word line after a one-cycle select from L3, worst live column | within 30 mV of VDD | all | 1.65-2.58 mV; at fs the settled L3 holds no cell (256 lost, the level the trim never keeps there: design review R13) | met, extracted |
| standby current at the VDDA pin at the kept level over held at VDD, every VDDA block | <= 0.5 | ff, 1.32 V, 85 C | 0.4941 (kept L2 by the 1.08 V production trim and the 1.32 V trim alike; lowest live column's VM 0.944 V; 357.9 nA against 724.4 nA at the VDDA pin, of which in standby the columns 268.4, the live precharge 28.1, the cut-off column's precharge 9.2, the header drivers 14.0, the control block's replica 38.3 nA; 0.4918 in CI-3, before the replica bitline was parked) | met, extracted |
| vm_startup: cells lost entering L2 from the access state in one transient until VM settles | 0 cells | all | 0 at every corner; every live column within 5 mV of its DC level in 0.006 ms (ff) to 13.6 ms (ss, -20 C) | met, extracted |
| hold margin at the kept level, 10 dies, every cell at the lowest live column's VM | >= 40 mV | all | lowest: tt 253.9, ss 185.0, ff 294.2, sf 316.6, fs 233.7 mV; kept L2 on every die, L1 at fs; no die rejected; each level's sweep at steps of 0.1 (design notes, "The die sweep's step") | met, extracted |
| read margin, 10 dies x 256 cells | >= 100 mV | all | lowest: tt 224.4, ss 221.3, ff 201.0, sf 224.0, fs 159.2 mV | met |
| read energy (the read bench's transistor netlist, the sequencer cosimulated as RTL) | <= 4 pJ | tt | 3.547 pJ over 34 reads, each pattern written over its opposite first, with the cut-off column as the chip has it in use (its sense amplifier's latch tail held off by KILL); 3.528 pJ in CI-11 over reads alone; the project's budget for the extracted column, 3.2 pJ, missed: pending energy-budget-3p2 | met, extracted |
| project row read_energy_in_use: the read energy with the sequencer's own energy a cycle added (its routed netlist on the kit's transistors, beside the read decks) | <= 4 pJ | tt | 3.849 pJ (3.547 + 0.302); 3.830 in CI-11 over reads alone; 4.17 pJ before the sense amplifiers' cut-off (hand run of the read bench, commit 668e4f0) | met, extracted |
| model's access time against the transistors (row model_access) | within 15% | all | tt 2.30, ss 2.19, ff 1.49, sf 1.70, fs 2.43% (model 1.662 / 2.603 / 1.214 / 2.061 / 2.126 ns against the transistors' 1.701 / 2.661 / 1.232 / 2.096 / 2.179 ns, the read bench's 34 reads) | met |
| stretch: reading at 330 MHz | 0 bits | tt (extracted) | 0 bits, access 1.683 ns (reads alone, each pattern's run starting with the array holding it) | met, extracted |
| stretch: standby ratio | <= 0.3 | ff | 0.4941 | unmet (stretch) |
| sequencer RTL bench (alone and inside the model) | 0 failures | | 0 (the planted faults caught: the standby paths' bit order and the repair's shift select one column off) | met |
| sequencer setup, hold, DRC (flow) | >= 0 ns, >= 0 ns, 0 | slow and fast Liberty | 0.046 ns, 0.074 ns, 0 (93 cells with the repair decode) | met, routed |
| project row seqflow_clk_to_out: slowest CLK to sequencer output (the cosimulation's bridges assume 0.5 ns) | <= 0.5 ns | slow Liberty | 0.454 ns (BS_N); REP pins to KILL and SH 1.510 ns, no clock | met, routed |
| project row write_flips: every cell flipped both ways at the weak-write corner, 10 dies | 0 cells | sf | 0 cells on every die; slowest flip 0.292-0.358 ns after its word line; write word line 0.804-0.848 ns wide | met, extracted |
| project row read_wl_after_pch: word line rises after the precharge is off (R7) | > 0 ns | all | tt 0.318, ss 0.529, ff 0.223, sf 0.403, fs 0.413 ns | met, extracted |
| project row read_sae_margin: SAE rises inside the access window (R15) | > 0 ns | all | tt 0.878, ss 0.272, ff 1.174, sf 0.624, fs 0.575 ns (CI-11, reads alone: tt 0.950, ss 0.346) | met, extracted |
| project row read_sae_after_wl: every word line below VDD/2 before SAE rises through VDD/2 (R23) | > 0 ns | all | tt 0.204, ss 0.309, ff 0.152, sf 0.242, fs 0.272 ns (before the change, with SAE armed one gate before the replica word line fell: 0.124 ns at tt, a hand run of the read bench with commit f3a8cd6's ctrl) | met, extracted |
| project row read_bl_overshoot: highest bitline less VDDA over the read cycles (R8) | <= 20 mV | all | tt 16.4, ss 15.9, ff 15.3, sf 17.4, fs 13.2 mV; over the whole run, writes included, sf 27.2, ss 25.8, tt 21.0 mV, the first write after a read (pending: write-bl-overshoot) | met, extracted |
| project row standby_floating_inputs: static gate inputs of the periphery between 10% and 90% of their supply in a settled standby or held state (R27) | 0 nets | tt, ff | 0 and 0 (the replica bitline, parked at VSS; before, 0.325 V at tt in this bench, where it was the one such net) | met, extracted |
| project row repair_function: a die with column 5's VM shorted to VSS by 100 kohm, repaired by the spare | 0 bits | tt | 0 bits | met, extracted |
| project row repair_standby_ratio: that die's standby ratio at the VDDA pin | <= 0.5 | ff | 0.4943 (the same die at the 1.08 V production trim, kept L2; 358.3 nA against 724.7 nA) | met, extracted |
| project row repair_bl_short (R26): what a 1 kohm BL-to-VSS short in the cut-off column adds to the selected die's VDDA current, over that column's precharge supply current | <= 1 | ff | 0.0003: the short adds 0.0024 nA at the pin, against 9.64 nA through the cut-off column's precharge supply (its 4 um switch off, with the full VDDA across it); 77 uA with the precharge feeding it, as the review measured | met, extracted |
| project row kill_ron_ratio (R25, signoff/column.toml): the cut-off switch's on-resistance over Q1's | <= 0.25 | ss | 0.232 | met, extracted |
| project rows rowdec_wl_rise / rowdec_wl_fall: WLEN to the selected word line through VDD/2, worst of the 16 addresses, on the extracted 17-column word line (R23) | <= 0.35 ns | ss | 0.345 / 0.349 ns | met, extracted load |
| project row rowdec_wake_rise: the same in the first access after a wake, the drivers' rail from 0 V | <= 0.35 ns | ss | 0.334 ns | met, extracted load |
| project row rowdec_wl_unselected: the highest unselected word line while another fires | <= 0.1 V | ss, ff | 0.073 V (ss), 0.085 V (ff) | met, extracted load |
| project rows rowdec_first_access_standby / _pwrup / _wake: word lines above VDD/2 in the first access after a long standby, a power-up, a wake | 1 line | all | 1 / 1 / 1 at every corner | met, extracted load |
| project row rowdec_decode: word-line samples wrong in the three runs (the selected line not above 0.9 VDD while WLEN is high, any other not below 0.1 VDD) | 0 | all | 0 at every corner | met, extracted load |

**Standby current at both pins** (bench stbypins, row standby_floating_inputs; the whole macro's
settled state at each level, currents as means over 15 ns of an unclocked transient; VDD / VDDA in
nA): tt, 1.2 V, 27 C: held 35.0 / 12.3, L1 29.2 / 6.6, L2 29.2 / 5.4, L3 29.2 / 4.7; ff, 1.32 V,
85 C: held 1725 / 774, L1 1400 / 422, L2 1400 / 353, L3 1400 / 308. The VDD pin carries the
periphery's own leakage (ctrl 12.4, rowdec 6.2, the columns' periphery 7.5, the output latches
3.0 nA at tt; 618, 276, 303, 202 nA at ff), which the level control does not touch but for the
word-line drivers' header: at tt standby saves 14-16 nW of 56.7 nW, and pays for its wake (1.49 pJ
at tt) after 93-108 us (datasheet, "Standby"). Before the replica bitline was parked, the same deck
drew 122.7 nA from VDD at tt (R27); the whole macro's standby at tt, L3, is now 33.9 nA at both pins,
1.7 nA of it the sense amplifiers' cut-off device (on in every live column; 27.5 nA from VDD at tt
in CI-10, before it).
The gate-leakage-suppressing word-line driver (design review R23) with its header under BS_N took
rowdec's standby current from VDD from 325 to 276 nA at ff and from 5.65 to 6.18 nA at tt (design
notes, "The word-line drivers' header"); selected, with the header on, rowdec draws 11.4 nA at tt
and 524 nA at ff (CI-4's driver: 5.65 and 325.4), and the wake energy at tt rose from 1.17 pJ in
CI-4 to 1.49 pJ (the wake cycle now recharges the drivers' rail among the rest; the energy was
not split by block). The driver and its replica copy cost read access (ss at -20 C: 2.644 ns
in CI-10 against 2.481 ns in CI-4) and read energy (tt, in the read bench's former state: 3.59
against 3.28 pJ); both rows are met.

**The repair's cost.** Read access at ss, against the CI run of the design before the spare column
(commit 40720f7: 2.291 ns at -20 C, 2.279 ns at 85 C): +0.144 and +0.163 ns in the CI run of commit
fe6a3c7 (2026-12-26 06:07 UTC), the first with the spare column; SAE armed by the replica word
line's own fall (CI-4) adds 0.046 and 0.055 ns more (2.481 and 2.497 ns), and the new word-line
driver with its replica copy (CI-10) 0.163 and 0.133 ns more (2.644 and 2.630 ns), and the sense
amplifiers' cut-off (KILL holds a cut column's latch tail off; CI-11) 0.010 and 0.021 ns
more (2.654 and 2.651 ns); the run above, whose read bench reads after writing, gives 2.661 and
2.655 ns (the bench, not the circuit). The first change holds
the repair's devices and the spare column's loads and also the bench conditions made full at the
same time (source resistances, estimated wire), which cost the design nothing; no run separated the
two, so the plan's budget for the repair alone (at most 0.1 ns at ss) is not shown met (pending:
repair-access-budget). Its largest part, the output latch's choice of column, costs 0.08 ns of SAE
to Q at ss on its block bench (design notes, "Repair's devices on their block benches"). Area: one
more column, 337 um2 of the array (about 1.9% of the macro's estimate), and the periphery's choice
and cut-off devices in the periphery estimate (`make area`).

Read energy at tt by block (`signoff sim signoff/lirsam.toml energy --corner tt`, extracted column,
hand run on commit 74c6762, the tree of run CI-13, started 2026-12-27 21:44 UTC; the read bench's
decks, each pattern written over its opposite and every word read, with each block on a supply
source of its own, the cut-off column as the chip has it in use; averaged over the 34 reads): ctrl
1.463, sense amplifiers 0.886, output latches and Q drivers 0.570, precharge 0.354, row decoder
0.272, write drivers 0.003, columns and header drivers about 0; 3.547 pJ on the transistors, and
the sequencer 0.302 pJ: 3.849 pJ a read in all (the read bench in CI-13: 3.547 and 3.849). The sequencer's share is its own energy from VDD in each read cycle: the routed
netlist of the sequencer flow (`flow/seqroute.sh`), each cell on the kit's transistor netlist, each
net with its extracted capacitance and each output with the macro's load on it (the flow's
set_load), simulated with the read bench's clock and inputs beside its decks (`lirsam/seqenergy.py`;
the whole-macro decks cosimulate the sequencer as RTL, which draws nothing). At the high supply the
read energy exceeds 4 pJ (ff, 1.32 V, 85 C: 4.64 pJ on the transistors in CI-13); the row holds at
typical only.

Writing with mismatch at the other corners (second review, case 1; not in CI, for CPU, about 5 CPU
minutes a die: 4.7-5.0 at sf in CI; these runs are of the design before the spare column, 16
columns, and were not repeated since): `make write-corners`, 10 dies a corner, 0 cells wrong on every
die at every corner: tt and ss on commit 824159a (started 2026-12-25 13:12 UTC; the read path before
the 8-cell replica, whose write word line kept its width), ff and fs on commit 9244582 (`make
write-corners WRITE_CORNERS="ff fs"`, started 14:56 UTC). Those four ran on gear integration, before
the write bench moved to trapezoidal (doc/attempts/ci-time-4), which reads the flips 0.01-0.03 ns
slower; sf is from the CI run of commit 40720f7 (16 columns), on trapezoidal.

| corner | dies | cells wrong | slowest flip after its word line | narrowest write word line |
|---|---|---|---|---|
| tt | 10 | 0 | 0.247-0.273 ns | 0.606 ns |
| ss | 10 | 0 | 0.410-0.458 ns | 0.970 ns |
| ff | 10 | 0 | 0.184-0.193 ns | 0.446 ns |
| fs | 10 | 0 | 0.270-0.323 ns | 0.786 ns |
| sf (CI of 40720f7, row write_flips) | 10 | 0 | 0.365-0.418 ns | 0.774 ns |

Crossings (each block's shortest bench at six crossings of process, supply and temperature): the
table and its findings are in `doc/crossings.md` (`make crossings` on commit 1ee7a34, then hold and
read again on the extracted column on commit cea35e1, 2026-12-25; the design before the spare
column, not repeated since). Every block meets every bar there except the `sa` block bench's 10 mV
reads at slow-cold, a listed miss (pending: crossings-sa-10mv).

**Model.** `model/lirsam.sv` is the macro in real-number SystemVerilog: the sequencer's own RTL
inside, VM a real that restores toward VDDA with tau_restore and falls to the level's voltage with
the level's fall time, computed exactly between events (so millisecond waits cost nothing), each
cell lost when VM falls below its retention voltage (it then reads X), a read's Q after the sum of
the stage delays (CLK to word line, word line to SAE, SAE to Q), the access rule as the transistors
apply it. The bench `model` (row model_access, every corner) simulates the blocks that give the
parameters on the transistors at its corner (a path deck of ctrl, rowdec and the word line's
extracted load for the delays, one column slice for SAE to Q, one column into each standby level for
the levels, fall times and standby current, a wake through hdrdrv for tau_restore, the nominal
cell's hold margin for the retention voltage), writes the table `model_params.txt` in its run
folder, runs the model's read bench in Icarus, takes the transistors' access from the read
bench's two decks at its corner (34 reads; simulated once for both benches, lirsam.share), and
prints the error: 1.49-2.43% at every corner (table above); 1.6-4.1 CPU minutes a corner. Its
figures by corner are also in the datasheet.

**Sequencer flow.** `make seqflow` (and the bench `seqflow` under signoff) runs `flow/seqflow.sh`:
`rtl/seq.sv` through OpenROAD-flow-scripts on ihp-sg13g2 (Yosys with the slang front end, floorplan
with the block's own small power grid, placement, clock tree, routing, fill and GDS, with
`flow/config.mk` and the work folder `build/flow`; the flow's one invocation is `flow/seqroute.sh`),
then the RTL bench on the routed netlist, the kit's KLayout DRC (main and extra rules, one thread)
and OpenSTA on the routed result. Timing uses
the kit's slow Liberty (1.08 V, 125 C, RC +11%) and fast Liberty (1.32 V, -40 C, RC -11%), with a 5%
derate at 250 MHz. Constraints (`flow/constraint.sdc`): CS and LVL are sampled at CLK; RST_N is
asynchronous, bounded by one period; every output must settle within 0.5 ns of CLK at the macro's
pin (the cosimulation's output bridges assume 0.5 ns) and not before 0.1 ns, into the gates it
drives (`flow/loads.sp`) plus 20 fF of wire; CLK is timed from its pin with a 0.12 ns transition
(the specification's bench conditions give 100 ps edges). REP_EN and REP_COL are static and feed only the repair
decode (KILL[16:0], SH[16:1]: gates, not flops, held through reset): a change must reach KILL and SH
within one period, with no hold check, into their estimated loads (flow/loads.sp: the header slice's
cut-off PMOS and a few periphery gates on KILL, the two data choices on SH, and 100 um of wire
each); they have no clock-to-output and are left out of it. The seven output flops take CLK from the
port; the five inner flops sit behind one buffer. Hand run (`signoff sim signoff/lirsam.toml
seqflow`, commit 0020695, started 2026-12-25 16:45 UTC): 36 cells (12 flops) on a 60.8 x 60.8 um
die; setup slack 0.049 ns (slow), hold slack 0.071 ns (fast), DRC 0, CLK to output 0.451 ns at slow
(the latest, BS_N); the routed netlist passes the RTL bench; 102.6 CPU-s. With the delay of an
outside CLK driver counted (a buf_4 model), it would be 0.504 ns: the 0.5 ns bridges have no margin
beyond the pin. With the repair decode (the same command on the flow of commit 91db34a, 2026-12-26
04:27 UTC): 93 cells (12 flops) on a 75.8 x 75.8 um die; setup 0.046 ns, hold 0.074 ns, DRC 0,
CLK to output 0.454 ns (BS_N); REP pins to KILL and SH 1.510 ns at slow against the 4 ns bound;
75.5 CPU-s.

**Production trim as a tester program** (`lirsam/tester.py`; design review R17): write the
checkerboard and its inverse, stand by at each level lowest VM first with a 20 ms wait (1.5 x the
13.5 ms that L2 takes to settle at ss, -20 C in the row vm_startup; L3's settling time at -20 C is not
measured), wake, read; keep the lowest passing level plus one step, confirm it; reject a die where
no level passes, only L1 passes, or the confirmation fails (lirsam.trim decides). The same pin
program runs on two executors:
- on the model (`make tester-model`: the model bench's table at fs, the production trim's 1.08 V and
  85 C; 200 dies, seed 20261225, each cell's retention voltage drawn from N(0.2766 V, 13.9 mV), the
  DC fit of `make tester-vret` over 4 mismatch dies at fs, 1024 cells, 0.2375-0.3275 V; commit
  cd02b33 on branch tester, 2026-12-25 17:21 UTC): kept at L1 200, at L2 0, rejected 0; every die
  fails its L3 search (VM 0.240 V lies below almost every cell's retention voltage), passes L2 and is
  confirmed at L1. 1 minute 50 s of wall.
- on the transistors, one nominal die at fs, 1.08 V, 85 C (`make tester-transistors`, commit c7e2711
  on branch tester, 2026-12-25 16:46 UTC; each standby from its settled DC state with a 20 ns wait):
  L3 fails (VM 0.239 V, 256 of 256 cells lost), L2 passes (VM 0.468 V), L1 confirmed (VM 0.786 V),
  kept L1; 25.9 CPU minutes, 15 minutes of wall; not in CI. No mismatch die: signoff draws mismatch
  for two samples or more only, and each would cost as much again.
- With the spare column and its repair (design review R22; `lirsam/trim.py`, pins REP_EN and
  REP_COL in the program; each search opens with a level-0 screen at VM = VDDA; one failing column
  is replaced and the search restarts): `make tester-model TESTER_PARAMS=tests/cases/tester/params.txt`
  (the hand table at fs, the spare's cells drawn too; commit 837399f on branch trim, 2026-12-26
  04:23 UTC, 2 min 34 s): kept at L1 200, repaired 0, rejected 0. The repair's own cases run on
  the model with die descriptions (tests/test_tester_repair.py): a 1 Mohm VM short in one column
  (levels from the bench defect_vm at fs) repaired and kept at L1, a stuck cell repaired at level
  0, defects in two columns or in the spare rejected, a sound die left unrepaired.
- Its pytest cases run on the model in Icarus (seconds, in CI): a die that fails at every level, one
  that passes only at L1 and one that fails its confirmation are rejected (the last from a copy of the
  table with the two-diode path open, since retention voltages alone can't make a die pass L3 and fail
  L2); a sound die is kept one step above its lowest pass.
- The sequencer's bench (`make -s seqsim`, row sequencer_bench) runs the sequencer alone and inside
  the model: reset, standby at each level with the 20 ms wait, wake, refused requests (CS low, the
  wake cycle, the first edge after reset), data read back, Q and RDY checked at every edge, any X or Z
  a failure. The planted sequencer fault (the standby paths decoded in the wrong bit order, so LVL 1
  opens the three-diode path) gives 442 failures.

**Area.** The drawn column: 337.42 um2 as signoff measures it (6.28 x 53.73 um: the 5.72 um pitch
plus the halves of the VSS lines shared with the neighbours; the header slice 1.3 um taller for the
cut-off switch). The macro's area is an estimate (`make area`, lirsam/area.py, on the column
report of run CI-11, commit 12f80e2): 17 columns abutted at the pitch 5,255 um2; the periphery's
devices at the drawn column's density (device footprints over its area), ctrl's standard cells at
their LEF size over a 0.7 row utilisation: about 12,421 um2 (the sense amplifiers 2,582, the row
decoder 3,613, ctrl 2,958); in all about 17,676 um2, and the routed sequencer's own die (75.8 x
75.8 um with the repair decode) beside it. The spare column costs one pitch of the array, 309 um2
(1.7% of the estimate). Only the column is drawn.

## Bench CPU

CPU minutes per bench in run CI-13 (commit 74c6762, 2026-12-27 20:01 UTC), from each command
bench's own `cpu_s` figure (its ngspice runs' user and system CPU) and GNU time over each whole
`signoff run`; made by `python3 -m lirsam.cputable` from that run's log and folders (generated),
with the last row added by hand from the same log. The plain decks are saoffset's 250 runs and the
row decoder's 5; the faults are the four planted ones of the macro. A deck that several runs write
alike is simulated once (lirsam.share) and counts to the run that simulated it: the function bench
at ss, ff, sf and fs and the read bench at tt and at ss, 85 C simulated the read decks; the read
bench's other runs and the model bench read them:

| bench | runs | CPU minutes in all | CPU minutes per run |
|---|---|---|---|
| function | 5 | 201.4 | 19.3-48.7 |
| write | 10 | 135.8 | 12.7-14.3 |
| hold | 50 | 121.4 | 1.8-4.0 |
| read | 7 | 76.6 | 0.0-43.7 |
| repair_function | 1 | 34.1 | 34.1-34.1 |
| entry | 5 | 30.2 | 5.4-7.4 |
| wake | 5 | 26.6 | 4.7-5.7 |
| fast | 1 | 19.2 | 19.2-19.2 |
| model | 5 | 14.4 | 1.6-4.1 |
| stbypins | 2 | 13.4 | 5.0-8.3 |
| rnm | 50 | 9.9 | 0.2-0.2 |
| standby | 1 | 6.9 | 6.9-6.9 |
| repair_standby | 1 | 6.6 | 6.6-6.6 |
| seqflow | 1 | 3.5 | 3.5-3.5 |
| whole `signoff run` of signoff/column.toml (GNU time) | 1 | 0.9 | wall 0.3 min |
| whole `signoff run` of signoff/lirsam.toml (GNU time) | 1 | 741.4 | wall 100.8 min |
| of which no bench printed its CPU (plain decks, faults, signoff itself) | | 41.6 | |
| whole `.ci/run` (GNU time; pytest, 151 cases, run beside sign-off, included) | 1 | 753.8 | wall 101.4 min |

CI may take 45 minutes on 8 cores: this run took 101.4 minutes and 753.8 core-minutes, within CI's
own 120 (pending: ci-time). The same design in CI-12 (commit 5005dd2) spent about 880 core-minutes,
399 of them in the function, read and model benches against 292 here; the first wave of runs (the
function and read benches at every corner) ended at 37 minutes against 46. On this machine every
bench takes 1.7-2.2 times the CPU of the same bench in CI-10 (commit e2b87ea: 58.4 minutes and
424.6 core-minutes), so runs on the two machines compare poorly; CI-7 (commit 5483326) took 60.0 and
406.5, CI-4 (commit f382cdb) 76.2 and 455.5, and 40.8 and 281.2 before the spare column. Signoff
runs the rows in the order written, the locked rows first, then the project's rows
(repair_function and the write bench's ten dies, the longest, first of them) and the planted
faults: here the rows ended at 95 minutes, the faults at 100.8. On a machine with N cores, expect
about 754 / N minutes on this machine's cores plus the tail: a 2-core machine would not finish
within CI's 120 minutes (design review R24).

**Planted faults** (each a patch in tests/faults/ that signoff applies to a copy; all five caught
in CI-13, four of the macro in 347 s, the column's one): the cell's driver at the access width fails
read_margin; the layout's missing via fails the column's LVS; the precharge dummy's source on VDDA
(a slip that moves the model bench's standby current) fails standby_ratio; the sequencer's standby
paths decoded in the wrong bit order fail the sequencer's bench; the repair decode's shift select
one column off (tests/faults/seq_shift_off_by_one.patch: SH(i) = REP_EN and i >= k) fails the
sequencer's bench (2490 failed checks in a hand run on a patched copy, 0 on the clean tree).

## Commands

Everything is set up by two commands on a fresh machine of this project's kind (the EDA tools, the
kit and `signoff` come with the machine image; `.ci/run` installs the Python packages and GNU time):

- `make sim`: the whole macro at typical writes and reads the checkerboard and its inverse, stands by
  at the deepest level (three diodes) in the settled state of an unclamped DC solution, wakes and
  reads every word; it prints what it read and its figures.
- `make test`: what CI runs (`.ci/run` calls it): `signoff run` on the drawn column
  (`signoff/column.toml`: DRC, LVS, extraction, column_vm_restore, kill_ron_ratio, the planted
  layout fault) and on the macro (`signoff/lirsam.toml`, every bench and corner with 17 extracted
  columns, the repair rows on defective dies among them), each timed by
  GNU time, with the pytest cases run beside them (their log, build/pytest.log, printed after), then
  the pending list; a failing pytest case or sign-off fails it.

Outside CI:

- `make layout` builds the drawn column, `build/gds/col.gds`, from `layout/col.py` (KLayout on the
  kit's PCells); `make layout-png` draws `doc/col_layout.png` from it.
- `make crossings` runs each block's shortest bench at six crossings of process, supply and
  temperature and writes the table in `doc/crossings.md`.
- `make write-corners` runs the write bench with 10 mismatch dies at tt, ss, ff and fs.
- `make seqflow` takes the sequencer through the flow (the bench `seqflow` runs the same script).
- `make model-sim PARAMS=...` runs the model's own Icarus read bench with a parameter table (the
  model bench writes one a corner, `model_params.txt`, in its run folder).
- `make tester-model`, `make tester-vret`, `make tester-transistors`: the production trim as a
  tester program on the model (200 dies), the retention-voltage fit it draws them from, and the same
  program on the transistors for one die.
- `make area` prints the drawn column's area and the macro's estimate; `make datasheet RUN="..."`
  writes `doc/datasheet.md` and its plots from the last sign-off run's folders.
- `python3 -m lirsam.cputable CI_LOG` prints the bench table below from a sign-off run.
- Benches without a row, run by hand with `signoff sim signoff/lirsam.toml BENCH --corner C`:
  `drive` (the output resistances of sg13g2_buf_4 and the routed sequencer's output cells, R18),
  `defect_vm` (one column's VM with a VM-to-VSS short, for the model's die descriptions), the
  block benches `prech`, `wdrv`, `sa`, `sacut` (a cut-off column's sense amplifier beside a live one
  with both bitlines low: energy a cycle and static current from VDD), `energy` (read energy by
  block, the sequencer's share beside it at tt) and `seqenergy` (the sequencer's own energy a read
  cycle: its routed netlist from `flow/seqroute.sh` on the kit's transistors, with its extracted
  wire capacitance and the macro's loads, `lirsam/seqenergy.py`; the read bench runs the same beside
  its decks at tt). A defective or repaired die on the transistors: the function and standby benches take
  `--repair K` and `--defect KIND:COL:OHMS` (kind `vm` or `bl`), as the benches repair_function and
  repair_standby do.
- A whole-macro deck that several runs write alike (the read bench's two decks, which the function
  and model benches also read) is simulated once: `lirsam/share.py` keys it by its text and the
  content of the files it names, stores its waveforms under build/runs-shared/ (`make clean`
  empties it), and a later run of the same key links them into its own folder beside a note
  (`NAME.shared.txt`) of where they were simulated.

`signoff` is a tool this project needs (on the machine's PATH): it judges the benches against the
specification's locked rows. Only its last line counts, and only **SIGNOFF PASS** is signed off;
SIGNOFF OPEN means that everything that failed is on the list `signoff/pending`, which CI prints.

## Repository
`cells/` subcircuits, `layout/` the column's layout script and the project's own rule check,
`rtl/` sequencer, `model/` the macro's real-number model and its read bench, `flow/` the
sequencer's OpenROAD flow, `benches/` decks, cosim wrapper, RTL benches and the tester's player,
`lirsam/` Python (bench commands, trim, tester program, crossings, area, datasheet), `tests/` pytest (cases in `tests/cases/`, planted faults in `tests/faults/`),
`signoff/` configurations and pending list, `doc/` design notes, review table, crossings, the
layout's picture.
