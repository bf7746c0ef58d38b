# icy-crossings build

VENV = .venv
PYTHON = $(VENV)/bin/python
RUN = PYTHONPATH=$(CURDIR) OMP_NUM_THREADS=1 $(PYTHON) -u -m crossings
WORKERS ?= 1

# Corners written by default: the typical corner of each kit
BUILT = sky130/tt_025C_1v80 sg13g2/typ_1p20V_25C

.PHONY: all venv check remeasure remeasure-kit signoff samples grids liberty-from-store $(BUILT)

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
