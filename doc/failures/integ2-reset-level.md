# integ2 released away from its idle level

While `rst_n` is low the switch across C2 holds integ2's output at its non-inverting input, `vcm`, which is half the battery. At idle the loop holds integ2's output near the centre of the triangle, which the carrier takes from half the logic rail. The two agree at typ (0.60 V), but not at the corners that pair a high battery with a low logic rail or the reverse.

In a `tran_reset` run at fast_cold (reset released at 5 us, 20 us run, with integ2's output and `tri` saved as well), integ2 sat at 0.661 V during reset while the triangle's centre was at 0.571 V, so integ2 started 90 mV high, almost a third of the triangle. After release the loop pulled integ2 down through C2 and overshot to a frame average of 0.542 V before it came back to 0.571 V by the fourth frame. The leg duty of the seven frames after release read 0.537, 0.625, 0.570, 0.539, 0.537, 0.541 and 0.542, so the settled start is 6.656 us against the 6 us of row reset_start, one frame late. At typ the same run reads 4.608 us.

Fix: integ2 now takes its non-inverting input from a divider of its own, 4 x 125 kohm a side from the logic rail, so it is reset to half the logic rail, where the triangle's centre lies, and its reference carries no battery ripple. A divider of its own, rather than the carrier's, keeps the two integ2 input pairs off the carrier's reference; a trial that shared the carrier's divider moved the triangle's centre by about 50 mV. The divider draws 1.2 uA from the logic rail for each half-loop. With it, `tran_reset` at fast_cold settles 4.608 us after release (row reset_start, at most 6 us).

The figures here come from simulations of the schematic netlists, not from the model or an extracted layout.
