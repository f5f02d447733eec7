ac_loop: transistor loop filters with per-leg averaged PWM elements, static code at 75% duty

.include $ROOT/spice/half_loop.spice

* KLU carried some comparator transitions where the default solver stopped with "timestep too
* small", though not all of them. This bench has no .noise, which KLU would break.
.options klu

.param frame=2.048u
.param dinp=0.75
.param vtri0={vlogic/2*1.024u/(150k*19.18p)}
.param vtc={vlogic/2}
.param dvtc=0
.param vtrip={vtri0}
.param dvtrip=0
.param vtrin={vtri0}
.param dvtrin=0
.param ronp=1
.param ronn=1
.param dolp=0.5
.param doln=0.5
.param vsw={vdd}
.csparam vdd={vdd}

* SWITCHING HALF-LOOPS
* They run at the bench's own corner and code so that the triangle, the ripple at each comparator
* and the switch resistance can be measured for the averaged elements below. They run twice, at the
* nominal battery and 50 mV above it, for the elements' dependence on the battery.
* The battery stays off in the DC and AC analyses of the averaged loop.
* The battery is up 0.5 us before reset is released, so that the two do not meet in one time step
vsbat sbat_src 0 dc 0 pwl(0 0 0.5u {vsw})
rsbat sbat_src sbat 0.5
* The decoupling capacitor has its ESR, which let a run through that stopped with the 100 nF placed
* straight on the supply node
csbat sbat_esr 0 100n
rsbat_esr sbat sbat_esr 50m
* Logic rail behind its regulator's output resistance and decoupling, as in tran
vslog slog_src 0 {vlogic}
rslog slog_src slog 0.2
cslog slog 0 10n

* The analog blocks take the battery through a branch of their own, as their pins do, so that the
* bridge's current edges do not reach the comparators' supply through the bench's shared node
rsana sbat_src sana 0.5
csana sana_esr 0 10n
rsana_esr sana sana_esr 50m
rsvcm1 sbat svcm 20k
rsvcm2 svcm 0 20k
csvcm svcm 0 10p

* Modulator pulses: reset to 1.0 us, count resumes at 64 counting up, so the top turning points
* (dir falling) are at 1.512 us and every frame after, and the input pulses are centred on them.
vsrst srst_src 0 pulse(0 {vlogic} 1u 1n 1n 1 2)
vsdir sdir_src 0 pulse({vlogic} 0 1.512u 1n 1n {frame/2-1n} {frame})
vspp spp_src 0 pulse(0 {vlogic} {1.512u-dinp*frame/2} 1n 1n {dinp*frame-1n} {frame})
vspn spn_src 0 pulse(0 {vlogic} {1.512u-(1-dinp)*frame/2} 1n 1n {(1-dinp)*frame-1n} {frame})
xsbrst srst srst_src slog 0 sg13g2_buf_2
xsbdir sdir sdir_src slog 0 sg13g2_buf_2
xsbpp spp spp_src slog 0 sg13g2_buf_2
xsbpn spn spn_src slog 0 sg13g2_buf_2

isref sana siref 1u
xsbias siref 0 sib_p1 sib_p2 sib_pc sib_n1 sib_n2 sib_nc sib_car sana 0 bias
xscar sdir srst slog stri sib_car sana 0 carrier
xsp spp srst svcm slog stri soutp sib_p1 sib_p2 sib_pc sana sbat 0 0 half_loop
xsn spn srst svcm slog stri soutn sib_n1 sib_n2 sib_nc sana sbat 0 0 half_loop

* Receiver with the pad, wiring and winding capacitance of each terminal. Without it the dead-time
* swing that the inductor forces onto the body diodes stops the transient with a timestep too small.
vsrec soutp srec 0
rsrec srec srec_l 32
lsrec srec_l soutn 100u
csrecp soutp 0 10p
csrecn soutn 0 10p

* AVERAGED LOOP
* Linear analysis, so the 50 mV of battery ripple scales out of the rejection figure. Its sources
* are off in the switching runs, where its high-gain loop only slowed the solver and, at its duty
* limits, stopped it with a timestep too small.
vabat abat 0 dc {vdd} ac 0 pwl(0 0 1 0)
ravcm1 abat avcm 20k
ravcm2 avcm 0 20k
cavcm avcm 0 10p
vahi ahi 0 dc {vlogic} pwl(0 0 1 0)
xabias 0 0 aib_p1 aib_p2 aib_n1 aib_n2 0 0 0 abat 0 bias

