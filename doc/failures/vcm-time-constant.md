# Mid-rail network slower than start-up

With `vcm` taken from the battery through 2 x 100 kohm and 100 pF, the switching run of `ac_loop` at typ found `vcm` at 0.056 V when reset was released at 1.0 us. The OTA input pairs were off, integ2 sat near its lower rail, both legs stayed high until 5.3 us and leg P then stayed low for 9 us. The loop had not settled after 14 us.

The network's time constant is 5 us, against a battery ramp of 1 us and a start-up limit of 6 us. We first changed the capacitor to 10 pF. The same run then switched regularly from about 4 us, and the whole-circuit run at typ met its start-up row in the first frame. At slow_cold and slow_hot, though, `vcm` was still only 0.3 V at release, integ1 ran into its lower rail and each leg gave three edges in the first frame (`tran` printed `extra_edges = 2`).

The four input pairs on `vcm` add some 15 pF of gate capacitance, so a smaller capacitor alone cannot speed the node up. We lowered the divider to 2 x 20 kohm with 10 pF in every bench. The `tran` run at slow_cold then gave no extra edges.

The figures here come from simulations of the schematic netlists, not from the model or an extracted layout.
