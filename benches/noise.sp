noise: differential output noise of the loop at idle code, 20 Hz to 20 kHz, estimate from .noise

* ngspice has no periodic noise analysis, so the PWM stage is the averaged element of ac_loop and the
* figure is the noise of the integrators, their resistors and the bias, shaped by the closed loop.
* Loop gain in the audio band is above 30 dB, so the nominal triangle serves here in place of the
* measured one.

.param vtri0={vlogic/2*1.024u/(150k*19.18p)}
.param vtc={vlogic/2}

* SUPPLIES
vabat abat 0 {vdd}
* Mid-rail from the chip's reference, clean of the battery
vavcm avcm_src 0 0.55
ravcm avcm_src avcm 10k
cavcm avcm 0 10p
vahi ahi 0 {vlogic}
xabias 0 0 abat aib_p1 aib_p2 aib_n1 aib_n2 0 0 0 abat 0 bias

* IDLE INPUT
vainp ainp_src 0 dc {vlogic/2} ac 1
vainn ainn_src 0 dc {vlogic/2}
rainp ainp_src ainp 300
rainn ainn_src ainn 300

* LOOP FILTERS
xa1p ainp aoutp avcm ahi av1p aib_p1 abat 0 integ1
xa2p av1p ahi ahi av2p aib_p2 abat 0 integ2
xa1n ainn aoutn avcm ahi av1n aib_n1 abat 0 integ1
xa2n av1n ahi ahi av2n aib_n2 abat 0 integ2
xacw_v2p av2p 0 cparasitic C=65f
xacw_v2n av2n 0 cparasitic C=65f

* AVERAGED PWM ELEMENTS
* The duty is held within 0 to 1, as a comparator's is. Without the limit, source stepping drives the
* elements far beyond the rails and the operating point falls back to a transient.
bep aep 0 v = v(abat)*min(max(0.5 + (vtc - v(av2p))/vtri0, 0), 1)
ben aen 0 v = v(abat)*min(max(0.5 + (vtc - v(av2n))/vtri0, 0), 1)
raronp aep aoutp 1
raronn aen aoutn 1
rarec aoutp arec_l 32
larec arec_l aoutn 100u

.control
set num_threads=1
noise v(aoutp,aoutn) vainp dec 20 20 20k
setplot noise2
let out_uvrms = onoise_total*1e6
echo "out_uvrms = $&out_uvrms"
.endc

.end
