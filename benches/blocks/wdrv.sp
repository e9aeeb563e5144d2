wdrv: write a 0 into row 0 and a 1 into row 1 of a real column, word line and WEN pulses of 0.4 ns
* One column (16 cells, header slice with Q1 on) with prech, wdrv and an idle sa. Row 0 holds 1 and
* row 1 holds 0 at the start. WEN and the word line rise together (the harder order: the bitline has
* not fallen yet when the cell opens) and both stay high 0.4 ns between 50% points, 50 ps edges.
* Prints, for each write k (0: D = 0 into row 0; 1: D = 1 into row 1):
*   bl_fall_ns_k : WEN rising through VDD/2 until the pulled bitline is below 0.1 V (limit 0.3 ns)
*   flip_ns_k    : WL rising through VDD/2 until the cell's Q and QB cross (within the 0.4 ns pulse)
*   flipped_k    : 1 when the cell holds its new value 0.5 ns after WL fell (Q, QB within 10% of rails)
* The repair's two cases, each on a second identical column in the same run:
*   cut off (KILL high at prech, wdrv and sa, its word lines low, so that only the driver can move the
*   floated bitlines): kill_bl_v_k, kill_blb_v_k, both bitlines as WEN falls through VDD/2 in write
*   k; kill_ok_k = 1 when both are above 0.9 VDDA
*   shifted (SH high; D1 = D, D0 its complement, so writing D0 would leave both cells as they are):
*   sh_flip_ns_k, sh_flipped_k as flip_ns_k and flipped_k above
VDD VDD 0 {vdd}
VDDA VDDA 0 {vdda}
XCOL BL BLB WL0 WL1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 VM VDDA 0 0 VDDA VDDA VDDA 0 col
XPRE BL BLB PCH_N 0 VDDA 0 prech
XWD BL BLB D D 0 0 WEN VDD 0 wdrv
XSA BL BLB 0 0 OUT OUTB VDD 0 sa
* precharge until 0.3 ns, again 0.9-1.9 ns; writes at 0.4-0.8 ns (row 0, D = 0) and 2.0-2.4 ns
VPCH PCH_N 0 PWL(0 0 0.275n 0 0.325n {vdda} 0.875n {vdda} 0.925n 0 1.875n 0 1.925n {vdda})
VWEN WEN 0 PWL(0 0 0.375n 0 0.425n {vdd} 0.775n {vdd} 0.825n 0 1.975n 0 2.025n {vdd} 2.375n {vdd} 2.425n 0)
VWL0 WL0 0 PWL(0 0 0.375n 0 0.425n {vdd} 0.775n {vdd} 0.825n 0)
VWL1 WL1 0 PWL(0 0 1.975n 0 2.025n {vdd} 2.375n {vdd} 2.425n 0)
VD D 0 PWL(0 0 1.0n 0 1.05n {vdd})
* cut-off column: its word lines low, precharge, driver and sense amplifier cut off by KILL
XCOLK BLK BLBK 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 VMK VDDA 0 0 VDDA VDDA VDDA 0 col
XPREK BLK BLBK PCH_N VDDA VDDA 0 prech
XWDK BLK BLBK D D 0 VDD WEN VDD 0 wdrv
XSAK BLK BLBK 0 VDD OUTK OUTBK VDD 0 sa
* shifted column: the same word lines as the first, D1 = D, D0 = not D
XCOLS BLS BLBS WL0 WL1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 VMS VDDA 0 0 VDDA VDDA VDDA 0 col
XPRES BLS BLBS PCH_N 0 VDDA 0 prech
XWDS BLS BLBS DN D VDD 0 WEN VDD 0 wdrv
XSAS BLS BLBS 0 0 OUTS OUTBS VDD 0 sa
VDN DN 0 PWL(0 {vdd} 1.0n {vdd} 1.05n 0)
* every cell set explicitly: row 0 holds 1, row 1 holds 0, the rest a checkerboard (a cell left
* to the operating point can settle at its metastable point and load VM)
.ic v(bl)={vdda} v(blb)={vdda} v(blk)={vdda} v(blbk)={vdda} v(bls)={vdda} v(blbs)={vdda}
+ v(xcol.xc0.q)={vdda} v(xcol.xc0.qb)=0 v(xcol.xc1.q)=0 v(xcol.xc1.qb)={vdda}
+ v(xcol.xc2.q)={vdda} v(xcol.xc2.qb)=0 v(xcol.xc3.q)=0 v(xcol.xc3.qb)={vdda}
+ v(xcol.xc4.q)={vdda} v(xcol.xc4.qb)=0 v(xcol.xc5.q)=0 v(xcol.xc5.qb)={vdda}
+ v(xcol.xc6.q)={vdda} v(xcol.xc6.qb)=0 v(xcol.xc7.q)=0 v(xcol.xc7.qb)={vdda}
+ v(xcol.xc8.q)={vdda} v(xcol.xc8.qb)=0 v(xcol.xc9.q)=0 v(xcol.xc9.qb)={vdda}
+ v(xcol.xc10.q)={vdda} v(xcol.xc10.qb)=0 v(xcol.xc11.q)=0 v(xcol.xc11.qb)={vdda}
+ v(xcol.xc12.q)={vdda} v(xcol.xc12.qb)=0 v(xcol.xc13.q)=0 v(xcol.xc13.qb)={vdda}
+ v(xcol.xc14.q)={vdda} v(xcol.xc14.qb)=0 v(xcol.xc15.q)=0 v(xcol.xc15.qb)={vdda}
+ v(xcolk.xc0.q)={vdda} v(xcolk.xc0.qb)=0 v(xcolk.xc1.q)=0 v(xcolk.xc1.qb)={vdda}
+ v(xcolk.xc2.q)={vdda} v(xcolk.xc2.qb)=0 v(xcolk.xc3.q)=0 v(xcolk.xc3.qb)={vdda}
+ v(xcolk.xc4.q)={vdda} v(xcolk.xc4.qb)=0 v(xcolk.xc5.q)=0 v(xcolk.xc5.qb)={vdda}
+ v(xcolk.xc6.q)={vdda} v(xcolk.xc6.qb)=0 v(xcolk.xc7.q)=0 v(xcolk.xc7.qb)={vdda}
+ v(xcolk.xc8.q)={vdda} v(xcolk.xc8.qb)=0 v(xcolk.xc9.q)=0 v(xcolk.xc9.qb)={vdda}
+ v(xcolk.xc10.q)={vdda} v(xcolk.xc10.qb)=0 v(xcolk.xc11.q)=0 v(xcolk.xc11.qb)={vdda}
+ v(xcolk.xc12.q)={vdda} v(xcolk.xc12.qb)=0 v(xcolk.xc13.q)=0 v(xcolk.xc13.qb)={vdda}
+ v(xcolk.xc14.q)={vdda} v(xcolk.xc14.qb)=0 v(xcolk.xc15.q)=0 v(xcolk.xc15.qb)={vdda}
+ v(xcols.xc0.q)={vdda} v(xcols.xc0.qb)=0 v(xcols.xc1.q)=0 v(xcols.xc1.qb)={vdda}
+ v(xcols.xc2.q)={vdda} v(xcols.xc2.qb)=0 v(xcols.xc3.q)=0 v(xcols.xc3.qb)={vdda}
+ v(xcols.xc4.q)={vdda} v(xcols.xc4.qb)=0 v(xcols.xc5.q)=0 v(xcols.xc5.qb)={vdda}
+ v(xcols.xc6.q)={vdda} v(xcols.xc6.qb)=0 v(xcols.xc7.q)=0 v(xcols.xc7.qb)={vdda}
+ v(xcols.xc8.q)={vdda} v(xcols.xc8.qb)=0 v(xcols.xc9.q)=0 v(xcols.xc9.qb)={vdda}
+ v(xcols.xc10.q)={vdda} v(xcols.xc10.qb)=0 v(xcols.xc11.q)=0 v(xcols.xc11.qb)={vdda}
+ v(xcols.xc12.q)={vdda} v(xcols.xc12.qb)=0 v(xcols.xc13.q)=0 v(xcols.xc13.qb)={vdda}
+ v(xcols.xc14.q)={vdda} v(xcols.xc14.qb)=0 v(xcols.xc15.q)=0 v(xcols.xc15.qb)={vdda}
* KLU for the transients (one thread comes from signoff's start-up file for plain decks)
.option klu
.control
save v(bl) v(blb) v(wen) v(wl0) v(wl1) v(vdd) v(xcol.xc0.q) v(xcol.xc0.qb) v(xcol.xc1.q) v(xcol.xc1.qb)
+ v(blk) v(blbk) v(vdda) v(xcols.xc0.q) v(xcols.xc0.qb) v(xcols.xc1.q) v(xcols.xc1.qb)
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
* cut-off column: both bitlines as WEN falls in each write
let va = v(vdda)[0]
let k = 1
while k le 2
  let tf = -1
  let vb = -1
  let vbb = -1
  meas tran tf when v(wen)=$&vh fall=$&k
  if tf gt 0
    meas tran vb find v(blk) at=$&tf
    meas tran vbb find v(blbk) at=$&tf
  end
  let j = k - 1
  if (vb gt -0.5) & (vbb gt -0.5)
    echo "kill_bl_v_$&j = $&vb"
    echo "kill_blb_v_$&j = $&vbb"
  end
  let r = (vb gt 0.9*va) & (vbb gt 0.9*va)
  echo "kill_ok_$&j = $&r"
  let k = k + 1
end
* shifted column: the cells flip as D1 asks (D0 would leave them as they are)
let sx0 = -1
let sx1 = -1
meas tran sx0 when v(xcols.xc0.q)=v(xcols.xc0.qb) fall=1
meas tran sx1 when v(xcols.xc1.q)=v(xcols.xc1.qb) rise=1
if (twl0 gt 0) & (sx0 gt 0)
  let r = (sx0 - twl0)*1e9
  echo "sh_flip_ns_0 = $&r"
end
if (twl1 gt 0) & (sx1 gt 0)
  let r = (sx1 - twl1)*1e9
  echo "sh_flip_ns_1 = $&r"
end
let sq0 = v(xcols.xc0.q)[length(time)-1]
let sqb0 = v(xcols.xc0.qb)[length(time)-1]
let sq1 = v(xcols.xc1.q)[length(time)-1]
let sqb1 = v(xcols.xc1.qb)[length(time)-1]
let s0 = (sq0 lt 0.1*vd) & (sqb0 gt 0.9*vd)
let s1 = (sq1 gt 0.9*vd) & (sqb1 lt 0.1*vd)
echo "sh_flipped_0 = $&s0"
echo "sh_flipped_1 = $&s1"
.endc
.end
