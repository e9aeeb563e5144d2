* ctrl: Lirsam's control block: clock buffer, input flops, the access decision, and the
* self-timed chain (word-line enable, precharge release, sense enable, write enable) timed by a
* replica bitline.
*
* Ports: CLK RST_N CE WE CS A0..A3 D0..D15 ARM PCH_EN
*        -> WLEN PCH_N SAE WEN AQ0..AQ3 DQ0..DQ15, supplies VDD VDDA VSS.
*
* Access rule (architecture, "Macro ports"): a request at edge k is carried out only if
* CE(k) = CS(k) = CS(k-1) = 1 and ARM = 1. CS(k-1) is this block's own flop; the decision
* GO = CE . CS . CS(k-1) . ARM is formed from the settled inputs before edge k and held from edge k
* by a latch, as are A, D and WE: input latches, transparent while CLK is low and closed by its
* rising edge, all on one buffered clock. (Edge flops here cost the kit flop's clock-to-Q, 0.5 ns at
* ss, -20 C, on the access path; see the design notes.) ARM is the sequencer's steady permission:
* it rises after the wake edge (where CS(k-1) = 0) or, leaving reset with CS held high, after an
* edge whose GO latch is already closed; it falls after an edge where CS(k) = 0. In each case GO is
* 0 or latched, and ARM has settled long before the latch opens at CLK's falling edge. RST_N clears
* the CS(k-1) flop and the GO
* latch, so the first access after reset needs one whole selected cycle (second review, case 3).
*
* Sequence of one access (all from CLK's rising edge):
*   CLKD = CLKB two gates later, after the input latches have closed
*   precharge off (PCH_N high) at CLKB . GO, three gates ahead of ACT, so it is off before any word
*                                 line rises (design review R7); back on only after CLK's fall and
*                                 SAE's fall
*   ACT  = CLKB . CLKD . GO     : access window opens; CLKB ends it at CLK's fall, before the
*                                 latches open again
*   WLEN = ACT . /DONE . /(RRI . /WE) : word line through rowdec (and the replica word line, here)
*   RRI  : a read's end, a skewed inverter on the replica bitline: ends a read's word line early
*   DONE : writes only: set when the replica bitline has fallen to about VDD/2, cleared when ACT
*          falls (CLK low). It ends a write's word line as in the first cut
*   DONED: DONE plus a few gates; ends the write drive after the word line has fallen
*   SAE  = ACT . /WE . RRI . /RWL: the sense amplifiers fire only once the replica word line has
*          fallen through VDD/2 (R8, R23), on floating bitlines, and let go at CLK's fall
*   WEN  = ACT . /DONED . WE
* Timing of a read, from CLK's rise (one read of word 0 in the read bench's deck, tt, 27 C, working
* tree of 2026-12-25 11:25): PCH_N 0.36 ns, WL 0.57 ns, WL falls 1.00 ns, SAE 1.15 ns, ACT falls
* 2.22 ns. Read bench (`signoff sim signoff/lirsam.toml read --corner tt --at temp=27`, and ss at
* -20 C, on the extracted column, commit d02e2d5 of 2026-12-25 13:00, the replica at 8 cells): WL
* after PCH_N 0.25 ns (ss 0.41), ACT's fall after SAE 1.13 ns (ss 0.61), split at SAE 854 mV
* (ss 758). The data latches are clocked only for writes (DCLK), which saves their clock
* energy. With SAE armed by RWL's own fall (R23; read bench at tt, 27 C, 2026-12-26, extracted
* column): access 1.579 ns, split at SAE 817 mV, SAE 0.181 ns after the last word line fell
* through VDD/2, ACT's fall 1.045 ns after SAE, WL after PCH_N 0.268 ns.
* Standby (R27): RBL is parked at VSS while ARM and PCH_EN are low and restored by the precharge
* in the wake cycle (below, XPK1/XPK2), so no gate input of this block sits between the rails.
* Latches and the flop are the kit's sg13g2_dlhq_1, sg13g2_dlhrq_1 and sg13g2_dfrbp_1 (transistor
* netlists from the kit). Other gates are drawn here
* as the small subcircuits below. Junctions of the gates: ad = as = W x 0.34 um, as the kit's cells.


