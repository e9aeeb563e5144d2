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

## Findings of the run of 2026-12-25

From `make crossings` on commit 61e138d (started 11:42 UTC, 26 minutes wall, 51.9 CPU minutes, 2
ngspice processes at most), the table below rewritten from its logs by `python3 -m lirsam.crossings
--reparse` (the same runs, read by the script of the commit that holds this page). ctrl, sa, prech and
the read bench are those of commit d7cf903 (the lead's tree then); changes to them made since on other
branches are not in it.

- Every block meets every bar that its bench or a locked row sets, at all six crossings, except as
  follows. The thinnest: hdrdrv's wake edge of BS_N, 0.147 ns against the plan's 0.15 ns at
  slow-hot, low supply (0.141 ns at the ss corner itself); the nominal read margin, 204 mV at
  fast-hot, low supply (bar 100 mV; the ten-die row is not run here).
- Read energy at the high supply: 4.59 pJ at ss, 1.32 V, 85 C and 4.85 pJ at ff, 1.32 V, -20 C,
  over the 4 pJ of the row read_energy, which the specification states at typical, 1.2 V, 27 C only
  (2.95-3.25 pJ at 1.08 V). Energy from the supplies goes with VDD squared: (1.32 / 1.2)^2 = 1.21
  times the typical figure. No row is missed; the lead decides whether the datasheet states it.
- The `sa` bench fails at every crossing, and at tt as well (`signoff sim signoff/lirsam.toml sa
  --corner tt`): the sixth read's window ends at 7.2 ns, the transient's last point, where `meas tran
  qe find v(q) at=7.2e-09` is "out of interval"; signoff voids the run because other figures rest on
  qe. A fault of the bench, not of the circuit: before it, all six reads were right (right_k = 1) at
  every crossing, with the slowest decision 0.209 ns (10 mV, slow-cold). Fix in the deck: run the
  transient past the last window (for example `tran 2p 7.3n`).
- hold and read run on the schematic column (`--schematic`): on the drawn column their own decks name
  the cells' inner nets as in the schematic (xcolN.xcW.q; the extraction has xcW_q, design review
  R14). Seen on this branch: `hold` stops at tt and at ff, 1.32 V, -20 C (the two tried) ("Timestep too small ...
  trouble with node xcol0.xc13_q" at 10.4 ns: its clamps hang on nodes that nothing else touches);
  `read` at ff, 1.08 V, 85 C reads 256 bits wrong (access 4 ns), since its .ic lines miss and the
  cells start anywhere. The column bench (`signoff/column.toml`), prech and wdrv, which signoff
  renames, simulate the extracted column.

<!-- BEGIN generated by lirsam/crossings.py (make crossings): do not edit by hand -->

| block | condition | figures | bars |
|---|---|---|---|
| bitcell, bitcell_half | slow-cold: ss, 1.08 V, -20 C | `rnm`: snm_mv 267.2<br>`hold`: snm_mv 236.1, kept_level 2 | `rnm` met (1 of 1)<br>`hold` met (1 of 1) |
| bitcell, bitcell_half | fast-hot, low supply: ff, 1.08 V, 85 C | `rnm`: snm_mv 204.2<br>`hold`: snm_mv 278.4, kept_level 2 | `rnm` met (1 of 1)<br>`hold` met (1 of 1) |
| bitcell, bitcell_half | slow-hot, low supply: ss, 1.08 V, 85 C | `rnm`: snm_mv 250.9<br>`hold`: snm_mv 266.7, kept_level 2 | `rnm` met (1 of 1)<br>`hold` met (1 of 1) |
| bitcell, bitcell_half | slow-hot, high supply: ss, 1.32 V, 85 C | `rnm`: snm_mv 310.2<br>`hold`: snm_mv 362.2, kept_level 2 | `rnm` met (1 of 1)<br>`hold` met (1 of 1) |
| bitcell, bitcell_half | fast-cold, low supply: ff, 1.08 V, -20 C | `rnm`: snm_mv 230.2<br>`hold`: snm_mv 327.6, kept_level 2 | `rnm` met (1 of 1)<br>`hold` met (1 of 1) |
| bitcell, bitcell_half | fast-cold, high supply: ff, 1.32 V, -20 C | `rnm`: snm_mv 281.5<br>`hold`: snm_mv 396.6, kept_level 2 | `rnm` met (1 of 1)<br>`hold` met (1 of 1) |
| hdr, col (drawn) | slow-cold: ss, 1.08 V, -20 C | `column`: vm_standby_v 0.4558, vm_gap_mv 0<br>`hold`: kept_level 2, vm_kept_v 0.6065, vm_l3_v 0.4353, l3_pass 1, vm_l2_v 0.6065, l2_pass 1, vm_l1_v 0.8187, l1_pass 1, rejected 0 | `column` met (1 of 1)<br>`hold` met (1 of 1) |
| hdr, col (drawn) | fast-hot, low supply: ff, 1.08 V, 85 C | `column`: vm_standby_v 0.5773, vm_gap_mv 0.087<br>`hold`: kept_level 2, vm_kept_v 0.7169, vm_l3_v 0.5255, l3_pass 1, vm_l2_v 0.7169, l2_pass 1, vm_l1_v 0.9017, l1_pass 1, rejected 0 | `column` met (1 of 1)<br>`hold` met (1 of 1) |
| hdr, col (drawn) | slow-hot, low supply: ss, 1.08 V, 85 C | `column`: vm_standby_v 0.5203, vm_gap_mv 0.006<br>`hold`: kept_level 2, vm_kept_v 0.6839, vm_l3_v 0.5131, l3_pass 1, vm_l2_v 0.6839, l2_pass 1, vm_l1_v 0.8786, l1_pass 1, rejected 0 | `column` met (1 of 1)<br>`hold` met (1 of 1) |
| hdr, col (drawn) | slow-hot, high supply: ss, 1.32 V, 85 C | `column`: vm_standby_v 0.707, vm_gap_mv 0.002<br>`hold`: kept_level 2, vm_kept_v 0.8971, vm_l3_v 0.7028, l3_pass 1, vm_l2_v 0.8971, l2_pass 1, vm_l1_v 1.105, l1_pass 1, rejected 0 | `column` met (1 of 1)<br>`hold` met (1 of 1) |
| hdr, col (drawn) | fast-cold, low supply: ff, 1.08 V, -20 C | `column`: vm_standby_v 0.6476, vm_gap_mv 0.002<br>`hold`: kept_level 2, vm_kept_v 0.7706, vm_l3_v 0.6261, l3_pass 1, vm_l2_v 0.7706, l2_pass 1, vm_l1_v 0.9199, l1_pass 1, rejected 0 | `column` met (1 of 1)<br>`hold` met (1 of 1) |
| hdr, col (drawn) | fast-cold, high supply: ff, 1.32 V, -20 C | `column`: vm_standby_v 0.8276, vm_gap_mv 0.004<br>`hold`: kept_level 2, vm_kept_v 0.9683, vm_l3_v 0.8136, l3_pass 1, vm_l2_v 0.9683, l2_pass 1, vm_l1_v 1.135, l1_pass 1, rejected 0 | `column` met (1 of 1)<br>`hold` met (1 of 1) |
| prech | slow-cold: ss, 1.08 V, -20 C | `prech`: restore_ns 0.7115, blb_dip_mv 99.25, cbl_ff 19.21, leak_na 0.0002254 | `prech` met (1 of 1) |
| prech | fast-hot, low supply: ff, 1.08 V, 85 C | `prech`: restore_ns 0.6705, blb_dip_mv 123.6, cbl_ff 19.08, leak_na 0.5543 | `prech` met (1 of 1) |
| prech | slow-hot, low supply: ss, 1.08 V, 85 C | `prech`: restore_ns 0.8636, blb_dip_mv 107.3, cbl_ff 19.24, leak_na 0.03739 | `prech` met (1 of 1) |
| prech | slow-hot, high supply: ss, 1.32 V, 85 C | `prech`: restore_ns 0.6752, blb_dip_mv 146.6, cbl_ff 19.08, leak_na 0.04061 | `prech` met (1 of 1) |
| prech | fast-cold, low supply: ff, 1.08 V, -20 C | `prech`: restore_ns 0.5614, blb_dip_mv 116, cbl_ff 19.11, leak_na 0.005107 | `prech` met (1 of 1) |
| prech | fast-cold, high supply: ff, 1.32 V, -20 C | `prech`: restore_ns 0.4627, blb_dip_mv 156.9, cbl_ff 18.96, leak_na 0.006668 | `prech` met (1 of 1) |
| wdrv | slow-cold: ss, 1.08 V, -20 C | `wdrv`: bl_fall_ns_0 0.1909, bl_fall_ns_1 0.1857, flip_ns_0 0.2662, flip_ns_1 0.2557, flipped_0 1, flipped_1 1 | `wdrv` met (6 of 6) |
| wdrv | fast-hot, low supply: ff, 1.08 V, 85 C | `wdrv`: bl_fall_ns_0 0.1666, bl_fall_ns_1 0.1619, flip_ns_0 0.1767, flip_ns_1 0.1705, flipped_0 1, flipped_1 1 | `wdrv` met (6 of 6) |
| wdrv | slow-hot, low supply: ss, 1.08 V, 85 C | `wdrv`: bl_fall_ns_0 0.2037, bl_fall_ns_1 0.1953, flip_ns_0 0.2713, flip_ns_1 0.2583, flipped_0 1, flipped_1 1 | `wdrv` met (6 of 6) |
| wdrv | slow-hot, high supply: ss, 1.32 V, 85 C | `wdrv`: bl_fall_ns_0 0.1514, bl_fall_ns_1 0.1478, flip_ns_0 0.1892, flip_ns_1 0.1823, flipped_0 1, flipped_1 1 | `wdrv` met (6 of 6) |
| wdrv | fast-cold, low supply: ff, 1.08 V, -20 C | `wdrv`: bl_fall_ns_0 0.1518, bl_fall_ns_1 0.1485, flip_ns_0 0.1671, flip_ns_1 0.1619, flipped_0 1, flipped_1 1 | `wdrv` met (6 of 6) |
| wdrv | fast-cold, high supply: ff, 1.32 V, -20 C | `wdrv`: bl_fall_ns_0 0.1204, bl_fall_ns_1 0.1175, flip_ns_0 0.1206, flip_ns_1 0.117, flipped_0 1, flipped_1 1 | `wdrv` met (6 of 6) |
| sa, dout | slow-cold: ss, 1.08 V, -20 C | `sa` run failed: signoff sim exited 1: the measure qe found nothing, and other figures rest on it; see build/crossings/sa/sc/spec/sa/ss_temp_-20.0_vdd_1.08_vdda_1.08/run.log; no figures printed; printed before the failure (not judged): sa_ns_0 0.1393, glitch_mv_0 159.2, q_ns_0 0.2631, right_0 1, sa_ns_1 0.129, glitch_mv_1 176.6, q_ns_1 0.3182, right_1 1, sa_ns_2 0.2089, glitch_mv_2 458.3, right_2 1, sa_ns_3 0.2013, glitch_mv_3 445.3, q_ns_3 0.4406, right_3 1, sa_ns_4 0.2091, glitch_mv_4 458.5, right_4 1, sa_ns_5 0.2015, glitch_mv_5 445, q_ns_5 0.4911, right_5 1<br>`saoffset`: offset_mv -15.04 to 17.97 over 50 dies, sa_offset_sigma 7.886 | `sa` **fail**<br>`saoffset` met (1 of 1) |
| sa, dout | fast-hot, low supply: ff, 1.08 V, 85 C | `sa` run failed: signoff sim exited 1: the measure qe found nothing, and other figures rest on it; see build/crossings/sa/fh/spec/sa/ff_temp_85.0_vdd_1.08_vdda_1.08/run.log; no figures printed; printed before the failure (not judged): sa_ns_0 0.1132, glitch_mv_0 216.8, q_ns_0 0.1742, right_0 1, sa_ns_1 0.1086, glitch_mv_1 217.2, q_ns_1 0.2086, right_1 1, sa_ns_2 0.1487, glitch_mv_2 470.7, right_2 1, sa_ns_3 0.1451, glitch_mv_3 459.7, q_ns_3 0.2419, right_3 1, sa_ns_4 0.1485, glitch_mv_4 469.3, right_4 1, sa_ns_5 0.1461, glitch_mv_5 460.9, q_ns_5 0.2738, right_5 1<br>`saoffset`: offset_mv -17.45 to 16.98 over 50 dies, sa_offset_sigma 8.242 | `sa` **fail**<br>`saoffset` met (1 of 1) |
| sa, dout | slow-hot, low supply: ss, 1.08 V, 85 C | `sa` run failed: signoff sim exited 1: the measure qe found nothing, and other figures rest on it; see build/crossings/sa/sh_lo/spec/sa/ss_temp_85.0_vdd_1.08_vdda_1.08/run.log; no figures printed; printed before the failure (not judged): sa_ns_0 0.1508, glitch_mv_0 178.8, q_ns_0 0.2678, right_0 1, sa_ns_1 0.1402, glitch_mv_1 185.9, q_ns_1 0.3194, right_1 1, sa_ns_2 0.2067, glitch_mv_2 465.9, right_2 1, sa_ns_3 0.2018, glitch_mv_3 455.6, q_ns_3 0.4065, right_3 1, sa_ns_4 0.2067, glitch_mv_4 465.6, right_4 1, sa_ns_5 0.2025, glitch_mv_5 455.8, q_ns_5 0.4535, right_5 1<br>`saoffset`: offset_mv -15.48 to 17.42 over 50 dies, sa_offset_sigma 7.841 | `sa` **fail**<br>`saoffset` met (1 of 1) |
| sa, dout | slow-hot, high supply: ss, 1.32 V, 85 C | `sa` run failed: signoff sim exited 1: the measure qe found nothing, and other figures rest on it; see build/crossings/sa/sh_hi/spec/sa/ss_temp_85.0_vdd_1.32_vdda_1.32/run.log; no figures printed; printed before the failure (not judged): sa_ns_0 0.114, glitch_mv_0 261.3, q_ns_0 0.1782, right_0 1, sa_ns_1 0.1073, glitch_mv_1 261.9, q_ns_1 0.2092, right_1 1, sa_ns_2 0.147, glitch_mv_2 574.8, right_2 1, sa_ns_3 0.1433, glitch_mv_3 560.5, q_ns_3 0.2424, right_3 1, sa_ns_4 0.147, glitch_mv_4 573.5, right_4 1, sa_ns_5 0.1443, glitch_mv_5 561.4, q_ns_5 0.2706, right_5 1<br>`saoffset`: offset_mv -15.95 to 16.04 over 50 dies, sa_offset_sigma 7.725 | `sa` **fail**<br>`saoffset` met (1 of 1) |
| sa, dout | fast-cold, low supply: ff, 1.08 V, -20 C | `sa` run failed: signoff sim exited 1: the measure qe found nothing, and other figures rest on it; see build/crossings/sa/fc_lo/spec/sa/ff_temp_-20.0_vdd_1.08_vdda_1.08/run.log; no figures printed; printed before the failure (not judged): sa_ns_0 0.1006, glitch_mv_0 203.5, q_ns_0 0.1711, right_0 1, sa_ns_1 0.09514, glitch_mv_1 208.1, q_ns_1 0.2067, right_1 1, sa_ns_2 0.1364, glitch_mv_2 474.1, right_2 1, sa_ns_3 0.1321, glitch_mv_3 460.8, q_ns_3 0.2534, right_3 1, sa_ns_4 0.1364, glitch_mv_4 473.6, right_4 1, sa_ns_5 0.1326, glitch_mv_5 461.3, q_ns_5 0.2867, right_5 1<br>`saoffset`: offset_mv -16.22 to 16.74 over 50 dies, sa_offset_sigma 7.83 | `sa` **fail**<br>`saoffset` met (1 of 1) |
| sa, dout | fast-cold, high supply: ff, 1.32 V, -20 C | `sa` run failed: signoff sim exited 1: the measure qe found nothing, and other figures rest on it; see build/crossings/sa/fc_hi/spec/sa/ff_temp_-20.0_vdd_1.32_vdda_1.32/run.log; no figures printed; printed before the failure (not judged): sa_ns_0 0.07874, glitch_mv_0 296.9, q_ns_0 0.1164, right_0 1, sa_ns_1 0.0751, glitch_mv_1 294.8, q_ns_1 0.1385, right_1 1, sa_ns_2 0.1017, glitch_mv_2 584.8, right_2 1, sa_ns_3 0.09789, glitch_mv_3 565.2, q_ns_3 0.1563, right_3 1, sa_ns_4 0.1016, glitch_mv_4 583.1, right_4 1, sa_ns_5 0.09864, glitch_mv_5 566.4, q_ns_5 0.177, right_5 1<br>`saoffset`: offset_mv -17.62 to 15.78 over 50 dies, sa_offset_sigma 7.989 | `sa` **fail**<br>`saoffset` met (1 of 1) |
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
| ctrl (whole macro) | slow-cold: ss, 1.08 V, -20 C | `read`: access_ns 1.899, split_mv 1100, energy_pj 2.968, errors 0<br>split over offset sigma 139.5 | `read` met (3 of 3)<br>met: goal split_over_offset >= 4 |
| ctrl (whole macro) | fast-hot, low supply: ff, 1.08 V, 85 C | `read`: access_ns 1.244, split_mv 1071, energy_pj 3.255, errors 0<br>split over offset sigma 130.0 | `read` met (3 of 3)<br>met: goal split_over_offset >= 4 |
| ctrl (whole macro) | slow-hot, low supply: ss, 1.08 V, 85 C | `read`: access_ns 1.917, split_mv 1111, energy_pj 2.947, errors 0<br>split over offset sigma 141.8 | `read` met (3 of 3)<br>met: goal split_over_offset >= 4 |
| ctrl (whole macro) | slow-hot, high supply: ss, 1.32 V, 85 C | `read`: access_ns 1.247, split_mv 1328, energy_pj 4.585, errors 0<br>split over offset sigma 171.9 | `read` **miss**: row read_energy (signoff): 4.5855 pJ (at most 4) at ss temp=85.0 vdd=1.32 vdda=1.32; the row holds at typical only<br>met: goal split_over_offset >= 4 |
| ctrl (whole macro) | fast-cold, low supply: ff, 1.08 V, -20 C | `read`: access_ns 1.219, split_mv 1119, energy_pj 3.188, errors 0<br>split over offset sigma 142.9 | `read` met (3 of 3)<br>met: goal split_over_offset >= 4 |
| ctrl (whole macro) | fast-cold, high supply: ff, 1.32 V, -20 C | `read`: access_ns 0.8367, split_mv 1331, energy_pj 4.853, errors 0<br>split over offset sigma 166.6 | `read` **miss**: row read_energy (signoff): 4.8528 pJ (at most 4) at ff temp=-20.0 vdd=1.32 vdda=1.32; the row holds at typical only<br>met: goal split_over_offset >= 4 |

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
| rnm | sc | `signoff sim -j 1 signoff/lirsam.toml rnm --corner ss --at vdd=1.08 --at vdda=1.08 --at temp=-20 --samples 0 --out build/crossings/rnm/sc` | commit 61e138d | 9 |
| rnm | fh | `signoff sim -j 1 signoff/lirsam.toml rnm --corner ff --at vdd=1.08 --at vdda=1.08 --at temp=85 --samples 0 --out build/crossings/rnm/fh` | commit 61e138d | 9 |
| rnm | sh_lo | `signoff sim -j 1 signoff/lirsam.toml rnm --corner ss --at vdd=1.08 --at vdda=1.08 --at temp=85 --samples 0 --out build/crossings/rnm/sh_lo` | commit 61e138d | 10 |
| rnm | sh_hi | `signoff sim -j 1 signoff/lirsam.toml rnm --corner ss --at vdd=1.32 --at vdda=1.32 --at temp=85 --samples 0 --out build/crossings/rnm/sh_hi` | commit 61e138d | 11 |
| rnm | fc_lo | `signoff sim -j 1 signoff/lirsam.toml rnm --corner ff --at vdd=1.08 --at vdda=1.08 --at temp=-20 --samples 0 --out build/crossings/rnm/fc_lo` | commit 61e138d | 9 |
| rnm | fc_hi | `signoff sim -j 1 signoff/lirsam.toml rnm --corner ff --at vdd=1.32 --at vdda=1.32 --at temp=-20 --samples 0 --out build/crossings/rnm/fc_hi` | commit 61e138d | 10 |
| hold | sc | `signoff sim -j 1 signoff/lirsam.toml hold --corner ss --at vdd=1.08 --at vdda=1.08 --at temp=-20 --samples 0 --schematic --out build/crossings/hold/sc` | commit 61e138d | 41 |
| hold | fh | `signoff sim -j 1 signoff/lirsam.toml hold --corner ff --at vdd=1.08 --at vdda=1.08 --at temp=85 --samples 0 --schematic --out build/crossings/hold/fh` | commit 61e138d | 42 |
| hold | sh_lo | `signoff sim -j 1 signoff/lirsam.toml hold --corner ss --at vdd=1.08 --at vdda=1.08 --at temp=85 --samples 0 --schematic --out build/crossings/hold/sh_lo` | commit 61e138d | 41 |
| hold | sh_hi | `signoff sim -j 1 signoff/lirsam.toml hold --corner ss --at vdd=1.32 --at vdda=1.32 --at temp=85 --samples 0 --schematic --out build/crossings/hold/sh_hi` | commit 61e138d | 40 |
| hold | fc_lo | `signoff sim -j 1 signoff/lirsam.toml hold --corner ff --at vdd=1.08 --at vdda=1.08 --at temp=-20 --samples 0 --schematic --out build/crossings/hold/fc_lo` | commit 61e138d | 35 |
| hold | fc_hi | `signoff sim -j 1 signoff/lirsam.toml hold --corner ff --at vdd=1.32 --at vdda=1.32 --at temp=-20 --samples 0 --schematic --out build/crossings/hold/fc_hi` | commit 61e138d | 37 |
| column | sc | `signoff sim -j 1 signoff/column.toml column --corner ss --at vdd=1.08 --at vdda=1.08 --at temp=-20 --out build/crossings/column/sc` | commit 61e138d | 3 |
| column | fh | `signoff sim -j 1 signoff/column.toml column --corner ff --at vdd=1.08 --at vdda=1.08 --at temp=85 --out build/crossings/column/fh` | commit 61e138d | 3 |
| column | sh_lo | `signoff sim -j 1 signoff/column.toml column --corner ss --at vdd=1.08 --at vdda=1.08 --at temp=85 --out build/crossings/column/sh_lo` | commit 61e138d | 3 |
| column | sh_hi | `signoff sim -j 1 signoff/column.toml column --corner ss --at vdd=1.32 --at vdda=1.32 --at temp=85 --out build/crossings/column/sh_hi` | commit 61e138d | 3 |
| column | fc_lo | `signoff sim -j 1 signoff/column.toml column --corner ff --at vdd=1.08 --at vdda=1.08 --at temp=-20 --out build/crossings/column/fc_lo` | commit 61e138d | 3 |
| column | fc_hi | `signoff sim -j 1 signoff/column.toml column --corner ff --at vdd=1.32 --at vdda=1.32 --at temp=-20 --out build/crossings/column/fc_hi` | commit 61e138d | 3 |
| wdrv | sc | `signoff sim -j 1 signoff/lirsam.toml wdrv --corner ss --at vdd=1.08 --at vdda=1.08 --at temp=-20 --out build/crossings/wdrv/sc` | commit 61e138d | 3 |
| wdrv | fh | `signoff sim -j 1 signoff/lirsam.toml wdrv --corner ff --at vdd=1.08 --at vdda=1.08 --at temp=85 --out build/crossings/wdrv/fh` | commit 61e138d | 4 |
| wdrv | sh_lo | `signoff sim -j 1 signoff/lirsam.toml wdrv --corner ss --at vdd=1.08 --at vdda=1.08 --at temp=85 --out build/crossings/wdrv/sh_lo` | commit 61e138d | 3 |
| wdrv | sh_hi | `signoff sim -j 1 signoff/lirsam.toml wdrv --corner ss --at vdd=1.32 --at vdda=1.32 --at temp=85 --out build/crossings/wdrv/sh_hi` | commit 61e138d | 4 |
| wdrv | fc_lo | `signoff sim -j 1 signoff/lirsam.toml wdrv --corner ff --at vdd=1.08 --at vdda=1.08 --at temp=-20 --out build/crossings/wdrv/fc_lo` | commit 61e138d | 3 |
| wdrv | fc_hi | `signoff sim -j 1 signoff/lirsam.toml wdrv --corner ff --at vdd=1.32 --at vdda=1.32 --at temp=-20 --out build/crossings/wdrv/fc_hi` | commit 61e138d | 3 |
| rowdec | sc | `signoff sim -j 1 signoff/lirsam.toml rowdec --corner ss --at vdd=1.08 --at temp=-20 --out build/crossings/rowdec/sc` | commit 61e138d | 57 |
| rowdec | fh | `signoff sim -j 1 signoff/lirsam.toml rowdec --corner ff --at vdd=1.08 --at temp=85 --out build/crossings/rowdec/fh` | commit 61e138d | 55 |
| rowdec | sh_lo | `signoff sim -j 1 signoff/lirsam.toml rowdec --corner ss --at vdd=1.08 --at temp=85 --out build/crossings/rowdec/sh_lo` | commit 61e138d | 61 |
| rowdec | sh_hi | `signoff sim -j 1 signoff/lirsam.toml rowdec --corner ss --at vdd=1.32 --at temp=85 --out build/crossings/rowdec/sh_hi` | commit 61e138d | 58 |
| rowdec | fc_lo | `signoff sim -j 1 signoff/lirsam.toml rowdec --corner ff --at vdd=1.08 --at temp=-20 --out build/crossings/rowdec/fc_lo` | commit 61e138d | 57 |
| rowdec | fc_hi | `signoff sim -j 1 signoff/lirsam.toml rowdec --corner ff --at vdd=1.32 --at temp=-20 --out build/crossings/rowdec/fc_hi` | commit 61e138d | 56 |
| hdrdrv | sc | `signoff sim -j 1 signoff/lirsam.toml hdrdrv --corner ss --at vdd=1.08 --at vdda=1.08 --at temp=-20 --out build/crossings/hdrdrv/sc` | commit 61e138d | 9 |
| hdrdrv | fh | `signoff sim -j 1 signoff/lirsam.toml hdrdrv --corner ff --at vdd=1.08 --at vdda=1.08 --at temp=85 --out build/crossings/hdrdrv/fh` | commit 61e138d | 10 |
| hdrdrv | sh_lo | `signoff sim -j 1 signoff/lirsam.toml hdrdrv --corner ss --at vdd=1.08 --at vdda=1.08 --at temp=85 --out build/crossings/hdrdrv/sh_lo` | commit 61e138d | 10 |
| hdrdrv | sh_hi | `signoff sim -j 1 signoff/lirsam.toml hdrdrv --corner ss --at vdd=1.32 --at vdda=1.32 --at temp=85 --out build/crossings/hdrdrv/sh_hi` | commit 61e138d | 9 |
| hdrdrv | fc_lo | `signoff sim -j 1 signoff/lirsam.toml hdrdrv --corner ff --at vdd=1.08 --at vdda=1.08 --at temp=-20 --out build/crossings/hdrdrv/fc_lo` | commit 61e138d | 10 |
| hdrdrv | fc_hi | `signoff sim -j 1 signoff/lirsam.toml hdrdrv --corner ff --at vdd=1.32 --at vdda=1.32 --at temp=-20 --out build/crossings/hdrdrv/fc_hi` | commit 61e138d | 10 |
| prech | sc | `signoff sim -j 1 signoff/lirsam.toml prech --corner ss --at vdd=1.08 --at vdda=1.08 --at temp=-20 --out build/crossings/prech/sc` | commit 61e138d | 5 |
| prech | fh | `signoff sim -j 1 signoff/lirsam.toml prech --corner ff --at vdd=1.08 --at vdda=1.08 --at temp=85 --out build/crossings/prech/fh` | commit 61e138d | 4 |
| prech | sh_lo | `signoff sim -j 1 signoff/lirsam.toml prech --corner ss --at vdd=1.08 --at vdda=1.08 --at temp=85 --out build/crossings/prech/sh_lo` | commit 61e138d | 5 |
| prech | sh_hi | `signoff sim -j 1 signoff/lirsam.toml prech --corner ss --at vdd=1.32 --at vdda=1.32 --at temp=85 --out build/crossings/prech/sh_hi` | commit 61e138d | 5 |
| prech | fc_lo | `signoff sim -j 1 signoff/lirsam.toml prech --corner ff --at vdd=1.08 --at vdda=1.08 --at temp=-20 --out build/crossings/prech/fc_lo` | commit 61e138d | 4 |
| prech | fc_hi | `signoff sim -j 1 signoff/lirsam.toml prech --corner ff --at vdd=1.32 --at vdda=1.32 --at temp=-20 --out build/crossings/prech/fc_hi` | commit 61e138d | 4 |
| sa | sc | `signoff sim -j 1 signoff/lirsam.toml sa --corner ss --at vdd=1.08 --at vdda=1.08 --at temp=-20 --out build/crossings/sa/sc` | commit 61e138d | 2 |
| sa | fh | `signoff sim -j 1 signoff/lirsam.toml sa --corner ff --at vdd=1.08 --at vdda=1.08 --at temp=85 --out build/crossings/sa/fh` | commit 61e138d | 2 |
| sa | sh_lo | `signoff sim -j 1 signoff/lirsam.toml sa --corner ss --at vdd=1.08 --at vdda=1.08 --at temp=85 --out build/crossings/sa/sh_lo` | commit 61e138d | 2 |
| sa | sh_hi | `signoff sim -j 1 signoff/lirsam.toml sa --corner ss --at vdd=1.32 --at vdda=1.32 --at temp=85 --out build/crossings/sa/sh_hi` | commit 61e138d | 2 |
| sa | fc_lo | `signoff sim -j 1 signoff/lirsam.toml sa --corner ff --at vdd=1.08 --at vdda=1.08 --at temp=-20 --out build/crossings/sa/fc_lo` | commit 61e138d | 2 |
| sa | fc_hi | `signoff sim -j 1 signoff/lirsam.toml sa --corner ff --at vdd=1.32 --at vdda=1.32 --at temp=-20 --out build/crossings/sa/fc_hi` | commit 61e138d | 2 |
| saoffset | sc | `signoff sim -j 1 signoff/lirsam.toml saoffset --corner ss --at vdd=1.08 --at vdda=1.08 --at temp=-20 --samples 50 --out build/crossings/saoffset/sc` | commit 61e138d | 36 |
| saoffset | fh | `signoff sim -j 1 signoff/lirsam.toml saoffset --corner ff --at vdd=1.08 --at vdda=1.08 --at temp=85 --samples 50 --out build/crossings/saoffset/fh` | commit 61e138d | 33 |
| saoffset | sh_lo | `signoff sim -j 1 signoff/lirsam.toml saoffset --corner ss --at vdd=1.08 --at vdda=1.08 --at temp=85 --samples 50 --out build/crossings/saoffset/sh_lo` | commit 61e138d | 39 |
| saoffset | sh_hi | `signoff sim -j 1 signoff/lirsam.toml saoffset --corner ss --at vdd=1.32 --at vdda=1.32 --at temp=85 --samples 50 --out build/crossings/saoffset/sh_hi` | commit 61e138d | 37 |
| saoffset | fc_lo | `signoff sim -j 1 signoff/lirsam.toml saoffset --corner ff --at vdd=1.08 --at vdda=1.08 --at temp=-20 --samples 50 --out build/crossings/saoffset/fc_lo` | commit 61e138d | 33 |
| saoffset | fc_hi | `signoff sim -j 1 signoff/lirsam.toml saoffset --corner ff --at vdd=1.32 --at vdda=1.32 --at temp=-20 --samples 50 --out build/crossings/saoffset/fc_hi` | commit 61e138d | 33 |
| read | sc | `signoff sim -j 1 signoff/lirsam.toml read --corner ss --at vdd=1.08 --at vdda=1.08 --at temp=-20 --schematic --out build/crossings/read/sc` | commit 61e138d | 354 |
| read | fh | `signoff sim -j 1 signoff/lirsam.toml read --corner ff --at vdd=1.08 --at vdda=1.08 --at temp=85 --schematic --out build/crossings/read/fh` | commit 61e138d | 348 |
| read | sh_lo | `signoff sim -j 1 signoff/lirsam.toml read --corner ss --at vdd=1.08 --at vdda=1.08 --at temp=85 --schematic --out build/crossings/read/sh_lo` | commit 61e138d | 313 |
| read | sh_hi | `signoff sim -j 1 signoff/lirsam.toml read --corner ss --at vdd=1.32 --at vdda=1.32 --at temp=85 --schematic --out build/crossings/read/sh_hi` | commit 61e138d | 376 |
| read | fc_lo | `signoff sim -j 1 signoff/lirsam.toml read --corner ff --at vdd=1.08 --at vdda=1.08 --at temp=-20 --schematic --out build/crossings/read/fc_lo` | commit 61e138d | 364 |
| read | fc_hi | `signoff sim -j 1 signoff/lirsam.toml read --corner ff --at vdd=1.32 --at vdda=1.32 --at temp=-20 --schematic --out build/crossings/read/fc_hi` | commit 61e138d | 376 |

CPU time of all runs: 51.9 minutes.

Benches run with --schematic: hold, read; the command benches' own decks name the column's inner nets as in the schematic (design review R14), so they simulate the schematic column.

<!-- END generated by lirsam/crossings.py -->
