# icy-crossings build

VENV = .venv
PYTHON = $(VENV)/bin/python
RUN = PYTHONPATH=$(CURDIR) OMP_NUM_THREADS=1 $(PYTHON) -u -m crossings
WORKERS ?= 1

# Built cells and corners, from the [built] tables of the kit files
CELL_TASKS := $(shell python3 -m crossings.tasks cells)
CORNERS := $(shell python3 -m crossings.tasks corners)
SAMPLE_CELLS := $(shell python3 -m crossings.tasks sample-cells)
SAMPLE_CORNERS := $(shell python3 -m crossings.tasks sample-corners)
RECEIVER_SAMPLE := $(shell python3 -m crossings.tasks receiver-cells)
kit_of = $(word 1,$(subst /, ,$(1)))
corner_of = $(word 2,$(subst /, ,$(1)))
cell_of = $(word 3,$(subst /, ,$(1)))
cells_of = $(addprefix cell/,$(filter $(1)/%,$(CELL_TASKS)))
sample_cells_of = $(addprefix cell/,$(filter $(1)/%,$(SAMPLE_CELLS)))
sample_names_of = $(patsubst $(1)/%,%,$(filter $(1)/%,$(SAMPLE_CELLS)))
sample_corner_names_of = $(patsubst $(1)/%,%,$(filter $(1)/%,$(SAMPLE_CORNERS)))
comma := ,

# Device sweep sets (kit/process/temperature) of every corner, and the CI sample
TABLES = sky130/tt/25 sky130/tt/100 sky130/ss/100 sky130/ss/-40 sky130/ff/100 sky130/ff/-40 \
         sky130/ss/-55 sky130/ff/-55 sg13g2/tt/25 sg13g2/ss/125 sg13g2/ff/-40 sg13g2/ff/-55
SAMPLE_TABLES = sky130/tt/25 sky130/ff/-55 sg13g2/tt/25 sg13g2/ff/-55
REPORTS ?= reports
SAMPLE_REPORTS ?= build/reports

# Set names (tt_25C, ff_n55C) of a kit's sample sets
sample_sets_of = $(foreach set,$(patsubst $(1)/%,%,$(filter $(1)/%,$(SAMPLE_TABLES))),$(subst /,_,$(subst -,n,$(set)))C)

.PHONY: all venv check remeasure remeasure-kit signoff samples grids liberty-from-store \
        cells-sample steps-sample $(addprefix corner/,$(CORNERS)) \
        $(addprefix sample-corner/,$(CORNERS)) $(addprefix cell/,$(CELL_TASKS)) \
        $(addprefix remeasure/,$(SAMPLE_CORNERS)) $(addprefix grid/,$(CELL_TASKS)) steps \
        $(addprefix steps/,$(CELL_TASKS)) tables tables-sample reports reports-sample \
        $(addprefix tables/,$(TABLES)) check-tables solver-sample solver-reports \
        $(addprefix solver/,$(CORNERS)) $(addprefix receiver/,$(CELL_TASKS)) receivers \
        receiver-sample receiver-report receiver-report-sample check-study

all: $(addprefix corner/,$(CORNERS)) solver-reports receivers

# Create the venv once; an existing one is kept as it is
$(PYTHON):
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e ".[test]"

venv: | $(PYTHON)

# One cell at one corner: its store and its cell group, in sessions of that cell alone
$(addprefix cell/,$(CELL_TASKS)): cell/%: | $(PYTHON)
	$(RUN) characterise --kit $(call kit_of,$*) --corner $(call corner_of,$*) \
	    --cells $(call cell_of,$*) --workers $(WORKERS)

# A corner's library, assembled from its cell groups once every cell is done
.SECONDEXPANSION:
$(addprefix corner/,$(CORNERS)): corner/%: $$(call cells_of,$$*)
	$(RUN) assemble --kit $(call kit_of,$*) --corner $(call corner_of,$*)

# CI: the sample cell groups afresh, longest first, then every corner's library, which
# takes the committed groups of the other cells
cells-sample: $(addprefix cell/,$(SAMPLE_CELLS)) $(addprefix sample-corner/,$(CORNERS))

$(addprefix sample-corner/,$(CORNERS)): sample-corner/%: $$(call sample_cells_of,$$*)
	$(RUN) assemble --kit $(call kit_of,$*) --corner $(call corner_of,$*)

# Tests; those under tests/tables need the sample sets swept and checked first, and those
# under tests/study the sample stores and receiver files
check: | $(PYTHON)
	PYTHONPATH=$(CURDIR) $(PYTHON) -m pytest --ignore=tests/tables --ignore=tests/study

check-study: | $(PYTHON)
	PYTHONPATH=$(CURDIR) $(PYTHON) -m pytest tests/study

check-tables: | $(PYTHON)
	PYTHONPATH=$(CURDIR) $(PYTHON) -m pytest tests/tables

# Table solver against ngspice at one corner, every cell of the specification; the
# corner's table set is swept and checked first unless its charge check is there
set_of = $(shell python3 -m crossings.tasks set-of $(1))
$(addprefix solver/,$(CORNERS)): solver/%: | $(PYTHON)
	test -f build/tables/$(call kit_of,$*)/$(word 2,$(call set_of,$*))/charge.json || \
	    $(MAKE) tables/$(word 1,$(call set_of,$*))
	$(RUN) solver-check --kit $(call kit_of,$*) --corner $(call corner_of,$*)

