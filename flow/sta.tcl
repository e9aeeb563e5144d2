# The bench's own timing of the routed sequencer (flow/seqflow.sh): OpenSTA in OpenROAD on the
# final database, the kit's slow and fast Liberty, and the committed SDC (5% derate, propagated
# clock). Parasitics: OpenRCX with the platform's rules, scaled 11% up for the slow corner and 11%
# down for the fast one, as sign-off takes IHP's RC corners (about 11% from nominal).
# Prints: setup_slack_ns and hold_slack_ns, the worst over both corners (recovery and removal of
# the reset included), clk_to_out_ns (the latest CLK-to-output arrival at the slow corner, late
# derate included); rep_to_out_ns, the latest REP_EN/REP_COL-to-KILL/SH delay at the slow corner
# (the repair decode's gates, bounded by one period in the SDC); as comments, the cell count, die
# size and Liberty limit violations.
set res $::env(SEQ_RESULTS)
set lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
set sta_recovery_removal_checks_enabled 1

define_corners slow fast
read_liberty -corner slow $lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $res/6_final.odb
read_sdc $::env(SEQ_SDC)
set_propagated_clock [all_clocks]
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_HOME)/platforms/ihp-sg13g2/rcx_patterns.rules
adjust_rc -res_factor 1.11 -cc_factor 1.11 -gndc_factor 1.11
write_spef $::env(SEQ_OUT)/rc_max.spef
adjust_rc -res_factor 0.89 -cc_factor 0.89 -gndc_factor 0.89
write_spef $::env(SEQ_OUT)/rc_min.spef
read_spef -corner slow $::env(SEQ_OUT)/rc_max.spef
read_spef -corner fast $::env(SEQ_OUT)/rc_min.spef

# every endpoint timed, every clock and port constrained, no loop: check_setup returns 1 when clean
puts "--- check_setup"
if { ![check_setup -verbose] } { error "check_setup: the constraints leave paths untimed (above)" }
report_checks -corner slow -path_delay max -fields {slew cap fanout} -digits 3
report_checks -corner fast -path_delay min -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

proc fmt {x} { return [format %.3f $x] }
foreach corner {slow fast} {
  puts "# $corner: setup [fmt [worst_slack -corner $corner -max]] ns,\
    hold [fmt [worst_slack -corner $corner -min]] ns"
}
puts "setup_slack_ns = [fmt [worst_slack -max]]"
puts "hold_slack_ns = [fmt [worst_slack -min]]"

# CLK to each output at the slow corner: the arrival at the port of its latest path. KILL and SH
# are left out: no clock reaches them (gates on the static pins REP_EN and REP_COL, held through
# reset), so they have no clock-to-output; their pin-to-pin delay is timed below instead.
set worst -1e9
foreach port [get_ports -filter "direction == output" *] {
  set name [get_full_name $port]
  if { [string match "kill*" $name] || [string match "sh*" $name] } { continue }
  set paths [find_timing_paths -to $port -path_delay max -corner slow]
  if { [llength $paths] != 1 } { error "no timed path to output $name" }
  set t [get_property [lindex [get_property [lindex $paths 0] points] end] arrival]
  puts "# clk to $name at slow: [fmt $t] ns"
  if { $t > $worst } { set worst $t }
}
puts "clk_to_out_ns = [fmt $worst]"

# REP_EN and REP_COL to each KILL and SH output at the slow corner (from the pin, the outside
# driver's delay included as for every input)
set worst_rep -1e9
set nrep 0
foreach port [get_ports {kill[*] sh[*]}] {
  set name [get_full_name $port]
  set paths [find_timing_paths -from [get_ports {rep_en rep_col[*]}] -to $port -path_delay max \
    -corner slow]
  if { [llength $paths] != 1 } { error "no timed path from the repair pins to output $name" }
  set t [get_property [lindex [get_property [lindex $paths 0] points] end] arrival]
  if { $t > $worst_rep } { set worst_rep $t; set worst_rep_name $name }
  incr nrep
}
if { $nrep != 33 } { error "expected 33 repair outputs (kill 17, sh 16), found $nrep" }
puts "# repair pins to kill and sh at slow: latest [fmt $worst_rep] ns ($worst_rep_name), bound\
  [fmt [get_property [get_clocks clk] period]] ns (one period)"
puts "rep_to_out_ns = [fmt $worst_rep]"

# cells that do something (fill and physical-only cells aside)
set n 0
foreach inst [[ord::get_db_block] getInsts] {
  set m [$inst getMaster]
  if { [$m isFiller] || [string match "*fill*" [$m getName]] } { continue }
  incr n
}
set die [[ord::get_db_block] getDieArea]
puts "# cells: $n, die [format %.1f [ord::dbu_to_microns [$die dx]]] x\
  [format %.1f [ord::dbu_to_microns [$die dy]]] um"
# Liberty's limits (IHP: fanout 8, clocks too), both corners
puts "# Liberty limit violations: slew [sta::max_slew_violation_count],\
  capacitance [sta::max_capacitance_violation_count], fanout [sta::max_fanout_violation_count]"
