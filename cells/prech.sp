* prech: bitline precharge for one column of Lirsam, with a compensated release.
* Ports: BL BLB PCH_N KILL VDDA VSS. PCH_N low = precharge on, unless KILL is high: KILL (the
* column's cut-off from the repair decode, on VDD = VDDA) opens the precharge's supply, so a
* cut-off column's bitlines float and a defect on them draws nothing from VDDA (design review R26). In standby PCH_N = VDDA and the bitlines
* float: they sink to about 0.1 V through the cells, so the off precharge PMOS hold the whole VDDA
* and their off current counts in the standby current. Wells on VDDA. VSS only for the local
* inverter below.
* Release (design review R8: no overshoot above VDDA): as PCH_N rises, the precharge PMOS's gate
* charge (channel and overlap) couples into bitlines floating at VDDA: +0.10 V at tt and +0.14 V
* at ff with the first cut's 0.6/0.4 pair and 0.3/0.3 equaliser on the extracted column
* (benches/blocks/prech.sp, over_mv). A slower PCH_N edge did not help (design notes). Here the
* precharge devices are smaller (the charge goes with W.L, the overlap with W) and each bitline
* carries a dummy PMOS, source and drain on the bitline, of half the precharge device (half its
* W, same L: its channel takes back the half of the precharge channel that went to the bitline,
* and its two overlaps the precharge device's one), whose gate PCH falls as PCH_N rises: a local
* inverter on VDDA, so that the timing follows PCH_N at each column.
.subckt prech BL BLB PCH_N KILL VDDA VSS
* cut-off: one PMOS between VDDA and both precharge sources (rail PR), on (gate at VSS) in every
* live column, so no timed edge passes through it. W 4.0/0.13 (first cut 2.0): at 2.0 restore_ns
* rose 0.78 -> 0.90 ns at ss, 0.81 -> 0.92 at fs and to 1.004 ns at ss, 1.08 V, 85 C, over the
* 1 ns budget; at 4.0: 0.840 (ss), 0.863 (fs), 0.943 (ss, 85 C) (`signoff sim signoff/lirsam.toml
* prech --corner ss` etc., commit ac1935d, 2026-12-26; design notes, "Repair's devices on their
* block benches"). Its gate current from VDDA counts in standby: leak_na
* at ff 1.39 (no XK) -> 1.79 nA a column. In a cut column both it and the precharge devices are
* off (two in series).
XK PR KILL VDDA VDDA sg13_lv_pmos w=4.0u l=0.13u ad=0.96p as=0.96p pd=8.48u ps=8.48u
* precharge: W 0.4, L 0.2 (first cut 0.6/0.4): a third of the gate area, and restore after a write
* still within 1 ns (benches/blocks/prech.sp on the extracted column: restore_ns 0.78 ns at ss,
* -20 C and 0.81 ns at fs, 85 C without the equaliser, before XK; with XK see above); off current
* with both bitlines at 0.1 V 1.1 nA a column at ff, 1.32 V, 85 C (first cut 0.57)
XP1 BL PCH_N PR VDDA sg13_lv_pmos w=0.4u l=0.2u ad=0.096p as=0.096p pd=1.28u ps=1.28u
XP2 BLB PCH_N PR VDDA sg13_lv_pmos w=0.4u l=0.2u ad=0.096p as=0.096p pd=1.28u ps=1.28u
* no equaliser: each bitline is restored to VDDA by its own device (after a write, BL from 0 V,
* within the time above); the first cut's 0.3/0.3 equaliser added 16% to PCH_N's load and a third
* of the release kick
* local inverter PCH = not PCH_N: NMOS 0.3/0.13 so that PCH falls with PCH_N's rise; PMOS
* 0.15/0.3, off in standby (PCH_N = VDDA), long for its off current; its rise (precharge turning
* on) is untimed
XIP PCH PCH_N VDDA VDDA sg13_lv_pmos w=0.15u l=0.3u ad=0.036p as=0.036p pd=0.78u ps=0.78u
XIN PCH PCH_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.072p as=0.072p pd=1.08u ps=1.08u
* dummies: half the precharge device's W at its L, source and drain on the bitline, gate on PCH
XD1 BL PCH BL VDDA sg13_lv_pmos w=0.2u l=0.2u ad=0.048p as=0.048p pd=0.88u ps=0.88u
XD2 BLB PCH BLB VDDA sg13_lv_pmos w=0.2u l=0.2u ad=0.048p as=0.048p pd=0.88u ps=0.88u
.ends prech