* --- gates of this block (NMOS wn, PMOS wp; L 0.13) ---
.subckt ctrl_inv A Y VDD VSS wn=0.74u wp=1.12u
XP Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*(wp+0.34e-6)} ps={2*(wp+0.34e-6)}
XN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*(wn+0.34e-6)} ps={2*(wn+0.34e-6)}
.ends ctrl_inv
.subckt ctrl_nand2 A B Y VDD VSS wn=0.74u wp=1.12u
XPA Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*(wp+0.34e-6)} ps={2*(wp+0.34e-6)}
XPB Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*(wp+0.34e-6)} ps={2*(wp+0.34e-6)}
XNA Y A N1 VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*(wn+0.34e-6)} ps={2*(wn+0.34e-6)}
XNB N1 B VSS VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*(wn+0.34e-6)} ps={2*(wn+0.34e-6)}
.ends ctrl_nand2
.subckt ctrl_nor2 A B Y VDD VSS wn=0.74u wp=2.24u
XPA N1 A VDD VDD sg13_lv_pmos w={wp} l=0.13u ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*(wp+0.34e-6)} ps={2*(wp+0.34e-6)}
XPB Y B N1 VDD sg13_lv_pmos w={wp} l=0.13u ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*(wp+0.34e-6)} ps={2*(wp+0.34e-6)}
XNA Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*(wn+0.34e-6)} ps={2*(wn+0.34e-6)}
XNB Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*(wn+0.34e-6)} ps={2*(wn+0.34e-6)}
.ends ctrl_nor2
.subckt ctrl_nand3 A B C Y VDD VSS wn=1.1u wp=1.12u
XPA Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*(wp+0.34e-6)} ps={2*(wp+0.34e-6)}
XPB Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*(wp+0.34e-6)} ps={2*(wp+0.34e-6)}
XPC Y C VDD VDD sg13_lv_pmos w={wp} l=0.13u ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*(wp+0.34e-6)} ps={2*(wp+0.34e-6)}
XNA Y A N1 VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*(wn+0.34e-6)} ps={2*(wn+0.34e-6)}
XNB N1 B N2 VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*(wn+0.34e-6)} ps={2*(wn+0.34e-6)}
XNC N2 C VSS VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*(wn+0.34e-6)} ps={2*(wn+0.34e-6)}
.ends ctrl_nand3
* WLEN's gate: Y = not(A + B + C . D). PMOS: A at the output (the last to arrive on the rise),
* then B, then C || D at VDD; NMOS: A || B || (C - D in series, twice as wide)
.subckt ctrl_wlen A B C D Y VDD VSS wn=0.74u wp=3.36u
XPC N2 C VDD VDD sg13_lv_pmos w={wp} l=0.13u ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*(wp+0.34e-6)} ps={2*(wp+0.34e-6)}
XPD N2 D VDD VDD sg13_lv_pmos w={wp} l=0.13u ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*(wp+0.34e-6)} ps={2*(wp+0.34e-6)}
XPB N1 B N2 VDD sg13_lv_pmos w={wp} l=0.13u ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*(wp+0.34e-6)} ps={2*(wp+0.34e-6)}
XPA Y A N1 VDD sg13_lv_pmos w={wp} l=0.13u ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*(wp+0.34e-6)} ps={2*(wp+0.34e-6)}
XNA Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*(wn+0.34e-6)} ps={2*(wn+0.34e-6)}
XNB Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*(wn+0.34e-6)} ps={2*(wn+0.34e-6)}
XNC Y C N3 VSS sg13_lv_nmos w={2*wn} l=0.13u ad={wn*0.68e-6} as={wn*0.68e-6} pd={2*(2*wn+0.34e-6)} ps={2*(2*wn+0.34e-6)}
XND N3 D VSS VSS sg13_lv_nmos w={2*wn} l=0.13u ad={wn*0.68e-6} as={wn*0.68e-6} pd={2*(2*wn+0.34e-6)} ps={2*(2*wn+0.34e-6)}
.ends ctrl_wlen
* AOI21: Y = not(A . B + C)
.subckt ctrl_aoi21 A B C Y VDD VSS wn=1.48u wp=2.24u
XPA N1 A VDD VDD sg13_lv_pmos w={wp} l=0.13u ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*(wp+0.34e-6)} ps={2*(wp+0.34e-6)}
XPB N1 B VDD VDD sg13_lv_pmos w={wp} l=0.13u ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*(wp+0.34e-6)} ps={2*(wp+0.34e-6)}
XPC Y C N1 VDD sg13_lv_pmos w={wp} l=0.13u ad={wp*0.34e-6} as={wp*0.34e-6} pd={2*(wp+0.34e-6)} ps={2*(wp+0.34e-6)}
XNA Y A N2 VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*(wn+0.34e-6)} ps={2*(wn+0.34e-6)}
XNB N2 B VSS VSS sg13_lv_nmos w={wn} l=0.13u ad={wn*0.34e-6} as={wn*0.34e-6} pd={2*(wn+0.34e-6)} ps={2*(wn+0.34e-6)}
XNC Y C VSS VSS sg13_lv_nmos w={wn*0.5} l=0.13u ad={wn*0.17e-6} as={wn*0.17e-6} pd={2*(wn*0.5+0.34e-6)} ps={2*(wn*0.5+0.34e-6)}
.ends ctrl_aoi21

