# fosdriveloop datasheet

fosdriveloop drives a 32 ohm hearing-aid receiver in bridge-tied form from a 1.1 to 1.32 V battery on IHP SG13G2. A centre-aligned PWM modulator on a 1.2 V logic rail turns each 7-bit sample into two pulse trains at 488.28 kHz. Each train enters a half-loop of two integrators, a PWM comparator and one leg of the H-bridge, and the bridge output is fed back to the first integrator. Battery ripple, dead time and switch resistance are therefore suppressed by the loop gain. The triangular carrier is made by integrating the modulator's direction bit, so carrier and input pulses stay locked. All analog devices are sg13_lv.

```
 sample[6:0] ─┐                           ┌─ pwm_p ─► half_loop P ─► outp ─┐
 clk 125 MHz ─┤                           ├─ pwm_n ─► half_loop N ─► outn ─┴─ 32 ohm + 100 uH
 rst_n ───────┼─► pwm_mod (logic rail) ───┼─ dir ───► carrier ─► tri (to both comparators)
 en ──────────┘    sequencer ─► ready     ├─ hold_n ► integrators, carrier, comparators
                                          └─ bias_en ► bias ─► every OTA and comparator

 half_loop:  pwm ─Rin─┬─► integ1 ─► R2 ∥ Cz ─► integ2 ─► pwm_comp (against tri) ─► bridge_leg ─► out
                      └──────────── Rfb ◄──────────────────────────────────────────────────────┘
```

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| `clk` | input | logic rail | modulator clock, 125 MHz; a frame is 256 clocks (2.048 us) |
| `rst_n` | input | logic rail, asynchronous | low resets the whole driver at once: the sequencer goes to off (bias off, both legs held low, no pulses, sample 0); the release passes a two-register synchroniser |
| `en` | input | logic rail, asynchronous | high starts the driver through bias and settle into run, low stops it through stop into off; it passes a two-register synchroniser and may change at any time |
| `ready` | output | logic rail | high while the driver plays its samples; the chip holds its sample at idle until `ready` rises and fades its signal out before it takes `en` low |
| `sample[6:0]` | input | logic rail | two's complement sample, taken at each bottom turning point |
| `frame` | output | logic rail | one-clock strobe at the bottom turning point where a sample is taken |
| `outp`, `outn` | output | battery | bridge outputs to the receiver |
| `vcm` | input | reference | mid-rail of the first integrators, 0.55 V from the chip's reference, independent of the battery |
| `bias_ext` | input | battery | low selects the internal beta-multiplier bias, high the current into `iref` |
| `iref` | input | battery | 1 uA flowing into the pin when `bias_ext` is high |
| `vlogic` | supply | | logic rail, also the reference of integ2 and the carrier |
| `vbat` | supply | | battery, analog blocks |
| `pvdd` | supply | | battery, bridge and its drivers |
| `vss`, `pvss` | ground | | analog and bridge grounds |

Inside the IP, `pwm_p`, `pwm_n`, `dir`, `hold_n` and `bias_en` pass from the modulator to the analog blocks through sg13g2_buf_2 cells on the logic rail.

`vcm` must not follow the battery. Each leg holds its output average at 1.6 `vcm` less 0.6 times its input average, so a mid-rail taken from the battery would put 0.8 of the battery's ripple on each leg, and the pair's rejection would rest on the two legs matching. The benches drive it as 0.55 V behind 10 kohm with 10 pF (0.1 us), and the whole-circuit benches ramp the source with the battery, as a reference powered from it comes up.

## Operating conditions

| quantity | min | typ | max | unit |
|---|---|---|---|---|
| battery (`vbat`, `pvdd`) | 1.1 | 1.2 | 1.32 | V |
| logic rail (`vlogic`) | 1.14 | 1.2 | 1.26 | V |
| temperature | 0 | 27 | 70 | C |
| clock | | 125 | | MHz |
| receiver | | 32 ohm with 100 uH | | |
| `iref` with `bias_ext` high | | 1 | | uA |

The characteristics below are taken at four corners. The slow corners pair the low battery with the high logic rail, because the loop gain scales with the battery over the logic rail.

