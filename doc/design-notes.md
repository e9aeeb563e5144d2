# Lirsam: design notes

Each design failure met while building Lirsam: what failed, its cause, and the fix. Figures name the
run that made them; "hand run" means a plain ngspice deck on the kit's corner library, not a signoff
bench, and is not a sign-off figure.

## Header bank: VM set by Q1's leakage, not by the diodes
- Failed: the first header slice (Q1 0.5/0.13 per column, the plan's 8 um of L 0.13) left VM at
  0.99 V... in standby at ff, 85 C the kept levels barely moved and the standby current stayed at
  0.58-0.64 of the held current (hand run: one column, 16 cells, checkerboard by .nodeset, DC).
- Cause: sg13_lv PMOS leak 4.3 nA/um at L 0.13 (ff, 85 C, |VDS| 1.32 V), more than twice the NMOS
  (1.9 nA/um); an off Q1 feeds VM as much as the diodes do.
- Fix: Q1 at L 0.3 (0.55 nA/um, 8x less), W 1.2 per column to keep W/L = 4 (64 over the macro).

## Precharge leakage into floated bitlines
- Failed: with 0.6/0.5 precharge PMOS gated off, the bitlines stayed near 1.05 V and the precharge
  path carried 12.5 nA per column at ff, 85 C, a third of the held current (hand run as above; a
  first deck also left the precharge gate floating, which is how the number was first seen).
- Cause: PMOS off leakage at the corner; the plan's 0.04-0.08 share assumed long-L devices.
- Fix: precharge devices at L 0.3 (see `prech`); the floated bitlines now sink to about 0.04 V and
  the precharge path carries 0.6 nA per column.

## sg13_lv NMOS leak more at longer L
- Seen: NMOS off current 1.9 nA/um at L 0.13, 5.4 at 0.2, 13 at 0.5 (ff, 85 C, hand run).
- Consequence: the driver stays at L 0.13; the access device's L 0.16 (for read margin) costs a
  little leakage, which the floated bitlines mostly hide in standby.

## Diode steps
- Minimum diodes (0.15/0.13) give the largest step for the column's leakage. Levels L1/L2/L3 (hand
  run, one column, DC): ff 1.32 V 85 C 1.10/0.87/0.63 V; fs 1.08 V 85 C 0.79/0.48/0.24 V;
  tt 1.2 V 27 C 1.00/0.80/0.59 V; ss 1.08 V -20 C 0.86/0.68/0.53 V; sf 1.08 V -20 C 0.93/0.81/0.72 V.
- The plan's kept L2 <= 0.82 V at ff is missed (0.87 V), yet the standby current ratio there is
  0.40 in the same hand run; the standby bench gives the sign-off figure.

## Control: edge flops on the access path
- Failed: with the kit's sg13g2_dfrbp_1 flops for address and control and a delayed clock waiting
  for them, sense enable came 2.35 ns after CLK at ss, 1.08 V, -20 C (hand run of ctrl with its
  replica), too close to the 3.2 ns access limit once the sense amplifier and output are added.
- Cause: the flop's clock-to-Q (about 0.5 ns at ss, -20 C, with its load) plus a delay line that must
  exceed it, plus slow NOR stages in the DONE latch.
- Fix: input latches (kit sg13g2_dlhq_1/dlhrq_1), transparent while CLK is low and closed by its
  rising edge, so address and decision are settled at the edge; CS(k-1) stays an edge flop; sense
  enable taken from the replica sense directly. SAE then 1.31 ns after CLK at ss (same hand run).

## Operating point of the whole macro
- Failed: the first whole-macro deck sat in ngspice's gmin stepping for minutes.
- Cause: Newton from zero on about 3,000 devices with latches; also, in a block deck, undriven
  inputs of ctrl (floating gates) stopped the operating point at the slow-PMOS corners.
- Fix: `.option noopiter` (gmin stepping at once: 12 s); every input driven in block decks.

## Control: sense enable late against light bitlines
- Seen: the bitlines carry 11 fF, not the plan's 25-30 fF (periphery helper's measurement on a real
  column), so a cell takes a bitline to 0 V in about 0.3 ns at tt; the replica's latency (replica
  word line, replica bitline to VDD/2, the sense inverter, the SAE driver into about 100 fF) is longer,
  and the split at sense enable is 1.0-1.2 V at every corner (`read` bench, signoff run of 06:06 on
  the tree of commit "Pending list; faster sense-enable path"). Reads are right, and the split is
  far above 4 sigma of the sense amplifier; the cost is energy (a full bitline swing each read) and
  about 0.3 ns of access.
- First fix: SAE from the replica sense directly (not through the DONE latch), a 4x NAND3 and a 16x
  driver: SAE 0.19 ns after the replica sense at tt, from 0.24 (hand run of one read).
- Still open: read energy at tt is 3.88 pJ against 4 pJ; a shorter word-line pulse (earlier replica)
  would cut the bitline swing.

## Simulation cost of the whole macro
- Seen: about 2.5-6 s of CPU per simulated ns for the whole macro (about 3,000 PSP devices through
  OSDI, about 30 ms per Newton iteration); a continuous write-read run of 70 cycles takes 20 minutes.
- Cause and fixes: the cells first sat at their metastable point (nodesets lost in gmin stepping),
  which also slowed the run: cells now start by .ic on their '0' nodes. XSPICE devices lower trtol
  to 1: `set xtrtol=7` restores the usual value. reltol 1e-3 in these decks. Read, write and
  fast benches run two halves (one per pattern) side by side.

