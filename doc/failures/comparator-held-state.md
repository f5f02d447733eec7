# Comparator state at hold release

With the OTAs powered down in off, `tran_reset` at typ settled 5.664 us after reset release, two frames later than at slow_cold (3.616 us) and 0.34 us inside the 6 us of row reset_start. The legs' frame duties after release read 0.526, 0.411, 0.429, 0.435, 0.436 and 0.437, and each leg's first edge came 0.94 us after `hold_n` rose. The same run with a 4.1 us bias wait gave the same duties, so the bias was not the cause.

In hold the comparator's inputs are integ2's held output and the held triangle, both at half the logic rail from their own dividers, and they differ by less than the hysteresis (15 mV at typ). The comparator therefore keeps the state that it had when its bias came up, and that state followed from where `o1` and `o2` floated in off. With integ2's output near ground in off, it came up in its leg-low state, and the first pulse after release had to wait for the triangle to cross the hysteresis. Before the power-down, integ2's output floated high in off, the comparator came up in its leg-high state, and the first edge came 7 ns after release (duties 0.405, 0.429, 0.434, 0.436, 0.437, 0.437, settled in the first whole frame).

Fix: MPO1R (0.5/0.5 um) holds `o1` at the battery while `rst_n` is low, so every release starts from the leg-high state, in step with the modulator's first pulse, which also starts at release. It outpulls the 8 uA tail, which it draws only in hold while the bias runs, and with no bias it holds the second stage off. With it, `tran_reset` at typ settles 3.616 us after reset release (first whole frame, duties 0.437 at the end).

The figures here come from simulations with integ1 extracted and the other cells from their schematics, not from the model.
