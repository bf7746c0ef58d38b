# icy-crossings build

VENV = .venv
PYTHON = $(VENV)/bin/python
RUN = PYTHONPATH=$(CURDIR) OMP_NUM_THREADS=1 $(PYTHON) -u -m crossings
WORKERS ?= 1

# Built cells and corners, from the [built] tables of the kit files
CELLS := $(shell python3 -m crossings.tasks cells)
CORNERS := $(shell python3 -m crossings.tasks corners)
SAMPLES := $(shell python3 -m crossings.tasks samples)
kit_of = $(word 1,$(subst /, ,$(1)))
corner_of = $(word 2,$(subst /, ,$(1)))
cells_of = $(addprefix cell/,$(filter $(1)/%,$(CELLS)))

# Device sweep sets (kit/process/temperature) of every corner, and the CI sample
TABLES = sky130/tt/25 sky130/tt/100 sky130/ss/100 sky130/ss/-40 sky130/ff/100 sky130/ff/-40 \
         sky130/ss/-55 sky130/ff/-55 sg13g2/tt/25 sg13g2/ss/125 sg13g2/ff/-40 sg13g2/ff/-55
SAMPLE_TABLES = sky130/tt/25 sky130/ff/-55 sg13g2/tt/25 sg13g2/ff/-55
REPORTS ?= reports

.PHONY: all venv check remeasure remeasure-kit signoff samples grids liberty-from-store \
        $(addprefix corner/,$(CORNERS)) $(addprefix cell/,$(CELLS)) \
        $(addprefix remeasure/,$(SAMPLES)) $(addprefix grid/,$(CELLS)) steps $(addprefix steps/,$(CELLS)) tables tables-sample reports $(addprefix tables/,$(TABLES))

all: $(addprefix corner/,$(CORNERS))

# Create the venv once; an existing one is kept as it is
$(PYTHON):
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e ".[test]"

venv: | $(PYTHON)

# One cell at one corner: its store and its cell group, in sessions of that cell alone
$(addprefix cell/,$(CELLS)): cell/%: | $(PYTHON)
	$(RUN) characterise --kit $(call kit_of,$*) --corner $(call corner_of,$*) \
	    --cells $(word 3,$(subst /, ,$*)) --workers $(WORKERS)

# A corner's library, assembled from its cell groups once every cell is done
.SECONDEXPANSION:
$(addprefix corner/,$(CORNERS)): corner/%: $$(call cells_of,$$*)
	$(RUN) assemble --kit $(call kit_of,$*) --corner $(call corner_of,$*)

check: | $(PYTHON)
	PYTHONPATH=$(CURDIR) $(PYTHON) -m pytest

# Liberty again from the stored waveforms, with no new ngspice run
liberty-from-store: | $(PYTHON)
	$(RUN) liberty --kit $(KIT) --corner $(CORNER)

# Step halving (0.1 ps or 0.1%) at the corners and middle of every built grid
steps: $(addprefix steps/,$(CELLS))

$(addprefix steps/,$(CELLS)): steps/%: | $(PYTHON)
	$(RUN) step-check --kit $(call kit_of,$*) --corner $(call corner_of,$*) \
	    --cells $(word 3,$(subst /, ,$*))

# Re-measurement check at the sample corners
remeasure: $(addprefix remeasure/,$(SAMPLES))

$(addprefix remeasure/,$(SAMPLES)): remeasure/%: | $(PYTHON)
	$(RUN) remeasure --kit $(call kit_of,$*) --corner $(call corner_of,$*)

# One kit and corner of the re-measurement check
remeasure-kit: | $(PYTHON)
	$(RUN) remeasure --kit $(KIT) --corner $(CORNER)

signoff:
	signoff run -j 2 signoff/sky130.toml
	signoff run -j 2 signoff/sg13g2.toml

# Committed cell groups: every cell group just built
samples:
	for task in $(CELLS); do \
	    mkdir -p liberty/$$(dirname $$task) && cp build/cells/$$task.lib liberty/$$task.lib; \
	done

# Refine the grid of every built cell and corner; each writes its own entry
grids: $(addprefix grid/,$(CELLS))

$(addprefix grid/,$(CELLS)): grid/%: | $(PYTHON)
	$(RUN) grid --kit $(call kit_of,$*) --corner $(call corner_of,$*) \
	    --cells $(word 3,$(subst /, ,$*)) --workers $(WORKERS)

# One device sweep set and its check against direct ngspice runs
$(addprefix tables/,$(TABLES)): | $(PYTHON)
	$(RUN) sweep --kit $(word 2,$(subst /, ,$@)) --process $(word 3,$(subst /, ,$@)) --temp $(word 4,$(subst /, ,$@))
	$(RUN) table-check --kit $(word 2,$(subst /, ,$@)) --process $(word 3,$(subst /, ,$@)) --temp $(word 4,$(subst /, ,$@))

tables: $(addprefix tables/,$(TABLES))

tables-sample: $(addprefix tables/,$(SAMPLE_TABLES))

# Table and alpha-power reports of the sets built so far
reports: | $(PYTHON)
	$(RUN) report --kit sky130 --out $(REPORTS)
	$(RUN) report --kit sg13g2 --out $(REPORTS)
