* ac_loop, PWM stage: the triangle's height and the bridge legs' switch resistance
*
* scripts/ac_loop.py puts this body behind the corner's models, the cells' netlists and
* .param vup. The carrier runs from reset with both comparators as its load, frames 4 and 5 after
* the release are read at the nominal battery, and frames 9 and 10 after the battery has risen by
* 50 mV. Each pair of frames shows whether the triangle had settled. The bridge leg's switch
* resistance is read at the receiver current of the 75% code.

* KLU, as in the other switching decks: without it 4 of 11 runs at slow_hot stopped at the
* analog battery branch when a comparator switched
.options klu

.param frame=2.048u
* Top turning points (dir falling) from 1.512 us, as the modulator resumes at count 64
.param ttop=1.512u
.param tstep={ttop + 6*frame}
.param ires={0.6*vlogic*0.5/32}
.csparam frame={frame}
.csparam ttop={ttop}
.csparam ires={ires}
.csparam tstop={ttop + 11*frame}
.csparam tmax={tmax}

* BATTERY
* The analog blocks' branch, as in tran; up 0.5 us before reset is released
vsana sana_src 0 pwl(0 0 0.5u {vdd} {tstep} {vdd} {tstep + 1u} {vup})
rsana sana_src sana 0.5
csana sana_esr 0 10n
rsana_esr sana sana_esr 50m

* Logic rail behind its regulator's output resistance and decoupling
vslog slog_src 0 {vlogic}
rslog slog_src slog 0.2
cslog slog 0 10n

* MODULATOR OUTPUTS THROUGH KIT BUFFERS
vsrst srst_src 0 pulse(0 {vlogic} 1u 1n 1n 1 2)
vsdir sdir_src 0 pulse({vlogic} 0 {ttop} 1n 1n {frame/2-1n} {frame})
xsbrst srst srst_src slog 0 sg13g2_buf_2
xsbdir sdir sdir_src slog 0 sg13g2_buf_2

* CARRIER
* Bias from its own beta multiplier, with the bench's 1 uA at iref as in tran
isref sana siref 1u
xsbias siref 0 sana sib_p1 sib_p2 sib_pc sib_n1 sib_n2 sib_nc sib_car sana 0 bias
xscar sdir srst slog stri sib_car sana 0 carrier
xscw_tri stri 0 cparasitic C=40f

* Both comparators as the triangle's load, thresholds near the 75% code's
vsthp sthp 0 {vlogic/2 + 0.05}
vsthn sthn 0 {vlogic/2 - 0.02}
xscp stri sthp srst sgpp sgnp sib_pc sana 0 pwm_comp
xscn stri sthn srst sgpn sgnn sib_nc sana 0 pwm_comp

* SWITCH RESISTANCE
* One leg with its gates held, sourcing and then sinking the receiver current
vrgate rgate 0 0
vrbat rbat 0 {vdd}
xrleg rgate rgate rout rbat 0 bridge_leg
irload rout 0 0

.save v(stri) v(sana) v(rout) v(rbat)

.control
set num_threads=1

* SWITCH RESISTANCE
* gp and gn low turn the high side on, high turn the low side on
op
alter irload dc = $&ires
op
let ron_high = (v(rbat) - v(rout))/ires
set ron_high = "$&ron_high"
alter vrgate dc = $&v(rbat)
let isink = -ires
alter irload dc = $&isink
op
let ron_low = v(rout)/ires
let ron_leg = ($ron_high + ron_low)/2
echo "ron_high_ohm = $ron_high"
echo "ron_low_ohm = $&ron_low"
echo "ron_leg_ohm = $&ron_leg"

* TRIANGLE
tran 0.5n $&tstop 0 $&tmax
let tlast = time[length(time) - 1]
if tlast < tstop - 1e-9
  echo "ac_loop: stage run stopped at $&tlast s"
  quit 1
end

* Frames between top turning points: 4 and 5 at the nominal battery, 9 and 10 after the rise
let k = 0
while k < 4
  if k = 0
    let t0 = ttop + 3*frame
    set tag = a4
  end
  if k = 1
    let t0 = ttop + 4*frame
    set tag = a5
  end
  if k = 2
    let t0 = ttop + 8*frame
    set tag = b9
  end
  if k = 3
    let t0 = ttop + 9*frame
    set tag = b10
  end
  let t1 = t0 + frame
  meas tran trimax max v(stri) from=$&t0 to=$&t1
  meas tran trimin min v(stri) from=$&t0 to=$&t1
  meas tran vsup avg v(sana) from=$&t0 to=$&t1
  let vtri = trimax - trimin
  let vmid = (trimax + trimin)/2
  echo "vtri_$tag = $&vtri"
  echo "vmid_$tag = $&vmid"
  echo "vsup_$tag = $&vsup"
  let k = k + 1
end
.endc
