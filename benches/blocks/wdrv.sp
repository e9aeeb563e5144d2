wdrv: write a 0 into row 0 and a 1 into row 1 of a real column, word line and WEN pulses of 0.4 ns
* One column (16 cells, header slice with Q1 on) with prech, wdrv and an idle sa. Row 0 holds 1 and
* row 1 holds 0 at the start. WEN and the word line rise together (the harder order: the bitline has
* not fallen yet when the cell opens) and both stay high 0.4 ns between 50% points, 50 ps edges.
* Prints, for each write k (0: D = 0 into row 0; 1: D = 1 into row 1):
*   bl_fall_ns_k : WEN rising through VDD/2 until the pulled bitline is below 0.1 V (limit 0.3 ns)
*   flip_ns_k    : WL rising through VDD/2 until the cell's Q and QB cross (within the 0.4 ns pulse)
*   flipped_k    : 1 when the cell holds its new value 0.5 ns after WL fell (Q, QB within 10% of rails)
VDD VDD 0 {vdd}
VDDA VDDA 0 {vdda}
XCOL BL BLB WL0 WL1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 VM VDDA 0 0 VDDA VDDA VDDA 0 col
XPRE BL BLB PCH_N 0 VDDA 0 prech
XWD BL BLB D D 0 0 WEN VDD 0 wdrv
XSA BL BLB 0 OUT OUTB VDD 0 sa
* precharge until 0.3 ns, again 0.9-1.9 ns; writes at 0.4-0.8 ns (row 0, D = 0) and 2.0-2.4 ns
VPCH PCH_N 0 PWL(0 0 0.275n 0 0.325n {vdda} 0.875n {vdda} 0.925n 0 1.875n 0 1.925n {vdda})
VWEN WEN 0 PWL(0 0 0.375n 0 0.425n {vdd} 0.775n {vdd} 0.825n 0 1.975n 0 2.025n {vdd} 2.375n {vdd} 2.425n 0)
VWL0 WL0 0 PWL(0 0 0.375n 0 0.425n {vdd} 0.775n {vdd} 0.825n 0)
VWL1 WL1 0 PWL(0 0 1.975n 0 2.025n {vdd} 2.375n {vdd} 2.425n 0)
VD D 0 PWL(0 0 1.0n 0 1.05n {vdd})
* every cell set explicitly: row 0 holds 1, row 1 holds 0, the rest a checkerboard (a cell left
* to the operating point can settle at its metastable point and load VM)
.ic v(bl)={vdda} v(blb)={vdda}
+ v(xcol.xc0.q)={vdda} v(xcol.xc0.qb)=0 v(xcol.xc1.q)=0 v(xcol.xc1.qb)={vdda}
+ v(xcol.xc2.q)={vdda} v(xcol.xc2.qb)=0 v(xcol.xc3.q)=0 v(xcol.xc3.qb)={vdda}
+ v(xcol.xc4.q)={vdda} v(xcol.xc4.qb)=0 v(xcol.xc5.q)=0 v(xcol.xc5.qb)={vdda}
+ v(xcol.xc6.q)={vdda} v(xcol.xc6.qb)=0 v(xcol.xc7.q)=0 v(xcol.xc7.qb)={vdda}
+ v(xcol.xc8.q)={vdda} v(xcol.xc8.qb)=0 v(xcol.xc9.q)=0 v(xcol.xc9.qb)={vdda}
+ v(xcol.xc10.q)={vdda} v(xcol.xc10.qb)=0 v(xcol.xc11.q)=0 v(xcol.xc11.qb)={vdda}
+ v(xcol.xc12.q)={vdda} v(xcol.xc12.qb)=0 v(xcol.xc13.q)=0 v(xcol.xc13.qb)={vdda}
+ v(xcol.xc14.q)={vdda} v(xcol.xc14.qb)=0 v(xcol.xc15.q)=0 v(xcol.xc15.qb)={vdda}
* KLU for the transients (one thread comes from signoff's start-up file for plain decks)
.option klu
.control
save v(bl) v(blb) v(wen) v(wl0) v(wl1) v(vdd) v(xcol.xc0.q) v(xcol.xc0.qb) v(xcol.xc1.q) v(xcol.xc1.qb)
tran 2p 3n
let vd = v(vdd)[0]
let vh = vd/2
* a failed measure keeps its old value: start each from -1 and print only what succeeded
let twen0 = -1
let tbl0 = -1
let twl0 = -1
let tx0 = -1
let twen1 = -1
let tbl1 = -1
let twl1 = -1
let tx1 = -1
meas tran twen0 when v(wen)=$&vh rise=1
meas tran tbl0 when v(bl)=0.1 fall=1
meas tran twl0 when v(wl0)=$&vh rise=1
meas tran tx0 when v(xcol.xc0.q)=v(xcol.xc0.qb) fall=1
meas tran twen1 when v(wen)=$&vh rise=2
meas tran tbl1 when v(blb)=0.1 fall=1
meas tran twl1 when v(wl1)=$&vh rise=1
meas tran tx1 when v(xcol.xc1.q)=v(xcol.xc1.qb) rise=1
let q0 = v(xcol.xc0.q)[length(time)-1]
let qb0 = v(xcol.xc0.qb)[length(time)-1]
let q1 = v(xcol.xc1.q)[length(time)-1]
let qb1 = v(xcol.xc1.qb)[length(time)-1]
if (twen0 gt 0) & (tbl0 gt 0)
  let r = (tbl0 - twen0)*1e9
  echo "bl_fall_ns_0 = $&r"
end
if (twl0 gt 0) & (tx0 gt 0)
  let r = (tx0 - twl0)*1e9
  echo "flip_ns_0 = $&r"
end
if (twen1 gt 0) & (tbl1 gt 0)
  let r = (tbl1 - twen1)*1e9
  echo "bl_fall_ns_1 = $&r"
end
if (twl1 gt 0) & (tx1 gt 0)
  let r = (tx1 - twl1)*1e9
  echo "flip_ns_1 = $&r"
end
let f0 = (q0 lt 0.1*vd) & (qb0 gt 0.9*vd)
let f1 = (q1 gt 0.9*vd) & (qb1 lt 0.1*vd)
echo "flipped_0 = $&f0"
echo "flipped_1 = $&f1"
.endc
.end
