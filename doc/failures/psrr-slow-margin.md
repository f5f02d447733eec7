# Supply rejection short of its limit at slow corners

The specification asks for 38 dB of supply rejection at 10 kHz at every corner. The first landing gave 44.3 dB at typ and 46.1 dB at fast_cold, but only 37.4 dB at slow_cold and 36.7 dB at slow_hot, with crossovers of 70 to 230 kHz across legs and corners. Those slow-corner figures later turned out to come from an unsettled switching frame (design review finding 23).

At slow_hot the effective triangle of leg P read 400 mV against a triangle of 226 mV. At the 75% code the output edges of leg P fall within a few tens of nanoseconds of its input edges at the slow corners. Each input edge kicks integ1's OTA, the kick passes to the comparator through Cz, and the edge's ripple factor rose to 2.5.

## Attempts

1. Ctri raised from 13.7 pF to 19.2 pF (14 units), kept. A smaller triangle raises the PWM gain, by about 1.4 dB at slow_hot, because the ripple term of the effective triangle does not scale with it. The phase margin rose to 52 to 56 degrees.
2. Ctri raised further to 27.4 pF (20 units), not kept. `ac_loop` read 36.5 dB at slow_cold and 29.4 dB at slow_hot, leg P's switching run was no longer settled, and the run stopped with "timestep too small" at fast_cold.
3. The ripple at integ2's output cut against the triangle's slope. Four trials were run at slow_hot first, then the chosen one at every corner.
   - C1 raised 1.5 times (units of 37.01 um) with C2 cut to 8 units, so that the loop gain stayed the same. 36.5 dB, and the edge factors (2.47, 1.42, 1.67, 1.20) did not move. At a fixed loop gain the ripple that reaches integ2 through Cz is set by the crossover, not by C1.
   - The zero moved up (Cz of 3 units, C2 of 9) and the loop gain raised (C2 of 9 units). Both runs stopped with "timestep too small" in the bench as it then was and gave no figure (finding 25).
   - An input filter in integ1, two C1 units from the middle of Rin to ground (2.75 pF, about 100 ns). Chosen. The edge factors fell to 0.90 to 1.29 at typ and slow_hot, leg N's limit cycle at the slow corners went away, and the crossovers moved to 105 to 132 kHz with 59 to 61 degrees of phase margin. slow_hot then read 37.8 dB and typ 51.1 dB.
   - With the factors near 1 there was room for more loop gain. C2 cut from 12 to 9 units raises it by 2.5 dB at every frequency: slow_hot 41.1 dB with 63 degrees, fast_cold 56.2 dB with 59 degrees. The zero moved up instead (Cz of 3 units with C2 of 9) gave 42.3 dB at slow_hot but only 49 degrees at fast_cold, and its slow_hot run had not settled within 0.5%, so the loop-gain change was kept.

The figures of attempt 3 come from `signoff sim signoff/fosdriveloop.toml ac_loop --corner C --samples 0 --schematic` on trial copies of the tree, with the bench as it stood at each trial, on the schematic netlists. The README gives the figures of the kept design at every corner.

## Under mismatch

Row psrr_10k_mismatch holds supply rejection to 38 dB in 10 mismatch samples at slow_hot. In the CI run of the command bench (integ1 extracted, the other cells from their schematics) the samples read 34.3 to 64.1 dB, with 42.9 dB at slow_hot without mismatch. Each leg passes the battery ripple at about -1.9 dB (`psrr_leg_p_db`, `psrr_leg_n_db`), because the mid-rail is half the battery, so the differential figure is the residue of two nearly equal responses.

The two samples below 38 dB are the two in which leg P's effective triangle moves most with the battery: it falls by 14.7% (sample 4, 34.3 dB) and 10.9% (sample 8, 36.7 dB) for the 50 mV, `element_dvtrip` of -0.86 and -0.60 V/V, against -0.06 to -0.14 V/V in six of the other eight and -0.14 V/V (2.7%) without mismatch. In those two samples leg P's effective triangle at the nominal battery is also the largest (294 and 275 mV against 251 mV without mismatch). Leg P's own rejection there drops to 1.77 and 1.83 dB while leg N's stays at 1.97 dB. The offsets of the same samples (-1.96 and -0.85 mV) are the two largest negative ones of the ten; which device's mismatch moves both figures was not looked into.

The three attempts above are the ones that bear on this term: each changed the triangle or the ripple against it at the comparator, which set how the effective triangle follows the battery. None of them was made for the mismatch row, and no fourth attempt has been made. The design choice that sets the sensitivity is the mid-rail at half the battery, which centres both legs for full scale at 1.1 V; a mid-rail from the regulated logic rail would take the common-mode ripple out of each leg, at the cost of full-scale range at the lowest battery.

## With the clean mid-rail

With `vcm` a clean 0.55 V (`mid-rail-from-battery.md`) each leg rejects the ripple by its own loop gain, and the 10 samples at slow_hot read 44.9 to 45.8 dB in run X (`signoff sim signoff/fosdriveloop.toml ac_loop --corner slow_hot`, integ1 extracted, the other cells schematic), against 45.3 dB without mismatch. Row psrr_10k_mismatch is met, and the slow corners read 45.2 and 45.3 dB.
