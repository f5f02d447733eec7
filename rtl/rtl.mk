# MODULATOR RTL
IVERILOG := iverilog -g2012 -Wall
RTL_SOURCES := rtl/pwm_mod.sv
RTL_BENCHES := build/rtl/pwm_mod_tb.vvp build/rtl/pwm_mod_reset_tb.vvp

.PHONY: rtl cosim

rtl: $(RTL_BENCHES)

build/rtl/%.vvp: tb/%.sv $(RTL_SOURCES)
	@mkdir -p build/rtl
	$(IVERILOG) -o $@ $(RTL_SOURCES) $<

# d_cosim loads this image through the ivlng shim
cosim: build/cosim/pwm_mod_cosim.vvp

build/cosim/pwm_mod_cosim.vvp: rtl/pwm_mod_cosim.sv $(RTL_SOURCES)
	@mkdir -p build/cosim
	$(IVERILOG) -o $@ $(RTL_SOURCES) rtl/pwm_mod_cosim.sv
