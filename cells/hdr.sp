* hdr: one column's slice of the local DC level controller (LDLC) on the array supply VM.
* Ports: VDDA VM BS_N DCL_N1 DCL_N2 DCL_N3 KILL (BS_N, DCL_Nk active low, driven by hdrdrv on
* VDDA; KILL high cuts the slice off: the column is replaced by the spare, or is the unused spare).
* Cut-off: XK1, XK2 in series between VDDA and the slice's header rail VH; the sources of Q1 and of
* the three path switches sit on VH. Paths: Q1 from VH (access and full-level retention); path k =
* a switch plus k diode-connected PMOS in series, for standby levels L1..L3. Bodies and wells on
* VDDA (one shared n-well).
* Step sizes were set by a DC sweep of one column (16 cells, checkerboard by .nodeset, bitlines
* floated); see the design notes for the table over corners.
.subckt hdr VDDA VM BS_N DCL_N1 DCL_N2 DCL_N3 KILL
* XK1, XK2: the cut-off switch, two fingers of 1.3/0.13 in parallel (drawn side by side in one row
* above Q1). L 0.13: the least area for its on-resistance; its off leakage (4.3 nA/um at ff, 85 C)
* only counts in a column that is cut off anyway. W 2.6 in all (2.2 gave 0.272): on-resistance 0.97
* kohm against Q1's 4.18 kohm, a ratio of 0.232, at most a quarter at ss, 1.08 V, -20 C
* (benches/hdr_kill.sp, row kill_ron_ratio), so VM's restore barely moves (design review R25).
XK1 VH KILL VDDA VDDA sg13_lv_pmos w=1.3u l=0.13u ad=0.312p as=0.312p pd=3.08u ps=3.08u
XK2 VH KILL VDDA VDDA sg13_lv_pmos w=1.3u l=0.13u ad=0.312p as=0.312p pd=3.08u ps=3.08u
* Q1: L 0.3 (not 0.13) cuts its off leakage 8x at ff, 85 C (4.3 -> 0.55 nA/um), which would
* otherwise feed VM in standby and undo the level; W 1.2 keeps W/L = 4 per column, 64 over the
* macro, as the plan's 8 um of L 0.13: VM is within 2 mV of VDD at the first word line after a
* one-cycle select from L3, at every corner (wake bench).
XQ1 VM BS_N VH VDDA sg13_lv_pmos w=1.2u l=0.3u ad=0.288p as=0.288p pd=2.88u ps=2.88u
* switches: carry only the array's leakage (nA); 0.3/0.13 drops nothing and adds little gate load
XS1 A1 DCL_N1 VH VDDA sg13_lv_pmos w=0.3u l=0.13u ad=0.072p as=0.072p pd=1.08u ps=1.08u
XS2 A2 DCL_N2 VH VDDA sg13_lv_pmos w=0.3u l=0.13u ad=0.072p as=0.072p pd=1.08u ps=1.08u
XS3 A3 DCL_N3 VH VDDA sg13_lv_pmos w=0.3u l=0.13u ad=0.072p as=0.072p pd=1.08u ps=1.08u
* diodes: minimum width (0.15) gives the largest step per diode for the column's leakage among widths; a longer L
* gives larger steps still (L 1.0: ff L2 at 0.836 V against 0.944 V), but was not taken: the column is
* drawn with 0.13 (see the design notes, standby ratio of 0.3).
* Whole die (16 columns) at ff, 1.32 V, 85 C: L1/L2/L3 = 1.135 / 0.942 / 0.738 V (standby bench):
* the plan's kept L2 <= 0.82 V is missed, the standby ratio is met (0.427). fs, 1.08 V, 85 C: L3
* near 0.24 V loses cells, L2 retains on every die, so the trim keeps L1 there (hold bench).
XD11 VM VM A1 VDDA sg13_lv_pmos w=0.15u l=0.13u ad=0.036p as=0.036p pd=0.78u ps=0.78u
XD21 B2 B2 A2 VDDA sg13_lv_pmos w=0.15u l=0.13u ad=0.036p as=0.036p pd=0.78u ps=0.78u
XD22 VM VM B2 VDDA sg13_lv_pmos w=0.15u l=0.13u ad=0.036p as=0.036p pd=0.78u ps=0.78u
XD31 B3 B3 A3 VDDA sg13_lv_pmos w=0.15u l=0.13u ad=0.036p as=0.036p pd=0.78u ps=0.78u
XD32 C3 C3 B3 VDDA sg13_lv_pmos w=0.15u l=0.13u ad=0.036p as=0.036p pd=0.78u ps=0.78u
XD33 VM VM C3 VDDA sg13_lv_pmos w=0.15u l=0.13u ad=0.036p as=0.036p pd=0.78u ps=0.78u
.ends hdr
