sacut: a cut-off column's sense amplifier (KILL high) and a live one, both bitlines low; VDD energy
* Block deck (no row). Eight sa, each on its own VDD source (KILL high is that source too), SAE
* high 1.2 ns between 50% points (50 ps edges) in a 4 ns cycle, outputs loaded with 2 fF each (the
* dout inputs and a short wire, as benches/saoffset.sp). Bitlines from ideal sources, or floating:
*   k02   KILL high, BL = BLB = 0.2 V: a cut-off column, whose bitlines float down to 0.2-0.25 V
*         within some 16 reads (its cells collapse and every word line opens one onto them)
*   k06   KILL high, BL = BLB = 0.6 V (the input pair conducts: DI and DIB fall)
*   kh    KILL high, BL = BLB = VDDA
*   kd    KILL high, BL 0.25 V, BLB 0.15 V
*   kdr   KILL high, BL 0.15 V, BLB 0.25 V
*   kf    KILL high, bitlines floating, 9 fF each from 0.3 V
*   l02   KILL low, BL = BLB = 0.2 V: a live sa with both bitlines below the input pair's threshold,
*         for reference (DI, DIB stay at VDD, XS1/XS2 hold both outputs low, the latch tail is on)
*   lrd   KILL low, BL = VDDA, BLB = 0.3 V: a live read, for scale
* Prints, for each case C, only from measures that succeeded:
*   e_C_pj : energy from the case's VDD source over the third cycle (8 to 12 ns)
*   i_C_ua : its mean current over the last 0.2 ns that SAE is high (the static part)
VDD VDD 0 {vdd}
VSAE SAE 0 PULSE(0 {vdd} 0.475n 50p 50p 1.15n 4n)
VK02 VK02 0 {vdd}
VBL02 BL02 0 0.2
VBLB02 BLB02 0 0.2
XK02 BL02 BLB02 SAE VK02 OK02 OBK02 VK02 0 sa
VK06 VK06 0 {vdd}
VBL06 BL06 0 0.6
VBLB06 BLB06 0 0.6
XK06 BL06 BLB06 SAE VK06 OK06 OBK06 VK06 0 sa
VKH VKH 0 {vdd}
VBLH BLH 0 {vdda}
XKH BLH BLH SAE VKH OKH OBKH VKH 0 sa
VKD VKD 0 {vdd}
VBLD BLD 0 0.25
VBLBD BLBD 0 0.15
XKD BLD BLBD SAE VKD OKD OBKD VKD 0 sa
VKDR VKDR 0 {vdd}
XKDR BLBD BLD SAE VKDR OKDR OBKDR VKDR 0 sa
VKF VKF 0 {vdd}
CBLF BLF 0 9f
CBLBF BLBF 0 9f
XKF BLF BLBF SAE VKF OKF OBKF VKF 0 sa
VL02 VL02 0 {vdd}
XL02 BL02 BLB02 SAE 0 OL02 OBL02 VL02 0 sa
VLRD VLRD 0 {vdd}
VBLBR BLBR 0 0.3
XLRD BLH BLBR SAE 0 OLRD OBLRD VLRD 0 sa
* output loads
COK02 OK02 0 2f
COBK02 OBK02 0 2f
COK06 OK06 0 2f
COBK06 OBK06 0 2f
COKH OKH 0 2f
COBKH OBKH 0 2f
COKD OKD 0 2f
COBKD OBKD 0 2f
COKDR OKDR 0 2f
COBKDR OBKDR 0 2f
COKF OKF 0 2f
COBKF OBKF 0 2f
COL02 OL02 0 2f
COBL02 OBL02 0 2f
COLRD OLRD 0 2f
COBLRD OBLRD 0 2f
.ic v(blf)=0.3 v(blbf)=0.3
* KLU for the transient (one thread comes from signoff's start-up file for plain decks)
.option klu
.control
save i(vk02) i(vk06) i(vkh) i(vkd) i(vkdr) i(vkf) i(vl02) i(vlrd) v(vdd)
tran 2p 12n
let vd = v(vdd)[0]
foreach c k02 k06 kh kd kdr kf l02 lrd
  * a failed measure keeps its old value: start each from a value no measure can give
  let q = 1
  let ia = 1
  meas tran q integ i(v$c) from=8n to=12n
  meas tran ia avg i(v$c) from=9.45n to=9.65n
  if q lt 0.5
    let r = -q*vd*1e12
    echo "e_{$c}_pj = $&r"
  end
  if ia lt 0.5
    let r = -ia*1e6
    echo "i_{$c}_ua = $&r"
  end
end
.endc
.end
