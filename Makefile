PYTHON ?= python3
CORNER ?= tt
FREF_MHZ ?= 500
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER_BENCHES := bands cell spacing counter fld pfd cp bias buffers interp model ripple
RATE_BENCHES := loop spacing ripple

.PHONY: loop setup test pytest signoff logic standby plots model-params band-temperature layout $(CORNER_BENCHES)

loop: setup
	$(PYTHON) benches/loop.py --corner $(CORNER) --fref-mhz $(FREF_MHZ)

setup:
	@$(PYTHON) -c "import numpy, scipy, matplotlib, pytest, cocotb" 2>/dev/null || \
		PIP_NO_CACHE_DIR=1 $(PYTHON) -m pip install --quiet -r requirements.txt

test: pytest signoff

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

$(filter-out $(RATE_BENCHES),$(CORNER_BENCHES)): setup
	$(PYTHON) benches/$@.py --corner $(CORNER)

spacing ripple: setup
	$(PYTHON) benches/$@.py --corner $(CORNER) --fref-mhz $(FREF_MHZ)

# the drawn section, run by the python that has the klayout module
layout:
	$${PYTHON_EXE:-python3} layout/section.py

standby: setup
	$(PYTHON) benches/standby.py

logic: setup
	$(PYTHON) benches/logic.py

# the typical parameter set the logic's bench runs on, generated from tt block runs
model-params: setup
	$(PYTHON) -m model.fit --corner tt --write model/typical.json

band-temperature: setup
	$(PYTHON) benches/bands.py --temperature

# plots are made under build/ by the benches and copied here on purpose
plots: setup
	rm -rf build/plots
	$(PYTHON) benches/bands.py --corner tt --workdir build/plots/bands
	$(PYTHON) benches/loop.py --corner tt --fref-mhz 500 --workdir build/plots/loop
	$(PYTHON) benches/model.py --corner tt --workdir build/plots/model
	mkdir -p doc/plots
	cp build/plots/bands/*.png build/plots/loop/*.png build/plots/model/*.png doc/plots/
