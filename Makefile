PYTHON ?= python3
CORNER ?= tt
FREF_MHZ ?= 500
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: loop setup test pytest signoff bands spacing counter fld pfd cp bias buffers interp behavioural

loop: setup
	$(PYTHON) benches/loop.py --corner $(CORNER) --fref-mhz $(FREF_MHZ)

setup:
	@$(PYTHON) -c "import numpy, scipy, matplotlib, pytest" 2>/dev/null || \
		PIP_NO_CACHE_DIR=1 $(PYTHON) -m pip install --quiet -r requirements.txt

test: pytest signoff

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

bands spacing counter fld pfd cp bias buffers interp behavioural: setup
	$(PYTHON) benches/$@.py --corner $(CORNER)