# Solver reports of every corner into reports/, or of the sample corners into build/reports
solver-reports: $(addprefix solver/,$(CORNERS))
	$(RUN) solver-report --kit sky130 --out $(REPORTS)
	$(RUN) solver-report --kit sg13g2 --out $(REPORTS)

solver-sample: $(addprefix solver/,$(SAMPLE_CORNERS))
	$(RUN) solver-report --kit sky130 --corners $(call sample_corner_names_of,sky130) --out $(SAMPLE_REPORTS)
	$(RUN) solver-report --kit sg13g2 --corners $(call sample_corner_names_of,sg13g2) --out $(SAMPLE_REPORTS)

# Liberty again from the stored waveforms, with no new ngspice run; CELLS=a,b for some cells,
# whose library goes under build/liberty/<kit>/<corner>/subsets/ and never takes the corner's name
liberty-from-store: | $(PYTHON)
	$(RUN) liberty --kit $(KIT) --corner $(CORNER) $(if $(CELLS),--cells $(subst $(comma), ,$(CELLS)))

# Step halving (0.1 ps or 0.1%) at the corners and middle of every built grid, or of the sample
steps: $(addprefix steps/,$(CELL_TASKS))

steps-sample: $(addprefix steps/,$(SAMPLE_CELLS))

$(addprefix steps/,$(CELL_TASKS)): steps/%: | $(PYTHON)
	$(RUN) step-check --kit $(call kit_of,$*) --corner $(call corner_of,$*) \
	    --cells $(call cell_of,$*)

# Re-measurement check of the sample cell groups
remeasure: $(addprefix remeasure/,$(SAMPLE_CORNERS))

$(addprefix remeasure/,$(SAMPLE_CORNERS)): remeasure/%: | $(PYTHON)
	$(RUN) remeasure --kit $(call kit_of,$*) --corner $(call corner_of,$*) \
	    --cells $(call sample_names_of,$*)

# One kit and corner of the re-measurement check; CELLS=a,b for some cells, whose report is
# named after them
remeasure-kit: | $(PYTHON)
	$(RUN) remeasure --kit $(KIT) --corner $(CORNER) $(if $(CELLS),--cells $(subst $(comma), ,$(CELLS)))

# Receiver curves and unloaded runs of one cell at one corner; they need its grid, not its store
$(addprefix receiver/,$(CELL_TASKS)): receiver/%: | $(PYTHON)
	$(RUN) receiver --kit $(call kit_of,$*) --corner $(call corner_of,$*) --cells $(call cell_of,$*)

receivers: $(addprefix receiver/,$(CELL_TASKS))

# CI: the receiver files of the sample groups and of the review cases' cells
receiver-sample: $(addprefix receiver/,$(RECEIVER_SAMPLE))

# Drawn chains of every pair at the sample corners against ngspice, from the stores and
# receiver files of make all, into reports/receiver/<kit>.md
receiver-report: | $(PYTHON)
	$(RUN) receiver-report --kit sky130 --workers $(WORKERS) --out $(REPORTS)
	$(RUN) receiver-report --kit sg13g2 --workers $(WORKERS) --out $(REPORTS)

# CI: two drawn chains for each pair and net kind of the cells that CI characterised
receiver-report-sample: | $(PYTHON)
	$(RUN) receiver-report --kit sky130 --sample --points 2 --workers $(WORKERS) --out $(SAMPLE_REPORTS)
	$(RUN) receiver-report --kit sg13g2 --sample --points 2 --workers $(WORKERS) --out $(SAMPLE_REPORTS)

signoff:
	signoff run -j 2 signoff/sky130.toml
	signoff run -j 2 signoff/sg13g2.toml

# Committed cell groups: every cell group just built
samples:
	for task in $(CELL_TASKS); do \
	    mkdir -p liberty/$$(dirname $$task) && cp build/cells/$$task.lib liberty/$$task.lib; \
	done

# Refine the grid of every built cell and corner; each writes its own entry
grids: $(addprefix grid/,$(CELL_TASKS))

$(addprefix grid/,$(CELL_TASKS)): grid/%: | $(PYTHON)
	$(RUN) grid --kit $(call kit_of,$*) --corner $(call corner_of,$*) \
	    --cells $(call cell_of,$*) --workers $(WORKERS)

# One device sweep set and its check against direct ngspice runs
$(addprefix tables/,$(TABLES)): | $(PYTHON)
	$(RUN) sweep --kit $(word 2,$(subst /, ,$@)) --process $(word 3,$(subst /, ,$@)) --temp $(word 4,$(subst /, ,$@))
	$(RUN) table-check --kit $(word 2,$(subst /, ,$@)) --process $(word 3,$(subst /, ,$@)) --temp $(word 4,$(subst /, ,$@))
	$(RUN) charge-check --kit $(word 2,$(subst /, ,$@)) --process $(word 3,$(subst /, ,$@)) --temp $(word 4,$(subst /, ,$@))

tables: $(addprefix tables/,$(TABLES))

tables-sample: $(addprefix tables/,$(SAMPLE_TABLES))

# Table and alpha-power reports of every set of each kit, which must all be swept and checked
reports: | $(PYTHON)
	$(RUN) report --kit sky130 --out $(REPORTS)
	$(RUN) report --kit sg13g2 --out $(REPORTS)

# CI: the same reports of the sample sets only, named after them, under build/reports
reports-sample: | $(PYTHON)
	$(RUN) report --kit sky130 --sets $(call sample_sets_of,sky130) --out $(SAMPLE_REPORTS)
	$(RUN) report --kit sg13g2 --sets $(call sample_sets_of,sg13g2) --out $(SAMPLE_REPORTS)
