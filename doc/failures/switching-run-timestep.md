# Switching runs stopped with "timestep too small"

The switching run of `ac_loop` stopped in 2 of its 10 mismatch samples at typ (samples 1 and 8, at 7.4 us and 3.3 us, "trouble with node svcm"), and trial runs stopped the same way at every corner. The two stopped samples printed offsets below 0.1 uV and a supply rejection of 9.5 dB from the values that ngspice keeps after a failed measure.

Every stop that was looked at closely (runs saved from a few nanoseconds before the stop) came while a PWM comparator regenerated through its hysteresis, with the node named in the message being the largest capacitor on the supply: the mid-rail's 10 pF with an ideal battery, the battery's 100 nF once the battery had a source resistance. Several things were wrong with the bench at once, and each change below cleared some of the stops:

- The bench battery was ideal. It now has 0.5 ohm and a 100 nF decoupling capacitor with 50 mohm of ESR, in every switching bench. With the capacitor placed straight on the supply node one run stopped in a comparator transition; with its ESR that run went through.
- The receiver was 32 ohm and 100 uH alone, so in each dead time the inductor forced the output past a rail within a fraction of a nanosecond. Each receiver terminal now carries 10 pF for the pad, the wiring and the winding.
- The averaged loop of `ac_loop` ran through the switching transient as well, a loop with a DC gain above 10^6 and duty limits. Its sources are now off in the transient.
- Twenty inner nets of `pwm_comp` (the hysteresis nodes among them) had no estimated wire load. Each now has 2 fF.
- The analog blocks of `ac_loop` take the battery through a branch of their own (0.5 ohm, 10 nF with its ESR), as their pins do, so that the bridge's current edges do not reach the comparators' supply through one shared bench node. Before this, about one run in five of the mismatch samples still stopped in a comparator transition, and the node named was always the shared battery node.
- The switching runs use the 0.5 ns print step and 2 ns largest step of `tran`, and the options add `abstol=1e-10 vntol=1e-5 chgtol=1e-13 itl4=100 rshunt=1e9 pivtol=1e-15 pivrel=1e-5`.

Still open: with all of the above, about one `ac_loop` run in ten still stopped in the CI runs made while closing this work (nominal runs at fast_cold and slow_cold, and mismatch samples at typ), every time at the bridge's battery node. Trapezoidal integration, KLU alone and a larger `rshunt` each carried the one failing point they were tried on and stopped elsewhere. The whole-circuit `tran` bench, whose modulator runs through d_cosim with a clock event every 4 ns, has not stopped in any run so far. The last change gives `ac_loop`'s switching runs more of the conditions of `tran`: the logic rail behind 0.2 ohm and 10 nF, and 1 uA into the bias cell's `iref`. Time marks every 2 ns, as the modulator's clock events give `tran`, were tried as well. None of eight runs had stopped after 17 minutes, but none had finished its first switching run either, more than four times slower than before, so the marks were taken out again. Neither change is shown to mend the stops. A bench that retries a stopped run with a smaller largest step, as a command bench whose log holds only the run that went through, is the fallback.

A switching run that ends before its stop time now makes `ac_loop` quit with an error, so no figure is printed from stale values.

## What mends it

A CI run of the whole configuration lost `ac_loop` at fast_cold to a stop at 12.29 us, and the same deck stopped at the same time point here, so the stop repeats exactly for one netlist and one set of options. Cut-down decks of that run (the switching half alone up to 12.5 us, fast_cold, schematic netlists) gave:

| change | result | run time to 12.3 us |
|---|---|---|
| none (print step 0.5 ns, largest step 2 ns, averaged loop in the netlist) | stopped at 12.29 us | 204 s |
| averaged loop taken out of the netlist | stopped at 12.29 us | 147 s |
| largest step 1 ns | went through | 166 s |
| largest step 3 ns or 4 ns | went through | 129 s, 128 s |
| print step 2 ns | went through | 134 s |

The averaged loop had no part in the stop but cost 28% of the run time. The stop depends on the sequence of time points, not on the circuit: any of several step settings carries the same transition, and the frame duties of the runs that went through agree within 0.0003.

