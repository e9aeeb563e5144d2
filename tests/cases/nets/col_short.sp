* a hierarchical col with XC15 missing (test input)
.subckt col BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VM VDDA VSS BS_N DCL_N1 DCL_N2 DCL_N3 KILL
XC0 BL BLB WL0 VM VDDA VSS bitcell
XC1 BL BLB WL1 VM VDDA VSS bitcell
XC2 BL BLB WL2 VM VDDA VSS bitcell
XC3 BL BLB WL3 VM VDDA VSS bitcell
XC4 BL BLB WL4 VM VDDA VSS bitcell
XC5 BL BLB WL5 VM VDDA VSS bitcell
XC6 BL BLB WL6 VM VDDA VSS bitcell
XC7 BL BLB WL7 VM VDDA VSS bitcell
XC8 BL BLB WL8 VM VDDA VSS bitcell
XC9 BL BLB WL9 VM VDDA VSS bitcell
XC10 BL BLB WL10 VM VDDA VSS bitcell
XC11 BL BLB WL11 VM VDDA VSS bitcell
XC12 BL BLB WL12 VM VDDA VSS bitcell
XC13 BL BLB WL13 VM VDDA VSS bitcell
XC14 BL BLB WL14 VM VDDA VSS bitcell
.ends col
.subckt bitcell BL BLB WL VM VDDA VSS
XL QB Q BL WL VM VDDA VSS bitcell_half
XR Q QB BLB WL VM VDDA VSS bitcell_half
.ends bitcell
