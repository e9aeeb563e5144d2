* lirsam: the macro's transistors (top cell). Ports: the architecture's macro ports except RDY,
* REP_EN and REP_COL, plus the sequencer's outputs ARM PCH_EN BS_N_I DCL_N1_I DCL_N2_I DCL_N3_I
* KILL0..KILL16 SH1..SH16.
* The sequencer (rtl/seq.sv) is synthesised logic beside this netlist: it reads CLK RST_N CS LVL
* REP_EN REP_COL, drives those nets and the macro's RDY pin. In simulation it is cosimulated
* (benches/). KILLi and SHi drive VDDA-side gates (the column's cut-off and precharge supply)
* from the sequencer's VDD: VDD must equal VDDA (it does at every corner of the specification; a
* lower VDD would need level shifters on KILL).
* Not a leaf cell: the decks include it (with array). The columns' VM pieces are inner nets VM0..VM16.
* Estimated wire (design review R19; until these blocks are drawn), 0.2 fF/um as in the array:
* WLEN and AQ0..AQ3 from ctrl to the row decoder's predecode, 50 um each (the decoder's height, 16
* rows at the cell pair's 5.6 um over two, plus its foot): 10 fF; the sequencer's outputs to ctrl and
* hdrdrv, 60 um each (the routed sequencer's die is 60.8 um wide): 12 fF; KILLi and SHi from the
* sequencer to column i, 60 um plus (i + 1) column pitches of 5.72 um.
.subckt lirsam VDD VDDA VSS CLK RST_N CS CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 ARM PCH_EN BS_N_I DCL_N1_I DCL_N2_I DCL_N3_I KILL0 KILL1 KILL2 KILL3 KILL4 KILL5 KILL6 KILL7 KILL8 KILL9 KILL10 KILL11 KILL12 KILL13 KILL14 KILL15 KILL16 SH1 SH2 SH3 SH4 SH5 SH6 SH7 SH8 SH9 SH10 SH11 SH12 SH13 SH14 SH15 SH16
XCTRL CLK RST_N CE WE CS A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 ARM PCH_EN WLEN PCH_N SAE WEN AQ0 AQ1 AQ2 AQ3 DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DQ7 DQ8 DQ9 DQ10 DQ11 DQ12 DQ13 DQ14 DQ15 VDD VDDA VSS ctrl
XDEC AQ0 AQ1 AQ2 AQ3 WLEN BS_N WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS rowdec
XHD BS_N_I DCL_N1_I DCL_N2_I DCL_N3_I BS_N DCL_N1 DCL_N2 DCL_N3 VDDA VSS hdrdrv
XARR VDD VDDA VSS WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_N WEN SAE DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DQ7 DQ8 DQ9 DQ10 DQ11 DQ12 DQ13 DQ14 DQ15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 BS_N DCL_N1 DCL_N2 DCL_N3 KILL0 KILL1 KILL2 KILL3 KILL4 KILL5 KILL6 KILL7 KILL8 KILL9 KILL10 KILL11 KILL12 KILL13 KILL14 KILL15 KILL16 SH1 SH2 SH3 SH4 SH5 SH6 SH7 SH8 SH9 SH10 SH11 SH12 SH13 SH14 SH15 SH16 VM0 VM1 VM2 VM3 VM4 VM5 VM6 VM7 VM8 VM9 VM10 VM11 VM12 VM13 VM14 VM15 VM16 array
* wire: 50 um each
CW_WLEN WLEN VSS 10f
CW_AQ0 AQ0 VSS 10f
CW_AQ1 AQ1 VSS 10f
CW_AQ2 AQ2 VSS 10f
CW_AQ3 AQ3 VSS 10f
* wire: 60 um each
CW_ARM ARM VSS 12f
CW_PCH_EN PCH_EN VSS 12f
CW_BS_N_I BS_N_I VSS 12f
CW_DCL_N1_I DCL_N1_I VSS 12f
CW_DCL_N2_I DCL_N2_I VSS 12f
CW_DCL_N3_I DCL_N3_I VSS 12f
* KILL0: 65.7 um
CW_KILL0 KILL0 VSS 13.14f
* KILL1, SH1: 71.4 um
CW_KILL1 KILL1 VSS 14.29f
CW_SH1 SH1 VSS 14.29f
* KILL2, SH2: 77.2 um
CW_KILL2 KILL2 VSS 15.43f
CW_SH2 SH2 VSS 15.43f
* KILL3, SH3: 82.9 um
CW_KILL3 KILL3 VSS 16.58f
CW_SH3 SH3 VSS 16.58f
* KILL4, SH4: 88.6 um
CW_KILL4 KILL4 VSS 17.72f
CW_SH4 SH4 VSS 17.72f
* KILL5, SH5: 94.3 um
CW_KILL5 KILL5 VSS 18.86f
CW_SH5 SH5 VSS 18.86f
* KILL6, SH6: 100.0 um
CW_KILL6 KILL6 VSS 20.01f
CW_SH6 SH6 VSS 20.01f
* KILL7, SH7: 105.8 um
CW_KILL7 KILL7 VSS 21.15f
CW_SH7 SH7 VSS 21.15f
* KILL8, SH8: 111.5 um
CW_KILL8 KILL8 VSS 22.30f
CW_SH8 SH8 VSS 22.30f
* KILL9, SH9: 117.2 um
CW_KILL9 KILL9 VSS 23.44f
CW_SH9 SH9 VSS 23.44f
* KILL10, SH10: 122.9 um
CW_KILL10 KILL10 VSS 24.58f
CW_SH10 SH10 VSS 24.58f
* KILL11, SH11: 128.6 um
CW_KILL11 KILL11 VSS 25.73f
CW_SH11 SH11 VSS 25.73f
* KILL12, SH12: 134.4 um
CW_KILL12 KILL12 VSS 26.87f
CW_SH12 SH12 VSS 26.87f
* KILL13, SH13: 140.1 um
CW_KILL13 KILL13 VSS 28.02f
CW_SH13 SH13 VSS 28.02f
* KILL14, SH14: 145.8 um
CW_KILL14 KILL14 VSS 29.16f
CW_SH14 SH14 VSS 29.16f
* KILL15, SH15: 151.5 um
CW_KILL15 KILL15 VSS 30.30f
CW_SH15 SH15 VSS 30.30f
* KILL16, SH16: 157.2 um
CW_KILL16 KILL16 VSS 31.45f
CW_SH16 SH16 VSS 31.45f
.ends lirsam
