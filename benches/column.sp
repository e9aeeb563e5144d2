* column: VM restore of one extracted column (row column_vm_restore)
* From the settled three-diode standby level (L3), the header select BS_N falls with a 100 ps edge
* (and DCL_N3 rises with it, as the sequencer switches both on one clock edge); 4.3 ns after the
* edge starts the bench prints vm_gap_mv = VDDA - VM. Word lines low, each held by a bench-side
* copy of its word-line driver (the row decoder's last inverter, 4.0/2.0 on VDD, input high as for
* an unselected row); KILL held low (a live column); both bitlines precharged, held at VDDA by the
* bench's sources (the precharge devices are not part of the column).
* Standby settled as a DC solution: with BS_N, DCL_N1, DCL_N2 high and DCL_N3 low, the transient's
* initial operating point solves VM through the three diodes against the column's leakage, with the
* cells in a checkerboard (even cells hold Q = 1): .ic holds each cell's low node at 0 V during that
* operating point only, and the high node settles where its load takes it (at VM).
* Design review R14: at t = 0 every .ic node is checked against its intended level (0 V, within
* 1 mV); a miss (an .ic on a name that the netlist in use doesn't have is only a warning in ngspice,
* and the cell then solves near its metastable point) prints an error and no figure, so the row
* fails. Whether the high nodes reach VM is only reported: at fs, 1.08 V, 85 C the settled L3 (VM
* near 0.25 V) holds no cell (design review R13), which this row does not judge.
* Prints: vm_standby_v (VM at t = 0), vm_gap_mv; a comment line with the cells whose high node
* sits within 50 mV of VM at t = 0.

.option klu
.param tbs=1n
VDDA VDDA 0 {vdda}
VSS VSS 0 0
VBL BL 0 {vdda}
VBLB BLB 0 {vdda}
VDD VDD 0 {vdd}
XWP0 WL0 VDD VDD VDD sg13_lv_pmos w=4.0u l=0.13u ad=0.96p as=0.96p pd=8.48u ps=8.48u
XWN0 WL0 VDD VSS VSS sg13_lv_nmos w=2.0u l=0.13u ad=0.48p as=0.48p pd=4.48u ps=4.48u
XWP1 WL1 VDD VDD VDD sg13_lv_pmos w=4.0u l=0.13u ad=0.96p as=0.96p pd=8.48u ps=8.48u
XWN1 WL1 VDD VSS VSS sg13_lv_nmos w=2.0u l=0.13u ad=0.48p as=0.48p pd=4.48u ps=4.48u
XWP2 WL2 VDD VDD VDD sg13_lv_pmos w=4.0u l=0.13u ad=0.96p as=0.96p pd=8.48u ps=8.48u
XWN2 WL2 VDD VSS VSS sg13_lv_nmos w=2.0u l=0.13u ad=0.48p as=0.48p pd=4.48u ps=4.48u
XWP3 WL3 VDD VDD VDD sg13_lv_pmos w=4.0u l=0.13u ad=0.96p as=0.96p pd=8.48u ps=8.48u
XWN3 WL3 VDD VSS VSS sg13_lv_nmos w=2.0u l=0.13u ad=0.48p as=0.48p pd=4.48u ps=4.48u
XWP4 WL4 VDD VDD VDD sg13_lv_pmos w=4.0u l=0.13u ad=0.96p as=0.96p pd=8.48u ps=8.48u
XWN4 WL4 VDD VSS VSS sg13_lv_nmos w=2.0u l=0.13u ad=0.48p as=0.48p pd=4.48u ps=4.48u
XWP5 WL5 VDD VDD VDD sg13_lv_pmos w=4.0u l=0.13u ad=0.96p as=0.96p pd=8.48u ps=8.48u
XWN5 WL5 VDD VSS VSS sg13_lv_nmos w=2.0u l=0.13u ad=0.48p as=0.48p pd=4.48u ps=4.48u
XWP6 WL6 VDD VDD VDD sg13_lv_pmos w=4.0u l=0.13u ad=0.96p as=0.96p pd=8.48u ps=8.48u
XWN6 WL6 VDD VSS VSS sg13_lv_nmos w=2.0u l=0.13u ad=0.48p as=0.48p pd=4.48u ps=4.48u
XWP7 WL7 VDD VDD VDD sg13_lv_pmos w=4.0u l=0.13u ad=0.96p as=0.96p pd=8.48u ps=8.48u
XWN7 WL7 VDD VSS VSS sg13_lv_nmos w=2.0u l=0.13u ad=0.48p as=0.48p pd=4.48u ps=4.48u
XWP8 WL8 VDD VDD VDD sg13_lv_pmos w=4.0u l=0.13u ad=0.96p as=0.96p pd=8.48u ps=8.48u
XWN8 WL8 VDD VSS VSS sg13_lv_nmos w=2.0u l=0.13u ad=0.48p as=0.48p pd=4.48u ps=4.48u
XWP9 WL9 VDD VDD VDD sg13_lv_pmos w=4.0u l=0.13u ad=0.96p as=0.96p pd=8.48u ps=8.48u
XWN9 WL9 VDD VSS VSS sg13_lv_nmos w=2.0u l=0.13u ad=0.48p as=0.48p pd=4.48u ps=4.48u
XWP10 WL10 VDD VDD VDD sg13_lv_pmos w=4.0u l=0.13u ad=0.96p as=0.96p pd=8.48u ps=8.48u
XWN10 WL10 VDD VSS VSS sg13_lv_nmos w=2.0u l=0.13u ad=0.48p as=0.48p pd=4.48u ps=4.48u
XWP11 WL11 VDD VDD VDD sg13_lv_pmos w=4.0u l=0.13u ad=0.96p as=0.96p pd=8.48u ps=8.48u
XWN11 WL11 VDD VSS VSS sg13_lv_nmos w=2.0u l=0.13u ad=0.48p as=0.48p pd=4.48u ps=4.48u
XWP12 WL12 VDD VDD VDD sg13_lv_pmos w=4.0u l=0.13u ad=0.96p as=0.96p pd=8.48u ps=8.48u
XWN12 WL12 VDD VSS VSS sg13_lv_nmos w=2.0u l=0.13u ad=0.48p as=0.48p pd=4.48u ps=4.48u
XWP13 WL13 VDD VDD VDD sg13_lv_pmos w=4.0u l=0.13u ad=0.96p as=0.96p pd=8.48u ps=8.48u
XWN13 WL13 VDD VSS VSS sg13_lv_nmos w=2.0u l=0.13u ad=0.48p as=0.48p pd=4.48u ps=4.48u
XWP14 WL14 VDD VDD VDD sg13_lv_pmos w=4.0u l=0.13u ad=0.96p as=0.96p pd=8.48u ps=8.48u
XWN14 WL14 VDD VSS VSS sg13_lv_nmos w=2.0u l=0.13u ad=0.48p as=0.48p pd=4.48u ps=4.48u
XWP15 WL15 VDD VDD VDD sg13_lv_pmos w=4.0u l=0.13u ad=0.96p as=0.96p pd=8.48u ps=8.48u
XWN15 WL15 VDD VSS VSS sg13_lv_nmos w=2.0u l=0.13u ad=0.48p as=0.48p pd=4.48u ps=4.48u
VBS BS_N 0 PWL(0 {vdda} {tbs} {vdda} {tbs+100p} 0)
VD1 DCL_N1 0 {vdda}
VD2 DCL_N2 0 {vdda}
VD3 DCL_N3 0 PWL(0 0 {tbs} 0 {tbs+100p} {vdda})
VKILL KILL 0 0
XCOL BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VM VDDA VSS BS_N DCL_N1 DCL_N2 DCL_N3 KILL col

