.subckt half_loop pwm hold_n vcm vlogic tri out ib1 ib2 ibc vbat pvdd vss pvss

* LOOP FILTER
xint1 pwm out vcm hold_n v1 ib1 vbat vss integ1
xint2 v1 vlogic hold_n v2 ib2 vbat vss integ2

* PWM STAGE
xcomp tri v2 hold_n gp gn ibc vbat vss pwm_comp
xleg gp gn out pvdd pvss bridge_leg

* WIRE LOADS
* The feedback wire runs from the bridge back to integ1 across the block
xcw_fb out vss cparasitic C=60f
xcw_v1 v1 vss cparasitic C=15f
xcw_v2 v2 vss cparasitic C=15f
xcw_gp gp vss cparasitic C=10f
xcw_gn gn vss cparasitic C=10f

.ends half_loop
