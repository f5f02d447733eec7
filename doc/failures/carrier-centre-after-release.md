# Triangle centre still settling after release

While the carrier's `rst_n` input (the sequencer's `hold_n` in the driver) is low, a switch across Ctri ties `tri` to the carrier's summing node, so `tri` sits at the OTA's follower level (0.599 V at typ). Once `dir` toggles, the centre of `tri` settles where Rdc carries the mean current that Rtri draws from the summing node. That level lies 29 to 50 mV higher, and `tri` reaches it through Rdc Ctri, about 28 us at typ, for some 140 us after each release.

Row carrier_centre compares the first frame after each release with the window from 6.632 to 8.680 us, 5.12 us after the first frame. Its 5.3 to 6.7 mV over the corners in run X (the CI run of commit 14036c0) is the movement within those 5.12 us, not the distance from the settled centre.

`carrier_settle` (a bench of `crossings/crossings.toml`, outside CI) releases the carrier once as `carrier_reset` does and runs it for 142 us. Over the last three frames the centre moved by at most 0.2 mV, so it had settled.

| corner | held level to settled centre | first frame to settled centre | carrier_centre's window to settled centre | first frame to the window |
|---|---|---|---|---|
| typ | 38.3 mV | 36.8 mV | 30.8 mV | 6.0 mV |
| slow_cold | 43.8 mV | 42.6 mV | 36.7 mV | 5.9 mV |
| slow_hot | 49.8 mV | 48.6 mV | 41.9 mV | 6.7 mV |
| fast_cold | 28.9 mV | 26.9 mV | 21.8 mV | 5.2 mV |

Against the settled centre the first frame misses 10 mV at every corner. Both legs compare against the same `tri`, so the centre's movement is common to them, and the whole-circuit rows settled_start and reset_start, which require each leg's frame duty to stay within 0.01, are met while it is still under way (run Z, the CI run of commit 2b9fd04, integ1 extracted, other cells schematic). We changed no circuit or row. Row carrier_centre's description now says what it compares.

The figures here come from simulations of the cells of commit 809fb31 from their schematic netlists, not from the model or an extracted layout.
