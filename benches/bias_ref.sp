bias_ref: bias outputs against the bench current with bias_ext high

* BATTERY
Vbat bat_src 0 pwl(0 0 1u {vdd})
Rbat bat_src vbat 1

* BENCH REFERENCE
* 1 uA into the pin, with bias_ext high from the battery
Iref vbat iref 1u
Rext vbat bias_ext 10k

* DEVICE UNDER TEST
Xbias iref bias_ext vbat ib0 ib1 ib2 ib3 ib4 ib5 ib6 vbat 0 bias

* LOADS
* The bias diodes of the cells that each output feeds in the driver: OTA, OTA, comparator for each
* half-loop, then the carrier's OTA
Vs0 ib0 l0 0
Vs1 ib1 l1 0
Vs2 ib2 l2 0
Vs3 ib3 l3 0
Vs4 ib4 l4 0
Vs5 ib5 l5 0
Vs6 ib6 l6 0
XL0 l0 l0 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
XL1 l1 l1 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
XL2 l2 l2 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1
XL3 l3 l3 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
XL4 l4 l4 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
XL5 l5 l5 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1
XL6 l6 l6 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1

.save v(vbat) v(iref) i(vs0) i(vs1) i(vs2) i(vs3) i(vs4) i(vs5) i(vs6)
.tran 1n 11u 0 10n

.control
set num_threads=1
run

* Each output averaged over the last microsecond, 10 us after the ramp
meas tran i0 avg i(vs0) from=10u to=11u
meas tran i1 avg i(vs1) from=10u to=11u
meas tran i2 avg i(vs2) from=10u to=11u
meas tran i3 avg i(vs3) from=10u to=11u
meas tran i4 avg i(vs4) from=10u to=11u
meas tran i5 avg i(vs5) from=10u to=11u
meas tran i6 avg i(vs6) from=10u to=11u
meas tran v_iref avg v(iref) from=10u to=11u
compose outputs values i0 i1 i2 i3 i4 i5 i6
let error = abs(outputs / 1u - 1)
let least_ua = vecmin(outputs) * 1e6
let most_ua = vecmax(outputs) * 1e6
let worst_error_pct = vecmax(error) * 100
print least_ua most_ua v_iref worst_error_pct
.endc
.end