* Input averages behind the buffer's output resistance
vainp ainp_src 0 dc {vlogic*dinp} ac 0 pwl(0 0 1 0)
vainn ainn_src 0 dc {vlogic*(1-dinp)} ac 0 pwl(0 0 1 0)
rainp ainp_src ainp 300
rainn ainn_src ainn 300

xa1p ainp aoutp avcm ahi av1p aib_p1 abat 0 integ1
xa2p av1p ahi ahi av2p aib_p2 abat 0 integ2
xa1n ainn aoutn avcm ahi av1n aib_n1 abat 0 integ1
xa2n av1n ahi ahi av2n aib_n2 abat 0 integ2
xacw_v2p av2p 0 cparasitic C=65f
xacw_v2n av2n 0 cparasitic C=65f

* Loop-break injection, exact here because the element input draws no current
vinjp av2pf av2p dc 0 ac 0
vinjn av2nf av2n dc 0 ac 0

* Per-leg element: VBAT * D - I * Ron, with the triangle's centre and effective height following
* the battery as the switching run measured them. The duty is held within 0 to 1, which also keeps
* the operating point's source stepping from driving the outputs far beyond the rails.
* The battery's excursion is limited to 0.1 V in these terms, because source stepping starts the
* operating point from a battery near zero.
bdv adv 0 v = min(max(v(abat) - vdd, -0.1), 0.1)
bdp adp 0 v = min(max(0.5 + (vtc + dvtc*v(adv) - v(av2pf))/(vtrip + dvtrip*v(adv)), 0), 1)
bdn adn 0 v = min(max(0.5 + (vtc + dvtc*v(adv) - v(av2nf))/(vtrin + dvtrin*v(adv)), 0), 1)
bep aep 0 v = v(abat)*v(adp)
ben aen 0 v = v(abat)*v(adn)
raronp aep aoutp {ronp}
raronn aen aoutn {ronn}
rarec aoutp arec_l 32
larec arec_l aoutn 100u

* OPEN-LOOP BRIDGE
* The same elements with the duties fixed at the closed loop's operating point
bop aop_src 0 v = v(abat)*dolp
bon aon_src 0 v = v(abat)*doln
raronpo aop_src aop {ronp}
raronno aon_src aon {ronn}
rareco aop areco_l 32
lareco areco_l aon 100u

.save v(stri) v(xsp.v2) v(xsn.v2) v(soutp) v(soutn) v(sbat) i(vsrec)
.save v(av2p) v(av2pf) v(av2n) v(av2nf) v(aoutp) v(aoutn) v(adp) v(adn) v(aop) v(aon)

.control
set num_threads=1

* SWITCHING RUNS
* The measured frame lies between the bottom turning points at 14.824 and 16.872 us, with a top
* turning point in its middle. Start-up at slow_hot takes about 12 us. Results of each run are kept
* as text, because every transient starts a new plot.
let vup = vdd + 0.05
let tstop = 17.896e-6
set names = ( vtri vmid factor_pr factor_pf factor_nr factor_nf vtri_eff_p vtri_eff_n settle_p settle_n duty_p duty_n )

