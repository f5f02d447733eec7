# Comparator chatter at every bridge edge

In the first whole-circuit `tran` run at typ, every output edge came as three edges about 10 ns apart (98 edges beyond two a frame), and the least dead time read -0.04 ns.

The `ac_loop` switching run at typ shows the cause. When a leg switches, the current through Rfb steps by 13 uA. integ1's OTA cannot hold its output at that speed, and the step reaches integ2's output through Cz as a kick of 20 to 30 mV toward the triangle, so the comparator crossed back.

We gave `pwm_comp` about 17 mV of hysteresis each way. The gain stage switches 2 uA into or out of the first stage's output node, which holds the state it has just taken. In the next `tran` run at typ there were no extra edges and the least dead time was 3.4 ns. The hysteresis shifts each edge by about 57 ns at the triangle's slope, so `dead_time` now prints a crossing-to-output time of about 97 ns. This is a shift of the threshold and adds no delay to the loop's small-signal path.

The figures here come from simulations of the schematic netlists, not from the model or an extracted layout.
