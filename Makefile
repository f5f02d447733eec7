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

.PHONY: all netlists layout tran sim unit test clean

all: netlists rtl cosim layout

netlists: $(NETLISTS) build/lvs/integ1.spice build/lvs/schematic_cells.spice

layout: build/gds/integ1.gds

include rtl/rtl.mk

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

# One bench at one corner while designing: make sim BENCH=ac_loop CORNER=slow_cold
sim: all
	signoff sim signoff/fosdriveloop.toml $(BENCH) --corner $(CORNER)

# TESTS
unit:
	python3 -m pytest -q tests

test: all unit
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

clean:
	rm -rf build
