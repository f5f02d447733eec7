tran: whole driver on transistors with the modulator through d_cosim, power-up, reset release and an 8-code step

.param release=1u
.param step=6u

.include $ROOT/spice/half_loop.spice
.include $ROOT/spice/driver.spice
.include $ROOT/benches/whole_circuit.inc

.control
set num_threads=1
* The largest step is 1.5 ns, as in tran_reset. With 2 ns the run stopped at 12.1 us at fast_cold
* ("timestep too small" at pvdd) once the modulator's pulses started two clocks later after reset.
tran 0.5n 20u 0 1.5n

set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata tran.dat v(outp) v(outn) v(pvdd) v(vbat) i(vmeas) v(vlog_driver) i(vmeas_logic) i(lrec) v(xdrv.xhp.xleg.pgate) v(xdrv.xhp.xleg.ngate) v(xdrv.xhn.xleg.pgate) v(xdrv.xhn.xleg.ngate) v(xdrv.xhp.v1) v(xdrv.xhn.v1)
.endc

.end
