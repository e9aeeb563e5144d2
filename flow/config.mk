# The sequencer (rtl/seq.sv) through OpenROAD-flow-scripts on ihp-sg13g2, run out of tree by
# flow/seqflow.sh: `make -C $FLOW_HOME DESIGN_CONFIG=<this file> WORK_HOME=<build folder>`.
# Every path is absolute, from this file's own folder, so the flow may run from any folder.
SEQ_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
SEQ_ROOT     := $(patsubst %/,%,$(dir $(SEQ_FLOW_DIR)))

export DESIGN_NAME     = seq
export DESIGN_NICKNAME = seq
export PLATFORM        = ihp-sg13g2

# SystemVerilog (typedef enum, always_ff): read by Yosys's built-in slang front end
export VERILOG_FILES      = $(SEQ_ROOT)/rtl/seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(SEQ_FLOW_DIR)/constraint.sdc

# The kit's own Liberty (libs.ref), not the platform's older copies. The stock flow repairs one
# corner unless given two: slow 1.08 V 125 C and fast 1.32 V -40 C, both timed and repaired.
# Synthesis maps on the slow view, where the clock-to-output bound is tightest.
SEQ_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export SLOW_LIB_FILES = $(SEQ_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(SEQ_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(SEQ_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES      = $(SLOW_LIB_FILES)
export CORNERS        = slow fast

# A tiny die: 93 cells (12 flops; 36 before the repair decode), 75.8 x 75.8 um. Its own small grid
# (flow/pdn.tcl), whose ring fits in 6 um of margin
# (the platform's TopMetal ring and straps need 17.5 um and a core several times this one).
export CORE_UTILIZATION  = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 6
export PLACE_DENSITY     = 0.60
export PDN_TCL           = $(SEQ_FLOW_DIR)/pdn.tcl

# Tracks on the cells' grid (0.48 um in x, 0.42 um in y, Metal1-Metal5) and a layer adjustment of
# 0.3: the platform's tracks miss the grid and route slowly.
export MAKE_TRACKS   = $(SEQ_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(SEQ_FLOW_DIR)/fastroute.tcl

# Clock: the output flops on the port itself, the inner flops behind one buffer (flow/clock.tcl),
# and the tree builder only on that buffer's net. Liberty's fanout limit of 8 binds clocks too.
export PRE_CTS_TCL = $(SEQ_FLOW_DIR)/clock.tcl
export CTS_ARGS = -clk_nets clk_core -sink_clustering_enable -repair_clock_nets \
  -sink_clustering_size 8 -distance_between_buffers 100

# Inputs get a buffer at the port; outputs are driven straight from their flops (or the inverter
# after a flop that resets high), sized by the repair: a port buffer would add its delay to
# every output's clock-to-output.
export BUFFER_PORTS_ARGS = -inputs

# Repair both corners with a little margin (the flow's slack and an independent STA differ by
# some ps); the bench reads its figures from its own OpenSTA run on the routed result.
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN  = 0.05
export TNS_END_PERCENT    = 100

# Fill without decap cells: the kit's decaps break M1.b in its DRC deck.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
