* model_carrier: the carrier integrator with both comparators as its load, for the loop model's parameters

.param fps={125e6/(48*256)}
.param fcap=10k
.param fframe=488.28125k
.param step=0.02
.csparam fps={fps}
.csparam fcap={fcap}
.csparam fframe={fframe}
.csparam step={step}
.csparam logic={vlogic}

* SUPPLIES
vbat bat 0 dc {vdd} ac 0
vhi hi 0 dc {vlogic}
xbias 0 0 bat 0 0 0 0 0 0 ibc bat 0 bias

* CARRIER
* dir comes through the modulator buffer's output resistance, held at its average here
vdir dir_src 0 dc {vlogic/2} ac 0
rdir dir_src dir 300
vrst rst 0 dc {vlogic}
xcar dir rst hi tri ibc bat 0 carrier
xcl_p tri 0 cparasitic C=65f
xcl_n tri 0 cparasitic C=65f

* Forces the output for the output current, open otherwise
rforce tri force 1e12
vforce force 0 dc {vlogic/2}

.save v(dir) v(tri) v(xcar.sum) v(xcar.mid) v(bat) v(hi) i(vdir) i(vforce)

.control
set num_threads=1

* REFERENCE
op
let ratio = v(xcar.mid)/v(hi)
let vout_op = v(tri)
echo "car_ref_ratio = $&ratio"
echo "car_vout_op = $&vout_op"
set vout_op = "$&vout_op"

* INPUT RESISTOR
* In reset the OTA follows its reference, and dir is taken to both logic levels as in operation
alter vrst dc = 0
alter vdir dc = 0
op
let d = v(dir) - v(xcar.sum)
let i = -i(vdir)
set d_lo = "$&d"
set i_lo = "$&i"
alter vdir dc = $&logic
op
let rtri = (v(dir) - v(xcar.sum) - $d_lo)/(-i(vdir) - $i_lo)
echo "rtri = $&rtri"
set rtri = "$&rtri"

* DC RESISTOR
* Out of reset, Rdc alone closes the loop at DC, and dir is moved by step either side of its average
alter vrst dc = $&logic
let vdir_lo = logic/2 - step
let vdir_hi = logic/2 + step
set vdir_lo = "$&vdir_lo"
set vdir_hi = "$&vdir_hi"
alter vdir dc = $vdir_lo
op
let d = v(xcar.sum) - v(tri)
let i = -i(vdir)
set d_lo = "$&d"
set i_lo = "$&i"
alter vdir dc = $vdir_hi
op
let rdc = (v(xcar.sum) - v(tri) - $d_lo)/(-i(vdir) - $i_lo)
echo "rdc = $&rdc"
set rdc = "$&rdc"
let vdir0 = logic/2
alter vdir dc = $&vdir0

* OTA GAIN AND CAPACITOR
* Rtri's current, less Rdc's, charges Ctri
alter vdir acmag = 1
ac dec 10 1 100meg
let a_ota = v(tri)/(v(xcar.mid) - v(xcar.sum))
let a_mag = mag(a_ota)
meas ac a0 find a_mag at=10
echo "car_a0 = $&a0"
ac lin 1 $&fcap $&fcap
let itri = (v(dir) - v(xcar.sum))/$rtri - (v(xcar.sum) - v(tri))/$rdc
let ctri = real(itri/(2*pi*fcap*j(1)*(v(xcar.sum) - v(tri))))
echo "ctri = $&ctri"
ac lin 1 $&fframe $&fframe
let gbw = fframe*mag(v(tri)/(v(xcar.mid) - v(xcar.sum)))
echo "car_gbw = $&gbw"

* BATTERY SENSITIVITY
* Input-referred: the output over the OTA's gain at the same frequency, less its input
ac lin 1 $&fps $&fps
let a_fps = v(tri)/(v(xcar.mid) - v(xcar.sum))
let a_re = real(a_fps)
let a_im = imag(a_fps)
set a_re = "$&a_re"
set a_im = "$&a_im"
alter vdir acmag = 0
alter vbat acmag = 1
ac lin 1 $&fps $&fps
let a_fps = $a_re + j(1)*$a_im
let ps = (v(tri)/a_fps - (v(xcar.mid) - v(xcar.sum)))/v(bat)
let ps_mag = mag(ps)
let ps_re = real(ps)
let ps_im = imag(ps)
let ps_deg = 180/pi*cph(ps)
echo "car_ps_mag = $&ps_mag"
echo "car_ps_re = $&ps_re"
echo "car_ps_im = $&ps_im"
echo "car_ps_hz = $&fps"
echo "car_ps_deg = $&ps_deg"
alter vbat acmag = 0

* OUTPUT CURRENT
* The output is held at its operating point and dir is taken to either logic level
alter rforce = 1
alter vforce dc = $vout_op
alter vdir dc = 0
op
let iout = i(vforce)
set iout_source = "$&iout"
alter vdir dc = $&logic
op
let iout_sink = -i(vforce)
echo "car_iout_source = $iout_source"
echo "car_iout_sink = $&iout_sink"

* OUTPUT SWING
alter rforce = 1e12
alter vdir dc = 0
op
let vout = v(tri)
set vout_max = "$&vout"
alter vdir dc = $&logic
op
let vout_min = v(tri)
echo "car_vout_max = $vout_max"
echo "car_vout_min = $&vout_min"
.endc
