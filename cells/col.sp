* col: one column of the array: 16 bitcells on BL/BLB, its header slice and its piece of the
* VM line. Ports: BL BLB WL0..WL15 VM VDDA VSS BS_N DCL_N1 DCL_N2 DCL_N3 KILL.
* Rows are mirrored in pairs in the layout; electrically every cell is the same bitcell.
* VM is this column's own piece of VM, fed by its own header slice only: the array does not join
* the pieces, so that KILL (high) cuts one column off alone (the replaced column, or the unused spare).
* Drawn in KLayout Python (the column's layout script); its wires (bitlines, VM line, word-line
* pieces) come from the extraction of that layout, so this netlist holds devices only.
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
XC15 BL BLB WL15 VM VDDA VSS bitcell
XH VDDA VM BS_N DCL_N1 DCL_N2 DCL_N3 KILL hdr
.ends col
