# Switching runs stopped with "timestep too small"

The switching run of `ac_loop` stopped in 2 of its 10 mismatch samples at typ (samples 1 and 8, at 7.4 us and 3.3 us, "trouble with node svcm"), and in trial runs at slow_hot. Every stop came while a leg was in its dead time.

The bench fed the half-loops from an ideal battery and loaded them with the receiver alone, 32 ohm and 100 uH. During the dead time the inductor forces the receiver current into whichever body diode is free, and the output node, which held only 60 fF of wire, jumped past the rail in a fraction of a nanosecond. The step control gave up there. A battery with source resistance alone (0.5 ohm with 100 nF, as in `tran`) moved the stop to a later edge (12.7 us at slow_hot, "trouble with node sbat").

Fix:
- The bench battery has 0.5 ohm and 100 nF, as the whole-circuit benches have.
- Each receiver terminal carries 10 pF to ground for the pad, the wiring and the winding. With it, sample 8 and the slow_hot trial ran through. The same load is in `tran`, `tran_reset` and `dead_time`.
- A switching run that ends before its stop time makes `ac_loop` quit with an error, so no figure is printed from the values that ngspice keeps after a failed measure. Before this, the two stopped samples printed offsets below 0.1 uV and a supply rejection of 9.5 dB from the deck's defaults.

Runs: `signoff sim signoff/fosdriveloop.toml ac_loop --corner typ` (samples 1 and 8) and trial decks at slow_hot, on the schematic netlists.
