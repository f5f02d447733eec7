# Operating point of the noise bench

The `.noise` bench reached its operating point only through ngspice's transient fallback. Dynamic and true gmin stepping failed ("singular matrix" at an inner node of integ2's R2), and so did source stepping.

The averaged loop has two integrators and a PWM element with a gain of about 4.7 in a loop whose DC gain is above 10^6. While source stepping scales the battery and the inputs, the element's duty ran far outside 0 to 1, the outputs went several volts beyond the rails, and every OTA saturated. Newton's method could not find its way back from there.

Fix: the elements of `noise` and `ac_loop` hold the duty within 0 to 1, as the comparator does. The operating point now converges by source stepping. The noise figure at typ is the same to five digits (15.757 uVrms before and after), which shows that the fallback had found the same point. In `ac_loop` the battery terms of the elements are also bounded to 0.1 V about the nominal battery, because source stepping starts from a battery near zero, where an unbounded term drove the effective triangle negative and the operating point settled on a clamped duty of 0.

Runs: `signoff sim signoff/fosdriveloop.toml noise --corner typ` and trial decks, on the schematic netlists.
