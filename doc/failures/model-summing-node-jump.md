# Summing node jumping in the loop model

The first loop model had no capacitance from an integrator's summing node to ground. When integ1's OTA reached its output current limit, the model solved for the summing node voltage that made the resistors carry the rest, so the node and integ1's output moved within one 1 ns step. Through Cz that step fed integ2 a current of tens of microamperes in the next step. With the hand-typed typical parameters (`tests/cases/model_typ.params`, `int1_iout_max` 20 uA), the body-diode excursions of leg N during dead time drove integ1 into its limit, and `scripts/model_run.py --only psrr` read 40.0 dB. The same run read 46.9 dB with `int1_iout_max` at 100 uA, with the diode drop at 0.3 V or less, or with 10 mV of ripple instead of 50 mV. With `int2_iout_max` at 100 uA the comparator chattered until the model stopped with more than 16 leg edges pending.

The input pair's gate capacitance holds the real node. We gave every summing node 1 pF to ground in `model/integrator.svh`. The current limit now lets the node drift at the excess current over that capacitance. The same run reads 46.85 dB for every one of these cases, and 46.85 dB with `int2_iout_max` at 100 uA, with no chatter.

The figures come from the model with hand-typed parameters, not from transistor simulation.
