* rowdec_tt: row decoder delays and decoding, every address, at the corner signoff gives
* Addresses 0..15 in order, one a 4 ns cycle: A changes 0.2 ns into the cycle while WLEN is low,
* WLEN rises at 1.5 ns and falls at 3.0 ns. A and WLEN come through two bench inverters each,
* as from flops. Each word line carries its load: 32 access gates (sg13_lv_nmos 0.15/0.16; half
* with the cell node at 0, half at VDD, drains on precharged bitlines) and 10 fF of wire.
* Prints: wl_rise_ns, wl_fall_ns (worst over the 16 addresses, WLEN at VDD/2 to the word line
* at VDD/2); a_to_pre_ns (worst A to group-1 predecode line, VDD/2 to VDD/2: WLEN must reach
* the rows no earlier than this after A); errors = word-line samples wrong (the selected row
* not above 0.9 VDD while WLEN is high; any other row, or any row while WLEN is low or A moves,
* not below 0.1 VDD).

VDD VDD 0 {vdd}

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

* word-line load: 16 cells' worth of access devices on each side, and the wire
.subckt rd_wlload WL VDD VSS
XA0 VDD WL VSS VSS sg13_lv_nmos w=0.15u l=0.16u m=16 ad=0.036p as=0.036p pd=0.78u ps=0.78u
XA1 VDD WL VDD VSS sg13_lv_nmos w=0.15u l=0.16u m=16 ad=0.036p as=0.036p pd=0.78u ps=0.78u
CW WL VSS 10f
.ends rd_wlload

* address bit k is 1 during cycles whose number has bit k set
VA0 SA0 0 PULSE(0 {vdd} 4.2n 50p 50p 3.95n 8n)
VA1 SA1 0 PULSE(0 {vdd} 8.2n 50p 50p 7.95n 16n)
VA2 SA2 0 PULSE(0 {vdd} 16.2n 50p 50p 15.95n 32n)
VA3 SA3 0 PULSE(0 {vdd} 32.2n 50p 50p 31.95n 64n)
VWE SWE 0 PULSE(0 {vdd} 1.5n 50p 50p 1.45n 4n)
XBA0 SA0 A0 VDD 0 rd_buf
XBA1 SA1 A1 VDD 0 rd_buf
XBA2 SA2 A2 VDD 0 rd_buf
XBA3 SA3 A3 VDD 0 rd_buf
XBWE SWE WLEN VDD 0 rd_bufwe

XDUT A0 A1 A2 A3 WLEN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ VDD 0 rowdec

XL0 WL0 VDD 0 rd_wlload
XL1 WL1 VDD 0 rd_wlload
XL2 WL2 VDD 0 rd_wlload
XL3 WL3 VDD 0 rd_wlload
XL4 WL4 VDD 0 rd_wlload
XL5 WL5 VDD 0 rd_wlload
XL6 WL6 VDD 0 rd_wlload
XL7 WL7 VDD 0 rd_wlload
XL8 WL8 VDD 0 rd_wlload
XL9 WL9 VDD 0 rd_wlload
XL10 WL10 VDD 0 rd_wlload
XL11 WL11 VDD 0 rd_wlload
XL12 WL12 VDD 0 rd_wlload
XL13 WL13 VDD 0 rd_wlload
XL14 WL14 VDD 0 rd_wlload
XL15 WL15 VDD 0 rd_wlload

.csparam vh={vdd/2}
.csparam lo={0.1*vdd}
.csparam hi={0.9*vdd}

* KLU for the transients (one thread comes from signoff's start-up file for plain decks)
.option klu
.control
save wlen a0 a1 a2 a3 xdut.p1n0 xdut.p1n1 xdut.p1n2 xdut.p1n3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
tran 2p 64n
* each figure starts at a value that fails its check, and a measure that fails leaves it there
let errors = 0
let rmax = 1
let fmax = 1
let pmax = 1
let i = 0
while i lt 16
  let t0 = i * 4e-9
  let k = i + 1
  * delays: address i is the k-th WLEN pulse; word line i rises and falls once in the run
  let tr = 1
  let tf = 1
  meas tran tr trig v(wlen) val=vh rise=$&k targ v(wl$&i) val=vh rise=1
  meas tran tf trig v(wlen) val=vh fall=$&k targ v(wl$&i) val=vh fall=1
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
    meas tran vmid find v(wl$&j) at=$&tmid
    meas tran vmax max v(wl$&j) from=$&tw0 to=$&tw1
    meas tran vend find v(wl$&j) at=$&tend
    if i eq j
      if vmid lt hi
        let errors = errors + 1
        echo "address $&i: row $&j not selected"
      end
    else
      if vmid gt lo
        let errors = errors + 1
        echo "address $&i: row $&j also selected"
      end
    end
    if vmax gt lo
      let errors = errors + 1
      echo "address $&i: row $&j glitch while A moves"
    end
    if vend gt lo
      let errors = errors + 1
      echo "address $&i: row $&j still high after WLEN falls"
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
print wl_rise_ns wl_fall_ns a_to_pre_ns
print errors
.endc
.end
