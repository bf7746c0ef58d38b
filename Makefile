# icy-crossings build

VENV = .venv
PYTHON = $(VENV)/bin/python
RUN = PYTHONPATH=$(CURDIR) OMP_NUM_THREADS=1 $(PYTHON) -u -m crossings
WORKERS ?= 1

# Corners written by default: the typical corner of each kit
BUILT = sky130/tt_025C_1v80 sg13g2/typ_1p20V_25C

# Device sweep sets (kit/process/temperature) of every corner, and the CI sample
TABLES = sky130/tt/25 sky130/tt/100 sky130/ss/100 sky130/ss/-40 sky130/ff/100 sky130/ff/-40 \
         sky130/ss/-55 sky130/ff/-55 sg13g2/tt/25 sg13g2/ss/125 sg13g2/ff/-40 sg13g2/ff/-55
SAMPLE_TABLES = sky130/tt/25 sky130/ff/-55 sg13g2/tt/25 sg13g2/ff/-55
REPORTS ?= reports

.PHONY: all venv check remeasure remeasure-kit signoff samples grids liberty-from-store $(BUILT) \
        tables tables-sample reports $(addprefix tables/,$(TABLES))

all: $(BUILT)

# Create the venv once; an existing one is kept as it is
$(PYTHON):
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e ".[test]"

venv: | $(PYTHON)

$(BUILT): | $(PYTHON)
	$(RUN) characterise --kit $(word 1,$(subst /, ,$@)) --corner $(word 2,$(subst /, ,$@)) --workers $(WORKERS)

check: | $(PYTHON)
	PYTHONPATH=$(CURDIR) $(PYTHON) -m pytest

# Liberty again from the stored waveforms, with no new ngspice run
liberty-from-store: | $(PYTHON)
	$(RUN) liberty --kit $(KIT) --corner $(CORNER)

remeasure: | $(PYTHON)
	$(RUN) remeasure --kit sky130 --corner tt_025C_1v80
	$(RUN) remeasure --kit sg13g2 --corner typ_1p20V_25C

# One kit and corner of the re-measurement check
remeasure-kit: | $(PYTHON)
	$(RUN) remeasure --kit $(KIT) --corner $(CORNER)

signoff:
	signoff run signoff/sky130.toml
	signoff run signoff/sg13g2.toml

# Committed samples: the typical corner of each kit
samples:
	mkdir -p liberty/sky130 liberty/sg13g2
	cp build/liberty/sky130/tt_025C_1v80/*.lib liberty/sky130/
	cp build/liberty/sg13g2/typ_1p20V_25C/*.lib liberty/sg13g2/

grids: | $(PYTHON)
	$(RUN) grid --kit sky130 --corner tt_025C_1v80 --cells sky130_fd_sc_hd__inv_1 --workers 4
	$(RUN) grid --kit sg13g2 --corner typ_1p20V_25C --cells sg13g2_inv_4 --workers 4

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
