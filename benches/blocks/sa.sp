sa: six reads through the sense amplifier into dout, 20 fF on Q, inputs from ideal sources
* Inputs at a common mode of VDDA - 0.1 V; each read holds vd = V(BL) - V(BLB) while SAE is high
* (0.5 ns, 50 ps edges) and changes it in the reset phase between reads (0.7 ns). Reads, with Q
* starting at 0 (set explicitly): +90 mV (Q 0 -> 1), -90 mV (1 -> 0), -10 mV (0 stays 0),
* +10 mV (0 -> 1), +10 mV (1 stays 1), -10 mV (1 -> 0). 90 mV is the split budget; 10 mV is slow.
* Prints, for each read k = 0..5:
*   sa_ns_k    : SAE rising through VDD/2 to the winning output rising through VDD/2
*   glitch_mv_k: highest excursion of the losing output during the read (ideally 0)
*   q_ns_k     : winning output through VDD/2 to Q within 10% of VDD of its new level (changing reads)
*   qdip_mv_k  : largest excursion of Q away from its level during a read that keeps it
*   right_k    : 1 when the right output rose above 90% of VDD while the other stayed below VDD/2,
*                and Q is within 10% of VDD of the right level 0.55 ns after SAE fell
* The repair's choice, on a second sa and dout with the same inputs: SH high, OUT1/OUTB1 from that
* sa and OUT0/OUTB0 crossed (its OUTB and OUT), so a latch that took OUT0 would read the inverse:
*   q_sh_ns_k  : its winning output through VDD/2 to Q2 within 10% of VDD (changing reads)
*   right_sh_k : 1 when Q2 is within 10% of VDD of the right level 0.55 ns after SAE fell
VDD VDD 0 {vdd}
VCM CM 0 {vdda-0.1}
* vd steps in the middle of each reset phase (SAE low), read k's SAE rises at 0.2 + 1.2 k ns
VDIF DIF 0 PWL(0 0.09 0.75n 0.09 0.8n -0.09 1.95n -0.09 2.0n -0.01
+ 3.15n -0.01 3.2n 0.01 5.55n 0.01 5.6n -0.01 7.2n -0.01)
EBL BL CM DIF 0 0.5
EBLB BLB CM DIF 0 -0.5
VSAE SAE 0 PULSE(0 {vdd} 0.175n 50p 50p 0.45n 1.2n)
XSA BL BLB SAE 0 OUT OUTB VDD 0 sa
XDO OUT OUTB OUT OUTB 0 Q VDD 0 dout
CQ Q 0 20f
XSA2 BL BLB SAE 0 OUT2 OUTB2 VDD 0 sa
XDO2 OUTB2 OUT2 OUT2 OUTB2 VDD Q2 VDD 0 dout
CQ2 Q2 0 20f
.ic v(q)=0 v(xdo.yb)={vdd} v(xdo.y)=0 v(q2)=0 v(xdo2.yb)={vdd} v(xdo2.y)=0
* KLU for the transients (one thread comes from signoff's start-up file for plain decks)
.option klu
.control
save v(out) v(outb) v(sae) v(q) v(vdd) v(dif) v(out2) v(outb2) v(q2)
tran 2p 7.3n
let vd = v(vdd)[0]
let vh = vd/2
let vlo = 0.1*vd
let vhi = 0.9*vd
* per read: whether vd > 0 (the right winner is OUT), whether Q changes (its level after the read
* is then the same flag); no negative entries, which compose would read as subtractions
compose pos values 1 0 0 1 1 0
compose chg values 1 1 0 1 0 1
let k = 0
while k lt 6
  let t0 = 0.1e-9 + k*1.2e-9
  * t1: end of the read's window, in the next reset phase
  let t1 = t0 + 1.1e-9
  * a failed measure keeps its old value: start each from -1 and print only what succeeded
  let ow = -1
  let qe = -1
  let ts = -1
  let tw = -1
  let gl = -1
  let tq = -1
  let qx = -1
  let qn = -1
  meas tran ts when v(sae)=$&vh rise=1 from=$&t0 to=$&t1
  if pos[$&k] gt 0
    meas tran tw when v(out)=$&vh rise=1 from=$&t0 to=$&t1
    meas tran gl max v(outb) from=$&t0 to=$&t1
    meas tran ow max v(out) from=$&t0 to=$&t1
  else
    meas tran tw when v(outb)=$&vh rise=1 from=$&t0 to=$&t1
    meas tran gl max v(out) from=$&t0 to=$&t1
    meas tran ow max v(outb) from=$&t0 to=$&t1
  end
  meas tran qe find v(q) at=$&t1
  let qe2 = -1
  let tw2 = -1
  let tq2 = -1
  meas tran qe2 find v(q2) at=$&t1
  if pos[$&k] gt 0
    meas tran tw2 when v(out2)=$&vh rise=1 from=$&t0 to=$&t1
  else
    meas tran tw2 when v(outb2)=$&vh rise=1 from=$&t0 to=$&t1
  end
  if chg[$&k] gt 0
    if pos[$&k] gt 0
      meas tran tq2 when v(q2)=$&vhi rise=last from=$&t0 to=$&t1
    else
      meas tran tq2 when v(q2)=$&vlo fall=last from=$&t0 to=$&t1
    end
  end
  if chg[$&k] gt 0
    if pos[$&k] gt 0
      meas tran tq when v(q)=$&vhi rise=last from=$&t0 to=$&t1
    else
      meas tran tq when v(q)=$&vlo fall=last from=$&t0 to=$&t1
    end
  else
    if pos[$&k] gt 0
      meas tran qn min v(q) from=$&t0 to=$&t1
      let qx = (vd - qn)*1e3
    else
      meas tran qn max v(q) from=$&t0 to=$&t1
      let qx = qn*1e3
    end
  end
  if (ts gt 0) & (tw gt 0)
    let r = (tw - ts)*1e9
    echo "sa_ns_$&k = $&r"
  end
  if gl ge 0
    let r = gl*1e3
    echo "glitch_mv_$&k = $&r"
  end
  if (tw gt 0) & (tq gt 0)
    let r = (tq - tw)*1e9
    echo "q_ns_$&k = $&r"
  end
  if qn ge 0
    echo "qdip_mv_$&k = $&qx"
  end
  * Q is judged at the end of the window, i.e. 0.55 ns after SAE fell: it must hold
  let qok = (qe gt vhi)
  if pos[$&k] = 0
    let qok = (qe lt vlo)
  end
  let r = (ow gt vhi) & (gl lt vh) & (gl gt -0.5) & qok
  echo "right_$&k = $&r"
  if (tw2 gt 0) & (tq2 gt 0)
    let r = (tq2 - tw2)*1e9
    echo "q_sh_ns_$&k = $&r"
  end
  let r = (qe2 gt vhi)
  if pos[$&k] = 0
    let r = (qe2 lt vlo) & (qe2 gt -0.5)
  end
  echo "right_sh_$&k = $&r"
  let k = k + 1
end
.endc
.end
