# OTA phase margin from a single voltage injection

A single series voltage source at the integ1 OTA output gave 100 degrees of phase margin at typ, while Tian's two-run method on the same deck gave 74 degrees. The Miller OTA's output impedance near 2.5 MHz is comparable with the C1 and Cz load, so voltage injection alone overstates the loop gain. We checked the Tian formula against a known loop (error below 1e-6) and `ota_pm` uses it for all three integrators. A first version of the bench closed the outer loop with an unfiltered averaged PWM element; in one of four mismatch samples at typ the outer and local loops cancelled near 55 kHz and no crossover near the OTA's was found. The PWM element now acts at DC only, through a 0.16 Hz low-pass, and eight samples at typ and slow_hot all pass.

The figures here come from simulations of the schematic netlists, not from the model or an extracted layout.
