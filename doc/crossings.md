# Lirsam: crossings outside the sign-off corners

The five sign-off corners (Lirsam: specification, the locked rows) pair the slow process with 1.08 V
and -20 C, and the fast process with 1.32 V and 85 C; the skews sf and fs sit at 1.08 V. A block can
fail where process, supply and temperature cross the other way. This table runs each block's
shortest bench once at six crossing points, with VDDA equal to VDD in each:

| key | crossing | process | VDD = VDDA | temperature |
|---|---|---|---|---|
| sc | slow-cold (the same point as the ss sign-off corner: the reference) | ss | 1.08 V | -20 C |
| fh | fast-hot at the low supply | ff | 1.08 V | 85 C |
| sh_lo | slow-hot, low supply end | ss | 1.08 V | 85 C |
| sh_hi | slow-hot, high supply end | ss | 1.32 V | 85 C |
| fc_lo | fast-cold, low supply end | ff | 1.08 V | -20 C |
| fc_hi | fast-cold, high supply end | ff | 1.32 V | -20 C |

The crossings gate nothing: no row of the specification names them. Where a bench or a locked row
has a bar, the table says whether the crossing meets it; a miss is reported to the design's lead,
who decides whether it becomes a row or a pending item.

**Passive components.** The macro has no passive component besides wire: no resistor, capacitor or
inductor is in the design (every cell is MOS transistors; the capacitors in the schematics are
estimated wire loads and bench loads, ideal elements). The kit's res and cap corners (wcs at ss, bcs
at ff, as the signoff header sets them) therefore change nothing in these runs, and matter only for
wire once the column is extracted with corner-dependent wire parasitics.

**Blocks and benches.** Each block's cheapest bench that exercises it (the benches' own headers say
what they print):

| block | bench | what it shows |
|---|---|---|
| bitcell, bitcell_half | `rnm` (nominal die) | read static noise margin, weakest of 256 cells |
| bitcell, hdr, col, prech | `hold` (nominal die) | the trim on the die (levels L3, L2, L1 tested), kept level, hold margin there |
| hdr, col | `column` (signoff/column.toml, the drawn column extracted) | VM restore from settled L3 |
| prech | `prech` (benches/blocks) | bitline restore after a write, BLB dip, bitline capacitance, standby leakage |
| wdrv | `wdrv` (benches/blocks) | bitline fall and cell flip of two writes in 0.4 ns pulses |
| sa, dout | `sa` (benches/blocks) | six reads at +-90 and +-10 mV into dout and 20 fF |
| sa | `saoffset` (50 dies) | offset sigma over the fixed-seed mismatch run |
| rowdec | `rowdec` | word-line delays and decoding of every address |
| hdrdrv | `hdrdrv` | header-gate buffer delays, off levels and standby current |
| ctrl | `read` (the whole macro; ctrl has no block bench) | access time, bitline split, energy, bits read wrong |

Bars: the locked rows read_margin (rnm, >= 100 mV; the row is over ten dies, here the nominal die),
hold_margin (>= 40 mV), column_vm_restore (<= 30 mV), sa_offset_sigma (<= 15 mV, stretch),
read_access (<= 3.2 ns), bl_split (>= 90 mV, stretch); the benches' own limits (wdrv: bitline below
0.1 V within 0.3 ns, flip within the 0.4 ns pulse; sa: every read right; rowdec: no wrong word-line
sample); the plan's budgets (Lirsam: architecture, "Blocks": precharge restores in under 1 ns;
hdrdrv: the wake edge of BS_N within 0.15 ns). The read energy row holds at typical only: its figure
is shown, not judged.

Run: `make crossings` (or `python3 -m lirsam.crossings`; `--only BENCH,...` for some benches,
`--report` for the table alone). The table below is written by that script from the runs' printed
figures and spec/values.csv; each run is named in the list under it.

## Findings of the runs of 2026-12-25

From `make crossings` on commit 1ee7a34 (started 16:24 UTC, 2 ngspice processes at most; every
bench), then `make crossings CROSSINGS_ONLY=read,hold` on commit cea35e1 (started 16:59 UTC: hold
and read again, now on the drawn and extracted column as sign-off runs them), the table rewritten by
`python3 -m lirsam.crossings --reparse` with the script of the commit that holds this page (which
reads the figures that signoff's summary line leaves out from the run's own log). Each run is named
with its commit in the list under the table; 66.7 CPU minutes in all. The design of those commits is
the design of this page's commit: the cells changed since only in comments.

- Every block meets every bar that its bench or a locked row sets, at all six crossings, except the
  `sa` block bench at slow-cold (ss, 1.08 V, -20 C, the ss sign-off corner's own point): in its four
  reads with a 10 mV input (right_2 to right_5) the winning output peaks at 0.92-0.97 V within SAE's
  0.45 ns, short of the bench's 90% of VDD (0.972 V), although Q comes out right in every one of them
  (qe); the 90 mV reads are right. At slow-hot, low supply the same reads pass with 0.215 ns
  decisions. Not mended: the macro's bitline split at SAE is at least 723 mV at every corner (CI, row
  bl_split), 72 times the 10 mV of this case; the case stays in the bench as a listed miss
  (signoff/pending: crossings-sa-10mv).