| corner | process | battery | logic rail | temperature | resistors and capacitors |
|---|---|---|---|---|---|
| typ | tt | 1.2 V | 1.2 V | 27 C | typical |
| slow_cold | ss | 1.1 V | 1.26 V | 0 C | wcs |
| slow_hot | ss | 1.1 V | 1.26 V | 70 C | wcs |
| fast_cold | ff | 1.32 V | 1.14 V | 0 C | bcs |

## Electrical characteristics

The table is written by `scripts/datasheet.py` from one `signoff run` of `signoff/fosdriveloop.toml`. Min and max are taken over the corners (or the mismatch samples, where the row has them), and typ is the typ corner. The column "from" says what was simulated. "schematic, integ1 extracted" means that integ1 is its extracted layout (C only) and every other cell its schematic with estimated wire loads. Noise is an estimate from `.noise` of the averaged loop, because ngspice has no periodic noise analysis for this clocked circuit.

<!-- BEGIN driver table, written by scripts/datasheet.py; edit the generator, not the table -->
Figures of run X, the CI run of commit 14036c0.

| parameter | conditions | min | typ | max | limit | unit | from | status |
|---|---|---|---|---|---|---|---|---|
| supply rejection, 50 mV at 10 kHz, static code at 75% duty, extracted loop filter | every corner | 44.95 | 49.36 | 54.11 | >= 38 | dB | schematic, integ1 extracted | met |
| supply rejection goal, extracted loop filter | every corner | 44.95 | 49.36 | 54.11 | >= 46 | dB | schematic, integ1 extracted | missed (goal) |
| closed-loop gain at 5 kHz, within 0.5 dB of the typical -4.437 dB (Rfb/Rin = 3/5) | every corner | -4.44 | -4.431 | -4.418 | -4.937 to -3.937 | dB | schematic, integ1 extracted | met |
| loop phase margin, transistor loop filter with the averaged PWM stage | every corner | 63.49 | 63.71 | 63.81 | >= 45 | deg | schematic, integ1 extracted | met |
| differential output offset at idle code, untrimmed, reported | 10 mismatch samples at typ, mean -/+ 3 sigma | -1.732 |  | 1.727 | reported | mV | schematic, integ1 extracted | reported |
| differential output noise 20 Hz to 20 kHz at idle code, estimate from .noise of the front integrators and resistors | every corner | 13.89 | 15.94 | 18.79 | <= 25 | uVrms | schematic, integ1 extracted (.noise estimate) | met |
| least duty margin to 0% or 100% of either leg at a full-scale static code | every corner | 10.1 | 12.45 | 14.51 | >= 5 | % | schematic, integ1 extracted | met |
| OTA phase margin in integrator 1 | every corner | 76.58 | 79.51 | 84.12 | >= 60 | deg | schematic | met |
| OTA phase margin in integrator 2 | every corner | 68.83 | 71.29 | 75.33 | >= 60 | deg | schematic | met |
| OTA phase margin in the carrier integrator | every corner | 77.08 | 80.15 | 85.59 | >= 60 | deg | schematic | met |
| battery at 90% to bias current at 90% of final, 1 us battery ramp | every corner | 0 | 0 | 0 | <= 2 | us | schematic | met |
| the same after a 1 ms battery ramp | every corner; also tramp=1m | 0 | 0 | 0 | <= 2 | us | schematic | met |
| integrators, carrier, comparators and bias at idle code, bridge and its drivers excluded | typ | 232.3 | 232.3 | 232.3 | <= 250 | uW | schematic, integ1 extracted | met |
| battery ramp start to the first frame after which every frame has two edges a leg | every corner | 1.512 | 1.512 | 3.56 | <= 6 | us | schematic, integ1 extracted | met |
| output edges beyond two a frame and leg, after start-up | every corner | 0 | 0 | 0 | <= 0 |  | schematic, integ1 extracted | met |
| least dead time of either leg, whole circuit | every corner | 2.86 | 3.83 | 5.497 | >= 1 | ns | schematic, integ1 extracted | met |
| output step over its ideal value, both signed, 8-code input step, last two whole frames | every corner | 0.9964 | 1.001 | 1.013 | 0.9 to 1.1 |  | schematic, integ1 extracted | met |
| sample taken to the frame-averaged output within 5% of its final step | typ | 6.824 | 6.824 | 6.824 | <= 12 | us | schematic, integ1 extracted | met |
| least dead time over mismatch, comparator and bridge leg | 8 mismatch samples at fast_cold, typ | 2.816 |  | 3.849 | >= 1 | ns | schematic | met |
| THD at 1 kHz and -6 dBFS, loop model | every corner | -89.79 | -85.69 | -80.74 | <= -60 | dB | model | met |
| THD goal, loop model | every corner | -89.79 | -85.69 | -80.74 | <= -70 | dB | model | met (goal) |
| model against transistors, 10 kHz supply rejection | every corner | 0.909 | 2.409 | 3.847 | <= 2 | dB | model | missed, pending |
| self-checking modulator bench | typ | 0 | 0 | 0 | <= 0 |  | RTL | met |
| Icarus reset test, unknown outputs after reset | typ | 0 | 0 | 0 | <= 0 |  | RTL | met |
| routed modulator, detailed-route violations | typ | 0 | 0 | 0 | <= 0 |  | routed layout | met |
| worst setup slack at the slow and fast corners with 5% derate | typ | 3.949 | 3.949 | 3.949 | >= 0 | ns | routed layout | met |
| worst hold slack at the slow and fast corners with 5% derate | typ | 0.166 | 0.166 | 0.166 | >= 0 | ns | routed layout | met |
| leg P's own supply rejection, outp against the battery, 50 mV at 10 kHz, 75% code, extracted loop filter | every corner | 41.92 | 43.91 | 46.89 | >= 30 | dB | schematic, integ1 extracted | met |
| leg N's own supply rejection, outn against the battery, 50 mV at 10 kHz, 75% code, extracted loop filter | every corner | 37.62 | 40.44 | 44.04 | >= 30 | dB | schematic, integ1 extracted | met |
| stage run of ac_loop: largest change of the triangle's height between two consecutive frames, at the nominal battery and 50 mV above it | every corner | 0.08 | 0.09 | 0.132 | <= 1 | mV | schematic, integ1 extracted | met |
| supply rejection under mismatch, the same 10 samples as offset_slow_hot | 10 mismatch samples at slow_hot | 44.94 |  | 45.75 | >= 38 | dB | schematic, integ1 extracted | met |
| differential output offset at idle code, untrimmed, reported | 10 mismatch samples at slow_hot, mean -/+ 3 sigma | -1.813 |  | 1.791 | reported | mV | schematic, integ1 extracted | reported |
| largest frame-to-frame duty step of leg N at code 0 over 12 frames after 10, whole driver switching; a limit cycle moves it | slow_hot; also code=0 frames=12 ripple=0 settle_frames=10 | 0.1774 |  | 0.1774 | <= 0.01 |  | schematic, integ1 extracted | missed, pending |
| triangle centre in the first frame after each reset release against its centre from 6.632 to 8.680 us, which starts 5.12 us after the first frame, about 4% of its swing. The centre is still settling through Rdc Ctri then, and after a release the first frame lies 27 to 49 mV from the settled centre (carrier_settle, outside CI) | every corner | 5.316 | 6.023 | 6.729 | <= 10 | mV | schematic | met |
| battery ramp start to the first frame from which each leg's frame duty stays within 0.01 of its last idle frame before the step | every corner | 3.56 | 3.56 | 3.56 | <= 6 | us | schematic, integ1 extracted | met |
| frames after the settled start, before the step and among the last four, in which either leg's duty moves by more than 0.01 | every corner | 0 | 0 | 0 | <= 0 |  | schematic, integ1 extracted | met |
| largest voltage across any bridge switch, overshoot beyond the rails included, against a drain breakdown of at least 2.0 V (NMOS) and 2.2 V (PMOS) in the process specification | every corner | 1.536 | 1.609 | 1.693 | <= 1.8 | V | schematic, integ1 extracted | met |
| output edges of either leg while rst_n is held low for 4 us after the battery ramp, a leg high at the start counting one | every corner | 0 | 0 | 0 | <= 0 |  | schematic, integ1 extracted | met |
| reset release to the first frame from which each leg's frame duty stays within 0.01 of its last frame, idle code | every corner | 2.56 | 2.56 | 2.56 | <= 6 | us | schematic, integ1 extracted | met |
| largest voltage across any bridge switch through the held reset and start-up | every corner | 1.181 | 1.289 | 1.413 | <= 1.8 | V | schematic, integ1 extracted | met |
| worst of the seven bias outputs against 1 uA into iref with bias_ext high, at the four corners; every OTA and comparator current scales with it. At 70 C with typical or fast devices the outputs run more than 10% high, because the idle beta-multiplier's M2 leaks into the reference mirror | every corner | 5.188 | 7.529 | 8.318 | <= 10 | % | schematic | met |
<!-- END driver table -->

