* rowdec: Lirsam's row decoder: 2-to-4 NAND predecode, one NOR2 and a two-inverter word-line
* driver a row. Ports: A0..A3 (true polarity, from ctrl's address flops) WLEN WL0..WL15 VDD VSS.
* WL(i) is high only while WLEN is high and A == i.
* Group 0 = NAND3 of A1/A1B, A0/A0B and WLEN: with WLEN low every group-0 line is high, so no
* row can fire while A moves (A changes only while WLEN is low). Group 1 = NAND2 of A3/A3B,
* A2/A2B, settled before WLEN rises. The timed path WLEN -> NAND3 -> NOR2 -> INV -> INV sets
* the sizes; devices that switch only while WLEN is low (address pull-ups, P1N's NOR pull-down)
* stay small.
* Sized at ss, 1.08 V, -20 C against 32 access gates (0.15/0.16) and 10 fF of wire a word line
* (benches/rowdec_tt.sp): WLEN to WL at 50% 0.29 ns rising, 0.31 ns falling (budget 0.35 ns).
* The group-1 lines settle 0.20 ns after A at ss: WLEN must not reach the rows before then.
* WLEN loads ctrl with four NAND3 inputs (2.0 um NMOS + 1.5 um PMOS each: 19 fF of charge
* per volt at tt).
* Junctions: ad = as = W x 0.24 um, pd = ps = 2 (W + 0.24 um). All L 0.13, for speed: the
* decoder is on VDD, apart from the array's VDDA supply that the standby row weighs.

* One row: NOR2 of its two predecode lines (active low), then the word-line driver.
.subckt rowdec_row P0N P1N WL VDD VSS
* NOR2 pull-up: P0N (the WLEN-timed line) on the device at the output, so the series node n1
* is already at VDD through the P1N device when P0N falls; the P1N device is wide (2.0) for a
* low series resistance, which loads only the untimed group-1 line.
XP1 n1 P1N VDD VDD sg13_lv_pmos w=2.0u l=0.13u ad=0.48p as=0.48p pd=4.48u ps=4.48u
XP2 X P0N n1 VDD sg13_lv_pmos w=1.0u l=0.13u ad=0.24p as=0.24p pd=2.48u ps=2.48u
* NOR2 pull-down: P0N's device ends the word line (0.5 for the fall); P1N's only holds an
* unselected row low, so minimum width
XN1 X P0N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.12p as=0.12p pd=1.48u ps=1.48u
XN2 X P1N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.036p as=0.036p pd=0.78u ps=0.78u
* first inverter: stage effort about 3 into the driver's 6 um of gate
XP3 Y X VDD VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.288p as=0.288p pd=2.88u ps=2.88u
XN3 Y X VSS VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.192p as=0.192p pd=2.08u ps=2.08u
* word-line driver on VDD: 4.0/2.0 drives about 25 fF (32 access gates + wire) in 65-80 ps at
* ss, both edges; the 2:1 ratio matches the PMOS's lower drive
XP4 WL Y VDD VDD sg13_lv_pmos w=4.0u l=0.13u ad=0.96p as=0.96p pd=8.48u ps=8.48u
XN4 WL Y VSS VSS sg13_lv_nmos w=2.0u l=0.13u ad=0.48p as=0.48p pd=4.48u ps=4.48u
.ends rowdec_row

* Group-0 predecode gate: Y = NAND(A, B, C), C = WLEN.
.subckt rowdec_nand3 A B C Y VDD VSS
* pull-ups: only WLEN's device times a word line's end (1.5 for four NOR inputs and the wire);
* the address devices act only while WLEN is low, when WLEN's device already holds Y high
XPA Y A VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.072p as=0.072p pd=1.08u ps=1.08u
XPB Y B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.072p as=0.072p pd=1.08u ps=1.08u
XPC Y C VDD VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.36p as=0.36p pd=3.48u ps=3.48u
* pull-down stack of three: 2.0 each to pull the line down in about 80 ps at ss; WLEN at the
* output end, so the stack's inner nodes are already low when it arrives
XNC Y C m1 VSS sg13_lv_nmos w=2.0u l=0.13u ad=0.48p as=0.48p pd=4.48u ps=4.48u
XNB m1 B m2 VSS sg13_lv_nmos w=2.0u l=0.13u ad=0.48p as=0.48p pd=4.48u ps=4.48u
XNA m2 A VSS VSS sg13_lv_nmos w=2.0u l=0.13u ad=0.48p as=0.48p pd=4.48u ps=4.48u
.ends rowdec_nand3

* Group-1 predecode gate: Y = NAND(A, B). Untimed by WLEN; 1.0 each keeps A to Y near 0.2 ns
* at ss into four NOR inputs (2.15 um each) and the wire.
.subckt rowdec_nand2 A B Y VDD VSS
XPA Y A VDD VDD sg13_lv_pmos w=1.0u l=0.13u ad=0.24p as=0.24p pd=2.48u ps=2.48u
XPB Y B VDD VDD sg13_lv_pmos w=1.0u l=0.13u ad=0.24p as=0.24p pd=2.48u ps=2.48u
XNB Y B m1 VSS sg13_lv_nmos w=1.0u l=0.13u ad=0.24p as=0.24p pd=2.48u ps=2.48u
XNA m1 A VSS VSS sg13_lv_nmos w=1.0u l=0.13u ad=0.24p as=0.24p pd=2.48u ps=2.48u
.ends rowdec_nand2

* Address complements. Group 0 (A0, A1): each complement drives two NAND3 inputs (4.6 um),
* so 1.2/0.6; group 1 (A2, A3): two NAND2 inputs (4 um), 1.0/0.5.
.subckt rowdec_inv0 A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=1.2u l=0.13u ad=0.288p as=0.288p pd=2.88u ps=2.88u
XN Y A VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.144p as=0.144p pd=1.68u ps=1.68u
.ends rowdec_inv0
.subckt rowdec_inv1 A Y VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=1.0u l=0.13u ad=0.24p as=0.24p pd=2.48u ps=2.48u
XN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.12p as=0.12p pd=1.48u ps=1.48u
.ends rowdec_inv1

.subckt rowdec A0 A1 A2 A3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13
+ WL14 WL15 VDD VSS
XI0 A0 A0B VDD VSS rowdec_inv0
XI1 A1 A1B VDD VSS rowdec_inv0
XI2 A2 A2B VDD VSS rowdec_inv1
XI3 A3 A3B VDD VSS rowdec_inv1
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
XR0  P0N0 P1N0 WL0  VDD VSS rowdec_row
XR1  P0N1 P1N0 WL1  VDD VSS rowdec_row
XR2  P0N2 P1N0 WL2  VDD VSS rowdec_row
XR3  P0N3 P1N0 WL3  VDD VSS rowdec_row
XR4  P0N0 P1N1 WL4  VDD VSS rowdec_row
XR5  P0N1 P1N1 WL5  VDD VSS rowdec_row
XR6  P0N2 P1N1 WL6  VDD VSS rowdec_row
XR7  P0N3 P1N1 WL7  VDD VSS rowdec_row
XR8  P0N0 P1N2 WL8  VDD VSS rowdec_row
XR9  P0N1 P1N2 WL9  VDD VSS rowdec_row
XR10 P0N2 P1N2 WL10 VDD VSS rowdec_row
XR11 P0N3 P1N2 WL11 VDD VSS rowdec_row
XR12 P0N0 P1N3 WL12 VDD VSS rowdec_row
XR13 P0N1 P1N3 WL13 VDD VSS rowdec_row
XR14 P0N2 P1N3 WL14 VDD VSS rowdec_row
XR15 P0N3 P1N3 WL15 VDD VSS rowdec_row
.ends rowdec