- The thinnest margins: hdrdrv's wake edge of BS_N, 0.147 ns against the plan's 0.15 ns at
  slow-hot, low supply (0.141 ns at slow-cold); precharge restore 0.882 ns against the plan's 1 ns at
  slow-hot, low supply; the nominal read margin, 204 mV at fast-hot, low supply (bar 100 mV; the
  ten-die row is not run here).
- Read energy at the high supply: 3.66 pJ at ss, 1.32 V, 85 C and 3.83 pJ at ff, 1.32 V, -20 C, under
  the 4 pJ of the row read_energy, which the specification states at typical only (4.59 and 4.85 pJ
  in the first run of this table, before the read path's energy repairs).
- hold and read ran on the schematic column in the first run of this table, because their decks
  named the cells' inner nets as in the schematic (design review R14); lirsam.nets names them for
  the netlist in use since, and both now run on the extracted column: the read's figures at
  slow-cold equal CI's at the ss corner (access 2.291 ns, split 755 mV), and the highest bitline
  stays within the project row read_bl_overshoot at every crossing (on the schematic column, which
  has no bitline wire load, it was 28-36 mV over VDDA).

<!-- BEGIN generated by lirsam/crossings.py (make crossings): do not edit by hand -->

| block | condition | figures | bars |
|---|---|---|---|
| bitcell, bitcell_half | slow-cold: ss, 1.08 V, -20 C | `rnm`: snm_mv 267.2<br>`hold`: snm_mv 240.8, kept_level 2 | `rnm` met (1 of 1)<br>`hold` met (1 of 1) |
| bitcell, bitcell_half | fast-hot, low supply: ff, 1.08 V, 85 C | `rnm`: snm_mv 204.2<br>`hold`: snm_mv 279.2, kept_level 2 | `rnm` met (1 of 1)<br>`hold` met (1 of 1) |
| bitcell, bitcell_half | slow-hot, low supply: ss, 1.08 V, 85 C | `rnm`: snm_mv 250.9<br>`hold`: snm_mv 267, kept_level 2 | `rnm` met (1 of 1)<br>`hold` met (1 of 1) |
| bitcell, bitcell_half | slow-hot, high supply: ss, 1.32 V, 85 C | `rnm`: snm_mv 310.2<br>`hold`: snm_mv 362.8, kept_level 2 | `rnm` met (1 of 1)<br>`hold` met (1 of 1) |
| bitcell, bitcell_half | fast-cold, low supply: ff, 1.08 V, -20 C | `rnm`: snm_mv 230.2<br>`hold`: snm_mv 329.4, kept_level 2 | `rnm` met (1 of 1)<br>`hold` met (1 of 1) |
| bitcell, bitcell_half | fast-cold, high supply: ff, 1.32 V, -20 C | `rnm`: snm_mv 281.5<br>`hold`: snm_mv 397.9, kept_level 2 | `rnm` met (1 of 1)<br>`hold` met (1 of 1) |
| hdr, col (drawn) | slow-cold: ss, 1.08 V, -20 C | `column`: vm_standby_v 0.4558, vm_gap_mv 0<br>`hold`: kept_level 2, vm_kept_v 0.6156, vm_l3_v 0.4533, l3_pass 1, vm_l2_v 0.6156, l2_pass 1, vm_l1_v 0.8217, l1_pass 1, rejected 0 | `column` met (1 of 1)<br>`hold` met (1 of 1) |
| hdr, col (drawn) | fast-hot, low supply: ff, 1.08 V, 85 C | `column`: vm_standby_v 0.5773, vm_gap_mv 0.087<br>`hold`: kept_level 2, vm_kept_v 0.719, vm_l3_v 0.5295, l3_pass 1, vm_l2_v 0.719, l2_pass 1, vm_l1_v 0.9025, l1_pass 1, rejected 0 | `column` met (1 of 1)<br>`hold` met (1 of 1) |
| hdr, col (drawn) | slow-hot, low supply: ss, 1.08 V, 85 C | `column`: vm_standby_v 0.5203, vm_gap_mv 0.006<br>`hold`: kept_level 2, vm_kept_v 0.6845, vm_l3_v 0.5136, l3_pass 1, vm_l2_v 0.6845, l2_pass 1, vm_l1_v 0.879, l1_pass 1, rejected 0 | `column` met (1 of 1)<br>`hold` met (1 of 1) |
| hdr, col (drawn) | slow-hot, high supply: ss, 1.32 V, 85 C | `column`: vm_standby_v 0.707, vm_gap_mv 0.002<br>`hold`: kept_level 2, vm_kept_v 0.8984, vm_l3_v 0.7043, l3_pass 1, vm_l2_v 0.8984, l2_pass 1, vm_l1_v 1.106, l1_pass 1, rejected 0 | `column` met (1 of 1)<br>`hold` met (1 of 1) |
| hdr, col (drawn) | fast-cold, low supply: ff, 1.08 V, -20 C | `column`: vm_standby_v 0.6476, vm_gap_mv 0.002<br>`hold`: kept_level 2, vm_kept_v 0.7747, vm_l3_v 0.633, l3_pass 1, vm_l2_v 0.7747, l2_pass 1, vm_l1_v 0.9216, l1_pass 1, rejected 0 | `column` met (1 of 1)<br>`hold` met (1 of 1) |
| hdr, col (drawn) | fast-cold, high supply: ff, 1.32 V, -20 C | `column`: vm_standby_v 0.8276, vm_gap_mv 0.004<br>`hold`: kept_level 2, vm_kept_v 0.9721, vm_l3_v 0.8205, l3_pass 1, vm_l2_v 0.9721, l2_pass 1, vm_l1_v 1.137, l1_pass 1, rejected 0 | `column` met (1 of 1)<br>`hold` met (1 of 1) |
| prech | slow-cold: ss, 1.08 V, -20 C | `prech`: restore_ns 0.7817, blb_dip_mv 22.88, cbl_ff 18.36, leak_na 0.0006551 | `prech` met (1 of 1) |
| prech | fast-hot, low supply: ff, 1.08 V, 85 C | `prech`: restore_ns 0.6202, blb_dip_mv 22.91, cbl_ff 18.2, leak_na 1.286 | `prech` met (1 of 1) |
| prech | slow-hot, low supply: ss, 1.08 V, 85 C | `prech`: restore_ns 0.882, blb_dip_mv 23.45, cbl_ff 18.4, leak_na 0.04231 | `prech` met (1 of 1) |
| prech | slow-hot, high supply: ss, 1.32 V, 85 C | `prech`: restore_ns 0.6583, blb_dip_mv 26.34, cbl_ff 18.25, leak_na 0.04939 | `prech` met (1 of 1) |
| prech | fast-cold, low supply: ff, 1.08 V, -20 C | `prech`: restore_ns 0.5562, blb_dip_mv 21.93, cbl_ff 18.25, leak_na 0.01975 | `prech` met (1 of 1) |
| prech | fast-cold, high supply: ff, 1.32 V, -20 C | `prech`: restore_ns 0.4321, blb_dip_mv 23.05, cbl_ff 18.11, leak_na 0.04039 | `prech` met (1 of 1) |
| wdrv | slow-cold: ss, 1.08 V, -20 C | `wdrv`: bl_fall_ns_0 0.1741, bl_fall_ns_1 0.1712, flip_ns_0 0.2513, flip_ns_1 0.243, flipped_0 1, flipped_1 1 | `wdrv` met (6 of 6) |
| wdrv | fast-hot, low supply: ff, 1.08 V, 85 C | `wdrv`: bl_fall_ns_0 0.1526, bl_fall_ns_1 0.1492, flip_ns_0 0.1659, flip_ns_1 0.1608, flipped_0 1, flipped_1 1 | `wdrv` met (6 of 6) |
| wdrv | slow-hot, low supply: ss, 1.08 V, 85 C | `wdrv`: bl_fall_ns_0 0.1858, bl_fall_ns_1 0.1826, flip_ns_0 0.2561, flip_ns_1 0.248, flipped_0 1, flipped_1 1 | `wdrv` met (6 of 6) |
| wdrv | slow-hot, high supply: ss, 1.32 V, 85 C | `wdrv`: bl_fall_ns_0 0.1385, bl_fall_ns_1 0.1358, flip_ns_0 0.1791, flip_ns_1 0.1731, flipped_0 1, flipped_1 1 | `wdrv` met (6 of 6) |
| wdrv | fast-cold, low supply: ff, 1.08 V, -20 C | `wdrv`: bl_fall_ns_0 0.1388, bl_fall_ns_1 0.1359, flip_ns_0 0.1567, flip_ns_1 0.152, flipped_0 1, flipped_1 1 | `wdrv` met (6 of 6) |
| wdrv | fast-cold, high supply: ff, 1.32 V, -20 C | `wdrv`: bl_fall_ns_0 0.1112, bl_fall_ns_1 0.1084, flip_ns_0 0.1138, flip_ns_1 0.1102, flipped_0 1, flipped_1 1 | `wdrv` met (6 of 6) |
| sa, dout | slow-cold: ss, 1.08 V, -20 C | `sa`: sa_ns_0 0.146, sa_ns_1 0.1443, sa_ns_2 0.234, sa_ns_3 0.2213, sa_ns_4 0.2346, sa_ns_5 0.2212, q_ns_0 0.3303, q_ns_1 0.3706, q_ns_3 0.5848, q_ns_5 0.5787, glitch_mv_0 241.6, glitch_mv_1 276.4, glitch_mv_2 506.3, glitch_mv_3 488.1, glitch_mv_4 506.9, glitch_mv_5 487.6, right_0 1, right_1 1, right_2 0, right_3 0, right_4 0, right_5 0<br>`saoffset`: offset_mv -17.94 to 20.2 over 50 dies, sa_offset_sigma 9.05 | `sa` **miss**: right_2 = 1 (bench): 0; right_3 = 1 (bench): 0; right_4 = 1 (bench): 0; right_5 = 1 (bench): 0<br>`saoffset` met (1 of 1) |
| sa, dout | fast-hot, low supply: ff, 1.08 V, 85 C | `sa`: sa_ns_0 0.1106, sa_ns_1 0.1078, sa_ns_2 0.1479, sa_ns_3 0.1436, sa_ns_4 0.1477, sa_ns_5 0.1446, q_ns_0 0.2066, q_ns_1 0.2305, q_ns_3 0.2777, q_ns_5 0.2989, glitch_mv_0 262.5, glitch_mv_1 265.8, glitch_mv_2 486.4, glitch_mv_3 474.5, glitch_mv_4 485, glitch_mv_5 475.6, right_0 1, right_1 1, right_2 1, right_3 1, right_4 1, right_5 1<br>`saoffset`: offset_mv -19.35 to 18.27 over 50 dies, sa_offset_sigma 9.068 | `sa` met (6 of 6)<br>`saoffset` met (1 of 1) |
| sa, dout | slow-hot, low supply: ss, 1.08 V, 85 C | `sa`: sa_ns_0 0.1521, sa_ns_1 0.1468, sa_ns_2 0.2151, sa_ns_3 0.2086, sa_ns_4 0.2153, sa_ns_5 0.2092, q_ns_0 0.3286, q_ns_1 0.3601, q_ns_3 0.4831, q_ns_5 0.5089, glitch_mv_0 241.6, glitch_mv_1 257.4, glitch_mv_2 494.8, glitch_mv_3 482.3, glitch_mv_4 494.6, glitch_mv_5 482.4, right_0 1, right_1 1, right_2 1, right_3 1, right_4 1, right_5 1<br>`saoffset`: offset_mv -17.71 to 19.06 over 50 dies, sa_offset_sigma 8.81 | `sa` met (6 of 6)<br>`saoffset` met (1 of 1) |
| sa, dout | slow-hot, high supply: ss, 1.32 V, 85 C | `sa`: sa_ns_0 0.1113, sa_ns_1 0.1071, sa_ns_2 0.1474, sa_ns_3 0.1427, sa_ns_4 0.1473, sa_ns_5 0.1436, q_ns_0 0.2163, q_ns_1 0.2322, q_ns_3 0.2838, q_ns_5 0.2964, glitch_mv_0 320.3, glitch_mv_1 326.9, glitch_mv_2 596.2, glitch_mv_3 580.1, glitch_mv_4 594.9, glitch_mv_5 581, right_0 1, right_1 1, right_2 1, right_3 1, right_4 1, right_5 1<br>`saoffset`: offset_mv -17.91 to 17.39 over 50 dies, sa_offset_sigma 8.632 | `sa` met (6 of 6)<br>`saoffset` met (1 of 1) |
| sa, dout | fast-cold, low supply: ff, 1.08 V, -20 C | `sa`: sa_ns_0 0.1017, sa_ns_1 0.09899, sa_ns_2 0.1414, sa_ns_3 0.1356, sa_ns_4 0.1414, sa_ns_5 0.136, q_ns_0 0.2067, q_ns_1 0.231, q_ns_3 0.2958, q_ns_5 0.3165, glitch_mv_0 264.6, glitch_mv_1 276.3, glitch_mv_2 499, glitch_mv_3 483, glitch_mv_4 498.5, glitch_mv_5 483.3, right_0 1, right_1 1, right_2 1, right_3 1, right_4 1, right_5 1<br>`saoffset`: offset_mv -18.68 to 18.27 over 50 dies, sa_offset_sigma 8.774 | `sa` met (6 of 6)<br>`saoffset` met (1 of 1) |
| sa, dout | fast-cold, high supply: ff, 1.32 V, -20 C | `sa`: sa_ns_0 0.0771, sa_ns_1 0.07479, sa_ns_2 0.102, sa_ns_3 0.09715, sa_ns_4 0.1019, sa_ns_5 0.09783, q_ns_0 0.1392, q_ns_1 0.1523, q_ns_3 0.1806, q_ns_5 0.192, glitch_mv_0 352.9, glitch_mv_1 356.5, glitch_mv_2 604, glitch_mv_3 582.1, glitch_mv_4 602.4, glitch_mv_5 583.2, right_0 1, right_1 1, right_2 1, right_3 1, right_4 1, right_5 1<br>`saoffset`: offset_mv -19.91 to 17.04 over 50 dies, sa_offset_sigma 8.873 | `sa` met (6 of 6)<br>`saoffset` met (1 of 1) |
| rowdec | slow-cold: ss, 1.08 V, -20 C | `rowdec`: wl_rise_ns 0.2904, wl_fall_ns 0.3054, a_to_pre_ns 0.2009, errors 0 | `rowdec` met (1 of 1) |
| rowdec | fast-hot, low supply: ff, 1.08 V, 85 C | `rowdec`: wl_rise_ns 0.1873, wl_fall_ns 0.1907, a_to_pre_ns 0.1297, errors 0 | `rowdec` met (1 of 1) |
| rowdec | slow-hot, low supply: ss, 1.08 V, 85 C | `rowdec`: wl_rise_ns 0.2892, wl_fall_ns 0.3044, a_to_pre_ns 0.2029, errors 0 | `rowdec` met (1 of 1) |
| rowdec | slow-hot, high supply: ss, 1.32 V, 85 C | `rowdec`: wl_rise_ns 0.1873, wl_fall_ns 0.2, a_to_pre_ns 0.1358, errors 0 | `rowdec` met (1 of 1) |
| rowdec | fast-cold, low supply: ff, 1.08 V, -20 C | `rowdec`: wl_rise_ns 0.187, wl_fall_ns 0.1908, a_to_pre_ns 0.128, errors 0 | `rowdec` met (1 of 1) |
| rowdec | fast-cold, high supply: ff, 1.32 V, -20 C | `rowdec`: wl_rise_ns 0.1246, wl_fall_ns 0.1284, a_to_pre_ns 0.08787, errors 0 | `rowdec` met (1 of 1) |
| hdrdrv | slow-cold: ss, 1.08 V, -20 C | `hdrdrv`: bs_fall_ns 0.1409, bs_rise_ns 0.6939, dcl_rise_ns 0.6601, dcl_fall_ns 0.5297, bs_high_mv 0, dcl_high_mv 0, i_stby_na 0.01117 | `hdrdrv` met (1 of 1) |
| hdrdrv | fast-hot, low supply: ff, 1.08 V, 85 C | `hdrdrv`: bs_fall_ns 0.1097, bs_rise_ns 0.457, dcl_rise_ns 0.5438, dcl_fall_ns 0.3817, bs_high_mv 0.016, dcl_high_mv 0.004, i_stby_na 13.51 | `hdrdrv` met (1 of 1) |
| hdrdrv | slow-hot, low supply: ss, 1.08 V, 85 C | `hdrdrv`: bs_fall_ns 0.1469, bs_rise_ns 0.7075, dcl_rise_ns 0.7462, dcl_fall_ns 0.5646, bs_high_mv 0.001, dcl_high_mv 0, i_stby_na 0.3694 | `hdrdrv` met (1 of 1) |
| hdrdrv | slow-hot, high supply: ss, 1.32 V, 85 C | `hdrdrv`: bs_fall_ns 0.109, bs_rise_ns 0.4918, dcl_rise_ns 0.5312, dcl_fall_ns 0.3963, bs_high_mv 0, dcl_high_mv 0, i_stby_na 0.4404 | `hdrdrv` met (1 of 1) |
| hdrdrv | fast-cold, low supply: ff, 1.08 V, -20 C | `hdrdrv`: bs_fall_ns 0.1063, bs_rise_ns 0.4486, dcl_rise_ns 0.4858, dcl_fall_ns 0.3535, bs_high_mv 0, dcl_high_mv 0, i_stby_na 0.2239 | `hdrdrv` met (1 of 1) |
| hdrdrv | fast-cold, high supply: ff, 1.32 V, -20 C | `hdrdrv`: bs_fall_ns 0.08032, bs_rise_ns 0.3219, dcl_rise_ns 0.3609, dcl_fall_ns 0.2575, bs_high_mv 0, dcl_high_mv 0, i_stby_na 0.3665 | `hdrdrv` met (1 of 1) |
| ctrl (whole macro) | slow-cold: ss, 1.08 V, -20 C | `read`: access_ns 2.291, split_mv 755.2, energy_pj 2.359, errors 0<br>split over offset sigma 83.4 | `read` met (3 of 3)<br>met: goal split_over_offset >= 4 |
| ctrl (whole macro) | fast-hot, low supply: ff, 1.08 V, 85 C | `read`: access_ns 1.468, split_mv 776.5, energy_pj 2.611, errors 0<br>split over offset sigma 85.6 | `read` met (3 of 3)<br>met: goal split_over_offset >= 4 |
| ctrl (whole macro) | slow-hot, low supply: ss, 1.08 V, 85 C | `read`: access_ns 2.279, split_mv 726.3, energy_pj 2.388, errors 0<br>split over offset sigma 82.4 | `read` met (3 of 3)<br>met: goal split_over_offset >= 4 |
| ctrl (whole macro) | slow-hot, high supply: ss, 1.32 V, 85 C | `read`: access_ns 1.476, split_mv 848.9, energy_pj 3.658, errors 0<br>split over offset sigma 98.3 | `read` met (3 of 3)<br>met: goal split_over_offset >= 4 |
| ctrl (whole macro) | fast-cold, low supply: ff, 1.08 V, -20 C | `read`: access_ns 1.46, split_mv 826, energy_pj 2.526, errors 0<br>split over offset sigma 94.1 | `read` met (3 of 3)<br>met: goal split_over_offset >= 4 |
| ctrl (whole macro) | fast-cold, high supply: ff, 1.32 V, -20 C | `read`: access_ns 0.9805, split_mv 939.6, energy_pj 3.83, errors 0<br>split over offset sigma 105.9 | `read` met (3 of 3)<br>met: goal split_over_offset >= 4 |

Bars judged in the column 'bars' (each bench's, at every crossing):

- `rnm`: snm_mv >= 100 (row read_margin)
- `hold`: snm_mv >= 40 (row hold_margin); rejected = 0 (trim)
- `column`: vm_gap_mv <= 30 (row column_vm_restore)
- `wdrv`: bl_fall_ns_0 <= 0.3 (bench); bl_fall_ns_1 <= 0.3 (bench); flip_ns_0 <= 0.4 (bench: within the pulse); flip_ns_1 <= 0.4 (bench: within the pulse); flipped_0 = 1 (bench); flipped_1 = 1 (bench)
- `rowdec`: errors = 0 (bench)
- `hdrdrv`: bs_fall_ns <= 0.15 (plan's budget)
- `prech`: restore_ns <= 1 (plan: restored in < 1 ns)
- `sa`: right_0 = 1 (bench); right_1 = 1 (bench); right_2 = 1 (bench); right_3 = 1 (bench); right_4 = 1 (bench); right_5 = 1 (bench)
- `saoffset`: sa_offset_sigma <= 15 (row sa_offset_sigma, stretch)
- `read`: access_ns <= 3.2 (row read_access); split_mv >= 90 (row bl_split, stretch); errors = 0 (bench)

Runs (command, what ran, CPU seconds of signoff and its ngspice):

| bench | condition | command | ran on | CPU s |
|---|---|---|---|---|
| rnm | sc | `signoff sim -j 1 signoff/lirsam.toml rnm --corner ss --at vdd=1.08 --at vdda=1.08 --at temp=-20 --samples 0 --out build/crossings/rnm/sc` | commit 1ee7a34 | 8 |
| rnm | fh | `signoff sim -j 1 signoff/lirsam.toml rnm --corner ff --at vdd=1.08 --at vdda=1.08 --at temp=85 --samples 0 --out build/crossings/rnm/fh` | commit 1ee7a34 | 9 |
| rnm | sh_lo | `signoff sim -j 1 signoff/lirsam.toml rnm --corner ss --at vdd=1.08 --at vdda=1.08 --at temp=85 --samples 0 --out build/crossings/rnm/sh_lo` | commit 1ee7a34 | 10 |
| rnm | sh_hi | `signoff sim -j 1 signoff/lirsam.toml rnm --corner ss --at vdd=1.32 --at vdda=1.32 --at temp=85 --samples 0 --out build/crossings/rnm/sh_hi` | commit 1ee7a34 | 11 |
| rnm | fc_lo | `signoff sim -j 1 signoff/lirsam.toml rnm --corner ff --at vdd=1.08 --at vdda=1.08 --at temp=-20 --samples 0 --out build/crossings/rnm/fc_lo` | commit 1ee7a34 | 9 |
| rnm | fc_hi | `signoff sim -j 1 signoff/lirsam.toml rnm --corner ff --at vdd=1.32 --at vdda=1.32 --at temp=-20 --samples 0 --out build/crossings/rnm/fc_hi` | commit 1ee7a34 | 11 |
| hold | sc | `signoff sim -j 1 signoff/lirsam.toml hold --corner ss --at vdd=1.08 --at vdda=1.08 --at temp=-20 --samples 0 --out build/crossings/hold/sc` | commit cea35e1 | 60 |
| hold | fh | `signoff sim -j 1 signoff/lirsam.toml hold --corner ff --at vdd=1.08 --at vdda=1.08 --at temp=85 --samples 0 --out build/crossings/hold/fh` | commit cea35e1 | 58 |
| hold | sh_lo | `signoff sim -j 1 signoff/lirsam.toml hold --corner ss --at vdd=1.08 --at vdda=1.08 --at temp=85 --samples 0 --out build/crossings/hold/sh_lo` | commit cea35e1 | 57 |
| hold | sh_hi | `signoff sim -j 1 signoff/lirsam.toml hold --corner ss --at vdd=1.32 --at vdda=1.32 --at temp=85 --samples 0 --out build/crossings/hold/sh_hi` | commit cea35e1 | 58 |
| hold | fc_lo | `signoff sim -j 1 signoff/lirsam.toml hold --corner ff --at vdd=1.08 --at vdda=1.08 --at temp=-20 --samples 0 --out build/crossings/hold/fc_lo` | commit cea35e1 | 57 |
| hold | fc_hi | `signoff sim -j 1 signoff/lirsam.toml hold --corner ff --at vdd=1.32 --at vdda=1.32 --at temp=-20 --samples 0 --out build/crossings/hold/fc_hi` | commit cea35e1 | 56 |
| column | sc | `signoff sim -j 1 signoff/column.toml column --corner ss --at vdd=1.08 --at vdda=1.08 --at temp=-20 --out build/crossings/column/sc` | commit 1ee7a34 | 3 |
| column | fh | `signoff sim -j 1 signoff/column.toml column --corner ff --at vdd=1.08 --at vdda=1.08 --at temp=85 --out build/crossings/column/fh` | commit 1ee7a34 | 4 |
| column | sh_lo | `signoff sim -j 1 signoff/column.toml column --corner ss --at vdd=1.08 --at vdda=1.08 --at temp=85 --out build/crossings/column/sh_lo` | commit 1ee7a34 | 4 |
| column | sh_hi | `signoff sim -j 1 signoff/column.toml column --corner ss --at vdd=1.32 --at vdda=1.32 --at temp=85 --out build/crossings/column/sh_hi` | commit 1ee7a34 | 4 |
| column | fc_lo | `signoff sim -j 1 signoff/column.toml column --corner ff --at vdd=1.08 --at vdda=1.08 --at temp=-20 --out build/crossings/column/fc_lo` | commit 1ee7a34 | 4 |
| column | fc_hi | `signoff sim -j 1 signoff/column.toml column --corner ff --at vdd=1.32 --at vdda=1.32 --at temp=-20 --out build/crossings/column/fc_hi` | commit 1ee7a34 | 4 |
| wdrv | sc | `signoff sim -j 1 signoff/lirsam.toml wdrv --corner ss --at vdd=1.08 --at vdda=1.08 --at temp=-20 --out build/crossings/wdrv/sc` | commit 1ee7a34 | 4 |
| wdrv | fh | `signoff sim -j 1 signoff/lirsam.toml wdrv --corner ff --at vdd=1.08 --at vdda=1.08 --at temp=85 --out build/crossings/wdrv/fh` | commit 1ee7a34 | 4 |
| wdrv | sh_lo | `signoff sim -j 1 signoff/lirsam.toml wdrv --corner ss --at vdd=1.08 --at vdda=1.08 --at temp=85 --out build/crossings/wdrv/sh_lo` | commit 1ee7a34 | 4 |
| wdrv | sh_hi | `signoff sim -j 1 signoff/lirsam.toml wdrv --corner ss --at vdd=1.32 --at vdda=1.32 --at temp=85 --out build/crossings/wdrv/sh_hi` | commit 1ee7a34 | 3 |
| wdrv | fc_lo | `signoff sim -j 1 signoff/lirsam.toml wdrv --corner ff --at vdd=1.08 --at vdda=1.08 --at temp=-20 --out build/crossings/wdrv/fc_lo` | commit 1ee7a34 | 3 |
| wdrv | fc_hi | `signoff sim -j 1 signoff/lirsam.toml wdrv --corner ff --at vdd=1.32 --at vdda=1.32 --at temp=-20 --out build/crossings/wdrv/fc_hi` | commit 1ee7a34 | 3 |
| rowdec | sc | `signoff sim -j 1 signoff/lirsam.toml rowdec --corner ss --at vdd=1.08 --at temp=-20 --out build/crossings/rowdec/sc` | commit 1ee7a34 | 67 |
| rowdec | fh | `signoff sim -j 1 signoff/lirsam.toml rowdec --corner ff --at vdd=1.08 --at temp=85 --out build/crossings/rowdec/fh` | commit 1ee7a34 | 62 |
| rowdec | sh_lo | `signoff sim -j 1 signoff/lirsam.toml rowdec --corner ss --at vdd=1.08 --at temp=85 --out build/crossings/rowdec/sh_lo` | commit 1ee7a34 | 69 |
| rowdec | sh_hi | `signoff sim -j 1 signoff/lirsam.toml rowdec --corner ss --at vdd=1.32 --at temp=85 --out build/crossings/rowdec/sh_hi` | commit 1ee7a34 | 65 |
| rowdec | fc_lo | `signoff sim -j 1 signoff/lirsam.toml rowdec --corner ff --at vdd=1.08 --at temp=-20 --out build/crossings/rowdec/fc_lo` | commit 1ee7a34 | 61 |
| rowdec | fc_hi | `signoff sim -j 1 signoff/lirsam.toml rowdec --corner ff --at vdd=1.32 --at temp=-20 --out build/crossings/rowdec/fc_hi` | commit 1ee7a34 | 62 |
| hdrdrv | sc | `signoff sim -j 1 signoff/lirsam.toml hdrdrv --corner ss --at vdd=1.08 --at vdda=1.08 --at temp=-20 --out build/crossings/hdrdrv/sc` | commit 1ee7a34 | 10 |
| hdrdrv | fh | `signoff sim -j 1 signoff/lirsam.toml hdrdrv --corner ff --at vdd=1.08 --at vdda=1.08 --at temp=85 --out build/crossings/hdrdrv/fh` | commit 1ee7a34 | 10 |
| hdrdrv | sh_lo | `signoff sim -j 1 signoff/lirsam.toml hdrdrv --corner ss --at vdd=1.08 --at vdda=1.08 --at temp=85 --out build/crossings/hdrdrv/sh_lo` | commit 1ee7a34 | 10 |
| hdrdrv | sh_hi | `signoff sim -j 1 signoff/lirsam.toml hdrdrv --corner ss --at vdd=1.32 --at vdda=1.32 --at temp=85 --out build/crossings/hdrdrv/sh_hi` | commit 1ee7a34 | 10 |
| hdrdrv | fc_lo | `signoff sim -j 1 signoff/lirsam.toml hdrdrv --corner ff --at vdd=1.08 --at vdda=1.08 --at temp=-20 --out build/crossings/hdrdrv/fc_lo` | commit 1ee7a34 | 10 |
| hdrdrv | fc_hi | `signoff sim -j 1 signoff/lirsam.toml hdrdrv --corner ff --at vdd=1.32 --at vdda=1.32 --at temp=-20 --out build/crossings/hdrdrv/fc_hi` | commit 1ee7a34 | 11 |
| prech | sc | `signoff sim -j 1 signoff/lirsam.toml prech --corner ss --at vdd=1.08 --at vdda=1.08 --at temp=-20 --out build/crossings/prech/sc` | commit 1ee7a34 | 7 |
| prech | fh | `signoff sim -j 1 signoff/lirsam.toml prech --corner ff --at vdd=1.08 --at vdda=1.08 --at temp=85 --out build/crossings/prech/fh` | commit 1ee7a34 | 7 |
| prech | sh_lo | `signoff sim -j 1 signoff/lirsam.toml prech --corner ss --at vdd=1.08 --at vdda=1.08 --at temp=85 --out build/crossings/prech/sh_lo` | commit 1ee7a34 | 8 |
| prech | sh_hi | `signoff sim -j 1 signoff/lirsam.toml prech --corner ss --at vdd=1.32 --at vdda=1.32 --at temp=85 --out build/crossings/prech/sh_hi` | commit 1ee7a34 | 7 |
| prech | fc_lo | `signoff sim -j 1 signoff/lirsam.toml prech --corner ff --at vdd=1.08 --at vdda=1.08 --at temp=-20 --out build/crossings/prech/fc_lo` | commit 1ee7a34 | 7 |
| prech | fc_hi | `signoff sim -j 1 signoff/lirsam.toml prech --corner ff --at vdd=1.32 --at vdda=1.32 --at temp=-20 --out build/crossings/prech/fc_hi` | commit 1ee7a34 | 6 |
| sa | sc | `signoff sim -j 1 signoff/lirsam.toml sa --corner ss --at vdd=1.08 --at vdda=1.08 --at temp=-20 --out build/crossings/sa/sc` | commit 1ee7a34 | 2 |
| sa | fh | `signoff sim -j 1 signoff/lirsam.toml sa --corner ff --at vdd=1.08 --at vdda=1.08 --at temp=85 --out build/crossings/sa/fh` | commit 1ee7a34 | 2 |
| sa | sh_lo | `signoff sim -j 1 signoff/lirsam.toml sa --corner ss --at vdd=1.08 --at vdda=1.08 --at temp=85 --out build/crossings/sa/sh_lo` | commit 1ee7a34 | 2 |
| sa | sh_hi | `signoff sim -j 1 signoff/lirsam.toml sa --corner ss --at vdd=1.32 --at vdda=1.32 --at temp=85 --out build/crossings/sa/sh_hi` | commit 1ee7a34 | 2 |
| sa | fc_lo | `signoff sim -j 1 signoff/lirsam.toml sa --corner ff --at vdd=1.08 --at vdda=1.08 --at temp=-20 --out build/crossings/sa/fc_lo` | commit 1ee7a34 | 2 |
| sa | fc_hi | `signoff sim -j 1 signoff/lirsam.toml sa --corner ff --at vdd=1.32 --at vdda=1.32 --at temp=-20 --out build/crossings/sa/fc_hi` | commit 1ee7a34 | 2 |
| saoffset | sc | `signoff sim -j 1 signoff/lirsam.toml saoffset --corner ss --at vdd=1.08 --at vdda=1.08 --at temp=-20 --samples 50 --out build/crossings/saoffset/sc` | commit 1ee7a34 | 44 |
| saoffset | fh | `signoff sim -j 1 signoff/lirsam.toml saoffset --corner ff --at vdd=1.08 --at vdda=1.08 --at temp=85 --samples 50 --out build/crossings/saoffset/fh` | commit 1ee7a34 | 41 |
| saoffset | sh_lo | `signoff sim -j 1 signoff/lirsam.toml saoffset --corner ss --at vdd=1.08 --at vdda=1.08 --at temp=85 --samples 50 --out build/crossings/saoffset/sh_lo` | commit 1ee7a34 | 46 |
| saoffset | sh_hi | `signoff sim -j 1 signoff/lirsam.toml saoffset --corner ss --at vdd=1.32 --at vdda=1.32 --at temp=85 --samples 50 --out build/crossings/saoffset/sh_hi` | commit 1ee7a34 | 43 |
| saoffset | fc_lo | `signoff sim -j 1 signoff/lirsam.toml saoffset --corner ff --at vdd=1.08 --at vdda=1.08 --at temp=-20 --samples 50 --out build/crossings/saoffset/fc_lo` | commit 1ee7a34 | 43 |
| saoffset | fc_hi | `signoff sim -j 1 signoff/lirsam.toml saoffset --corner ff --at vdd=1.32 --at vdda=1.32 --at temp=-20 --samples 50 --out build/crossings/saoffset/fc_hi` | commit 1ee7a34 | 42 |
| read | sc | `signoff sim -j 1 signoff/lirsam.toml read --corner ss --at vdd=1.08 --at vdda=1.08 --at temp=-20 --out build/crossings/read/sc` | commit cea35e1 | 464 |
| read | fh | `signoff sim -j 1 signoff/lirsam.toml read --corner ff --at vdd=1.08 --at vdda=1.08 --at temp=85 --out build/crossings/read/fh` | commit cea35e1 | 449 |
| read | sh_lo | `signoff sim -j 1 signoff/lirsam.toml read --corner ss --at vdd=1.08 --at vdda=1.08 --at temp=85 --out build/crossings/read/sh_lo` | commit cea35e1 | 414 |
| read | sh_hi | `signoff sim -j 1 signoff/lirsam.toml read --corner ss --at vdd=1.32 --at vdda=1.32 --at temp=85 --out build/crossings/read/sh_hi` | commit cea35e1 | 469 |
| read | fc_lo | `signoff sim -j 1 signoff/lirsam.toml read --corner ff --at vdd=1.08 --at vdda=1.08 --at temp=-20 --out build/crossings/read/fc_lo` | commit cea35e1 | 466 |
| read | fc_hi | `signoff sim -j 1 signoff/lirsam.toml read --corner ff --at vdd=1.32 --at vdda=1.32 --at temp=-20 --out build/crossings/read/fc_hi` | commit cea35e1 | 532 |

CPU time of all runs: 66.7 minutes.

<!-- END generated by lirsam/crossings.py -->