`ac_loop` is now a command bench, `scripts/ac_loop.py`. Its switching run (`benches/ac_loop_switching.sp`) holds the two half-loops alone, and measures both battery levels in one transient, 50 mV apart with a step between them. A run that stops in a comparator transition is made again with a largest step of 1.5 ns, 1.25 ns, then 1 ns, and the bench prints `switching_attempts`; a fourth stop, or any other fault of a run, fails the bench. The averaged loop is a deck of its own (`benches/ac_loop_averaged.sp`) that takes the switching run's figures as parameters.

The first CI run of the command bench had the switching deck without KLU and with a print step of 2 ns: 5 of its first 14 switching runs stopped (slow_cold, typ, and typ samples 4, 7 and 8), and each that was made again went through. The same five decks with KLU and a print step of 0.5 ns: four went through, and typ sample 8 stopped at 12.14 us. A 1 nF capacitor straight on the battery node moved that stop to 30.9 us, so it is no cure either, and the deck does not have it. The switching deck now solves with KLU and a print step of 0.5 ns, as the earlier `ac_loop` did, with about one run in ten stopping, and the four largest steps make a lost figure unlikely as long as the stops of one deck at different steps are independent.

`tran_reset` stopped for the first time once the modulator released its reset through a synchroniser, which starts both input pulses two clocks (16 ns) later in the first frame and changes nothing else. At typ with the schematic netlists the deck stopped at 18.34 us, "trouble with node pvdd", 13 us after the release, while the same deck with the earlier RTL went through. With a largest step of 1.5 ns or 1 ns the new RTL went through at typ, and both runs printed the figures of the earlier RTL at 2 ns (reset_start 0.512 us, no held edges, leg duty 0.504, dead time 3.83 ns) in about the same run time. `tran_reset` now runs with a largest step of 1.5 ns. `tran` went through at typ with 2 ns, but at fast_cold it stopped at 12.1 us, again at pvdd, so it runs with 1.5 ns too. At 1.5 ns `tran` went through at all four corners (`signoff sim signoff/fosdriveloop.toml tran --corner C`, integ1 extracted, other cells schematic) and printed the figures of the earlier RTL within the last digit or two (power 227.8 uW at typ against 228.0 uW, settled start 3.56 us, step ratio 0.992 to 1.013). `tran_reset` at 1.5 ns went through at all four corners, with reset_start 0.512 us at typ, 2.56 us at slow_cold and slow_hot and 4.608 us at fast_cold, and no held edges.

`make switching` on commit b836fbe, with the whole-driver deck (`benches/switching.sp`) still at a largest step of 2 ns: the four ripple runs and the four `ac_loop` runs went through, and 5 of the 20 static runs stopped with "timestep too small", trouble with node pvdd (codes 13, 32, 64 and 115 at typ, code 13 at slow_hot, at 1.6 to 36.1 us). The deck now runs with 1.5 ns as `tran` does, and the sweep was made again on commit 819d1e2 (`doc/runs/switching.txt`): the five runs that had stopped went through, and two others that had gone through at 2 ns stopped, codes 13 and 32 at fast_cold at 25.8 and 15.2 us, again at pvdd. Every static run went through at one of the two steps, but no single step carried all 20, so the sweep's runs now retry (below).

## After the clean mid-rail

`ac_loop` no longer runs the half-loops switching. Its short run of the carrier with both comparators as load stopped in 4 of 11 runs at slow_hot (the nominal run and its 10 mismatch samples), at the analog battery branch, when a comparator switched. With KLU, as the other switching decks have it, the run of sample 4 that had stopped twice went through at 2 ns; the retry stays on this run.

The whole-circuit runs met the same stops once `vcm` came from a source of its own: `tran` at typ stopped at 1.63 us with the source present from t = 0, and with the source ramped with the battery `tran` stopped at slow_cold at 17.5 us, all at pvdd with a largest step of 1.5 ns. KLU carried slow_cold and stopped slow_hot at 10.4 us instead, so it was not kept. `tran` and `tran_reset` are now command benches (`scripts/tran_run.py`) that make a stopped run again at 1.25, 1, 1.75, 0.75 and 2 ns and print `tran_attempts` or `tran_reset_attempts`, and every run of `make switching` does the same (`scripts/switching.py`); both take the retry from `scripts/spice_retry.py`. A run that ends before its stop time, or any other fault, still fails the bench, and its waveform file is deleted before each attempt so that no figure can come from a stopped run.
