# Loads on tiny.v's ports in the forms of flow/constraint.sdc (pF).
set clk_period 4.0
set_load 0.028 [get_ports {y[*]}]
# a comment: set_load 1.0 [get_ports a]
set_load 0.040 [get_ports z]
set_load 0.010 [get_ports {a b}]
