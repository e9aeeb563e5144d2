* hdr_kill: on-resistance of the cut-off switch (XK1 + XK2) against Q1's, one header slice, DC
* The slice in access: KILL and BS_N low, the three path switches off (DCL_Nk at VDDA); a DC current
* I_LOAD drawn from VM flows VDDA -> cut-off switch -> VH -> Q1 -> VM. 10 uA leaves both devices in
* deep triode (drops of a few mV), so each drop over I_LOAD is its on-resistance at zero drain bias.
* The bar (row kill_ron_ratio, at ss, 1.08 V, -20 C): r_kill at most a quarter of r_q1.
* Prints: r_q1_kohm, r_kill_kohm, kill_ron_ratio = r_kill / r_q1.

.param iload=10u
VDDA VDDA 0 {vdda}
VBS BS_N 0 0
VKILL KILL 0 0
VD1 DCL_N1 0 {vdda}
VD2 DCL_N2 0 {vdda}
VD3 DCL_N3 0 {vdda}
ILOAD VM 0 {iload}
XH VDDA VM BS_N DCL_N1 DCL_N2 DCL_N3 KILL hdr

.control
op
let rk = (v(vdda) - v(xh.vh)) / 10e-6
let rq = (v(xh.vh) - v(vm)) / 10e-6
let rkk = rk / 1000
let rqk = rq / 1000
let ratio = rk / rq
echo "r_q1_kohm = $&rqk"
echo "r_kill_kohm = $&rkk"
echo "kill_ron_ratio = $&ratio"
.endc
.end
