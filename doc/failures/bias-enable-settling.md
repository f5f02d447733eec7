# Bias settling after en

The bias cell starts within 4 ns of `en` rising, but its outputs then take about 0.7 us to come within 5 % of their final current at slow_cold. With the battery up and `start` precharged, the kick device pulls `vp` far down, each output overshoots to 5 to 16 times its final current (16 uA into the OTAs of the driver), and the current falls back as about 1/t while `vp`, with 1.2 pF of PMOS gate on it, recovers through the diode M4. Near the operating point the core settles with a time constant of about 0.18 us.

In `bias_enable` at slow_cold (seven 8/8 um diode loads) the 5 % settling read 0.699 us with the kick path's switch MEK at 2/0.13 um, 0.699 us at 0.5/4 um, 0.748 us at 0.15/10 um and 0.766 us at 0.15/40 um. A weaker kick delays the start (27 ns, 0.21 us and 0.75 us to 90 %) and lowers the overshoot, but the last 5 % is the core's own approach and does not move. We kept MEK at 2/0.13 um, which also keeps the start after a two-clock off at 4 ns.

N_BIAS is sized from the whole driver's settling in `enable`, which also counts the OTA outputs in hold.

The figures here come from simulations of the schematic netlists, not from the model or an extracted layout.