integ1 has its own configuration, `signoff/integ1.toml`, which runs `ac_loop` once more with integ1 extracted for its one binding row.

<!-- BEGIN integ1 table, written by scripts/datasheet.py; edit the generator, not the table -->
Figures of run X, the CI run of commit 14036c0.

| parameter | conditions | min | typ | max | limit | unit | from | status |
|---|---|---|---|---|---|---|---|---|
| supply rejection, 50 mV at 10 kHz, static code at 75% duty, with the drawn integ1 extracted | every corner | 44.92 | 49.36 | 54.17 | >= 38 | dB | schematic, integ1 extracted | met |
| supply rejection goal, with the drawn integ1 extracted | every corner | 44.92 | 49.36 | 54.17 | >= 46 | dB | schematic, integ1 extracted | missed (goal) |
<!-- END integ1 table -->

THD and the model's supply rejection come from the loop model (`doc/model.md`), a real-number SystemVerilog model of the whole loop around the modulator's RTL, whose parameters the `model` bench measures on the transistor blocks at the same corner. The flow rows come from the modulator routed by the kit's stock OpenROAD flow, with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) standard-cell libraries and a 5% derate.

Outside CI, the whole driver has also been run on transistors with 50 mV of battery ripple at 10172.5 Hz and the 75% code, the tone taken from the continuous outputs over two ripple periods (`make switching`, integ1 extracted, other cells schematic). The README sets its figures beside `ac_loop`'s and the model's, corner by corner, and says where the three ways agree.

