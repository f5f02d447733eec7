# Bias start-up too slow at fast and hot

`bias_start` at ff, 70 C and 1.1 V, a crossing outside the locked corners, printed start_us = 2.585 against the 2 us limit, while the four locked corners read 0.19 to 0.53 us. The start node was charged only by the tens-of-nA pull-up, which conducts only near the end of the ramp, and the kick then had to pull down about 10 pF of PMOS gate on `vp`. A 5 x 5 um cap_cmim from `vbat` to the start node now lifts it during a fast ramp, the kick device M10 pulls `vp` to ground instead of to `vn`, and the PMOS units shrank from 8/8 um to 4/4 um. The same crossing now reads 0.535 us, and the locked corners reach 90 % of their final current before the battery reaches 90 %.

The figures here come from simulations of the schematic netlists, not from the model or an extracted layout.
