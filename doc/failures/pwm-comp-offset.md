# Comparator offset seen as delay

With an input pair of 4 um by 0.25 um, the mismatch run of dead_time at typ (8 samples, schematic) printed delay_ns from 21.9 to 70.4 ns. The input offset reached about 15 mV, and on a 0.3 V/us ramp that moves one crossing 50 ns early and the other 50 ns late. The loop absorbs a fixed offset, but the delay figure and the model's comparator delay do not. We enlarged the pair to 8 um by 0.5 um (two fingers) and the mirror load to 2 um by 0.5 um, which brought the spread to 17.5 to 34.1 ns at typ and 17.1 to 33.4 ns at fast_cold.
