# Supply rejection short of its limit at slow corners

The specification asks for 38 dB of supply rejection at 10 kHz at every corner. The latest `ac_loop` runs give 44.3 dB at typ and 46.1 dB at fast_cold, but only 37.4 dB at slow_cold and 36.7 dB at slow_hot. The row stays open.

At slow_hot `ac_loop` measures a triangle of 226 mV and effective triangles of 400 mV (leg P) and 319 mV (leg N). At the 75% code, leg P's falling edge comes just after its input pulse has gone high again, so the input and output currents through C1 add. integ2's output then moves at about 0.7 times the triangle's slope toward it, and that edge's timing gain falls by 1.7 times. The ripple factor costs about 4.5 dB at the slow corners, where the plan allowed 2.5 dB.

Attempts so far:
- Ctri raised from 13.7 pF to 19.2 pF (14 units). The ripple term of the effective triangle does not scale with the triangle, so a smaller triangle still raises the PWM gain, by about 1.4 dB at slow_hot. It also raised the loop phase margin to 52 to 56 degrees. A larger Ctri would bring the ripple slope close to the triangle's slope, where the comparator can cross more than twice a frame.
- The first readings after this change (39.2 and 39.5 dB) came from a bench whose input pulses sat on the bottom turning point instead of the top. With the pulses placed as the modulator places them, the readings are the ones above.

- Ctri raised further to 27.4 pF (20 units), in a trial that was not kept. `ac_loop` then read 36.5 dB at slow_cold and 29.4 dB at slow_hot, with the leg P switching run no longer settled in its five frames, and its switching transient stopped with "timestep too small" at fast_cold.

Still to try: moving the zero up (a smaller Cz) to cut the ripple that reaches integ2's output, at the cost of phase margin, and a lower triangle slope limit by a faster comparator.

The figures here come from simulations of the schematic netlists, not from the model or an extracted layout.
