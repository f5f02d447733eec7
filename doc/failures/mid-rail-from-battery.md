# Mid-rail from the battery

Until this change `vcm` was half the battery, from 2 x 20 kohm with 10 pF. Each leg's loop holds its output average at 1.6 `vcm` minus 0.6 times the input average, so each leg followed 0.8 of the battery ripple and passed it at about -1.9 dB. The differential figure of 40 to 57 dB was the residue of two nearly equal responses, and it moved with anything that told the legs apart:

- 57.1 dB on the schematic and 40.0 dB with integ1 extracted at slow_cold, with frame duties that agreed within 0.0006;
- 40.0 and 39.2 dB for the same netlists in two configurations, which only put the cells in another order;
- 34.3 dB in one mismatch sample at slow_hot, against 42.9 dB without mismatch;
- 53.7 dB from `ac_loop`, 54.8 dB from the model and 46.8 dB from the whole driver switching with ripple, all at typ.

`ac_loop`'s element then took how each leg's effective triangle follows the battery from ripple slopes 50 ns ahead of comparator crossings that sit about 30 ns after an input edge, in two frames 50 mV of battery apart. That term changed sign between the schematic and the extracted integ1, and set the differential figure (`psrr-slow-margin.md`, `model-psrr-agreement.md`).

## Fix

`vcm` is now a clean 0.55 V from the chip's reference, modelled in every bench as a 0.55 V source behind 10 kohm with 10 pF. In the whole-circuit benches the source ramps with the battery, since the reference runs from it. With the output common mode fixed near 0.52 V, each leg rejects the ripple by its own loop gain: 37 to 47 dB a leg at the four corners in `ac_loop` with integ1 extracted. The differential figure is now the difference of two small residues, set by the legs' duties (supply term D of each leg's PWM stage).

With the legs no longer following the battery, `ac_loop`'s element is the averaged stage of the specification: gain VBAT over the triangle's measured height, supply term D, and the triangle's centre from the carrier on transistors inside the `.ac` deck, so that the carrier's supply path keeps the pole of Rdc and Ctri. Its long switching run of both half-loops is gone, and with it rows duty_settled, edge_factor_low and edge_factor_high, which judged that run's frames. A short run of the carrier gives the triangle's height (row tri_settled).

The supply rejection at slow_hot under mismatch, 10 samples, now reads 44.9 to 45.8 dB (run X, the CI run of commit 14036c0, integ1 extracted, the other cells schematic).

## Start-up with the clean mid-rail

A first `tran` run with the 0.55 V source present from t = 0 gave each leg three edges in the first frame at fast_cold (a pulse from 1.26 to 1.98 us ahead of the regular one), so row limit_cycles read 2. The source now ramps with the battery, as a reference powered from it does, and the same run gives no extra edge (start 3.56 us).
