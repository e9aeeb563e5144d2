# Power grid for a block of some 60 cells: the platform's TopMetal ring and 75.6 um straps need a
# core several times this one's. Metal1 rails under the rows, Metal4 straps across them, and a
# Metal4/Metal5 ring in the core margin that the macro's own grid connects to.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal5}
add_pdn_ring -grid {grid} -layers {Metal4 Metal5} -widths {1.5} -spacings {1.0} -core_offsets {1.0}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -followpins -extend_to_core_ring
add_pdn_stripe -grid {grid} -layer {Metal4} -width {1.0} -pitch {12.0} -offset {4.0} -extend_to_core_ring
add_pdn_connect -grid {grid} -layers {Metal1 Metal4}
add_pdn_connect -grid {grid} -layers {Metal4 Metal5}
