sakick: the sa's offset referred to ideal sources and to floating bitlines, in one run (one die)
* The same bisection as benches/saoffset.sp, done twice on the same sa instance (so with the same
* mismatch): first with the inputs held by ideal sources, then with the bitlines as floating
* capacitors, let go 10 ps before SAE rises, as in a read. The difference is what kickback (the
* input devices' charge thrown back onto the bitlines) does to the split the sa needs.
* Bitline: 8 fF (benches/blocks/prech.sp measures 9 fF on a real column, the sa's own gates
* included; they are in the circuit here). Prints offset_mv (ideal sources), offset_float_mv
* (floating bitlines) and kick_shift_mv, their difference; nothing when a search fails.
VDD VDD 0 {vdd}
VCM CM 0 {vdda-0.1}
VBL BLS 0 {vdda-0.1}
VBLB BLBS 0 {vdda-0.1}
* bench switches: SA-side (opens at 0.085 ns) in parallel with SB-side (held closed for the
* ideal-source pass, open for the floating pass)
VSWA SWA 0 PWL(0 1 0.08n 1 0.09n 0)
VSWB SWB 0 1
S1A BLS BL SWA 0 swm
S1B BLS BL SWB 0 swm
S2A BLBS BLB SWA 0 swm
S2B BLBS BLB SWB 0 swm
.model swm sw vt=0.5 vh=0 ron=10 roff=1e15
* bitline wire and cell junctions, wire-load capacitors
CBL BL 0 8f
CBLB BLB 0 8f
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
let off0 = 0
let off1 = 0
let ok0 = 0
let okv = 1
let pass = 0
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
  let okv = 0
end
while pass lt 2
  if pass = 1
    alter vswb dc = 0
  end
  let lo = -0.06
  let hi = 0.06
  let ok = okv
  let nweak = 0
  let k = 0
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
  if pass = 0
    let off0 = (lo + hi)/2*1e3
    let ok0 = ok
  end
  let pass = pass + 1
end
if (ok0 = 1) & (ok = 1)
  let off1 = (lo + hi)/2*1e3
  let dsh = off1 - off0
  echo "offset_mv = $&off0"
  echo "offset_float_mv = $&off1"
  echo "kick_shift_mv = $&dsh"
else
  echo "sakick: no valid bisection (ideal pass: $&ok0, floating pass: $&ok)"
end
.endc
.end