* rowdec's predecode NAND3 (same devices as rowdec_nand3), for the replica word line
.subckt ctrl_rnand3 A B C Y VDD VSS
XPA Y A VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.072p as=0.072p pd=1.08u ps=1.08u
XPB Y B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.072p as=0.072p pd=1.08u ps=1.08u
XPC Y C VDD VDD sg13_lv_pmos w=3u l=0.13u ad=0.72p as=0.72p pd=6.48u ps=6.48u
XNC Y C m1 VSS sg13_lv_nmos w=3.6u l=0.13u ad=0.864p as=0.864p pd=7.68u ps=7.68u
XNB m1 B m2 VSS sg13_lv_nmos w=3.6u l=0.13u ad=0.864p as=0.864p pd=7.68u ps=7.68u
XNA m2 A VSS VSS sg13_lv_nmos w=3.6u l=0.13u ad=0.864p as=0.864p pd=7.68u ps=7.68u
.ends ctrl_rnand3
* rowdec's row (same devices as rowdec_row): NOR2, YP's inverter, the pull-down gate YN (MDN on
* selection; MPX and the pass PMOS MPS on release; MPR's refresh while WLEN is high), WLB, the
* driver with separate gates, the holder and the bleeder. Their reasons are in rowdec.sp. VDW is
* the pull-ups' rail (XP4, MPX), as in rowdec_row.
.subckt ctrl_rrow P0N P1N WLENB WL VDW VDD VSS
XP1 n1 P1N VDD VDD sg13_lv_pmos w=3u l=0.13u ad=0.72p as=0.72p pd=6.48u ps=6.48u
XP2 X P0N n1 VDD sg13_lv_pmos w=2u l=0.13u ad=0.48p as=0.48p pd=4.48u ps=4.48u
XN1 X P0N VSS VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.288p as=0.288p pd=2.88u ps=2.88u
XN2 X P1N VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.036p as=0.036p pd=0.78u ps=0.78u
XP3 YP X VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.48p as=0.48p pd=4.48u ps=4.48u
XN3 YP X VSS VSS sg13_lv_nmos w=1.7u l=0.13u ad=0.408p as=0.408p pd=3.88u ps=3.88u
XMDN YN X VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.24p as=0.24p pd=2.48u ps=2.48u
XMPX m2 X VDW VDD sg13_lv_pmos w=2.0u l=0.13u ad=0.48p as=0.48p pd=4.48u ps=4.48u
XMPS YN WLB m2 VDD sg13_lv_pmos w=2.4u l=0.16u ad=0.576p as=0.576p pd=5.28u ps=5.28u
XMPR YN WLENB YP VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.144p as=0.144p pd=1.68u ps=1.68u
XP5 WLB WL VDD VDD sg13_lv_pmos w=0.15u l=0.2u ad=0.036p as=0.036p pd=0.78u ps=0.78u
XN5 WLB WL VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.072p as=0.072p pd=1.08u ps=1.08u
XP4 WL YP VDW VDD sg13_lv_pmos w=4.4u l=0.13u ad=1.056p as=1.056p pd=9.28u ps=9.28u
XN4 WL YN VSS VSS sg13_lv_nmos w=3u l=0.13u ad=0.72p as=0.72p pd=6.48u ps=6.48u
XNH WL YP VSS VSS sg13_lv_nmos w=1.3u l=0.13u ad=0.312p as=0.312p pd=3.08u ps=3.08u
XNBL YN VSS VSS VSS sg13_lv_nmos w=3u l=0.13u ad=0.72p as=0.72p pd=6.48u ps=6.48u
.ends ctrl_rrow

.subckt ctrl CLK RST_N CE WE CS A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 ARM PCH_EN WLEN PCH_N SAE WEN AQ0 AQ1 AQ2 AQ3 DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DQ7 DQ8 DQ9 DQ10 DQ11 DQ12 DQ13 DQ14 DQ15 VDD VDDA VSS
* clock buffer: 21 latch gate pins and one flop clock (about 2 fF each) plus ACT's gates: the
* 1x-4x pair gives CLKB; CLKBN (the latches' gate, high while CLK is low) is one more 4x stage.
XCK1 CLK CLKN VDD VSS ctrl_inv
XCK2 CLKN CLKB VDD VSS ctrl_inv wn=2.96u wp=4.48u
* CLKBN: 2x, since the data latches moved to DCLK it drives 6 latch gate pins
XCK3 CLKB CLKBN VDD VSS ctrl_inv wn=1.48u wp=2.24u
* input latches (transparent while CLK is low): address, data, write enable
XLA0 AQ0 A0 CLKBN VDD VSS sg13g2_dlhq_1
XLA1 AQ1 A1 CLKBN VDD VSS sg13g2_dlhq_1
XLA2 AQ2 A2 CLKBN VDD VSS sg13g2_dlhq_1
XLA3 AQ3 A3 CLKBN VDD VSS sg13g2_dlhq_1
XLD0 DQ0 D0 DCLK VDD VSS sg13g2_dlhq_1
XLD1 DQ1 D1 DCLK VDD VSS sg13g2_dlhq_1
XLD2 DQ2 D2 DCLK VDD VSS sg13g2_dlhq_1
XLD3 DQ3 D3 DCLK VDD VSS sg13g2_dlhq_1
XLD4 DQ4 D4 DCLK VDD VSS sg13g2_dlhq_1
XLD5 DQ5 D5 DCLK VDD VSS sg13g2_dlhq_1
XLD6 DQ6 D6 DCLK VDD VSS sg13g2_dlhq_1
XLD7 DQ7 D7 DCLK VDD VSS sg13g2_dlhq_1
XLD8 DQ8 D8 DCLK VDD VSS sg13g2_dlhq_1
XLD9 DQ9 D9 DCLK VDD VSS sg13g2_dlhq_1
XLD10 DQ10 D10 DCLK VDD VSS sg13g2_dlhq_1
XLD11 DQ11 D11 DCLK VDD VSS sg13g2_dlhq_1
XLD12 DQ12 D12 DCLK VDD VSS sg13g2_dlhq_1
XLD13 DQ13 D13 DCLK VDD VSS sg13g2_dlhq_1
XLD14 DQ14 D14 DCLK VDD VSS sg13g2_dlhq_1
XLD15 DQ15 D15 DCLK VDD VSS sg13g2_dlhq_1
XLWE WEQ WE CLKBN VDD VSS sg13g2_dlhq_1
* data latches' gate DCLK = CLKBN . WE (the pin, which settles with D while CLK is low): a read
* leaves them closed, which saves their clock energy (about 0.3 pJ a read at tt, design review
* R9). DCLK falls one gate after CLKB rises, as CLKBN does, so the data latches close as before.
* NOR with a 2x pull-down for 16 gate pins (its closing edge); the opening edge is untimed
XWR WE WERB VDD VSS ctrl_inv wn=0.3u wp=0.45u
XDG CLKB WERB DCLK VDD VSS ctrl_nor2 wn=1.48u wp=2.96u
XWEI WEQ WEB VDD VSS ctrl_inv
* CS(k-1): an edge flop on CLKB, cleared by RST_N; before edge k it holds CS(k-1)
XFCSD CSDQ CSDN CLKB CS RST_N VDD VSS sg13g2_dfrbp_1
* access decision GO = CE(k) . CS(k) . CS(k-1) . ARM, latched (and cleared by RST_N)
XG1 CE CS G1 VDD VSS ctrl_nand2
XG2 CSDQ ARM G2 VDD VSS ctrl_nand2
XG3 G1 G2 GOD VDD VSS ctrl_nor2
XLGO GO GOD CLKBN RST_N VDD VSS sg13g2_dlhrq_1
* CLKD: CLKB two inverters later, so that ACT opens only after the latches have closed
XDL1 CLKB DL1 VDD VSS ctrl_inv
XDL2 DL1 CLKD VDD VSS ctrl_inv
* access window
* ACTB drives ACT's inverter, DONE's clearing NOR and WLEN's NOR3 (6.72 um of PMOS gate): 3x
XAC1 CLKB CLKD GO ACTB VDD VSS ctrl_nand3 wn=3.3u wp=3.36u
XAC2 ACTB ACT VDD VSS ctrl_inv
* DONE: NOR latch, set by the replica sense RSENSE, cleared while ACTB is high. It ends a write's
* word line (the write keeps the word-line width it had before the read was made faster)
XDN1 ACTB DONEB DONE VDD VSS ctrl_nor2 wn=0.74u wp=2.96u
XDN2 RSENSE DONE DONEB VDD VSS ctrl_nor2
* word-line enable WLEN = ACT . /DONE . /(RRI . /WE): drives rowdec's predecode NAND3 gates (4 of
* them) and the replica path. RRI (a read's early end, one skewed inverter from the replica
* bitline) skips the DONE latch's two NOR stages; a write's word line still ends at DONE, as
* before. ACTB's PMOS sits at the output (the last to arrive on the rise); 6.72 um in a stack of
* three pulls up as the 4.48 um pair of the first cut did
XWE1 ACTB DONE RRI WEB WLEN VDD VSS ctrl_wlen wn=2.2u wp=6.72u
* DONED: DONE through four inverters (about 4 gate delays): the write drive ends only after the
* word line (rowdec: 4 gates after WLEN) has fallen
XDD1 DONE DD1 VDD VSS ctrl_inv wn=0.3u wp=0.45u
XDD2 DD1 DD2 VDD VSS ctrl_inv wn=0.3u wp=0.45u
XDD3 DD2 DD3 VDD VSS ctrl_inv wn=0.3u wp=0.45u
XDD4 DD3 DONED VDD VSS ctrl_inv wn=0.3u wp=0.45u
XDD5 DONED DONEDB VDD VSS ctrl_inv
* ACC = ACT . /DONED: write drive on inside it
XAW1 ACT DONEDB ACCB VDD VSS ctrl_nand2
XAW2 ACCB ACC VDD VSS ctrl_inv
* Precharge off (PCH_N high) from CLKB . GO, three gates before ACT, so that it is off before any
* word line rises (design review R7: with PCH_N from ACT it rose 0.11 ns after WL0 at tt), until
* CLK falls, and while SAE is high: the precharge returns only after the sense amplifier has let
* go of the floating bitlines, so its reset kick (up, as large as the kick down at SAE's rise)
* does not land on bitlines that the precharge has already restored (R8: 1.45 V at tt).
* POFFB = not(CLKB . GO + SAE); PCH_N = not(PCH_EN . POFFB): PCH_N low = precharge only when
* the sequencer enables it. Load: 16 prech cells (3 gates each) + replica precharge + wire, so a
* 2x AOI, then the first cut's 1x NAND2, a 2x and a 3x inverter: prech's gates on PCH_N are now
* 0.27 um2 a column (two 0.4/0.2 precharge PMOS and its local inverter), against 0.57 in the first
* cut, whose 6x last stage is halved (the driver's own load and energy, design review R9)
XPO1 CLKB GO SAE POFFB VDD VSS ctrl_aoi21
XPC1 PCH_EN POFFB PCX VDD VSS ctrl_nand2
XPC2 PCX PCXB VDD VSS ctrl_inv wn=1.48u wp=2.24u
XPC3 PCXB PCH_N VDD VSS ctrl_inv wn=2.22u wp=3.36u
* WEN = ACC . WE(k): 16 write drivers
XWN1 ACC WEQ WENB VDD VSS ctrl_nand2
XWN2 WENB WEN VDD VSS ctrl_inv wn=2.96u wp=4.48u
* SAE = ACT . /WE(k) . RRI . /RWL: a read's sense amplifiers fire only once the replica word line
* (the same gate chain as the rows) has fallen through VDD/2, so the input pair's kickback never
* meets an open cell (design review R8), and fall with ACT at CLK's fall. RWLN is RWL through an
* inverter whose threshold is VDD/2 (0.74/1.12: 0.606 V at tt, DC sweep), so SAE is armed by the
* replica word line's own fall, whatever the driver's fall time (R23); it was armed by RWLB, the
* driver's input, one gate before RWL falls, which a slower driver fall would have made early.
* ACTR = ACT . /WE is settled long before the replica fires.
* Load: 16 x 3.7 um of sense-amplifier gate (tail, reset and SAEB inverter) plus wire, about
* 70 fF: a 3x NAND3 then an 8x inverter (the first cut's 4x and 16x into 100 fF; 12x saved about
* 0.1 pJ a read at tt with the smaller sense amplifier; 8x and 3x save the driver's own gate and
* drain charge again (design review R9), at a slower SAE edge that the window has room for)
XSR1 ACT WEB ACTRB VDD VSS ctrl_nand2
XSR2 ACTRB ACTR VDD VSS ctrl_inv
* RWL's detector: about 2 um of gate on RWL, beside its 34 access gates and wire
XRWI RWL RWLN VDD VSS ctrl_inv
XSE1 RWLN RRID ACTR SAEB VDD VSS ctrl_nand3 wn=3.3u wp=3.36u
XSE2 SAEB SAE VDD VSS ctrl_inv wn=5.92u wp=8.96u
*
* --- replica: a word-line path and a bitline like the array's, read by a '0' in 8 cells ---
* replica word line: the same gates as one row of rowdec, device for device (ctrl_rnand3,
* ctrl_rrow below: rowdec's predecode NAND3 and row), its unused inputs tied on, loaded as a
* real row: RP carries the three other rows' NOR inputs of a predecode line and its wire, RWL this
* replica's 8 cells, a dummy row load and the word line's wire. With ctrl's own gates here the
* replica word line fell 0.06 ns after WL0 at tt, which SAE (timed from it) must not do late
XRW1 VDD VDD WLEN RP VDD VSS ctrl_rnand3
* three NOR inputs (3.2 um of gate each, about 10 fF) and the 9 fF of a predecode line's wire
CRP RP VSS 19f
* RWLENB for the replica row's refresh device: rowdec's WLENB inverter (1.0/1.0), loaded as
* rowdec's line (15 more refresh gates of 0.6 um, about 10 fF, and 9 fF of wire)
XRWE1 WLEN RWLENB VDD VSS ctrl_inv wn=1u wp=1u
CRWE RWLENB VSS 19f
* the replica row's pull-up rail on VDD: rowdec's rows take theirs through the drivers' header
* (100 um on BS_N, 5 ps of a word line's rise at ss), which ctrl has no BS_N to copy; so the
* replica word line rises up to 5 ps before a real one at ss, which SAE's margin over the last
* word line's fall (row read_sae_after_wl) and the split at SAE (over 700 mV) absorb. Its own
* pull-up then leaks at a full VDS in standby (one driver's share, under 16 nA at ff)
XRW2 RP VSS RWLENB RWL VDD VDD VSS ctrl_rrow
* the word line's wire (8 fF), as the array's
CRWL RWL VSS 8f
* replica bitline RBL: 8 half-cells that read a '0' (inverter input tied high, so their node is
* held low: access plus driver in series, as a real cell) pull it down 8x faster than a real
* cell pulls its bitline (the first cut's 4: RRI now trips sooner, so the word line closes at a
* lower split, which saves the bitlines' restore energy (design review R9) and gives the window
* back at ss), and the sense inverter flips near VDD/2.
* The four added cells (XRC4-XRC7) take /WE(k) as their inverter input: in a write their node is
* high and they do not pull, so RBL falls as with the first cut's 4 cells and a write's word line,
* ended by DONE from RBL, keeps its width (it would otherwise have ended sooner). WE(k) settles
* while CLK is low, before the replica word line rises. The aim was a real bitline
* fallen by about (VDD/2)/4; measured, the split at SAE is 1.0-1.2 V at every corner (read bench),
* since the replica's latency exceeds the light bitlines' discharge time (design notes).
* 8 more half-cells, word line off, give the bitline the array's 16 junctions; prech gives it the
* array's precharge.
XRC0 VDD RZ0 RBL RWL VDDA VDDA VSS bitcell_half
XRC1 VDD RZ1 RBL RWL VDDA VDDA VSS bitcell_half
XRC2 VDD RZ2 RBL RWL VDDA VDDA VSS bitcell_half
XRC3 VDD RZ3 RBL RWL VDDA VDDA VSS bitcell_half
XRC4 WEB RZ4 RBL RWL VDDA VDDA VSS bitcell_half
XRC5 WEB RZ5 RBL RWL VDDA VDDA VSS bitcell_half
XRC6 WEB RZ6 RBL RWL VDDA VDDA VSS bitcell_half
XRC7 WEB RZ7 RBL RWL VDDA VDDA VSS bitcell_half
XRC8 VDD RZ8 RBL VSS VDDA VDDA VSS bitcell_half
XRC9 VDD RZ9 RBL VSS VDDA VDDA VSS bitcell_half
XRC10 VDD RZ10 RBL VSS VDDA VDDA VSS bitcell_half
XRC11 VDD RZ11 RBL VSS VDDA VDDA VSS bitcell_half
XRC12 VDD RZ12 RBL VSS VDDA VDDA VSS bitcell_half
XRC13 VDD RZ13 RBL VSS VDDA VDDA VSS bitcell_half
XRC14 VDD RZ14 RBL VSS VDDA VDDA VSS bitcell_half
XRC15 VDD RZ15 RBL VSS VDDA VDDA VSS bitcell_half
* dummy row load on RWL: the 26 other access gates a real word line carries (34 in all: 17 columns) (half-cells on a
* bitline held at VDDA by the dummy precharge; their inputs are low, so their nodes sit at VDDA
* and they draw nothing)
XRD0 VSS RDZ0 RBLB RWL VDDA VDDA VSS bitcell_half
XRD1 VSS RDZ1 RBLB RWL VDDA VDDA VSS bitcell_half
XRD2 VSS RDZ2 RBLB RWL VDDA VDDA VSS bitcell_half
XRD3 VSS RDZ3 RBLB RWL VDDA VDDA VSS bitcell_half
XRD4 VSS RDZ4 RBLB RWL VDDA VDDA VSS bitcell_half
XRD5 VSS RDZ5 RBLB RWL VDDA VDDA VSS bitcell_half
XRD6 VSS RDZ6 RBLB RWL VDDA VDDA VSS bitcell_half
XRD7 VSS RDZ7 RBLB RWL VDDA VDDA VSS bitcell_half
XRD8 VSS RDZ8 RBLB RWL VDDA VDDA VSS bitcell_half
XRD9 VSS RDZ9 RBLB RWL VDDA VDDA VSS bitcell_half
XRD10 VSS RDZ10 RBLB RWL VDDA VDDA VSS bitcell_half
XRD11 VSS RDZ11 RBLB RWL VDDA VDDA VSS bitcell_half
XRD12 VSS RDZ12 RBLB RWL VDDA VDDA VSS bitcell_half
XRD13 VSS RDZ13 RBLB RWL VDDA VDDA VSS bitcell_half
XRD14 VSS RDZ14 RBLB RWL VDDA VDDA VSS bitcell_half
XRD15 VSS RDZ15 RBLB RWL VDDA VDDA VSS bitcell_half
XRD16 VSS RDZ16 RBLB RWL VDDA VDDA VSS bitcell_half
XRD17 VSS RDZ17 RBLB RWL VDDA VDDA VSS bitcell_half
XRD18 VSS RDZ18 RBLB RWL VDDA VDDA VSS bitcell_half
XRD19 VSS RDZ19 RBLB RWL VDDA VDDA VSS bitcell_half
XRD20 VSS RDZ20 RBLB RWL VDDA VDDA VSS bitcell_half
XRD21 VSS RDZ21 RBLB RWL VDDA VDDA VSS bitcell_half
XRD22 VSS RDZ22 RBLB RWL VDDA VDDA VSS bitcell_half
XRD23 VSS RDZ23 RBLB RWL VDDA VDDA VSS bitcell_half
XRD24 VSS RDZ24 RBLB RWL VDDA VDDA VSS bitcell_half
XRD25 VSS RDZ25 RBLB RWL VDDA VDDA VSS bitcell_half
XRP RBL RBLB PCH_N VSS VDDA VSS prech
* RBL parked at VSS in standby (design review R27): with the precharge off RBL used to float and
* settle between the rails (0.33 V at tt), the input of RRI's skewed inverter and of RSENSE, which
* then drew 108 nA from VDD at tt (ctrl alone; 238 nA in the whole macro's standby deck). Two
* NMOS in series, on only while G2 = not(CS(k-1) . ARM) (no access can be granted) and PCX =
* not(PCH_EN . POFFB) (the precharge is off) are both high: in standby (ARM = PCH_EN = 0) and in
* no other state. In reset PCH_EN is 1 and POFFB 1, so PCX is 0 and the pair never fights the
* precharge; in an access G2 is 0 from the wake cycle on, so the pair is off while RBL times the
* read. Parked low, not high: at VSS the replica cells' access devices see no drain voltage
* (their nodes are low), while at VDDA they would leak from VDDA, which the standby ratio weighs;
* only the off replica precharge PMOS leaks, with the full VDDA across it. The wake edge raises
* PCH_EN: PCX falls, the pair lets go and the precharge restores RBL within the wake cycle, before
* the first edge that can carry an access. PCX's device at RBL, G2's at VSS: with G2's device
* at RBL and the replica row copying rowdec's new row, the whole macro's standby operating point
* at ss, -20 C did not converge (gmin and source stepping failed after 24 CPU-minutes, function
* bench, CI run of commit 312c086), where this order converges in 22 CPU-s (the same deck; the
* order does not change what the pair does). PCX's edges now couple into RBL through XPK1's
* 0.15 um gate overlap, about 0.05 fF against RBL's 20 fF: under 3 mV. Minimum devices: they
* only hold RBL against the precharge's off current and pull 20 fF down once at standby entry;
* their junction adds 0.1 fF to RBL.
XPK1 RBL PCX RPK VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XPK2 RPK G2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* RBL wire as a real bitline (3 fF) plus the sense amplifier's and write driver's 2 fF
CRBL RBL VSS 5f
* replica sense for DONE, writes only: RSENSE = /RBL . WE(k), a NOR2 with a threshold near VDD/2
* (NMOS against a 2.24 um series PMOS pair, as the first cut's 1.48/2.24 inverter). In a read RRI
* ends the word line and DONE stays low, which saves the DONE chain's energy. NMOS 1.0 (was 0.74):
* a slightly lower threshold, since with the replica's new precharge (smaller junctions) RBL fell a
* little sooner and a write's word line was 7 ps shorter at sf (write bench, --samples 0: 0.785
* against 0.792 ns before; 0.7925 ns with this NMOS, slowest flip 0.338 ns)
XRS RBL WEB RSENSE VDD VSS ctrl_nor2 wn=1.0u wp=2.24u
* read sense RRI = /RBL: an inverter skewed high (PMOS 2.24 against NMOS 0.3) so that it trips
* early, while RBL is still well above VDD/2; it ends a read's word line through WLEN's gate and
* arms SAE. Drives about 12 um of gate
XRR1 RBL RRI VDD VSS ctrl_inv wn=0.6u wp=4.48u
* RRID: RRI through two small inverters for SAE's gate, off RRI's timed load (SAE waits for RWLN)
XRR2 RRI RRIB VDD VSS ctrl_inv
XRR3 RRIB RRID VDD VSS ctrl_inv
.ends ctrl