* checkerboard: the low node of each cell
.ic v(xcol.xc0.qb)=0 v(xcol.xc1.q)=0 v(xcol.xc2.qb)=0 v(xcol.xc3.q)=0 v(xcol.xc4.qb)=0
+ v(xcol.xc5.q)=0 v(xcol.xc6.qb)=0 v(xcol.xc7.q)=0 v(xcol.xc8.qb)=0 v(xcol.xc9.q)=0
+ v(xcol.xc10.qb)=0 v(xcol.xc11.q)=0 v(xcol.xc12.qb)=0 v(xcol.xc13.q)=0 v(xcol.xc14.qb)=0
+ v(xcol.xc15.q)=0

.tran 5p 5.6n

.control
run
let vm0 = v(vm)[0]
let miss = 0
let held = 0
let lo0 = v(xcol.xc0.qb)[0]
let hi0 = v(xcol.xc0.q)[0]
if hi0 > vm0 - 0.05
  let held = held + 1
end
if abs(lo0) > 0.001
  let miss = miss + 1
  echo "error: cell 0 is not at its .ic state at t = 0: qb $&lo0 V, q $&hi0 V, VM $&vm0 V"
end
let lo1 = v(xcol.xc1.q)[0]
let hi1 = v(xcol.xc1.qb)[0]
if hi1 > vm0 - 0.05
  let held = held + 1
end
if abs(lo1) > 0.001
  let miss = miss + 1
  echo "error: cell 1 is not at its .ic state at t = 0: q $&lo1 V, qb $&hi1 V, VM $&vm0 V"
end
let lo2 = v(xcol.xc2.qb)[0]
let hi2 = v(xcol.xc2.q)[0]
if hi2 > vm0 - 0.05
  let held = held + 1
end
if abs(lo2) > 0.001
  let miss = miss + 1
  echo "error: cell 2 is not at its .ic state at t = 0: qb $&lo2 V, q $&hi2 V, VM $&vm0 V"
end
let lo3 = v(xcol.xc3.q)[0]
let hi3 = v(xcol.xc3.qb)[0]
if hi3 > vm0 - 0.05
  let held = held + 1
end
if abs(lo3) > 0.001
  let miss = miss + 1
  echo "error: cell 3 is not at its .ic state at t = 0: q $&lo3 V, qb $&hi3 V, VM $&vm0 V"
