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

.DELETE_ON_ERROR:

.PHONY: all netlists tran sim unit test clean

all: netlists rtl cosim

netlists: $(NETLISTS)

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
