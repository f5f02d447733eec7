# fosdriveloop build: schematic netlists, modulator simulation image, tests

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
# The kit's xschemrc reads PDK, which may name another kit in the login environment
export PDK := ihp-sg13g2

CELLS := ota integ1 integ2 carrier pwm_comp bridge_leg bias
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= typ
PYTHON_EXE ?= python3
SCHEMATIC_CELLS := $(filter-out integ1,$(CELLS))

.DELETE_ON_ERROR:

.PHONY: all netlists layout tran sim flow unit test clean switching switching-runs crossings crossings-runs model-sweep model-sweep-runs datasheet

all: netlists rtl cosim model layout

netlists: $(NETLISTS) build/lvs/integ1.spice build/lvs/schematic_cells.spice

layout: build/gds/integ1.gds

include rtl/rtl.mk
include model/model.mk

# SCHEMATIC NETLISTS
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) $(wildcard xschem/*.sch)
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem -N $*.spice $< >build/xschem/$*.log 2>&1 || (cat build/xschem/$*.log; exit 1)
	@grep -q '^\.subckt $* ' $@ || (echo "netlist of $* has no subcircuit"; exit 1)

# LOOP-BROKEN INTEGRATORS
# ota_pm opens each OTA's output inside its own cell, so these copies follow the schematics
BROKEN := $(addprefix build/ota_pm/,integ1_brk.spice integ2_brk.spice carrier_brk.spice)

netlists: $(BROKEN)

build/ota_pm/%_brk.spice: build/xschem/%.spice scripts/break_loop.py
	@mkdir -p build/ota_pm
	python3 scripts/break_loop.py $< $@

# DRAWN INTEG1
# LVS refuses the kit's ideal wire loads, so the drawn integ1 and its OTA lose them here. The OTA is
# renamed so that it never stands in for the loaded one of integ2 and the carrier in a simulation.
build/lvs/integ1.spice: build/xschem/integ1.spice
	@mkdir -p build/lvs
	sed -e '/ cparasitic /d' -e 's/^\(\.subckt\) ota /\1 integ1_ota /' -e 's/^\(x.*\) ota$$/\1 integ1_ota/' $< >$@

# The cells that stay schematic, each subcircuit once, for the analog configuration of integ1
build/lvs/schematic_cells.spice: $(SCHEMATIC_CELLS:%=build/xschem/%.spice)
	@mkdir -p build/lvs
	awk '/^\.subckt/ { skip = seen[$$2]++ } !skip { print } /^\.ends/ { skip = 0 }' $^ >$@

build/gds/integ1.gds: layout/integ1.py build/lvs/integ1.spice
	@mkdir -p build/gds
	$(PYTHON_EXE) layout/integ1.py build/lvs/integ1.spice $@

# Picture for the README, committed: make doc/integ1_layout.png
doc/integ1_layout.png: build/gds/integ1.gds layout/integ1_png.py
	klayout -zz -rd gds=$< -rd png=$@ -r layout/integ1_png.py

# MAIN JOB
# Whole driver at the typical corner, printing its figures
tran: all
	signoff sim signoff/fosdriveloop.toml tran --corner typ

# Modulator through the stock OpenROAD flow, work in build/flow
flow:
	python3 scripts/flow.py

# One bench at one corner while designing: make sim BENCH=ac_loop CORNER=slow_cold
sim: all
	signoff sim signoff/fosdriveloop.toml $(BENCH) --corner $(CORNER)

# TESTS
# The model's tests run its image
unit: model
	python3 -m pytest -q tests

# The configurations run side by side, since integ1's has only four simulations; each log is
# printed when all have ended, and any that fails fails the target.
test: all unit
	@pids=""; for config in $(CONFIGS); do \
	  log=build/$$(basename $$config .toml).signoff.log; \
	  echo "== signoff run $$config, log $$log"; signoff run $$config >$$log 2>&1 & pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do echo "== signoff run $$config"; cat build/$$(basename $$config .toml).signoff.log; done; \
	exit $$status

clean:
	rm -rf build

# SWEEPS OUTSIDE CI
# Each run is one signoff sim call with one ngspice thread, four at a time. Its output and exit
# status go to a record, so a run that stops is reported in doc/runs/ and never stops make.
SWEEP_JOBS := 4
# The sweeps simulate every cell from its schematic, integ1 included, as their reports say
SWEEP_VIEW := --schematic
record = { echo "command: $(2)"; echo "tree: $$(git describe --always --dirty)"; $(2) 2>&1; echo "exit: $$?"; } >$(1).part; mv $(1).part $(1)

# Whole driver at a static code with battery ripple, and at five static codes without
SWITCHING_CORNERS := typ slow_cold slow_hot fast_cold
SWITCHING_CODES := 13 32 64 96 115
RIPPLE_PERIOD_FRAMES := 48
RIPPLE_PERIODS := 2
# One ripple period of settling: after 10 frames each leg's figure still moved by 2 to 4.6 dB from the
# first measured period to the second, with the triangle's centre settling through Rdc Ctri (30 us)
SWITCHING_RIPPLE := --at ripple=0.05 --at code=96 --at period_frames=$(RIPPLE_PERIOD_FRAMES) --at settle_frames=$(RIPPLE_PERIOD_FRAMES) --at frames=$(shell echo $$(($(RIPPLE_PERIODS) * $(RIPPLE_PERIOD_FRAMES))))
SWITCHING_STATIC := --at ripple=0 --at settle_frames=6 --at frames=12
# The ripple runs, ac_loop and the model take integ1 extracted, as CI does; the static runs take SWEEP_VIEW
# CI's two mismatch samples at slow_hot with the lowest psrr_10k_db from ac_loop, 44.85 and 45.15 dB of
# the 10 (integ1 extracted, 218736e with the clean vcm). ac_loop's samples are run again beside them.
SWITCHING_MISMATCH_CORNER := slow_hot
MISMATCH_SAMPLE_LOWEST := 9
MISMATCH_SAMPLE_NEXT := 8
SWITCHING_SAMPLES := $(MISMATCH_SAMPLE_LOWEST) $(MISMATCH_SAMPLE_NEXT)
# The ripple runs are the longest, so they go first
SWITCHING_RECORDS := $(SWITCHING_CORNERS:%=build/switching/ripple-%.txt) $(SWITCHING_SAMPLES:%=build/switching/sample-%.txt) \
	$(SWITCHING_CORNERS:%=build/switching/model-%.txt) build/switching/ac_loop_samples.txt $(SWITCHING_CORNERS:%=build/switching/ac_loop-%.txt) \
	$(foreach corner,$(SWITCHING_CORNERS),$(foreach code,$(SWITCHING_CODES),build/switching/static-$(code)-$(corner).txt))

switching: all
	rm -rf build/switching
	$(MAKE) -j$(SWEEP_JOBS) switching-runs
	@mkdir -p doc/runs
	python3 scripts/collect_runs.py switching $(SWITCHING_RECORDS) --out doc/runs/switching.txt
	cat doc/runs/switching.txt

switching-runs: $(SWITCHING_RECORDS)

build/switching/ripple-%.txt:
	@mkdir -p build/switching
	$(call record,$@,signoff sim crossings/switching.toml switching_ripple --corner $* $(SWITCHING_RIPPLE) -j 1 --out build/switching/ripple-$*)

# sample-N: the bench draws CI's mismatch sample N itself, as no row of it has samples
build/switching/sample-%.txt:
	@mkdir -p build/switching
	$(call record,$@,signoff sim crossings/switching.toml switching_ripple --corner $(SWITCHING_MISMATCH_CORNER) $(SWITCHING_RIPPLE) --at sample=$* -j 1 --out build/switching/sample-$*)

build/switching/model-%.txt:
	@mkdir -p build/switching
	$(call record,$@,signoff sim signoff/fosdriveloop.toml model --corner $* --samples 0 -j 1 --out build/switching/model-$*)

# Every sample of ac_loop's rows, as CI draws them
build/switching/ac_loop_samples.txt:
	@mkdir -p build/switching
	$(call record,$@,signoff sim signoff/fosdriveloop.toml ac_loop --corner $(SWITCHING_MISMATCH_CORNER) -j 1 --out build/switching/ac_loop_samples)

build/switching/ac_loop-%.txt:
	@mkdir -p build/switching
	$(call record,$@,signoff sim signoff/fosdriveloop.toml ac_loop --corner $* --samples 0 -j 1 --out build/switching/ac_loop-$*)

# static-CODE-CORNER; corner names hold underscores only, so the code ends at the first dash
build/switching/static-%.txt:
	@mkdir -p build/switching
	$(call record,$@,signoff sim crossings/switching.toml switching_static --corner $(word 2,$(subst -, ,$*)) --at code=$(word 1,$(subst -, ,$*)) $(SWITCHING_STATIC) $(SWEEP_VIEW) -j 1 --out build/switching/static-$*)

# Shortest bench of each block at the crossings of the specification's ranges, and tran where the bias runs high
CROSSING_CORNERS := slow_cold fast_hot_low slow_bcs_hot fast_wcs_cold
CROSSING_BENCHES := ota_pm bias_start dead_time carrier_reset ac_loop
# tran is the longest run, so it goes first
CROSSING_RECORDS := build/crossings/tran-fast_hot_low.txt $(CROSSING_CORNERS:%=build/crossings/%.txt)

crossings: all
	rm -rf build/crossings
	$(MAKE) -j$(SWEEP_JOBS) crossings-runs
	@mkdir -p doc/runs
	python3 scripts/collect_runs.py crossings $(CROSSING_RECORDS) --out doc/runs/crossings.txt
	grep -A40 '^Misses' doc/runs/crossings.txt | sed '/^$$/q'

crossings-runs: $(CROSSING_RECORDS)

build/crossings/tran-%.txt:
	@mkdir -p build/crossings
	$(call record,$@,signoff sim crossings/crossings.toml tran --corner $* $(SWEEP_VIEW) -j 1 --out build/crossings/tran-$*)

build/crossings/%.txt:
	@mkdir -p build/crossings
	$(call record,$@,signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $* --samples 0 $(SWEEP_VIEW) -j 1 --out build/crossings/$*)

# Loop model at every corner over amplitude, ripple frequency and static code. Each corner's
# parameters come from its own run of the block decks, with integ1 extracted as in CI.
MODEL_SWEEP_CORNERS := typ slow_cold slow_hot fast_cold
MODEL_SWEEP_JOBS := 3
MODEL_SWEEP_RECORDS := $(MODEL_SWEEP_CORNERS:%=build/model_sweep/sweep-%.txt)

model-sweep: all
	rm -rf build/model_sweep
	$(MAKE) -j$(MODEL_SWEEP_JOBS) model-sweep-runs
	@mkdir -p doc/runs
	python3 scripts/model_sweep.py report build/model_sweep --switching doc/runs/switching.txt --out doc/runs/model_sweep.txt
	sed -n '/^Misses/,/^$$/p' doc/runs/model_sweep.txt

model-sweep-runs: $(MODEL_SWEEP_CORNERS:%=build/model_sweep/blocks-%.txt) $(MODEL_SWEEP_RECORDS)

build/model_sweep/blocks-%.txt:
	@mkdir -p build/model_sweep
	$(call record,$@,signoff sim crossings/model_sweep.toml model_blocks --corner $* -j 1 --out build/model_sweep/blocks-$*)

build/model_sweep/sweep-%.txt: build/model_sweep/blocks-%.txt
	$(call record,$@,python3 scripts/model_sweep.py run build/model_sweep/blocks-$*/spec/model_blocks/$*/model.params --out build/model_sweep/sweep-$*)

# DATASHEET
# Tables and plots from the folders that one whole `signoff run` of each configuration left in
# build/signoff (make test); RUN names that run on every table and plot, e.g.
#   make datasheet RUN="the CI run of commit abc1234"
DATASHEET_RUN_DIR ?= build/signoff

datasheet:
	@test -n "$(RUN)" || { echo "make datasheet: name the run with RUN=..."; exit 1; }
	python3 -c 'import matplotlib, numpy' || python3 -m pip install --quiet matplotlib numpy
	python3 scripts/datasheet.py doc/datasheet.md --name driver --run "$(RUN)" --pending signoff/pending \
	  --rows signoff/fosdriveloop.limits.toml signoff/fosdriveloop.toml --values $(DATASHEET_RUN_DIR)/fosdriveloop/spec/values.csv
	python3 scripts/datasheet.py doc/datasheet.md --name integ1 --run "$(RUN)" --pending signoff/pending \
	  --rows signoff/integ1.limits.toml signoff/integ1.toml --values $(DATASHEET_RUN_DIR)/integ1/spec/values.csv
	python3 scripts/plots.py $(DATASHEET_RUN_DIR)/fosdriveloop/spec doc/plots --run "$(RUN)"
