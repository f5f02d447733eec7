# Comparator delay figure includes the hysteresis

`dead_time` prints `delay_ns`, the largest of four delays from the zero crossing of the comparator's differential input to the leg output at half the battery (both edges, at 75% and at 50% duty). Since `pwm_comp` gained its hysteresis (`comparator-chatter.md`), the comparator switches only once the bench's ramp of 0.29 V/us has crossed the threshold beyond zero, and that time is part of the figure. `delay_ns` reads 86 to 101 ns over the corners, against the 40 ns allowed for the comparator-to-output delay at slow.

The 40 ns budget is the delay from the comparator's threshold to the bridge output, which the loop sees as a time delay (40 ns is 1.7 degrees at 120 kHz). The hysteresis moves each threshold away from zero and shifts each pulse against the carrier, but an edge still follows integ2's output at the moment it happens, so it adds no delay to the loop's small-signal path. The budget is therefore read against `delay_ns` less the time the ramp takes to cross the threshold.

We measured the thresholds in a separate run of the same comparator and bridge leg, with the triangle replaced by a ramp of 1 mV/us up and down through zero (schematic, no mismatch). The `delay_ns` figures come from `dead_time` at each corner without mismatch.

| corner | `delay_ns` | thresholds (mV) | ramp time to threshold (ns) | remaining delay (ns) |
|---|---|---|---|---|
| typ | 97.3 | +21.3 / -18.3 | 72.9 / 62.4 | 24.4 |
| slow_cold | 86.2 | +17.7 / -16.4 | 60.5 / 55.9 | 25.7 |
| slow_hot | 100.8 | +21.7 / -20.4 | 74.0 / 69.6 | 26.8 |
| fast_cold | 96.6 | +21.5 / -16.9 | 73.5 / 57.7 | 23.1 |

The remaining delay is largest on the rising edge at 75% duty at every corner, and is within the budget. The falling edges leave 13.5 to 14.5 ns. No row holds `delay_ns`, and the figure is left as it is.

The figures here come from simulations of the schematic netlists, not from the model or an extracted layout.
