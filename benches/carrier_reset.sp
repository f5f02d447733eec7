Carrier reset and release, centre of tri after each release

* SUPPLIES AND BIAS
Vbat vbat 0 {vdd}
Vlogic vlogic 0 {vlogic}
Iib vbat ib 1u
Rib vbat ib 10meg

* MODULATOR OUTPUTS THROUGH KIT BUFFERS
* dir stays high through each reset and for 0.512 us after release, as the count resumes at 64.
Vdir dir_in 0 pwl(0 {vlogic}
+ 1.512u {vlogic} 1.513u 0
+ 2.536u 0 2.537u {vlogic}
+ 3.560u {vlogic} 3.561u 0
+ 4.584u 0 4.585u {vlogic}
+ 5.608u {vlogic} 5.609u 0
+ 6.632u 0 6.633u {vlogic}
+ 7.656u {vlogic} 7.657u 0
+ 8.680u 0 8.681u {vlogic}
+ 11.512u {vlogic} 11.513u 0
+ 12.536u 0 12.537u {vlogic}
+ 13.560u {vlogic} 13.561u 0)
Vrst rst_in 0 pwl(0 0
+ 1.000u 0 1.001u {vlogic}
+ 9.000u {vlogic} 9.001u 0
+ 11.000u 0 11.001u {vlogic})
Xbufdir dir dir_in vlogic 0 sg13g2_buf_2
Xbufrst rst_n rst_in vlogic 0 sg13g2_buf_2

* CARRIER WITH BOTH COMPARATOR INPUTS AS LOAD
Xcarrier dir rst_n vlogic tri ib vbat 0 carrier
XCL1 tri 0 cparasitic C=50f
XCL2 tri 0 cparasitic C=50f

.save v(tri)

.control
set num_threads=1
tran 2n 13.6u

* Frames run between top turning points after each release (1.512 and 11.512 us). The steady frame
* ends at the last bottom turning point before the second reset.
meas tran first_mean avg v(tri) from=1.512u to=3.560u
meas tran second_mean avg v(tri) from=11.512u to=13.560u
meas tran steady_mean avg v(tri) from=6.632u to=8.680u
meas tran steady_max max v(tri) from=6.632u to=8.680u
meas tran steady_min min v(tri) from=6.632u to=8.680u
meas tran reset_level avg v(tri) from=10.0u to=11.0u

let first_error = abs(first_mean - steady_mean)
let second_error = abs(second_mean - steady_mean)
let centre_error_mv = 1000*max(first_error, second_error)
let tri_pp_mv = 1000*(steady_max - steady_min)
print centre_error_mv tri_pp_mv
.endc
.end
