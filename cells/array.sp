* array: Lirsam's 16 x 16 core: 16 columns (cells, header slice, VM line) and 16 column
* peripheries (precharge, write driver, sense amplifier, output latch). Not a leaf cell: the
* decks include it. Ports: WL0..WL15 PCH_N WEN SAE DQ0..DQ15 Q0..Q15 BS_N DCL_N1..3 VM VDD VDDA VSS.
* VM is brought out only so that benches can watch it; it has no pin on the macro.
* Word lines, VM, VDDA, VSS and the header gates run through the abutted columns on the drawn
* column's own wires, so their wire load comes with the extracted column (none is estimated here).
.subckt array WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_N WEN SAE DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DQ7 DQ8 DQ9 DQ10 DQ11 DQ12 DQ13 DQ14 DQ15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 BS_N DCL_N1 DCL_N2 DCL_N3 VM VDD VDDA VSS
XCOL0 BL0 BLB0 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VM VDDA VSS BS_N DCL_N1 DCL_N2 DCL_N3 col
XPC0 BL0 BLB0 PCH_N VDDA VSS prech
XBC0 BL0 BLB0 BS_N VSS blclamp
XWD0 BL0 BLB0 DQ0 WEN VDD VSS wdrv
XSA0 BL0 BLB0 SAE OUT0 OUTB0 VDD VSS sa
XDO0 OUT0 OUTB0 Q0 VDD VSS dout
XCOL1 BL1 BLB1 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VM VDDA VSS BS_N DCL_N1 DCL_N2 DCL_N3 col
XPC1 BL1 BLB1 PCH_N VDDA VSS prech
XBC1 BL1 BLB1 BS_N VSS blclamp
XWD1 BL1 BLB1 DQ1 WEN VDD VSS wdrv
XSA1 BL1 BLB1 SAE OUT1 OUTB1 VDD VSS sa
XDO1 OUT1 OUTB1 Q1 VDD VSS dout
XCOL2 BL2 BLB2 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VM VDDA VSS BS_N DCL_N1 DCL_N2 DCL_N3 col
XPC2 BL2 BLB2 PCH_N VDDA VSS prech
XBC2 BL2 BLB2 BS_N VSS blclamp
XWD2 BL2 BLB2 DQ2 WEN VDD VSS wdrv
XSA2 BL2 BLB2 SAE OUT2 OUTB2 VDD VSS sa
XDO2 OUT2 OUTB2 Q2 VDD VSS dout
XCOL3 BL3 BLB3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VM VDDA VSS BS_N DCL_N1 DCL_N2 DCL_N3 col
XPC3 BL3 BLB3 PCH_N VDDA VSS prech
XBC3 BL3 BLB3 BS_N VSS blclamp
XWD3 BL3 BLB3 DQ3 WEN VDD VSS wdrv
XSA3 BL3 BLB3 SAE OUT3 OUTB3 VDD VSS sa
XDO3 OUT3 OUTB3 Q3 VDD VSS dout
XCOL4 BL4 BLB4 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VM VDDA VSS BS_N DCL_N1 DCL_N2 DCL_N3 col
XPC4 BL4 BLB4 PCH_N VDDA VSS prech
XBC4 BL4 BLB4 BS_N VSS blclamp
XWD4 BL4 BLB4 DQ4 WEN VDD VSS wdrv
XSA4 BL4 BLB4 SAE OUT4 OUTB4 VDD VSS sa
XDO4 OUT4 OUTB4 Q4 VDD VSS dout
XCOL5 BL5 BLB5 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VM VDDA VSS BS_N DCL_N1 DCL_N2 DCL_N3 col
XPC5 BL5 BLB5 PCH_N VDDA VSS prech
XBC5 BL5 BLB5 BS_N VSS blclamp
XWD5 BL5 BLB5 DQ5 WEN VDD VSS wdrv
XSA5 BL5 BLB5 SAE OUT5 OUTB5 VDD VSS sa
XDO5 OUT5 OUTB5 Q5 VDD VSS dout
XCOL6 BL6 BLB6 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VM VDDA VSS BS_N DCL_N1 DCL_N2 DCL_N3 col
XPC6 BL6 BLB6 PCH_N VDDA VSS prech
XBC6 BL6 BLB6 BS_N VSS blclamp
XWD6 BL6 BLB6 DQ6 WEN VDD VSS wdrv
XSA6 BL6 BLB6 SAE OUT6 OUTB6 VDD VSS sa
XDO6 OUT6 OUTB6 Q6 VDD VSS dout
XCOL7 BL7 BLB7 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VM VDDA VSS BS_N DCL_N1 DCL_N2 DCL_N3 col
XPC7 BL7 BLB7 PCH_N VDDA VSS prech
XBC7 BL7 BLB7 BS_N VSS blclamp
XWD7 BL7 BLB7 DQ7 WEN VDD VSS wdrv
XSA7 BL7 BLB7 SAE OUT7 OUTB7 VDD VSS sa
XDO7 OUT7 OUTB7 Q7 VDD VSS dout
XCOL8 BL8 BLB8 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VM VDDA VSS BS_N DCL_N1 DCL_N2 DCL_N3 col
XPC8 BL8 BLB8 PCH_N VDDA VSS prech
XBC8 BL8 BLB8 BS_N VSS blclamp
XWD8 BL8 BLB8 DQ8 WEN VDD VSS wdrv
XSA8 BL8 BLB8 SAE OUT8 OUTB8 VDD VSS sa
XDO8 OUT8 OUTB8 Q8 VDD VSS dout
XCOL9 BL9 BLB9 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VM VDDA VSS BS_N DCL_N1 DCL_N2 DCL_N3 col
XPC9 BL9 BLB9 PCH_N VDDA VSS prech
XBC9 BL9 BLB9 BS_N VSS blclamp
XWD9 BL9 BLB9 DQ9 WEN VDD VSS wdrv
XSA9 BL9 BLB9 SAE OUT9 OUTB9 VDD VSS sa
XDO9 OUT9 OUTB9 Q9 VDD VSS dout
XCOL10 BL10 BLB10 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VM VDDA VSS BS_N DCL_N1 DCL_N2 DCL_N3 col
XPC10 BL10 BLB10 PCH_N VDDA VSS prech
XBC10 BL10 BLB10 BS_N VSS blclamp
XWD10 BL10 BLB10 DQ10 WEN VDD VSS wdrv
XSA10 BL10 BLB10 SAE OUT10 OUTB10 VDD VSS sa
XDO10 OUT10 OUTB10 Q10 VDD VSS dout
XCOL11 BL11 BLB11 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VM VDDA VSS BS_N DCL_N1 DCL_N2 DCL_N3 col
XPC11 BL11 BLB11 PCH_N VDDA VSS prech
XBC11 BL11 BLB11 BS_N VSS blclamp
XWD11 BL11 BLB11 DQ11 WEN VDD VSS wdrv
XSA11 BL11 BLB11 SAE OUT11 OUTB11 VDD VSS sa
XDO11 OUT11 OUTB11 Q11 VDD VSS dout
XCOL12 BL12 BLB12 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VM VDDA VSS BS_N DCL_N1 DCL_N2 DCL_N3 col
XPC12 BL12 BLB12 PCH_N VDDA VSS prech
XBC12 BL12 BLB12 BS_N VSS blclamp
XWD12 BL12 BLB12 DQ12 WEN VDD VSS wdrv
XSA12 BL12 BLB12 SAE OUT12 OUTB12 VDD VSS sa
XDO12 OUT12 OUTB12 Q12 VDD VSS dout
XCOL13 BL13 BLB13 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VM VDDA VSS BS_N DCL_N1 DCL_N2 DCL_N3 col
XPC13 BL13 BLB13 PCH_N VDDA VSS prech
XBC13 BL13 BLB13 BS_N VSS blclamp
XWD13 BL13 BLB13 DQ13 WEN VDD VSS wdrv
XSA13 BL13 BLB13 SAE OUT13 OUTB13 VDD VSS sa
XDO13 OUT13 OUTB13 Q13 VDD VSS dout
XCOL14 BL14 BLB14 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VM VDDA VSS BS_N DCL_N1 DCL_N2 DCL_N3 col
XPC14 BL14 BLB14 PCH_N VDDA VSS prech
XBC14 BL14 BLB14 BS_N VSS blclamp
XWD14 BL14 BLB14 DQ14 WEN VDD VSS wdrv
XSA14 BL14 BLB14 SAE OUT14 OUTB14 VDD VSS sa
XDO14 OUT14 OUTB14 Q14 VDD VSS dout
XCOL15 BL15 BLB15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VM VDDA VSS BS_N DCL_N1 DCL_N2 DCL_N3 col
XPC15 BL15 BLB15 PCH_N VDDA VSS prech
XBC15 BL15 BLB15 BS_N VSS blclamp
XWD15 BL15 BLB15 DQ15 WEN VDD VSS wdrv
XSA15 BL15 BLB15 SAE OUT15 OUTB15 VDD VSS sa
XDO15 OUT15 OUTB15 Q15 VDD VSS dout
.ends array
