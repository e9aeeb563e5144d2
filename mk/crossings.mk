# --- crossings: each block's shortest bench at process, supply and temperature crossings outside the
# five sign-off corners (ss hot, ff cold, ff at the low supply, both supply ends), and the table
# doc/crossings.md from their figures (lirsam/crossings.py). Not part of CI. Two ngspice processes at
# most; the whole-macro read bench runs alone, once per crossing. About 52 CPU minutes and 26 minutes
# wall (make crossings at 61e138d), 36 of them the read bench; doc/crossings.md has the last run.
#   make crossings                         every bench at every crossing, then the table
#   make crossings CROSSINGS_ONLY=rnm,hold some benches, then the table from every stored result
#   make crossings-table                   the table from the stored results in build/crossings/
CROSSINGS_ONLY ?=

.PHONY: crossings crossings-table

crossings: cosim layout
	$(PYTHON) -m lirsam.crossings $(if $(CROSSINGS_ONLY),--only $(CROSSINGS_ONLY))

crossings-table:
	$(PYTHON) -m lirsam.crossings --report
