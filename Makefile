VENV := .venv
PYTHON := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)
export PDK := ihp-sg13g2

.PHONY: setup results test pytest pending circles crossings tone-sweep clean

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

# CROSSINGS OUTSIDE THE LOCKED CORNERS
# signoff sim exits 1 on a missed row as it does on a failed run, so its status is
# dropped here and the collector tells the two apart from each log.
CROSSINGS := build/crossings
crossings: setup
	rm -rf $(CROSSINGS)
	mkdir -p $(CROSSINGS)
	$(PYTHON) benches/crossings.py plan benches/crossings.toml | while read case bench; do \
	    signoff sim benches/crossings.toml $$bench --corner $$case --samples 0 -j 1 \
	        --out $(CROSSINGS)/$$case.$$bench < /dev/null > $(CROSSINGS)/$$case.$$bench.log 2>&1 || true; \
	done
	$(PYTHON) benches/crossings.py collect benches/crossings.toml $(CROSSINGS) runs/crossings.txt
	cat runs/crossings.txt

# SINGLE-TONE SWEEP
TONE_SWEEP := build/tone_sweep
SWEEP_CORNERS := tt fast_cold fast_hot
tone-sweep: setup
	rm -rf $(TONE_SWEEP)
	for corner in $(SWEEP_CORNERS); do \
	    signoff sim benches/tone_sweep.toml tone_sweep --corner $$corner --samples 0 -j 1 \
	        --out $(TONE_SWEEP)/$$corner || exit 1; \
	done
	$(PYTHON) benches/post_tone_sweep.py record $(TONE_SWEEP) runs/tone_sweep.txt $(SWEEP_CORNERS)
	cat runs/tone_sweep.txt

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