end
let lo4 = v(xcol.xc4.qb)[0]
let hi4 = v(xcol.xc4.q)[0]
if hi4 > vm0 - 0.05
  let held = held + 1
end
if abs(lo4) > 0.001
  let miss = miss + 1
  echo "error: cell 4 is not at its .ic state at t = 0: qb $&lo4 V, q $&hi4 V, VM $&vm0 V"
end
let lo5 = v(xcol.xc5.q)[0]
let hi5 = v(xcol.xc5.qb)[0]
if hi5 > vm0 - 0.05
  let held = held + 1
end
if abs(lo5) > 0.001
  let miss = miss + 1
  echo "error: cell 5 is not at its .ic state at t = 0: q $&lo5 V, qb $&hi5 V, VM $&vm0 V"
end
let lo6 = v(xcol.xc6.qb)[0]
let hi6 = v(xcol.xc6.q)[0]
if hi6 > vm0 - 0.05
  let held = held + 1
end
if abs(lo6) > 0.001
  let miss = miss + 1
  echo "error: cell 6 is not at its .ic state at t = 0: qb $&lo6 V, q $&hi6 V, VM $&vm0 V"
end
let lo7 = v(xcol.xc7.q)[0]
let hi7 = v(xcol.xc7.qb)[0]
if hi7 > vm0 - 0.05
  let held = held + 1
end
if abs(lo7) > 0.001
  let miss = miss + 1
  echo "error: cell 7 is not at its .ic state at t = 0: q $&lo7 V, qb $&hi7 V, VM $&vm0 V"
end
let lo8 = v(xcol.xc8.qb)[0]
let hi8 = v(xcol.xc8.q)[0]
if hi8 > vm0 - 0.05
  let held = held + 1
end
if abs(lo8) > 0.001
  let miss = miss + 1
  echo "error: cell 8 is not at its .ic state at t = 0: qb $&lo8 V, q $&hi8 V, VM $&vm0 V"
end
let lo9 = v(xcol.xc9.q)[0]
let hi9 = v(xcol.xc9.qb)[0]
if hi9 > vm0 - 0.05
  let held = held + 1
end
if abs(lo9) > 0.001
  let miss = miss + 1
  echo "error: cell 9 is not at its .ic state at t = 0: q $&lo9 V, qb $&hi9 V, VM $&vm0 V"
end
let lo10 = v(xcol.xc10.qb)[0]
let hi10 = v(xcol.xc10.q)[0]
if hi10 > vm0 - 0.05
  let held = held + 1
end
if abs(lo10) > 0.001
  let miss = miss + 1
  echo "error: cell 10 is not at its .ic state at t = 0: qb $&lo10 V, q $&hi10 V, VM $&vm0 V"
end
let lo11 = v(xcol.xc11.q)[0]
let hi11 = v(xcol.xc11.qb)[0]
if hi11 > vm0 - 0.05
  let held = held + 1
end
if abs(lo11) > 0.001
  let miss = miss + 1
  echo "error: cell 11 is not at its .ic state at t = 0: q $&lo11 V, qb $&hi11 V, VM $&vm0 V"
end
let lo12 = v(xcol.xc12.qb)[0]
let hi12 = v(xcol.xc12.q)[0]
if hi12 > vm0 - 0.05
  let held = held + 1
end
if abs(lo12) > 0.001
  let miss = miss + 1
  echo "error: cell 12 is not at its .ic state at t = 0: qb $&lo12 V, q $&hi12 V, VM $&vm0 V"
end
let lo13 = v(xcol.xc13.q)[0]
let hi13 = v(xcol.xc13.qb)[0]
if hi13 > vm0 - 0.05
  let held = held + 1
end
if abs(lo13) > 0.001
  let miss = miss + 1
  echo "error: cell 13 is not at its .ic state at t = 0: q $&lo13 V, qb $&hi13 V, VM $&vm0 V"
end
let lo14 = v(xcol.xc14.qb)[0]
let hi14 = v(xcol.xc14.q)[0]
if hi14 > vm0 - 0.05
  let held = held + 1
end
if abs(lo14) > 0.001
  let miss = miss + 1
  echo "error: cell 14 is not at its .ic state at t = 0: qb $&lo14 V, q $&hi14 V, VM $&vm0 V"
end
let lo15 = v(xcol.xc15.q)[0]
let hi15 = v(xcol.xc15.qb)[0]
if hi15 > vm0 - 0.05
  let held = held + 1
end
if abs(lo15) > 0.001
  let miss = miss + 1
  echo "error: cell 15 is not at its .ic state at t = 0: q $&lo15 V, qb $&hi15 V, VM $&vm0 V"
end
echo "vm_standby_v = $&vm0"
echo "# cells whose high node is within 50 mV of VM at t = 0: $&held of 16"
if miss > 0
  echo "error: $&miss cells not at their .ic state at t = 0: no figure"
else
  meas tran vm_end find v(vm) at=5.3n
  let gap = (v(vdda)[0] - vm_end) * 1000
  echo "vm_gap_mv = $&gap"
end
.endc
.end
