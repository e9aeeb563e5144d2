# --- the macro's real-number model (model/lirsam.sv) and its own Icarus read bench -------------
# model-sim: compiles the model with the sequencer's RTL and its read bench (model/model_tb.sv) and
# runs it with the parameter table PARAMS (default: the hand-written typical example in
# tests/cases/model/; the model bench `signoff sim signoff/lirsam.toml model --corner X` writes a
# corner's table from simulations as model_params.txt in its run folder). Optional: VRET (per-cell
# retention voltages, 256 lines "row col volts"), VDD (default 1.2), WAIT_MS and LVL (a standby of
# WAIT_MS ms at level LVL, then wake and read every word).
#   make model-sim PARAMS=build/signoff/lirsam.sim.model/spec/model/tt/model_params.txt
PARAMS  ?= tests/cases/model/tt_example.txt
VRET    ?=
VDD     ?= 1.2
WAIT_MS ?= 0
LVL     ?= 2
MODEL_SRC := model/model_tb.sv model/lirsam.sv $(SEQ_RTL)

.PHONY: model-sim

build/model/model_tb.vvp: $(MODEL_SRC)
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s model_tb -o $@ $(MODEL_SRC)

model-sim: build/model/model_tb.vvp
	$(VVP) -n $< +params=$(PARAMS) $(if $(VRET),+vret=$(VRET)) +vdd=$(VDD) +wait_ms=$(WAIT_MS) +lvl=$(LVL)
