* cosim_smoke: the cosimulated sequencer reaches the deck, with the pin order and delays it claims
* Drives CLK, RST_N, CS and LVL with sources, runs rtl/seq.sv through benches/lib/seq.sp, and
* prints ok = 1 only if every output edge below was measured where the mode table puts it.
* Needs `make cosim`. CLK 250 MHz, rising edge k at VDD/2 at 2.05 + 4 k ns; inputs change at the
* falling edges. Plan: RST_N released at 8 ns (edges 2 and 3 clear the synchroniser, 3 ends reset),
* CS low at edge 4 (standby at LVL 3), high at edge 5 (wake), low at edge 7 (standby), LVL 3 -> 1
* sampled at edge 8, RST_N pulled low at 36 ns between edges (asynchronous assert). The repair
* pins are static at REP_EN = 1, REP_COL = 6 throughout: KILL6 alone high and SH7..SH16 high, from
* power-up on (before any clock edge), in the modes, and through the reset at 36 ns.
* By hand, without signoff's header: a deck holding a title line, `.param vdd=1.2` and
* `.include benches/cosim/cosim_smoke.sp`, run from a folder with the kit's .spiceinit plus
* `setcs sourcepath = ( $sourcepath PROJECT_ROOT )` and a link '$root' -> PROJECT_ROOT.
.include benches/lib/seq.sp

.param tco=0.5n
.param tck=4n
.param tol=30p

Vclk  CLK   0 PULSE(0 {vdd} 2n 0.1n 0.1n 1.9n {tck})
Vrst  RST_N 0 PWL(0 0 8n 0 8.1n {vdd} 36n {vdd} 36.1n 0)
Vcs   CS    0 PWL(0 0 20n 0 20.1n {vdd} 28n {vdd} 28.1n 0)
Vlvl1 LVL1  0 PWL(0 {vdd} 32n {vdd} 32.1n 0)
Vlvl0 LVL0  0 {vdd}
* repair: column 6 replaced (REP_COL = 0110)
Vren  REP_EN   0 {vdd}
Vrc3  REP_COL3 0 0
Vrc2  REP_COL2 0 {vdd}
Vrc1  REP_COL1 0 {vdd}
Vrc0  REP_COL0 0 0

Xseq CLK RST_N CS LVL1 LVL0 REP_EN REP_COL3 REP_COL2 REP_COL1 REP_COL0
+ BS_N DCL_N1 DCL_N2 DCL_N3 PCH_EN ARM RDY
+ KILL0 KILL1 KILL2 KILL3 KILL4 KILL5 KILL6 KILL7 KILL8
+ KILL9 KILL10 KILL11 KILL12 KILL13 KILL14 KILL15 KILL16
+ SH1 SH2 SH3 SH4 SH5 SH6 SH7 SH8 SH9 SH10 SH11 SH12 SH13 SH14 SH15 SH16
+ seq_cosim seq_tco={tco}

.csparam vh={vdd/2}
.csparam lo={0.1*vdd}
.csparam hi={0.9*vdd}
.csparam tco={tco}
.csparam tol={tol}

