# Mid-rail network slower than start-up

With `vcm` taken from the battery through 2 x 100 kohm and 100 pF, the switching run of `ac_loop` at typ found `vcm` at 0.056 V when reset was released at 1.0 us. The OTA input pairs were off, integ2 sat near its lower rail, both legs stayed high until 5.3 us and leg P then stayed low for 9 us. The loop had not settled after 14 us.

The network's time constant is 5 us, against a battery ramp of 1 us and a start-up limit of 6 us. We changed the capacitor to 10 pF (0.5 us) in every bench. `vcm` still follows the battery well above 30 kHz, so supply rejection is unchanged. The same run then switched regularly from about 4 us, and the whole-circuit run at typ met its start-up row in the first frame.
