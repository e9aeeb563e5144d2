# Lirsam

Lirsam is a 256-bit (16 words x 16 bits) SRAM macro for the line buffers of an image-sensor chip, on
IHP SG13G2 with 1.2 V sg13_lv devices (1.08-1.32 V, -20 to 85 C). It reads in 3.2 ns at 250 MHz, and
between frames it lowers its array supply VM through a local DC level controller: a bank of PMOS
headers per column, one wide header straight to VDDA for access and full-level retention, and three
paths through one, two or three diode-connected PMOS for the standby levels L1, L2 and L3. A tester
trim keeps each die one level above the lowest level at which it retains its data.

Everything here is hand-written: the cells are ngspice subcircuits of sg13_lv transistors, the
sequencer is synthesisable SystemVerilog cosimulated with the transistors (ngspice d_cosim on
Icarus), and the trim procedure is Python.

## Block diagram

```
 CLK RST_N CS LVL[1:0]        CE WE A[3:0]             D[15:0]                  Q[15:0]  RDY
   |    |   |   |              |  |   |                  |                        ^      ^
   v    v   v   v              v  v   v                  |                        |      |
 +--------------+  ARM     +----------------+  WLEN  +--------+ WL[15:0] +--------------------------+
 | seq  (SV,    |--------->| ctrl: CLK buf,  |------->| rowdec |--------->| 16 x col (drawn)         |
 | d_cosim)     |  PCH_EN  | input latches,  |        | NAND-  |          |  16 bitcells on BL/BLB   |
 |              |--------->| CS(k-1) flop,   |  PCH_N | NOR +  |          |  hdr slice: Q1, 1-2-3    |
 |              |  BS_N,   | replica bitline,|-----------------------+    |  diode paths -> VM line  |
 |              |  DCL_N3:1| SAE, WEN        |  SAE, WEN            |    +------------+-------------+
 +------+-------+          +--------+--------+----------------+   |                 | BL/BLB x16
        | BS_N, DCL_N  -> hdrdrv (buffers on VDDA) -> every col's header gates       v
        +--> RDY                        (and blclamp)    +------------------------------------+
                                                         | 16 x prech, blclamp, wdrv, sa, dout |--> Q
                                                         +------------------------------------+
```

| cell (cells/) | what |
|---|---|
| bitcell_half, bitcell | 6T cell (driver 0.50/0.13, access 0.15/0.16, load 0.15/0.15); load sources on VM, n-well on VDDA |
| hdr | one column's header slice: Q1 1.2/0.3 to VDDA, paths of 1, 2, 3 diode-connected 0.15/0.13 PMOS |
| col | 16 cells, the header slice and the column's piece of the VM line; drawn in layout/col.py (5.72 um pitch) and simulated extracted in every whole-macro bench |
| prech | precharge PMOS per bitline (their off current counts in standby), with a compensated release so that the bitlines don't rise above VDDA when the precharge lets go |
| blclamp | one NMOS tying BL to BLB while Q1 is off, so the floated bitlines sink together into standby (row vm_startup) |
| wdrv | NMOS pull-downs gated by data and WEN |
| sa | double-tail latch sense amplifier, bitlines on gates only |
| dout | output latch holding Q between reads, Q driver into 20 fF |
| rowdec | 2-to-4 NAND predecode (WLEN in one group), NOR2 per row, two-inverter word-line driver |
| ctrl | clock buffer, input latches (data latches clocked only in writes), CS(k-1) flop, access decision, replica row and bitline, self-timed PCH_N/WLEN/SAE/WEN |
| hdrdrv | inverter buffers on VDDA for the header gates |
| array, lirsam | the levels above (included by the decks, not leaf cells) |

The sequencer `rtl/seq.sv` runs the modes STBY, WAKE and ACTIVE; `ctrl` carries out a request at edge
k only if CE(k) = CS(k) = CS(k-1) = 1 and the sequencer's ARM is 1, so VM has one whole cycle to
restore before any word line fires. Inside a read, from CLK's rise: the precharge lets go, then the
word line rises; the replica bitline ends the word line; the sense amplifiers fire only once the
word line is falling (so their kickback meets no open cell), and the precharge returns after they
let go; the access window ends at CLK's fall.

The macro has no feedback amplifier. VM is its one self-biased node: in standby it is set by the
array's leakage through the chosen diode path, and it has a second, collapsed DC solution. The row
vm_startup shows its start-up: the bench `entry` enters standby at L2 from the access state in one
transient, with the clock stopped and the step free to grow, until VM has settled within 5 mV of its
DC level, and counts the cells lost.

## Results

Every figure below is from one run: `bash .ci/run` in a fresh clone of commit 7ddb0a7, started
2026-12-25 07:07 UTC on this project's 8-core machine (`signoff run signoff/lirsam.toml -j 8`).
All rows are judged on the schematic with estimated wire loads: no column is drawn yet (pending).

