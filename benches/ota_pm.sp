OTA phase margin in integ1, integ2 and the carrier, loop broken at each OTA output

* Each OTA output is broken by a 0 V source (voltage injection) with a current source on its
* network side (current injection), and the loop gain follows from the two AC runs (Tian).
* The integrators are copies of their cells' netlists with the OTA output on a port of its own
* (brk), made by scripts/break_loop.py in the build.

.include $ROOT/build/ota_pm/integ1_brk.spice
.include $ROOT/build/ota_pm/integ2_brk.spice
.include $ROOT/build/ota_pm/carrier_brk.spice

* SUPPLIES
Vbat vbat 0 {vdd}
Vlogic vlogic 0 {vlogic}

* INTEGRATOR 1 WITH INTEG2 AS ITS LOAD
* Mid-rail from the chip's reference, clean of the battery
Vcm1 vcm1_src 0 0.55
Rcm1 vcm1_src vcm1 10k
Ccm1 vcm1 0 10p
Iib1 vbat ib1 1u
Rib1 vbat ib1 10meg
Rpwm1 vcm1 in1 1k
Xint1 in1 fb1 vcm1 vlogic y1 ib1 vbat 0 ota1 integ1_brk
Vbrk1 y1 ota1 dc 0 ac 0
Iinj1 0 y1 dc 0 ac 0
Iib1b vbat ib1b 1u
Rib1b vbat ib1b 10meg
Xload1 y1 vlogic vlogic v2_1 ib1b vbat 0 integ2
XCL1 v2_1 0 cparasitic C=50f

* The averaged PWM stage (gain -VBAT/Vtri) closes the outer loop at DC only, so every OTA finds its
* operating point. Its 0.16 Hz low-pass keeps the outer loop out of the measured loop gain, where it
* would add a notch near 50 kHz that can cross unity. Like the bridge's average, it stays between
* 0 and the battery: unbounded, it let the operating point settle at slow_hot with fb1 at 4 V, both
* integrators at their rails and no loop gain to measure.
Esense1 sense1 0 v2_1 0 1
Rlp1 sense1 lp1 1meg
Clp1 lp1 0 1u
Bpwm1 fb1 0 v = min(max(v(vcm1) - 4*(v(lp1) - v(vcm1)), 0), v(vbat))

* INTEGRATOR 2 DRIVEN BY INTEG1
Vcm2 vcm2_src 0 0.55
Rcm2 vcm2_src vcm2 10k
Ccm2 vcm2 0 10p
Iib2a vbat ib2a 1u
Rib2a vbat ib2a 10meg
Rpwm2 vcm2 in2 1k
Xdrv2 in2 fb2 vcm2 vlogic v1_2 ib2a vbat 0 integ1
Iib2 vbat ib2 1u
Rib2 vbat ib2 10meg
Xint2 v1_2 vlogic vlogic y2 ib2 vbat 0 ota2 integ2_brk
Vbrk2 y2 ota2 dc 0 ac 0
Iinj2 0 y2 dc 0 ac 0
XCL2 y2 0 cparasitic C=50f
Esense2 sense2 0 y2 0 1
Rlp2 sense2 lp2 1meg
Clp2 lp2 0 1u
Bpwm2 fb2 0 v = min(max(v(vcm2) - 4*(v(lp2) - v(vcm2)), 0), v(vbat))

* CARRIER, RESET SWITCH OPEN
Iib3 vbat ib3 1u
Rib3 vbat ib3 10meg
Vdir3 dirsrc 0 {vlogic/2}
Rdir3 dirsrc dir3 1k
Xcar3 dir3 vlogic vlogic y3 ib3 vbat 0 ota3 carrier_brk
Vbrk3 y3 ota3 dc 0 ac 0
Iinj3 0 y3 dc 0 ac 0
XCL3a y3 0 cparasitic C=50f
XCL3b y3 0 cparasitic C=50f

.control
set num_threads=1
op

* VOLTAGE INJECTION
alter vbrk1 acmag=1
alter vbrk2 acmag=1
alter vbrk3 acmag=1
ac dec 50 10k 1g

* CURRENT INJECTION
alter vbrk1 acmag=0
alter vbrk2 acmag=0
alter vbrk3 acmag=0
alter iinj1 acmag=1
alter iinj2 acmag=1
alter iinj3 acmag=1
ac dec 50 10k 1g

* LOOP GAIN AND MARGIN
* The phase is taken into -270 to 90 degrees before the margin is formed. A missing crossover
* leaves no figure and the run fails.
let tv1 = -ac1.v(ota1)/ac1.v(y1)
let ti1 = i(vbrk1)/(1 - i(vbrk1))
let t1 = (tv1*ti1 - 1)/(tv1 + ti1 + 2)
let mag1 = mag(t1)
let ph1 = cph(t1)*180/pi
meas ac fc1 when mag1=1 fall=1
meas ac pc1 find ph1 at=fc1
let int1_pm_deg = 180 + pc1 - 360*floor((pc1 + 270)/360)

let tv2 = -ac1.v(ota2)/ac1.v(y2)
let ti2 = i(vbrk2)/(1 - i(vbrk2))
let t2 = (tv2*ti2 - 1)/(tv2 + ti2 + 2)
let mag2 = mag(t2)
let ph2 = cph(t2)*180/pi
meas ac fc2 when mag2=1 fall=1
meas ac pc2 find ph2 at=fc2
let int2_pm_deg = 180 + pc2 - 360*floor((pc2 + 270)/360)

let tv3 = -ac1.v(ota3)/ac1.v(y3)
let ti3 = i(vbrk3)/(1 - i(vbrk3))
let t3 = (tv3*ti3 - 1)/(tv3 + ti3 + 2)
let mag3 = mag(t3)
let ph3 = cph(t3)*180/pi
meas ac fc3 when mag3=1 fall=1
meas ac pc3 find ph3 at=fc3
let carrier_pm_deg = 180 + pc3 - 360*floor((pc3 + 270)/360)

print int1_pm_deg int2_pm_deg carrier_pm_deg
print fc1 fc2 fc3
.endc
.end