let k = 0
while k < 2
  if k = 1
    alterparam vsw = $&vup
    reset
  end
  tran 0.5n $&tstop 0 2n
  let frame = 2.048e-6
  let tf0 = 14.824e-6
  let tf1 = tf0 + frame
  let tfh = tf0 + frame/2
  let dt = 50e-9

  * A transient that stopped early leaves the measures below on stale values
  let tlast = time[length(time) - 1]
  if tlast < tstop - 1e-9
    echo "ac_loop: switching run stopped at $&tlast s"
    quit 1
  end

  meas tran trimax max v(stri) from=$&tf0 to=$&tf1
  meas tran trimin min v(stri) from=$&tf0 to=$&tf1
  let vtri = trimax - trimin
  let vmid = (trimax + trimin)/2

  * Ripple factor of each edge: 1 minus the slope of v2 over the slope of tri, 50 ns ahead of the
  * crossing. Each leg is high at the bottom turning point, so its first crossing after tf0 turns it
  * off; the turn-on is looked for 300 ns later, past any re-crossing while the bridge switches.
  let diff_p = v(stri) - v(xsp.v2)
  let diff_n = v(stri) - v(xsn.v2)
  meas tran tpf when diff_p=0 fall=1 td=$&tf0
  meas tran tnf when diff_n=0 fall=1 td=$&tf0
  let tpr_from = tpf + 300e-9
  let tnr_from = tnf + 300e-9
  meas tran tpr when diff_p=0 rise=1 td=$&tpr_from
  meas tran tnr when diff_n=0 rise=1 td=$&tnr_from
  if tpf > tf1 or tnf > tf1 or tpr > tf1 or tnr > tf1
    echo "ac_loop: a comparator crossing of the measured frame was not found inside it"
    quit 1
  end
  let tpr0 = tpr - dt
  let tpf0 = tpf - dt
  let tnr0 = tnr - dt
  let tnf0 = tnf - dt
  meas tran tri_pr1 find v(stri) at=$&tpr
  meas tran tri_pr0 find v(stri) at=$&tpr0
  meas tran v2_pr1 find v(xsp.v2) at=$&tpr
  meas tran v2_pr0 find v(xsp.v2) at=$&tpr0
  meas tran tri_pf1 find v(stri) at=$&tpf
  meas tran tri_pf0 find v(stri) at=$&tpf0
  meas tran v2_pf1 find v(xsp.v2) at=$&tpf
  meas tran v2_pf0 find v(xsp.v2) at=$&tpf0
  meas tran tri_nr1 find v(stri) at=$&tnr
  meas tran tri_nr0 find v(stri) at=$&tnr0
  meas tran v2_nr1 find v(xsn.v2) at=$&tnr
  meas tran v2_nr0 find v(xsn.v2) at=$&tnr0
  meas tran tri_nf1 find v(stri) at=$&tnf
  meas tran tri_nf0 find v(stri) at=$&tnf0
  meas tran v2_nf1 find v(xsn.v2) at=$&tnf
  meas tran v2_nf0 find v(xsn.v2) at=$&tnf0
  let factor_pr = 1 - (v2_pr1 - v2_pr0)/(tri_pr1 - tri_pr0)
  let factor_pf = 1 - (v2_pf1 - v2_pf0)/(tri_pf1 - tri_pf0)
  let factor_nr = 1 - (v2_nr1 - v2_nr0)/(tri_nr1 - tri_nr0)
  let factor_nf = 1 - (v2_nf1 - v2_nf0)/(tri_nf1 - tri_nf0)

  * Each edge moves the duty by its own timing gain, so the leg's gain is the mean of 1/factor
  let vtri_eff_p = vtri/((1/factor_pr + 1/factor_pf)/2)
  let vtri_eff_n = vtri/((1/factor_nr + 1/factor_nf)/2)

  * Settling: duty of each leg in the three frames between top turning points that hold the
  * pulses around the measured frame's crossings
  let high_p = v(soutp) gt 0.5*v(sbat)
  let high_n = v(soutn) gt 0.5*v(sbat)
  let ta = tfh - 2*frame
  let tb = tfh - frame
  let tc = tfh
  let td = tfh + frame
  meas tran dpa integ high_p from=$&ta to=$&tb
  meas tran dpb integ high_p from=$&tb to=$&tc
  meas tran dpc integ high_p from=$&tc to=$&td
  meas tran dna integ high_n from=$&ta to=$&tb
  meas tran dnb integ high_n from=$&tb to=$&tc
  meas tran dnc integ high_n from=$&tc to=$&td
  let three = vector(3)
  let three[0] = dpa/frame
  let three[1] = dpb/frame
  let three[2] = dpc/frame
  let settle_p = vecmax(three) - vecmin(three)
  let three[0] = dna/frame
  let three[1] = dnb/frame
  let three[2] = dnc/frame
  let settle_n = vecmax(three) - vecmin(three)
  let duty_p = dpb/frame
  let duty_n = dnb/frame

  if k = 0
    * Switch resistance at the middle of each phase, from the receiver current
    meas tran ires_hi find i(vsrec) at=$&tf0
    meas tran vp_hi find v(soutp) at=$&tf0
    meas tran vn_hi find v(soutn) at=$&tf0
    meas tran vbat_hi find v(sbat) at=$&tf0
    meas tran ires_lo find i(vsrec) at=$&tfh
    meas tran vp_lo find v(soutp) at=$&tfh
    meas tran vn_lo find v(soutn) at=$&tfh
    let ron_pp = abs(vbat_hi - vp_hi)/abs(ires_hi)
    let ron_np = abs(vn_hi - vbat_hi)/abs(ires_hi)
    let ron_pn = abs(vp_lo)/abs(ires_lo)
    let ron_nn = abs(vn_lo)/abs(ires_lo)
    let ron_leg_p = (ron_pp + ron_pn)/2
    let ron_leg_n = (ron_np + ron_nn)/2
    set ron_leg_p = "$&ron_leg_p"
    set ron_leg_n = "$&ron_leg_n"
    foreach name $names
      let value = $name
      set nominal_$name = "$&value"
    end
  else
    foreach name $names
      let value = $name
      set up_$name = "$&value"
    end
  end
  let k = k + 1
