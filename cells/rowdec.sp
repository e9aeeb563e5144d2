* rowdec: Lirsam's row decoder: 2-to-4 NAND predecode, one NOR2 a row and a word-line driver whose
* pull-down gate floats once the row is released (gate-leakage suppression), its pull-ups on a rail
* VDW cut in standby by a header on BS_N. Ports: A0..A3 (true polarity, from ctrl's address flops)
* WLEN BS_N WL0..WL15 VDD VSS. WL(i) is high only while WLEN is high and A == i. BS_N is hdrdrv's
* buffered header gate (on VDDA, equal to VDD at every corner): high exactly in standby at L1-L3,
* low when selected, in WAKE and in standby at L0; it falls at the start of the WAKE cycle, a cycle
* before the first access. It loads BS_N with 1.0 um of gate. Group 0 = NAND3 of A1/A1B, A0/A0B and
* WLEN: with WLEN low every group-0 line is high, so no row can fire while A moves (A changes only
* while WLEN is low). Group 1 = NAND2 of A3/A3B, A2/A2B, settled before WLEN rises. The timed path
* WLEN -> NAND3 -> NOR2 -> YP (rise) or YN (fall) -> driver sets the sizes; devices that switch only
* while WLEN is low (address pull-ups, P1N's NOR pull-down) stay small. Sized at ss, 1.08 V, -20 C
* against the extracted 17-column word line (34 access gates 0.15/0.16, 29 fF of wire, 15.4 fF of it
* to the paired neighbour word line; benches/rowdec_tt.sp): WLEN to WL at 50% within the 0.35 ns
* budget on both edges (figures in doc/design-notes.md). The group-1 lines settle 0.26 ns after A at
* ss: WLEN must not reach the rows before then. WLEN loads ctrl with four NAND3 inputs (3.6 um NMOS
* + 3.0 um PMOS each) and the WLENB inverter (1.0 + 1.0 um). Junctions: ad = as = W x 0.24 um, pd =
* ps = 2 (W + 0.24 um). All L 0.13 (MPS 0.16 and the header 0.2, reasons beside them), for speed:
* the decoder is on VDD, apart from the array's VDDA supply that the standby row weighs.

* One row: NOR2 of its two predecode lines (active low), then a word-line driver with separate gates
* (the LDLC paper's automatic gate leakage suppression driver): the pull-up PMOS on YP, the
* pull-down NMOS on YN. Released, YN is charged to the full VDD from VDD through MPX and MPS, a PMOS
* pass device that WLB (the word line's local complement) opens only while WL is high; once WL is
* down MPS shuts, YN floats, and the pull-down's own gate current (with the off currents of MDN and
* the bleeder XNBL) discharges it over microseconds to milliseconds. The holder XNH on YP keeps the
* word line low after that. Selected, MDN takes YN low from X together with YP, so the pull-up never
* fights the pull-down. While WLEN is high (WLENB low) MPR ties YN to YP in every row: an unselected
* row's pull-down is recharged at every access, so in operation only a row's first access after a
* long standby finds its paired neighbour (15.4 fF of coupling) held by XNH alone.
* VDW (the drivers' rail, from the header in rowdec) feeds the pull-up XP4 and MPX, and through
* MPX the pass device MPS: in standby these lose their supply. Everything whose output is a static
* gate input in standby stays on VDD: the NOR (X low), YP's inverter (YP high: XP4 off whatever
* VDW does, the holder on) and WLB's inverter (WLB high: MPS off).
.subckt rowdec_row P0N P1N WLENB WL VDW VDD VSS
* NOR2 pull-up: P0N (the WLEN-timed line) on the device at the output, so the series node n1
* is already at VDD through the P1N device when P0N falls; the pair (3.0, 2.0) raises X into
* YP's inverter, MDN and MPX (about 7 um of gate) in about 0.1 ns at ss; the wider P1N device
* loads only the untimed group-1 line.
XP1 n1 P1N VDD VDD sg13_lv_pmos w=3u l=0.13u ad=0.72p as=0.72p pd=6.48u ps=6.48u
XP2 X P0N n1 VDD sg13_lv_pmos w=2u l=0.13u ad=0.48p as=0.48p pd=4.48u ps=4.48u
* NOR2 pull-down: P0N's device starts the word line's end (1.2 for X's 7 um of gate); P1N's
* only holds an unselected row low, so minimum width
XN1 X P0N VSS VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.288p as=0.288p pd=2.88u ps=2.88u
XN2 X P1N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.036p as=0.036p pd=0.78u ps=0.78u
* YP: inverter into the pull-up (4.4), the holder (1.3) and MPR; 1.7 for the rise, the stage
* that is last to go down before the word line rises
XP3 YP X VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.48p as=0.48p pd=4.48u ps=4.48u
XN3 YP X VSS VSS sg13_lv_nmos w=1.7u l=0.13u ad=0.408p as=0.408p pd=3.88u ps=3.88u
* YN low on selection: MDN from X, in parallel with YP's fall (1.0 brings the 3.0 pull-down's
* gate under its threshold before the pull-up opens)
XMDN YN X VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.24p as=0.24p pd=2.48u ps=2.48u
* YN high on release: MPX (on while X is low) and the pass device MPS (on while WLB is low, that
* is while WL is still high) charge the pull-down's gate from VDD as X falls, beside YP rather
* than after it; a PMOS passes the full VDD (R23: a pass that stops at VDD - Vt leaves the fall
* to the holder). MPX 2.0/0.13 and MPS 2.4/0.16 take YN up in about 0.1 ns at ss; MPS's L of
* 0.16 (not 0.13) lowers its off current, the one current that charges a floating YN in standby.
* MPX on VDW: in standby X is low, so MPX is on and MPS's off current into YN (77 nA at ff at a
* full VDS) came from VDD through it; on VDW, MPS's source sinks with the rail and MPS is off
* with its gate above its source
XMPX m2 X VDW VDD sg13_lv_pmos w=2.0u l=0.13u ad=0.48p as=0.48p pd=4.48u ps=4.48u
XMPS YN WLB m2 VDD sg13_lv_pmos w=2.4u l=0.16u ad=0.576p as=0.576p pd=5.28u ps=5.28u
* refresh: YN tied to YP while WLEN is high, in every row: 0.6 brings a decayed gate back up
* while its paired neighbour rises (the first access after a standby; 0.4/0.3 with a 0.7
* holder left that neighbour at 0.19 V at ss and 0.24 V at ff)
XMPR YN WLENB YP VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.144p as=0.144p pd=1.68u ps=1.68u
* WLB, the word line's local complement, skewed low (0.15/0.2 against 0.3) so that MPS stays
* open until the word line is well down; small, since its NMOS leaks at a full VDS in standby
XP5 WLB WL VDD VDD sg13_lv_pmos w=0.15u l=0.2u ad=0.036p as=0.036p pd=0.78u ps=0.78u
XN5 WLB WL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.072p as=0.072p pd=1.08u ps=1.08u
* word-line driver on VDD: 4.4/3.0 drives the 17-column line (about 42 fF) in about 0.08 ns at
* ss on both edges; the pull-down is wider than the old 2:1 ratio because its gate leaks only
* until it decays. XP4 on VDW: off in standby at a full VDS its drain current was rowdec's largest
* (241 nA at ff); with VDW sunk below its gate YP (on VDD) it draws pA
XP4 WL YP VDW VDD sg13_lv_pmos w=4.4u l=0.13u ad=1.056p as=1.056p pd=9.28u ps=9.28u
XN4 WL YN VSS VSS sg13_lv_nmos w=3u l=0.13u ad=0.72p as=0.72p pd=6.48u ps=6.48u
* holder: holds an unselected word line low once YN has decayed; 1.3 with MPR keeps the paired
* neighbour under 0.1 V in the first access after a standby (1.0: 0.1004 V at ff); it also
* helps the word line's fall. Its gate leaks 0.43 of the pull-down's, all the time
XNH WL YP VSS VSS sg13_lv_nmos w=1.3u l=0.13u ad=0.312p as=0.312p pd=3.08u ps=3.08u
* bleeder, always off (gate on VSS): without it the off currents of MPS and MPR hold a floating
* YN at 0.89 V at tt (MDN's off current alone against them); with 3.0 of NMOS off current YN
* settles at 0.37 V at tt and 0.52 V at ff (DC), where the pull-down's gate draws 0.1 pA and
* 4.5 pA (on, it would draw about 0.1 nA and 1 nA); its junction slows the release by a few ps
XNBL YN VSS VSS VSS sg13_lv_nmos w=3u l=0.13u ad=0.72p as=0.72p pd=6.48u ps=6.48u
.ends rowdec_row

* Group-0 predecode gate: Y = NAND(A, B, C), C = WLEN.
.subckt rowdec_nand3 A B C Y VDD VSS
* pull-ups: only WLEN's device times a word line's end (3.0 for four NOR inputs and the wire);
* the address devices act only while WLEN is low, when WLEN's device already holds Y high
XPA Y A VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.072p as=0.072p pd=1.08u ps=1.08u
XPB Y B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.072p as=0.072p pd=1.08u ps=1.08u
XPC Y C VDD VDD sg13_lv_pmos w=3u l=0.13u ad=0.72p as=0.72p pd=6.48u ps=6.48u
* pull-down stack of three: 3.6 each to pull the line (four NOR inputs of 3.2 um and the wire) down
* in about 0.1 ns at ss; WLEN at the output end, so the stack's inner nodes are already low when it
* arrives
XNC Y C m1 VSS sg13_lv_nmos w=3.6u l=0.13u ad=0.864p as=0.864p pd=7.68u ps=7.68u
XNB m1 B m2 VSS sg13_lv_nmos w=3.6u l=0.13u ad=0.864p as=0.864p pd=7.68u ps=7.68u
XNA m2 A VSS VSS sg13_lv_nmos w=3.6u l=0.13u ad=0.864p as=0.864p pd=7.68u ps=7.68u
.ends rowdec_nand3

* Group-1 predecode gate: Y = NAND(A, B). Untimed by WLEN; 1.0 each keeps A to Y near 0.2 ns
* at ss into four NOR inputs (2.15 um each) and the wire.
.subckt rowdec_nand2 A B Y VDD VSS
XPA Y A VDD VDD sg13_lv_pmos w=1.0u l=0.13u ad=0.24p as=0.24p pd=2.48u ps=2.48u
XPB Y B VDD VDD sg13_lv_pmos w=1.0u l=0.13u ad=0.24p as=0.24p pd=2.48u ps=2.48u
XNB Y B m1 VSS sg13_lv_nmos w=1.0u l=0.13u ad=0.24p as=0.24p pd=2.48u ps=2.48u
XNA m1 A VSS VSS sg13_lv_nmos w=1.0u l=0.13u ad=0.24p as=0.24p pd=2.48u ps=2.48u
.ends rowdec_nand2

* Address complements. Group 0 (A0, A1): each complement drives two NAND3 inputs (7.8 um),
* so 1.2/0.6; group 1 (A2, A3): two NAND2 inputs (4 um), 1.0/0.5.
.subckt rowdec_inv0 A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.288p as=0.288p pd=2.88u ps=2.88u
XN Y A VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.144p as=0.144p pd=1.68u ps=1.68u
.ends rowdec_inv0
.subckt rowdec_inv1 A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=1.0u l=0.13u ad=0.24p as=0.24p pd=2.48u ps=2.48u
XN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.12p as=0.12p pd=1.48u ps=1.48u
.ends rowdec_inv1
* header gate buffer. First stage: 0.5 + 0.5 um, the load BS_N's line may take (about 1 um);
* its PMOS is off in standby (BS_N high)
.subckt rowdec_hb1 A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.12p as=0.12p pd=1.48u ps=1.48u
XN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.12p as=0.12p pd=1.48u ps=1.48u
.ends rowdec_hb1
* second stage into XHD's gate (100/0.2, about 0.3 pF): the NMOS times the wake (HG down, VDW
* up within 0.68 ns of BS_N at ss), 2.0; the PMOS only turns XHD off at standby entry
* (untimed), 1.0. Its NMOS is the buffer's main leak in standby (off, HG high)
.subckt rowdec_hb2 A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.24p as=0.24p pd=2.48u ps=2.48u
XN Y A VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.48p as=0.48p pd=4.48u ps=4.48u
.ends rowdec_hb2

.subckt rowdec A0 A1 A2 A3 WLEN BS_N WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12
+ WL13 WL14 WL15 VDD VSS
* drivers' header: XHD from VDD to VDW, the rail of the 16 pull-ups XP4 and of MPX, gate HG = BS_N
* through two inverters (rowdec_hb1, rowdec_hb2). In standby at L1-L3 HG is at VDD, XHD is off and
* VDW sinks until XHD's off current meets the rail's loads (DC: 1.117 V at tt, 1.248 V at ff): XP4
* and MPS then sit with their gates above their sources, and the rail draws what XHD leaks (about 50
* nA at ff, against 318 nA from XP4 and MPS on VDD). Restored when BS_N falls in the WAKE cycle:
* from 0 V (the worst a standby leaves) VDW is within 2% of VDD 0.68 ns after BS_N at ss, inside the
* 3.5 ns before the first WLEN. Only one row fires at a time, so XHD carries one word line's charge.
* Ten fingers of 10/0.2: WLEN to WL at ss 0.345 ns rising, 0.349 falling (0.342, 0.348 with VDD on
* the rail; MPX charges YN from VDW on the fall); at ff the rowdec draws 276 nA in standby. L 0.2,
* not 0.13: this PMOS leaks 4.5x less for 0.7x the drive (100 um at 0.13: 0.344 ns, 314 nA at ff;
* 140 um at 0.2: 0.344 ns, 290 nA; 40 um at 0.13: 0.347 ns). Fingers of 10 um: the model gives a
* single 40 um device a fortieth of the off current of four 10 um fingers.
XBH1 BS_N BSB VDD VSS rowdec_hb1
XBH2 BSB HG VDD VSS rowdec_hb2
XHD VDW HG VDD VDD sg13_lv_pmos w=10u l=0.2u m=10 ad=2.4p as=2.4p pd=20.48u ps=20.48u
* VDW's wire along the 16 rows (45 um at 0.2 fF/um, as the predecode lines)
CVW VDW VSS 9f
XI0 A0 A0B VDD VSS rowdec_inv0
XI1 A1 A1B VDD VSS rowdec_inv0
XI2 A2 A2B VDD VSS rowdec_inv1
XI3 A3 A3B VDD VSS rowdec_inv1
* WLENB for every row's refresh device MPR: 16 gates of 0.6 um and the 45 um line; its fall
* starts every row's refresh
XPE WLENB WLEN VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.24p as=0.24p pd=2.48u ps=2.48u
XNE WLENB WLEN VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.24p as=0.24p pd=2.48u ps=2.48u
CWE WLENB VSS 9f
* group 0: P0N(j) low when WLEN is high and A[1:0] == j
XG0_0 A1B A0B WLEN P0N0 VDD VSS rowdec_nand3
XG0_1 A1B A0  WLEN P0N1 VDD VSS rowdec_nand3
XG0_2 A1  A0B WLEN P0N2 VDD VSS rowdec_nand3
XG0_3 A1  A0  WLEN P0N3 VDD VSS rowdec_nand3
* group 1: P1N(j) low when A[3:2] == j
XG1_0 A3B A2B P1N0 VDD VSS rowdec_nand2
XG1_1 A3B A2  P1N1 VDD VSS rowdec_nand2
XG1_2 A3  A2B P1N2 VDD VSS rowdec_nand2
XG1_3 A3  A2  P1N3 VDD VSS rowdec_nand2
* wire load (design review R19): each predecode line runs along the 16 rows at the cells' row
* pitch of 2.8 um, 45 um, at 0.2 fF/um (as the array's estimated lines): 9 fF until drawn
CP00 P0N0 VSS 9f
CP01 P0N1 VSS 9f
CP02 P0N2 VSS 9f
CP03 P0N3 VSS 9f
CP10 P1N0 VSS 9f
CP11 P1N1 VSS 9f
CP12 P1N2 VSS 9f
CP13 P1N3 VSS 9f
* row i = 4 A[3:2] + A[1:0]
XR0  P0N0 P1N0 WLENB WL0  VDW VDD VSS rowdec_row
XR1  P0N1 P1N0 WLENB WL1  VDW VDD VSS rowdec_row
XR2  P0N2 P1N0 WLENB WL2  VDW VDD VSS rowdec_row
XR3  P0N3 P1N0 WLENB WL3  VDW VDD VSS rowdec_row
XR4  P0N0 P1N1 WLENB WL4  VDW VDD VSS rowdec_row
XR5  P0N1 P1N1 WLENB WL5  VDW VDD VSS rowdec_row
XR6  P0N2 P1N1 WLENB WL6  VDW VDD VSS rowdec_row
XR7  P0N3 P1N1 WLENB WL7  VDW VDD VSS rowdec_row
XR8  P0N0 P1N2 WLENB WL8  VDW VDD VSS rowdec_row
XR9  P0N1 P1N2 WLENB WL9  VDW VDD VSS rowdec_row
XR10 P0N2 P1N2 WLENB WL10 VDW VDD VSS rowdec_row
XR11 P0N3 P1N2 WLENB WL11 VDW VDD VSS rowdec_row
XR12 P0N0 P1N3 WLENB WL12 VDW VDD VSS rowdec_row
XR13 P0N1 P1N3 WLENB WL13 VDW VDD VSS rowdec_row
XR14 P0N2 P1N3 WLENB WL14 VDW VDD VSS rowdec_row
XR15 P0N3 P1N3 WLENB WL15 VDW VDD VSS rowdec_row
.ends rowdec
