VENV := .venv
PYTHON := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)
export PDK := ihp-sg13g2

# Runs at a time in the records outside CI, each on one thread
JOBS ?= 2

.PHONY: setup results test pytest pending circles plots gds layout-plot model model-record rules schematic-record crossings tone-sweep ratings rfin-ratings twotone leads coil-tolerance touchstone supply-current clean

# PYTHON ENVIRONMENT
$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e ".[test]"
	touch $@

setup: $(VENV)/.installed

# DRAWN CORE
# The GDS is rebuilt whenever a schematic or the script changes, and is never committed.
GDS := build/gds/lna_core.gds

$(GDS): layout/lna_core.py $(wildcard circuits/*.spice) | setup
	$(PYTHON) layout/lna_core.py $@

# The abstract of a drawn cell takes its ports and their order from the cell's schematic
build/lef/%.lef: build/gds/%.gds circuits/%.spice layout/lef.py | setup
	$(PYTHON) layout/lef.py $< $* $@ --schematic circuits/$*.spice

ESD_GDS := build/gds/rf_esd.gds

# The ESD cell's script also writes its own extracted netlist beside the GDS
$(ESD_GDS): layout/rf_esd.py layout/lna_core.py circuits/rf_esd.spice | setup
	$(PYTHON) layout/rf_esd.py $@

gds: $(GDS) build/lef/lna_core.lef $(ESD_GDS) build/lef/rf_esd.lef

layout-plot: $(GDS)
	$(PYTHON) layout/plot.py $(GDS) doc/plots/lna_core_layout.png

# MODEL
OSDI := build/model/lna_core.osdi

$(OSDI): model/lna_core.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

model: $(OSDI)

# The model against the transistors at every corner, with and without the Cdc fault
model-record: setup $(GDS) $(ESD_GDS) $(OSDI)
	$(PYTHON) benches/model_record.py > build/model_record.txt
	mv build/model_record.txt runs/model.txt
	cat runs/model.txt

# MAIN JOB
results: setup gds model
	signoff run signoff/lna_core.toml
	signoff run signoff/lna.toml
	cat build/signoff/lna/spec/table.md

# SCHEMATIC FIGURES
# The rows on the schematic beside the extracted ones of signoff run, outside CI. The
# schematic keeps its estimated wire loads there, in a scratch copy, because LVS refuses
# ideal capacitors in circuits/lna_core.spice.
CORNERS := tt slow_cold slow_hot fast_cold fast_hot
RECORD := runs/schematic_rows.txt
LOADED := build/schematic_loads

schematic-record: setup
	rm -rf $(LOADED)
	mkdir -p $(LOADED)
	cp -r circuits benches signoff ovafront $(LOADED)/
	sed -i '/^\.ends lna_core/e cat benches/wire_loads.spice' $(LOADED)/circuits/lna_core.spice
	grep -q '^cw_base base gnd' $(LOADED)/circuits/lna_core.spice
	@echo "# Every row's line from signoff sim on the schematic of lna_core with the estimated wire loads of benches/wire_loads.spice" > $(RECORD)
	@echo "# made by: make schematic-record" >> $(RECORD)
	for bench in sp noise psrr ramp tone; do for corner in $(CORNERS); do \
	    (cd $(LOADED) && signoff sim signoff/lna.toml $$bench --corner $$corner --samples 0 --schematic) | grep '^row' >> $(RECORD) || exit 1; \
	done; done
	for bench in sp ramp; do \
	    (cd $(LOADED) && signoff sim signoff/lna.toml $$bench --corner tt --samples 16 --schematic) | grep '^row .*_mismatch' >> $(RECORD) || exit 1; \
	done

# NOISE AND GAIN CIRCLES AT TT
SIM := build/signoff/lna.sim
circles: $(GDS) $(ESD_GDS)
	signoff sim signoff/lna.toml sp --corner tt --samples 0
	signoff sim signoff/lna.toml noiseparams --corner tt --samples 0
	$(PYTHON) -m ovafront circles --s2p $(SIM).sp/spec/sp/tt/sp.s2p \
	    --params $(SIM).noiseparams/spec/noiseparams/tt/noiseparams.json \
	    --freq 5.2e9 --png doc/plots/circles_tt.png

# DATASHEET CURVES
# The runs behind the curves go one at a time into build/plots, one folder per CORNER.BENCH,
# and doc/plots.py draws them with runs/tone_sweep.txt and the locked limits. signoff sim
# exits 1 on a missed binding row as on a failed run, and either one stops the target.
PLOTS := build/plots
PLOT_RUNS := tt.sp slow_hot.sp fast_cold.sp tt.noise slow_hot.noise tt.noiseparams_band slow_hot.noiseparams_band
plots: circles layout-plot
	rm -rf $(PLOTS)
	for run in $(PLOT_RUNS); do \
	    signoff sim benches/plots.toml $${run#*.} --corner $${run%%.*} --samples 0 -j 1 --out $(PLOTS)/$$run || exit 1; \
	done
	$(PYTHON) doc/plots.py $(PLOTS) doc/plots

# RULE MARGINS ON THE DRAWN CORE
rules: $(GDS) $(ESD_GDS)
	$(PYTHON) layout/rules.py $(GDS)
	$(PYTHON) layout/rules.py $(ESD_GDS)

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
# Both gains at every corner, JOBS runs at a time, each on one thread, and each keeps its
# log and exit status, which the record refuses unless it is 0.
TONE_SWEEP := build/tone_sweep
tone-sweep: $(GDS) $(ESD_GDS)
	rm -rf $(TONE_SWEEP)
	mkdir -p $(TONE_SWEEP)/high $(TONE_SWEEP)/low
	for corner in $(CORNERS); do echo "high $$corner"; echo "low $$corner --at gain_pin=0"; done | \
	    OPENBLAS_NUM_THREADS=1 xargs -P $(JOBS) -L 1 sh -c \
	    'signoff sim benches/tone_sweep.toml tone_sweep --corner $$1 --samples 0 -j 1 $$2 $$3 --out $(TONE_SWEEP)/$$0/$$1 \
	        < /dev/null > $(TONE_SWEEP)/$$0/$$1.log 2>&1; echo $$? > $(TONE_SWEEP)/$$0/$$1.status'
	OPENBLAS_NUM_THREADS=1 $(PYTHON) benches/post_tone_sweep.py record $(TONE_SWEEP)/high runs/tone_sweep.txt $(CORNERS)
	OPENBLAS_NUM_THREADS=1 $(PYTHON) benches/post_tone_sweep.py record $(TONE_SWEEP)/low runs/tone_sweep_low.txt $(CORNERS) --gain low
	$(RATING_TABLE)
	cat runs/tone_sweep.txt runs/tone_sweep_low.txt

# ABSOLUTE MAXIMUM RATINGS
# The ramp bench runs at supplies up to 2.05 V, where its vce_peak row misses and signoff
# sim exits 1, so its status is dropped and the collector reads each log for its figures.
# The datasheet's table is written from runs/ratings.txt and the two tone-sweep records.
RATINGS := build/ratings
RATING_SUPPLIES := 1.65,1.75,1.85,1.95,2.05
RATING_TABLE := $(PYTHON) doc/ratings_table.py runs/ratings.txt runs/tone_sweep.txt doc/datasheet.md --low-gain runs/tone_sweep_low.txt
ratings: $(GDS) $(ESD_GDS)
	rm -rf $(RATINGS)
	mkdir -p $(RATINGS)
	printf '%s\n' $(CORNERS) | OPENBLAS_NUM_THREADS=1 xargs -P $(JOBS) -L 1 sh -c \
	    'signoff sim signoff/lna.toml ramp --corner $$0 --samples 0 -j 1 --at vdd=$(RATING_SUPPLIES) \
	        --out $(RATINGS)/$$0.ramp < /dev/null > $(RATINGS)/$$0.ramp.log 2>&1; \
	    signoff sim benches/ratings.toml ratings --corner $$0 --samples 0 -j 1 \
	        --out $(RATINGS)/$$0.ratings < /dev/null > $(RATINGS)/$$0.ratings.log 2>&1; true'
	$(PYTHON) benches/ratings.py collect $(RATINGS) runs/ratings.txt --supplies $(RATING_SUPPLIES) --corners $(CORNERS)
	$(RATING_TABLE)
	cat runs/ratings.txt

# RFIN RATINGS
# rfin swept beyond the rails with the supply on, at 0 V and floating, and a 5.2 GHz tone
# into the powered-down core with vdd at 0 V and floating, at every corner. The tone runs go
# first since they are the long ones. Each run keeps its log and exit status, which the
# record refuses unless it is 0.
RFIN_RATINGS := build/rfin_ratings
rfin-ratings: $(GDS) $(ESD_GDS)
	rm -rf $(RFIN_RATINGS)
	mkdir -p $(RFIN_RATINGS)
	{ for corner in $(CORNERS); do echo "$$corner.off rfin_tone"; echo "$$corner.float rfin_tone --at floating=1"; done; \
	    for corner in $(CORNERS); do echo "$$corner.dc rfin_dc"; done; } | \
	    OPENBLAS_NUM_THREADS=1 xargs -P $(JOBS) -L 1 sh -c \
	    'signoff sim benches/ratings.toml $$1 --corner $${0%%.*} --samples 0 -j 1 $$2 $$3 --out $(RFIN_RATINGS)/$$0 \
	        < /dev/null > $(RFIN_RATINGS)/$$0.log 2>&1; echo $$? > $(RFIN_RATINGS)/$$0.status'
	OPENBLAS_NUM_THREADS=1 $(PYTHON) benches/rfin_ratings.py $(RFIN_RATINGS) runs/rfin_ratings.txt $(CORNERS)
	cat runs/rfin_ratings.txt

# TWO-TONE ON THE EXTRACTED CORE AND THE MODEL
# Every corner and spacing runs at -30 and -40 dBm per tone, JOBS runs at a time, each
# on one thread. signoff sim's exit status is kept beside each log, so a failed run
# stops nothing and the collector lists it with its reason. The record is printed
# whatever the collector's status, which is 1 when a run could not be read.
TWOTONE := build/twotone
twotone: $(GDS) $(ESD_GDS) $(OSDI)
	rm -rf $(TWOTONE)
	mkdir -p $(TWOTONE)
	$(PYTHON) benches/twotone.py plan | OPENBLAS_NUM_THREADS=1 xargs -P $(JOBS) -L 1 sh -c \
	    'signoff sim benches/twotone.toml twotone --corner $$1 --samples 0 -j 1 --at spacing=$$2 --at pin=$$3 \
	        --out $(TWOTONE)/$$0 < /dev/null > $(TWOTONE)/$$0.log 2>&1; echo $$? > $(TWOTONE)/$$0.status'
	$(PYTHON) benches/twotone.py plan | OPENBLAS_NUM_THREADS=1 xargs -P $(JOBS) -L 1 sh -c \
	    'signoff sim signoff/lna.toml model --corner $$1 --samples 0 -j 1 --at spacing=$$2 --at pin=$$3 \
	        --out $(TWOTONE)/model.$$0 < /dev/null > $(TWOTONE)/model.$$0.log 2>&1; echo $$? > $(TWOTONE)/model.$$0.status'
	OPENBLAS_NUM_THREADS=1 $(PYTHON) benches/twotone.py collect $(TWOTONE) runs/twotone.txt --jobs $(JOBS); \
	    status=$$?; cat runs/twotone.txt; exit $$status

# WIRING RESISTANCE ON THE EXTRACTED CORE
# Magic's extraction holds capacitance only, so the resistance of each drawn path in the
# table that layout/lna_core.py writes beside the GDS is put in series at its nodes, once
# at the kit's typical via resistance and once at its highest. Each variant runs in its own
# copy of the project whose [library] names that netlist as extracted. Two runs go at a
# time, each on one thread, and each keeps its log and exit status for the collector.
# OpenBLAS is held to one thread as well, since numpy in the post scripts would otherwise
# start a thread for every core.
LEADS := build/leads
PATHS := build/gds/lna_core.paths.txt
leads: $(GDS) $(ESD_GDS)
	rm -rf $(LEADS)
	signoff extract signoff/lna_core.toml lna_core --out $(LEADS)/extract --to $(LEADS)/extracted
	for variant in typ high; do \
	    mkdir -p $(LEADS)/$$variant/build/gds $(LEADS)/$$variant/runs && \
	    cp -r circuits benches signoff ovafront $(LEADS)/$$variant/ && \
	    cp $(GDS) $(ESD_GDS) $(ESD_GDS:.gds=.extracted.spice) $(LEADS)/$$variant/build/gds/ && \
	    $(PYTHON) benches/leads.py netlist $(PATHS) $(LEADS)/extracted/lna_core.spice $$variant $(LEADS)/$$variant/lna_core.spice && \
	    sed -i 's|^\[library\]$$|&\nextracted = "lna_core.spice"|' $(LEADS)/$$variant/signoff/lna.toml && \
	    grep -q '^extracted = "lna_core.spice"$$' $(LEADS)/$$variant/signoff/lna.toml || exit 1; \
	done
	$(PYTHON) benches/leads.py plan | OPENBLAS_NUM_THREADS=1 xargs -P $(JOBS) -L 1 sh -c \
	    'cd $(LEADS)/$$0 || exit 1; signoff sim signoff/lna.toml $$2 --corner $$1 --samples 0 -j 1 --out runs/$$1.$$2 \
	        < /dev/null > runs/$$1.$$2.log 2>&1; echo $$? > runs/$$1.$$2.status'
	$(PYTHON) benches/leads.py collect $(PATHS) $(LEADS) runs/leads.txt
	cat runs/leads.txt

# COIL TOLERANCE ON THE EXTRACTED CORE
# The sp and noise benches at tt and slow_hot with Lg, Le and Ld moved one at a time by 10 %,
# at Q 6 and 10, and in every sign combination at 10, 20, 30 and 40 %. Each variant runs in its
# own copy of the project whose circuits/coils.spice holds its coils. Two runs go at a time,
# each on one thread, and each keeps its log and exit status for the collector.
COIL_TOLERANCE := build/coil_tolerance
coil-tolerance: $(GDS) $(ESD_GDS)
	rm -rf $(COIL_TOLERANCE)
	for variant in $$($(PYTHON) benches/coil_tolerance.py variants); do \
	    mkdir -p $(COIL_TOLERANCE)/$$variant/build/gds $(COIL_TOLERANCE)/$$variant/runs && \
	    cp -r circuits benches signoff ovafront $(COIL_TOLERANCE)/$$variant/ && \
	    cp $(GDS) $(ESD_GDS) $(ESD_GDS:.gds=.extracted.spice) $(COIL_TOLERANCE)/$$variant/build/gds/ && \
	    $(PYTHON) benches/coil_tolerance.py edit $$variant $(COIL_TOLERANCE)/$$variant/circuits || exit 1; \
	done
	$(PYTHON) benches/coil_tolerance.py plan | OPENBLAS_NUM_THREADS=1 xargs -P $(JOBS) -L 1 sh -c \
	    'cd $(COIL_TOLERANCE)/$$0 || exit 1; signoff sim signoff/lna.toml $$2 --corner $$1 --samples 0 -j 1 --out runs/$$1.$$2 \
	        < /dev/null > runs/$$1.$$2.log 2>&1; echo $$? > runs/$$1.$$2.status'
	OPENBLAS_NUM_THREADS=1 $(PYTHON) benches/coil_tolerance.py collect $(COIL_TOLERANCE) runs/coil_tolerance.txt
	cat runs/coil_tolerance.txt

# TOUCHSTONE FILES
# One .s2p for each corner, with the sp bench's S-parameters and a noise block from
# noiseparams_band's fits at five frequencies in the band, for a user's own simulator.
# The files are rebuilt on every run and never committed.
TOUCHSTONE := build/touchstone
touchstone: $(GDS) $(ESD_GDS)
	rm -rf $(TOUCHSTONE)
	mkdir -p $(TOUCHSTONE)
	for corner in $(CORNERS); do \
	    OPENBLAS_NUM_THREADS=1 signoff sim signoff/lna.toml sp --corner $$corner --samples 0 -j 1 \
	        --out $(TOUCHSTONE)/runs/$$corner.sp && \
	    OPENBLAS_NUM_THREADS=1 signoff sim benches/plots.toml noiseparams_band --corner $$corner --samples 0 -j 1 \
	        --out $(TOUCHSTONE)/runs/$$corner.noiseparams_band || exit 1; \
	done
	OPENBLAS_NUM_THREADS=1 $(PYTHON) benches/touchstone.py $(TOUCHSTONE)/runs $(TOUCHSTONE) $(CORNERS)

# SUPPLY CURRENT AT EVERY CORNER
# The ramp bench's power after the ramp over the corner's supply. Each run keeps its log
# and exit status, so the collector lists a failed run.
SUPPLY_CURRENT := build/supply_current
supply-current: $(GDS) $(ESD_GDS)
	rm -rf $(SUPPLY_CURRENT)
	mkdir -p $(SUPPLY_CURRENT)
	for corner in $(CORNERS); do \
	    OPENBLAS_NUM_THREADS=1 signoff sim signoff/lna.toml ramp --corner $$corner --samples 0 -j 1 --out $(SUPPLY_CURRENT)/$$corner \
	        < /dev/null > $(SUPPLY_CURRENT)/$$corner.log 2>&1; echo $$? > $(SUPPLY_CURRENT)/$$corner.status; \
	done
	OPENBLAS_NUM_THREADS=1 $(PYTHON) benches/supply_current.py $(SUPPLY_CURRENT) runs/supply_current.txt $(CORNERS)
	cat runs/supply_current.txt

# TESTS
pytest: setup
	$(PYTHON) -m pytest -q tests

pending:
	@echo "OPEN ITEMS (signoff/pending)"
	@cat signoff/pending

# The pending list is printed whatever the verdicts, then the verdicts decide. The
# rule margins are one verdict, since the kit's deck misses two wide lines too close.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: gds model pytest
	status=0; $(MAKE) --no-print-directory rules || status=1; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	$(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
