# Carrier reference dragged at power-up

The carrier's `vlogic/2` reference was a 2 x 1 Mohm divider. In a power-up run of bias and carrier at typ (battery ramp of 1 us, reset released at 1.0 us), the reference node rose from 0.60 V to 1.01 V while the battery ramped, and `tri` followed it. The triangle then started 0.4 V off centre and needed about Rdc x Ctri (20 us) to recover.

The cause is the input pair's gate capacitance (about 3 pF) coupling the ramping tail node into a 500 kohm source. We lowered the divider to 4 x 37.5 kohm a side (75 kohm source, 4 uA from the logic rail), after which the node stays within 80 mV of 0.60 V during the ramp and `tri` starts centred.

The figures here come from simulations of the schematic netlists, not from the model or an extracted layout.
