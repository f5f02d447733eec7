* BATTERY
* Ramped in 1 us behind its own source resistance and decoupling; vbat is split off through
* an ammeter so that the analog power is measured apart from the bridge.
vbattery battery 0 pwl(0 0 1u {vdd})
rbattery battery pvdd 0.5
* The decoupling capacitor has its ESR, as in ac_loop
cbattery pvdd_esr 0 100n
rbattery_esr pvdd pvdd_esr 50m
vmeas pvdd vbat 0

* Mid-rail from the chip's reference, clean of the battery. The reference runs from the battery,
* so it comes up with the ramp.
vvcm vcm_src 0 pwl(0 0 1u 0.55)
rvcm vcm_src vcm 10k
cvcm vcm 0 10p

* LOGIC RAIL
vlogic vlogic_src 0 {vlogic}
rlogic vlogic_src vlog 0.2
clogic vlog 0 10n

* MODULATOR
* The clock feeds only the modulator, so it is made digital to spare the analog solver 5000 edges.
* It rises every 8 ns, and reset is released 4 ns before a rising edge. Each deck drives en_a and
* gives the reference current into iref.
vclk_rate clk_rate 0 0
aclk clk_rate clk_d clock_125m
.model clock_125m d_osc(cntl_array=[0 1] freq_array=[125e6 125e6] duty_cycle=0.5 init_phase=180
+ rise_delay=1e-12 fall_delay=1e-12)
vrst rst_a 0 pulse(0 {vlogic} {release-4n} 0.2n 0.2n 1 2)
vstep s3_a 0 pulse(0 {vlogic} {step} 0.2n 0.2n 1 2)

* d_cosim takes each vector most significant bit first: {en, rst_n, sample[6:0], clk} and
* {ready, bias_en, hold_n, frame, dir, pwm_n, pwm_p}
aadc [en_a rst_a 0 0 0 s3_a 0 0 0] [en_d rst_d s6_d s5_d s4_d s3_d s2_d s1_d s0_d] logic_in
.model logic_in adc_bridge(in_low={0.4*vlogic} in_high={0.6*vlogic})

adut [en_d rst_d s6_d s5_d s4_d s3_d s2_d s1_d s0_d clk_d] [ready_d bias_en_d hold_d frame_d dir_d pn_d pp_d] modulator
.model modulator d_cosim simulation="$ROOT/build/cosim/pwm_mod_cosim.so"

adac [pp_d pn_d dir_d hold_d bias_en_d ready_d] [pp_a pn_a dir_a hold_a bias_en_a ready] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vlogic} t_rise=0.5n t_fall=0.5n)

* Kit buffers on the logic rail give the modulator's outputs to the driver their real edges and drive
xbpp pwm_p pp_a vlog 0 sg13g2_buf_2
xbpn pwm_n pn_a vlog 0 sg13g2_buf_2
xbdir dir dir_a vlog 0 sg13g2_buf_2
xbhold hold_n hold_a vlog 0 sg13g2_buf_2
xbbias bias_en bias_en_a vlog 0 sg13g2_buf_2

* DRIVER AND RECEIVER
* The integ2 and carrier reference dividers are the driver's only load on the logic rail, and count
* as analog power
vmeas_logic vlog vlog_driver 0
xdrv pwm_p pwm_n dir hold_n bias_en vlog_driver vcm iref 0 outp outn vbat pvdd 0 0 driver
* Receiver with the pad, wiring and winding capacitance of each terminal. Without it the dead-time
* swing that the inductor forces onto the body diodes stops the transient with a timestep too small.
rrec outp rec_l 32
lrec rec_l outn 100u
crecp outp 0 10p
crecn outn 0 10p

.save v(outp) v(outn) v(pvdd) v(vbat) i(vmeas) v(vlog_driver) i(vmeas_logic) i(lrec)
.save v(xdrv.xhp.xleg.pgate) v(xdrv.xhp.xleg.ngate) v(xdrv.xhn.xleg.pgate) v(xdrv.xhn.xleg.ngate)
.save v(xdrv.xhp.v1) v(xdrv.xhn.v1)
.save v(en_a) v(s3_a) v(hold_n) v(bias_en) v(ready)
