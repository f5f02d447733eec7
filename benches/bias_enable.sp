bias_enable: bias start from en with the battery already up, restart after a two-clock off, and off current

.csparam vdd={vdd}
.csparam vlogic={vlogic}

* The configuration's 1 Gohm from every node to ground would put about 1 nA a node at the battery's
* potential into the off current, so this deck takes 1 Tohm.
.options rshunt=1e12

* BATTERY
Vbat bat_src 0 pwl(0 0 1u {vdd})
Rbat bat_src vbat 1

* LOGIC RAIL AND EN
* en comes through a kit buffer on the logic rail, as from the modulator. It rises at 5 us, falls for
* 16 ns at 15 us (the shortest off that the sequencer makes), and falls for good at 25 us.
Vlogic logic_src 0 {vlogic}
Rlogic logic_src vlog 0.2
Clogic vlog 0 10n
Ven en_src 0 pwl(0 0 5u 0 5.0002u {vlogic} 15u {vlogic} 15.0002u 0 15.016u 0 15.0162u {vlogic}
+ 25u {vlogic} 25.0002u 0)
Xbuf en en_src vlog 0 sg13g2_buf_2

* BENCH REFERENCE, UNUSED WHILE BIAS_EXT IS LOW
Iref 0 iref 1u

* DEVICE UNDER TEST
Vmeas vbat vbat_bias 0
Xbias iref 0 en ib0 ib1 ib2 ib3 ib4 ib5 ib6 vbat_bias 0 bias

* OTA BIAS DIODES, AS IN BIAS_START
Vsense ib0 load0 0
XL0 load0 load0 0 0 sg13_lv_nmos w=8u l=8u ng=2 m=1
XL1 ib1 ib1 0 0 sg13_lv_nmos w=8u l=8u ng=2 m=1
XL2 ib2 ib2 0 0 sg13_lv_nmos w=8u l=8u ng=2 m=1
XL3 ib3 ib3 0 0 sg13_lv_nmos w=8u l=8u ng=2 m=1
XL4 ib4 ib4 0 0 sg13_lv_nmos w=8u l=8u ng=2 m=1
XL5 ib5 ib5 0 0 sg13_lv_nmos w=8u l=8u ng=2 m=1
XL6 ib6 ib6 0 0 sg13_lv_nmos w=8u l=8u ng=2 m=1

.save v(en) i(vsense) i(vmeas)
.tran 1n 35u 0 10n

.control
set num_threads=1
run

* Battery current of the cell and its loads, before the first en edge and 8 us after the last
meas tran off_before avg i(vmeas) from=3u to=5u
meas tran off_after avg i(vmeas) from=33u to=35u
let off_before_na = off_before * 1e9
let off_after_na = off_after * 1e9
meas tran ib_final avg i(vsense) from=14u to=15u
meas tran ib_refinal avg i(vsense) from=24u to=25u
let ib0_ua = ib_final * 1e6
let ib0_restart_ua = ib_refinal * 1e6
print off_before_na off_after_na ib0_ua ib0_restart_ua

* Each start counts from en at half the logic rail to the last instant at which ib0 lies below 90 %
* of its final value before the next en edge, and each settling to the last instant at which it lies
* outside 5 % of it, overshoot included. A bias that never starts prints neither.
let en_half = vlogic / 2
meas tran t_en when v(en)=en_half rise=1
meas tran t_ren when v(en)=en_half rise=2
let ib = i(vsense)
if ib_final gt 0.5u
  let window = (time gt t_en) * (time lt 15u)
  let start_us = (vecmax(time * window * (ib lt 0.9 * ib_final)) - t_en) * 1e6
  let settle_us = (vecmax(time * window * (abs(ib - ib_final) gt 0.05 * ib_final)) - t_en) * 1e6
  if start_us lt 0
    let start_us = 0
  end
  if settle_us lt 0
    let settle_us = 0
  end
  print start_us settle_us
else
  echo "bias_enable: ib0 never started"
end
if ib_refinal gt 0.5u
  let window = (time gt 15u) * (time lt 25u)
  let restart_us = (vecmax(time * window * (ib lt 0.9 * ib_refinal)) - t_ren) * 1e6
  let resettle_us = (vecmax(time * window * (abs(ib - ib_refinal) gt 0.05 * ib_refinal)) - t_ren) * 1e6
  if restart_us lt 0
    let restart_us = 0
  end
  if resettle_us lt 0
    let resettle_us = 0
  end
  print restart_us resettle_us
else
  echo "bias_enable: ib0 never started again"
end
.endc
.end
