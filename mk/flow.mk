# --- sequencer: OpenROAD flow on ihp-sg13g2 (flow/) -------------------------------------
# seqflow: rtl/seq.sv from RTL to GDS with OpenROAD-flow-scripts ($FLOW_HOME, used where it lies),
# the kit's KLayout DRC on one thread, and OpenSTA on the routed result at the slow and fast
# corners; prints setup_slack_ns, hold_slack_ns, drc_violations, clk_to_out_ns and cpu_s. The same
# script is signoff's bench `seqflow`. Work folder: build/flow (GDS in build/flow/results/).
# Needs on PATH: yosys, openroad, klayout; $FLOW_HOME, $PDK_ROOT, and $PYTHON_EXE with klayout.
.PHONY: seqflow

seqflow:
	bash flow/seqflow.sh build/flow
