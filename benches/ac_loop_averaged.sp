* ac_loop, averaged loop: the transistor loop filters closed through per-leg PWM elements
*
* scripts/ac_loop.py puts this body behind the corner's models, the cells' netlists and the
* elements' parameters that benches/ac_loop_stage.sp measured at the same corner and sample:
*   vtri, dvtri     the triangle's height (V) and its change per volt of battery
*   ronp, ronn      each leg's switch resistance (ohm)
*   fpsrr           frequency of the supply rejection figures (Hz), 10 kHz in ac_loop
* The triangle's centre is the carrier's own output, so its supply path keeps its frequency
* response. The deck prints the loop gain's crossover and phase margin of each leg, the closed-loop
* gain, the supply rejection of each leg and of the pair, path by path, the full-scale duty margin
* and the idle offset, and writes the curves behind the first four for the datasheet's plots.

.options klu
.param dinp=0.75
.param dolp=0.5
.param doln=0.5
.csparam fpsrr={fpsrr}
.csparam vlogic={vlogic}

* BATTERY, ONE SOURCE A PATH
* The four sources are the same battery. Each carries the ripple alone in turn, so that the
* rejection is split into the PWM stages, the loop filters' OTAs, the carrier and the bias.
vapbat apbat 0 dc {vdd} ac 0
vafbat afbat 0 dc {vdd} ac 0
vacbat acbat 0 dc {vdd} ac 0
vabbat abbat 0 dc {vdd} ac 0

* Mid-rail from the chip's reference, clean of the battery
vavcm avcm_src 0 0.55
ravcm avcm_src avcm 10k
cavcm avcm 0 10p
vahi ahi 0 dc {vlogic}
iaref abbat airef 1u
xabias airef 0 abbat aib_p1 aib_p2 aib_pc aib_n1 aib_n2 aib_nc aib_car abbat 0 bias
* The comparators' bias outputs, each into a diode as a comparator's input stage takes it
xacd_p aib_pc aib_pc 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xacd_n aib_nc aib_nc 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1

* Input averages behind the buffer's output resistance. vafs moves both away from the 75% code
* in opposite directions for the full-scale and idle points.
vainp ainp_code 0 dc {vlogic*dinp} ac 0
vainn ainn_code 0 dc {vlogic*(1-dinp)} ac 0
vafs afs 0 dc 0
eainp ainp_src ainp_code afs 0 1
eainn ainn_src ainn_code afs 0 -1
rainp ainp_src ainp 300
rainn ainn_src ainn 300

xa1p ainp aoutp avcm ahi av1p aib_p1 afbat 0 integ1
xa2p av1p ahi ahi av2p aib_p2 afbat 0 integ2
xa1n ainn aoutn avcm ahi av1n aib_n1 afbat 0 integ1
xa2n av1n ahi ahi av2n aib_n2 afbat 0 integ2
xacw_v2p av2p 0 cparasitic C=65f
xacw_v2n av2n 0 cparasitic C=65f

* CARRIER
* dir at its average, the logic rail's half
vadir adir_src 0 dc {vlogic/2}
radir adir_src adir 300
xacar adir ahi ahi atri aib_car acbat 0 carrier
xacw_tri atri 0 cparasitic C=40f

* Loop-break injection, exact here because the element input draws no current
vinjp av2pf av2p dc 0 ac 0
vinjn av2nf av2n dc 0 ac 0

* Per-leg element: VBAT * D - I * Ron, D = 1/2 + (tri centre - v2)/Vtri. The duty is held within
* 0 to 1, which also keeps the operating point's source stepping from driving the outputs far
* beyond the rails. The battery's excursion in the triangle's height is limited to 0.1 V, because
* source stepping starts the operating point from a battery near zero.
bdv adv 0 v = min(max(v(acbat) - vdd, -0.1), 0.1)
bdp adp 0 v = min(max(0.5 + (v(atri) - v(av2pf))/(vtri + dvtri*v(adv)), 0), 1)
bdn adn 0 v = min(max(0.5 + (v(atri) - v(av2nf))/(vtri + dvtri*v(adv)), 0), 1)
bep aep 0 v = v(apbat)*v(adp)
ben aen 0 v = v(apbat)*v(adn)
raronp aep aoutp {ronp}
raronn aen aoutn {ronn}
rarec aoutp arec_l 32
larec arec_l aoutn 100u

* OPEN-LOOP BRIDGE
* The same elements with the duties fixed at the closed loop's operating point
bop aop_src 0 v = v(apbat)*dolp
bon aon_src 0 v = v(apbat)*doln
raronpo aop_src aop {ronp}
raronno aon_src aon {ronn}
rareco aop areco_l 32
lareco areco_l aon 100u

