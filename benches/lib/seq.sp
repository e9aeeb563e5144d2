* seq_cosim: the sequencer (rtl/seq.sv) cosimulated by d_cosim on Icarus, with its bridges.
* Bench-side only (XSPICE bridges and a digital model): never part of a product cell.
* Needs `make cosim` (build/cosim/seq_cosim.vvp) and a global .param vdd.
* The model file is named from $ROOT: `signoff sim` reads it there (it fails at once if the file
* is missing) and links it into the run's folder. By hand, ngspice takes the name literally and
* in lower case: run from a folder holding a link named '$root' to the project root, with the
* project root in sourcepath for the .include (benches/cosim/cosim_smoke.sp shows how). A missing
* file makes a hand run hang after "Unable to open input file".
* One transient a process: Icarus's simulation can't restart, so a second tran in the same
* ngspice run (after reset too) says "This VVP simulation has already run" and hangs.
* seq_tco: CLK at VDD/2 to an output at VDD/2 (0.5 ns: at least the routed sequencer's slow
* clock-to-output; the function bench also runs 0.1 ns). seq_tedge: output 0-100% ramp time.
* Every XSPICE delay is set (they default to 1 ns): input bridges 1 ps; d_cosim carries the rest,
* seq_tco - 1 ps - seq_tedge/2, so keep seq_tco >= seq_tedge/2 + 3 ps.
.subckt seq_cosim CLK RST_N CS LVL1 LVL0 REP_EN REP_COL3 REP_COL2 REP_COL1 REP_COL0
+ BS_N DCL_N1 DCL_N2 DCL_N3 PCH_EN ARM RDY
+ KILL0 KILL1 KILL2 KILL3 KILL4 KILL5 KILL6 KILL7 KILL8
+ KILL9 KILL10 KILL11 KILL12 KILL13 KILL14 KILL15 KILL16
+ SH1 SH2 SH3 SH4 SH5 SH6 SH7 SH8 SH9 SH10 SH11 SH12 SH13 SH14 SH15 SH16
+ params: seq_tco=0.5n seq_tedge=0.1n
* inputs: one threshold at VDD/2, as a CMOS input would see it
Ain [REP_COL3 REP_COL2 REP_COL1 REP_COL0 REP_EN LVL1 LVL0 CS RST_N CLK]
+ [d_rep_col3 d_rep_col2 d_rep_col1 d_rep_col0 d_rep_en d_lvl1 d_lvl0 d_cs d_rst_n d_clk] seq_adc
.model seq_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
* pin order is the wrapper's (benches/cosim/seq_cosim.sv): din = {rep_col[3:0], rep_en, lvl[1],
* lvl[0], cs, rst_n, clk}; outputs dsh = sh[16:1], then dout = {kill[16:0], rdy, arm, pch_en,
* dcl_n[3], dcl_n[2], dcl_n[1], bs_n} (two vectors: ivlng carries at most 32 bits a port). KILL and SH are gates on the static REP pins (rtl/seq.sv): they move seq_tco
* after a REP pin crosses VDD/2, not after CLK, and are held through reset.
Aseq [d_rep_col3 d_rep_col2 d_rep_col1 d_rep_col0 d_rep_en d_lvl1 d_lvl0 d_cs d_rst_n d_clk]
+ [d_sh16 d_sh15 d_sh14 d_sh13 d_sh12 d_sh11 d_sh10 d_sh9 d_sh8
+ d_sh7 d_sh6 d_sh5 d_sh4 d_sh3 d_sh2 d_sh1
+ d_kill16 d_kill15 d_kill14 d_kill13 d_kill12 d_kill11 d_kill10 d_kill9 d_kill8
+ d_kill7 d_kill6 d_kill5 d_kill4 d_kill3 d_kill2 d_kill1 d_kill0
+ d_rdy d_arm d_pch_en d_dcl_n3 d_dcl_n2 d_dcl_n1 d_bs_n]
+ seq_model
.model seq_model d_cosim(simulation="ivlng" sim_args=["$ROOT/build/cosim/seq_cosim.vvp"]
+ delay={seq_tco-1p-seq_tedge/2})
* outputs: rail to rail on VDD, linear ramps of seq_tedge
Aout [d_sh16 d_sh15 d_sh14 d_sh13 d_sh12 d_sh11 d_sh10 d_sh9 d_sh8
+ d_sh7 d_sh6 d_sh5 d_sh4 d_sh3 d_sh2 d_sh1
+ d_kill16 d_kill15 d_kill14 d_kill13 d_kill12 d_kill11 d_kill10 d_kill9 d_kill8
+ d_kill7 d_kill6 d_kill5 d_kill4 d_kill3 d_kill2 d_kill1 d_kill0
+ d_rdy d_arm d_pch_en d_dcl_n3 d_dcl_n2 d_dcl_n1 d_bs_n]
+ [SH16 SH15 SH14 SH13 SH12 SH11 SH10 SH9 SH8 SH7 SH6 SH5 SH4 SH3 SH2 SH1
+ KILL16 KILL15 KILL14 KILL13 KILL12 KILL11 KILL10 KILL9 KILL8
+ KILL7 KILL6 KILL5 KILL4 KILL3 KILL2 KILL1 KILL0
+ RDY ARM PCH_EN DCL_N3 DCL_N2 DCL_N1 BS_N] seq_dac
.model seq_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise={seq_tedge} t_fall={seq_tedge})
.ends seq_cosim
