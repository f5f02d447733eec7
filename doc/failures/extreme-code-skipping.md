# Skipped pulses at the extreme codes

The loop model showed a period-2 pattern in one leg at the extreme static codes, codes 0 to 13 and 115 to 127 at slow_hot and 0 to 9 and 119 to 127 at slow_cold. The static switching runs of `make switching`, made with the mid-rail at half the battery, gave frame-to-frame duty steps of 0.012 at codes 13 and 115 at slow_hot.

We ran the whole driver on transistors at slow_hot for 24 frames after 6 (`switching_static`, schematic netlists, clean 0.55 V mid-rail). At the low codes leg N carries the short pulse:

| code | leg N duty, last frames | pattern |
|---|---|---|
| 13 | 0.171 | steady, steps below 0.0002 from frame 18 |
| 8 | 0.143 | steady |
| 4 | 0.231, 0.137, 0.114, 0 | period 4 |
| 0 | 0.173, 0.122, 0 | period 3 |

At code 13 the step of 0.007 over frames 6 to 29 is the tail of the start-up, which ends by frame 14. The pattern is real at codes 0 to 4. At fast_cold code 0 is steady at 0.143. The model at slow_hot falls into period 2 at code 13 (0.326 and 0 in turn) from the first frame and holds it for 240 frames.

## Cause

A short pulse of a leg starts when the triangle rises above integ2's output by the upper threshold of `pwm_comp`, and ends when it falls below it by the lower threshold. The least pulse therefore lasts the hysteresis over the slope of `tri - v2` after the turning point. At slow_hot the hysteresis is 42.4 mV (`model_pwm_stage`) and that slope is 0.23 V/us (0.177 V/us of the triangle and v2 rising while the leg is high), so no pulse can be shorter than about 185 ns, 0.09 of a frame. Pulses of 0.114 and 0.122 came up only inside the patterns, and the shortest steady one was 0.143 (code 8). Code 0 asks for 0.097 on leg N.

The legs are centred at 0.466 of the battery at slow_hot, because the 0.55 V mid-rail lies below half of the 1.26 V logic rail. Leg N thus reaches the least pulse at the low codes, and leg P at the high codes by symmetry.

On transistors the triangle steps by 27 to 35 mV at each turning point, where the carrier OTA's input error reverses with the current through Rtri. It spans 224 mV at slow_hot against 181 mV from its slopes. From code 13 down, the ramp alone brings `tri - v2n` to about 14 mV against the upper threshold of 22 mV, and leg N's pulse starts on the step. The model's carrier has rounded turning points instead (167 mV), so the model skips from code 13, where the transistors still settle.

## Options

| change | code 0 at slow_hot | cost |
|---|---|---|
| hysteresis current 1.5 uA (33 mV) | period 3 | |
| hysteresis current 1 uA (21 mV) | steady | chatter margin lost, see below |
| larger triangle | not run, 1.3 to 2 times the triangle would match the two hysteresis currents above | 2 to 6 dB less loop gain, against supply rejection of 40.0 dB at slow_cold and a limit of 38 dB |
| codes limited to 8 to 119 | not run | 1.2 dB less full-scale output, and more to cover the model's range |
| 1 uA hysteresis, 2 uA for 40 ns after each edge | steady | 12 devices and a 98 um2 MIM capacitor a comparator, 1.0 to 1.5 uA more a comparator |

With 1 uA alone, `tri - v2` passes the opposite threshold by up to 5 mV for a few ns after the bridge edges at slow_hot, and the kick test below gives extra edges from a 40 fF kick. The last option was tried on a copy of the tree.

## Blanking, tried

`pwm_comp` keeps 1 uA each way and adds a second 1 uA behind MHP2 and MHN2 until `xd`, a delayed copy of `x`, has followed `x`. The delay is an inverter starved to 2 uA into 98 fF, then a squaring inverter. The window is 42 and 37 ns at slow_hot (rising and falling output) and 35 and 29 ns at fast_cold, and the kick through integ1 and Cz ends within 16 ns of `gp`. The extra currents enter behind the switches that the static hysteresis already uses, so each transition regenerates through those two switches alone. With the extra currents in switched branches of their own, five of nine switching runs stopped with "timestep too small" in a comparator transition, and with the delay at 1 uA the DC sweep of `model_pwm_stage` lost convergence at slow_hot.

The kick test is `dead_time`'s deck with a capacitor from the leg output to the comparator's `inm`, which kicks the input back by about 1 mV per fF for about 10 ns after each edge. The largest capacitor that gives no extra edges in a frame:

| comparator | slow_hot | fast_cold |
|---|---|---|
| hysteresis current 2 uA | 68 fF | 60 fF |
| 1 uA | 35 fF | under 40 fF |
| 1 uA, 2 uA for 40 ns | 56 fF | 52 fF or more |

## Results

Schematic netlists, `switching_static` at 6 settle frames and 24 frames with the clean mid-rail, and `dead_time` and `model_blocks` at the corner:

| figure | before, slow_hot | after, slow_hot | before, fast_cold | after, fast_cold |
|---|---|---|---|---|
| hysteresis, static | 42.4 mV | 21.1 mV | 38.6 mV | 19.7 mV |
| code 0, leg N, frames 18 to 29 | period 3, step 0.173 | 0.098, step 0.0004 | 0.143, step 0.0005 | 0.143, step 0.0003 |
| code 4, leg N | period 4, step 0.231 | 0.120, step 0.0002 | | |
| code 13, leg N | 0.171, step 0.0001 | 0.171, step 0.0002 | | |
| extra output edges, frames 6 to 29 | 0 | 0 | 0 | 0 |
| dead time (`dead_time.min_ns`) | 5.44 ns | 5.45 ns | 2.84 ns | 2.85 ns |
| crossing to output (`dead_time.delay_ns`) | 100.9 ns | 56.9 ns | 96.4 ns | 54.0 ns |
| comparator current (`dead_time.comp_ua`) | 11.96 uA | 12.97 uA | 13.06 uA | 14.57 uA |

The crossing-to-output time falls by the shift of the threshold at the bench's triangle slope, and adds nothing to the loop's delay. The model keeps codes 0 and 1 in period 2 at slow_hot and slow_cold with the new static hysteresis, as its carrier has no step at the turning points.

## Status

The blanking comparator is not in the design yet. It was run only on the short benches above, on a copy of the tree with the mid-rail source present from t = 0, and `tran`, `tran_reset`, `ac_loop`, the `model` bench, the mismatch samples and the ripple runs of `make switching` have not been run with it. The case stands as row extreme_code of `signoff/fosdriveloop.toml`, leg N's largest frame-to-frame duty step at code 0 at slow_hot over 12 frames after 10 (at most 0.01, as row duty_moves of `tran`), and `signoff/pending` lists it with its figure. The three hysteresis options above are the attempts on record, and `extreme-code-blanking.patch` beside this note holds the blanking change.
