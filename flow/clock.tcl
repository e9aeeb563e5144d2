# Clock distribution, before the tree builder (PRE_CTS_TCL). The seven flops that drive the
# outputs take CLK straight from the port, so that no buffer delay enters their clock-to-output
# (0.5 ns at the slow corner, architecture "Modes"); the five inner flops (state and the reset
# synchroniser) share one buffer, whose net clk_core is the only one that the tree builder sees
# (CTS_ARGS -clk_nets). The port then drives eight pins, Liberty's fanout limit.
set inner {}
foreach cell [get_cells *] {
  if { ![regexp {^(state|rst_sync)\[} [get_full_name $cell]] } { continue }
  foreach pin [get_pins -of_objects $cell] {
    if { [get_property $pin lib_pin_name] eq "CLK" } { lappend inner $pin }
  }
}
if { [llength $inner] != 5 } { error "clock.tcl: expected the 5 inner flops, found [llength $inner]" }
insert_buffer -buffer_cell sg13g2_buf_4 -net clk -load_pins $inner \
  -buffer_name clkbuf_core -net_name clk_core
# insert_buffer makes the names unique (clk_core8): give them back the names CTS_ARGS uses
set block [ord::get_db_block]
foreach net [$block getNets] {
  if { [string match clk_core* [$net getName]] } { $net rename clk_core }
}
foreach inst [$block getInsts] {
  if { [string match clkbuf_core* [$inst getName]] } { $inst rename clkbuf_core }
}
if { [$block findNet clk_core] eq "NULL" } { error "clock.tcl: no net clk_core after insert_buffer" }