end

* Battery dependence of the triangle's centre and effective height, per volt
let dvtc_meas = ($up_vmid - $nominal_vmid)/0.05
let dvtrip_meas = ($up_vtri_eff_p - $nominal_vtri_eff_p)/0.05
let dvtrin_meas = ($up_vtri_eff_n - $nominal_vtri_eff_n)/0.05

let vtri_mv = 1000*$nominal_vtri
let tri_centre_mv = 1000*$nominal_vmid
let vtri_eff_p_mv = 1000*$nominal_vtri_eff_p
let vtri_eff_n_mv = 1000*$nominal_vtri_eff_n
let vtri_eff_p_up_mv = 1000*$up_vtri_eff_p
let vtri_eff_n_up_mv = 1000*$up_vtri_eff_n
let tri_centre_up_mv = 1000*$up_vmid
let factor_pr = $nominal_factor_pr
let factor_pf = $nominal_factor_pf
let factor_nr = $nominal_factor_nr
let factor_nf = $nominal_factor_nf
let nominal_factors = vector(4)
let nominal_factors[0] = factor_pr
let nominal_factors[1] = factor_pf
let nominal_factors[2] = factor_nr
let nominal_factors[3] = factor_nf
let edge_factor_min = vecmin(nominal_factors)
let edge_factor_max = vecmax(nominal_factors)
let settles = vector(4)
let settles[0] = $nominal_settle_p
let settles[1] = $nominal_settle_n
let settles[2] = $up_settle_p
let settles[3] = $up_settle_n
let duty_settle_pct = 100*vecmax(settles)
let duty_p_switching = $nominal_duty_p
let duty_n_switching = $nominal_duty_n
let ron_leg_p = $ron_leg_p
let ron_leg_n = $ron_leg_n
echo "vtri_mv = $&vtri_mv"
echo "tri_centre_mv = $&tri_centre_mv"
echo "vtri_eff_p_mv = $&vtri_eff_p_mv"
echo "vtri_eff_n_mv = $&vtri_eff_n_mv"
echo "vtri_eff_p_up_mv = $&vtri_eff_p_up_mv"
echo "vtri_eff_n_up_mv = $&vtri_eff_n_up_mv"
echo "tri_centre_up_mv = $&tri_centre_up_mv"
echo "factor_pr = $&factor_pr"
echo "factor_pf = $&factor_pf"
echo "factor_nr = $&factor_nr"
echo "factor_nf = $&factor_nf"
echo "edge_factor_min = $&edge_factor_min"
echo "edge_factor_max = $&edge_factor_max"
echo "duty_settle_pct = $&duty_settle_pct"
echo "ron_leg_p_ohm = $&ron_leg_p"
echo "ron_leg_n_ohm = $&ron_leg_n"
echo "duty_p_switching = $&duty_p_switching"
echo "duty_n_switching = $&duty_n_switching"

