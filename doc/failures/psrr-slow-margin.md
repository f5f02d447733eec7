# Supply rejection at the edge of its limit at slow corners

With Ctri = 13.7 pF, the `signoff run` after the mid-rail change gave a supply rejection of 37.9 dB at slow_hot and 38.1 dB at slow_cold against the limit of 38 dB. The typical corner gave 42.6 dB.

`ac_loop` at slow_hot measured a triangle of 253 mV but effective triangles of 343 mV (leg P) and 322 mV (leg N). The integ2 ripple at the comparator is steep next to the triangle's slope, so the ripple factor takes 2.5 to 3 dB of PWM gain, as the plan warned.

We raised Ctri to 19.2 pF (14 units of 1.37 pF), which lowers the triangle by 1.4 times and raises the loop gain in the audio band. In `ac_loop` the rejection became 39.4 dB at slow_hot, 39.2 dB at slow_cold and 48.2 dB at fast_cold. The loop phase margin rose to 53.6 to 56.2 degrees, because the crossover moved up toward the zero's lead. The ripple factor grows as the triangle gets flatter, so a still larger Ctri buys less.
