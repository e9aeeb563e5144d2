* wdrv: write driver for one column of Lirsam, with the repair's data choice and cut-off.
* Ports: BL BLB D0 D1 SH KILL WEN VDD VSS. The column writes D0 (its own data bit DQ(i)) while SH
* is low and D1 (DQ(i-1), the bit shifted in by the repair) while SH is high; SH and KILL are
* static (the sequencer's repair decode). WEN high: data 1 pulls BLB low (the cell's Q -> 1),
* data 0 pulls BL low. KILL high turns both pull-downs off (design review R26): a cut-off column
* is never written. Two series NMOS a side, WEN on top: with WEN low the bitline sees one off
* drain only, and the data device below it can change at any time without touching the bitline.
* benches/blocks/wdrv.sp, extracted column, WEN and word line rising together for 0.4 ns: at sf,
* 1.08 V, -20 C the pulled bitline is below 0.1 V 0.16 ns after WEN, and the cell flips (Q and
* QB cross) 0.23 ns after the word line, within 1 ps of the driver without the choice and cut-off.
* The same bench: KILL high leaves both floated bitlines within 20 mV of VDDA through a write;
* SH high writes D1 (`signoff sim signoff/lirsam.toml wdrv --corner sf` etc., commit ac1935d,
* 2026-12-26).
* The choice and the cut-off sit in the data path, which settles while CLK is low (ctrl's data
* latches are transparent then), so they add nothing to WEN's timed edge or the write's
* word-line margin. All of them minimum size: they drive two 1.2 um gates and are not timed.
.subckt wdrv BL BLB D0 D1 SH KILL WEN VDD VSS
* SHB = not SH, for the transmission gates
XPS SHB SH VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.072p as=0.072p pd=1.08u ps=1.08u
XNS SHB SH VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.036p as=0.036p pd=0.78u ps=0.78u
* 2:1 choice DM = SH ? D1 : D0, two transmission gates (a static level into two NOR gates)
XT0N DM SHB D0 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.072p as=0.072p pd=1.08u ps=1.08u
XT0P DM SH D0 VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.072p as=0.072p pd=1.08u ps=1.08u
XT1N DM SH D1 VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.072p as=0.072p pd=1.08u ps=1.08u
XT1P DM SHB D1 VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.072p as=0.072p pd=1.08u ps=1.08u
* DB = NOR(DM, KILL) and D = NOR(DB, KILL): live, D = DM and DB its complement; cut off, both low
* (PMOS 0.3 in the series pair, NMOS 0.15)
XP1A NA DM VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.072p as=0.072p pd=1.08u ps=1.08u
XP1B DB KILL NA VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.072p as=0.072p pd=1.08u ps=1.08u
XN1A DB DM VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.036p as=0.036p pd=0.78u ps=0.78u
XN1B DB KILL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.036p as=0.036p pd=0.78u ps=0.78u
XP2A NB DB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.072p as=0.072p pd=1.08u ps=1.08u
XP2B D KILL NB VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.072p as=0.072p pd=1.08u ps=1.08u
XN2A D DB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.036p as=0.036p pd=0.78u ps=0.78u
XN2B D KILL VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.036p as=0.036p pd=0.78u ps=0.78u
* pull-downs: 1.2/0.13 each; the stack of two behaves as 0.6 um and takes a bitline to 0.1 V in
* 0.12 ns at sf. Wider buys time not needed and loads the bitline (drain 0.29 um2 a side)
XN1 BL WEN N1 VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.288p as=0.288p pd=2.88u ps=2.88u
XN2 N1 DB VSS VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.288p as=0.288p pd=2.88u ps=2.88u
XN3 BLB WEN N2 VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.288p as=0.288p pd=2.88u ps=2.88u
XN4 N2 D VSS VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.288p as=0.288p pd=2.88u ps=2.88u
.ends wdrv