let vtrip_meas = $nominal_vtri_eff_p
let vtrin_meas = $nominal_vtri_eff_n
let vtc_meas = $nominal_vmid
alterparam vtc = $&vtc_meas
alterparam dvtc = $&dvtc_meas
alterparam vtrip = $&vtrip_meas
alterparam dvtrip = $&dvtrip_meas
alterparam vtrin = $&vtrin_meas
alterparam dvtrin = $&dvtrin_meas
alterparam ronp = $&ron_leg_p
alterparam ronn = $&ron_leg_n
reset

* AVERAGED LOOP AT 75% DUTY
op
echo "duty_p_avg = $&v(adp)"
echo "duty_n_avg = $&v(adn)"
alterparam dolp = $&v(adp)
alterparam doln = $&v(adn)
reset

* Loop gain of each leg, broken at its element input
alter @vinjp[acmag] = 1
ac dec 40 1k 10meg
let loop = -v(av2p)/v(av2pf)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac fc_p when loop_db=0 fall=1
meas ac ph_p find loop_ph at=$&fc_p
let pm_p = 180 + ph_p
let pm_p = pm_p - 360*floor((pm_p + 180)/360)
let fc_p_khz = fc_p/1000
echo "loop_pm_p_deg = $&pm_p"
echo "crossover_p_khz = $&fc_p_khz"
set pm_p_text = "$&pm_p"
alter @vinjp[acmag] = 0

alter @vinjn[acmag] = 1
ac dec 40 1k 10meg
let loop = -v(av2n)/v(av2nf)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
meas ac fc_n when loop_db=0 fall=1
meas ac ph_n find loop_ph at=$&fc_n
let pm_n = 180 + ph_n
let pm_n = pm_n - 360*floor((pm_n + 180)/360)
let fc_n_khz = fc_n/1000
echo "loop_pm_n_deg = $&pm_n"
echo "crossover_n_khz = $&fc_n_khz"
let loop_pm = $pm_p_text
if pm_n < loop_pm
  let loop_pm = pm_n
end
echo "loop_pm_deg = $&loop_pm"
alter @vinjn[acmag] = 0

* Closed-loop gain, differential input average to differential output
alter @vainp[acmag] = 0.5
alter @vainn[acmag] = 0.5
alter @vainn[acphase] = 180
ac dec 40 1k 100k
let gain = db(v(aoutp) - v(aoutn))
meas ac gain_5k find gain at=5k
echo "gain_5k_db = $&gain_5k"
alter @vainp[acmag] = 0
alter @vainn[acmag] = 0

* Supply rejection, ripple on the whole battery, closed loop and the open-loop bridge
alter @vabat[acmag] = 1
ac dec 40 1k 100k
let rej = -db(v(aoutp) - v(aoutn))
let rej_p = -db(v(aoutp))
let rej_n = -db(v(aoutn))
let rej_open = -db(v(aop) - v(aon))
meas ac psrr_10k find rej at=10k
meas ac psrr_p find rej_p at=10k
meas ac psrr_n find rej_n at=10k
meas ac psrr_open find rej_open at=10k
echo "psrr_10k_db = $&psrr_10k"
echo "psrr_leg_p_db = $&psrr_p"
echo "psrr_leg_n_db = $&psrr_n"
echo "open_loop_psrr_db = $&psrr_open"
alter @vabat[acmag] = 0

* FULL SCALE
alterparam dinp = 0
reset
op
set dp_lo = "$&v(adp)"
set dn_lo = "$&v(adn)"
alterparam dinp = 0.9921875
reset
op
let duties = vector(4)
let duties[0] = $dp_lo
let duties[1] = $dn_lo
let duties[2] = v(adp)
let duties[3] = v(adn)
let margins = vector(8)
let margins[0] = duties[0]
let margins[1] = 1 - duties[0]
let margins[2] = duties[1]
let margins[3] = 1 - duties[1]
let margins[4] = duties[2]
let margins[5] = 1 - duties[2]
let margins[6] = duties[3]
let margins[7] = 1 - duties[3]
let fs_margin = 100*vecmin(margins)
echo "fs_margin_pct = $&fs_margin"

* IDLE OFFSET
alterparam dinp = 0.5
reset
op
let offset = 1000*(v(aoutp) - v(aoutn))
echo "offset_mv = $&offset"
.endc

.end
