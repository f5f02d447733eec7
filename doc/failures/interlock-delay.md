# Short interlock delay

The first non-overlap logic had three inverters at L = 1 um in each interlock path, and dead_time at typ (schematic) gave only 1.39 ns of dead time at the falling output edge. The 0.3 V on-threshold is reached late in each turn-off edge and early in each turn-on edge, so the gate transitions eat most of the interlock delay, and fast_cold would have left almost no margin. We lengthened the delay inverters to L = 1.8 um, which gives 3.39 ns at typ and 2.58 ns at fast_cold, and 2.56 ns as the least of 8 mismatch samples at fast_cold.
