# --- sequencer: cosimulation model and RTL bench (rtl/seq.sv) ---------------------------
# cosim: compiles the d_cosim wrapper for ngspice's Icarus bridge (simulation="ivlng"); decks
# reach it as $ROOT/build/cosim/seq_cosim.vvp (benches/lib/seq.sp).
# seqsim: the sequencer's two self-checking benches, the sequencer alone (seq_tb) and the sequencer
# inside the macro's model (seq_model_tb, on the model's pins: reset, standby at each level, wake,
# refused requests); prints one line, "failures = N" (failed checks of both, and every error line
# the model prints), after any failure messages, and fails without that line if either bench
# could not be built or run. The die around the model: SEQSIM_PARAMS, the model's table, and
# SEQSIM_VRET, 256 cells at 0.15 V but two planted weak ones (row 2, col 5 at 0.35 V, lost at L3
# only; row 9, col 12 at 0.60 V, lost at L3 and L2), so the bench sees which level was entered.
IVERILOG ?= iverilog
VVP      ?= vvp
SEQ_RTL  := rtl/seq.sv

.PHONY: cosim seqsim

cosim: build/cosim/seq_cosim.vvp

build/cosim/seq_cosim.vvp: benches/cosim/seq_cosim.sv $(SEQ_RTL)
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s seq_cosim -o $@ $^

MODEL_SV      ?= model/lirsam.sv
SEQSIM_PARAMS ?= tests/cases/seqsim/params.txt
SEQSIM_VRET   ?= tests/cases/seqsim/vret.txt

build/seqsim/seq_tb.vvp: benches/seqsim/seq_tb.sv $(SEQ_RTL)
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s seq_tb -o $@ $^

build/seqsim/seq_model_tb.vvp: benches/seqsim/seq_model_tb.sv $(MODEL_SV) $(SEQ_RTL)
	mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s seq_model_tb -I $(dir $(MODEL_SV)) -o $@ $^

# Each bench's own "failures = N" line is required: a bench that stops early (a $fatal, a crash)
# prints none, and then no total is printed and the target fails.
seqsim: build/seqsim/seq_tb.vvp build/seqsim/seq_model_tb.vvp
	@set -e; mkdir -p build/seqsim; \
	$(VVP) -n build/seqsim/seq_tb.vvp > build/seqsim/seq_tb.log 2>&1 || { cat build/seqsim/seq_tb.log; exit 1; }; \
	$(VVP) -n build/seqsim/seq_model_tb.vvp +params=$(SEQSIM_PARAMS) +vret=$(SEQSIM_VRET) \
	  > build/seqsim/seq_model_tb.log 2>&1 || { cat build/seqsim/seq_model_tb.log; exit 1; }; \
	a=$$(sed -n 's/^failures = \([0-9][0-9]*\)$$/\1/p' build/seqsim/seq_tb.log); \
	b=$$(sed -n 's/^seq_model_tb: failures = \([0-9][0-9]*\)$$/\1/p' build/seqsim/seq_model_tb.log); \
	e=$$(grep -c -i -E '\b(error|fatal)\b' build/seqsim/seq_model_tb.log || true); \
	grep '^FAIL' build/seqsim/seq_tb.log || true; \
	grep -i -E '^FAIL|\b(error|fatal)\b' build/seqsim/seq_model_tb.log || true; \
	if [ -z "$$a" ] || [ -z "$$b" ]; then echo "seqsim: a bench printed no failure count" >&2; exit 1; fi; \
	echo "# seq_tb (the sequencer alone): $$a failed checks; seq_model_tb (around the model): $$b failed checks, $$e error lines from the model"; \
	echo "failures = $$(( a + b + e ))"
