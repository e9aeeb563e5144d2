senpath: four reads through a real column, prech, sa and dout (Q into 20 fF), wdrv idle
* One column (16 cells, header slice with Q1 on, 3 fF wire a bitline) with its prech, wdrv (WEN = 0),
* sa and dout. Row 0 holds 1, row 1 holds 0, Q starts at 0 (set explicitly). Reads 3 ns apart
* (330 MHz): precharge off, word line up (50 ps edges, from VDD), SAE up a slot later as the word line
* falls, so the bitlines float while the sa decides. Reads 0, 1 (rows 0, 1) use a 0.1 ns slot, which
* leaves a split of some 100-200 mV; reads 2, 3 (rows 0, 1) the plan's 0.5 ns, which leaves nearly
* the whole swing. Q changes on every read: 0 -> 1 -> 0 -> 1 -> 0.
* Prints, for read k = 0..3:
*   t90_ns_k   : WL rising through VDD/2 until the split |V(BL) - V(BLB)| reaches 90 mV
*   split_mv_k : the split when SAE rises through VDD/2 (signed: + when BL is higher)
*   kick_mv_k  : how much of the split the sa takes back (kickback) between SAE through VDD/2 and
*                its winning output through VDD/2, the bitlines floating meanwhile. Most of it
*                comes after the input stage has decided (DI/DIB falling to 0 through the input
*                devices' gate-drain capacitance); benches/blocks/sakick.sp measures what kickback
*                does to the decision itself
*   sa_ns_k    : SAE through VDD/2 to the winning output through VDD/2
*   q_ns_k     : winning output through VDD/2 to Q within 10% of VDD of its new level
*   wl_q_ns_k  : WL through VDD/2 to Q within 10% of VDD of its new level
*   right_k    : 1 when Q holds the cell's value at the end of the read's cycle
VDD VDD 0 {vdd}
VDDA VDDA 0 {vdda}
XCOL BL BLB WL0 WL1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 VM VDDA 0 0 VDDA VDDA VDDA 0 col
XPRE BL BLB PCH_N 0 VDDA 0 prech
XWD BL BLB 0 0 0 0 0 VDD 0 wdrv
XSA BL BLB SAE 0 OUT OUTB VDD 0 sa
XDO OUT OUTB OUT OUTB 0 Q VDD 0 dout
CQ Q 0 20f
* read k starts at b = 3k ns; 50% points: precharge off b + 0.5, WL b + 0.6 to the SAE rise,
* SAE b + 0.7 (reads 0, 1) or b + 1.1 (reads 2, 3) to b + 1.9, precharge on b + 2.0
VPCH PCH_N 0 PWL(0 0 0.475n 0 0.525n {vdda} 1.975n {vdda} 2.025n 0
+ 3.475n 0 3.525n {vdda} 4.975n {vdda} 5.025n 0
+ 6.475n 0 6.525n {vdda} 7.975n {vdda} 8.025n 0
+ 9.475n 0 9.525n {vdda} 10.975n {vdda} 11.025n 0)
VWL0 WL0 0 PWL(0 0 0.575n 0 0.625n {vdd} 0.675n {vdd} 0.725n 0
+ 6.575n 0 6.625n {vdd} 7.075n {vdd} 7.125n 0)
VWL1 WL1 0 PWL(0 0 3.575n 0 3.625n {vdd} 3.675n {vdd} 3.725n 0
+ 9.575n 0 9.625n {vdd} 10.075n {vdd} 10.125n 0)
VSAE SAE 0 PWL(0 0 0.675n 0 0.725n {vdd} 1.875n {vdd} 1.925n 0
+ 3.675n 0 3.725n {vdd} 4.875n {vdd} 4.925n 0
+ 7.075n 0 7.125n {vdd} 7.875n {vdd} 7.925n 0
+ 10.075n 0 10.125n {vdd} 10.875n {vdd} 10.925n 0)
* every cell set explicitly: row 0 holds 1, row 1 holds 0, the rest a checkerboard (a cell left
* to the operating point can settle at its metastable point and load VM)
.ic v(q)=0 v(xdo.yb)={vdd} v(xdo.y)=0 v(bl)={vdda} v(blb)={vdda}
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
save v(bl) v(blb) v(wl0) v(wl1) v(sae) v(out) v(outb) v(q) v(vdd)
tran 2p 12n
let vd = v(vdd)[0]
let vh = vd/2
let vlo = 0.1*vd
let vhi = 0.9*vd
let dif = v(bl) - v(blb)
let adif = abs(dif)
let k = 0
while k lt 4
  let t0 = 0.3e-9 + k*3e-9
  let t1 = t0 + 2.6e-9
  let odd = k - 2*floor(k/2)
  * a failed measure keeps its old value: start each from -1 and print only what succeeded
  let twl = -1
  let t90 = -1
  let ts = -1
  let tw = -1
  let tq = -1
  let sp = -1
  let spmin = -1
  let qe = -1
  meas tran ts when v(sae)=$&vh rise=1 from=$&t0 to=$&t1
  meas tran t90 when adif=0.09 rise=1 from=$&t0 to=$&t1
  if odd = 0
    meas tran twl when v(wl0)=$&vh rise=1 from=$&t0 to=$&t1
    meas tran tw when v(out)=$&vh rise=1 from=$&t0 to=$&t1
    meas tran tq when v(q)=$&vhi rise=last from=$&t0 to=$&t1
  else
    meas tran twl when v(wl1)=$&vh rise=1 from=$&t0 to=$&t1
    meas tran tw when v(outb)=$&vh rise=1 from=$&t0 to=$&t1
    meas tran tq when v(q)=$&vlo fall=last from=$&t0 to=$&t1
  end
  meas tran qe find v(q) at=$&t1
  if (ts gt 0) & (tw gt ts)
    meas tran sp find dif at=$&ts
    meas tran spmin min adif from=$&ts to=$&tw
  end
  if (twl gt 0) & (t90 gt twl)
    let r = (t90 - twl)*1e9
    echo "t90_ns_$&k = $&r"
  end
  if (ts gt 0) & (tw gt ts) & (spmin ge 0)
    let r = sp*1e3
    echo "split_mv_$&k = $&r"
    let r = (abs(sp) - spmin)*1e3
    echo "kick_mv_$&k = $&r"
    let r = (tw - ts)*1e9
    echo "sa_ns_$&k = $&r"
  end
  if (twl gt 0) & (tw gt 0) & (tq gt tw)
    let r = (tq - tw)*1e9
    echo "q_ns_$&k = $&r"
    let r = (tq - twl)*1e9
    echo "wl_q_ns_$&k = $&r"
  end
  let r = (qe gt vhi)
  if odd = 1
    let r = (qe lt vlo) & (qe gt -0.5)
  end
  echo "right_$&k = $&r"
  let k = k + 1
end
.endc
.end