.control
save clk rst_n cs bs_n dcl_n1 dcl_n2 dcl_n3 pch_en arm rdy
save kill0 kill1 kill2 kill3 kill4 kill5 kill6 kill7 kill8
save kill9 kill10 kill11 kill12 kill13 kill14 kill15 kill16
save sh1 sh2 sh3 sh4 sh5 sh6 sh7 sh8 sh9 sh10 sh11 sh12 sh13 sh14 sh15 sh16
tran 5p 40n
* expected output times: CLK edge k at VDD/2 (2.05 + 4 k ns), or RST_N at VDD/2, plus tco
let te5 = 22.05e-9 + tco
let te7 = 30.05e-9 + tco
let te8 = 34.05e-9 + tco
let trs = 36.05e-9 + tco
* power-up: RST_N low from the start gives the safe state before any clock edge
meas tran v_bs_pu  find v(bs_n)   at=1.5n
meas tran v_arm_pu find v(arm)    at=1.5n
meas tran v_pch_pu find v(pch_en) at=1.5n
* reset held one whole cycle after it ends (edge 3 to edge 4): the safe state
meas tran v_bs_rel  find v(bs_n)   at=17n
meas tran v_arm_rel find v(arm)    at=17n
meas tran v_pch_rel find v(pch_en) at=17n
* standby at LVL 3 after edge 4
meas tran v_bs_sb   find v(bs_n)   at=21n
meas tran v_dcl3_sb find v(dcl_n3) at=21n
meas tran v_pch_sb  find v(pch_en) at=21n
meas tran v_arm_sb  find v(arm)    at=21n
* wake at edge 5: Q1 on, path 3 off, armed, precharge on, ready, each one tco after the edge
meas tran t_bs_fall   when v(bs_n)=vh   fall=1 from=20n
meas tran t_dcl3_rise when v(dcl_n3)=vh rise=1 from=20n
meas tran t_arm_rise  when v(arm)=vh    rise=1 from=20n
meas tran t_rdy_rise  when v(rdy)=vh    rise=1 from=20n
meas tran t_pch_rise  when v(pch_en)=vh rise=1 from=20n
* standby again at edge 7, LVL 3
meas tran t_bs_rise   when v(bs_n)=vh   rise=1 from=28n
meas tran t_dcl3_fall when v(dcl_n3)=vh fall=1 from=28n
* LVL 1 sampled at edge 8: path 1 alone
meas tran t_dcl1_fall when v(dcl_n1)=vh fall=1 from=32n
meas tran v_dcl1_l1 find v(dcl_n1) at=35.5n
meas tran v_dcl2_l1 find v(dcl_n2) at=35.5n
meas tran v_dcl3_l1 find v(dcl_n3) at=35.5n
* RST_N low between edges: the safe state at once (after the model's output delay)
meas tran t_rst_bs  when v(bs_n)=vh   fall=1 from=36n
meas tran t_rst_pch when v(pch_en)=vh rise=1 from=36n

* repair decode at REP_COL = 6: each KILL and SH at power-up (1.5 ns), in standby and access
* (21 ns, 26 ns) and inside the reset pulled at 36 ns (39.5 ns); k_ok and s_ok count the misses
meas tran k0_pu find v(kill0) at=1.5n
meas tran k1_pu find v(kill1) at=1.5n
meas tran k2_pu find v(kill2) at=1.5n
meas tran k3_pu find v(kill3) at=1.5n
meas tran k4_pu find v(kill4) at=1.5n
meas tran k5_pu find v(kill5) at=1.5n
meas tran k6_pu find v(kill6) at=1.5n
meas tran k7_pu find v(kill7) at=1.5n
meas tran k8_pu find v(kill8) at=1.5n
meas tran k9_pu find v(kill9) at=1.5n
meas tran k10_pu find v(kill10) at=1.5n
meas tran k11_pu find v(kill11) at=1.5n
meas tran k12_pu find v(kill12) at=1.5n
meas tran k13_pu find v(kill13) at=1.5n
meas tran k14_pu find v(kill14) at=1.5n
meas tran k15_pu find v(kill15) at=1.5n
meas tran k16_pu find v(kill16) at=1.5n
meas tran s1_pu find v(sh1) at=1.5n
meas tran s2_pu find v(sh2) at=1.5n
meas tran s3_pu find v(sh3) at=1.5n
meas tran s4_pu find v(sh4) at=1.5n
meas tran s5_pu find v(sh5) at=1.5n
meas tran s6_pu find v(sh6) at=1.5n
meas tran s7_pu find v(sh7) at=1.5n
meas tran s8_pu find v(sh8) at=1.5n
meas tran s9_pu find v(sh9) at=1.5n
meas tran s10_pu find v(sh10) at=1.5n
meas tran s11_pu find v(sh11) at=1.5n
meas tran s12_pu find v(sh12) at=1.5n
meas tran s13_pu find v(sh13) at=1.5n
meas tran s14_pu find v(sh14) at=1.5n
meas tran s15_pu find v(sh15) at=1.5n
meas tran s16_pu find v(sh16) at=1.5n
meas tran k0_sb find v(kill0) at=21n
meas tran k1_sb find v(kill1) at=21n
meas tran k2_sb find v(kill2) at=21n
meas tran k3_sb find v(kill3) at=21n
meas tran k4_sb find v(kill4) at=21n
meas tran k5_sb find v(kill5) at=21n
meas tran k6_sb find v(kill6) at=21n
meas tran k7_sb find v(kill7) at=21n
meas tran k8_sb find v(kill8) at=21n
meas tran k9_sb find v(kill9) at=21n
meas tran k10_sb find v(kill10) at=21n
meas tran k11_sb find v(kill11) at=21n
meas tran k12_sb find v(kill12) at=21n
meas tran k13_sb find v(kill13) at=21n
meas tran k14_sb find v(kill14) at=21n
meas tran k15_sb find v(kill15) at=21n
meas tran k16_sb find v(kill16) at=21n
meas tran s1_sb find v(sh1) at=21n
meas tran s2_sb find v(sh2) at=21n
meas tran s3_sb find v(sh3) at=21n
meas tran s4_sb find v(sh4) at=21n
meas tran s5_sb find v(sh5) at=21n
meas tran s6_sb find v(sh6) at=21n
meas tran s7_sb find v(sh7) at=21n
meas tran s8_sb find v(sh8) at=21n
meas tran s9_sb find v(sh9) at=21n
meas tran s10_sb find v(sh10) at=21n
meas tran s11_sb find v(sh11) at=21n
meas tran s12_sb find v(sh12) at=21n
meas tran s13_sb find v(sh13) at=21n
meas tran s14_sb find v(sh14) at=21n
meas tran s15_sb find v(sh15) at=21n
meas tran s16_sb find v(sh16) at=21n
meas tran k0_ac find v(kill0) at=26n
meas tran k1_ac find v(kill1) at=26n
meas tran k2_ac find v(kill2) at=26n
meas tran k3_ac find v(kill3) at=26n
meas tran k4_ac find v(kill4) at=26n
meas tran k5_ac find v(kill5) at=26n
meas tran k6_ac find v(kill6) at=26n
meas tran k7_ac find v(kill7) at=26n
meas tran k8_ac find v(kill8) at=26n
meas tran k9_ac find v(kill9) at=26n
meas tran k10_ac find v(kill10) at=26n
meas tran k11_ac find v(kill11) at=26n
meas tran k12_ac find v(kill12) at=26n
meas tran k13_ac find v(kill13) at=26n
meas tran k14_ac find v(kill14) at=26n
meas tran k15_ac find v(kill15) at=26n
meas tran k16_ac find v(kill16) at=26n
meas tran s1_ac find v(sh1) at=26n
meas tran s2_ac find v(sh2) at=26n
meas tran s3_ac find v(sh3) at=26n
meas tran s4_ac find v(sh4) at=26n
meas tran s5_ac find v(sh5) at=26n
meas tran s6_ac find v(sh6) at=26n
meas tran s7_ac find v(sh7) at=26n
meas tran s8_ac find v(sh8) at=26n
meas tran s9_ac find v(sh9) at=26n
meas tran s10_ac find v(sh10) at=26n
meas tran s11_ac find v(sh11) at=26n
meas tran s12_ac find v(sh12) at=26n
meas tran s13_ac find v(sh13) at=26n
meas tran s14_ac find v(sh14) at=26n
meas tran s15_ac find v(sh15) at=26n
meas tran s16_ac find v(sh16) at=26n
meas tran k0_rs find v(kill0) at=39.5n
meas tran k1_rs find v(kill1) at=39.5n
meas tran k2_rs find v(kill2) at=39.5n
meas tran k3_rs find v(kill3) at=39.5n
meas tran k4_rs find v(kill4) at=39.5n
meas tran k5_rs find v(kill5) at=39.5n
meas tran k6_rs find v(kill6) at=39.5n
meas tran k7_rs find v(kill7) at=39.5n
meas tran k8_rs find v(kill8) at=39.5n
meas tran k9_rs find v(kill9) at=39.5n
meas tran k10_rs find v(kill10) at=39.5n
meas tran k11_rs find v(kill11) at=39.5n
meas tran k12_rs find v(kill12) at=39.5n
meas tran k13_rs find v(kill13) at=39.5n
meas tran k14_rs find v(kill14) at=39.5n
meas tran k15_rs find v(kill15) at=39.5n
meas tran k16_rs find v(kill16) at=39.5n
meas tran s1_rs find v(sh1) at=39.5n
meas tran s2_rs find v(sh2) at=39.5n
meas tran s3_rs find v(sh3) at=39.5n
meas tran s4_rs find v(sh4) at=39.5n
meas tran s5_rs find v(sh5) at=39.5n
meas tran s6_rs find v(sh6) at=39.5n
meas tran s7_rs find v(sh7) at=39.5n
meas tran s8_rs find v(sh8) at=39.5n
meas tran s9_rs find v(sh9) at=39.5n
meas tran s10_rs find v(sh10) at=39.5n
meas tran s11_rs find v(sh11) at=39.5n
meas tran s12_rs find v(sh12) at=39.5n
meas tran s13_rs find v(sh13) at=39.5n
meas tran s14_rs find v(sh14) at=39.5n
meas tran s15_rs find v(sh15) at=39.5n
meas tran s16_rs find v(sh16) at=39.5n

* ok is one product of every check: if any measure failed, its vector is missing, the let
* fails and ok stays 0 (lt/gt, since < and > redirect in ngspice's control language)
let ok = 0
let ok_pu = (v_bs_pu lt lo) and (v_arm_pu lt lo) and (v_pch_pu gt hi)
let ok_rel = (v_bs_rel lt lo) and (v_arm_rel lt lo) and (v_pch_rel gt hi)
let ok_sb = (v_bs_sb gt hi) and (v_dcl3_sb lt lo) and (v_pch_sb lt lo) and (v_arm_sb lt lo)
let ok_wake = (abs(t_bs_fall - te5) lt tol) and (abs(t_dcl3_rise - te5) lt tol) and (abs(t_arm_rise - te5) lt tol) and (abs(t_rdy_rise - te5) lt tol) and (abs(t_pch_rise - te5) lt tol)
let ok_stby = (abs(t_bs_rise - te7) lt tol) and (abs(t_dcl3_fall - te7) lt tol)
let ok_lvl = (abs(t_dcl1_fall - te8) lt tol) and (v_dcl1_l1 lt lo) and (v_dcl2_l1 gt hi) and (v_dcl3_l1 gt hi)
let ok_rst = (abs(t_rst_bs - trs) lt tol) and (abs(t_rst_pch - trs) lt tol)
let rep_miss = 0
let rep_miss = rep_miss + not(k0_pu lt lo)
let rep_miss = rep_miss + not(k1_pu lt lo)
let rep_miss = rep_miss + not(k2_pu lt lo)
let rep_miss = rep_miss + not(k3_pu lt lo)
let rep_miss = rep_miss + not(k4_pu lt lo)
let rep_miss = rep_miss + not(k5_pu lt lo)
let rep_miss = rep_miss + not(k6_pu gt hi)
let rep_miss = rep_miss + not(k7_pu lt lo)
let rep_miss = rep_miss + not(k8_pu lt lo)
let rep_miss = rep_miss + not(k9_pu lt lo)
let rep_miss = rep_miss + not(k10_pu lt lo)
let rep_miss = rep_miss + not(k11_pu lt lo)
let rep_miss = rep_miss + not(k12_pu lt lo)
let rep_miss = rep_miss + not(k13_pu lt lo)
let rep_miss = rep_miss + not(k14_pu lt lo)
let rep_miss = rep_miss + not(k15_pu lt lo)
let rep_miss = rep_miss + not(k16_pu lt lo)
let rep_miss = rep_miss + not(s1_pu lt lo)
let rep_miss = rep_miss + not(s2_pu lt lo)
let rep_miss = rep_miss + not(s3_pu lt lo)
let rep_miss = rep_miss + not(s4_pu lt lo)
let rep_miss = rep_miss + not(s5_pu lt lo)
let rep_miss = rep_miss + not(s6_pu lt lo)
let rep_miss = rep_miss + not(s7_pu gt hi)
let rep_miss = rep_miss + not(s8_pu gt hi)
let rep_miss = rep_miss + not(s9_pu gt hi)
let rep_miss = rep_miss + not(s10_pu gt hi)
let rep_miss = rep_miss + not(s11_pu gt hi)
let rep_miss = rep_miss + not(s12_pu gt hi)
let rep_miss = rep_miss + not(s13_pu gt hi)
let rep_miss = rep_miss + not(s14_pu gt hi)
let rep_miss = rep_miss + not(s15_pu gt hi)
let rep_miss = rep_miss + not(s16_pu gt hi)
let rep_miss = rep_miss + not(k0_sb lt lo)
let rep_miss = rep_miss + not(k1_sb lt lo)
let rep_miss = rep_miss + not(k2_sb lt lo)
let rep_miss = rep_miss + not(k3_sb lt lo)
let rep_miss = rep_miss + not(k4_sb lt lo)
let rep_miss = rep_miss + not(k5_sb lt lo)
let rep_miss = rep_miss + not(k6_sb gt hi)
let rep_miss = rep_miss + not(k7_sb lt lo)
let rep_miss = rep_miss + not(k8_sb lt lo)
let rep_miss = rep_miss + not(k9_sb lt lo)
let rep_miss = rep_miss + not(k10_sb lt lo)
let rep_miss = rep_miss + not(k11_sb lt lo)
let rep_miss = rep_miss + not(k12_sb lt lo)
let rep_miss = rep_miss + not(k13_sb lt lo)
let rep_miss = rep_miss + not(k14_sb lt lo)
let rep_miss = rep_miss + not(k15_sb lt lo)
let rep_miss = rep_miss + not(k16_sb lt lo)
let rep_miss = rep_miss + not(s1_sb lt lo)
let rep_miss = rep_miss + not(s2_sb lt lo)
let rep_miss = rep_miss + not(s3_sb lt lo)
let rep_miss = rep_miss + not(s4_sb lt lo)
let rep_miss = rep_miss + not(s5_sb lt lo)
let rep_miss = rep_miss + not(s6_sb lt lo)
let rep_miss = rep_miss + not(s7_sb gt hi)
let rep_miss = rep_miss + not(s8_sb gt hi)
let rep_miss = rep_miss + not(s9_sb gt hi)
let rep_miss = rep_miss + not(s10_sb gt hi)
let rep_miss = rep_miss + not(s11_sb gt hi)
let rep_miss = rep_miss + not(s12_sb gt hi)
let rep_miss = rep_miss + not(s13_sb gt hi)
let rep_miss = rep_miss + not(s14_sb gt hi)
let rep_miss = rep_miss + not(s15_sb gt hi)
let rep_miss = rep_miss + not(s16_sb gt hi)
let rep_miss = rep_miss + not(k0_ac lt lo)
let rep_miss = rep_miss + not(k1_ac lt lo)
let rep_miss = rep_miss + not(k2_ac lt lo)
let rep_miss = rep_miss + not(k3_ac lt lo)
let rep_miss = rep_miss + not(k4_ac lt lo)
let rep_miss = rep_miss + not(k5_ac lt lo)
let rep_miss = rep_miss + not(k6_ac gt hi)
let rep_miss = rep_miss + not(k7_ac lt lo)
let rep_miss = rep_miss + not(k8_ac lt lo)
let rep_miss = rep_miss + not(k9_ac lt lo)
let rep_miss = rep_miss + not(k10_ac lt lo)
let rep_miss = rep_miss + not(k11_ac lt lo)
let rep_miss = rep_miss + not(k12_ac lt lo)
let rep_miss = rep_miss + not(k13_ac lt lo)
let rep_miss = rep_miss + not(k14_ac lt lo)
let rep_miss = rep_miss + not(k15_ac lt lo)
let rep_miss = rep_miss + not(k16_ac lt lo)
let rep_miss = rep_miss + not(s1_ac lt lo)
let rep_miss = rep_miss + not(s2_ac lt lo)
let rep_miss = rep_miss + not(s3_ac lt lo)
let rep_miss = rep_miss + not(s4_ac lt lo)
let rep_miss = rep_miss + not(s5_ac lt lo)
let rep_miss = rep_miss + not(s6_ac lt lo)
let rep_miss = rep_miss + not(s7_ac gt hi)
let rep_miss = rep_miss + not(s8_ac gt hi)
let rep_miss = rep_miss + not(s9_ac gt hi)
let rep_miss = rep_miss + not(s10_ac gt hi)
let rep_miss = rep_miss + not(s11_ac gt hi)
let rep_miss = rep_miss + not(s12_ac gt hi)
let rep_miss = rep_miss + not(s13_ac gt hi)
let rep_miss = rep_miss + not(s14_ac gt hi)
let rep_miss = rep_miss + not(s15_ac gt hi)
let rep_miss = rep_miss + not(s16_ac gt hi)
let rep_miss = rep_miss + not(k0_rs lt lo)
let rep_miss = rep_miss + not(k1_rs lt lo)
let rep_miss = rep_miss + not(k2_rs lt lo)
let rep_miss = rep_miss + not(k3_rs lt lo)
let rep_miss = rep_miss + not(k4_rs lt lo)
let rep_miss = rep_miss + not(k5_rs lt lo)
let rep_miss = rep_miss + not(k6_rs gt hi)
let rep_miss = rep_miss + not(k7_rs lt lo)
let rep_miss = rep_miss + not(k8_rs lt lo)
let rep_miss = rep_miss + not(k9_rs lt lo)
let rep_miss = rep_miss + not(k10_rs lt lo)
let rep_miss = rep_miss + not(k11_rs lt lo)
let rep_miss = rep_miss + not(k12_rs lt lo)
let rep_miss = rep_miss + not(k13_rs lt lo)
let rep_miss = rep_miss + not(k14_rs lt lo)
let rep_miss = rep_miss + not(k15_rs lt lo)
let rep_miss = rep_miss + not(k16_rs lt lo)
let rep_miss = rep_miss + not(s1_rs lt lo)
let rep_miss = rep_miss + not(s2_rs lt lo)
let rep_miss = rep_miss + not(s3_rs lt lo)
let rep_miss = rep_miss + not(s4_rs lt lo)
let rep_miss = rep_miss + not(s5_rs lt lo)
let rep_miss = rep_miss + not(s6_rs lt lo)
let rep_miss = rep_miss + not(s7_rs gt hi)
let rep_miss = rep_miss + not(s8_rs gt hi)
let rep_miss = rep_miss + not(s9_rs gt hi)
let rep_miss = rep_miss + not(s10_rs gt hi)
let rep_miss = rep_miss + not(s11_rs gt hi)
let rep_miss = rep_miss + not(s12_rs gt hi)
let rep_miss = rep_miss + not(s13_rs gt hi)
let rep_miss = rep_miss + not(s14_rs gt hi)
let rep_miss = rep_miss + not(s15_rs gt hi)
let rep_miss = rep_miss + not(s16_rs gt hi)
let ok_rep = (rep_miss eq 0)
let ok = ok_pu * ok_rel * ok_sb * ok_wake * ok_stby * ok_lvl * ok_rst * ok_rep
print ok_pu ok_rel ok_sb ok_wake ok_stby ok_lvl ok_rst ok_rep rep_miss
* the repair setting's levels, V: the cut-off column and its neighbours, the spare, SH across k
print k5_ac k6_ac k7_ac k16_ac s6_ac s7_ac s16_ac
let bs_n_tco_ns = (t_bs_fall - 22.05e-9) * 1e9
print bs_n_tco_ns
print ok
.endc
.end
