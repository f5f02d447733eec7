.subckt driver pwm_p pwm_n dir hold_n bias_en vlogic vcm iref bias_ext outp outn vbat pvdd vss pvss

* BIAS
xbias iref bias_ext bias_en ib_p1 ib_p2 ib_pc ib_n1 ib_n2 ib_nc ib_car vbat vss bias

* CARRIER
xcar dir hold_n vlogic tri ib_car vbat vss carrier

* HALF-LOOPS
xhp pwm_p hold_n vcm vlogic tri outp ib_p1 ib_p2 ib_pc vbat pvdd vss pvss half_loop
xhn pwm_n hold_n vcm vlogic tri outn ib_n1 ib_n2 ib_nc vbat pvdd vss pvss half_loop

* WIRE LOADS
* tri is routed to both comparators
xcw_tri tri vss cparasitic C=40f
xcw_vcm vcm vss cparasitic C=30f
* hold_n runs to both half-loops and the carrier
xcw_hold hold_n vss cparasitic C=30f
xcw_en bias_en vss cparasitic C=10f

.ends driver
