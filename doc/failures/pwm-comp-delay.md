# Slow PWM comparator

The first pwm_comp took 27.5 ns from the input crossing to its gain-stage output, and 30 ns to the leg output, at typ (dead_time bench, schematic). The gain-stage PMOS (12 um by 0.5 um) put about 60 fF on the high-impedance first-stage node, and the slow ramp could only charge it with a small differential current. We cut that node to about 15 fF by shrinking the gain stage and mirror load and moving the bias units to 1 um by 1 um. The gain stage then carried 6 uA at balance against a 10 uA sink, which acted as an offset, so the falling crossing came 18 ns late while the rising one came 6 ns late. Sizing the gain stage to carry the sink current at balance (5 um by 0.5 um) gives 18.0 ns at typ and 19.3 ns at slow_hot, against the 40 ns limit.
