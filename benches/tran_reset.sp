tran_reset: whole driver on transistors with reset held 4 us after the battery ramp, then start-up at idle code

* The step source fires long after the run ends, so the code stays idle
.param release=5u
.param step=1

.include $ROOT/spice/half_loop.spice
.include $ROOT/spice/driver.spice
.include $ROOT/benches/whole_circuit.inc

* The largest step is 1.5 ns, as in tran. With 2 ns the run stopped at 18.3 us at typ
* (timestep too small at pvdd) once the logic started two clocks later, as the switching runs of
* doc/failures/switching-run-timestep.md stop for one sequence of time points.
.control
set num_threads=1
tran 0.5n 20u 0 1.5n

set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata tran_reset.dat v(outp) v(outn) v(pvdd) v(vbat) i(vmeas) v(vlog_driver) i(vmeas_logic) i(lrec) v(xdrv.xhp.xleg.pgate) v(xdrv.xhp.xleg.ngate) v(xdrv.xhn.xleg.pgate) v(xdrv.xhn.xleg.ngate) v(xdrv.xhp.v1) v(xdrv.xhn.v1)
.endc

.end
