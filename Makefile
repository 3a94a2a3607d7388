# Lucor: characterise, merge, check.  `make lib` is the main job, `make test` the tests.
PY      ?= python3
CORNER  ?= tt_025C_1v80
JOBS    ?=
JOBSARG := $(if $(JOBS),--jobs $(JOBS))
# LVF=0: the library without its variation tables (nominal decks only), built in a
# folder of its own so it never stands in for the library with them.
LVF     ?= 1
LVFARG  := $(if $(filter 0,$(LVF)),--no-lvf)
BUILD   := build/$(CORNER)$(if $(filter 0,$(LVF)),-nolvf)
CELLDIR := $(BUILD)/cells
CELLS   := $(shell $(PY) -c "from lucor.cells.table import CELLS; print(*CELLS)")
MERGED  := $(BUILD)/lucor_$(CORNER).lib
SRC     := $(shell find lucor -name '*.py' -o -name '*.sp' -o -name '*.spice' -o -name '*.tcl')

.PHONY: all lib lvf samples deps test test-fast check-all bench offgrid flipflop latch trim-audit paths resetpaths latchpaths realpaths pincap leakage ring shipped extract extracted montecarlo lvf-check power corners libraries convergence ongrid verilog release clean

all: lib

deps:
	@$(PY) scripts/ensure_deps.py

lib: deps $(MERGED)

# The committed copy of the merged library: written only when asked.
samples: lib
	cp $(MERGED) samples/lucor_$(CORNER).lib

# One characterisation run writes every per-cell file (decks are cached by hash),
# each timing arc with its variation (LVF) tables (`--no-lvf` leaves them out).
# The run ends with the cell-level gates at the corner (lucor/gates/verdict.py):
# only the cells whose every arc and table passes are written, the verdict goes
# to $(BUILD)/gates.json, and the run fails unless its misses are exactly the
# left-out rows of tests/unmet.toml at the corner.
$(BUILD)/.cells.stamp: $(SRC) tests/unmet.toml
	$(PY) -m lucor.cli lib --corner $(CORNER) $(JOBSARG) $(LVFARG) --listed tests/unmet.toml --out $(CELLDIR) $(CELLS)
	@touch $@

