# Modulator co-simulation stopped by time reversal

The first whole-circuit `signoff run` voided `tran` at slow_cold, slow_hot and fast_cold with `Error: time reversal (1.5392e-05->1.539168075e-05) in Icarus Shim VPI!`. The typ run passed.

The Icarus shim of d_cosim cannot step back. When ngspice rejects a time step after the Verilog side has advanced, the shim prints that error and carries on, and signoff voids every run whose log holds an ngspice error. Nothing in the logic needed the step back, because the modulator is clocked by a digital source and has no delays.

We now build the modulator with ngspice's vlnggen (Verilator, without timing), whose shim evaluates the design on each input event and keeps no time of its own. The wrapper `rtl/pwm_mod_cosim.sv` is unchanged.

The figures here come from simulations of the schematic netlists, not from the model or an extracted layout.
