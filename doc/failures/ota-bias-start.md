# OTA bias mirror too slow to start

In the first switching run of `ac_loop` at typ, the integrators and the carrier were still not working when reset was released at 1.0 us, although the bias cell had reached its current at 0.7 us.

The OTA's bias diode, tail and output sink were 8 um / 8 um units (22 of them, about 1400 um² of gate, some 20 pF). One microamp from the bias cell charges that to its gate voltage in about 10 us.

We changed the three mirror devices to 2 um / 2 um units at the same W/L, which cuts the gate capacitance by 16. The phase margins in `ota_pm` at typ moved by less than 0.3 degrees.

The figures here come from simulations of the schematic netlists, not from the model or an extracted layout.
