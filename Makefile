VENV := .venv
PYTHON := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)
export PDK := ihp-sg13g2

.PHONY: setup results test pytest pending circles rules clean

# PYTHON ENVIRONMENT
$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e ".[test]"
	touch $@

setup: $(VENV)/.installed

# MAIN JOB
results: setup
	signoff run signoff/lna.toml
	cat build/signoff/lna/spec/table.md

# NOISE AND GAIN CIRCLES AT TT
SIM := build/signoff/lna.sim
circles: setup
	signoff sim signoff/lna.toml sp --corner tt --samples 0
	signoff sim signoff/lna.toml noiseparams --corner tt --samples 0
	$(PYTHON) -m ovafront circles --s2p $(SIM).sp/spec/sp/tt/sp.s2p \
	    --params $(SIM).noiseparams/spec/noiseparams/tt/noiseparams.json \
	    --freq 5.2e9 --png doc/plots/circles_tt.png

# RULE MARGINS ON THE DRAWN CORE
rules: setup build/gds/lna_core.gds
	$(PYTHON) layout/rules.py build/gds/lna_core.gds

# TESTS
pytest: setup
	$(PYTHON) -m pytest -q tests

pending:
	@echo "OPEN ITEMS (signoff/pending)"
	@cat signoff/pending

# The pending list is printed whatever the verdict, then the verdict decides.
test: pytest
	signoff run signoff/lna.toml; status=$$?; $(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
