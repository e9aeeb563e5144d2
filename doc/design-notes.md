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
- Seen: the bitlines carry 11 fF, not the plan's 25-30 fF (a measurement on a real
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
  to 1: `set xtrtol=7` restores the usual value. reltol 1e-3 in these decks. Read and fast
  benches run two halves (one per pattern) side by side; the write bench's die is one run (two
  halves cost 21% more CPU: doc/attempts/ci-time-3).

## Sense amplifier (first cut)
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

## Row decoder and header driver (first cut)
- rowdec first cut: 0.39 ns rise and 0.52 ns fall at ss: weak WLEN pull-up in the predecode NAND3
  and symmetric NOR PMOS on the timed line. Fix: the timed input drives the PMOS next to the
  output, a 1.5 um WLEN pull-up and a 2 um pull-down stack, a 4.0/2.0 word-line driver:
  0.29/0.31 ns at ss (block bench `rowdec`).
- hdrdrv first cut leaked 24 nA at ff, 85 C on VDDA (it counts in standby). Fix: L 0.2 and 0.3 on
  the first-stage PMOS; 15.5 nA, BS_N still falls in 0.14 ns at ss.
- The sequencer's RTL bench first never saw a power-up reset (an initial 0 on rst_n makes no
  falling edge). Fix: rst_n starts unknown and is driven to 0 at time 0.

## Level test of the trim (first cut)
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

## Read path repaired (design review R7, R8, R9, R15)
Figures from the read and energy benches on the schematic column, branch of 2026-12-25 12:45 UTC
(`signoff sim signoff/lirsam.toml read --corner C --at temp=T`, `... energy --corner tt`).
- Failed (R7): PCH_N was derived from ACT, four gates behind WLEN, so WL0 rose 0.09-0.12 ns before the
  precharge was off at every corner. Fix: PCH_N rises from CLKB . GO (an AOI21 in ctrl), three gates
  ahead of ACT; wl_after_pch_ns is now 0.15 (ff) to 0.36 ns (ss).
- Failed (R8): SAE came from the replica sense with the word line still open; the sense amplifier's
  input pair pulled the '1' bitline to 0.64-0.75 V, and SAE's fall kicked restored bitlines to 1.45 V at
  tt. Fix: SAE = ACT . /WE . RRI . RWLB rises only once the replica word line is falling (bitlines
  float while the amplifier decides), and the precharge returns only after SAE has fallen; the lowest
  '1'-side bitline while a word line is high is now 1.14-1.43 V.
- First try at an earlier word-line end: a NOR2(RBL, WE) with a 3 um PMOS stack rose 0.25 ns after RBL
  crossed VDD/2; the word line got only 0.1 ns shorter (access 1.67 ns at tt). Fix: a skewed inverter
  RRI (4.48/0.6) on the replica bitline ends a read's word line through WLEN's gate; /WE is folded into
  that gate, and a write's word line still ends through the DONE latch (its width 0.80 ns at sf, not
  shortened; the slowest flip 0.29 ns).
- The replica row, built from ctrl's own gates, fell 0.06 ns after WL0; copying rowdec's devices still
  left it 0.05 ns late, so SAE is armed from RWLB, one gate earlier.
- Making rowdec's falling-edge devices bigger sped the fall by 0.06 ns and slowed the rise by 0.08 ns
  at tt: nothing gained; reverted.
- A slower PCH_N rise did not cut the bitlines' overshoot at precharge release (1.353 V against 1.356
  V at tt), and at 1.12 um broke R7 again; reverted. What remains of the overshoot (0.12-0.19 V above
  VDDA on the schematic) is the precharge PMOS's channel charge and gate-drain coupling as PCH_N rises
  onto bitlines floating at VDDA.
- Energy (R9): the 16 data latches are now clocked only in writes (DCLK = CLKBN . WE), CLKBN's driver
  is 2x (was 4x), the SAE driver 12x (was 16x), the sense amplifier's input pair 3 um (was 4 um) and its
  SAEB inverter 1.4/0.7: 3.88 -> 3.14 pJ at tt on the schematic. Offset sigma over 50 dies rose to
  8.7-9.8 mV (was 7.7-9.2).
- The energy bench's first per-block probes (0 V sources in series with each block's supply) made
  ngspice with KLU about 30x slower. Fix: an ideal source per block.
- The split at sense enable is still 1.1-1.4 V: the 11 fF bitlines fall faster than the replica loop
  reacts, so the loop's delay, not the replica's threshold, sets the split. The cost is energy and
  window: the margin from SAE's rise to the window's end at ss is 0.50 ns (was 0.96).

## Benches and CI cost (design review R10, R11, R13, R14, R16)
- One runner (lirsam/spice.py) runs every command bench's ngspice: one thread, the kit's start-up file,
  logs kept, a missed .ic fatal, the timestep retry, and each run's CPU seconds; every transient deck
  the project runs itself has `.option klu`.
- Trap: an .ic on a node that does not exist is only a warning in ngspice, and a B-source clamp on a
  missing name makes a new node of its own that holds the pattern by itself. Fix: lirsam/nets.py names
  col's inner nets from the netlist in use (schematic xcR.q, extracted xcR_q) and errs on a name the
  netlist lacks; every bench checks at its first point that each .ic or clamp node sits at its level.
- The function bench now stands by in the settled state of an unclamped DC solution (a DC sweep opens
  the cell clamps; the wake run starts with .ic on every cell node, VM and the bitlines at the settled
  values). At fs with L3 forced (by hand, LIRSAM_STANDBY_LEVEL=3) it loses 256 of 256 cells at VM
  0.239 V and reads 128 bits wrong, as design review R13 found; at L2 it holds (VM 0.468 V).
- The KLU solver reported a singular matrix in the standby DC sweep at ss, -20 C once the bitline
  equaliser was in; that sweep now uses Sparse.
- Failed (R11, the entry bench): entering standby at L2 from the access state at fs, 1.08 V, 85 C lost
  128 cells, every cell that stores its '1' on the BL side, while the settled DC state holds all of
  them. Cause: after entry the bitlines float and sink by leakage at different rates; with D low the
  write driver's BL side is one off NMOS (its data device on), its BLB side two off in series, so BL
  fell fast and BLB stayed high for microseconds (at 5 us BL0 0.02 V, BLB0 0.69 V) while VM had already
  fallen to 0.49 V; the BL-side access device pulls Q down and the BLB-side one pushes QB up. A hand run
  with D held at 1 lost none. Fix: see "Standby bitline equaliser" below.
- Seen: at standby entry VM rises about 30 mV above VDDA and the bitlines to 1.21 V, from the gate edges
  coupling in; at ss, -20 C VM is still above VDDA after 100 us.
- Integration method (doc/attempts/ci-time-4): trapezoidal integration at xtrtol 7 costs about 30% less
  CPU than gear in the whole-macro decks, and the function and write benches, which count wrong
  bits, use it. It reads the bitline's overshoot 4.9 mV low at ss, 85 C (11.5 mV against 16.4 mV
  from a tight reference: trap, reltol 1e-4, xtrtol 1, 20 ps step limit), so the read bench stays
  on gear. Seen there: gear at the CI's tolerances also reads the peak low, by 1.4 mV (15.0 mV), and
  the access time 3.1% high; trap at xtrtol 3 came closer on every figure (15.6 mV, +2.5%) for
  about the same CPU. Not yet adopted: it needs the read bench at every corner on it first.

## Crossings
The table and its findings are in "Lirsam: crossings outside the sign-off corners". Failures met there:
- the block bench `sa` placed its last measure at the transient's last point, where ngspice says "out
  of interval" and signoff voids the run. Fix: the transient runs past the last window.
- `signoff sim` spreads mismatch samples over every core unless given `-j 1`, and runs every `at`
  temperature of a bench's rows side by side unless `--at` names one.
- signoff's one-line summary of a run ends "... and N more" when it is long: the table's parser lost
  the sa bench's last two figures (q_ns_5, right_5) and reported them missing. Fix: the figures left
  out are read from the run's own log (lirsam/crossings.py, fill_left_out).
- The sa bench's 10 mV reads at ss, 1.08 V, -20 C, first seen in the second run (after the read-path
  repairs, which changed the sense amplifier, its input pair to 3 um among them; the first run read
  them right, the cause is not isolated): the winning output peaks at 0.92-0.97 V within SAE's 0.45
  ns, short of the bench's 90% of VDD, with Q right; listed, not mended (the macro's split is 723 mV
  or more).

## Standby bitline equaliser (row vm_startup, design review R11)
- Failed: entering standby at L2 from the access state at fs lost 128 cells (see "Benches and CI
  cost" above for the cause: the write driver leaves BL one off device from VSS and BLB two in
  series, so the floated bitlines sink apart).
- First fix tried: both bitlines clamped to VSS on BS_N. Entry lost no cell at fs, tt, ff and sf, but
  the ff standby ratio rose to 0.5956 (390.7 nA against 273.5 nA; the row is 0.5): a floated bitline
  settles a few tens of mV above VSS, which gives the '1'-nodes' access devices a negative VGS; held at
  VSS exactly, the 256 access devices leak about 115 nA more.
- Fix: `blclamp`, one 0.15/0.13 NMOS per column from BL to BLB, gate on BS_N (high exactly when Q1 is
  off, in standby at L1-L3). The pair sinks as one, so no cell sees its two bitlines apart; the device
  touches no rail, so there is no crowbar at the wake edge and no charge pulled at entry. L 0.13, since
  sg13_lv NMOS off current rises with L (0.53 nA at 0.13, 1.6 at 0.2, 3.5 at 0.3 at ff, 85 C).
  Results (`signoff sim signoff/lirsam.toml entry --corner C`, branch of 2026-12-25 13:05 UTC): 0
  cells lost at every corner; standby ratio at ff 0.4279 (was 0.4272).
- Side effects: at ss, -20 C the tied pair stays near 0.7 V for milliseconds and VM takes 13.6 ms to
  come within 5 mV of its DC level (about 6 ms before), so the entry bench's window is 60 ms. With the
  equalisers in, KLU reported a singular matrix in the macro's standby DC sweep at ss, -20 C; that
  sweep runs on Sparse (same state, VM 0.615648 against 0.615664 V).

## No operating point at ss, -20 C after the write-only data latches
- Failed: once ctrl clocked its 16 data latches only in writes (DCLK = CLKBN . WE, for read energy),
  the whole-macro read deck at ss, -20 C found no operating point (dynamic and true gmin stepping and
  source stepping all failed; ngspice fell back to a transient operating point, which the runner
  refuses), on the schematic column and the drawn one alike.
- Cause: with WE low at t = 0 the data latches are closed, and a closed latch's state is undetermined
  at DC; sixteen of them left the Newton iterations nowhere to go at the cold slow corner.
- Fix (bench stimulus): WE is high in the first reset cycle (with RST_N low and CS low no access can
  start), so every input latch is transparent at the operating point; the standby DC sweep holds WE
  high too. The read deck at ss, -20 C then converges by dynamic gmin stepping (hand run of 12:59 UTC:
  access 2.344 ns, 0 errors, on the drawn column).

## Read energy and bitline overshoot on the extracted column (design review R8, R9)
Runs: `signoff sim signoff/lirsam.toml read --corner C --at temp=T` and `... energy --corner tt` on
the extracted column, branch read2 of 2026-12-25 13:00-14:00 UTC (commits d02e2d5 to 3eb5696).
- Seen: with the drawn column the read energy at tt rose to 3.30 pJ (bitlines of 18 fF, not 11) and
  the bitlines still rose 0.10 V above VDDA at tt.
