switching: whole driver on transistors at a static code, with or without battery ripple

.include $ROOT/spice/half_loop.spice
.include $ROOT/spice/driver.spice

* KLU's pivoting carries the comparator transitions where the default solver stopped
.options klu

.param frame=2.048u
.param code=96
.param ripple=0.05
.param period_frames=48
.param settle_frames=10
.param frames=96
.param dinp={code/128}
.param fripple={1/(period_frames*frame)}
.param tstop={1.512u+(settle_frames+frames)*frame+20n}
* scripts/switching.py sets the largest step of each attempt, 1.5 ns first as tran; a run that
* stops at pvdd is made again with another step (doc/failures/switching-run-timestep.md)
.param maxstep=1.5n
.csparam tstop={tstop}
.csparam maxstep={maxstep}

* BATTERY
* Ramped in 1 us, with the ripple in series from the start, behind the source resistance and
* decoupling of the other switching benches
vbattery battery 0 pwl(0 0 1u {vdd})
vripple battery_rippled battery sin(0 {ripple} {fripple} 0)
rbattery battery_rippled pvdd 0.5
* The decoupling capacitor has its ESR, as in ac_loop
cbattery pvdd_esr 0 100n
rbattery_esr pvdd pvdd_esr 50m

* Mid-rail from the chip's reference, clean of the battery, coming up with the battery's ramp
vvcm vcm_src 0 pwl(0 0 1u 0.55)
rvcm vcm_src vcm 10k
cvcm vcm 0 10p

* LOGIC RAIL AND BENCH BIAS
vlogic vlogic_src 0 {vlogic}
rlogic vlogic_src vlog 0.2
clogic vlog 0 10n
iref pvdd iref 1u

* MODULATOR PULSES
* Hold to 1.0 us. The count resumes at 64 counting up, so the top turning points (dir falling)
* are at 1.512 us and every frame after, and both input pulses are centred on them. The pulse
* trains are gated by hold_n, because the modulator plays no pulses in hold and its first pulse
* after release starts with the release. bias_en is high from the start, so the bias starts with
* the battery's ramp.
vhold hold_src 0 pulse(0 {vlogic} 1u 1n 1n 1 2)
vdir dir_src 0 pulse({vlogic} 0 1.512u 1n 1n {frame/2-1n} {frame})
vpp pp_src 0 pulse(0 {vlogic} {1.512u-dinp*frame/2} 1n 1n {dinp*frame-1n} {frame})
vpn pn_src 0 pulse(0 {vlogic} {1.512u-(1-dinp)*frame/2} 1n 1n {(1-dinp)*frame-1n} {frame})
xbhold hold_n hold_src vlog 0 sg13g2_buf_2
xben bias_en vlog vlog 0 sg13g2_buf_2
xbdir dir dir_src vlog 0 sg13g2_buf_2
xbpp pwm_p pp_src hold_src vlog 0 sg13g2_and2_2
xbpn pwm_n pn_src hold_src vlog 0 sg13g2_and2_2

* DRIVER AND RECEIVER
xdrv pwm_p pwm_n dir hold_n bias_en vlog vcm iref 0 outp outn pvdd pvdd 0 0 driver
rrec outp rec_l 32
lrec rec_l outn 100u
crecp outp 0 10p
crecn outn 0 10p

.save v(outp) v(outn) v(pvdd)

.control
set num_threads=1
tran 0.5n $&tstop 0 $&maxstep

* How far short of its stop time the run ended, so that no figure is taken from a run cut short
let run_short = tstop - time[length(time) - 1]
echo "run_short = $&run_short"

set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata switching.dat v(outp) v(outn) v(pvdd)
.endc

.end
