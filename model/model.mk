# LOOP MODEL
# Verilator image of the real-number loop around the modulator RTL
MODEL_SOURCES := model/loop_model.sv $(wildcard model/*.svh) model/model_tb.sv model/model_main.cpp
VERILATOR_MODEL := verilator --cc --exe --build -j 2 --top-module model_tb -Imodel -O3 \
	--timescale 1ns/1ps -CFLAGS -O2

.PHONY: model

model: build/model/model_tb

build/model/model_tb: $(MODEL_SOURCES) $(RTL_SOURCES)
	@rm -rf build/model/obj && mkdir -p build/model
	$(VERILATOR_MODEL) -Mdir build/model/obj -o model_tb $(RTL_SOURCES) model/loop_model.sv model/model_tb.sv model/model_main.cpp >build/model/verilator.log 2>&1 || (cat build/model/verilator.log; exit 1)
	cp build/model/obj/model_tb $@
