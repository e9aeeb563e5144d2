* array: Lirsam's 16 x 16 core with its spare: 17 columns (cells, header slice, the column's own
* piece of VM) and their peripheries (precharge, standby clamp, write driver, sense amplifier),
* and the 16 output latches. Not a leaf cell: the decks include it.
* Ports: VDD VDDA VSS WL0..WL15 PCH_N WEN SAE DQ0..DQ15 Q0..Q15 BS_N DCL_N1..3 KILL0..KILL16
*        SH1..SH16 VM0..VM16. The supplies come first: ngspice (this machine's build) takes a
*        subcircuit port past about the hundredth whose name is also a .param (vdd, vdda) for
*        that parameter's value and leaves the port open (design notes, "The array's supply
*        ports").
* Repair (architecture, "Spare column and its cut-off"): column 16 is the spare. KILLi (high) cuts
* column i's header slice off VDDA, turns its precharge and write driver off and holds its sense
* amplifier's latch tail off; SHi (high) makes column i take the data bit of column i - 1. Column i
* writes DQ(i) or, shifted, DQ(i-1); output latch j reads column j or, shifted (SH(j+1)), column
* j + 1. With REP_EN = 0 only KILL16 is high and no SH: the 16 data columns are used as before and
* the spare is cut off.
* VM0..VM16: each column's VM is its own (the VM line is cut at every column edge in the column's
* layout, so one column can be cut off alone); they are ports only so that benches can watch them,
* and have no pin on the macro.
* Word lines, VDDA, VSS and the header gates run through the abutted columns on the drawn column's
* own wires, so their wire load comes with the extracted column (none is estimated here).
* Estimated wire (design review R19; until the periphery is drawn): the lines that run across the
* 17 columns of the periphery at the column pitch of 5.72 um, 97 um, each take 0.2 fF/um (a Metal2
* line over the periphery, beside the extracted column's word line at 0.30 fF/um on Metal1 with its
* contacts): 19.4 fF on PCH_N, SAE and WEN. DQ(i) runs from ctrl's data latch at the macro's left
* edge to columns i and i + 1: (i + 1.5) pitches plus a 10 um stub, 0.2 fF/um.
.subckt array VDD VDDA VSS WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_N WEN SAE DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DQ7 DQ8 DQ9 DQ10 DQ11 DQ12 DQ13 DQ14 DQ15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 BS_N DCL_N1 DCL_N2 DCL_N3 KILL0 KILL1 KILL2 KILL3 KILL4 KILL5 KILL6 KILL7 KILL8 KILL9 KILL10 KILL11 KILL12 KILL13 KILL14 KILL15 KILL16 SH1 SH2 SH3 SH4 SH5 SH6 SH7 SH8 SH9 SH10 SH11 SH12 SH13 SH14 SH15 SH16 VM0 VM1 VM2 VM3 VM4 VM5 VM6 VM7 VM8 VM9 VM10 VM11 VM12 VM13 VM14 VM15 VM16
* 97 um each, 0.2 fF/um
CW_PCH PCH_N VSS 19.4f
CW_SAE SAE VSS 19.4f
CW_WEN WEN VSS 19.4f
* DQ0: 18.6 um
CW_DQ0 DQ0 VSS 3.72f
* DQ1: 24.3 um
CW_DQ1 DQ1 VSS 4.86f
* DQ2: 30.0 um
CW_DQ2 DQ2 VSS 6.00f
* DQ3: 35.7 um
CW_DQ3 DQ3 VSS 7.15f
* DQ4: 41.5 um
CW_DQ4 DQ4 VSS 8.29f
* DQ5: 47.2 um
CW_DQ5 DQ5 VSS 9.44f
* DQ6: 52.9 um
CW_DQ6 DQ6 VSS 10.58f
* DQ7: 58.6 um
CW_DQ7 DQ7 VSS 11.72f
* DQ8: 64.3 um
CW_DQ8 DQ8 VSS 12.87f
* DQ9: 70.1 um
CW_DQ9 DQ9 VSS 14.01f
* DQ10: 75.8 um
CW_DQ10 DQ10 VSS 15.16f
* DQ11: 81.5 um
CW_DQ11 DQ11 VSS 16.30f
* DQ12: 87.2 um
CW_DQ12 DQ12 VSS 17.44f
* DQ13: 92.9 um
CW_DQ13 DQ13 VSS 18.59f
* DQ14: 98.7 um
CW_DQ14 DQ14 VSS 19.73f
* DQ15: 104.4 um
CW_DQ15 DQ15 VSS 20.88f
* column 0 (column 0 never shifts)
XCOL0 BL0 BLB0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VM0 VDDA VSS BS_N DCL_N1 DCL_N2 DCL_N3 KILL0 col
XPC0 BL0 BLB0 PCH_N KILL0 VDDA VSS prech
XBC0 BL0 BLB0 BS_N VSS blclamp
XWD0 BL0 BLB0 DQ0 DQ0 VSS KILL0 WEN VDD VSS wdrv
XSA0 BL0 BLB0 SAE KILL0 OUT0 OUTB0 VDD VSS sa
* column 1
XCOL1 BL1 BLB1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VM1 VDDA VSS BS_N DCL_N1 DCL_N2 DCL_N3 KILL1 col
XPC1 BL1 BLB1 PCH_N KILL1 VDDA VSS prech
XBC1 BL1 BLB1 BS_N VSS blclamp
XWD1 BL1 BLB1 DQ1 DQ0 SH1 KILL1 WEN VDD VSS wdrv
XSA1 BL1 BLB1 SAE KILL1 OUT1 OUTB1 VDD VSS sa
* column 2
XCOL2 BL2 BLB2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VM2 VDDA VSS BS_N DCL_N1 DCL_N2 DCL_N3 KILL2 col
XPC2 BL2 BLB2 PCH_N KILL2 VDDA VSS prech
XBC2 BL2 BLB2 BS_N VSS blclamp
XWD2 BL2 BLB2 DQ2 DQ1 SH2 KILL2 WEN VDD VSS wdrv
XSA2 BL2 BLB2 SAE KILL2 OUT2 OUTB2 VDD VSS sa
* column 3
XCOL3 BL3 BLB3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VM3 VDDA VSS BS_N DCL_N1 DCL_N2 DCL_N3 KILL3 col
XPC3 BL3 BLB3 PCH_N KILL3 VDDA VSS prech
XBC3 BL3 BLB3 BS_N VSS blclamp
XWD3 BL3 BLB3 DQ3 DQ2 SH3 KILL3 WEN VDD VSS wdrv
XSA3 BL3 BLB3 SAE KILL3 OUT3 OUTB3 VDD VSS sa
* column 4
XCOL4 BL4 BLB4 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VM4 VDDA VSS BS_N DCL_N1 DCL_N2 DCL_N3 KILL4 col
XPC4 BL4 BLB4 PCH_N KILL4 VDDA VSS prech
XBC4 BL4 BLB4 BS_N VSS blclamp
XWD4 BL4 BLB4 DQ4 DQ3 SH4 KILL4 WEN VDD VSS wdrv
XSA4 BL4 BLB4 SAE KILL4 OUT4 OUTB4 VDD VSS sa
* column 5
XCOL5 BL5 BLB5 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VM5 VDDA VSS BS_N DCL_N1 DCL_N2 DCL_N3 KILL5 col
XPC5 BL5 BLB5 PCH_N KILL5 VDDA VSS prech
XBC5 BL5 BLB5 BS_N VSS blclamp
XWD5 BL5 BLB5 DQ5 DQ4 SH5 KILL5 WEN VDD VSS wdrv
XSA5 BL5 BLB5 SAE KILL5 OUT5 OUTB5 VDD VSS sa
* column 6
XCOL6 BL6 BLB6 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VM6 VDDA VSS BS_N DCL_N1 DCL_N2 DCL_N3 KILL6 col
XPC6 BL6 BLB6 PCH_N KILL6 VDDA VSS prech
XBC6 BL6 BLB6 BS_N VSS blclamp
XWD6 BL6 BLB6 DQ6 DQ5 SH6 KILL6 WEN VDD VSS wdrv
XSA6 BL6 BLB6 SAE KILL6 OUT6 OUTB6 VDD VSS sa
* column 7
XCOL7 BL7 BLB7 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VM7 VDDA VSS BS_N DCL_N1 DCL_N2 DCL_N3 KILL7 col
XPC7 BL7 BLB7 PCH_N KILL7 VDDA VSS prech
XBC7 BL7 BLB7 BS_N VSS blclamp
XWD7 BL7 BLB7 DQ7 DQ6 SH7 KILL7 WEN VDD VSS wdrv
XSA7 BL7 BLB7 SAE KILL7 OUT7 OUTB7 VDD VSS sa
* column 8
XCOL8 BL8 BLB8 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VM8 VDDA VSS BS_N DCL_N1 DCL_N2 DCL_N3 KILL8 col
XPC8 BL8 BLB8 PCH_N KILL8 VDDA VSS prech
XBC8 BL8 BLB8 BS_N VSS blclamp
XWD8 BL8 BLB8 DQ8 DQ7 SH8 KILL8 WEN VDD VSS wdrv
XSA8 BL8 BLB8 SAE KILL8 OUT8 OUTB8 VDD VSS sa
* column 9
XCOL9 BL9 BLB9 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VM9 VDDA VSS BS_N DCL_N1 DCL_N2 DCL_N3 KILL9 col
XPC9 BL9 BLB9 PCH_N KILL9 VDDA VSS prech
XBC9 BL9 BLB9 BS_N VSS blclamp
XWD9 BL9 BLB9 DQ9 DQ8 SH9 KILL9 WEN VDD VSS wdrv
XSA9 BL9 BLB9 SAE KILL9 OUT9 OUTB9 VDD VSS sa
* column 10
XCOL10 BL10 BLB10 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VM10 VDDA VSS BS_N DCL_N1 DCL_N2 DCL_N3 KILL10 col
XPC10 BL10 BLB10 PCH_N KILL10 VDDA VSS prech
XBC10 BL10 BLB10 BS_N VSS blclamp
XWD10 BL10 BLB10 DQ10 DQ9 SH10 KILL10 WEN VDD VSS wdrv
XSA10 BL10 BLB10 SAE KILL10 OUT10 OUTB10 VDD VSS sa
* column 11
XCOL11 BL11 BLB11 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VM11 VDDA VSS BS_N DCL_N1 DCL_N2 DCL_N3 KILL11 col
XPC11 BL11 BLB11 PCH_N KILL11 VDDA VSS prech
XBC11 BL11 BLB11 BS_N VSS blclamp
XWD11 BL11 BLB11 DQ11 DQ10 SH11 KILL11 WEN VDD VSS wdrv
XSA11 BL11 BLB11 SAE KILL11 OUT11 OUTB11 VDD VSS sa
* column 12
XCOL12 BL12 BLB12 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VM12 VDDA VSS BS_N DCL_N1 DCL_N2 DCL_N3 KILL12 col
XPC12 BL12 BLB12 PCH_N KILL12 VDDA VSS prech
XBC12 BL12 BLB12 BS_N VSS blclamp
XWD12 BL12 BLB12 DQ12 DQ11 SH12 KILL12 WEN VDD VSS wdrv
XSA12 BL12 BLB12 SAE KILL12 OUT12 OUTB12 VDD VSS sa
* column 13
XCOL13 BL13 BLB13 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VM13 VDDA VSS BS_N DCL_N1 DCL_N2 DCL_N3 KILL13 col
XPC13 BL13 BLB13 PCH_N KILL13 VDDA VSS prech
XBC13 BL13 BLB13 BS_N VSS blclamp
XWD13 BL13 BLB13 DQ13 DQ12 SH13 KILL13 WEN VDD VSS wdrv
XSA13 BL13 BLB13 SAE KILL13 OUT13 OUTB13 VDD VSS sa
* column 14
XCOL14 BL14 BLB14 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VM14 VDDA VSS BS_N DCL_N1 DCL_N2 DCL_N3 KILL14 col
XPC14 BL14 BLB14 PCH_N KILL14 VDDA VSS prech
XBC14 BL14 BLB14 BS_N VSS blclamp
XWD14 BL14 BLB14 DQ14 DQ13 SH14 KILL14 WEN VDD VSS wdrv
XSA14 BL14 BLB14 SAE KILL14 OUT14 OUTB14 VDD VSS sa
* column 15
XCOL15 BL15 BLB15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VM15 VDDA VSS BS_N DCL_N1 DCL_N2 DCL_N3 KILL15 col
XPC15 BL15 BLB15 PCH_N KILL15 VDDA VSS prech
XBC15 BL15 BLB15 BS_N VSS blclamp
XWD15 BL15 BLB15 DQ15 DQ14 SH15 KILL15 WEN VDD VSS wdrv
XSA15 BL15 BLB15 SAE KILL15 OUT15 OUTB15 VDD VSS sa
* column 16 (the spare: always the shifted bit DQ15)
XCOL16 BL16 BLB16 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VM16 VDDA VSS BS_N DCL_N1 DCL_N2 DCL_N3 KILL16 col
XPC16 BL16 BLB16 PCH_N KILL16 VDDA VSS prech
XBC16 BL16 BLB16 BS_N VSS blclamp
XWD16 BL16 BLB16 DQ15 DQ15 SH16 KILL16 WEN VDD VSS wdrv
XSA16 BL16 BLB16 SAE KILL16 OUT16 OUTB16 VDD VSS sa
* output latches: bit j from column j, or from column j + 1 when SH(j+1) is high
XDO0 OUT0 OUTB0 OUT1 OUTB1 SH1 Q0 VDD VSS dout
XDO1 OUT1 OUTB1 OUT2 OUTB2 SH2 Q1 VDD VSS dout
XDO2 OUT2 OUTB2 OUT3 OUTB3 SH3 Q2 VDD VSS dout
XDO3 OUT3 OUTB3 OUT4 OUTB4 SH4 Q3 VDD VSS dout
XDO4 OUT4 OUTB4 OUT5 OUTB5 SH5 Q4 VDD VSS dout
XDO5 OUT5 OUTB5 OUT6 OUTB6 SH6 Q5 VDD VSS dout
XDO6 OUT6 OUTB6 OUT7 OUTB7 SH7 Q6 VDD VSS dout
XDO7 OUT7 OUTB7 OUT8 OUTB8 SH8 Q7 VDD VSS dout
XDO8 OUT8 OUTB8 OUT9 OUTB9 SH9 Q8 VDD VSS dout
XDO9 OUT9 OUTB9 OUT10 OUTB10 SH10 Q9 VDD VSS dout
XDO10 OUT10 OUTB10 OUT11 OUTB11 SH11 Q10 VDD VSS dout
XDO11 OUT11 OUTB11 OUT12 OUTB12 SH12 Q11 VDD VSS dout
XDO12 OUT12 OUTB12 OUT13 OUTB13 SH13 Q12 VDD VSS dout
XDO13 OUT13 OUTB13 OUT14 OUTB14 SH14 Q13 VDD VSS dout
XDO14 OUT14 OUTB14 OUT15 OUTB15 SH15 Q14 VDD VSS dout
XDO15 OUT15 OUTB15 OUT16 OUTB16 SH16 Q15 VDD VSS dout
.ends array