## Typical curves

The plots are drawn by `scripts/plots.py` from the run folders of the same `signoff run`, and each names that run at its foot.

![loop gain](plots/loop_gain.png)

Loop gain and phase of each leg, broken at the averaged PWM element's input, at each corner.

![supply rejection](plots/supply_rejection.png)

Supply rejection against frequency at the 75% code, for the driver and for the open-loop bridge with the same switch resistance and duties.

![closed-loop gain](plots/closed_loop_gain.png)

Closed-loop gain from the differential input average to the differential output.

![transient](plots/transient.png)

Whole-circuit transient at typ: battery ramp with `en` high, reset released at 1.0 us, bias until 2.06 us, idle frames, `ready` at 5.65 us and a +8-code step taken at the bottom turning point of 7.688 us. The receiver current is drawn as the voltage that it makes across 32 ohm.

![model spectrum](plots/model_spectrum.png)

Spectrum of the loop model's differential output for a 1 kHz tone at -6 dBFS at typ, from the 32 ms record of the `model` bench. The harmonics 2 to 10 are marked. The rising floor is the noise shaper's 7-bit quantisation error, shaped away from the low frequencies.

![integ1 layout](integ1_layout.png)

The drawn integ1, from `make doc/integ1_layout.png`. It shows the layout only, nothing simulated.

## Enable and shutdown

A sequencer in the modulator starts and stops the driver from `en`. It drives `bias_en`, which turns the bias and with it every OTA and comparator on, and `hold_n`, which shorts C1 and C2, holds the triangle at its centre and both legs low. It never scales the sample. Settle and stop play the idle code whatever the sample, so the chip fades its signal in after `ready` rises and out before it takes `en` low, ahead of its noise shaper.

