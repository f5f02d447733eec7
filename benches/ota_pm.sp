OTA phase margin in integ1, integ2 and the carrier, loop broken at each OTA output

* Each OTA output is broken by a 0 V source (voltage injection) with a current source on its
* network side (current injection), and the loop gain follows from the two AC runs (Tian).

* SUPPLIES
Vbat vbat 0 {vdd}
Vlogic vlogic 0 {vlogic}

* INTEGRATOR 1 WITH INTEG2 AS ITS LOAD
* The passives copy those of xschem/integ1.sch and must follow it.
Rcm1a vbat vcm1 100k
Rcm1b vcm1 0 100k
Ccm1 vcm1 0 100p
Iib1 vbat ib1 1u
Rib1 vbat ib1 10meg
Xota1 vcm1 sum1 ota1 ib1 vbat 0 ota
Vbrk1 y1 ota1 dc 0 ac 0
Iinj1 0 y1 dc 0 ac 0
Rpwm1 vcm1 in1 1k
XRIN1_1 in1 rin1_1 0 rppd w=1u l=58.11u b=0 m=1
XRIN1_2 rin1_1 rin1_2 0 rppd w=1u l=58.11u b=0 m=1
XRIN1_3 rin1_2 rin1_3 0 rppd w=1u l=58.11u b=0 m=1
XRIN1_4 rin1_3 rin1_4 0 rppd w=1u l=58.11u b=0 m=1
XRIN1_5 rin1_4 rin1_5 0 rppd w=1u l=58.11u b=0 m=1
XRIN1_6 rin1_5 rin1_6 0 rppd w=1u l=58.11u b=0 m=1
XRIN1_7 rin1_6 rin1_7 0 rppd w=1u l=58.11u b=0 m=1
XRIN1_8 rin1_7 rin1_8 0 rppd w=1u l=58.11u b=0 m=1
XRIN1_9 rin1_8 rin1_9 0 rppd w=1u l=58.11u b=0 m=1
XRIN1_10 rin1_9 sum1 0 rppd w=1u l=58.11u b=0 m=1
XRFB1_1 fb1 rfb1_1 0 rppd w=1u l=58.11u b=0 m=1
XRFB1_2 rfb1_1 rfb1_2 0 rppd w=1u l=58.11u b=0 m=1
XRFB1_3 rfb1_2 rfb1_3 0 rppd w=1u l=58.11u b=0 m=1
XRFB1_4 rfb1_3 rfb1_4 0 rppd w=1u l=58.11u b=0 m=1
XRFB1_5 rfb1_4 rfb1_5 0 rppd w=1u l=58.11u b=0 m=1
XRFB1_6 rfb1_5 sum1 0 rppd w=1u l=58.11u b=0 m=1
XC1_1 sum1 y1 cap_cmim w=30.22u l=30.22u m=1
XC1_2 sum1 y1 cap_cmim w=30.22u l=30.22u m=1
XC1_3 sum1 y1 cap_cmim w=30.22u l=30.22u m=1
XC1_4 sum1 y1 cap_cmim w=30.22u l=30.22u m=1
XC1_5 sum1 y1 cap_cmim w=30.22u l=30.22u m=1
XC1_6 sum1 y1 cap_cmim w=30.22u l=30.22u m=1
XC1_7 sum1 y1 cap_cmim w=30.22u l=30.22u m=1
XC1_8 sum1 y1 cap_cmim w=30.22u l=30.22u m=1
XC1_9 sum1 y1 cap_cmim w=30.22u l=30.22u m=1
XC1_10 sum1 y1 cap_cmim w=30.22u l=30.22u m=1
XC1_11 sum1 y1 cap_cmim w=30.22u l=30.22u m=1
XC1_12 sum1 y1 cap_cmim w=30.22u l=30.22u m=1
XC1_13 sum1 y1 cap_cmim w=30.22u l=30.22u m=1
XC1_14 sum1 y1 cap_cmim w=30.22u l=30.22u m=1
XC1_15 sum1 y1 cap_cmim w=30.22u l=30.22u m=1
XC1_16 sum1 y1 cap_cmim w=30.22u l=30.22u m=1
XCP1a sum1 0 cparasitic C=20f
XCP1b y1 0 cparasitic C=100f
Iib1b vbat ib1b 1u
Rib1b vbat ib1b 10meg
Xload1 y1 vcm1 vlogic v2_1 ib1b vbat 0 integ2
XCL1 v2_1 0 cparasitic C=50f

* The averaged PWM stage (gain -VBAT/Vtri) closes the outer loop at DC only, so every OTA finds its
* operating point. Its 0.16 Hz low-pass keeps the outer loop out of the measured loop gain, where it
* would add a notch near 50 kHz that can cross unity.
Esense1 sense1 0 v2_1 0 1
Rlp1 sense1 lp1 1meg
Clp1 lp1 0 1u
Bpwm1 fb1 0 v = v(vcm1) - 4*(v(lp1) - v(vcm1))

