# Lirsam: build, simulate and sign off.
#   make sim    the whole macro at typical: writes, reads, sleeps at the deepest level, wakes, and
#               prints what it read and its figures (the function bench under signoff)
#   make layout the drawn column: build/gds/col.gds from layout/col.py (KLayout on the kit's PCells)
#   make layout-png  doc/col_layout.png from that GDS
#   make test   what CI runs: `signoff run` over every bench and corner with the Python tests
#               beside it, then the tests' log and the list of what is still pending
#   make datasheet RUN="..."  doc/datasheet.md and doc/plots/ from the last `make test` run's folders
#               (lirsam/datasheet.py; RUN names that run: commit and date); installs matplotlib
#               into build/venv
#   make area   the drawn column's area (from the column's sign-off run) and the macro's estimate
#   make write-corners  the write bench with mismatch (10 dies) at tt, ss, ff and fs, the corners
#               that CI's row write_flips (sf) leaves out; about 5 CPU-minutes a die, 40 dies, so not in CI:
#               its results are recorded in the README
# Needs on PATH: ngspice (with d_cosim), iverilog/vvp, signoff, python3 with numpy and pytest;
# .ci/run installs the Python packages into build/venv.

PYTHON  ?= python3
JOBS    ?= $(shell nproc)
SIGNOFF ?= signoff
CONFIG  := signoff/lirsam.toml
COLUMN  := signoff/column.toml

KLAYOUT ?= klayout
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

.PHONY: all sim test pytest signoff-run pending write-corners clean layout layout-png datasheet area

all: cosim

include mk/seq.mk
include mk/crossings.mk
include mk/flow.mk
include mk/tester.mk
include mk/model.mk

sim: cosim
	$(SIGNOFF) sim $(CONFIG) function --corner tt
	@echo "--- what the macro read (build/signoff/lirsam.sim.function/spec/function/tt/command.log) ---"
	@grep '^#' build/signoff/lirsam.sim.function/spec/function/tt/command.log

pytest:
	$(PYTHON) -m pytest -q tests

layout: build/gds/col.gds

build/gds/col.gds: layout/col.py
	$(KLAYOUT) -zz -r layout/col.py

layout-png: build/gds/col.gds layout/png.py
	$(KLAYOUT) -zz -r layout/png.py

# each run timed by GNU time (wall, user and system CPU seconds: the README's bench table)
TIME ?= /usr/bin/time -f "time: %C: %e s wall, %U s user, %S s system"
signoff-run: cosim layout
	$(TIME) $(SIGNOFF) run $(COLUMN) -j $(JOBS)
	$(TIME) $(SIGNOFF) run $(CONFIG) -j $(JOBS)

pending:
	@echo "--- signoff/pending: what is not met or not built yet ---"
	@cat signoff/pending

# pytest runs beside the sign-off run (its cases are single-threaded and short: about 4 CPU
# minutes), not ahead of it: its log is printed after sign-off, and a failing case fails the target
# as before. cosim and layout are built first, so the two never build the same file at once.
test: cosim layout
	@mkdir -p build
	@$(MAKE) --no-print-directory pytest > build/pytest.log 2>&1 & pid=$$!; \
	  rc=0; $(MAKE) --no-print-directory signoff-run || rc=$$?; \
	  prc=0; wait $$pid || prc=$$?; \
	  echo "--- pytest (run beside sign-off; build/pytest.log) ---"; cat build/pytest.log; \
	  $(MAKE) --no-print-directory pending; \
	  if [ $$prc -ne 0 ]; then echo "make test: pytest failed (exit $$prc)" >&2; exit $$prc; fi; \
	  exit $$rc

WRITE_JOBS ?= $(JOBS)
WRITE_CORNERS := tt ss ff fs

write-corners: cosim layout
	@echo "--- write, 10 mismatch dies at each of $(WRITE_CORNERS) (log: build/write-corners.log) ---"
	@mkdir -p build; rc=0; $(SIGNOFF) sim $(CONFIG) write --corner $(shell echo $(WRITE_CORNERS) | tr ' ' ,) \
	  --samples 10 -j $(WRITE_JOBS) --out build/write-corners > build/write-corners.log 2>&1 || rc=$$?; \
	  cat build/write-corners.log; exit $$rc

VENV_PY := build/venv/bin/python

$(VENV_PY):
	$(PYTHON) -m venv --system-site-packages build/venv
	$(VENV_PY) -m pip install -q numpy pytest

build/venv/.matplotlib: $(VENV_PY)
	$(VENV_PY) -m pip install -q matplotlib
	touch $@

datasheet: build/venv/.matplotlib
	@test -n "$(RUN)" || { echo 'make datasheet: give RUN="the run that made the figures (commit, date)"'; exit 2; }
	$(VENV_PY) -m lirsam.datasheet --run "$(RUN)"

area:
	$(PYTHON) -m lirsam.area

clean:
	rm -rf build