# The merge is make's: the cells the verdict lets through (it rejects any other
# set), any input whose header is not $(CORNER)'s (so no other corner's cell
# file can be mixed in), a cell twice, NaN/Inf and non-increasing indices; the
# verdict's left-out cells in the header.  A corner left out whole (a cell its
# checks' designs are built from is left out) gets no library.
$(MERGED): $(BUILD)/.cells.stamp
	$(PY) -m lucor.cli merge --corner $(CORNER) --name lucor_$(CORNER) --gates $(BUILD)/gates.json --out $@ $(wildcard $(CELLDIR)/*.lib)

# The gate's points on the candidate library the gates read (every characterised
# cell, nominal tables: the grid check compares a library with characterisation,
# which has no variation tables).
offgrid: lib
	$(PY) -m lucor.cli offgrid $(JOBSARG) --corner $(CORNER) --libs $(BUILD)/gates/candidate/lucor_$(CORNER)_candidate.lib --report reports/offgrid.md

paths: lib
	$(PY) -m lucor.cli paths $(JOBSARG) --corner $(CORNER) --libs $(MERGED) --report reports/paths.md

# Reports of the targets run at every corner: tt's under the plain name, another corner's with it appended.
CREPORT = reports/$(1)$(if $(filter tt_025C_1v80,$(CORNER)),,_$(CORNER)).md

resetpaths: lib
	$(PY) -m lucor.cli resetpaths --corner $(CORNER) $(JOBSARG) --libs $(MERGED) --report $(call CREPORT,resetpaths)

# The latch on paths (lucor_dlxtp_1 in latch pipelines): reports/latchpaths.md at tt,
# reports/latchpaths_<corner>.md elsewhere.
LATCHREPORT := reports/latchpaths$(if $(filter tt_025C_1v80,$(CORNER)),,_$(CORNER)).md

latchpaths: lib
	$(PY) -m lucor.cli latchpaths --corner $(CORNER) $(JOBSARG) --libs $(MERGED) --report $(LATCHREPORT)

realpaths: lib
	$(PY) -m lucor.cli realpaths --corner $(CORNER) $(JOBSARG) --libs $(MERGED) --report reports/realpaths.md

# input pins' load on a real driver, state by state, against their charge measures (reports/pincap.md)
pincap:
	$(PY) -m lucor.cli pincap --corner $(CORNER) $(JOBSARG) --report reports/pincap.md

leakage: lib
	$(PY) -m lucor.cli leakage $(JOBSARG) --corner $(CORNER) --libs $(MERGED) --report reports/leakage.md

ring: lib
	$(PY) -m lucor.cli ring $(JOBSARG) --corner $(CORNER) --libs $(MERGED) --report reports/ring.md

shipped: deps
	$(PY) -m lucor.cli shipped $(JOBSARG) --corner $(CORNER) --report reports/shipped.md

# The kit's layouts extracted by Magic (devices, +C, +RC) and checked by Netgen
# LVS against the kit's schematics; netlists under build/extract, never committed.
extract: deps
	$(PY) -m lucor.cli extract --out build/extract

# Those extractions characterised at tt, ss and ff vs the shipped tables.
extracted: deps
	$(PY) -m lucor.cli extracted $(JOBSARG) --out build/extract --report reports/extracted.md

# The LVF proof: OpenSTA's statistical arrival (normal and skew_normal) over a library with LVF
# against a Monte Carlo of the pipeline paths and rings (200 samples; reports/lvf.md).  LVF_LIB: the library
# checked (default the merged one; it must carry ocv_sigma_* / ocv_std_dev_* tables).
LVF_LIB ?= $(MERGED)
# LVF_DESIGNS: a subset (e.g. "ring5 ring11 ring21"), reported into LVF_REPORT
LVF_DESIGNS ?=
LVF_REPORT ?= reports/lvf.md
lvf-check: $(if $(filter $(MERGED),$(LVF_LIB)),lib,deps)
	$(PY) -m lucor.cli lvfcheck --corner $(CORNER) $(JOBSARG) --libs $(LVF_LIB) $(if $(LVF_DESIGNS),--designs $(LVF_DESIGNS)) --report $(LVF_REPORT)

# The variation tables at every corner (make lib at each), their interpolation
# study and check against a fresh Monte Carlo (tt), reports/lvf-tables.md.
LVF_CORNERS := tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95

lvf: deps
	for c in $(LVF_CORNERS); do $(MAKE) lib CORNER=$$c JOBS=$(JOBS) || exit 1; done
	$(PY) -m lucor.cli lvf $(JOBSARG) --corners $(LVF_CORNERS) --report reports/lvf-tables.md

montecarlo: deps
	$(PY) -m lucor.cli montecarlo $(JOBSARG) --corner $(CORNER) --report reports/montecarlo.md

power: lib
	$(PY) -m lucor.cli power $(JOBSARG) --corner $(CORNER) --libs $(MERGED) --report $(call CREPORT,power)

corners: deps
	$(PY) -m lucor.cli corners $(JOBSARG) --report reports/corners.md

# What each corner's library holds, from the verdicts of `make lib CORNER=X` at
# every corner (build/X/gates.json), into reports/corners.md.
libraries: deps
	$(PY) -m lucor.cli libraries --corners $(LVF_CORNERS) --report reports/corners.md

ongrid: deps
	$(PY) -m lucor.cli ongrid $(JOBSARG) --corner $(CORNER) --report reports/ongrid.md

convergence: deps
	$(PY) -m lucor.cli convergence $(JOBSARG) --corner $(CORNER) --report reports/convergence.md

trim-audit: deps
	$(PY) scripts/trim_audit.py $(JOBSARG) --out reports/trim-audit.md

# Verilog cell models from the cell table, then every pipeline and real design
# played back in Icarus (OpenSTA's SDF) against ngspice (reports/verilog.md).
VMODELS := $(BUILD)/lucor_$(CORNER).v

$(VMODELS): lucor/cells/table.py $(wildcard lucor/verilog/*.py)
	$(PY) -m lucor.cli verilog --corner $(CORNER) --out $@

verilog: lib $(VMODELS)
	$(PY) -m lucor.cli playback --corner $(CORNER) $(JOBSARG) --libs $(MERGED) --study --report reports/verilog.md

flipflop: deps
	$(PY) -m lucor.cli flipflop $(JOBSARG) --corner $(CORNER) --report reports/flipflop.md

latch: deps
	$(PY) -m lucor.cli latch --corner $(CORNER) $(JOBSARG) --report reports/latch.md

# The tests on CI's fixed, named sample (lucor/spec.py; printed first).
test: deps
	LUCOR_SCOPE=ci LUCOR_JOBS=$(JOBS) $(PY) -m pytest -q -rs tests

# Pure, error and golden tests (no characterisation; under 30 s).
test-fast: deps
	LUCOR_SCOPE=ci LUCOR_JOBS=$(JOBS) $(PY) -m pytest -q -m "not slow" tests

# Every check on every cell, design and corner the checks cover (lucor/spec.py ALL).
check-all: deps
	LUCOR_SCOPE=all LUCOR_JOBS=$(JOBS) $(PY) -m pytest -q -rs tests

# No release is tagged while the list of figures not yet met holds a row;
# with none, every check on everything (check-all) must pass.
release: deps
	@$(PY) -c "import sys; sys.path.insert(0, '.'); from tests._unmet import rows; r = rows(); \
	[print(f'not met: [{x[\"check\"]} @ {x[\"corner\"]}] {x[\"item\"]}') for x in r]; \
	sys.exit(f'release refused: {len(r)} figures not yet met (tests/unmet.toml)' if r else 0)"
	$(MAKE) check-all JOBS=$(JOBS)
	@echo "release: no figure outstanding, every check passed on every cell, design and corner"

bench: deps
	$(PY) -m lucor.cli bench --corner $(CORNER)

clean:
	rm -rf build
