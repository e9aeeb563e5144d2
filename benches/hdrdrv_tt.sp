* hdrdrv_tt: header-gate buffer delays, levels and standby leakage, at the corner signoff gives
* Inputs come as the cosimulated sequencer drives them: ideal 0..VDD steps with 0.1 ns ramps.
* Loads as in the plan: BS_N on 16 Q1 gates (sg13_lv_pmos 1.2/0.3, drains at a standby VM of
* 0.6 VDDA) plus 40 fF of wire; each DCL_Nk on 16 path switches (0.3/0.13) plus 30 fF. The
* loads sit on their own supply, so VDRV carries the buffers' current alone.
* Sequence, 4 ns apart: active -> standby L3 (2 ns) -> wake (6 ns) -> L1 (10 ns) -> wake (14 ns)
* -> L2 (18 ns) -> wake (22 ns) -> L2 (26 ns), held to 60 ns.
* Prints (input at VDD/2 to output at VDDA/2, worst over the events): bs_fall_ns (the wake edge,
* budget 0.15 ns at ss), bs_rise_ns, dcl_rise_ns, dcl_fall_ns; bs_high_mv and dcl_high_mv (how
* far below VDDA the gates of the off headers settle in standby at L2: 0 means off for good);
* i_stby_na (the buffers' VDDA current held at L2, 50-60 ns, once the edges have settled).

VDRV VDDA 0 {vdda}
VLD  VDDL 0 {vdda}
VVM  VMB  0 {0.6*vdda}

* header gates: 16 columns' Q1 (drain on VM), or 16 path switches (drain near VDDA), plus wire
.subckt hd_q1load G VDDL VMB
XQ VMB G VDDL VDDL sg13_lv_pmos w=1.2u l=0.3u m=16 ad=0.288p as=0.288p pd=2.88u ps=2.88u
CW G 0 40f
.ends hd_q1load
.subckt hd_swload G VDDL
XS VDDL G VDDL VDDL sg13_lv_pmos w=0.3u l=0.13u m=16 ad=0.072p as=0.072p pd=1.08u ps=1.08u
CW G 0 30f
.ends hd_swload

VBS BSI  0 PWL(0 0 2n 0 2.1n {vdd} 6n {vdd} 6.1n 0 10n 0 10.1n {vdd} 14n {vdd} 14.1n 0
+ 18n 0 18.1n {vdd} 22n {vdd} 22.1n 0 26n 0 26.1n {vdd})
VD1 DI1 0 PWL(0 {vdd} 10n {vdd} 10.1n 0 14n 0 14.1n {vdd})
VD2 DI2 0 PWL(0 {vdd} 18n {vdd} 18.1n 0 22n 0 22.1n {vdd} 26n {vdd} 26.1n 0)
VD3 DI3 0 PWL(0 {vdd} 2n {vdd} 2.1n 0 6n 0 6.1n {vdd})

XDUT BSI DI1 DI2 DI3 BS_N DCL_N1 DCL_N2 DCL_N3 VDDA 0 hdrdrv
XLB BS_N VDDL VMB hd_q1load
XL1 DCL_N1 VDDL hd_swload
XL2 DCL_N2 VDDL hd_swload
XL3 DCL_N3 VDDL hd_swload

.csparam vh={vdd/2}
.csparam vha={vdda/2}
.csparam vdda={vdda}

* KLU for the transients (one thread comes from signoff's start-up file for plain decks)
.option klu
.control
save bsi di1 di2 di3 bs_n dcl_n1 dcl_n2 dcl_n3 vdrv#branch
tran 1p 60n
* BS_N: falls at the three wakes, rises at the four standby entries
let bf = 1
let br = 1
let k = 1
while k le 4
  let t = 1
  meas tran t trig v(bsi) val=vh rise=$&k targ v(bs_n) val=vha rise=$&k
  if k eq 1
    let br = t
  end
  if t gt br
    let br = t
  end
  if k le 3
    let t = 1
    meas tran t trig v(bsi) val=vh fall=$&k targ v(bs_n) val=vha fall=$&k
    if k eq 1
      let bf = t
    end
    if t gt bf
      let bf = t
    end
  end
  let k = k + 1
end
* DCL_Nk: each falls at its standby entry and rises at the wake after it (DCL_N2 falls twice)
let dr = 1
let df = 1
let n = 0
foreach p 1 2 3
  let t = 1
  meas tran t trig v(di$p) val=vh fall=1 targ v(dcl_n$p) val=vha fall=1
  if n eq 0
    let df = t
  end
  if t gt df
    let df = t
  end
  let t = 1
  meas tran t trig v(di$p) val=vh rise=1 targ v(dcl_n$p) val=vha rise=1
  if n eq 0
    let dr = t
  end
  if t gt dr
    let dr = t
  end
  let n = n + 1
end
* levels and leakage held at L2
let vb = 0
let v1 = 0
let v3 = 0
let iavg = 1
meas tran vb  avg v(bs_n)   from=50n to=60n
meas tran v1  avg v(dcl_n1) from=50n to=60n
meas tran v3  avg v(dcl_n3) from=50n to=60n
meas tran iavg avg vdrv#branch from=50n to=60n
let bs_fall_ns = bf * 1e9
let bs_rise_ns = br * 1e9
let dcl_rise_ns = dr * 1e9
let dcl_fall_ns = df * 1e9
let bs_high_mv = (vdda - vb) * 1e3
let dcl_high_mv = (vdda - min(v1, v3)) * 1e3
let i_stby_na = -iavg * 1e9
print bs_fall_ns bs_rise_ns dcl_rise_ns dcl_fall_ns
print bs_high_mv dcl_high_mv i_stby_na
.endc
.end
