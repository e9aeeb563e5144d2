prech: bitline restore after a write, bitline load, and standby leakage of one column's precharge
* One real column (16 cells, its header slice, 3 fF wire a bitline) with its prech, an idle wdrv
* (WEN = 0) and a reset sa as bitline loads. Prints:
*   restore_ns : PCH_N falling through VDDA/2 until both bitlines are within 50 mV of VDDA
*                (BL written to 0 V, BLB at VDDA)
*   blb_dip_mv : how far the other bitline BLB is dragged down by the equaliser on the way
*   cbl_ff     : bitline capacitance at VDDA from a 1 MHz ac run (a second, identical column)
*   leak_na    : current from VDDA into one prech with PCH_N = VDDA and both bitlines floated down
*                to 0.1 V (standby), where the off devices see the whole VDDA across them
*   over_mv    : precharge release (design review R8): PCH_N rising (0.12 ns edge, as ctrl's driver
*                gives in the read bench) onto a third, identical column held at VDDA; the highest
*                bitline less VDDA until 0.13 ns after the edge (the overshoot the read bench's bl_over_vdda_mv
*                sees before any word line opens)
VDD VDD 0 {vdd}
VDDA VDDA 0 {vdda}
* column 1: written, then precharged. Word lines off, Q1 on (VM = VDDA), level paths off.
XCOL BL BLB 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 VM VDDA 0 0 VDDA VDDA VDDA 0 col
XPRE BL BLB PCH_N 0 VDDA 0 prech
XWD BL BLB VDD VDD 0 0 0 VDD 0 wdrv
XSA BL BLB 0 0 OUT OUTB VDD 0 sa
VPCH PCH_N 0 PWL(0 {vdda} 0.2n {vdda} 0.25n 0)
* column 2: same loads, bitline driven by the ac source for the capacitance
XCOL2 BL2 BLB2 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 VM2 VDDA 0 0 VDDA VDDA VDDA 0 col
XPRE2 BL2 BLB2 VDDA 0 VDDA 0 prech
XWD2 BL2 BLB2 VDD VDD 0 0 0 VDD 0 wdrv
XSA2 BL2 BLB2 0 0 OUT2 OUTB2 VDD 0 sa
VAC BL2 0 DC {vdda} AC 1
VBLB2 BLB2 0 {vdda}
* column 3: precharged, then released
XCOL3 BL3 BLB3 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 VM3 VDDA 0 0 VDDA VDDA VDDA 0 col
XPRE3 BL3 BLB3 PCH3 0 VDDA 0 prech
XWD3 BL3 BLB3 VDD VDD 0 0 0 VDD 0 wdrv
XSA3 BL3 BLB3 0 0 OUT3 OUTB3 VDD 0 sa
VPCH3 PCH3 0 PWL(0 0 0.5n 0 0.62n {vdda})
* standby leakage: one prech on its own supply, bitlines at the floated level
XPREL BLL BLBL VDDAL 0 VDDAL 0 prech
VDDAL VDDAL 0 {vdda}
VBLL BLL 0 0.1
VBLBL BLBL 0 0.1
* cells: checkerboard down the column (even rows Q = 1), every one set explicitly (a cell left
* to the operating point can settle at its metastable point and load VM)
.ic v(bl)=0 v(blb)={vdda} v(bl3)={vdda} v(blb3)={vdda}
+ v(xcol3.xc0.q)={vdda} v(xcol3.xc0.qb)=0 v(xcol3.xc1.q)=0 v(xcol3.xc1.qb)={vdda}
+ v(xcol.xc0.q)={vdda} v(xcol.xc0.qb)=0 v(xcol.xc1.q)=0 v(xcol.xc1.qb)={vdda}
+ v(xcol.xc2.q)={vdda} v(xcol.xc2.qb)=0 v(xcol.xc3.q)=0 v(xcol.xc3.qb)={vdda}
+ v(xcol.xc4.q)={vdda} v(xcol.xc4.qb)=0 v(xcol.xc5.q)=0 v(xcol.xc5.qb)={vdda}
+ v(xcol.xc6.q)={vdda} v(xcol.xc6.qb)=0 v(xcol.xc7.q)=0 v(xcol.xc7.qb)={vdda}
+ v(xcol.xc8.q)={vdda} v(xcol.xc8.qb)=0 v(xcol.xc9.q)=0 v(xcol.xc9.qb)={vdda}
+ v(xcol.xc10.q)={vdda} v(xcol.xc10.qb)=0 v(xcol.xc11.q)=0 v(xcol.xc11.qb)={vdda}
+ v(xcol.xc12.q)={vdda} v(xcol.xc12.qb)=0 v(xcol.xc13.q)=0 v(xcol.xc13.qb)={vdda}
+ v(xcol.xc14.q)={vdda} v(xcol.xc14.qb)=0 v(xcol.xc15.q)=0 v(xcol.xc15.qb)={vdda}
* the ac column likewise; .nodeset, since .ic does not reach the operating point of op and ac
.nodeset v(xcol2.xc0.q)={vdda} v(xcol2.xc0.qb)=0 v(xcol2.xc1.q)=0 v(xcol2.xc1.qb)={vdda}
+ v(xcol2.xc2.q)={vdda} v(xcol2.xc2.qb)=0 v(xcol2.xc3.q)=0 v(xcol2.xc3.qb)={vdda}
+ v(xcol2.xc4.q)={vdda} v(xcol2.xc4.qb)=0 v(xcol2.xc5.q)=0 v(xcol2.xc5.qb)={vdda}
+ v(xcol2.xc6.q)={vdda} v(xcol2.xc6.qb)=0 v(xcol2.xc7.q)=0 v(xcol2.xc7.qb)={vdda}
+ v(xcol2.xc8.q)={vdda} v(xcol2.xc8.qb)=0 v(xcol2.xc9.q)=0 v(xcol2.xc9.qb)={vdda}
+ v(xcol2.xc10.q)={vdda} v(xcol2.xc10.qb)=0 v(xcol2.xc11.q)=0 v(xcol2.xc11.qb)={vdda}
+ v(xcol2.xc12.q)={vdda} v(xcol2.xc12.qb)=0 v(xcol2.xc13.q)=0 v(xcol2.xc13.qb)={vdda}
+ v(xcol2.xc14.q)={vdda} v(xcol2.xc14.qb)=0 v(xcol2.xc15.q)=0 v(xcol2.xc15.qb)={vdda}
* KLU for the transients (one thread comes from signoff's start-up file for plain decks)
.option klu
.control
op
let leak = -i(vddal)*1e9
echo "leak_na = $&leak"
ac lin 1 1meg 1meg
let cblff = imag(-i(vac))/(2*pi*1e6)*1e15
echo "cbl_ff = $&cblff"
tran 2p 2n
let vda = v(vdda)[0]
let vhalf = vda/2
let vnear = vda - 0.05
* a failed measure keeps its old value: start each from -1 and print only what succeeded
let tpch = -1
let tbl = -1
let blbmin = -1
meas tran tpch when v(pch_n)=$&vhalf fall=1
meas tran tbl when v(bl)=$&vnear rise=1
meas tran blbmin min v(blb) from=0.2n to=2n
* BLB is dragged down by the equaliser first: if it fell below the mark, its return counts too
let tblb = 0
if blbmin lt vnear
  let tblb = -1
  meas tran tblb when v(blb)=$&vnear rise=1
end
if (tbl gt 0) & (tpch gt 0) & (blbmin gt 0) & (tblb ge 0)
  let tlast = tbl
  if tblb gt tbl
    let tlast = tblb
  end
  let restore = (tlast - tpch)*1e9
  let dip = (vda - blbmin)*1e3
  echo "restore_ns = $&restore"
  echo "blb_dip_mv = $&dip"
end
let bl3max = -1
meas tran bl3max max v(bl3) from=0.5n to=0.75n
if bl3max gt 0
  let over = (bl3max - vda)*1e3
  echo "over_mv = $&over"
end
.endc
.end
