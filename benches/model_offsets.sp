* model_offsets: each leg's OTA and comparator offsets, from instances of its own, for the loop model

.param sweep=0.05
.csparam sweep={sweep}

* SUPPLIES
vbat bat 0 {vdd}
vhi hi 0 {vlogic}
* Mid-rail from the chip's reference, clean of the battery
vvcm vcm_src 0 0.55
rvcm vcm_src vcm 10k
cvcm vcm 0 10p
* Outputs in the driver's order: leg P's integ1, integ2 and comparator, then leg N's, then the carrier
xbias 0 0 bat ib_p1 ib_p2 ib_pc ib_n1 ib_n2 ib_nc 0 bat 0 bias

* LOOP FILTERS IN HOLD
* Every instance draws its own mismatch, so each leg has cells of its own (copies made with m would
* share one draw). Held as at enable: the pulse and the leg output low, C1 and C2 shorted.
xi1p 0 0 vcm 0 v1p ib_p1 bat 0 integ1
xi2p v1p hi 0 v2p ib_p2 bat 0 integ2
xi1n 0 0 vcm 0 v1n ib_n1 bat 0 integ1
xi2n v1n hi 0 v2n ib_n2 bat 0 integ2

* COMPARATORS
* Both compare one triangle input with one threshold, as in model_pwm_stage. gn falls where the leg
* would rise, and at DC marks the same switching point as the leg's output.
vtri tri_src 0 dc {vlogic/2-0.15}
vramp tri_in tri_src dc 0
rtri tri_in inp 10k
vth th_src 0 {vlogic/2-0.075}
rth th_src inm 10k
xcp inp inm hi gp_p gn_p ib_pc bat 0 pwm_comp
xcn inp inm hi gp_n gn_n ib_nc bat 0 pwm_comp

.save v(vcm) v(v1p) v(v1n) v(v2p) v(v2n) v(xi1p.sum) v(xi1n.sum) v(xi2p.sum) v(xi2n.sum) v(xi2p.vref)
+ v(xi2n.vref) v(inp) v(inm) v(gn_p) v(gn_n) v(bat)

.control
set num_threads=1

* OTAS
* Each OTA follows its reference through the closed reset switch. Its input offset is the summing
* node's distance from the reference plus the output over the OTA's gain, which scripts/model.py adds.
op
let sum1_p = v(xi1p.sum) - v(vcm)
let sum1_n = v(xi1n.sum) - v(vcm)
let sum2_p = v(xi2p.sum) - v(xi2p.vref)
let sum2_n = v(xi2n.sum) - v(xi2n.vref)
echo "int1_sum_p = $&sum1_p"
echo "int1_sum_n = $&sum1_n"
echo "int1_out_p = $&v(v1p)"
echo "int1_out_n = $&v(v1n)"
echo "int2_sum_p = $&sum2_p"
echo "int2_sum_n = $&sum2_n"
echo "int2_out_p = $&v(v2p)"
echo "int2_out_n = $&v(v2n)"

* COMPARATORS
* The triangle's low value is 75 mV under the threshold, so a sweep of vramp around 75 mV takes
* both comparators through both thresholds, up and then down
let sweep_lo = 0.075 - sweep
let sweep_hi = 0.075 + sweep
set sweep_lo = "$&sweep_lo"
set sweep_hi = "$&sweep_hi"
dc vramp $sweep_lo $sweep_hi 0.2m
let vdiff = v(inp) - v(inm)
let half = v(bat)/2
meas dc vup_p find vdiff when v(gn_p)=half fall=1
meas dc vup_n find vdiff when v(gn_n)=half fall=1
set vup_p = "$&vup_p"
set vup_n = "$&vup_n"
dc vramp $sweep_hi $sweep_lo -0.2m
let vdiff = v(inp) - v(inm)
let half = v(bat)/2
meas dc vdown_p find vdiff when v(gn_p)=half rise=1
meas dc vdown_n find vdiff when v(gn_n)=half rise=1
echo "comp_vup_p = $vup_p"
echo "comp_vup_n = $vup_n"
echo "comp_vdown_p = $&vdown_p"
echo "comp_vdown_n = $&vdown_n"
.endc
