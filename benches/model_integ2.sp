* model_integ2: integ2 of one half-loop at the 75% code, driven by integ1, for the loop model's parameters

.param dinp=0.75
.param fps={125e6/(48*256)}
.param fcap=60k
.param fframe=488.28125k
.param step=0.1
.csparam fps={fps}
.csparam fcap={fcap}
.csparam fframe={fframe}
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

* INTEGRATOR 2 DRIVEN BY INTEGRATOR 1
vin in_src 0 dc {vlogic*dinp} ac 0
rin_src in_src in 300
vfb fbe fb dc 0 ac 0
vrst rst 0 dc {vlogic}
xi1 in fb vcm hi out1 ib1 bat 0 integ1
vi2 out1 in2 dc 0
xi2 in2 hi rst v2 ib2 bat 0 integ2
xcw_v1 out1 0 cparasitic C=15f
xcw_v2 v2 0 cparasitic C=65f
xcw_fb fbe 0 cparasitic C=60f

* Force the input and the output of integ2, open otherwise
rforce1 out1 force1 1e12
vforce1 force1 0 dc {vlogic/2}
rforce2 v2 force2 1e12
vforce2 force2 0 dc {vlogic/2}

* AVERAGED PWM STAGE
* Closes the outer loop at DC only, through a 0.16 Hz low-pass
esense sense 0 v2 0 1
rlp sense lp 1meg
clp lp 0 1u
bpwm fbe 0 v = v(bat)*min(max(0.5 + ({vlogic/2} - v(lp))/0.3, 0), 1)

.save v(in2) v(v2) v(out1) v(xi2.sum) v(xi2.vref) v(bat) v(hi) i(vi2) i(vforce2)

.control
set num_threads=1

* REFERENCE
op
let ratio = v(xi2.vref)/v(hi)
let vout_op = v(v2)
let vref = v(xi2.vref)
echo "int2_ref_ratio = $&ratio"
echo "int2_vout_op = $&vout_op"
set vout_op = "$&vout_op"
set vref = "$&vref"
let vref_lo = vref - step
let vref_hi = vref + step
set vref_lo = "$&vref_lo"
set vref_hi = "$&vref_hi"

* SERIES RESISTOR
* With integ2 in reset, its OTA follows its reference and takes R2's current. The input is forced
* to two levels, so that leakage and offset cancel.
alter vrst dc = 0
alter rforce1 = 1
alter vforce1 dc = $vref_lo
op
let d2 = v(in2) - v(xi2.sum)
let i2 = i(vi2)
set d2_lo = "$&d2"
set i2_lo = "$&i2"
alter vforce1 dc = $vref_hi
op
let r2 = (v(in2) - v(xi2.sum) - $d2_lo)/(i(vi2) - $i2_lo)
echo "r2 = $&r2"
set r2 = "$&r2"
alter vrst dc = $&logic
alter rforce1 = 1e12

* OTA GAIN AND CAPACITORS
* The ratio (sum - out)/(in - sum) near the zero gives C2 and Cz (scripts/model.py)
alter vfb acmag = 1
ac dec 10 1 100meg
let a_ota = v(v2)/(v(xi2.vref) - v(xi2.sum))
let a_mag = mag(a_ota)
meas ac a0 find a_mag at=10
echo "int2_a0 = $&a0"
ac lin 1 $&fcap $&fcap
let ratio = (v(xi2.sum) - v(v2))/(v(in2) - v(xi2.sum))
let ratio_re = real(ratio)
let ratio_im = imag(ratio)
echo "int2_cap_hz = $&fcap"
echo "int2_cap_re = $&ratio_re"
echo "int2_cap_im = $&ratio_im"
ac lin 1 $&fframe $&fframe
let gbw = fframe*mag(v(v2)/(v(xi2.vref) - v(xi2.sum)))
echo "int2_gbw = $&gbw"

* BATTERY SENSITIVITY
* Input-referred: the output over the OTA's gain at the same frequency, less its input
ac lin 1 $&fps $&fps
let a_fps = v(v2)/(v(xi2.vref) - v(xi2.sum))
let a_re = real(a_fps)
let a_im = imag(a_fps)
set a_re = "$&a_re"
set a_im = "$&a_im"
alter vfb acmag = 0
alter vbat acmag = 1
ac lin 1 $&fps $&fps
let a_fps = $a_re + j(1)*$a_im
let ps = (v(v2)/a_fps - (v(xi2.vref) - v(xi2.sum)))/v(bat)
let ps_mag = mag(ps)
let ps_re = real(ps)
let ps_im = imag(ps)
let ps_deg = 180/pi*cph(ps)
echo "int2_ps_mag = $&ps_mag"
echo "int2_ps_re = $&ps_re"
echo "int2_ps_im = $&ps_im"
echo "int2_ps_hz = $&fps"
echo "int2_ps_deg = $&ps_deg"
alter vbat acmag = 0

* OUTPUT CURRENT
* The output is held at its operating point and the input is driven 0.2 V off the reference both ways
let vlo = $vref - 0.2
let vhi = $vref + 0.2
set vin_lo = "$&vlo"
set vin_hi = "$&vhi"
alter rforce2 = 1
alter vforce2 dc = $vout_op
alter rforce1 = 1
alter vforce1 dc = $vin_lo
op
let iout = i(vforce2)
set iout_source = "$&iout"
alter vforce1 dc = $vin_hi
op
let iout_sink = -i(vforce2)
echo "int2_iout_source = $iout_source"
echo "int2_iout_sink = $&iout_sink"

* OUTPUT SWING
alter rforce2 = 1e12
alter vforce1 dc = $vin_lo
op
let vout = v(v2)
set vout_max = "$&vout"
alter vforce1 dc = $vin_hi
op
let vout_min = v(v2)
echo "int2_vout_max = $vout_max"
echo "int2_vout_min = $&vout_min"
.endc