| state | `bias_en` | `hold_n` | `ready` | pulses | leaves for |
|---|---|---|---|---|---|
| off | 0 | 0 | 0 | none | bias, when `en` is high |
| bias | 1 | 0 | 0 | none | settle after N_BIAS = 128 clocks (1.024 us); off at once if `en` falls |
| settle | 1 | 1 | 0 | idle code | run after N_SETTLE = 2 frames; stop if `en` falls |
| run | 1 | 1 | 1 | the sample | stop when `en` falls |
| stop | 1 | 1, then 0 | 0 | the frame in progress, one idle frame, then none | off one frame after `hold_n` falls |

Counted in rising clock edges after `en` changes (8 ns each, the synchroniser included):

| event | clocks |
|---|---|
| `en` rises to `bias_en` high | 3 |
| `en` rises to `hold_n` high and both legs' first pulses | 131 |
| `en` rises to `ready` high | 579 |
| `en` falls to `ready` low | 3 |
| `en` falls to `hold_n` low, both legs low in the same clock | 260 to 515 |
| `hold_n` low to `bias_en` low | 256 |

In off every analog block is unbiased and both legs are held low, so the receiver sees 0 V. Each OTA senses its own bias line and holds its output stage off once the bias stops, because its output device would otherwise stay on into the integrator's resistors. The dividers of integ2 and the carrier stay on the logic rail in off.

Pop is the A-weighted peak of `outp - outn` (IEC 61672-1 weighting) through enable and through disable. It comes from the loop model, which runs the sequencer's RTL with its counts. With matched legs the two legs play the same pulses and the pop is below -90 dBV. What remains is the legs' offset difference, which appears as a step when `hold_n` rises and disappears in the clock where both legs go low.

In run Y (the CI run of commit 136d93d, integ1 extracted, other cells schematic) the battery current in off is 0.31 to 0.62 uA at typ and the slow corners and 1.43 uA at fast_cold, over the 1 uA row, and the logic rail carries 6.1 to 6.8 uA into the dividers. The loop model's pop is -86.7 dBV at worst without mismatch, and -57.0 to -76.9 dBV over 10 mismatch samples at typ, 3 of them over the -60 dBV row. The plot below is drawn by `scripts/plots.py` from run Y.

![pop](plots/pop.png)

Differential output through enable and disable in the mismatch sample with the largest pop, from the `pop` bench at typ: the one-frame mean of `outp - outn` and its A-weighted trace.

## Modes

- Reset held. While `rst_n` is low the sequencer stays in off: the bias is off, the legs stay low and nothing switches (row reset_edges of `tran_reset`, which holds reset for 4 us after the battery ramp with `en` high). After release the driver passes through bias and settle, and the duty settles within the time of row reset_start. The reset switch holds `tri` at the carrier's follower level, which lies 29 to 50 mV under the centre that the running carrier settles to, so after release the centre moves up through Rdc Ctri (about 28 us at typ) for some 140 us. Row carrier_centre compares the first frame with a window 5.12 us later, while that settling is still under way. The run `carrier_settle` of `crossings/crossings.toml` goes on to 142 us and puts the first frame 26.9 mV (fast_cold) to 48.6 mV (slow_hot) from the settled centre (the cells of commit 809fb31 from their schematics, outside CI).
- Enable. `enable` runs the whole driver through off, bias, settle, run, stop and off again with the sequencer's counts (rows off_current, bias_wait_margin, hold_edges, first_edge_frames, stop_skew, enable_switch_peak and enable_settled_start). `tran` and `tran_reset` keep `en` high from power-up.
- External bias. With `bias_ext` high every OTA and comparator current is mirrored from 1 uA into `iref` (row bias_ref), within 10 % at the four corners of the tables. At 70 C with typical or fast devices the outputs run more than 10 % high, because the idle beta-multiplier's M2 leaks into the reference mirror. `bias_ref` on the schematic of commit 809fb31 read 14.4 % at tt, 1.2 V and 70 C, 29.0 % at ff, 1.32 V and 70 C with bcs passives, and 28.0 % at ff, 1.1 V and 70 C with bcs passives (`doc/failures/bias-ext-hot-leakage.md`). The error always reads high and grows with temperature, and at both 70 C conditions the currents stay below those of the internal beta-multiplier. Every other row runs with the internal beta-multiplier.
