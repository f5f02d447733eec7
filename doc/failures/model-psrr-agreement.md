# Loop model against ac_loop on supply rejection

Row model_psrr holds the loop model's 10 kHz supply rejection within 2 dB of `ac_loop`'s, at every corner. The `model` bench compares the two at 10172.5 Hz (48 frames a period), the model from the continuous output of its switching run and `ac_loop` from its averaged elements. With `ac_loop` as it stands, the CI run of commit 0ca0228 gave (model figures from the loop model, `ac_loop` figures from its schematic netlists with integ1 extracted):

| corner | model | ac_loop | error |
|---|---|---|---|
| typ | 54.8 dB | 53.4 dB | 1.42 dB |
| slow_cold | 43.9 dB | 39.7 dB | 4.18 dB |
| slow_hot | 45.3 dB | 42.6 dB | 2.75 dB |
| fast_cold | 53.9 dB | 56.1 dB | 2.18 dB |

The differential figure is the residue of two common-mode responses of about -1.9 dB each, and in `ac_loop` it rests on how each leg's effective triangle follows the battery, a difference of two switching frames 50 mV apart. A few percent of error in that term moves the figure by several dB (design review finding 27).

## Attempts

All three changed how `ac_loop` measures the effective triangle, because the model takes no triangle height and integrates `dir` through the measured Rtri and Ctri. Attempts 2 and 3 were run with `signoff sim signoff/fosdriveloop.toml model --corner C` on the tree of each attempt, integ1 extracted and the other cells schematic.

1. Peak-to-peak triangle times the ripple factors, each over 50 ns ahead of its crossing. This is the bench as kept, and the table above.
2. The triangle's own slope at each crossing in place of the peak-to-peak height, because the carrier overshoots at each turning point (a carrier-only transient at typ gave 0.268 V peak-to-peak against 0.21 to 0.22 V from its mid-ramp slope). The errors fell to 1.46, 1.49 and 1.11 dB at typ, slow_cold and slow_hot, but `ac_loop` read 65.6 dB at fast_cold against the model's 53.9 dB. At fast_cold the triangle is 13% steeper at leg N's rising crossing than at the other three, and 3.8% steeper again in the frame at the higher battery, so leg N's term moved away from leg P's.
3. Attempt 2 with each slope window ending 10 ns after the leg's last input edge, because at the slow corners leg P's rising crossing comes 31 ns after its input edge and a 50 ns window spans integ1's two currents. The windows fell to 21 ns (slow_hot, leg P) and 10.8 ns (typ, leg N). `ac_loop` then read 43.8 dB at typ and 38.7 dB at slow_hot, errors of 11.0 and 6.7 dB, and at slow_cold a window fell below 10 ns and the bench stopped.

## What the whole driver says

To settle which figure to trust we ran the whole driver on transistors with 50 mV of ripple at 10172.5 Hz and the 75% code, taking the tone from the continuous output over a whole ripple period (`make switching`'s ripple bench, `signoff sim crossings/switching.toml switching_ripple --corner C --at ripple=0.05 --at code=96 --at period_frames=48 --at settle_frames=10 --at frames=48 -j 1`, integ1 extracted, other cells schematic). It read 46.6 dB at typ and 52.8 dB at fast_cold. Attempt 2 was therefore 12.9 dB optimistic at fast_cold, and it was taken out again. The model was within 1.2 dB of the whole driver at fast_cold and 8.2 dB above it at typ. The bench as kept was 6.8 dB above it at typ and 3.4 dB at fast_cold.

The linear element cannot follow a crossing that sits within a few tens of nanoseconds of an input edge, where the comparator's timing gain changes along integ1's settling, nor a triangle whose slope varies along the ramp. The whole-driver switching run takes about 20 minutes a corner and is too long for CI.

Row model_psrr stays in `signoff/pending` with the figures of attempt 1.

## With the clean mid-rail

With `vcm` a clean 0.55 V each leg rejects the ripple by its own loop gain, and `ac_loop`'s element is the specification's: gain VBAT over the triangle's peak-to-peak height from a short run of the carrier, supply term D, and the carrier on transistors in the `.ac` deck (`mid-rail-from-battery.md`). Three attempts on the model followed, each run with `signoff sim signoff/fosdriveloop.toml model --corner C --samples 0 -j 1`, integ1 extracted, the other cells schematic (dB, pair / leg P / leg N):

| corner | whole driver switching, two periods after one | `ac_loop` | attempt 2 | attempt 3, kept |
|---|---|---|---|---|
| typ | 47.6 / 46.0 / 41.3 | 49.07 / 43.71 / 40.20 | 51.66 / 43.97 / 41.37 | 51.48 / 44.33 / 41.51 |
| slow_cold | 44.4 / 43.5 / 38.6 | 44.66 / 41.69 / 37.36 | 47.25 / 42.02 / 38.87 | 48.49 / 42.24 / 39.24 |
| slow_hot | 47.5 / 48.1 / 41.8 | 44.82 / 42.00 / 37.48 | 49.51 / 41.51 / 38.81 | 48.67 / 42.59 / 39.38 |
| fast_cold | 54.3 / 47.7 / 44.8 | 53.82 / 46.70 / 43.82 | 53.42 / 47.20 / 44.50 | 54.73 / 47.24 / 44.62 |

1. The clean mid-rail in the model (`vcm` relaxing to 0.55 V through the bench's 10 kohm and 10 pF), and the OTAs' battery sensitivity measured with that source in their block decks. At typ the pair read 51.79 dB against 49.36 dB, and the loop filters' path 55.9 dB a leg against `ac_loop`'s 47.1 dB: the block decks showed the OTAs' battery sensitivity 92 to 151 degrees from the battery at 10 kHz, and the model took only its part in phase.
2. The part in quadrature as well, as an offset in proportion to the battery's rate of change (`*_ps_rate`). The filters' path then agreed within 0.5 dB, and psrr_error_db read 2.59, 2.59, 4.68 and 0.40 dB.
3. integ1's input filter CF (Rin in two parts with CF from their node to ground, both measured by `model_integ1`). Without it integ1's OTA ran into its current limit at input edges, up to 1800 steps in a ripple run. psrr_error_db read 2.41, 3.83, 3.85 and 0.91 dB, the best figure at typ and fast_cold; attempt 2's is the best at slow_cold.

The legs agree within 1.9 dB at every corner; the pair does not. In diagnostic copies (`doc/model.md`) the largest term left was the triangle's height: the transistor carrier steps by about 30 mV at each `dir` edge, so its peak-to-peak height (0.257 V at typ) exceeds the height of its ramps (0.210 V), which the comparators cross and the model reproduces. With the model's Ctri scaled to `ac_loop`'s height the error fell to 0.79, 1.74, 1.55 and 0.29 dB. We kept the specification's element in `ac_loop` all the same, because the whole driver switching with ripple sides with it: with two ripple periods after one of settling (`doc/runs/switching.txt`) its pair lies within 2 dB of `ac_loop`'s at typ, slow_cold and fast_cold (1.5, 0.6 and 0.2 dB at 10 kHz), 2.4 dB above it at slow_hot, and 1.2 to 4.1 dB under the model's at typ and the slow corners. The ripple at the comparators lowers the switching driver's PWM gain by about as much as the turning-point step lowers the element's, and the model, whose OTAs are one pole each, does not carry that ripple closely enough. Row model_psrr stays pending with the figures of attempt 3.
