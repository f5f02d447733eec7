* ac_loop, switching half: both half-loops on transistors at the 75% static code
*
* scripts/ac_loop.py puts this body behind the corner's models, the cells' netlists and
* .param vsw, vup, tprint and tmax. It prints, for frame A at the nominal battery and frame B at
* 50 mV above it, what the averaged elements of benches/ac_loop_averaged.sp take: the triangle's
* height and centre, the ripple factor of each comparator edge, each leg's effective triangle
* and duty, and how much each leg's duty moved over the three frames around the measured one.
*
* One transient holds both battery levels: the loop settles from reset at vsw (frame A), the
* battery then rises by 50 mV over 1 us, and the loop settles again (frame B). The slowest mode
* of the loop, near the zero at 60 kHz, decays with about 2.7 us, and start-up from reset at
* slow_hot moves leg P's duty by 0.3, so frame A lies 18 us after the release and frame B 10 us
* after the battery step.

.include $ROOT/spice/half_loop.spice

* KLU: without it about half of the switching runs of one CI run stopped in a comparator
* transition with "timestep too small", against about one in ten with it
.options klu

.param frame=2.048u
.param dinp=0.75
* Frame A's top turning point and the battery step, both on the modulator's frame grid
.param tfh_a={1.512u + 9*frame}
.param tstep_a={tfh_a + frame + 8n}
.param tfh_b={tfh_a + 6*frame}
.csparam tfh_a={tfh_a}
.csparam tfh_b={tfh_b}
.csparam tstop={tfh_b + frame}
.csparam tprint={tprint}
.csparam tmax={tmax}

* BATTERY
* Up 0.5 us before reset is released, so that the two do not meet in one time step. The
* decoupling capacitor has its ESR, as in tran.
vsbat sbat_src 0 dc 0 pwl(0 0 0.5u {vsw} {tstep_a} {vsw} {tstep_a + 1u} {vup})
rsbat sbat_src sbat 0.5
csbat sbat_esr 0 100n
rsbat_esr sbat sbat_esr 50m
* The analog blocks take the battery through a branch of their own, as their pins do
rsana sbat_src sana 0.5
csana sana_esr 0 10n
rsana_esr sana sana_esr 50m
* Mid-rail from the battery, as in tran
rsvcm1 sbat svcm 20k
rsvcm2 svcm 0 20k
csvcm svcm 0 10p
* Logic rail behind its regulator's output resistance and decoupling, as in tran
vslog slog_src 0 {vlogic}
rslog slog_src slog 0.2
cslog slog 0 10n

* MODULATOR PULSES
* Reset to 1.0 us, count resumes at 64 counting up, so the top turning points (dir falling)
* are at 1.512 us and every frame after, and the input pulses are centred on them.
vsrst srst_src 0 pulse(0 {vlogic} 1u 1n 1n 1 2)
vsdir sdir_src 0 pulse({vlogic} 0 1.512u 1n 1n {frame/2-1n} {frame})
vspp spp_src 0 pulse(0 {vlogic} {1.512u-dinp*frame/2} 1n 1n {dinp*frame-1n} {frame})
vspn spn_src 0 pulse(0 {vlogic} {1.512u-(1-dinp)*frame/2} 1n 1n {(1-dinp)*frame-1n} {frame})
xsbrst srst srst_src slog 0 sg13g2_buf_2
xsbdir sdir sdir_src slog 0 sg13g2_buf_2
xsbpp spp spp_src slog 0 sg13g2_buf_2
xsbpn spn spn_src slog 0 sg13g2_buf_2

* DRIVER
* Bias from its own beta multiplier (bias_ext low), with the bench's 1 uA at iref as in tran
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

.save v(stri) v(xsp.v2) v(xsn.v2) v(soutp) v(soutn) v(sbat) i(vsrec)

.control
set num_threads=1
tran $&tprint $&tstop 0 $&tmax

* A transient that stopped early leaves the measures below on stale values
let tlast = time[length(time) - 1]
if tlast < tstop - 1e-9
  echo "ac_loop: switching run stopped at $&tlast s"
  quit 1
end

let frame = 2.048e-6
let dt = 50e-9
let diff_p = v(stri) - v(xsp.v2)
let diff_n = v(stri) - v(xsn.v2)
let high_p = v(soutp) gt 0.5*v(sbat)
let high_n = v(soutn) gt 0.5*v(sbat)
let three = vector(3)

* Frame A, then frame B; each measured frame runs between the bottom turning points around tfh
let k = 0
while k < 2
  if k = 0
    let tfh = tfh_a
    set tag = a
  else
    let tfh = tfh_b
    set tag = b
  end
  let tf0 = tfh - frame/2
  let tf1 = tfh + frame/2

  meas tran trimax max v(stri) from=$&tf0 to=$&tf1
  meas tran trimin min v(stri) from=$&tf0 to=$&tf1
  let vtri = trimax - trimin
  let vmid = (trimax + trimin)/2

  * Ripple factor of each edge: 1 minus the slope of v2 over the slope of tri, 50 ns ahead of the
  * crossing. Each leg is high at the bottom turning point, so its first crossing after tf0 turns it
  * off; the turn-on is looked for 300 ns later, past any re-crossing while the bridge switches.
  meas tran tpf when diff_p=0 fall=1 td=$&tf0
  meas tran tnf when diff_n=0 fall=1 td=$&tf0
  let tpr_from = tpf + 300e-9
  let tnr_from = tnf + 300e-9
  meas tran tpr when diff_p=0 rise=1 td=$&tpr_from
  meas tran tnr when diff_n=0 rise=1 td=$&tnr_from
  if tpf > tf1 or tnf > tf1 or tpr > tf1 or tnr > tf1
    echo "ac_loop: a comparator crossing of measured frame $tag was not found inside it"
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

  * Duty of each leg in the three frames between top turning points around the measured one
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

  echo "vtri_$tag = $&vtri"
  echo "vmid_$tag = $&vmid"
  echo "factor_pr_$tag = $&factor_pr"
  echo "factor_pf_$tag = $&factor_pf"
  echo "factor_nr_$tag = $&factor_nr"
  echo "factor_nf_$tag = $&factor_nf"
  echo "settle_p_$tag = $&settle_p"
  echo "settle_n_$tag = $&settle_n"
  echo "duty_p_$tag = $&duty_p"
  echo "duty_n_$tag = $&duty_n"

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
    echo "ron_leg_p_ohm = $&ron_leg_p"
    echo "ron_leg_n_ohm = $&ron_leg_n"
  end
  let k = k + 1
end
.endc
