* dead time of one comparator and bridge leg into the receiver

* SUPPLIES
Vbat vbat 0 {vdd}
Vpvdd pvdd 0 {vdd}
Vbias vbias 0 {vdd}

* BIAS CURRENT
Iib vbias ib 1u
Rib vbias ib 20meg
Cib ib 0 1p

* TRIANGLE AND THRESHOLD
* 0.30 V peak to peak at 488.28 kHz, low at t = 0
Vtri tri_src 0 pulse({vlogic/2-0.15} {vlogic/2+0.15} 0 1.024u 1.024u 1p 2.048u)
Rtri tri_src inp 10k
Ctri inp 0 0.2p
* 75 % duty first, then 50 %
Vth th_base 0 {vlogic/2-0.075}
Vshift th_src th_base 0
Rth th_src inm 10k
Cth inm 0 1p

* DEVICE UNDER TEST
Xcomp inp inm vbat gp gn ib vbat 0 pwm_comp
Xleg gp gn out pvdd 0 bridge_leg

* RECEIVER
Rrx out rx 32
Lrx rx kick 100u
Crx out 0 10p
* The operating point starts the leg low, so the receiver is given its average
* current at t = 0 through this source, which falls to zero in 1 ns.
Bkick kick mid v = -{vdd} * v(duty) * max(0, 1 - time / 1n)
Vduty duty 0 0.75
Rmid1 pvdd mid 10
Rmid2 mid 0 10
Cmid mid 0 10u

.control
set num_threads=1
save v(inp) v(inm) v(out) v(gp) v(gn) v(xleg.pgate) v(xleg.ngate) v(pvdd) i(vbat) i(lrx)
tran 0.2n 4u

* DEAD TIME AT 75 % DUTY
let vsgp = v(pvdd) - v(xleg.pgate)
let vgsn = v(xleg.ngate)
let vdiff = v(inp) - v(inm)
let half = v(pvdd) / 2
meas tran tn_off when vgsn=0.3 fall=1 from=2.048u
meas tran tp_on when vsgp=0.3 rise=1 from=2.048u
meas tran tp_off when vsgp=0.3 fall=1 from=2.048u
meas tran tn_on when vgsn=0.3 rise=1 from=2.048u
meas tran tx_up when vdiff=0 rise=1 from=2.048u
meas tran tx_down when vdiff=0 fall=1 from=2.048u
meas tran to_up when v(out)=half rise=1 from=2.048u
meas tran to_down when v(out)=half fall=1 from=2.048u
let dead_rise = tp_on - tn_off
let dead_fall = tn_on - tp_off
let delay_rise = to_up - tx_up
let delay_fall = to_down - tx_down

* SWITCH RESISTANCE
* Sampled mid-pulse, where the receiver current flows out of the leg in both states.
meas tran vout_hi find v(out) at=3.0u
meas tran iout_hi find i(lrx) at=3.0u
meas tran vout_lo find v(out) at=2.15u
meas tran iout_lo find i(lrx) at=2.15u
meas tran vdd_now find v(pvdd) at=3.0u
let ron_p = (vdd_now - vout_hi) / iout_hi
let ron_n = -vout_lo / iout_lo
meas tran icomp avg i(vbat) from=2.048u to=4.0u

* The second run makes a new plot and hides these vectors, so they are kept as variables.
set dead_rise = "$&dead_rise"
set dead_fall = "$&dead_fall"
set delay_rise = "$&delay_rise"
set delay_fall = "$&delay_fall"
set ron_p = "$&ron_p"
set ron_n = "$&ron_n"
set icomp = "$&icomp"

* DEAD TIME AT 50 % DUTY
alter vshift dc = 0.075
alter vduty dc = 0.5
tran 0.2n 4u
let vsgp = v(pvdd) - v(xleg.pgate)
let vgsn = v(xleg.ngate)
let vdiff = v(inp) - v(inm)
let half = v(pvdd) / 2
meas tran tn_off2 when vgsn=0.3 fall=1 from=2.048u
meas tran tp_on2 when vsgp=0.3 rise=1 from=2.048u
meas tran tp_off2 when vsgp=0.3 fall=1 from=2.048u
meas tran tn_on2 when vgsn=0.3 rise=1 from=2.048u
meas tran tx_up2 when vdiff=0 rise=1 from=2.048u
meas tran tx_down2 when vdiff=0 fall=1 from=2.048u
meas tran to_up2 when v(out)=half rise=1 from=2.048u
meas tran to_down2 when v(out)=half fall=1 from=2.048u
let dead_rise2 = tp_on2 - tn_off2
let dead_fall2 = tn_on2 - tp_off2
let delay_rise2 = to_up2 - tx_up2
let delay_fall2 = to_down2 - tx_down2

* FIGURES
compose deads values $dead_rise $dead_fall $&dead_rise2 $&dead_fall2
compose delays values $delay_rise $delay_fall $&delay_rise2 $&delay_fall2
let min_ns = vecmin(deads) * 1e9
let delay_ns = vecmax(delays) * 1e9
let ron_p_ohm = $ron_p
let ron_n_ohm = $ron_n
let comp_ua = -$icomp * 1e6
print min_ns delay_ns ron_p_ohm ron_n_ohm comp_ua
.endc
.end