- Cause of the overshoot: the precharge release alone. As PCH_N rises the floating bitlines go from
  1.200 to 1.286 V within 90 ps, before any word line opens: the precharge PMOS's channel charge and
  overlap coupling; the first cut's 0.6/0.4 pair and 0.3/0.3 equaliser put 0.10 V (tt) to 0.14 V (ff)
  on an 18 fF bitline.
- Failed: smaller precharge devices alone. 0.3/0.13 with a 0.15/0.13 equaliser left 29 mV at tt and
  51 mV at ff, and leaked 3.0 nA a column at ff, 85 C (too much for the standby ratio); 0.4/0.2
  without the equaliser left 35 and 64 mV.
- Fix: precharge 0.4/0.2, no equaliser, and a 0.2/0.2 dummy PMOS per bitline (source and drain on the
  bitline) on the complement of PCH_N, made by a local inverter in prech (which gains a VSS pin): 12-17
  mV over VDDA at every corner (CI), against a project row of 20 mV.
- Energy, 3.30 -> 3.03 pJ at tt: the replica pulls with 8 cells (was 4), which closes the word line at
  a lower split (1013 -> 854 mV at tt); smaller Q, SAE and PCH_N drivers.
- Failed: the faster replica shortened a write's word line by 7 ps at sf (0.785 against 0.792 ns).
  Fix: the four added replica cells pull only in reads (their inverter input is /WE), and the
  write-only replica sense's NMOS is 1.0 um (was 0.74), so it trips lower: 0.7925 ns.

## The die deck on KLU in CI
- Failed: in the CI run of 2026-12-25 13:55 UTC (fresh clone of commit 21673a1), 18 of the 50 hold
  runs stopped: KLU printed "singular matrix: check node xcol0.xh_b2" (a header node of the extracted
  column that floats in the active state) during the wake transient of some mismatch dies; the runner
  refuses such a run. The hand runs had passed (nominal dies).
- Fix: the die deck runs on Sparse (benches/die.sp), as the standby DC sweep already did; confirmed by
  `signoff sim signoff/lirsam.toml hold --corner tt,ss,ff,sf,fs --samples 10` on commit c6132ba.

## Sequencer flow (flow/, bench seqflow; first cut)
- **The stock power grid doesn't fit a small block.** Floorplan stopped with PDN-0185 (TopMetal1
  straps wouldn't fit the 48 um core). Cause: the platform's grid has a TopMetal ring in 17.5 um of
  margin and a 75.6 um strap pitch, sized for cores several times this one. Fix: flow/pdn.tcl, Metal1
  rails, Metal4 straps every 12 um, a Metal4/Metal5 ring in 6 um of margin.
- **Clock to output 0.79 ns at the slow corner against the 0.5 ns that the cosimulation's bridges
  assume.** The first routed run (stock clock tree, stock port buffers): two buf_2 levels of clock
  tree (0.30 ns), the flop's clock-to-Q (0.32 ns), an inverter after the flops that reset high
  (0.05 ns) and a buf_8 port buffer (0.12 ns). Fix: stronger tree buffers (0.63 ns), then the seven
  output flops on the CLK port directly, the five inner flops behind one buffer, and no output port
  buffers (0.44 ns with estimated loads).
- **0.504 ns once the real loads were added** (the measured gates that each output drives, flow/
  loads.sp, plus 20 fF of wire, and ctrl's inverter on CLK). 0.077 ns of it was the delay of a
  modelled outside CLK driver (buf_4), which lies before the macro's pin and so before the
  cosimulation's reference (CLK at VDD/2 at the pin). Fix: CLK is timed from its pin with a 0.12 ns
  transition (what a buf_4 gives that net at the slow corner; the specification's bench conditions
  give CLK 100 ps edges): 0.451 ns. With the outside driver counted, the design would sit at 0.50 ns,
  no margin: the flop's clock-to-Q at the slow corner is 0.29-0.43 ns.
- Tool traps met there: `insert_buffer` makes the names given unique (`clk_core8`), so
  `clock_tree_synthesis -clk_nets` can't find the net (CTS-0056): rename the net afterwards; OpenSTA's
  `check_setup` returns 1 when clean and 0 when something is untimed; `adjust_rc` factors apply to
  the extracted values, not cumulatively; the kit's run_drc.py exits 1 when it finds violations, so
  the count comes from its `*_full.lyrdb`; Icarus on the kit's cell models needs `-gno-specify` and
  sg13g2_udp.v; ORFS runs out of tree with `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=... WORK_HOME=...`
  from the work folder, and its finish step writes a scratch file in the current folder.

## Standby ratio of 0.3 (stretch row standby_ratio_30): three attempts, out of reach
The attempts are recorded one a file (doc/attempts/standby-30-1 to -3); the best, 0.3583 on the
schematic column, can't be adopted. What they found (hand runs of one cell in plain ngspice at ff,
1.32 V, 85 C, and the standby bench):
- Where the 281 nA at L2 go, per cell: the off driver 0.691 nA (64%), the access device of the
  1-node into the floated bitline 0.216 nA, the off load 0.089 nA; the precharge path 21.6 nA over
  the die. sg13_lv NMOS at ff, 85 C have little DIBL: the driver leaks 0.863 nA at 1.32 V, 0.691 at
  0.944 V and 0.469 at 0.5 V. The plan's budget (architecture, "Budgets") assumed a 1.8x cut at L2;
  it is 1.25x. Even at VM 0.3 V one cell draws 0.25 of the held current: a floor near 0.3.
- sg13_lv NMOS off current at ff, 85 C, VDS 0.944 V: 0.448 nA at W 0.15, 0.355 at 0.2, 0.431 at 0.3,
  0.691 at 0.5, 1.486 at 1.0 (the narrow-width effect makes 0.15 leak more than 0.2).
- Precharge PMOS off current goes about as W/L (0.4 wide at 1.22 V: 1.93 nA at L 0.13, 0.55 at 0.2,
  0.30 at 0.3, 0.10 at 1.0). At equal on-resistance a stack of two saves little, the bitlines then
  float lower and the cells' access devices leak more into them (5.8 nA less in the path, 2.4 nA
  less in all), and the release dummies sized for one device no longer cancel its kick (overshoot
  78.6 mV against 31.0 in the block deck at ff).
- VM is very sensitive to the diode path's strength, the array's leakage being nearly flat in VM:
  longer diodes give larger steps (ff L2 at 0.904 V with L 0.3, 0.836 V with L 1.0, against 0.944 V
  at 0.13; cells/hdr.sp's comment that minimum-size diodes give the largest step per diode holds for
  W, not for L). With path 2 at L 10, L2 fell to 0.656 V, 32 mV above L3, and lost cells at fs.

## The die deck on KLU: tried again, back on Sparse
The KLU warnings that stopped 18 hold runs in CI (2026-12-25 13:55 UTC) came at the start of an
operating point (the first DC point after an `alter`): KLU found the first Newton matrix singular at
xh_b2, a header node between two off diode-connected devices, and ngspice then solved the point by
gmin stepping, as each log shows ("Starting dynamic gmin stepping", "completed"). The runner now
accepts exactly that sequence (lirsam.spice, with pytest cases: a singular matrix with failed gmin
stepping, or anywhere else, still fails), and the die deck is on KLU again. Hold at ff and ss, 10 dies
each (`signoff sim signoff/lirsam.toml hold --corner ff,ss --samples 10 -j 3`, 2026-12-25 17:45 UTC):
the same hold margins as on Sparse to 0.01 mV on all 20 dies, 1102 CPU-s against 1313 (16% less).
`.option rshunt=1e15` was tried first: it left one warning of four. In the next CI run (commit
8c1c6d5, 2026-12-25 17:58 UTC) one die of 50 (tt, sample 5) met the singular matrix inside gmin
stepping, which failed, then true gmin stepping, which failed, and only source stepping solved the
point: the run stopped (signoff: SIGNOFF FAIL on hold_margin alone). Fix: the die deck is on Sparse
again (commit 581c964), which met no singular matrix in 50 dies; the runner keeps its narrower rule
(a singular matrix that gmin stepping then solves) for the decks on KLU.

## The model bench (first cut)
- The first path deck used 16 extracted columns as the word line's load: 185 CPU-s. Now the
  extracted word-line capacitance plus the access transistors of the rows that fire: 24 CPU-s.
- With no step limit, ngspice held the standby transient's step near the output step (5.7 us of
  simulated time in 9 minutes). Now `tran 1n ... 500u`, as the entry bench: 0.8 CPU-s.
- `wrdata` with `numdgt=7` merged time points at 200 ms, so the L3 run's wake at the end of a 200 ms
  run had no edges to measure. Now 15 digits.
- Not understood: with hdrdrv driving the header gates, one column without write drivers or sense
  amplifiers settled at ss L2 with VM 0.423 V and bitlines at 0.085 V; with bench-driven gates, at VM
  0.616 V and bitlines 0.44 V, as the whole macro shows (sf alike). The levels now come from
  bench-driven gates. It may be VM's second (collapsed) solution (design review R11); not
  investigated further.
- Icarus 13: string-indexed arrays don't work, `case` on strings miscompares, `$isunknown` on a
  concatenation returns 1; the model uses plain loops.
- The first planted model fault (precharge PMOS 4 um wide) raised the standby ratio only to 0.4776;
  replaced by the dummy PMOS's source on VDDA (0.6571).
- lirsam/snm.py: `snm()` raises a ValueError when the two curves share no range of s (seen at ff and
  fs with the bitlines at VDDA); the model bench treats that as no margin. `run()`'s end check failed
  a sweep whose last point fell one step short of a VM that is not a multiple of the step: it now
  allows two steps.

## Cut-off switch of a column (spare column and its cut-off; design review R25)
`hdr` gains XK1, XK2 (PMOS 1.3/0.13 each, in parallel, gate KILL, n-well on VDDA) between VDDA and
the slice's header rail VH, which now feeds the sources of Q1 and S1..S3. The column's VM no longer
crosses the column on Metal4: abutted columns keep separate VMs; KILL is a Metal1 rail clear of both
edges. The header grew 1.3 um in y (the cut-off row above Q1; Q1's VM strap passes under the KILL
rail): 5.72 x 53.73 um drawn.
- Sized by its on-resistance (row kill_ron_ratio, bench hdr_kill: 10 uA drawn from VM in access,
  each drop over the current). First cut, 2 x 1.1 um: 1.140 kohm against Q1's 4.191 kohm, 0.272 at
  ss, 1.08 V, -20 C, over the 0.25 bar (hand, schematic of hdr). Fix: 2 x 1.3 um: 0.969 against
  4.177 kohm, 0.232 at ss; tt 0.203, ff 0.171, sf 0.202, fs 0.200 (the figures of the run below).
- The row first ran on `hdr` alone; signoff refuses a row whose block has no layout of its own
  (hdr is drawn only inside col). Fix: the bench drives the extracted column.
- On the column, the plain DC solved all 16 cells at their metastable point (0.456 V on both
  nodes, 28 uA more from VDDA at tt, so Q1 carried 38 uA and read 4.17 kohm): gmin stepping drops
  the .nodeset. Fix: .ic on the low nodes in the operating point of a 2 ns transient, figures read
  at its end (VDDA then delivers 10.00 uA); more than 10.5 uA is an error and no figure.
