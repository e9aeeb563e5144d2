saoffset: input offset of one sense amplifier, by bisection inside one run
* One sa, inputs from ideal sources at a common mode of VDDA - 0.1 V, outputs loaded with 2 fF each
* (the dout inputs and a short wire). Each step holds V(BL) - V(BLB) = vd, resets the sa (SAE low),
* raises SAE and reads which output went to VDD; every step is a fresh transient from the reset
* state, with the die's mismatch kept. The offset is the vd at which the decision flips: positive
* when BL must stand that much above BLB to read a 1.
* First the two ends (+-60 mV) must decide fully (one output above 90% of VDD, the other below 10%)
* and the right way round; then 12 halvings, each taking the sign of OUT - OUTB 1.35 ns after SAE,
* leave the offset within 120 mV / 2^12 = 0.03 mV. A failed transient, or an end that decides
* wrongly (an offset beyond 60 mV or a broken latch), prints no offset_mv, and the run fails.
VDD VDD 0 {vdd}
VCM CM 0 {vdda-0.1}
VBL BL 0 {vdda-0.1}
VBLB BLB 0 {vdda-0.1}
VSAE SAE 0 PWL(0 0 0.1n 0 0.15n {vdd})
XSA BL BLB SAE 0 OUT OUTB VDD 0 sa
* dout input gates and a short wire, wire-load capacitors
COUT OUT 0 2f
COUTB OUTB 0 2f
* KLU for the transients (one thread comes from signoff's start-up file for plain decks)
.option klu
.control
save v(out) v(outb) v(cm) v(vdd)
* the search's state lives in the const plot, which survives "destroy all"; each step destroys the
* previous transient first, so a failed one leaves o = ob = -1 and no stale waveform
setplot const
let vcm = -1
let vd = -1
let lo = -0.06
let hi = 0.06
let x = 0
let vp = 0
let vn = 0
let o = -1
let ob = -1
let one = 0
let zero = 0
let ok = 1
let nweak = 0
let k = 0
op
let vcm = v(cm)
let vd = v(vdd)
if (vcm lt 0) | (vd lt 0)
  let ok = 0
end
while k lt 14
  if k = 0
    let x = hi
  else
    if k = 1
      let x = lo
    else
      let x = (lo + hi)/2
    end
  end
  let vp = vcm + x/2
  let vn = vcm - x/2
  alter vbl dc = vp
  alter vblb dc = vn
  destroy all
  let o = -1
  let ob = -1
  tran 5p 1.5n
  let o = v(out)[length(time)-1]
  let ob = v(outb)[length(time)-1]
  let one = (o gt 0.9*vd) & (ob lt 0.1*vd)
  let zero = (ob gt 0.9*vd) & (o lt 0.1*vd)
  if (o lt -0.5) | (ob lt -0.5)
    * still -1: the transient failed
    let ok = 0
  end
  if k lt 2
    * the ends must decide fully and the right way round
    if k = 0
      if one = 0
        let ok = 0
      end
    else
      if zero = 0
        let ok = 0
      end
    end
  else
    if (one = 0) & (zero = 0)
      * not resolved 1.35 ns after SAE: vd is within a millivolt of the offset, where the
      * latch regenerates slowly (ss, -20 C); the sign of OUT - OUTB still tells its leaning
      let nweak = nweak + 1
    end
    if o gt ob
      let hi = x
    else
      let lo = x
    end
  end
  let k = k + 1
end
if ok = 1
  let off = (lo + hi)/2*1e3
  echo "offset_mv = $&off"
  echo "saoffset: steps left unresolved at the end: $&nweak"
else
  echo "saoffset: no valid bisection (ends decided: $&ok, unresolved steps: $&nweak)"
end
.endc
.end
