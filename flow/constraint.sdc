# The sequencer (rtl/seq.sv) at 250 MHz, as the macro uses it. Read by the flow at every step and
# by the bench's own timing of the routed result (flow/sta.tcl), both with the slow and fast corners.
set clk_period 4.0
create_clock -name clk -period $clk_period [get_ports clk]

# 5% derate, early and late, on cells and nets: the margin that the rows sequencer_setup and
# sequencer_hold name. No clock uncertainty beside it: the macro's CLK comes straight from its pin.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Inputs come from the macro's pins, driven from outside like any other pin of the macro.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs -no_clocks]
# CLK: its crossing at the macro's pin is the reference of every output's 0.5 ns (d_cosim's bridges
# count from CLK at VDD/2), so no outside driver's delay is added to it; its edge is as slow as a
# buf_4 makes it on this net at the slow corner (0.11 ns, with the loads below), rounded up.
set_input_transition 0.12 [get_ports clk]

# CS and LVL are sampled at CLK's rise like the macro's other inputs (architecture, "Macro ports"):
# the host may take up to half the cycle to launch them, and may change them right after the edge.
set sync_inputs [get_ports {cs lvl[*]}]
set_input_delay -clock clk -max 2.0 $sync_inputs
set_input_delay -clock clk -min 0.0 $sync_inputs

# RST_N asserts asynchronously and is released through the two-flop synchroniser: it keeps a
# bound of one period to the synchroniser's reset pins and no hold check (the release may come at
# any time against CLK; the synchroniser takes the metastability).
set_input_delay -clock clk 0.0 [get_ports rst_n]
# asynchronous input: bounded, not held
set_max_delay $clk_period -ignore_clock_latency -from [get_ports rst_n]
# asynchronous input: no hold relation to CLK
set_false_path -hold -from [get_ports rst_n]

# REP_EN and REP_COL are static, like LVL, but no flop samples them: they are set by the trim (a
# fuse word in production) while the macro's data is not needed, and feed only the repair decode,
# gates straight to the KILL and SH outputs. A change must settle at those outputs within one
# period (the same bound as RST_N's), timed from the pin with the same outside driver as every
# input; no hold relation to CLK, since nothing clocks them.
set static_inputs [get_ports {rep_en rep_col[*]}]
set rep_outputs [get_ports {kill[*] sh[*]}]
set_input_delay -clock clk 0.0 $static_inputs
# static input: bounded, not held
set_max_delay $clk_period -ignore_clock_latency -from $static_inputs -to $rep_outputs
# static input: no hold relation to CLK
set_false_path -hold -from $static_inputs

# Outputs: d_cosim's output bridges give the analog side every sequencer output 0.5 ns after CLK's
# rise (architecture, "Modes"), so each output must settle within 0.5 ns of CLK at the macro's pin:
# the output delay leaves exactly that of the period. The function bench also runs the bridges at
# 0.1 ns (the fast end), so no output may move earlier than 0.1 ns after CLK.
# KILL and SH are not clocked (the repair decode above): an output delay of 0, so the bound of one
# period from REP_EN and REP_COL is their whole requirement (and no hold: none is checked from
# the static pins).
set clocked_outputs [get_ports {bs_n dcl_n[*] pch_en arm rdy}]
set_output_delay -clock clk -max [expr {$clk_period - 0.5}] $clocked_outputs
set_output_delay -clock clk -min -0.1 $clocked_outputs
set_output_delay -clock clk 0.0 $rep_outputs

# Loads the macro puts on each output: the input gates that each one drives (cells/hdrdrv.sp,
# cells/ctrl.sp; flow/loads.sp at tt: BS_N_I 7.3 fF, DCL_Nk_I 1.4, ARM 3.7, PCH_EN 3.8) plus 20 fF
# of wire, about 120 um across the periphery (the macro is 92 um wide); RDY is a macro pin, with
# the 20 fF that each Q bit drives (specification) and the same wire.
set_load 0.028 [get_ports bs_n]
set_load 0.022 [get_ports {dcl_n[*]}]
set_load 0.024 [get_ports {arm pch_en}]
set_load 0.040 [get_ports rdy]
# KILLi and SHi run from the sequencer across the array to column i: up to 100 um of wire at the
# 5.72 um column pitch (17 columns), 17 fF at the 0.17 fF/um taken above (20 fF for 120 um). Gates
# (flow/loads.sp, estimates until the periphery is drawn): KILLi the header slice's cut-off PMOS
# (about 5 um at L 0.13) and three small gates in the column's periphery, 11.7 fF; SHi the
# select of the column's two 2:1 data choices, about four small gates, 6.0 fF.
set_load 0.029 [get_ports {kill[*]}]
set_load 0.023 [get_ports {sh[*]}]
# CLK's net in the macro also carries ctrl's first clock inverter (3.7 fF) and its wire.
set_load 0.024 [get_ports clk]