## Sense amplifier (periphery helper's first cut)
- StrongARM first cut: offset sigma 33 mV at tt and 0.29 ns to resolve at ss; the latch NMOS alone
  gave 26.5 mV. Fix: a double-tail latch (Schinkel et al., ISSCC 2007).
- Double-tail with a strong input tail (2 um): every decision came out reversed (the input stage
  finished before the latch tail, and its falling node coupled through the switch's gate-drain
  capacitance). Fix: a weak input tail (0.8/0.2) and a fast SAEB inverter.
- Latch PMOS 1.5/0.13 set most of the offset (17 mV). Fix: 2/0.2 and 1.5 um release switches.
- Reset PMOS 0.3 um left the first-stage nodes 3-6 mV apart after 0.7 ns at ss, so the offset
  followed the previous read. Fix: 0.6 um.
- Offset sigma now 7.7-9.2 mV over 50 dies a corner (`saoffset`, signoff sim at each corner).

## Output latch
- A NOR-latch dout took 0.48 ns from OUTB to Q at ss through a series PMOS. Fix: an NMOS-written
  cross-coupled latch and a 2.5/1.5 Q driver: 0.26-0.32 ns.

## Row decoder and header driver (logic helper's first cut)
- rowdec first cut: 0.39 ns rise and 0.52 ns fall at ss: weak WLEN pull-up in the predecode NAND3
  and symmetric NOR PMOS on the timed line. Fix: the timed input drives the PMOS next to the
  output, a 1.5 um WLEN pull-up and a 2 um pull-down stack, a 4.0/2.0 word-line driver:
  0.29/0.31 ns at ss (block bench `rowdec`).
- hdrdrv first cut leaked 24 nA at ff, 85 C on VDDA (it counts in standby). Fix: L 0.2 and 0.3 on
  the first-stage PMOS; 15.5 nA, BS_N still falls in 0.14 ns at ss.
- The sequencer's RTL bench first never saw a power-up reset (an initial 0 on rst_n makes no
  falling edge). Fix: rst_n starts unknown and is driven to 0 at time 0.

## Level test of the trim (trim helper's first cut)
- `.nodeset` and a DC operating point lost the stored pattern once mismatch was on: direct Newton
  failed, gmin stepping dropped the nodesets, and elsewhere Newton converged on flipped or
  metastable cells (at ss every cell sat near 0.5/0.5 V). The array also has a second, collapsed
  solution (ss, L3: VM 0.227 V against 0.44 V). Fix: bench clamps hold each cell's data, and a DC
  sweep opens them step by step; its last point is the settled standby.
- A clamped start and a free transient under-counted lost cells (fs, L3: 79, then 118 cells still
  growing between 50 ns and 1 us). Fix: the same DC sweep decides retention.
- ff levels: with the whole 16-column die and its precharge cells the ff levels are 1.135 / 0.942 /
  0.738 V, higher than the one-column hand run (1.10/0.87/0.63); the kept L2 at ff is 0.94 V,
  above the plan's 0.82 V, while the standby ratio is 0.427 (standby bench at ff).
- The standby bench serves the hot corners only: at ss (-20 C) the held state's operating point
  of 16 columns does not converge (the header's off-path nodes float with VM at VDDA). Its row
  is at ff alone.

## ngspice traps met
- In the control language `<` and `>` inside `let`/`if` are file redirections: use `lt`/`gt`.
- With d_cosim on Icarus a second `tran` in one ngspice process hangs ("This VVP simulation has
  already run"): one transient per process in the whole-macro decks.
- After a `dc` sweep the swept source keeps its start value; a source with both a DC and a PWL value
  uses the DC value in the transient's operating point.
- A B-source `pwl()` extrapolates past its last point.

## Drawn column (layout/col.py)
Each failure below was met while drawing the column and cleared before its first clean sign-off
(`signoff run signoff/column.toml -j 1`, branch of 2026-12-25 11:15 UTC: DRC 0, LVS 106 devices and
25 ports matched).
- Via pads under the minimum area (M1.d, M2.d): 0.29 um square pads. Fix: 0.31 um pads; the n-well
  tie's Metal2 pad 0.6 x 0.26 um.
- pSD notches (pSD.b): the header PCells' own pSD boxes left 0.03 um gaps between devices. Fix: one pSD
  box over each header row.
- Metal2 notch (M2.b): a via pad 5 nm wider than the Metal2 line under it. Fix: the line at 0.31 um.
- Via1 end cap (V1.c1): Metal1 too short beside the last diode's via. Fix: 0.05 um more Metal1.
- The column bench first checked at t = 0 that each cell's high node sat near VM; at fs the settled L3
  holds no cell (design review R13), so the check failed on a true state. Fix: the check covers the
  .ic nodes (0 V within 1 mV), which is what a missed .ic shows; the high nodes are reported.
- signoff refused the first column deck (it never used {vdd}) and then questioned the 0.085 mV figure
  as lacking its unit's prefix. Fix: the word lines are held low by copies of their drivers on VDD
  (the honest use of VDD), and the bench lists vm_gap_mv as printed in mV.
- Found: the extracted word line carries 1.7 fF of wire per column, about 27 fF over 16 columns,
  against the 8 fF estimate that array.sp carried; bitlines carry 10 fF of wire (3 fF estimated), VM
  18.7 fF per column (2 fF estimated). The cell is 5.72 x 2.80 um (16 um2), not compact; a compaction
  pass could win 10-20% of these wires.
