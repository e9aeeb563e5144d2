* defect_vm: one column's VM with a short from VM to VSS (a defective die, design review R22), in
* each standby level after the tester's 20 ms wait, at the corner signoff gives (run at fs, the
* production trim's 1.08 V and 85 C: signoff sim signoff/lirsam.toml defect_vm --corner fs).
* The column is col.sp's schematic written out (16 bitcells and the header slice hdr on the
* column's own VM; hdr's KILL, where it has one, tied low: the column is not cut off), with its
* precharge cell and bitline clamp as in the model bench's standby deck; the extraction's wires
* move no DC level, so the schematic is used. The short RSH is the bench's, not the product's:
* 100 kohm, 1 Mohm and 10 Mohm (R22's range), and none (10^15 ohm: the sound column).
* Each run starts from the access state (.ic: VM and the bitlines at VDDA, the cells holding the
* checkerboard, word w holding w mod 2) with the gates at their standby values: L0 keeps Q1 on
* (the sequencer's standby at LVL 0), Lk opens the k-diode path; the precharge is off (PCH_N at
* VDDA, bitlines float) and the clamp on with BS_N high, as in standby. 20 ms, the step free to
* grow (at most 0.5 ms).
* Prints, for each short (r100k, r1m, r10m, none) and level k = 0..3:
*   vm_<short>_l<k>   VM at the end of the 20 ms wait (V)
*   mv_<short>_l<k>   VM's movement over the last 4 ms (V): settled if well under 1 mV
* lirsam.defect writes them as a die description for the model (tests/cases/model/).

VVDDA VDDA 0 {vdda}
VBS BS_N 0 0
VD1 DCL_N1 0 {vdda}
VD2 DCL_N2 0 {vdda}
VD3 DCL_N3 0 {vdda}
VPC PCH_N 0 {vdda}
VWL WL 0 0

XC0 BL BLB WL VM VDDA 0 bitcell
XC1 BL BLB WL VM VDDA 0 bitcell
XC2 BL BLB WL VM VDDA 0 bitcell
XC3 BL BLB WL VM VDDA 0 bitcell
XC4 BL BLB WL VM VDDA 0 bitcell
XC5 BL BLB WL VM VDDA 0 bitcell
XC6 BL BLB WL VM VDDA 0 bitcell
XC7 BL BLB WL VM VDDA 0 bitcell
XC8 BL BLB WL VM VDDA 0 bitcell
XC9 BL BLB WL VM VDDA 0 bitcell
XC10 BL BLB WL VM VDDA 0 bitcell
XC11 BL BLB WL VM VDDA 0 bitcell
XC12 BL BLB WL VM VDDA 0 bitcell
XC13 BL BLB WL VM VDDA 0 bitcell
XC14 BL BLB WL VM VDDA 0 bitcell
XC15 BL BLB WL VM VDDA 0 bitcell
XH VDDA VM BS_N DCL_N1 DCL_N2 DCL_N3 hdr
XPC BL BLB PCH_N VDDA 0 prech
XBC BL BLB BS_N 0 blclamp
* the defect (bench only)
RSH VM 0 1e15

* the access state: word w holds w mod 2 (q the true node)
.ic v(vm)={vdda} v(bl)={vdda} v(blb)={vdda}
.ic v(xc0.q)=0 v(xc0.qb)={vdda} v(xc1.q)={vdda} v(xc1.qb)=0
.ic v(xc2.q)=0 v(xc2.qb)={vdda} v(xc3.q)={vdda} v(xc3.qb)=0
.ic v(xc4.q)=0 v(xc4.qb)={vdda} v(xc5.q)={vdda} v(xc5.qb)=0
.ic v(xc6.q)=0 v(xc6.qb)={vdda} v(xc7.q)={vdda} v(xc7.qb)=0
.ic v(xc8.q)=0 v(xc8.qb)={vdda} v(xc9.q)={vdda} v(xc9.qb)=0
.ic v(xc10.q)=0 v(xc10.qb)={vdda} v(xc11.q)={vdda} v(xc11.qb)=0
.ic v(xc12.q)=0 v(xc12.qb)={vdda} v(xc13.q)={vdda} v(xc13.qb)=0
.ic v(xc14.q)=0 v(xc14.qb)={vdda} v(xc15.q)={vdda} v(xc15.qb)=0

.csparam vdda={vdda}
.option klu
.control
set num_threads=1
save v(vm)
foreach r 1e5 1e6 1e7 1e15
  alter rsh = $r
  if $r eq 1e5
    set tag = r100k
  end
  if $r eq 1e6
    set tag = r1m
  end
  if $r eq 1e7
    set tag = r10m
  end
  if $r eq 1e15
    set tag = none
  end
  foreach k 0 1 2 3
    * gates of level k: L0 Q1 on, Lk Q1 off and the k-diode path on
    if $k eq 0
      alter vbs dc = 0
    else
      alter vbs dc = $&vdda
    end
    alter vd1 dc = $&vdda
    alter vd2 dc = $&vdda
    alter vd3 dc = $&vdda
    if $k eq 1
      alter vd1 dc = 0
    end
    if $k eq 2
      alter vd2 dc = 0
    end
    if $k eq 3
      alter vd3 dc = 0
    end
    tran 1u 20m 0 0.5m
    meas tran vend find v(vm) at=20m
    meas tran vlo min v(vm) from=16m to=20m
    meas tran vhi max v(vm) from=16m to=20m
    let vm_{$tag}_l{$k} = vend
    let mv_{$tag}_l{$k} = vhi - vlo
    print vm_{$tag}_l{$k} mv_{$tag}_l{$k}
    destroy all
  end
end
.endc
.end
