* bias start-up after a battery ramp

.param tramp=1u
.csparam tramp={tramp}
.csparam vdd={vdd}

* BATTERY
Vbat bat_src 0 pwl(0 0 {tramp} {vdd})
Rbat bat_src vbat 1

* BENCH REFERENCE, UNUSED WHILE BIAS_EXT IS LOW
Iref 0 iref 1u

* DEVICE UNDER TEST
Xbias iref 0 vbat ib0 ib1 ib2 ib3 ib4 ib5 ib6 vbat 0 bias

* OTA BIAS DIODES
Vsense ib0 load0 0
XL0 load0 load0 0 0 sg13_lv_nmos w=8u l=8u ng=2 m=1
XL1 ib1 ib1 0 0 sg13_lv_nmos w=8u l=8u ng=2 m=1
XL2 ib2 ib2 0 0 sg13_lv_nmos w=8u l=8u ng=2 m=1
XL3 ib3 ib3 0 0 sg13_lv_nmos w=8u l=8u ng=2 m=1
XL4 ib4 ib4 0 0 sg13_lv_nmos w=8u l=8u ng=2 m=1
XL5 ib5 ib5 0 0 sg13_lv_nmos w=8u l=8u ng=2 m=1
XL6 ib6 ib6 0 0 sg13_lv_nmos w=8u l=8u ng=2 m=1

.save v(vbat) i(vsense) i(vbat)
.tran 1n {tramp+10u} 0 10n

.control
set num_threads=1
run

let ib = i(vsense)
let last = length(ib) - 1
let ib_final = ib[last]
let ib0_ua = ib_final * 1e6
let ibat_ua = -i(vbat)[last] * 1e6
print ib0_ua ibat_ua

let vbat_90 = 0.9 * vdd
meas tran t_bat when v(vbat)=vbat_90 rise=1

* The current counts as started after its last instant below 90 % of its
* final value, so a dip after the ramp is caught. A current that is already up
* when the battery reaches 90 % gives 0. A bias that stays near zero prints no
* start_us and fails its row.
if ib_final gt 0.5u
  let ib_90 = 0.9 * ib_final
  let below = ib lt ib_90
  let t_cur = vecmax(time * below)
  let start_us = (t_cur - t_bat) * 1e6
  if start_us lt 0
    let start_us = 0
  end
  let ib90_us = t_cur * 1e6
  print ib90_us start_us
else
  echo "bias_start: ib0 never started"
end
.endc
.end