.save v(av2p) v(av2pf) v(av2n) v(av2nf) v(aoutp) v(aoutn) v(adp) v(adn) v(aop) v(aon) v(atri)

.control
set num_threads=1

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
wrdata loop_p.dat loop_db loop_ph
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
wrdata loop_n.dat loop_db loop_ph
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
ac dec 40 100 1meg
let gain = db(v(aoutp) - v(aoutn))
meas ac gain_5k find gain at=5k
echo "gain_5k_db = $&gain_5k"
wrdata gain.dat gain
alter @vainp[acmag] = 0
alter @vainn[acmag] = 0

* Supply rejection, the ripple on each path alone and then on the whole battery, closed loop and
* the open-loop bridge
foreach k 0 1 2 3
  if $k = 0
    alter @vapbat[acmag] = 1
    set both = psrr_pwm_db
    set leg_p = psrr_leg_p_pwm_db
    set leg_n = psrr_leg_n_pwm_db
  end
  if $k = 1
    alter @vafbat[acmag] = 1
    set both = psrr_filters_db
    set leg_p = psrr_leg_p_filters_db
    set leg_n = psrr_leg_n_filters_db
  end
  if $k = 2
    alter @vacbat[acmag] = 1
    set both = psrr_carrier_db
    set leg_p = psrr_leg_p_carrier_db
    set leg_n = psrr_leg_n_carrier_db
  end
  if $k = 3
    alter @vabbat[acmag] = 1
    set both = psrr_bias_db
    set leg_p = psrr_leg_p_bias_db
    set leg_n = psrr_leg_n_bias_db
  end
  ac dec 40 100 100k
  let rej = -db(v(aoutp) - v(aoutn))
  let rej_p = -db(v(aoutp))
  let rej_n = -db(v(aoutn))
  meas ac psrr_path find rej at=$&fpsrr
  meas ac psrr_path_p find rej_p at=$&fpsrr
  meas ac psrr_path_n find rej_n at=$&fpsrr
  echo "$both = $&psrr_path"
  echo "$leg_p = $&psrr_path_p"
  echo "$leg_n = $&psrr_path_n"
  alter @vapbat[acmag] = 0
  alter @vafbat[acmag] = 0
  alter @vacbat[acmag] = 0
  alter @vabbat[acmag] = 0
end

alter @vapbat[acmag] = 1
alter @vafbat[acmag] = 1
alter @vacbat[acmag] = 1
alter @vabbat[acmag] = 1
ac dec 40 100 100k
let rej = -db(v(aoutp) - v(aoutn))
let rej_p = -db(v(aoutp))
let rej_n = -db(v(aoutn))
let rej_open = -db(v(aop) - v(aon))
meas ac psrr_10k find rej at=$&fpsrr
meas ac psrr_p find rej_p at=$&fpsrr
meas ac psrr_n find rej_n at=$&fpsrr
meas ac psrr_open find rej_open at=$&fpsrr
echo "psrr_10k_db = $&psrr_10k"
echo "psrr_leg_p_db = $&psrr_p"
echo "psrr_leg_n_db = $&psrr_n"
echo "open_loop_psrr_db = $&psrr_open"
wrdata psrr.dat rej rej_open rej_p rej_n
alter @vapbat[acmag] = 0
alter @vafbat[acmag] = 0
alter @vacbat[acmag] = 0
alter @vabbat[acmag] = 0

* FULL SCALE AND IDLE OFFSET
* DC sweeps from the 75% code out to each full-scale code, half a code a step, each point starting
* from the one before. Separate operating points at the full-scale codes could settle with the
* loop latched and a duty held at 0 or 1.
let code_step = vlogic/256
let to_low = -0.75*vlogic
let to_high = (0.9921875 - 0.75)*vlogic
let to_idle = -0.25*vlogic
let step_down = -code_step
set code_step = "$&code_step"
set to_high = "$&to_high"
set to_idle = "$&to_idle"
dc vafs 0 $&to_low $&step_down
let last = length(v(adp)) - 1
let dp_lo = v(adp)[last]
let dn_lo = v(adn)[last]
let out_diff = 1000*(v(aoutp) - v(aoutn))
meas dc offset find out_diff at=$to_idle
set offset_text = "$&offset"
set dp_lo = "$&dp_lo"
set dn_lo = "$&dn_lo"
dc vafs 0 $to_high $code_step
let last = length(v(adp)) - 1
let duties = vector(4)
let duties[0] = $dp_lo
let duties[1] = $dn_lo
let duties[2] = v(adp)[last]
let duties[3] = v(adn)[last]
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
echo "offset_mv = $offset_text"
.endc