| row (specification) | bar | corners | figure | state |
|---|---|---|---|---|
| function: checkerboard and inverse written and read at 250 MHz, standby at L3, wake, every word read | 0 bits | tt | 0 bits (sequencer outputs at 0.5 ns and at 0.1 ns) | met |
| read access, CLK to the last Q bit within 10% | <= 3.2 ns | ss at -20 and 85 C | 1.919 ns (-20 C 1.9185, 85 C 1.9188); tt 1.218, ff 0.892, sf 1.528, fs 1.541 | met |
| bitline split at sense enable | >= 90 mV | all | lowest 993 mV (sf); 1008-1151 at the others | met |
| sense amplifier offset sigma, 50 dies | <= 15 mV | all | tt 7.7, ss 7.9, ff 9.2, sf 7.7, fs 8.3 mV | met |
| split over offset sigma (goal) | >= 4 | worst | 993 / 9.2 = 108 | met |
| VM at the first word line after a one-cycle select from L3 | within 30 mV of VDD | all | 0.9-1.8 mV (VM 0.234-0.735 V in standby before the wake) | met |
| standby current at the kept level over held at VDD | <= 0.5 | ff, 1.32 V, 85 C | 0.427 (kept L2 by a trim at 1.08 V, 85 C and at 1.32 V alike; 274 nA against 642 nA) | met |
| hold margin at the kept level, 10 dies | >= 40 mV | all | lowest: tt 286, ss 197, ff 316, sf 326, fs 249 mV (kept L2; fs L1) | met |
| read margin, 10 dies x 256 cells | >= 100 mV | all | lowest: tt 225, ss 221, ff 201, sf 224, fs 159 mV; nominal at fs 203 mV (aim 200; `signoff sim signoff/lirsam.toml rnm --corner fs --samples 0`, commit 7ddb0a7) | met |
| read energy | <= 4 pJ | tt | 3.88 pJ | met (thin) |
| model's access time against the transistors | within 15% | | no model yet | pending |
| stretch: reading at 330 MHz | 0 bits | tt (extracted) | 0 bits, access 1.218 ns (on the schematic) | met on the schematic; extracted pending |
| stretch: standby ratio | <= 0.3 | ff | 0.427 | unmet (stretch) |
| sequencer RTL bench | 0 failures | | 0 | met |
| sequencer setup, hold, DRC (flow) | >= 0 ns, >= 0 ns, 0 | | no flow yet | pending |
| project row: every cell flipped both ways at the weak-write corner, 10 dies | 0 cells | sf | 0 cells on every die; slowest flip 0.397-0.440 ns after its word line | met |

Bench CPU, per run (R4 of the design review): wall minutes per run in that CI run, all benches sharing 8
cores (`-j 8`); function, read, fast and write run two single-thread simulations side by side, so
their CPU time is up to twice the wall time.

| bench | corners x dies | minutes per run |
|---|---|---|
| function | tt | 18.0 |
| read | ff, fs, sf, ss (-20 C twice: the corner and its `at` temperature), ss at 85 C, tt | 8.1-8.8; ss at 85 C 13.1 |
| fast | tt | 8.0 |
| wake | all five | 2.4-2.8 |
| write | sf x 10 | 7.5 |
| hold | all five x 10 | 0.7-1.1 |
| rnm | all five x 10 | 0.1-0.2 |
| standby | ff | 1.5 |
| saoffset | all five x 50 | under 0.1 |
| seqsim | none | under 0.1 |

The whole `signoff run` took 32 minutes (its spec check 1,914 s) and the whole `.ci/run` 38 minutes,
pytest included, within the 45 minutes that the design review (R4) asks of the sign-off run.

## Commands

Everything is set up by two commands on a fresh machine of this project's kind (the EDA tools, the
kit and `signoff` come with the machine image; `.ci/run` installs the Python packages and GNU time):

- `make sim`: the whole macro at typical writes and reads the checkerboard and its inverse, stands by
  at the deepest level (three diodes) in the settled state of an unclamped DC solution, wakes and
  reads every word; it prints what it read and its figures.
- `make test`: what CI runs (`.ci/run` calls it): the pytest cases, then `signoff run` on the drawn
  column (`signoff/column.toml`: DRC, LVS, extraction, column_vm_restore, the planted layout fault)
  and on the macro (`signoff/lirsam.toml`, every bench and corner with 16 extracted columns), each
  timed by GNU time, then the pending list.

Outside CI:

- `make layout` builds the drawn column, `build/gds/col.gds`, from `layout/col.py` (KLayout on the
  kit's PCells); `make layout-png` draws `doc/col_layout.png` from it.
- `make crossings` runs each block's shortest bench at six crossings of process, supply and
  temperature and writes the table in `doc/crossings.md`.
- `make write-corners` runs the write bench with 10 mismatch dies at tt, ss, ff and fs.
- `python3 -m lirsam.cputable CI_LOG` prints the bench table below from a sign-off run.

`signoff` is a tool this project needs (on the machine's PATH): it judges the benches against the
specification's locked rows. Only its last line counts, and only **SIGNOFF PASS** is signed off;
SIGNOFF OPEN means that everything that failed is on the list `signoff/pending`, which CI prints.

## Repository
`cells/` subcircuits, `layout/` the column's layout script and the project's own rule check,
`rtl/` sequencer, `benches/` decks, cosim wrapper and RTL bench, `lirsam/` Python (bench commands,
trim, crossings), `tests/` pytest (cases in `tests/cases/`, planted faults in `tests/faults/`),
`signoff/` configurations and pending list, `doc/` design notes, review table, crossings, the
layout's picture.
