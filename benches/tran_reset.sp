tran_reset: whole driver on transistors with en high and reset held 4 us after the battery ramp, then start-up at idle code

* The step source fires long after the run ends, so the code stays idle
.param release=5u
.param step=1

.include $ROOT/spice/half_loop.spice
.include $ROOT/spice/driver.spice
.include $ROOT/benches/whole_circuit.inc

* en is high from power-up, and the chip's reference current comes from the battery beside the
* analog blocks
ven en_a 0 {vlogic}
iref vbat iref 1u

* scripts/tran_run.py sets the largest step of each attempt, 1.5 ns first. A run that stops with
* "timestep too small" at pvdd is made again with another step (doc/failures/switching-run-timestep.md).
.param maxstep=1.5n
.csparam maxstep={maxstep}

.control
set num_threads=1
tran 0.5n 20u 0 $&maxstep

* How far short of its stop time the run ended, so that no figure is taken from a run cut short
let run_short = 20e-6 - time[length(time) - 1]
echo "run_short = $&run_short"

set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata tran_reset.dat v(outp) v(outn) v(pvdd) v(vbat) i(vmeas) v(vlog_driver) i(vmeas_logic) i(lrec) v(xdrv.xhp.xleg.pgate) v(xdrv.xhp.xleg.ngate) v(xdrv.xhn.xleg.pgate) v(xdrv.xhn.xleg.ngate) v(xdrv.xhp.v1) v(xdrv.xhn.v1) v(en_a) v(s3_a) v(hold_n) v(bias_en) v(ready)
.endc

.end
