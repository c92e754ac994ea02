VENV := .venv
PYTHON := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)
export PDK := ihp-sg13g2

.PHONY: setup results test pytest pending clean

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
