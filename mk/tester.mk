# --- the production trim as a tester program (lirsam/tester.py) ---------------------------------
#   make tester-model        the trim on the model (Icarus) for 200 dies with the real 20 ms waits,
#                            at 1.08 V; parameters TESTER_PARAMS (the model bench's table at fs,
#                            the corner at the production trim's 1.08 V and 85 C), retention
#                            voltages drawn from TESTER_FIT (a normal fit, fixed seed TESTER_SEED)
#   make tester-vret         the fit itself: the retention voltage of every cell of 4 mismatch dies
#                            at fs from DC runs (bench tester, LIRSAM_TESTER_PART=vret; minutes)
#   make tester-transistors  the trim on the whole macro's transistors for one die (fs, nominal),
#                            each standby from its settled DC state with a short wait (design
#                            review R17); about an hour of CPU, so not in CI: recorded in the README
TESTER_PARAMS ?= build/signoff/lirsam.sim.model/spec/model/fs/model_params.txt
TESTER_FIT    ?= tests/cases/tester/vret_fit_fs.toml
TESTER_DIES   ?= 200
TESTER_SEED   ?= 20261225

.PHONY: tester-model tester-vret tester-transistors

$(TESTER_PARAMS):
	$(SIGNOFF) sim $(CONFIG) model --corner fs

tester-model: $(TESTER_PARAMS)
	@mkdir -p build/tester
	@rc=0; $(PYTHON) -m lirsam.tester model --params $(TESTER_PARAMS) --fit $(TESTER_FIT) \
	  --dies $(TESTER_DIES) --seed $(TESTER_SEED) > build/tester/model.log 2>&1 || rc=$$?; \
	  cat build/tester/model.log; exit $$rc

tester-vret: cosim layout
	LIRSAM_TESTER_PART=vret $(SIGNOFF) sim $(CONFIG) tester --corner fs --samples 4 -j 2 \
	  --out build/tester-vret

tester-transistors: cosim layout
	LIRSAM_TESTER_PART=trim $(SIGNOFF) sim $(CONFIG) tester --corner fs --out build/tester-transistors
