# ota_pm found no crossover at slow_hot

`ota_pm` printed no phase margin at slow_hot in a CI run: the measures `fc1` and `fc2` found no unity crossing of the loop gain.

Cause: the bench closes each integrator pair's outer loop at DC through a behavioural source that stands in for the PWM stage, `fb = vcm - 4 (v2 - vcm)`. The source had no bounds. Once integ2 took its reference from half the logic rail (0.63 V at slow_hot) instead of `vcm` (0.55 V), the operating point at slow_hot settled on a second solution: `fb1` at 4.06 V, integ1's output at its upper rail (1.08 V), integ2's at 0 V and `vcm1` pulled up to 0.81 V. With both OTAs at their rails there was no loop gain to measure.

Fix: the source is held between 0 and the battery, as the bridge's average is. At slow_hot the margins are then 81.6, 72.8 and 82.3 degrees (integ1, integ2, carrier), and the four corners give 76.7 to 84.1, 69.1 to 75.3 and 77.1 to 85.6 degrees (`signoff sim signoff/fosdriveloop.toml ota_pm`, schematic).
