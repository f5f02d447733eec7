enable: whole driver on transistors with the modulator through d_cosim, through off, bias, settle, run, stop and off again

* Reset is released at the end of the battery's ramp with en low, so the sequencer waits in off.
* en rises at 1.5 us and falls at 9.2 us, in the third frame of run with N_BIAS at 128. The code
* stays idle, so the step source fires long after the run ends.
.param release=1u
.param step=1
.param en_on=1.5u
.param en_off=9.2u

.include $ROOT/spice/half_loop.spice
.include $ROOT/spice/driver.spice
.include $ROOT/benches/whole_circuit.inc

* The configuration's 1 Gohm from every node to ground would put about 1 nA a node at the battery's
* potential into the off current, so this deck takes 1 Tohm.
.options rshunt=1e12

ven en_a 0 pwl(0 0 {en_on} 0 {en_on+0.2n} {vlogic} {en_off} {vlogic} {en_off+0.2n} 0)

* The reference current belongs to the chip's reference, so it has a supply of its own here and
* the battery's current is the driver's alone
vref_supply ref_supply 0 pwl(0 0 1u {vdd})
iref ref_supply iref 1u

* scripts/tran_run.py sets the largest step of each attempt, 1.5 ns first. A run that stops with
* "timestep too small" at pvdd is made again with another step (doc/failures/switching-run-timestep.md).
.param maxstep=1.5n
.csparam maxstep={maxstep}

* Held outputs of the OTAs and the bias outputs' drain currents
.save i(vbattery) v(xdrv.xhp.v2) v(xdrv.xhn.v2) v(xdrv.tri)
.save @n.xdrv.xbias.xmo0.nsg13_lv_pmos[ids] @n.xdrv.xbias.xmo1.nsg13_lv_pmos[ids]
.save @n.xdrv.xbias.xmo2.nsg13_lv_pmos[ids] @n.xdrv.xbias.xmo3.nsg13_lv_pmos[ids]
.save @n.xdrv.xbias.xmo4.nsg13_lv_pmos[ids] @n.xdrv.xbias.xmo5.nsg13_lv_pmos[ids]
.save @n.xdrv.xbias.xmo6.nsg13_lv_pmos[ids]

.control
set num_threads=1
tran 0.5n 20u 0 $&maxstep

* How far short of its stop time the run ended, so that no figure is taken from a run cut short
let run_short = 20e-6 - time[length(time) - 1]
echo "run_short = $&run_short"

* The battery source's own current, out of its positive terminal
let ibattery = -i(vbattery)
let ib0 = @n.xdrv.xbias.xmo0.nsg13_lv_pmos[ids]
let ib1 = @n.xdrv.xbias.xmo1.nsg13_lv_pmos[ids]
let ib2 = @n.xdrv.xbias.xmo2.nsg13_lv_pmos[ids]
let ib3 = @n.xdrv.xbias.xmo3.nsg13_lv_pmos[ids]
let ib4 = @n.xdrv.xbias.xmo4.nsg13_lv_pmos[ids]
let ib5 = @n.xdrv.xbias.xmo5.nsg13_lv_pmos[ids]
let ib6 = @n.xdrv.xbias.xmo6.nsg13_lv_pmos[ids]
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata enable.dat v(outp) v(outn) v(pvdd) ibattery v(vlog_driver) i(vmeas_logic) v(en_a) v(hold_n) v(bias_en) v(ready) v(xdrv.xhp.v1) v(xdrv.xhn.v1) v(xdrv.xhp.v2) v(xdrv.xhn.v2) v(xdrv.tri) ib0 ib1 ib2 ib3 ib4 ib5 ib6
.endc

.end
