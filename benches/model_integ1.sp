* model_integ1: integ1 of one half-loop at the 75% code, for the loop model's parameters

.param dinp=0.75
.param fps={125e6/(48*256)}
.param fcap=10k
.param fframe=488.28125k
.param ffilter=1meg
.param step=0.1
.csparam fps={fps}
.csparam fcap={fcap}
.csparam fframe={fframe}
.csparam ffilter={ffilter}
.csparam step={step}
.csparam battery={vdd}
.csparam logic={vlogic}

* SUPPLIES
vbat bat 0 dc {vdd} ac 0
vhi hi 0 dc {vlogic}
* Mid-rail from the chip's reference, clean of the battery
vvcm vcm_src 0 0.55
rvcm vcm_src vcm 10k
cvcm vcm 0 10p
xbias 0 0 bat ib1 ib2 0 0 0 0 0 bat 0 bias

* INTEGRATOR 1 WITH INTEG2 AS ITS LOAD
* The input average comes through the modulator buffer's output resistance
vin in_src 0 dc {vlogic*dinp} ac 0
rin_src in_src in 300
vfb fbe fb dc 0 ac 0
xi1 in fb vcm hi out1 ib1 bat 0 integ1
xi2 out1 hi hi v2 ib2 bat 0 integ2
xcw_v1 out1 0 cparasitic C=15f
xcw_v2 v2 0 cparasitic C=65f
xcw_fb fbe 0 cparasitic C=60f

* Forces out1 for the output current, open otherwise
rforce out1 force 1e12
vforce force 0 dc {vlogic/2}

* AVERAGED PWM STAGE
* Closes the outer loop at DC only, through a 0.16 Hz low-pass, so that every OTA finds the
* operating point of the 75% code. With sel high the feedback input is set by fbset instead.
vsel sel 0 dc 0
vfbset fbset 0 dc 0
esense sense 0 v2 0 1
rlp sense lp 1meg
clp lp 0 1u
bpwm fbe 0 v = v(sel) > 0.5 ? v(fbset) : v(bat)*min(max(0.5 + ({vlogic/2} - v(lp))/0.3, 0), 1)

.save v(in) v(fb) v(vcm) v(out1) v(v2) v(xi1.sum) v(xi1.rin5) v(bat) i(vin) i(vfb) i(vforce)

.control
set num_threads=1

* RESISTORS
* Two operating points 2 x step apart at the input, so that leakage and offset cancel. Rin is
* also taken in its two parts on either side of CF (node rin5). Each analysis opens a new plot,
* so values carried over are kept as variables.
let vin0 = @vin[dc]
let vin_lo = vin0 - step
let vin_hi = vin0 + step
set vin0 = "$&vin0"
set vin_hi = "$&vin_hi"
alter vin dc = $&vin_lo
op
let din = v(in) - v(xi1.sum)
let dtap = v(in) - v(xi1.rin5)
let dfb = v(fb) - v(xi1.sum)
let iin = -i(vin)
let ifb = i(vfb)
set din_lo = "$&din"
set dtap_lo = "$&dtap"
set dfb_lo = "$&dfb"
set iin_lo = "$&iin"
set ifb_lo = "$&ifb"
alter vin dc = $vin_hi
op
let rin = (v(in) - v(xi1.sum) - $din_lo)/(-i(vin) - $iin_lo)
let rin_tap = (v(in) - v(xi1.rin5) - $dtap_lo)/(-i(vin) - $iin_lo)
let rfb = (v(fb) - v(xi1.sum) - $dfb_lo)/(i(vfb) - $ifb_lo)
let rin_sum = rin - rin_tap
echo "rin = $&rin"
echo "rin_tap = $&rin_tap"
echo "rfb = $&rfb"
set rin_tap = "$&rin_tap"
set rin_sum = "$&rin_sum"
alter vin dc = $vin0
op
let vout_op = v(out1)
echo "int1_vout_op = $&vout_op"
set vout_op = "$&vout_op"

* OTA GAIN AND CAPACITOR
* The OTA's gain is taken inside the working integrator as its output over its two inputs, with the
* feedback input driven, so that C1 carries the current of Rfb and of the input half of Rin. Its
* unity-gain frequency is the gain-bandwidth product at the frame rate, where a one-pole OTA has
* to fit, because the gain itself crosses unity beyond the second pole.
alter vfb acmag = 1
ac dec 10 1 100meg
let a_ota = v(out1)/(v(vcm) - v(xi1.sum))
let a_mag = mag(a_ota)
meas ac a0 find a_mag at=10
let ic1 = i(vfb) + (v(xi1.rin5) - v(xi1.sum))/$rin_sum
let c1_vec = real(ic1/(2*pi*frequency*j(1)*(v(xi1.sum) - v(out1))))
meas ac c1 find c1_vec at=$&fcap
echo "int1_a0 = $&a0"
echo "c1 = $&c1"
ac lin 1 $&fframe $&fframe
let gbw = fframe*mag(v(out1)/(v(vcm) - v(xi1.sum)))
echo "int1_gbw = $&gbw"

* BATTERY SENSITIVITY
* Input-referred: the output over the OTA's gain at the same frequency, less its input
ac lin 1 $&fps $&fps
let a_fps = v(out1)/(v(vcm) - v(xi1.sum))
let a_re = real(a_fps)
let a_im = imag(a_fps)
set a_re_text = "$&a_re"
set a_im_text = "$&a_im"
alter vfb acmag = 0
alter vbat acmag = 1
ac lin 1 $&fps $&fps
let a_fps = $a_re_text + j(1)*$a_im_text
let ps = (v(out1)/a_fps - (v(vcm) - v(xi1.sum)))/v(bat)
let ps_mag = mag(ps)
let ps_re = real(ps)
let ps_im = imag(ps)
let ps_deg = 180/pi*cph(ps)
echo "int1_ps_mag = $&ps_mag"
echo "int1_ps_re = $&ps_re"
echo "int1_ps_im = $&ps_im"
echo "int1_ps_hz = $&fps"
echo "int1_ps_deg = $&ps_deg"
alter vbat acmag = 0

* INPUT FILTER
* CF is what the current at rin5 leaves over after the two parts of Rin, at a frequency near the
* filter's pole so that neither term swamps the other
alter vin acmag = 1
ac lin 1 $&ffilter $&ffilter
let i_tap = (v(in) - v(xi1.rin5))/$rin_tap
let i_sum = (v(xi1.rin5) - v(xi1.sum))/$rin_sum
let cf = real((i_tap - i_sum)/(2*pi*ffilter*j(1)*v(xi1.rin5)))
echo "cf = $&cf"
alter vin acmag = 0

* OUTPUT CURRENT
* The output is held at its operating point and the inputs are driven apart both ways
alter vforce dc = $vout_op
alter rforce = 1
alter vsel dc = 1
alter vin dc = 0
alter vfbset dc = 0
op
let iout = i(vforce)
set iout_source = "$&iout"
alter vin dc = $&logic
alter vfbset dc = $&battery
op
let iout_sink = -i(vforce)
echo "int1_iout_source = $iout_source"
echo "int1_iout_sink = $&iout_sink"

* OUTPUT SWING
alter rforce = 1e12
alter vin dc = 0
alter vfbset dc = 0
op
let vout = v(out1)
set vout_max = "$&vout"
alter vin dc = $&logic
alter vfbset dc = $&battery
op
let vout_min = v(out1)
echo "int1_vout_max = $vout_max"
echo "int1_vout_min = $&vout_min"
.endc