- Run: `signoff run signoff/column.toml -j 2`, 2026-12-26 04:19 UTC, on a tree equal to commit
  f5351b0: SIGNOFF PASS; DRC 0, LVS 108 devices and 26 ports, 84.68 fF of wiring, area 337.42 um2
  as signoff measures it (329.26 before); column_vm_restore tt 0.001, ss 0.005, ff 0.099, sf 0.000,
  fs 0.103 mV (0.000-0.087 before; VM in the settled L3 tt 0.607, ss 0.456, ff 0.784, sf 0.744, fs
  0.247 V); the planted missing via caught by LVS.

## Trim with repair on the model (design review R22)
- Figures: `signoff sim signoff/lirsam.toml defect_vm --corner fs` (benches/defect_vm.sp, one
  column's schematic with its header slice, KILL not yet in hdr, i.e. tied low), commit d7bd67b,
  2026-12-26 04:22 UTC, 3 s: VM after the 20 ms wait at L0 / L1 / L2 / L3 is 1.0304 / 0.3810 /
  0.0429 / 0.0009 V with a 100 kohm short, 1.0750 / 0.5730 / 0.1549 / 0.0085 V with 1 Mohm,
  1.0795 / 0.6811 / 0.2962 / 0.0586 V with 10 Mohm, and 1.0800 / 0.7871 / 0.4702 / 0.2397 V for
  the sound column (the tester's table: 0.7865 / 0.4733 / 0.2370). With the retention voltage at
  fs (0.2766 V) a 1 Mohm column fails L2 alone, R22's case.
- A 100 kohm short holds its column 50 mV under VDDA even with Q1 on, past the 30 mV that an
  access needs: the model first counted every read of such a column as an access before VM had
  restored (an error, which stops the tester's executor). Cause: the model could not tell a
  column still restoring from one whose own restored level is low. Fix: an error only while VM is
  still rising to a restored level; a column whose level is low is noted once and reads X, a
  failing bit in its column as a tester sees it.
- The tester's planted dies (one weak cell each) were rejected before the repair (no pass, only L1)
  and are repaired now, their one weak cell being one failing column: the old cases stay as listed
  misses (xfail in tests/test_tester.py), and copies with a second weak cell in another column
  hold the rejections (tests/test_tester_repair.py).
- With a 256-line retention file the spare's cells take the table's vret_v (0.2766 V at fs),
  above L3's VM (0.237 V): after a repair the spare fails L3 and the die is kept at L1, as a
  nominal spare would be at fs. The tester's Monte Carlo dies draw the spare's cells too.

## Repair decode in the sequencer (KILL, SH)
- Choice: KILL[16:0] and SH[16:1] are gates on the static pins REP_EN and REP_COL (rtl/seq.sv), not
  flops: a flop with a reset would un-repair the die at every reset (the spare's VM cut, its data
  lost) and power a failed column while RST_N is low; a flop without one comes up unknown. As gates
  they follow the pins from power-up on and hold through reset. The other outputs stay flop outputs.
- Failed: the cosimulation wrapper with one 40-bit output vector hung the first transient of
  cosim_smoke after its operating point (no error, no progress in 300 s).
- Cause: ivlng (ngspice's Icarus bridge) keeps each port's value in one 32-bit VPI word; a port
  wider than 32 bits is not carried.
- Fix: the outputs in two vectors, SH (16 bits) then KILL and the mode outputs (24 bits); Icarus
  gives the ports in declaration order, so the subcircuit's pin order stays fixed. Every port of the
  wrapper stays at 32 bits or less.
- Failed: the RTL bench counted an X on KILL and SH at every sample while every bit printed 0 or 1.
- Cause: Icarus's $isunknown returns 1 on a concatenation of known vectors ({kill, sh}).
- Fix: the X/Z check by reduction, (^{kill, sh}) === 1'bx.
- Failed: the flow's timing (flow/sta.tcl, check_setup) stopped on 33 outputs without an output
  delay once the clocked outputs alone kept theirs.
- Fix: KILL and SH take an output delay of 0, so the SDC's bound of one period from REP_EN and
  REP_COL is their whole requirement; they are left out of clk_to_out (no clock reaches them) and
  timed as rep_to_out_ns instead.
- Figures (`signoff sim signoff/lirsam.toml seqflow`, flow of commit 91db34a, 2026-12-26 04:27 UTC):
  93 cells (12 flops; 36 before), die 75.8 x 75.8 um (60.8 before), setup slack 0.046 ns, hold
  slack 0.074 ns, DRC 0, CLK to output 0.454 ns at slow (BS_N), REP pins to KILL and SH 1.510 ns at
  slow (KILL6) against the bound of 4 ns; the routed netlist passes the RTL bench; 75.5 CPU-s.
  The planted slip tests/faults/seq_shift_off_by_one.patch (SH one column off) gives 2490 failed
  checks in `make -s seqsim` (hand run on a patched copy, commit 3d2d501), the clean tree 0.

## Source resistances (design review R18; bench drive)
- `signoff sim signoff/lirsam.toml drive --corner tt,ss,ff,sf,fs` (benches/drive.sp, commit
  e6a911d, 2026-12-26 04:32 UTC): each cell's output forced by a slow ramp with its inputs at a rail;
  R rise is the mean of (VDD - V) / I over the output's 0 -> VDD/2 half, R fall the mean of V / I
  over VDD/2 -> VDD (the weakest single path of a stack on). Ohms, rise / fall:

| corner | sg13g2_buf_4 | dfrbpq_1 (ARM, BS_N) | dfrbpq_2 (RDY) | inv_2 (DCL_N1, DCL_N2, PCH_EN) | inv_4 (DCL_N3) | nor2_1 (most KILL) | nor3_2 (KILL0 = SH1, KILL1) | nor4_1 (SH2) | a21oi_1 (SH5-7, 13, 15) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1024 / 818 | 4094 / 3271 | 2047 / 1636 | 2047 / 1636 | 1023 / 818 | 8560 / 3271 | 6521 / 1636 | 17541 / 3271 | 8560 / 6075 |
| ss | 1563 / 1284 | 6253 / 5134 | 3126 / 2567 | 3126 / 2567 | 1563 / 1284 | 13518 / 5134 | 10428 / 2567 | 28247 / 5132 | 13518 / 9638 |
| ff | 711 / 623 | 2844 / 2492 | 1422 / 1246 | 1422 / 1246 | 711 / 623 | 5804 / 2492 | 4382 / 1246 | 11729 / 2492 | 5804 / 4696 |
| sf | 1072 / 1136 | 4290 / 4545 | 2145 / 2272 | 2145 / 2272 | 1072 / 1136 | 9091 / 4544 | 6957 / 2272 | 18758 / 4544 | 9091 / 8655 |
| fs | 1424 / 937 | 5698 / 3746 | 2849 / 1873 | 2849 / 1873 | 1424 / 937 | 12002 / 3746 | 9159 / 1873 | 24654 / 3746 | 12002 / 7246 |

- The other output cells of that netlist: nor3_1 (KILL2, KILL3, SH3), inv_1 (KILL16, SH8), and2_1
  (SH9-11, SH14) and buf_1 (SH16), whose output stage is inv_1's (4094 / 3271 at tt), and nor3_1
  13043 / 3133 at tt; every corner is in the bench's log. The flops' outputs are their output
  inverters, so dfrbpq_1 equals inv_1 and dfrbpq_2 equals inv_2. The static KILL and SH need no
  speed; their resistances matter only for glitches when the pins move.

## Repair's devices on their block benches (prech XK, wdrv choice and cut-off, dout choice)
Runs (2026-12-26, 04:23-04:40 UTC): `signoff sim -j 2 signoff/lirsam.toml prech wdrv sa --corner
tt,ss,ff,sf,fs` on three trees: before the repair (commit d4c1112, its own benches), the repair as
first integrated (76e0627) and after the resizing below (ac1935d); the slow-hot crossing with
`--corner ss --at vdd=1.08 --at vdda=1.08 --at temp=85`. senpath and sakick are not in
signoff/lirsam.toml: run by hand (plain ngspice on the header and cells that signoff wrote for the
prech and sa runs of the same tree and corner; nominal die, so sakick's offsets are about 0 and say
nothing about mismatch). Each cell below: before / 76e0627 / ac1935d.

| corner | prech restore_ns | prech leak_na | wdrv flip_ns_0 | sa sa_ns_0 | sa q_ns_0 | sa q_ns_1 |
|---|---|---|---|---|---|---|
| tt | 0.609 / 0.69 / 0.65 | 0.0207 / 0.0539 / 0.0886 | 0.16 / 0.16 / 0.16 | 0.105 / 0.128 / 0.114 | 0.209 / 0.261 / 0.25 | 0.226 / 0.278 / 0.268 |
| ss | 0.782 / 0.898 / 0.84 | 0.000655 / 0.00607 / 0.0118 | 0.251 / 0.25 / 0.25 | 0.146 / 0.179 / 0.158 | 0.33 / 0.42 / 0.399 | 0.371 / 0.462 / 0.439 |
| ff | 0.497 / 0.556 / 0.527 | 1.39 / 1.59 / 1.79 | 0.127 / 0.126 / 0.126 | 0.0905 / 0.108 / 0.0979 | 0.149 / 0.182 / 0.175 | 0.163 / 0.194 / 0.19 |
| sf | 0.612 / 0.694 / 0.653 | 0.00498 / 0.0363 / 0.0694 | 0.232 / 0.23 / 0.23 | 0.118 / 0.139 / 0.125 | 0.252 / 0.318 / 0.302 | 0.297 / 0.363 / 0.347 |
| fs | 0.808 / 0.916 / 0.863 | 0.101 / 0.117 / 0.135 | 0.176 / 0.176 / 0.175 | 0.136 / 0.172 / 0.151 | 0.274 / 0.343 / 0.329 | 0.282 / 0.35 / 0.338 |

- prech, restore_ns (budget 1 ns): 0.782 / 0.898 / 0.840 ns at ss, 0.808 / 0.916 / 0.863 at fs;
  slow-hot crossing 0.882 (doc/crossings.md) / 1.004 / 0.943. Failed: the cut-off XK at 2.0/0.13
  broke the budget at ss, 1.08 V, 85 C. Cause: both precharge devices now draw through one series
  device, and the restore of the written bitline sees its resistance (15% slower, not the 13% the
  first comment estimated); the shared rail PR also drags the other bitline (blb_dip_mv 22.9 ->
  26.0 mV). Fix: XK 4.0 um (6.0 gained 0.02 ns more). Cost: XK's gate current from VDDA, leak_na at
  ff 1.39 (before) / 1.59 / 1.79 nA a column; over_mv moved by 1-2 mV (ss 17.6 / 19.5 / 18.6).
- wdrv: bl_fall and flip within 3 ps of before at every corner (sf: flip 0.2315 / 0.2304 / 0.2303
  ns): the choice and the NOR gates sit in the static data path. The bench's two new columns: KILL
  high leaves both floated bitlines at 1.0705-1.306 V as WEN falls (within 20 mV of VDDA, ff the
  lowest; kill_ok 1 at every corner and at slow-hot); SH high writes D1 (sh_flipped 1, flip times
  equal to the unshifted column's).
- dout (sa bench, ss, 90 mV in): sa_ns 0.146 / 0.179 / 0.158 ns, q_ns (set) 0.330 / 0.420 / 0.399,
  q_ns (reset) 0.371 / 0.462 / 0.439; SAE to Q 0.476 / 0.599 / 0.557 (set) and 0.515 / 0.644 /
  0.597 (reset). Failed: with 0.6/0.6 gates SAE to Q grew 0.12-0.13 ns, over the 0.1 ns the repair
  may cost at ss. Cause, from the waveforms: the gates load the sense amplifier's output (4
  junctions on each output: this latch's gate and the neighbour's), and at ss, -20 C both devices of
  a transmission gate are weak near mid-rail, so the set device's gate stalls at 0.4-0.5 V while the
  output rises (short-circuited gates give the old figures exactly). Sizes tried at ss (SAE to Q,
  set / reset): 0.6/0.6 0.599 / 0.644, 0.3/0.3 0.588 / 0.628, 0.3/0.6 0.570 / 0.611, 0.15/0.3
  0.574 / 0.613, 0.15/0.6 0.557 / 0.597, 0.15/0.9 0.562 / 0.603, 1.2/1.2 0.680 / 0.736. Fix: NMOS
  0.15, PMOS 0.6: +0.081 / +0.082 ns with 90 mV in; with 750 mV in (the macro's split; the sa deck
  edited by hand) +0.078 / +0.075 ns; senpath at ss, reads with a 0.75 V split, WL to Q 0.912 /
  0.944 -> 0.989 / 1.019 ns (+0.077 / +0.075). The output latch's own stage (q_ns) stays over the
  plan's 0.35 ns at ss (0.399 / 0.439; 0.330 / 0.371 before). qdip_mv fell (ss 0.36 -> 0.23 mV).
- Failed, kept as a listed miss (signoff/pending: crossings-sa-10mv): at ss the 10 mV reads now
  leave Q wrong (read 3 does not set Q; the run reports tq missing), where before only the bench's
  90%-of-VDD test on the winning output missed. Every transmission-gate size above fails it.
- Alternatives measured (hand decks, not adopted; the task was to size the choice's own devices):
  select NMOS in series under the set and reset devices (two shared 4.8 um, gates SHB and SH, a
  second 1.2 um set and reset device for column j + 1): SAE to Q +0.072 / +0.078 ns with 90 mV and
  +0.049 / +0.049 with 750 mV, Q wrong at 10 mV as well; a NAND-NAND choice (first stage NMOS 0.45,
  PMOS 0.15; second 0.6 / 1.2): +0.090 / +0.098 with 90 mV, +0.108 / +0.113 with 750 mV, Q right in
  every 10 mV read. Either is the designers' choice once the periphery is drawn.
- The SH path of dout (second sa and latch in the sa bench, OUT0/OUTB0 crossed): right_sh 1 at
  every corner in every read but ss 10 mV reads 3 and 4 (as above); q_sh_ns within 2 ps of q_ns.

## The array's supply ports (a simulator trap met with 17 columns)
- Seen: with the spare column the array's subcircuit grew to 108 ports, its supplies last. Every
  whole-macro deck then started with the whole array unpowered: every cell's 1-node, the header
  rails and the sense amplifiers' reset nodes at 0 V at t = 0, and the read bench stopped on its
  initial-level check (R14: 256 nodes not at their level). ngspice (this machine's build) replaces
  a subcircuit port that lies past about the hundredth and whose name is also a `.param` (vdd and
  vdda are: the corner's header defines them) by that parameter, so the port becomes a new node
  named `{vdd}` and the subcircuit's VDD is left open. Shown on a ten-line deck: the same 108 ports
  with VDD, VDDA and VSS last leave the sources' currents at 0; with them first, the currents flow.
- Fix: the array's supplies are its first three ports (lirsam's were already first). The initial-
  level check caught it: no figure came out of the broken decks.

## KILL and SH in the whole-macro decks
- Seen: the first cut held the 33 static repair nets with B sources (`time < 1n ? value :
  v(sequencer output)`) until before the first edge, as the phase-B decks hold the six mode nets
  until the hand-over. The read deck at tt took about four times the CPU of the same deck with
  the 33 nets on plain sources (a 12 ns window: 46 CPU-s against over 300 s, hand runs of
  2026-12-26).
- Fix: KILL and SH come straight from the cosimulated sequencer through their output cells'
  resistance (R18). Its outputs sit at 0 V at the operating point and take their values at
  seq_tco: KILL of the cut column at VDD within 0.7 ns at tt, well before the first edge at 2 ns;
  the runner checks that every KILL and SH has its value 0.5 ns before the first edge and that the
  sequencer still drives them at the end. Same CPU as plain sources (46.4 CPU-s on that window).

## The cut-off column in the standby DC solutions
- Seen: at ss, -20 C the whole macro's standby sweep (the wake bench's L3) found no operating point
  (dynamic and true gmin stepping and source stepping failed; ngspice went on to a transient
  operating point that did not end in 19 minutes). In standby every node of the cut-off column
  floats: its header rail and VM behind the off cut-off switch, its bitlines and precharge rail,
  its cells, defined by fA of leakage when cold.
- Tried: bench clamps of 10^-x S to VSS on those nodes, opening with the cells' clamps to 1e-16 S:
  the operating point started, but at x = 14 the sweep lost its branch and ngspice restarted the
  point on the array's collapsed solution (VM 0.294 V, every cell lost, at the point where the
  clamped start held 0.4535 V). The hold bench at ss likewise: 3 of 10 dies without a solution and
  4 rejected on scrambled levels (an L1 at 0.646 V below the same die's L2 of 0.572 V). Fixed
  resistors of 1e12 ohm instead: the die deck solved, the whole macro's again had no start.
- Fix: the clamps open from 1e-4 S with the cells' but stop at 1e-12 S (1 pA at 1 V; the cut
  column's own leakage is fA cold and nA hot, and no node of a live column hangs on these). Hand
  runs (2026-12-26): wake at ss, L3 settled at 0.4535 V in every live column, no cell lost,
  vm_gap 1.72 mV; hold at ss, two dies kept L2 with 185.0 and 186.5 mV.

## Hold and retention with a VM per column
- Seen: with the VM line cut at every column edge, each column's VM is set by its own header slice
  against its own 16 cells, so mismatch no longer averages over 16 columns: in three mismatch dies
  at ss (hand run of the hold bench, 2026-12-26) the lowest column's settled L3 was 0.386, 0.400 and
  0.193 V, and the third die lost cells at L3 (kept L1); its lowest L2 was 0.375 V against 0.56-0.57
  V in the others. The hold margin at the kept level stays large (185-316 mV over the three; fs, three
  dies: 242-249 mV), and the trim handles the die that loses L3.
- The hold bench judges every cell at the lowest live column's VM (pending: hold-each-column-vm).

## The model bench's standby levels
- Seen: at tt the one-column deck into L1 (the column with its cut-off switch) shows VM moving by
  +-1.5 mV from one time step to the next around 0.99993 V over the last 40 ms of 200 ms (steps of
  16 us, none at the 500 us limit), and the bench's settling test on the raw points (1 mV peak to
  peak over the last fifth) failed; with reltol 1e-4 the same deck still moved 3.0 mV and took 7
  CPU minutes. The averages over the last two tenths differ by 0.007 mV.
- Fix: the level, the standby current and the bitlines' level are time averages over the last
  tenth, and the settling test compares the last two tenths' averages (1 mV), as the supply
  currents of the whole macro are taken as averages over a window.

## The die's level tests with a VM per column: a second look at a failing level
- Seen: in the CI run of commit fe6a3c7 (2026-12-26 06:07 UTC) the hold row failed: 22 of 50 dies
  rejected (tt 6, ff 5, sf 9, fs 2; ss none), each on a level that failed after a lower one passed
  (tt, die 1: L3 held at 0.492 V, then L2 "lost" 259 cells at 0.520 V). The sweep data show every
  live column's VM falling at one sweep point (tt, die 3, L2: 0.747 V at x = 11.5, 0.46 V at
  x = 11.75, in all 16 columns at once): ngspice restarted the point from scratch and landed on the
  array's collapsed solution. With one VM for 16 columns the same sweep held its branch; 16
  high-impedance VM nodes, each fed by one slice, do not.
- Tried: the sweep at 0.25 instead of 0.5: one die of four still rejected. At 0.1 that die held L2
  at 0.747 V and L1 (hand run of its deck).
- Fix: a failing level is simulated again with the sweep at 0.1, in a second ngspice run of the
  same netlist (only the .control block differs, so the mismatch draws are the same), and only
  for the levels the trim asks for (L3 and L2; L1 when L3 failed); the hold bench simulates L1 only
  when L3 fails. A level that fails at 0.1 too has failed (fs's L3 does). The bench prints
  fine_levels, the count of levels looked at again. (Replaced since by one sweep at 0.1: "The
  die sweep's step".)
- Seen too (CI-1, commit fe6a3c7): at ff the bench overran its 20 minutes in these decks (L1 546
  CPU-s, L2 351 CPU-s for 200 ms each, the steps held at tens of us by the step-to-step motion), and
  at ss and sf its column deck stopped at its first time step (the path's first steps of 0.1 ps,
  replayed as breakpoints). Fix: the standby decks run 20 ms at tt, ff and fs, where every live
  column settles within 2 ms (row vm_startup), and 200 ms at the cold corners; the replayed
  waveforms keep no two points closer than 1 ps; the bench's time-out is 40 minutes. Hand runs
  (2026-12-26, `signoff sim signoff/lirsam.toml model --corner ff` and `--corner ss`): ff error
  0.06%, 350 CPU-s; ss error 1.22%, 341 CPU-s.

## The wake decks' operating point
- Seen: the function bench's wake run at tt took 462 CPU-s for 114 ns, against 648 CPU-s for the
  286 ns run from reset; 250 CPU-s of it went to the operating point (1,345 Newton iterations of
  dynamic gmin stepping, against 241 from reset), `rusage all` on its deck (2026-12-26).
- Cause: the deck starts from the settled standby, with .ic on every cell node, VM and bitline,
  and ngspice's `noopiter` sends the operating point straight to gmin stepping from zero; the
  held nodes are right, but the periphery, the header rail and the cut-off column's floating
  nodes are found from nothing (.ic on the cut-off column's nodes as well changed nothing).
- Fix: the standby DC sweep (lirsam.macro.standby_dc) now keeps every node of its last point,
  and the wake deck gives each of the macro's nodes (xtop.*, not the devices' inner nodes) that
  has no .ic a .nodeset at its settled value, without `noopiter`: plain Newton converges from it
  in 63 iterations (10 CPU-s). The initial transient solution is the same within 30 uV on every
  node (the ctrl's power-on nodes; 1 nV elsewhere); the .ic nodes are held as before and checked
  at t = 0 (R14). The function bench at tt: 1,623 -> 1,178 CPU-s, every figure the same (wake
  210.5 CPU-s); the wake bench at tt: vm_gap_mv 2.028 as before, 135.7 CPU-s.

## The die sweep's step
- Seen: the hold bench took 98 core-minutes in CI (commit 852f4e9), 0.8-7.1 a die. Each ngspice
  restart of a sweep point (gmin stepping from scratch, on 3,600 devices) costs 10-20 CPU-s and
  lands on the array's collapsed solution, so the level then failed and was looked at again at a
  step of 0.1; at ff, die 1, the first run took 85 CPU-s with three restarts, and its repeated
  first step came out 184 mV low.
- Tried (hand runs on the decks of that die and of sf dies 1-4): steps of 0.25 with 1000 iterations
  a point: one restart, 36 CPU-s at ff, but 366-518 CPU-s at sf (Newton spends the 1000 iterations
  before each restart); steps of 0.1 with 200 iterations: no restart at sf (36 CPU-s), but tt die 3
  "lost" 135 cells at L2 (as at 0.05 with 200); steps of 0.1 with 1000 iterations: tt die 3 holds
  L2 at 0.747 V (58 CPU-s).
- Fix: one sweep at 0.1 with up to 1000 iterations a point (itl2, benches/die.sp), and no second
  look. The hold bench at every corner, 10 dies each (`signoff sim signoff/lirsam.toml hold
  --corner tt,ss,ff,sf,fs --samples 10`, 2026-12-26): every die kept, 55.1 core-minutes (43-91
  CPU-s a die), the repeated first step within 0 uV on every die; the lowest margin by corner
  tt 253.90, ss 185.00, ff 294.16, fs 233.67 mV as in CI, sf 316.62 mV (CI: 292.3 mV; one of its
  ten dies read 292.3, the next 316.7: that die's folders were not kept, so whether its sweep
  there had kept a lower branch that still held every cell was not examined).

## Standby current at both pins, by block (bench stbypins)
- Bench: `python3 -m lirsam.stbypins` (no row yet). For L3, L2, L1 and held (selected, no access),
  the whole macro's settled standby (macro.standby_dc, inverse checkerboard; level 0 for held), then
  a 20 ns unclocked transient from it (.ic on cells, VM and bitlines, .nodeset on the rest, gear,
  KLU). The sequencer's outputs are held by bench sources (no cosimulation); the pins are held as in
  standby: CLK low, RST_N high, CS low (high when held), CE, WE, A, D low. The current is the mean
  of i dt over 5-20 ns. Each block's VDD and VDDA come from a source of its own, on a copy of the
  wiring of array and lirsam that the bench writes from cells/array.sp and cells/lirsam.sp. A static
  gate input is a net on the gates of an NMOS and a PMOS in one leaf instance of the periphery; it
  floats if its mean lies between 10% and 90% of its n-well's voltage.
- Failure: with 0 V sense sources in series from each pin, ngspice stopped on "timestep too
  small" at every state and step limit, each time on a sense branch (vs_vdd_dout#branch), or on a
  sense amplifier output at L3. With abstol 1e-10 it ran on, but at steps of about 14 ps. The same
  deck with no sense sources reached 20 ns in 31 points. Fix: a source from each block's own net to
  ground at the pin's voltage. The pin's current is then the sum of its blocks, and the pin's own
  source must carry under 1 pA, which checks that no element is left on the bare pin.
- tt, 1.2 V, 27 C (`signoff sim signoff/lirsam.toml stbypins --corner tt`, 153.0 CPU-s, 84 s
  wall): VDD 122.7 nA at every level, 108.1 of it in ctrl; VDDA 4.71 / 5.36 / 6.63 nA at L3 / L2 /
  L1. Held: VDD 27.3 nA, VDDA 12.3 nA. The replica bitline RBL floats at 0.325 V at every standby
  level and drives the replica sense inverter and RSENSE's NOR (floating_inputs = 1). It is 0.325 V
  here against R27's 0.359 V: with WE low, WEB holds replica half-cells XRC4-7's inputs high, and
  RBL's leakage balance is moved. That gives 108 nA in ctrl against R27's 238 nA in one inverter.
  RBL's level, and with it the macro's VDD current, depends on the level that WE is parked at.
- ff, 1.32 V, 85 C (`--corner ff`, 141.6 CPU-s): VDD 1402 nA at every level (ctrl 597, rowdec
  325, the columns' VDD periphery 278, dout 202); VDDA 307.9 / 352.7 / 421.7 nA at L3 / L2 / L1,
  773.2 nA held. RBL leaks down to 7 mV, under 10% of VDD (floating_inputs = 0), but it is still
  a floated node. At L2 VDDA's blocks are: columns 267.7, live precharge 28.1, the cut column
  6.2 + 1.2, ctrl 33.9, hdrdrv 15.6 nA. The standby bench's die deck gives 356.0 nA in CI.

## Replica bitline parked in standby; SAE armed by the replica word line's fall (design review R27, R23)
Runs (2026-12-26, commit be85c69 against main's f3a8cd6): ctrl alone, a plain deck of ctrl with its
replica, bitcell_half and prech at the kit's corner (the periphery's loads as capacitors; reset, a
write and a read, the standby edge, 2 ms with the clock stopped low and ARM = PCH_EN = 0, the wake
edge, a read), currents as means over the last tenth of the standby; the whole macro at tt from the
function bench's own wake deck (`function.check_wake` on the settled L3, words 0 and 5), currents as
means over 20-31 ns of its unclocked standby (the window R27 used; the supply rings from step to
step); the read bench at tt, 27 C (`signoff sim signoff/lirsam.toml read --corner tt`, the 27 C
run).
- Failed (R27): in standby the replica bitline RBL floated with the array's bitlines (its precharge
  off with theirs) and settled between the rails: 0.359 V in the whole macro at tt, 0.325 V in ctrl
  alone, 0.393 V with WE held high (WE is free in standby; the standby DC sweep holds it high). It
  is the input of RRI's skewed inverter (PMOS 4.48 against NMOS 0.6) and of RSENSE's NOR. The macro
  drew 276.4 nA from VDD against 4.06 nA from VDDA; ctrl alone 107.8 nA (1,669 nA with WE high). At
  ff, 85 C hot access devices pull the floating RBL to 0.007 V, so the standby ratio at the VDDA pin
  never showed it.
- Fix: two minimum NMOS in series from RBL to VSS, gates G2 = not(CS(k-1) . ARM) and PCX =
  not(PCH_EN . POFFB), both high only in standby (PCX is low in reset, where the precharge is on; G2
  is low in every access from the wake cycle on). Parked at VSS, not VDDA: the replica cells' access
  devices then see no drain voltage, and ff's VDDA current is the floating state's (ctrl alone at
  ff: 33.877 nA before, 33.878 after; VDD 597.3 and 598.6 nA, the logic's own leakage when hot). The
  wake edge raises PCH_EN, the pair lets go and the replica precharge restores RBL: 1.112 V 1.5 ns
  and 1.200 V 2 ns after the wake edge (ctrl alone, tt; ff 1.303 V at 1.5 ns), 1.2001 V at the first
  read edge in the macro, which read words 0 and 5 right.
- Figures after: the whole macro at tt draws 39.7 nA from VDD (276.4 before) and 4.06 nA from VDDA
  (the same), RBL 0.0000 V; ctrl alone 11.7 nA (107.8), 12.1 nA with WE high (1,669).
- Checked: every node of ctrl alone at the wake edge (tt) and of the macro's settled L3 (its DC
  solution, WE high): what sits between 10% and 90% of VDD in ctrl is RBLB (the dummy replica
  bitline, on no gate) and series nodes inside stacks (XSE1's NAND3, XDN1 and XDN2's NOR2, the kit
  latches' and flop's clocked inverters); before, RBL and the four gates on it. Outside ctrl, the DC
  solution leaves the output latches (dout Y, YB at 0.62-0.64 V) metastable, as the tool notes say
  of every DC solution of the macro; the transient decks start them set.
- R23: SAE was armed by RWLB, the replica driver's input, one gate before RWL falls, so a slower
  driver fall (the gate-leakage-suppressing driver, 0.54 ns WLEN to WL at ss) would open the sense
  amplifiers on open cells. Now RWL goes through an inverter whose threshold is VDD/2 (0.74/1.12:
  0.606 V at tt, DC sweep of ctrl_inv; 0.6/1.2 gives 0.621 V, 0.6/1.8 0.641 V) into SAE's NAND3.
- Seen: with the NAND3's 6.7 um of gate off RWLB, the replica row's first inverter carries what a
  real row's carries, and the replica runs sooner: in ctrl alone at tt RWL rises 0.634 ns after CLK
  (0.657 before), falls 0.985 ns (1.044), SAE 1.177 ns (1.146). So the real word lines end sooner
  too (split 858 -> 817 mV) while SAE comes 3 gates after RWL's fall instead of 2 after RWLB's rise.
- Read bench at tt, 27 C, new ctrl against main's ctrl (the bench's command, `python3 -m
  lirsam.read`, run by hand with signoff's settings on that run's netlist, main's ctrl in place of
  the new one; its access, WL-after-PCH_N, SAE margin and overshoot equal CI-1's at tt): errors 0
  and 0; access 1.5789 ns (1.5450); split at SAE 816.59 mV (857.58); energy 3.2816 pJ (3.2783); WL
  after PCH_N 0.2684 ns (0.2739: XPK2's gate on PCX); ACT's fall after SAE 1.0449 ns (1.0823);
  lowest '1' bitline with a word line open 1.1592 V (1.1567); overshoot 16.3 mV (16.3); the time
  from the last word line's fall through VDD/2 to SAE's rise through VDD/2, lowest over the 32
  reads, 0.1814 ns (0.1243).
- The replica word line's wire is still the 8 fF of the schematic estimate, where the extracted word
  line carries about 29 fF (1.7 fF a column); at tt the real lines still fall 0.18 ns before SAE.
- Read bench at ss, -20 C with the new ctrl and today's rowdec (`signoff sim signoff/lirsam.toml
  read --corner ss --at temp=-20 -j 1`): errors 0, access 2.4812 ns (CI-1 2.435), split 716.3 mV,
  energy 2.5536 pJ, WL after PCH_N 0.4537 ns (CI-1 0.459), ACT's fall after SAE 0.4844 ns (CI-1's
  lowest at ss 0.543), SAE after the last word line's fall 0.2748 ns, overshoot 15.8 mV (15.8).
- The replica row then copied rowdec's new row (branch i13-rowdec, commit 4852325: separate pull-up
  and pull-down gates, pass PMOS on WLB, refresh MPR on WLENB, holder, bleeder; its NAND3 at 3.0/3.6
  um) device for device, with a copy of rowdec's WLENB inverter for its refresh device and the
  predecode line's load at the new NOR inputs (19 fF). Read bench at tt, 27 C on a netlist with both
  (that branch's rowdec.sp and this ctrl.sp in the signoff run's netlist; `python3 -m lirsam.read`
  by hand): errors 0, access 1.6720 ns, split 887.49 mV, energy 3.5875 pJ, WL after PCH_N 0.3149 ns,
  ACT's fall after SAE 0.9503 ns, SAE after the last word line's fall 0.2044 ns, lowest '1' bitline
  1.1548 V, overshoot 16.2 mV. The access (+0.09 ns on the new ctrl with today's rowdec, +0.13 on main)
  and energy (+0.31 pJ, over the project's 3.2 pJ budget, within the 4 pJ row) rise from the two
  changes together; they were not separated. The same netlist at ss, -20 C (`signoff sim
  signoff/lirsam.toml read --corner ss --at temp=-20`, commit 749822e): errors 0, access 2.6456 ns
  (2.481 in the CI run of commit f382cdb), SAE after the last word line's fall 0.3099 ns, ACT's fall
  after SAE 0.3441 ns, split 797.13 mV, energy 2.7971 pJ.
- With the drivers' header (below), the replica row keeps its pull-up rail (port VDW) on VDD: ctrl
  has no BS_N, and a 100 um header for one row would copy nothing but its 5 ps of rise at ss.

## The gate-leakage-suppressing word-line driver (rowdec; design review R23)
The driver was first cut without a header (commit 4852325), which raised rowdec's standby current
(below), so it was held out of the macro; with the drivers' header on BS_N (next section) it is in
the macro (commit d159a1a). What follows describes the driver as first cut; the header adds a
port (VDW) to the row and moves XP4 and MPX onto it.
The row (`rowdec_row`) follows the automatic gate leakage suppression driver of "Design and
analysis of 45 nm low power 32 kb embedded static random access memory (SRAM) cell" (section
"Peripheral circuit"): the pull-up XP4 (4.4/0.13) takes YP, the pull-down XN4 (3.0/0.13) takes YN.
Selected, X (the NOR) takes YP low through XN3 and YN low through MDN. Released, X falls and YN is
charged to the full VDD from VDD through MPX (gate X) and the pass PMOS MPS (gate WLB, the word
line's local complement, so open only while WL is high); once WL is down MPS shuts and YN floats.
A holder XNH (1.3, gate YP) keeps an unselected word line low, and an always-off bleeder XNBL (3.0,
gate on VSS) sets where the floating YN settles. While WLEN is high, MPR (0.6, gate WLENB from one
inverter in `rowdec`) ties YN to YP in every row, so an unselected row's pull-down is recharged at
every access; only the first access after a standby meets a decayed neighbour. The row gained a
port (WLENB) and lost Y: `ctrl_rrow` must copy it with its own WLENB, and SAE can no longer be
armed from Y (R23: from the replica word line's own fall).

Word-line load (benches/rowdec_tt.sp): the drawn column's extraction (`make layout`, then
`signoff extract signoff/column.toml`: build/extracted/col.spice, wire capacitance only) gives an
inner word line 1.705 fF a column (R23's 1.7 fF), of which 0.905 fF is to its paired neighbour
(WL1-WL2, WL3-WL4, ... WL13-WL14 run side by side) and the rest to still lines; WL0 1.122 fF and
WL15 1.017 fF, no pair. Times 17: 15.39 fF of coupling between the paired lines, 13.6 fF to ground,
and 34 access gates. The same typical-extraction numbers are used at every corner.

`signoff sim signoff/lirsam.toml rowdec --corner C` (C = tt, ss, ff, sf, fs, on that branch's tree,
2026-12-26), worst over the 16 rows; the first run starts every YN at 0 V (a long
standby, or a power-up) with word lines at 0, the second every YN at VDD:

| corner | wl_rise_ns | wl_fall_ns | wl_nbr_max_v | a_to_pre_ns | first access (standby / power-up) | errors |
|---|---|---|---|---|---|---|
| tt | 0.218 | 0.220 | 0.079 | 0.169 | 1 / 1 row | 0 |
| ss | 0.342 | 0.348 | 0.077 | 0.258 | 1 / 1 row | 0 |
| ff | 0.157 | 0.156 | 0.090 | 0.122 | 1 / 1 row | 0 |
| sf | 0.267 | 0.272 | 0.085 | 0.198 | 1 / 1 row | 0 |
| fs | 0.283 | 0.283 | 0.066 | 0.221 | 1 / 1 row | 0 |
The budgets (0.35 ns both edges at ss, neighbour below 0.1 V at ss and ff) are met with 8 ps and
2 ps of delay margin at ss. The highest unselected word line is in every case the paired
neighbour in the first access after a standby (cycle 0 of the first run: WL1 fires beside the
decayed WL2); in later cycles, with every YN refreshed, it stays at 0.03 V (ss) and 0.06 V (ff).
For comparison, the rowdec of commit f3a8cd6 on the same bench at ss (by hand, the YN .ic left
out): rise 0.345 ns, fall 0.365 ns, neighbour 0.058 V, errors 0.

Standby current of `rowdec` from VDD by mechanism (WLEN low, A = 0 held, every word line low; inputs
from ideal sources). Method: a DC operating point (`op`, gmin 1e-15; the same to four digits with
1e-12), which gives the settled value of each floating YN directly (a balance of its leakages),
and each device's currents from the PSP103 operating-point variables that ngspice 45 gives an OSDI
device: `@n.xdut.xr0.xn4.nsg13_lv_nmos[ige]` (total gate current), `[ids]`, `[idedge]`, `[ijd]`,
`[ijs]`, `[igidl]`, `[igisl]`, `[vds]`. Check against the kit's numbers: one on 2/0.13 NMOS gives
ige = 65.8 pA at tt, and the old drivers' 16 x 2.0 um give 1.052 nA (65.8 pA each) at tt and
10.66 nA (0.666 nA each) at ff. Gate = the sum of |ige|; drain = channel current (|ids + idedge|,
counted only on a device with |vds| > VDD/2, so that a stack or a pass device and its bleeder count
once) plus junction and GIDL/GISL currents. Gate + drain equals I(VDD) within 0.3%. Groups: driver
PMOS XP4, driver NMOS XN4, holder XNH, pass (MPX, MPS, MPR), NOR, YP inverter (XN3, XP3, with MDN
and the bleeder), WLB inverter, predecode (NAND3, NAND2, address and WLENB inverters).

| group, nA | tt before gate | tt before drain | tt after gate | tt after drain | ff before gate | ff before drain | ff after gate | ff after drain |
|---|---|---|---|---|---|---|---|---|
| driver PMOS | 0.057 | 2.340 | 0.063 | 2.550 | 0.368 | 221.4 | 0.405 | 241.4 |
| driver NMOS | 1.052 | 0 | 0.001 | 0 | 10.66 | 0 | 0.072 | 0 |
| holder | - | - | 0.647 | 0 | - | - | 6.541 | 0 |
| pass (MPX, MPS, MPR) | - | - | 0.550 | 0.922 | - | - | 3.283 | 76.67 |
| NOR | 0.353 | 0.388 | 0.834 | 0.633 | 2.932 | 37.56 | 7.477 | 61.42 |
| YP inverter (+MDN, bleeder) | 0.322 | 0.303 | 0.561 | 0.808 | 1.985 | 23.10 | 3.481 | 56.39 |
| WLB inverter | - | - | 0.029 | 0.085 | - | - | 0.194 | 8.397 |
| predecode | 0.567 | 0.272 | 0.894 | 0.398 | 4.964 | 22.44 | 7.958 | 31.26 |
| total | 2.351 | 3.303 | 3.579 | 5.395 | 20.91 | 304.5 | 29.41 | 475.5 |
| I(VDD) | 5.654 | | 8.970 | | 325.4 | | 504.8 | |

YN settles at 0.370 V at tt and 0.518 V at ff. A long transient of the same deck (one YN started at
VDD, `tran 1n 1m 0 10u`, KLU) ends at the DC values and shows the decay: YN halves in 88 us at tt and
in 2.3 us at ff. The driver NMOS's gate current falls from 1.05 nA to
1.3 pA at tt and from 10.7 nA to 72 pA at ff, as intended; but `rowdec` as a whole draws more from
VDD than before: 8.97 against 5.65 nA at tt, 505 against 325 nA at ff. What the driver saves is
smaller than what its own devices add: the holder's gate (always on), MPS and MPR's off current at
a full VDS into the bleeder (77 nA at ff), and the larger NOR, YP inverter and NAND3 that the
heavier extracted load and the extra stage on YN asked for. At ff the current is the PMOS drain
current (driver PMOS alone 241 nA); at tt gate current is 40% of the total, before and after.
Open: this first cut meets its timing and neighbour budgets but does not lower the standby current;
the design choice is the architecture's (a header on the drivers' supply under BS_N, which would
cut the 241 nA of XP4 at ff, needs a port that `rowdec` does not have).

Design failures on the way (cause and fix):
- A holder of 0.5 alone against the paired neighbour: 0.23 V at ss when WL1 fired beside a decayed
  WL2 (15.4 fF of coupling against a weak hold). Fix: MPR refreshes every unselected YN while WLEN
  is high, so the holder is alone only in the first access after a standby.
- YN charged from YP through the pass device: the fall took 0.42-0.46 ns at ss (X, then YP, then
  YN in series). Fix: YN charged from VDD through MPX (gate X) and MPS, beside YP.
- The floating YN did not decay: the off currents of MPS and MPR (PMOS at a full VDS) against MDN's
  held it at 0.89 V at tt. Fix: the bleeder XNBL (3.0, gate on VSS) and MPS at L 0.16; YN 0.37 V.
- MPR at 0.4/0.3 (to leak less into YN) was too slow to refresh a decayed neighbour: 0.19 V at ss,
  0.24 V at ff. Fix: MPR 0.6/0.13 and the holder 1.3 (1.0 gave 0.1004 V at ff).

## The word-line drivers' header
`rowdec` (cells/rowdec.sp) now puts the 16 driver pull-ups XP4 and the YN chargers MPX on a rail
VDW, fed from VDD by a header XHD (PMOS, ten fingers of 10/0.2) whose gate HG is BS_N through two
inverters in `rowdec` (the first 0.5 + 0.5 um, the load BS_N may take; the second 1.0/2.0). BS_N
is high exactly in standby at L1-L3, so the architecture's "drivers' own supply cut in standby
by a header on BS_N" holds; it falls at the start of the WAKE cycle and VDW is back before the
first access. Ports: `rowdec A0 A1 A2 A3 WLEN BS_N WL0 ... WL15 VDD VSS`; `rowdec_row` gained
VDW (`rowdec_row P0N P1N WLENB WL VDW VDD VSS`). What stays on VDD, and why: the NOR (X, low in
standby, is a static gate input of four devices), YP's inverter (YP high keeps XP4 off however VDW
moves, and the holder on; on VDW, YP would follow the sinking rail to mid-supply and, at the wake,
XP4's gate would rise behind its source), WLB's inverter (WLB high keeps MPS off) and the
predecode. MPS is on VDW through MPX (X low in standby keeps MPX on), which is the point: its off
current into YN was drawn from VDD through MPX.

In the settled standby (DC) VDW sits at 1.117 V at tt and 1.248 V at ff, where XHD's off current
meets the rail's loads; XP4 and MPS then have their gates above their sources. Every word line
stays low (the holder on YP, XP4's gate above its source). YN, the floating pull-down gate
inherited from the driver's first cut, settles at 0.094 V at tt (7.8% of VDD) and 0.204 V at ff
(15.5%; 0.518 V without the header). YN is the pull-down's own gate, floated by design, not the
input of a static gate (the stbypins check's class: a net on the gates of an NMOS and a PMOS of
one instance); at 0.204 V the pull-down is off with its word line at 0 V, so it passes nothing.
What holds YN there is MPR's off current (2.45 nA a row at ff, from YP at VDD) against the
bleeder; see below.

Bench (benches/rowdec_tt.sp): BS_N driven low through a bench driver into 50 fF in the first two
runs as before; a third run, the wake, starts with BS_N high, VDW at 0 V (the worst a standby can
leave it), every YN and word line at 0, drops BS_N 3.42-3.47 ns before the first WLEN rise (one
4 ns cycle less 0.5 ns of clock-to-output, and the bench's edges), then reads address 1 (beside the
decayed WL2) and address 0. `signoff sim signoff/lirsam.toml rowdec --corner C --out
/work/runs/hdr/C` (C = ss tt ff sf fs, branch i13-hdr, commit e9bfde3, 2026-12-26):

| corner | wl_rise_ns | wl_fall_ns | wl_nbr_max_v | a_to_pre_ns | first access (standby / power-up / wake) | vdw_settle_ns | wake_rise_ns | wake_fall_ns | wake_nbr_max_v | errors |
|---|---|---|---|---|---|---|---|---|---|---|
| ss | 0.345 | 0.349 | 0.073 | 0.258 | 1 / 1 / 1 row | 0.677 | 0.334 | 0.348 | 0.073 | 0 |
| tt | 0.220 | 0.220 | 0.075 | 0.169 | 1 / 1 / 1 row | 0.442 | 0.212 | 0.220 | 0.075 | 0 |
| ff | 0.158 | 0.156 | 0.086 | 0.122 | 1 / 1 / 1 row | 0.330 | 0.152 | 0.156 | 0.086 | 0 |
| sf | 0.269 | 0.272 | 0.081 | 0.198 | 1 / 1 / 1 row | 0.559 | 0.260 | 0.272 | 0.081 | 0 |
| fs | 0.286 | 0.284 | 0.063 | 0.221 | 1 / 1 / 1 row | 0.555 | 0.276 | 0.284 | 0.063 | 0 |
The budgets hold at ss with 5 ps (rise) and 1.5 ps (fall) to spare, against 8 and 2 ps with VDD
on the rail (0.342, 0.348): XHD carries the firing row's charge (the rise) and MPX charges YN
from VDW (the fall). The wake's first access is faster than the worst of the first run (another
row) and its neighbour the same: VDW is within 2% of VDD 0.68 ns after BS_N at ss, 2.7 ns before
WLEN. The highest unselected word line is, as before, the paired neighbour in the first access
after a standby. The deck took 159 s at ss on this machine (the deck before it: 134 s, run beside it).

Sizing of XHD at ss (by hand, the same bench; rise / fall, ns): fingers of 10 um at L 0.13: 4
fingers 0.347 / 0.349, 10 fingers 0.344 / 0.348; at L 0.2: 10 fingers 0.345 / 0.349, 14 fingers
0.344 / 0.348. A wider header gains little (a single 1000 um device, ideal: 0.342 / 0.348). Off,
this PMOS leaks 32 nA a 10 um finger at L 0.13 and 7.2 nA at L 0.2 (ff, full VDS), while it drives
0.70 times as much at ss (linear, 50 mV): L 0.2 for the leakage. Standby at ff: 314 nA with ten
fingers at L 0.13, 290 nA with fourteen at L 0.2, 276 nA with ten at L 0.2 (chosen).

Standby current of `rowdec` from VDD by mechanism, as in the section above (DC `op`, gmin 1e-15,
WLEN low, A = 0, BS_N at VDD: header off), benches/rowdec_stby.sp, which prints each group's
name = number lines for BS_N high and (suffix _on) low. It counts the header's channel current
(the rail's whole current) in "header" and not again in the devices on VDW (XP4, MPX, MPS).
Before and after as in the section above; "with header" from `signoff sim signoff/lirsam.toml
rowdec_stby --corner C` (C = tt, ff; branch i13-hdr, commit e9bfde3, from a copy of
signoff/lirsam.toml with the bench's entry, which the file now has):

| group, nA | tt before gate | tt before drain | tt after gate | tt after drain | tt with header gate | tt with header drain | ff before gate | ff before drain | ff after gate | ff after drain | ff with header gate | ff with header drain |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| driver PMOS | 0.057 | 2.340 | 0.063 | 2.550 | 0.065 | 0.012 | 0.368 | 221.4 | 0.405 | 241.4 | 0.419 | 0.812 |
| driver NMOS | 1.052 | 0 | 0.001 | 0 | 0.000 | 0 | 10.66 | 0 | 0.072 | 0 | 0.002 | 0 |
| holder | - | - | 0.647 | 0 | 0.647 | 0 | - | - | 6.541 | 0 | 6.541 | 0 |
| pass (MPX, MPS, MPR) | - | - | 0.550 | 0.922 | 0.449 | 0.443 | - | - | 3.283 | 76.67 | 2.817 | 39.65 |
| NOR | 0.353 | 0.388 | 0.834 | 0.633 | 0.834 | 0.633 | 2.932 | 37.56 | 7.477 | 61.42 | 7.477 | 61.42 |
| YP inverter (+MDN, bleeder) | 0.322 | 0.303 | 0.561 | 0.808 | 0.560 | 0.808 | 1.985 | 23.10 | 3.481 | 56.39 | 3.457 | 56.39 |
| WLB inverter | - | - | 0.029 | 0.085 | 0.029 | 0.085 | - | - | 0.194 | 8.397 | 0.194 | 8.396 |
| predecode | 0.567 | 0.272 | 0.894 | 0.398 | 0.894 | 0.398 | 4.964 | 22.44 | 7.958 | 31.26 | 7.958 | 31.26 |
| header (XHD's channel: the rail; its buffer) | - | - | - | - | 0.034 | 0.714 | - | - | - | - | 0.258 | 51.76 |
| total | 2.351 | 3.303 | 3.579 | 5.395 | 3.512 | 3.092 | 20.91 | 304.5 | 29.41 | 475.5 | 29.12 | 249.7 |
| I(VDD) | 5.654 | | 8.970 | | 6.178 | | 325.4 | | 504.8 | | 276.0 | |

I(VDD) with the header off (BS_N high, standby at L1-L3): 6.18 nA at tt, 276.0 nA at ff; with it
on (BS_N low: selected, WAKE, standby at L0): 11.35 nA at tt, 523.9 nA at ff, against 8.97 and
504.8 nA for the same rows without a header. So at L1-L3 the header takes rowdec from 8.97 to 6.18
nA at tt and from 505 to 276 nA at ff, under the first driver's 325 nA at ff but still over its
5.65 nA at tt; at L0 (and in operation) it costs 2.4 nA at tt and 19 nA at ff, mostly XHD's own
gate current while it is on (2.3 and 14 nA: 100/0.2 um of thin oxide). In the header column gate
+ drain exceeds I(VDD) by 7% at tt and 1% at ff: MPX is on in standby and its gate current
(0.4 nA at tt) is drawn through XHD, so it is counted in "pass" and again in the header's
channel. What is left at ff: the NOR, YP's inverter and the predecode (the decode's off devices at
a full VDS on VDD, 149 nA), the rail (XHD's leakage, 52 nA with the buffer) and MPR's off current
from YP into YN (39 nA, 2.45 nA a row), which is also what holds YN at 0.204 V.

Open:
- YN at ff settles at 15.5% of VDD (7.8% at tt), where the pull-down's gate current is 2 pA in
  all; MPR's off current sets it; a longer MPR or a wider bleeder would lower it, at the cost of
  the refresh's strength (the neighbour budget) or the release (a few ps of the fall, which has
  1.5).
- The NOR's pull-up on VDW would save most of its 61 nA at ff (X stays low through its NMOS), but
  cost the rise 4 ps at ss (0.352 against 0.348 ns, with a single-device 80 um header at L 0.13):
  over the budget as it is.
- The buffer's standby leak and XHD's on-state gate current are counted above; the decay of VDW
  from VDD into the settled value after standby entry is not measured (the bench takes the worst,
  0 V, for the wake).

Design failures on the way (cause and fix):
- A single header device of 20-120 um (one finger): the model gives it far less off current
  than the same width in 10 um fingers (ff, full VDS, L 0.13: 3.1 nA for one 40 um device, 32 nA
  for one 10 um finger), so VDW settled at 0.61 V at tt and the table looked better than a drawn
  device can be; the fingered device is also faster (100 um at ss: 0.344 against 0.347 ns). Fix:
  XHD drawn and simulated as 10 um fingers.
- XP4 widened to 4.8 to win back the header's rise delay: rise 0.346 but fall 0.351 ns at ss
  (YP's larger load). Fix: XP4 kept at 4.4, the header sized instead.

## The sf decks' timestep at ctrl's CLKN

Pending row sf-timestep-ctrl-clkn. Examined on branch i13-step (working tree of commit 749822e,
new rowdec and replica row); not fixed: the cause is narrowed, not established.

- Still there: `signoff sim signoff/lirsam.toml read --corner sf` stops read_cb (not read_inv) at
  51.6605 ns with the 100 ps limit ("trouble with node xtop.xctrl.clkn", step 1.25e-22) and passes
  at 40 ps; read_inv runs through at 100 ps. Figures at sf: access 2.0591 ns, split 766.26 mV,
  energy 2.8789 pJ, wl_after_pch 0.3987 ns, sae_margin 0.6932 ns, sae_after_wl 0.2425 ns,
  bl_one_min 1.0417 V, bl_max 1.0973 V, overshoot 17.3 mV, errors 0; cpu_s 876.9 (read_cb 216.6
  at 100 ps, then 332.6 at 40 ps; read_inv 327.4).
- CLKN is not the culprit. ngspice names the first node, in matrix order, that fails its
  convergence test, and CLKN is the first node after VDD and VDDA (the initial solution's table).
  At 0 V its tolerance is only vntol (1 uV). CLKN sits within 70 uV of 0 V, with CLK steady high.
  In CI the read_inv log says "cause unrecorded" at 71.7153 ns. The clkn message and the 151.6 ns
  come from the function bench's operate deck (151.555 ns), not from read_inv.
- The instant is not a clock edge or a source corner. It falls 1.5-1.7 ns after CLK's rise, at the
  sense amplifiers' firing: SAE goes 0.25 -> 0.91 V over the last three accepted points while the
  17 sense amplifiers regenerate. SAE crosses VDD/2 at 51.573 ns in the worktree's read_cb (40 ps
  run) and at 71.457 ns in CI's read_inv; operate's stop is 1.50 ns into the read at edge 37. In
  ctrl at that instant every node is settled except the SAE chain. RWLN creeps from 1.03 to 1.078
  V. RPK is held at 0 V by XPK2 (PCX high). RBL is parked at -48 mV: the 8 cells pull it fully to
  0 V before RWL falls, and RWL's fall kicks it below VSS. XPK1 then works with source and drain
  swapped, at V_DS about -48 mV. No ctrl node lacks capacitance, no pair fights, and no source
  has a corner there.
- A cut copy of read_cb.sp (tstop 51.8 ns, all nodes saved from 51.0 ns) is deterministic. It
  stops at 51.6605 ns. It stops at the same time when the history is perturbed by 1e-18 s to
  1.6e-14 s (1 aF on an idle node in ctrl or in rowdec, tstep 40 ps). With XPK1 and XPK2 left
  out, it runs through 51.8 ns. But its steps differ from the start of the window, so this does
  not prove that the pair causes the stop.
- Open: which element fails Newton's iteration at a 1e-21 s step. At that step every node with
  capacitance is frozen, so the failure is in the algebraic part, or it is the linear solve (KLU).
  Next: find out whether XPK1's reversed bias is what fails. Try the pair in the other order
  (PCX's device at RBL) and an RBL that does not undershoot VSS, then run read at sf at 100 ps.

## The whole macro's standby operating point at ss with the new replica row
- Failure: the CI run of commit 312c086 (2026-12-26 16:38 UTC) ended in SIGNOFF ERROR on three rows
  at ss alone: function_corners (the function bench's standby_l2 deck: "Transient op failed,
  timestep too small", gmin and then source stepping failed after 1436 CPU-s), vm_restore (the wake
  bench over its 20 minutes in its standby_l3 deck) and vm_startup (the entry bench over its 10
  minutes in its standby_l2 deck). Every other row, the rowdec bench's included, was met.
- Cause, by elimination on a copy of that run's standby_l2 deck at ss, -20 C (the DC sweep's first
  two points; CPU-s to converge, or "no" where it was still stepping when stopped, after 2 to 10 minutes): the netlist
  of the CI run of commit f382cdb 18 s; the new rowdec with the old ctrl 19 s; the old rowdec with
  the new ctrl no; the new rowdec without its header (rail on VDD) no; .nodeset on the rail and on
  every floating pull-down gate no; the new ctrl without its parking pair XPK1/XPK2 22 s; the new
  ctrl without the replica's bleeder no; the whole new netlist with the pair's order swapped (PCX's
  device at RBL, G2's at VSS) 22 s, and the L3 deck of the wake bench the same way 28 s for its whole
  sweep. So the replica row's copy of the new row together with the parking pair's order stopped the
  operating point from converging; which element fails Newton's iteration was not found.
- Fix: the pair's order swapped (cells/ctrl.sp, commit 8100723); the pair does the same either way.

## The die deck's operating point with ctrl's new replica row
- Failure: in the CI run of commit c68c2ac (2026-12-26 18:25 UTC) the standby bench's die deck at
  ff (16 extracted columns and the spare, their precharge and clamps, hdrdrv and ctrl) failed
  dynamic and true gmin stepping at its L1 transient's operating point, needed source stepping
  there, and was still stepping at its held state's DC sweep when the bench's 30 minutes ran out;
  the repair_standby bench the same (SIGNOFF ERROR on standby_ratio, repair_standby_ratio and
  repair_bl_short). With the old replica row the same deck ran through, but every one of its 16
  operating points (each step's sweep start and transient start, from the step before's solution)
  had needed gmin stepping there too (the CI run of commit f382cdb: 16 of 16, 527 CPU-s): the
  deck was at the edge before the new row. By elimination on a copy of the failing deck cut after
  its held state, no single part of the new row was the cause: it failed at the same operating
  point with the replica's pull-down gate tied to YP, with the old NAND3 or NOR sizes, without the
  refresh device MPR, without the WLB inverter, and without the pass path MPX/MPS.
- Cause: ctrl shares nothing with the die but ideal sources (VDDA, VSS, its own VDD, its inputs
  from bench sources) and drives nothing in it, yet in one deck one Newton iteration has to
  converge on both: every state change moved ctrl's latches and replica row far from the last
  solution at once with the array's floated bitlines and headers, and gmin stepping then had to
  carry the whole matrix.
- Fix: ctrl runs in a deck of its own (benches/die_ctrl.sp, lirsam.die.ctrl_deck) through the same
  states, its VDDA current over the same window added to the die deck's at the pin; hdrdrv, which
  drives the columns' header gates, stays in the die deck. `signoff sim signoff/lirsam.toml
  standby --corner ff` and `... repair_standby --corner ff` (2026-12-26, branch of commit 704b8ca
  with this change): every figure as in the CI run of commit f382cdb (ratio 0.4941, held 724.4 nA,
  ctrl 46.04 against 46 nA held and 38.31 nA at L2; repair_standby ratio 0.4943 against 0.4944,
  defect over switch 0.0003); the die deck's operating points needed gmin stepping at 4 of 16,
  ctrl's deck at its 8 (each completed); 151.6 and 167.3 CPU-s against 623.2 and 611.1.
- In the CI run of commit 5483326 (2026-12-26 21:25 UTC): standby_ratio 0.4941, repair_standby_ratio
  0.4943, repair_bl_short 0.0003, the standby benches 3.2 and 3.1 CPU minutes, 4 of the die deck's
  16 operating points (18 with the switched defect's step) solved by gmin stepping, none failed.

## The run folder's .spiceinit, rewritten under a running start
- Failure: in the CI run of commit dd9ae97 (2026-12-26 23:36 UTC) the model bench at sf exited
  with "Unknown model type psp103va" and "Unable to find definition of model
  xctrl.xck1.xp:sg13g2_lv_pmos_psp" in its path deck (SIGNOFF FAIL on model_access alone: one of
  five runs gave no value; the other 31 rows met). The path deck and the transistor read start
  together in one folder (lirsam.macro.in_parallel), and each went through lirsam.spice.prepare,
  which rewrote the folder's .spiceinit in place: the path deck's ngspice read it while the other
  thread had it truncated, and so loaded no OSDI model (the run's folder: path.sp written at
  00:08:13.412, .spiceinit rewritten by the other thread at 13.415, macro_read.sp at 13.415). The same pairing runs in the function,
  read, entry, energy, stbypins and tester benches; the runs of commits 5483326 and a4dea09 missed
  the window.
- Fix (lirsam/spice.py, prepare): a .spiceinit that already holds the text is left alone, any other
  is written beside it and renamed over it, so a starting ngspice reads either the whole old file
  or the whole new one; tests/test_runner.py checks both.

## A cut-off column's sense amplifier, and the read energy in use
Runs: `signoff sim signoff/lirsam.toml read --corner tt --at temp=27` (hand) on commit 668e4f0 (the
bench below, the old sense amplifier) and on commit 01514ba (the fix), and `... read --corner ss`
on 01514ba; block decks `sa` and `sacut` on commits 64cf25f and 01514ba.
- Failure: in the state the macro reaches in use, the read energy at tt was 4.173 pJ against 4 pJ
  (row read_energy_in_use): 3.871 pJ on the transistors (the datasheet gave 3.588) and 0.302 pJ of
  the sequencer's own, which the cosimulation leaves out.
- What the read bench missed: the cosimulated KILL16 starts at 0 V, so the spare was precharged
  until it rose; in the chip KILL is a static decode held through reset. The bench now holds KILL
  and SH at the decode from the operating point (macro.deck, in_use) and starts the spare's
  never-written cells holding both values: its bitlines sit at 0.09-0.24 V as SAE rises. With every
  cut cell holding the same value, BLB rose to 0.46 V, above the pair's threshold, and the fault
  half hid (3.694 pJ).
- Cause: SAE fires the cut column's sense amplifier in every read. With both bitlines below the
  pair's threshold, DI and DIB stay at VDD, XS1 and XS2 hold both outputs low, and the latch tail
  conducts into them: 235 uA while SAE is high, 0.349 pJ a cycle at tt (sacut), against 0.058 pJ
  for a live read.
- Fix (cells/sa.sp): KILL opens the pull-down of the inverter that drives the latch tail, so a cut
  column's tail never turns on: 0.0014 pJ a cycle at 0.2 V, 0.02-0.17 uA whatever its bitlines do.
  Rejected: a PMOS on KILL in series with the tail, which carries the latch's own current (SAE to
  output at ss 0.170 ns at 12 um, 0.167 at 24 um, against 0.158 without); the series NMOS at 8.4
  um (0.162 ns, but 0.31 nA of gate current a live column at tt, a sixth of the macro's standby
  over 16 columns). At 2.8 um: 0.170 ns, 0.10 nA.
- Also met: the energy bench's cell list lacked blclamp, so its decks failed since the clamp was
  added; listed now.
- After (01514ba): 3.528 pJ on the transistors, 3.830 pJ with the sequencer; read access at ss
  2.654 ns (-20 C) and 2.651 ns (85 C), 0.010 and 0.021 ns more than the CI run of commit 5483326;
  the same figures in the CI run of commit 12f80e2.

## CI on a slower machine
- Failure: `bash .ci/run` in a fresh clone of commit 12f80e2 (2026-12-27 13:40 UTC, 8 cores, Intel
  Xeon at 2.0 GHz, nothing else running) took 112.4 minutes of wall and 700 core-minutes and ended
  in SIGNOFF FAIL: the function bench's operate deck (sequencer outputs at 0.5 ns) had not finished
  within the bench's 40 minutes at any corner, so the rows function and function_corners gave no
  value; the other 31 rows were met and the 4 planted faults caught.
- Cause: the machine, not the design. Every bench took 1.7-2.2 times the CPU of the CI run of
  commit e2b87ea, those untouched by the change too (hold 115.9 against 67.2 core-minutes, write
  129.0 against 70.8, standby 6.9 against 3.1). The same operate deck at tt cut to 100 ns, run twice
  side by side (hand runs of the CI folder's deck, one with the sense amplifier and array of commit
  0181835): after 5.3 CPU minutes each had reached 56.6 ns (this sense amplifier) and 57.3 ns (the
  one before), so the cut-off's devices cost the deck about 1%.
- Fix: signoff/lirsam.toml sets patience = 2, which doubles every bench's time-out; no row, corner
  or deck changed. In the CI run of commit 5005dd2 (15:36 UTC, the same machine) the function bench
  ran through at every corner, 0 bits wrong: 47.3 CPU minutes and about 48 minutes of wall at tt,
  33-38 CPU minutes at the other corners.

## Runs that repeat each other
- Failure: the CI run of commit 28860e7 on CI's own machine did not finish within CI's 120
  minutes; it was stopped in the macro's sign-off run. On this project's machine the run of commit
  5005dd2 (CI-12, 15:36 UTC) was still in the write bench's dies after 100 minutes of the macro's
  sign-off: about 880 core-minutes in all, over the 8 cores' 120 minutes.
- Cause: the same simulation ran several times. At each corner the function bench wrote and read
  the checkerboard and its inverse (one 71-cycle run, 25-27 CPU minutes), the read bench read them
  (two 22-cycle runs, 20-29 CPU minutes) and the model bench read 8 words of them (7-8 CPU
  minutes); the read bench at ss ran twice, once for the rows at ss and once for read_access at
  -20 C, the ss corner's own temperature (21 CPU minutes, the same deck).
- Fix: the read bench's two decks write each pattern over its opposite and then read every word
  (word 0 of the opposite read after reset first), as the specification's case for the read
  energy states it; the function bench's phase A is these two decks, and the model bench takes
  the transistors' access from them; lirsam.share simulates a deck once, however many runs write
  it (the key is the deck's text with its folder's path left out, and the content of every file it
  names under the project or its folder, comment lines left out); a run that finds the key taken
  waits for the first one's lock and reads its waveforms, with a note in its folder of where they
  were simulated. A defective or repaired die (repair_function), whose runs no other bench reads,
  keeps its phase A in one continuous run on trapezoidal integration (71 cycles, against 78 on
  gear). write_flips is now the second of the project's rows, beside repair_function.
- Hand runs (the working tree of commit 28860e7 with the change, 2026-12-27 19:25-19:50 UTC,
  `signoff sim signoff/lirsam.toml function read --corner tt` beside `... read --corner ff,sf`):
  at tt the read bench's decks 1178 and 1170 CPU-s, the read bench 2619 CPU-s with the
  sequencer's route and deck, the function bench 1111 CPU-s of its own (its phase A read from the
  read bench's decks), 3730 CPU-s against 4596 for the two in CI-12; function 0 bits; read access
  1.701 ns, split 882.5 mV, read energy 3.547 pJ on the transistors, 3.849 pJ in use (0.302 pJ the
  sequencer's). At ff and sf each deck 1155-1170 CPU-s, read by the rows at the corner and by
  read_access's run at the same temperature: access 1.232 (ff) and 2.097 ns (sf).
- Result: run CI-13 (commit 74c6762, 2026-12-27 20:01 UTC, the same machine): SIGNOFF PASS, 101.4
  minutes of wall and 753.8 core-minutes; the function, read and model benches 292 core-minutes
  against 399 in CI-12 (doc/attempts/ci-time-9).

## The first write after a read: bitlines above VDDA
- Seen: with the read bench's decks writing before they read, the highest bitline of the whole
  run is 27.2 mV above VDDA at sf, 21.0 mV at tt and 17.4 mV at ff (bl_over_vdda_all_mv, the hand
  runs above), against the 20 mV of design review R8's row. It falls in one cycle: the first write
  after a read (word 0's write after the read following reset), 0.79 ns after CLK, as the write
  driver takes the bitlines, on the side it leaves high. The later writes kick it 17 mV, every
  read cycle 15.3-17.4 mV, as before.
- The row read_bl_overshoot judges the read cycles, clock edge to clock edge, as it did when the
  bench held nothing but reads (the reset cycles before them reach 0.1 mV); the whole run's figure
  is printed beside it. R8's risk is the sense amplifier's kickback meeting an open cell; in a
  write the open cell is the one being written.
- Cause not examined, not mended: pending write-bl-overshoot.
