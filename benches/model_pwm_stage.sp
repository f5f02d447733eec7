* model_pwm_stage: pwm_comp and bridge_leg into the receiver, for the loop model's parameters

.param ifs={0.6*vlogic/32}
.param sweep=0.05
.csparam ifs={ifs}
.csparam sweep={sweep}

* SUPPLIES
vbat bat 0 {vdd}
vpvdd pvdd 0 {vdd}
vhi hi 0 {vlogic}
xbias 0 0 bat 0 0 0 0 0 ibc 0 bat 0 bias

* TRIANGLE AND THRESHOLD
* 0.30 V peak to peak at 488.28 kHz, low at t = 0, against a threshold for 75 % duty. vramp moves
* the triangle for the DC sweeps and the operating points.
vtri tri_src 0 pulse({vlogic/2-0.15} {vlogic/2+0.15} 0 1.024u 1.024u 1p 2.048u)
vramp tri_in tri_src dc 0
rtri tri_in inp 10k
ctri inp 0 0.2p
vth th_src 0 {vlogic/2-0.075}
rth th_src inm 10k
cth inm 0 1p

* DEVICE UNDER TEST
xcomp inp inm hi gp gn ibc bat 0 pwm_comp
xleg gp gn out pvdd 0 bridge_leg
iload out 0 dc 0

* RECEIVER
* The operating point starts the leg low, so the receiver is given its average current at t = 0
* through this source, which falls to zero in 1 ns.
rrx out rx 32
lrx rx kick 100u
crx out 0 10p
bkick kick mid v = -{vdd} * 0.75 * max(0, 1 - time / 1n)
rmid1 pvdd mid 10
rmid2 mid 0 10
cmid mid 0 10u

.save v(inp) v(inm) v(out) v(xleg.pgate) v(xleg.ngate) v(pvdd)

.control
set num_threads=1

* THRESHOLDS
* The triangle's low value is 75 mV under the threshold, so a sweep of vramp around 75 mV takes
* the comparator's input through both thresholds, up and then down.
let sweep_lo = 0.075 - sweep
let sweep_hi = 0.075 + sweep
dc vramp $&sweep_lo $&sweep_hi 0.1m
let vdiff = v(inp) - v(inm)
let half = v(pvdd)/2
meas dc vup find vdiff when v(out)=half rise=1
set vup = "$&vup"
dc vramp $&sweep_hi $&sweep_lo -0.1m
let vdiff = v(inp) - v(inm)
let half = v(pvdd)/2
meas dc vdown find vdiff when v(out)=half fall=1
set vdown = "$&vdown"
echo "comp_vup = $vup"
echo "comp_vdown = $vdown"

* DELAYS AND DEAD TIMES AT 75 % DUTY
* A switch counts as on once its gate drive exceeds 0.3 V. Each delay runs from the crossing of
* the threshold that the sweep found to the output's mid-swing.
tran 0.5n 4u
let vsgp = v(pvdd) - v(xleg.pgate)
let vgsn = v(xleg.ngate)
let vdiff = v(inp) - v(inm)
let half = v(pvdd)/2
meas tran tn_off when vgsn=0.3 fall=1 from=2.048u
meas tran tp_on when vsgp=0.3 rise=1 from=2.048u
meas tran tp_off when vsgp=0.3 fall=1 from=2.048u
meas tran tn_on when vgsn=0.3 rise=1 from=2.048u
meas tran tx_up when vdiff=$vup rise=1 from=2.048u
meas tran tx_down when vdiff=$vdown fall=1 from=2.048u
meas tran to_up when v(out)=half rise=1 from=2.048u
meas tran to_down when v(out)=half fall=1 from=2.048u
let dead_rise = tp_on - tn_off
let dead_fall = tn_on - tp_off
let delay_rise = to_up - tx_up
let delay_fall = to_down - tx_down
echo "dead_rise = $&dead_rise"
echo "dead_fall = $&dead_fall"
echo "delay_rise = $&delay_rise"
echo "delay_fall = $&delay_fall"

* SWITCH RESISTANCE AT FULL SCALE
* The receiver is taken off and the leg carries the full-scale current out of the PMOS and into
* the NMOS in turn
alter rrx = 1e9
alter vramp dc = 0.2
alter iload dc = $&ifs
op
let ron_p = (v(pvdd) - v(out))/ifs
echo "ron_p = $&ron_p"
alter vramp dc = -0.1
let isink = -ifs
alter iload dc = $&isink
op
let ron_n = v(out)/ifs
echo "ron_n = $&ron_n"
echo "ifs = $&ifs"
.endc