* INTEGRATOR 2 DRIVEN BY INTEG1
* The passives copy those of xschem/integ2.sch and must follow it.
Rcm2a vbat vcm2 100k
Rcm2b vcm2 0 100k
Ccm2 vcm2 0 100p
Iib2a vbat ib2a 1u
Rib2a vbat ib2a 10meg
Rpwm2 vcm2 in2 1k
Xdrv2 in2 fb2 vcm2 vlogic v1_2 ib2a vbat 0 integ1
XR2_1 v1_2 r2_1 0 rppd w=0.5u l=245.9u b=0 m=1
XR2_2 r2_1 r2_2 0 rppd w=0.5u l=245.9u b=0 m=1
XR2_3 r2_2 r2_3 0 rppd w=0.5u l=245.9u b=0 m=1
XR2_4 r2_3 sum2 0 rppd w=0.5u l=245.9u b=0 m=1
XCZ2 sum2 v1_2 cap_cmim w=29.67u l=29.67u m=4
XC2_2 sum2 y2 cap_cmim w=29.67u l=29.67u m=12
XCP2a sum2 0 cparasitic C=20f
XCP2b y2 0 cparasitic C=50f
XCP2c v1_2 0 cparasitic C=30f
Iib2 vbat ib2 1u
Rib2 vbat ib2 10meg
Xota2 vcm2 sum2 ota2 ib2 vbat 0 ota
Vbrk2 y2 ota2 dc 0 ac 0
Iinj2 0 y2 dc 0 ac 0
XCL2 y2 0 cparasitic C=50f
Esense2 sense2 0 y2 0 1
Rlp2 sense2 lp2 1meg
Clp2 lp2 0 1u
Bpwm2 fb2 0 v = v(vcm2) - 4*(v(lp2) - v(vcm2))

* CARRIER, RESET SWITCH OPEN
* The passives copy those of xschem/carrier.sch and must follow it.
Iib3 vbat ib3 1u
Rib3 vbat ib3 10meg
Vdir3 dirsrc 0 {vlogic/2}
Rdir3 dirsrc dir3 1k
XRTOP3_1 vlogic rtop3_1 0 rppd w=1u l=145.2u b=0 m=1
XRTOP3_2 rtop3_1 rtop3_2 0 rppd w=1u l=145.2u b=0 m=1
XRTOP3_3 rtop3_2 rtop3_3 0 rppd w=1u l=145.2u b=0 m=1
XRTOP3_4 rtop3_3 mid3 0 rppd w=1u l=145.2u b=0 m=1
XRBOT3_1 mid3 rbot3_1 0 rppd w=1u l=145.2u b=0 m=1
XRBOT3_2 rbot3_1 rbot3_2 0 rppd w=1u l=145.2u b=0 m=1
XRBOT3_3 rbot3_2 rbot3_3 0 rppd w=1u l=145.2u b=0 m=1
XRBOT3_4 rbot3_3 0 0 rppd w=1u l=145.2u b=0 m=1
XRTRI3_1 dir3 rtri3_1 0 rppd w=1u l=58.11u b=0 m=1
XRTRI3_2 rtri3_1 rtri3_2 0 rppd w=1u l=58.11u b=0 m=1
XRTRI3_3 rtri3_2 rtri3_3 0 rppd w=1u l=58.11u b=0 m=1
XRTRI3_4 rtri3_3 rtri3_4 0 rppd w=1u l=58.11u b=0 m=1
XRTRI3_5 rtri3_4 rtri3_5 0 rppd w=1u l=58.11u b=0 m=1
XRTRI3_6 rtri3_5 rtri3_6 0 rppd w=1u l=58.11u b=0 m=1
XRTRI3_7 rtri3_6 rtri3_7 0 rppd w=1u l=58.11u b=0 m=1
XRTRI3_8 rtri3_7 rtri3_8 0 rppd w=1u l=58.11u b=0 m=1
XRTRI3_9 rtri3_8 rtri3_9 0 rppd w=1u l=58.11u b=0 m=1
XRTRI3_10 rtri3_9 sum3 0 rppd w=1u l=58.11u b=0 m=1
XRDC3_1 sum3 rdc3_1 0 rppd w=0.5u l=492u b=0 m=1
XRDC3_2 rdc3_1 rdc3_2 0 rppd w=0.5u l=492u b=0 m=1
XRDC3_3 rdc3_2 rdc3_3 0 rppd w=0.5u l=492u b=0 m=1
XRDC3_4 rdc3_3 rdc3_4 0 rppd w=0.5u l=492u b=0 m=1
XRDC3_5 rdc3_4 rdc3_5 0 rppd w=0.5u l=492u b=0 m=1
XRDC3_6 rdc3_5 y3 0 rppd w=0.5u l=492u b=0 m=1
XCTRI3 sum3 y3 cap_cmim w=30.17u l=30.17u m=14
XMRN3 sum3 rst3 y3 0 sg13_lv_nmos w=10u l=0.13u ng=4 m=1
XMRP3 y3 vlogic sum3 vbat sg13_lv_pmos w=20u l=0.13u ng=4 m=1
XMIN3 rst3 vlogic 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMIP3 rst3 vlogic vbat vbat sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XCP3a sum3 0 cparasitic C=20f
XCP3b y3 0 cparasitic C=30f
XCP3c mid3 0 cparasitic C=10f
XCP3d rst3 0 cparasitic C=5f
Xota3 mid3 sum3 ota3 ib3 vbat 0 ota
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
