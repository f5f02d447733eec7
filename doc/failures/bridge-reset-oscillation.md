# Bridge oscillating under a held reset

While `rst_n` is low the modulator holds both input pulses low and the carrier holds `tri` at its centre, so the bridge should stay still. With the first cells it did not. Nothing reset the integrators or the comparators, so each half-loop kept regulating with its input held at zero. The loop then drives the output to the level that balances the input at `vcm`, a duty of (1 + Rfb/Rin)/2 = 0.8, and with a steady triangle it switches at a rate set by the comparator's hysteresis and the loop filter.

In a whole-circuit run at typ with reset held for the whole 11 us (schematic netlists of the cells before the fix), both legs fell at 1.24 us and then switched together at 373 kHz for one period and 426 to 441 kHz after, at 81 to 84% duty. Each leg made 9 edges between 1 and 11 us. The legs moved together, so the receiver saw almost no differential voltage, but the bridge switched through the whole reset and any mismatch between the half-loops would have reached the receiver.

We added reset switches across the integrating capacitors of integ1 and integ2, and `pwm_comp` now holds its leg low while `rst_n` is low. Its reset input acts on the squaring stage ahead of the interlock, so the PMOS switch turns off before the NMOS switch comes on. `tran_reset` holds reset for 4 us after the battery ramp and now counts no edge on either leg at typ or fast_cold, with the receiver current below 0.1 pA (row reset_edges).

The figures here come from simulations of the schematic netlists, not from the model or an extracted layout.
