* rowdec_tt: row decoder delays and decoding, every address, on the extracted 17-column word line,
* at the corner signoff gives; then the first access after power-up with every pull-down gate high.
* Addresses in the order 1 0 3 2 5 4 ... 15 14 (cycle i reads address i XOR 1), one a 4 ns cycle: A
* changes 0.2 ns into the cycle while WLEN is low, WLEN rises at 1.5 ns and falls at 3.0 ns. A and
* WLEN come through two bench inverters each, as from flops. Word-line load, from the drawn column's
* extraction (build/extracted/col.spice, `make layout` and `signoff extract signoff/column.toml`,
* wire capacitance only, of layout/col.py) times 17 columns: 34 access gates (sg13_lv_nmos
* 0.15/0.16; half with the cell node at 0, half at VDD, drains on precharged bitlines); 1.705 fF of
* wire a column on an inner word line, 0.905 fF of it to its paired neighbour (WL1-WL2, WL3-WL4, ...
* WL13-WL14 run side by side: 15.39 fF over 17 columns, kept as a coupling capacitor), the rest to
* lines that stay still in a read (VSS, VDDA, VM, the precharged bitlines: 13.6 fF to ground); WL0
* 1.122 fF and WL15 1.017 fF a column, no paired neighbour. The first run starts with every
* pull-down gate (xdut.xrK.yn) at 0 V, as after a long standby or a power-up, and every word line at
* 0: its first access (address 1, beside the decayed WL2) is the first access after standby, and
* each pair's odd row fires with its even neighbour's gate decayed. The second run starts every
* pull-down gate at VDD (the other power-up state), two cycles. Prints: wl_rise_ns, wl_fall_ns
* (worst over the 16 addresses, WLEN at VDD/2 to the word line at VDD/2); wl_nbr_max_v (highest
* paired neighbour of the firing row, volts, over the whole cycle); wl_unsel_max_v (highest
* unselected word line, volts, any cycle, both runs); a_to_pre_ns (worst A to group-1 predecode
* line, VDD/2 to VDD/2: WLEN must reach the rows no earlier than this after A); first_rows_standby,
* first_rows_pwrup (word lines above VDD/2 in the first access of each run: 1); errors = word-line
* samples wrong in either run (the selected row not above 0.9 VDD while WLEN is high; any other row,
* or any row while WLEN is low or A moves, not below 0.1 VDD).
* BS_N (the drivers' header gate) comes through a bench driver into 50 fF, low in both runs as in
* operation. A third run is the wake: it starts with BS_N high, the drivers' rail VDW at 0 V (the
* worst a standby can leave it) and every pull-down gate and word line at 0; BS_N falls 3.5 ns (one
* 4 ns cycle less the sequencer's 0.5 ns clock-to-output) before the first WLEN rise, whose access
* (address 1, beside the decayed WL2) and the next (address 0) are checked as above. Prints also:
* vdw_settle_ns (BS_N at VDD/2 to VDW within 2% of VDD); wake_bsn_lead_ns (BS_N at VDD/2 to the
* first WLEN at VDD/2, the bench's condition); wake_rise_ns, wake_fall_ns and wake_nbr_max_v (the
* first access after the wake: WLEN to WL1, and WL2's highest); first_rows_wake (1). errors and
* wl_unsel_max_v cover all three runs.

VDD VDD 0 {vdd}

* start value of the pull-down gates: 0 in the first run, VDD in the second (alterparam)
.param ynf=0
.param yn0={ynf*vdd}
* the wake run: BS_N starts high (bsf=1), VDW at 0 (vwf=0), the accesses one cycle later (tsh)
.param bsf=0
.param vwf=1
.param tsh=0
.param vw0={vwf*vdd}

* bench drivers: a source and two inverters a signal (not part of the cell)
.subckt rd_buf IN OUT VDD VSS
XP1 M IN VDD VDD sg13_lv_pmos w=1.0u l=0.13u ad=0.24p as=0.24p pd=2.48u ps=2.48u
XN1 M IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.12p as=0.12p pd=1.48u ps=1.48u
XP2 OUT M VDD VDD sg13_lv_pmos w=2.0u l=0.13u ad=0.48p as=0.48p pd=4.48u ps=4.48u
XN2 OUT M VSS VSS sg13_lv_nmos w=1.0u l=0.13u ad=0.24p as=0.24p pd=2.48u ps=2.48u
.ends rd_buf

* WLEN's driver, as ctrl's should be: the four NAND3 inputs take about 20 fF
.subckt rd_bufwe IN OUT VDD VSS
XP1 M IN VDD VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.36p as=0.36p pd=3.48u ps=3.48u
XN1 M IN VSS VSS sg13_lv_nmos w=0.75u l=0.13u ad=0.18p as=0.18p pd=1.98u ps=1.98u
XP2 OUT M VDD VDD sg13_lv_pmos w=4.0u l=0.13u ad=0.96p as=0.96p pd=8.48u ps=8.48u
XN2 OUT M VSS VSS sg13_lv_nmos w=2.0u l=0.13u ad=0.48p as=0.48p pd=4.48u ps=4.48u
.ends rd_bufwe

* word-line load: 17 cells' access devices on each side, and the wire to still lines
.subckt rd_wlload WL VDD VSS cw=13.6f
XA0 VDD WL VSS VSS sg13_lv_nmos w=0.15u l=0.16u m=17 ad=0.036p as=0.036p pd=0.78u ps=0.78u
XA1 VDD WL VDD VSS sg13_lv_nmos w=0.15u l=0.16u m=17 ad=0.036p as=0.036p pd=0.78u ps=0.78u
CW WL VSS {cw}
.ends rd_wlload

* address bit k is 1 during cycles whose number has bit k set, A0 inverted (address = cycle XOR 1)
VA0 SA0 0 PULSE({vdd} 0 {4.2n+tsh} 50p 50p 3.95n 8n)
VA1 SA1 0 PULSE(0 {vdd} {8.2n+tsh} 50p 50p 7.95n 16n)
VA2 SA2 0 PULSE(0 {vdd} {16.2n+tsh} 50p 50p 15.95n 32n)
VA3 SA3 0 PULSE(0 {vdd} {32.2n+tsh} 50p 50p 31.95n 64n)
VWE SWE 0 PULSE(0 {vdd} {1.5n+tsh} 50p 50p 1.45n 4n)
* BS_N: low throughout, or (wake) high until 3.5 ns before the first WLEN rise
* (tsh/2: at 2 ns in the wake run, 3.5 ns before WLEN's rise at 5.5 ns)
VBS SBS 0 PULSE({bsf*vdd} 0 {tsh/2} 50p 50p 1u 2u)
XBA0 SA0 A0 VDD 0 rd_buf
XBA1 SA1 A1 VDD 0 rd_buf
XBA2 SA2 A2 VDD 0 rd_buf
XBA3 SA3 A3 VDD 0 rd_buf
XBWE SWE WLEN VDD 0 rd_bufwe
XBBS SBS BS_N VDD 0 rd_buf
* BS_N's line to the 17 columns' header switches (a slower edge than the bench driver's alone)
CBS BS_N 0 50f

XDUT A0 A1 A2 A3 WLEN BS_N WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14
+ WL15 VDD 0 rowdec

XL0 WL0 VDD 0 rd_wlload cw=19.08f
XL1 WL1 VDD 0 rd_wlload cw=13.65f
XL2 WL2 VDD 0 rd_wlload cw=13.64f
XL3 WL3 VDD 0 rd_wlload cw=13.6f
XL4 WL4 VDD 0 rd_wlload cw=13.6f
XL5 WL5 VDD 0 rd_wlload cw=13.6f
XL6 WL6 VDD 0 rd_wlload cw=13.6f
XL7 WL7 VDD 0 rd_wlload cw=13.6f
XL8 WL8 VDD 0 rd_wlload cw=13.6f
XL9 WL9 VDD 0 rd_wlload cw=13.6f
XL10 WL10 VDD 0 rd_wlload cw=13.6f
XL11 WL11 VDD 0 rd_wlload cw=13.6f
XL12 WL12 VDD 0 rd_wlload cw=13.6f
XL13 WL13 VDD 0 rd_wlload cw=13.6f
XL14 WL14 VDD 0 rd_wlload cw=13.6f
XL15 WL15 VDD 0 rd_wlload cw=17.29f
* paired word lines' coupling (0.905 fF a column, 17 columns)
CC1 WL1 WL2 15.39f
CC3 WL3 WL4 15.39f
CC5 WL5 WL6 15.39f
CC7 WL7 WL8 15.39f
CC9 WL9 WL10 15.39f
CC11 WL11 WL12 15.39f
CC13 WL13 WL14 15.39f

.ic v(xdut.xr0.yn)={yn0} v(xdut.xr1.yn)={yn0} v(xdut.xr2.yn)={yn0} v(xdut.xr3.yn)={yn0} v(xdut.xr4.yn)={yn0} v(xdut.xr5.yn)={yn0} v(xdut.xr6.yn)={yn0} v(xdut.xr7.yn)={yn0} v(xdut.xr8.yn)={yn0} v(xdut.xr9.yn)={yn0} v(xdut.xr10.yn)={yn0} v(xdut.xr11.yn)={yn0} v(xdut.xr12.yn)={yn0} v(xdut.xr13.yn)={yn0} v(xdut.xr14.yn)={yn0} v(xdut.xr15.yn)={yn0}
.ic v(xdut.vdw)={vw0}
.ic v(wl0)=0 v(wl1)=0 v(wl2)=0 v(wl3)=0 v(wl4)=0 v(wl5)=0 v(wl6)=0 v(wl7)=0 v(wl8)=0 v(wl9)=0 v(wl10)=0 v(wl11)=0 v(wl12)=0 v(wl13)=0 v(wl14)=0 v(wl15)=0

.csparam vh={vdd/2}
.csparam lo={0.1*vdd}
.csparam hi={0.9*vdd}
.csparam hi98={0.98*vdd}

* KLU for the transients (one thread comes from signoff's start-up file for plain decks)
.option klu
.control
save wlen bs_n xdut.vdw a0 a1 a2 a3 xdut.p1n0 xdut.p1n1 xdut.p1n2 xdut.p1n3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
* 5 ps print step (ngspice's step limit when none is given): at ss 65 CPU-s for the three runs
* against 159 at 2 ps, the delays 0.2 ps longer and the neighbour's peak 0.3 mV lower (10 ps:
* 39 CPU-s, the delays 0.9 ps longer, the peak 1.5 mV lower; commit d159a1a, 2026-12-26)
tran 5p 64n
* each figure starts at a value that fails its check, and a measure that fails leaves it there
let errors = 0
let rmax = 1
let fmax = 1
let pmax = 1
let nmax = 0
let umax = 0
let first_rows_standby = 0
let i = 0
while i lt 16
  let t0 = i * 4e-9
  let k = i + 1
  * address of cycle i: i XOR 1
  let ad = i + 1 - 2 * (i - 2 * floor(i / 2))
  * the paired neighbour of the firing row (rows 0 and 15 have none: -1)
  let nb = -1
  if ad gt 0
    if ad lt 15
      let nb = ad + 1 - 2 * (1 - (ad - 2 * floor(ad / 2)))
    end
  end
  * delays: address ad is the k-th WLEN pulse; its word line rises and falls once in the run
  let tr = 1
  let tf = 1
  meas tran tr trig v(wlen) val=vh rise=$&k targ v(wl$&ad) val=vh rise=1
  meas tran tf trig v(wlen) val=vh fall=$&k targ v(wl$&ad) val=vh fall=1
  if i eq 0
    let rmax = tr
    let fmax = tf
  end
  if tr gt rmax
    let rmax = tr
  end
  if tf gt fmax
    let fmax = tf
  end
  * every row: the selected one high mid-pulse, all others low; all low while A moves and after
  let j = 0
  while j lt 16
    let tmid = t0 + 2.8e-9
    let tw0 = t0 + 0.1e-9
    let tw1 = t0 + 1.45e-9
    let tend = t0 + 3.95e-9
    let vmid = vh
    let vmax = vh
    let vend = vh
    let vcyc = vh
    meas tran vmid find v(wl$&j) at=$&tmid
    meas tran vmax max v(wl$&j) from=$&tw0 to=$&tw1
    meas tran vend find v(wl$&j) at=$&tend
    if i eq 0
      if vmid gt vh
        let first_rows_standby = first_rows_standby + 1
      end
    end
    if ad eq j
      if vmid lt hi
        let errors = errors + 1
        echo "address $&ad: row $&j not selected"
      end
    else
      meas tran vcyc max v(wl$&j) from=$&tw0 to=$&tend
      if vcyc gt umax
        let umax = vcyc
      end
      if j eq nb
        if vcyc gt nmax
          let nmax = vcyc
        end
      end
      if vmid gt lo
        let errors = errors + 1
        echo "address $&ad: row $&j also selected"
      end
    end
    if vmax gt lo
      let errors = errors + 1
      echo "address $&ad: row $&j glitch while A moves"
    end
    if vend gt lo
      let errors = errors + 1
      echo "address $&ad: row $&j still high after WLEN falls"
    end
    let j = j + 1
  end
  let i = i + 1
end
* address to group-1 predecode: at cycles 4, 8 and 12 A2 (and at 8 A3) moves; the two lines
* that change each time are timed from A2 at VDD/2
compose cyc values 4 4 8 8 12 12
compose line values 0 1 1 2 2 3
let n = 0
while n lt 6
  let tp = cyc[n] * 4e-9 + 0.1e-9
  let p = line[n]
  let tap = 1
  meas tran tap trig v(a2) val=vh cross=1 from=$&tp targ v(xdut.p1n$&p) val=vh cross=1 from=$&tp
  if n eq 0
    let pmax = tap
  end
  if tap gt pmax
    let pmax = tap
  end
  let n = n + 1
end
let wl_rise_ns = rmax * 1e9
let wl_fall_ns = fmax * 1e9
let a_to_pre_ns = pmax * 1e9
let wl_nbr_max_v = nmax
* keep the first run's figures across the second run
set keep_rise = "$&wl_rise_ns"
set keep_fall = "$&wl_fall_ns"
set keep_pre = "$&a_to_pre_ns"
set keep_nbr = "$&wl_nbr_max_v"
set keep_first = "$&first_rows_standby"
set keep_err = "$&errors"
set keep_umax = "$&umax"
* second run: every pull-down gate starts at VDD (power-up), addresses 1 then 0
alterparam ynf=1
reset
tran 5p 8n
let errors = $keep_err
let umax = $keep_umax
let first_rows_pwrup = 0
let i = 0
while i lt 2
  let t0 = i * 4e-9
  let ad = 1 - i
  let j = 0
  while j lt 16
    let tmid = t0 + 2.8e-9
    let tw0 = t0 + 0.1e-9
    let tend = t0 + 3.95e-9
    let vmid = vh
    let vcyc = vh
    meas tran vmid find v(wl$&j) at=$&tmid
    if i eq 0
      if vmid gt vh
        let first_rows_pwrup = first_rows_pwrup + 1
      end
    end
    if ad eq j
      if vmid lt hi
        let errors = errors + 1
        echo "power-up, address $&ad: row $&j not selected"
      end
    else
      meas tran vcyc max v(wl$&j) from=$&tw0 to=$&tend
      if vcyc gt umax
        let umax = vcyc
      end
      if vcyc gt lo
        let errors = errors + 1
        echo "power-up, address $&ad: row $&j above 0.1 VDD"
      end
    end
    let j = j + 1
  end
  let i = i + 1
end
set keep_err = "$&errors"
set keep_umax = "$&umax"
set keep_pwrup = "$&first_rows_pwrup"
* third run, the wake: BS_N high, VDW and every pull-down gate at 0; BS_N falls at 2 ns, then
* cycle 1 (from 4 ns) reads address 1, cycle 2 address 0
alterparam ynf=0
alterparam bsf=1
alterparam vwf=0
alterparam tsh=4e-9
reset
tran 5p 12n
let errors = $keep_err
let umax = $keep_umax
let first_rows_wake = 0
let vdw_settle_ns = 100
let wake_bsn_lead_ns = 0
let wake_rise_ns = 1
let wake_fall_ns = 1
let wake_nbr_max_v = vh
let tv = 1
meas tran tv trig v(bs_n) val=vh fall=1 targ v(xdut.vdw) val=$&hi98 rise=1
let vdw_settle_ns = tv * 1e9
let tl = 0
meas tran tl trig v(bs_n) val=vh fall=1 targ v(wlen) val=vh rise=1
let wake_bsn_lead_ns = tl * 1e9
let tr = 1
let tf = 1
meas tran tr trig v(wlen) val=vh rise=1 targ v(wl1) val=vh rise=1
meas tran tf trig v(wlen) val=vh fall=1 targ v(wl1) val=vh fall=1
let wake_rise_ns = tr * 1e9
let wake_fall_ns = tf * 1e9
let i = 0
while i lt 3
  let t0 = i * 4e-9
  * cycle 0: no access (BS_N falls); cycle 1: address 1; cycle 2: address 0
  let ad = 2 - i
  if i eq 0
    let ad = -1
  end
  let j = 0
  while j lt 16
    let tmid = t0 + 2.8e-9
    let tw0 = t0 + 0.1e-9
    let tend = t0 + 3.95e-9
    let vmid = vh
    let vcyc = vh
    meas tran vmid find v(wl$&j) at=$&tmid
    if i eq 1
      if vmid gt vh
        let first_rows_wake = first_rows_wake + 1
      end
    end
    if ad eq j
      if vmid lt hi
        let errors = errors + 1
        echo "wake, address $&ad: row $&j not selected"
      end
    else
      meas tran vcyc max v(wl$&j) from=$&tw0 to=$&tend
      if vcyc gt umax
        let umax = vcyc
      end
      if i eq 1
        if j eq 2
          let wake_nbr_max_v = vcyc
        end
      end
      if vcyc gt lo
        let errors = errors + 1
        echo "wake, cycle $&i: row $&j above 0.1 VDD"
      end
    end
    let j = j + 1
  end
  let i = i + 1
end
let first_rows_pwrup = $keep_pwrup
let wl_rise_ns = $keep_rise
let wl_fall_ns = $keep_fall
let a_to_pre_ns = $keep_pre
let wl_nbr_max_v = $keep_nbr
let first_rows_standby = $keep_first
let wl_unsel_max_v = umax
print wl_rise_ns wl_fall_ns a_to_pre_ns
print wl_nbr_max_v wl_unsel_max_v
print first_rows_standby first_rows_pwrup
print vdw_settle_ns wake_bsn_lead_ns wake_rise_ns wake_fall_ns wake_nbr_max_v first_rows_wake
print errors
.endc
.end
