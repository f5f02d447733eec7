# OTA DC gain short of 60 dB

The first OTA cut (input pair 20/2 um, current-source units 4/2 um) reached only 55 dB of DC gain at typ in a private open-loop run (follower closed at DC only). The sg13_lv_nmos input pair showed a gm/gds of about 35 almost independent of L, so a longer input device did not help, and the 2 um sink set the second stage to a gain of 20. We moved every NMOS current-source unit to 8/8 um, widened the mirror to 16/8 um so that the input pair drains sit higher, and sized M5 (24/1 um) so that its gate matches the mirror within 30 mV. DC gain is now 61.5 dB at typ, 60.9 dB at slow_cold, 63.9 dB at fast_cold and 59.0 dB at slow_hot (schematic), which still misses the 60 dB aim at slow_hot. A longer M5 (48/2 um) gave 0.8 dB more but cost 7 degrees of phase margin in integ1, so it was not kept.

The later change of the bias diode, tail and sink to 2/2 um units (`ota-bias-start.md`) gives some of this back. In a private open-loop run of the netlist, the DC gain is 58.7 dB at typ and 56.2 dB at slow_hot, with unity gain at 3.1 and 2.5 MHz. The loop gain in the audio band is set by the integrators, which need far less than this, so the aim of 60 dB stays unmet and no row depends on it.
