Carrier released once and run on until the centre of tri has settled

* SUPPLIES AND BIAS
Vbat vbat 0 {vdd}
Vlogic vlogic 0 {vlogic}
Iib vbat ib 1u
Rib vbat ib 10meg

* MODULATOR OUTPUTS THROUGH KIT BUFFERS
* The same edges as carrier_reset up to its second reset, then dir goes on toggling every 1.024 us
Vdir dir_in 0 pulse({vlogic} 0 1.512u 1n 1n 1.023u 2.048u)
Vrst rst_in 0 pwl(0 0 1.000u 0 1.001u {vlogic})
Xbufdir dir dir_in vlogic 0 sg13g2_buf_2
Xbufrst rst_n rst_in vlogic 0 sg13g2_buf_2

* CARRIER WITH BOTH COMPARATOR INPUTS AS LOAD
Xcarrier dir rst_n vlogic tri ib vbat 0 carrier
XCL1 tri 0 cparasitic C=50f
XCL2 tri 0 cparasitic C=50f

.save v(tri) v(dir) v(xcarrier.mid) v(xcarrier.sum)

.control
set num_threads=1
tran 2n 142u

* Frames run between top turning points, frame k from 1.512 + 2.048k us, and frame 67 ends about five
* times Rdc Ctri after the release. The window from 6.632 to 8.680 us is the one that carrier_reset
* takes as steady.
meas tran held avg v(tri) from=0.5u to=1.0u
meas tran frame0 avg v(tri) from=1.512u to=3.560u
meas tran reset_window avg v(tri) from=6.632u to=8.680u
meas tran frame10 avg v(tri) from=21.992u to=24.040u
meas tran frame20 avg v(tri) from=42.472u to=44.520u
meas tran frame40 avg v(tri) from=83.432u to=85.480u
meas tran frame64 avg v(tri) from=132.584u to=134.632u
meas tran frame67 avg v(tri) from=138.728u to=140.776u
meas tran dir_mean avg v(dir) from=138.728u to=140.776u
meas tran mid_mean avg v(xcarrier.mid) from=138.728u to=140.776u
meas tran sum_mean avg v(xcarrier.sum) from=138.728u to=140.776u

* Row carrier_centre's reading, then each frame against the settled centre
let first_vs_window_mv = 1000*abs(frame0 - reset_window)
let first_vs_settled_mv = 1000*abs(frame0 - frame67)
let window_vs_settled_mv = 1000*abs(reset_window - frame67)
let frame10_vs_settled_mv = 1000*abs(frame10 - frame67)
let frame20_vs_settled_mv = 1000*abs(frame20 - frame67)
let frame40_vs_settled_mv = 1000*abs(frame40 - frame67)
let last_frames_mv = 1000*abs(frame64 - frame67)
let settled_minus_held_mv = 1000*(frame67 - held)
let sum_minus_mid_mv = 1000*(sum_mean - mid_mean)
let sum_minus_dir_mv = 1000*(sum_mean - dir_mean)
print first_vs_window_mv first_vs_settled_mv window_vs_settled_mv frame10_vs_settled_mv
print frame20_vs_settled_mv frame40_vs_settled_mv last_frames_mv
print settled_minus_held_mv sum_minus_mid_mv sum_minus_dir_mv
.endc
.end
