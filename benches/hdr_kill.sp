* hdr_kill: on-resistance of the column's cut-off switch (XK1 + XK2) against Q1's, DC
* One extracted column in access: KILL and BS_N low, the three path switches off (DCL_Nk at VDDA),
* word lines low, bitlines at VDDA. A DC current of 10 uA is drawn from VM, so that VDDA -> cut-off
* switch -> header rail VH -> Q1 -> VM carries it (plus the cells' few nA); both devices are then in
* deep triode (drops of a few mV), and each drop over the current that VDDA delivers is its
* on-resistance at zero drain bias. The cells start in a checkerboard (.ic on their low nodes, in
* the operating point of a 2 ns transient, since the DC alone solves every cell at its metastable
* point, 28 uA at tt, and drops .nodeset); the figures are read at the end, a DC state again. More
* than 10.5 uA from VDDA means cells off their states: an error and no ratio, so the row fails.
* The bar (row kill_ron_ratio, at ss, 1.08 V, -20 C): r_kill at most a quarter of r_q1.
* Prints: i_vdda_ua, r_q1_kohm, r_kill_kohm, kill_ron_ratio = r_kill / r_q1.

VDDA VDDA 0 {vdda}
VSS VSS 0 0
VBL BL 0 {vdda}
VBLB BLB 0 {vdda}
VWL WL 0 0
VBS BS_N 0 0
VKILL KILL 0 0
VD1 DCL_N1 0 {vdda}
VD2 DCL_N2 0 {vdda}
VD3 DCL_N3 0 {vdda}
ILOAD VM 0 10u
XCOL BL BLB WL WL WL WL WL WL WL WL WL WL WL WL WL WL WL WL VM VDDA VSS BS_N DCL_N1 DCL_N2 DCL_N3 KILL col

* checkerboard: the low node of each cell
.ic v(xcol.xc0.qb)=0 v(xcol.xc1.q)=0 v(xcol.xc2.qb)=0 v(xcol.xc3.q)=0 v(xcol.xc4.qb)=0
+ v(xcol.xc5.q)=0 v(xcol.xc6.qb)=0 v(xcol.xc7.q)=0 v(xcol.xc8.qb)=0 v(xcol.xc9.q)=0
+ v(xcol.xc10.qb)=0 v(xcol.xc11.q)=0 v(xcol.xc12.qb)=0 v(xcol.xc13.q)=0 v(xcol.xc14.qb)=0
+ v(xcol.xc15.q)=0

.option klu

.control
tran 10p 2n
meas tran ivdda find i(vdda) at=2n
meas tran vvh find v(xcol.xh.vh) at=2n
meas tran vvm find v(vm) at=2n
let i0 = -ivdda
let rk = (v(vdda)[0] - vvh) / i0
let rq = (vvh - vvm) / i0
let iu = i0 * 1e6
let rkk = rk / 1000
let rqk = rq / 1000
let ratio = rk / rq
echo "i_vdda_ua = $&iu"
echo "r_q1_kohm = $&rqk"
echo "r_kill_kohm = $&rkk"
if iu > 10.5
  echo "error: VDDA delivers $&iu uA against the 10 uA drawn: the cells are not in their states, no figure"
else
  echo "kill_ron_ratio = $&ratio"
end
.endc
.end
