# Off current at fast_cold

With every analog block unbiased and both legs held low, `enable` reads 0.62 uA of battery current in off at typ and 1.43 uA at fast_cold (ff, 1.32 V, 0 C), against the 1 uA of row off_current. Most of it is the bridge. A leg held low has its 2800 um power PMOS off with the whole battery across it, beside the off devices of its drivers.

A static deck of the bridge legs and the bias cell in off (`.op`, schematics, 1 Tohm from every node to ground) gave:

| corner | one leg held low | bias cell and comparator, unbiased | two legs with both switches off, joined by 32 ohm |
|---|---|---|---|
| typ | 148 nA | 11 nA | 98 nA |
| slow_hot | 79 nA | 12 nA | not run |
| fast_cold | 549 nA | 27 nA | 245 nA |

So the two legs held low leak 1.1 uA at fast_cold by themselves.

What was tried:

- The first `enable` run read 16.7 uA at slow_cold, from the OTAs' output devices left on without bias (`ota-left-on-without-bias.md`). The OTA's power-down brought it to 0.62 uA at typ and 1.43 uA at fast_cold.
- Both power switches off in off, so that each leg floats. The two legs then leak 0.25 uA at fast_cold, 4.5 times less. The receiver still sees no voltage, since both legs float to the same level through it. This is not in the design. The plan holds both legs low in off, and a floating leg settles where its two switches' leakages balance, which the hold and edge rows of `enable`, `tran` and `tran_reset` would read as a leg at an unknown level. It needs the comparator to sense its missing bias (as the OTA's power-down does) and release `gn`, and every row that counts edges in hold to be read again.
- A longer power PMOS would leak less but raise the switch resistance, which the full-scale and supply-rejection rows spend. It was not tried.

Row off_current stays pending at fast_cold with 1.43 uA. The figures here come from simulations of the schematic netlists, with integ1 extracted in the `enable` runs.
