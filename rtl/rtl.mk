# MODULATOR RTL
IVERILOG := iverilog -g2012 -Wall
RTL_SOURCES := rtl/pwm_mod.sv rtl/sequencer.sv rtl/reset_sync.sv
RTL_BENCHES := build/rtl/pwm_mod_tb.vvp build/rtl/pwm_mod_reset_tb.vvp

.PHONY: rtl cosim

rtl: $(RTL_BENCHES)

build/rtl/%.vvp: tb/%.sv $(RTL_SOURCES)
	@mkdir -p build/rtl
	$(IVERILOG) -o $@ $(RTL_SOURCES) $<

# d_cosim loads the Verilator image. The Icarus shim cannot step back when ngspice rejects a time
# step and reports each such step as an error, while this logic has no delays for Verilator to track.
cosim: build/cosim/pwm_mod_cosim.so

# vlnggen names its output after the first source ending in .v and works in the current folder
build/cosim/pwm_mod_cosim.so: rtl/pwm_mod_cosim.sv $(RTL_SOURCES)
	@rm -rf build/cosim/verilator && mkdir -p build/cosim/verilator
	cp rtl/pwm_mod_cosim.sv build/cosim/verilator/pwm_mod_cosim.v
	cp rtl/pwm_mod.sv build/cosim/verilator/pwm_mod.v
	cp rtl/sequencer.sv build/cosim/verilator/sequencer.v
	cp rtl/reset_sync.sv build/cosim/verilator/reset_sync.v
	cd build/cosim/verilator && ngspice vlnggen pwm_mod_cosim.v pwm_mod.v sequencer.v reset_sync.v >vlnggen.log 2>&1 || (cat vlnggen.log; exit 1)
	@test -f build/cosim/verilator/pwm_mod_cosim.so || (cat build/cosim/verilator/vlnggen.log; exit 1)
	cp build/cosim/verilator/pwm_mod_cosim.so $@
