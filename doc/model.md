# Loop model

The loop model is real-number SystemVerilog that runs the whole driver for records of tens of milliseconds, which the transistor benches cannot reach. It carries THD at 1 kHz, the supply rejection at 10 kHz and the pop at enable and disable, and its parameters come from block benches at the same corner. The modulator inside it is the project's RTL (every file of `RTL_SOURCES` in `rtl/rtl.mk`), clocked at 125 MHz, and the analog blocks are classes of the package `model/loop_model.sv`, one file a block.

| file | block | equations |
|---|---|---|
| `model/integrator.svh` | OTA in an inverting integrator | summing-node charge `dq/dt` = resistor currents, one-pole OTA `dvo/dt = wp (A0 (vp - vs) - vo)`, input offset and battery sensitivity `vp = vref + offset + ps dvbat + ps_rate d(dvbat)/dt`, output current limit, output clamps, reset switch across the feedback capacitor |
| `model/integ1.svh` | integ1 | Rin from the pulse in two parts with CF from the node between them to ground, Rfb from the leg, C1, reference `vcm` |
| `model/integ2.svh` | integ2 | R2 with Cz across it, C2, reference `int2_ref_ratio` times vlogic |
| `model/carrier.svh` | carrier | `dir` through Rtri into Ctri, Rdc across Ctri, reference `car_ref_ratio` times vlogic, reset switch across Ctri |
| `model/pwm_comp.svh` | pwm_comp | leg high while `tri - v2` is above the offset, with hysteresis |
| `model/bridge_leg.svh` | bridge_leg | delay, dead time, on-resistance, body diodes |
| `model/receiver.svh` | receiver | `L di/dt = v(outp) - v(outn) - R i` |
| `model/half_loop.svh`, `model/driver.svh` | half_loop, driver | the connections, and `vcm` relaxing to `vcm_ref` with the time constant `vcm_r vcm_c` |

## Operation

The model takes 1 ns steps, eight a clock. Every step runs the receiver and both legs first, then `vcm`, the carrier and each half-loop's integrators, and then the comparators. A comparator crossing is placed within its step by linear interpolation of `tri - v2`, and the leg's switch edges follow it in continuous time. Between two edges the receiver current is an exact exponential, so each leg's output is integrated exactly over the step and integ1 sees that average through Rfb. The edges are therefore not tied to the 1 ns grid.

integ1's input filter is solved exactly over each step, because the pulse's level holds over a step. CF's node relaxes toward the divided pulse with a time constant of 106 ns at typ (CF of 2.84 pF with the two halves of Rin in parallel), with the summing node held at its value at the start of the step, and the summing node is fed the average current of the step. Each input edge therefore reaches integ1's summing node spread over about 100 ns, as on the chip.

The battery reaches the output by three paths, and each is kept in both half-loops:

- the legs, whose output is the battery while the PMOS conducts (VBAT D, the PWM stage);
- the input offset of integ1's and integ2's OTAs (the loop filters);
- the input offset of the carrier's OTA, which moves the triangle's centre by 1 + Rdc/Rtri at low frequency and falls off above the Rdc Ctri pole.

Each OTA's offset is `ps` times the battery's deviation from its nominal value plus `ps_rate` times its rate of change. The block decks find the input-referred sensitivity at the ripple frequency 92 to 151 degrees from the battery over the OTAs and corners, because above the OTA's dominant pole its output follows the battery. The part in quadrature is therefore taken as a rate, which holds its frequency dependence over the model's sweeps. `vcm` comes from the chip's reference and integ2 and the carrier are referenced to the logic rail, so none of them carries ripple.

Each leg rejects the ripple by its own loop gain, and the differential figure is what is left of the two legs' responses. `+ripple_paths` puts the ripple on the legs (`pwm`), the loop filters' OTAs (`filters`) or the carrier's OTA (`carrier`) alone, so that each path can be set beside `ac_loop`'s split. The bias cell has no path of its own, because every block deck runs its bias from the battery and each OTA's `ps` contains it.

While the sequencer holds `hold_n` low the switches across C1, C2 and Ctri are closed, each OTA follows its own reference and offset, the comparators are held low and both legs conduct to ground. The model has no bias state: the bias and every OTA are taken as settled whenever `hold_n` is low, so `bias_en` is not an input of the loop, and the hold ends exactly as the RTL raises `hold_n`.

Each leg has its own input offsets for integ1's and integ2's OTAs and its own comparator offset. At DC only integ1's count, as 1 + Rfb/Rin = 1.6 times the difference between the legs' offsets across the receiver. integ2's and the comparator's are divided by the gain ahead of them, and act only while the loop settles after the hold. The carrier's offset is common to both legs and is left out, as before.

Some quantities have no parameter in the interface, and the model fixes them:

- a body-diode drop of 0.65 V, which sets a leg's output during dead time (below ground for current leaving the leg, above the battery for current entering it);
- 1 pF from each summing node to ground (see `doc/failures/model-summing-node-jump.md`);
- logic levels of exactly 0 V and vlogic at Rin and Rtri, and ideal reset switches.

The receiver pins' capacitance, the comparator's battery sensitivity and that of the bridge's switches (on-resistance and delays) are not modelled. At typ the comparator's thresholds move by about 6 mV (midpoint) and 12 mV (distance) per volt of battery. A trial copy of the model with these terms at every corner raised each leg's rejection by 0.2 to 0.6 dB and moved the differential one by at most 0.2 dB. At typ the switches' on-resistance falls by 0.72 ohm/V (PMOS) and 0.81 ohm/V (NMOS) of battery, and the rising and falling delays move by -3.4 and +6.8 ns/V. In a trial copy the on-resistance terms lowered the differential rejection by 0.5 dB at typ and 0.9 dB at slow_cold (1.4 and 1.5 ohm/V there), and the delay terms moved it by less than 0.1 dB.

## Parameters

The parameter file holds one `name value` pair a line in SI units, and `#` starts a comment. An unknown, repeated, missing or unparsable name stops the model with a non-zero exit. The meaning of each name is fixed by the interface below.

| name | meaning |
|---|---|
| vbat, vlogic | battery and logic rail (V) |
| vcm_ref, vcm_r, vcm_c | mid-rail reference, its series resistor and the capacitor on `vcm` |
| rin, rin_tap, cf, rfb, c1 | integ1: Rin, the part of Rin from the pulse to CF's node (`rin5`), CF, Rfb and C1 |
| r2, cz, c2, int2_ref_ratio | integ2 |
| rtri, ctri, rdc, car_ref_ratio | carrier |
| int1_*, int2_*, car_* | each OTA: `a0` DC gain (V/V), `gbw` unity-gain frequency (Hz), `iout_max` output current either way, `vout_min` and `vout_max` output swing, `ps` input offset per volt of battery deviation, `ps_rate` input offset per V/s of the battery's rate of change (s) |
| int1_offset_p, int1_offset_n, int2_offset_p, int2_offset_n | each leg's OTA input offset, as if added to its reference (V) |
| comp_offset_p, comp_offset_n, comp_hyst | each leg's `tri - v2` midway between its two switching points, and the distance between them (V) |
| delay_rise, delay_fall | comparator crossing to the switch that ends the transition turning on (output rising or falling) |
| dead_rise, dead_fall | both switches off before that switch turns on |
| ron_p, ron_n | bridge PMOS and NMOS on-resistance |
| r_load, l_load | receiver |

A delay must exceed its dead time by at least one step, and `rin_tap` must be less than `rin`. `tests/cases/model_typ.params` is a hand-typed test case with values from the schematics and the plan's budgets, not a measured set.

## Running

`make model` builds `build/model/model_tb` with Verilator. It runs as

    build/model/model_tb +params=FILE +out=PREFIX +mode=thd|psrr|static|pop [+amplitude_dbfs=-6] [+tone_hz=1000]
        [+sample=32] [+ripple_v=0.05] [+ripple_hz=F] [+ripple_paths=all] [+settle_frames=N] [+record_frames=N]
        [+run_frames=200] [+after_frames=200] [+vbat=V] [+vlogic=V]

`rst_n` is held low for four frames. In the thd, psrr and static modes `en` is high from the start, so the sequencer goes through bias into settle and run by itself, and the record starts at a bottom turning point `settle_frames` frames after `hold_n` rises and holds `record_frames` frames. `PREFIX.out.bin` holds the average of v(outp) and v(outn) over every 8 ns clock as little-endian float64 pairs. The clock average is the exact integral of the output, and its nulls fall on 125 MHz and its multiples, so no PWM sideband folds onto an audio frequency. `PREFIX.duty.txt` holds each leg's duty in every frame of the record, counted between top turning points so that each window holds one whole output pulse. In the pop mode the record holds every clock from the start, no duty file is written, and `PREFIX.events.txt` gives the clock at which each edge of `en`, `bias_en`, `hold_n` and `ready` reaches the loop.

| mode | stimulus | defaults |
|---|---|---|
| thd | sine at `tone_hz` and `amplitude_dbfs` (full scale is 64 codes), shaped to 7 bits by second-order error feedback, one sample a frame for the next bottom turning point | 250 frames settling, 15625 recorded (32 periods of 1 kHz) |
| psrr | static `sample`, battery ripple of `ripple_v` peak at `ripple_hz` (48 frames, 10172.5 Hz) on `ripple_paths` (`all`, or any of `pwm`, `filters` and `carrier` with commas between them) | 240 and 480 (ten ripple periods) |
| static | static `sample`, no ripple | 200 and 48 |
| pop | `en` high after eight frames, low `run_frames` after `hold_n` rises; `sample` at the input until `ready` rises, idle after | the run ends `after_frames` after `hold_n` falls |

`scripts/model_run.py PARAMS` runs the thd mode, the psrr mode, the psrr mode once for each path alone and the pop mode twice (see Pop below), and prints the figures, and its function `measure()` serves the `model` bench. `scripts/spectrum.py` takes each component from the whole record by a single-frequency DFT, and refuses a record that is not a whole number of periods, holds fewer than two periods or 64 samples, or holds a value that is not finite.

| figure | meaning |
|---|---|
| thd_db, h2_db to h10_db | harmonics 2 to 10 of the differential output, relative to the fundamental |
| psrr_db | ripple amplitude over the differential output's component at the ripple frequency, at sample +32 (75% code) |
| psrr_leg_p_db, psrr_leg_n_db | the same for each leg's own output |
| psrr_PATH_db, psrr_leg_p_PATH_db, psrr_leg_n_PATH_db | the same three with the ripple on one path alone (`pwm`, `filters`, `carrier`) |
| psrr_duty_p, psrr_duty_n | mean duty of each leg |
| thd_duty_step_p/n, psrr_duty_step_p/n | largest frame-to-frame duty change of each leg in that record |

A period-2 or period-3 pattern in the frame duty would be a subharmonic limit cycle. The ripple record holds a multiple of 48 frames, which is divisible by both, and the duty steps are printed beside each figure.

## Results with the hand-typed parameters

The figures of the `model` bench, with parameters measured at each corner, are in the README's results, in `doc/datasheet.md` and below.

These figures come from the model with `tests/cases/model_typ.params`, not from measured parameters or transistors. The slow and fast columns change only vbat and vlogic in that file. Each column was made by `python3 scripts/model_run.py FILE` on the model of the commit that added this table.

| figure | typ (1.2 V, vlogic 1.2) | vbat 1.1, vlogic 1.26 | vbat 1.32, vlogic 1.14 |
|---|---|---|---|
| thd_db | -84.3 | -84.3 | -84.2 |
| h3_db | -96.0 | -96.3 | -95.5 |
| psrr_db | 46.05 | 44.16 | 48.10 |
| psrr_leg_p_db / psrr_leg_n_db | 43.02 / 39.05 | 42.56 / 37.90 | 43.50 / 40.21 |
| psrr_leg_p_pwm_db / psrr_leg_n_pwm_db | 46.92 / 40.45 | 45.97 / 39.00 | 48.02 / 42.04 |
| psrr_leg_p_filters_db / psrr_leg_n_filters_db | 44.92 / 44.92 | 44.91 / 44.90 | 44.94 / 44.93 |
| psrr_leg_p_carrier_db / psrr_leg_n_carrier_db | 56.52 / 56.51 | 56.50 / 56.49 | 56.53 / 56.52 |
| psrr_duty_p / psrr_duty_n | 0.272 / 0.594 | 0.272 / 0.641 | 0.268 / 0.547 |
| psrr_duty_step_p / psrr_duty_step_n | 0.0015 / 0.0033 | 0.0016 / 0.0039 | 0.0013 / 0.0028 |

At typ the static mode (`+mode=static +sample=63`, and `-64`) gives leg P a duty of 11.8% and 75.3% in the last recorded frame. The thd run takes about 16 s on one core and each psrr run under 1 s.

## Agreement with `ac_loop`

The `model` bench runs `ac_loop`'s two decks at 10172.5 Hz and prints both sets of figures side by side, path by path, with `psrr_error_db` (row model_psrr, at most 2 dB) and the same difference for each leg (`psrr_error_leg_p_db`, `psrr_error_leg_n_db`). We ran it with `signoff sim signoff/fosdriveloop.toml model --corner C --samples 0 -j 1`, integ1 extracted and the other cells from their schematics:

| corner | model, pair / P / N (dB) | `ac_loop`, pair / P / N (dB) | error, pair / P / N (dB) | thd_db |
|---|---|---|---|---|
| typ | 51.48 / 44.33 / 41.51 | 49.07 / 43.71 / 40.20 | 2.41 / 0.62 / 1.31 | -85.7 |
| slow_cold | 48.49 / 42.24 / 39.24 | 44.66 / 41.69 / 37.36 | 3.83 / 0.55 / 1.88 | -82.7 |
| slow_hot | 48.67 / 42.59 / 39.38 | 44.82 / 42.00 / 37.48 | 3.85 / 0.59 / 1.90 | -80.7 |
| fast_cold | 54.73 / 47.24 / 44.62 | 53.82 / 46.70 / 43.82 | 0.91 / 0.54 / 0.80 | -89.8 |

Each leg agrees within 1.9 dB, and so do the loop filters' and the carrier's paths (at typ 46.6 against 46.9 dB and 62.8 against 63.0 to 63.6 dB). Before the part of `ps` in quadrature was carried, the filters' path read 55.9 dB against 47.1 dB at typ.

Before CF was modelled, the pair read 51.66, 47.25, 49.51 and 53.42 dB and THD -83.4, -74.9, -78.8 and -81.7 dB. Without CF each input edge steps integ1's current at once, and integ1's OTA then reached its current limit (the lesser of its 20 uA sink and 0.58 mA source, taken both ways) for up to 1800 steps of a 480-frame ripple run at typ, slow_cold and fast_cold, and for 36 000 steps of each leg's THD run at slow_cold. With CF it is not reached in these runs. CF raised each leg's rejection by up to 1.1 dB, and the pair moved by -0.8 to +1.3 dB.

The pair differs through the PWM stage alone, because the two other paths are nearly equal in both legs and cancel in the difference. We tried these terms in diagnostic copies of the model and its parameter files (not kept):

| copy | typ | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| as the table above | 51.48 | 48.49 | 48.67 | 54.73 |
| Ctri scaled to `ac_loop`'s triangle height | 49.86 | 46.40 | 46.37 | 53.53 |
| no hysteresis | 51.83 | latched | 48.40 | 55.01 |
| Ctri scaled, no hysteresis | 50.48 | latched | 46.54 | 54.44 |
| switches' on-resistance following the battery | 51.02 | 47.62 | | |
| switches' delays following the battery | 51.50 | 48.47 | | |
| 2.5 pF on every summing node in place of 1 pF | 51.58 | 48.55 | 48.70 | 54.75 |

The largest term left is the triangle's height. The gain of `ac_loop`'s element is the battery over the triangle's peak-to-peak height. The transistor carrier answers each `dir` edge with a step of about 30 mV, so its height (0.257 V at typ) exceeds the height of its ramps (0.210 V at typ, slope 0.2045 V/us against the model's 0.2051 V/us). The model's comparators see the ramp, as the transistor comparators do, so its loop gain is 1.4 dB (fast_cold) to 1.9 dB (slow corners) above `ac_loop`'s. With Ctri scaled by the ratio of the model's ramp height to `ac_loop`'s (0.81 to 0.85), the pair's error fell to 0.79, 1.74, 1.55 and 0.29 dB. With CF in the model the comparator's hysteresis (33 to 42 mV) moves the pair by 0.4 dB at most, where it moved it by up to 1.1 dB at slow_hot before. At slow_cold the copy without hysteresis latched with both legs high. The on-resistance is the next term after the height, and the delays and the summing node's capacitance are negligible.

The whole driver on transistors with 50 mV of ripple at 10172.5 Hz (`make switching`, two ripple periods after one of settling, `doc/runs/switching.txt`) read 47.6 / 46.0 / 41.3 dB at typ, 44.4 / 43.5 / 38.6 at slow_cold, 47.5 / 48.1 / 41.8 at slow_hot and 54.3 / 47.7 / 44.8 at fast_cold. The model's pair lies 3.9, 4.1, 1.2 and 0.4 dB above it. Leg P of the whole driver rejects 1.7 and 5.5 dB more than the model's at typ and slow_hot, leg N 2.4 dB more at slow_hot, and the legs agree within 1.3 dB elsewhere. An earlier run of one ripple period after 10 frames of settling read the legs 2 to 4.6 dB lower, because they had not settled, and the comparisons made with it here before are void. With Ctri scaled and the on-resistance following the battery, the pair read 49.40 dB at typ and 45.55 dB at slow_cold, still 1.8 and 1.2 dB above the whole driver.

## Pop

The pop mode runs the RTL's sequencer through enable and disable with the product's counts. The testbench sets no parameter of `pwm_mod`, so N_BIAS and N_SETTLE are its defaults, and the bench prints the counts it saw (`pop_bias_clocks`, `pop_settle_clocks`). `en` rises in off, eight frames after the start, and falls 200 frames (410 us) after `hold_n` has risen. The run ends 200 frames after `hold_n` has fallen, so each event's record runs well past the A-weighted peak of a step. A run takes about 1 s.

`scripts/pop.py` weights the differential record `outp - outn` with the A-weighting of IEC 61672-1:2013, Annex E, normalised to 0 dB at 1 kHz. Each clock average is held over its own clock, so the weighted record is the sum of the weighted steps between clocks. The step response is taken in closed form from the partial fractions of A(s)/s and convolved with the record's steps by FFT. A unit step peaks at 0.9689 after 56.3 us, so 1 mV of differential offset reads -60.3 dBV. Each event's filter starts at rest on the level before the event:

- the enable's on the clocks before `en` rises, where both legs are low and the difference is exactly 0 V;
- the disable's on the mean of the 48 frames before `en` falls, which is also the printed offset.

One frame is not enough for the disable. Under mismatch a leg's frame average can move by 0.5 mV from frame to frame at idle (period 3 in leg P of one sample at typ, longer patterns in others), and a rest on one such frame reads as a step of that size. One sample read -61.7 dBV that way and -83.5 dBV with the 48-frame rest, for 0.06 mV of offset.

| figure | meaning |
|---|---|
| pop_enable_dbv | A-weighted peak of `outp - outn` from the start until `en` falls (dBV) |
| pop_disable_dbv | the same from 48 frames before `en` falls to the end of the run |
| pop_dbv | the worse of the two |
| pop_offset_mv | mean of `outp - outn` over the 48 frames before `en` falls, the differential offset at idle |
| pop_held_enable_dbv | pop_enable_dbv of a second run with sample +32 at the input until `ready` rises |
| pop_held_deviation_v | largest difference of either leg's record between that run and the first |
| pop_bias_clocks, pop_settle_clocks, pop_stop_clocks | clocks from `bias_en`'s rise to `hold_n`'s, from `hold_n`'s rise to `ready`'s, and from `en`'s fall to `hold_n`'s |

The RTL takes the sample only once `ready` has risen, so the run with the held sample must equal the first run clock for clock, and pop_held_deviation_v is exactly 0. A trial copy of the RTL that took the sample in settle read pop_held_enable_dbv -25.6 dBV and a deviation of 1.39 V with the hand-typed parameters. A peak below 1 nV reads -180 dBV.

### Offsets of each leg

`benches/model_offsets.sp` holds both legs' integ1, integ2 and pwm_comp as separate instances, because copies made with `m` share one mismatch draw. The loop filters are held as at enable, and each OTA follows its reference. Its input offset is the summing node's distance from the reference plus its output over its gain (`int1_a0`, `int2_a0` from the other decks). Holding the inputs at `vcm` instead, so that no current crosses the reset switch, moved the difference between the legs' integ1 summing nodes by 3% at most in three samples. The comparators share one triangle input and one threshold, and a DC sweep each way gives each leg's two switching points, read where `gn` crosses half the battery. The `model` bench runs the same deck, so its legs are identical apart from the operating point's tolerance.

Without mismatch both legs' offsets agree to 1e-12 V at typ and exactly at slow_hot. The pop then reads -92.0 dBV at typ, from frame patterns that the tiny difference starts, and -180 dBV at slow_hot (`signoff sim signoff/fosdriveloop.toml model --corner C -j 1`). Row pop without mismatch can therefore fail only through an asymmetry of the sequence or of the model.

The `pop` bench (`scripts/model.py --pop`) runs the block decks and the two pop runs alone, for each mismatch sample. At DC only integ1's offsets matter, and the offset is 1 + Rfb/Rin = 1.6 times the difference between the legs' integ1 offsets. integ2's and the comparator's offsets act only while the loop settles after the hold. Left out of the model are the mismatch of Rin and Rfb between the legs, worth 0.07 mV at the output in the sample with the largest offset of an earlier run (a trial copy of the deck with current probes gave Rfb/Rin of 0.60023 and 0.60163, times the 50 mV between `vcm` and the pulses' average), and the bridge switches' mismatch, which carries no current at idle.

Ten samples at typ, `signoff sim CONFIG pop --corner typ --samples 10 -j 1` with a configuration that adds a row of 10 samples at typ on `pop.pop_dbv` to the driver's:

| sample | pop_enable_dbv | pop_disable_dbv | pop_offset_mv | integ1, P - N (mV) | integ2, P - N (mV) | comparator, P - N (mV) |
|---|---|---|---|---|---|---|
| 1 | -70.8 | -71.0 | -0.29 | -0.18 | -0.04 | 4.4 |
| 2 | -66.0 | -66.4 | 0.49 | 0.31 | 0.14 | 0.1 |
| 3 | -60.4 | -60.5 | -0.98 | -0.61 | -0.23 | 2.3 |
| 4 | -59.2 | -59.2 | 1.14 | 0.71 | 0.13 | -4.7 |
| 5 | -79.4 | -80.5 | 0.10 | 0.06 | 0.19 | -0.5 |
| 6 | -56.9 | -57.2 | 1.43 | 0.89 | 0.14 | 3.4 |
| 7 | -57.2 | -57.2 | -1.43 | -0.89 | 0.05 | 3.3 |
| 8 | -62.2 | -63.2 | 0.72 | 0.45 | -0.30 | 6.7 |
| 9 | -67.9 | -68.6 | 0.39 | 0.24 | 0.20 | 1.3 |
| 10 | -66.2 | -66.4 | -0.50 | -0.31 | 0.10 | 0.8 |

The offset's mean -/+ 3 sigma is -2.63 to 2.84 mV, against -1.73 to 1.73 mV of `ac_loop`'s offset row at typ. The two benches draw different devices with the same seeds, because ngspice hands the draws out in netlist order, so the samples cannot be compared one by one. An earlier run of the same bench, whose deck loaded each comparator with a bridge leg and so drew other devices, gave -2.00 to 2.07 mV and one sample over -60 dBV (-56.1 dBV for 1.63 mV). Each sample takes 70 to 113 s, nearly all of it in the block decks, and the ten took 14 min 45 s on one core. `doc/failures/pop-under-mismatch.md` has the attempts to meet -60 dBV in every sample.

## Planted faults

`interlock_delay_long_l` lengthens the rising dead time to 39 ns (typ), 47 ns (slow_cold), 54 ns (slow_hot) and 30 ns (fast_cold), with rising delays of 57, 68, 72 and 48 ns. These are `model_pwm_stage`'s figures with the fault's pwm_comp netlist. With them in a copy of each corner's parameter file, the model's THD reads -72.2, -68.9, -67.3 and -69.5 dB. Without CF it read -71.7, -56.1, -65.1 and -78.4 dB, and the -56.1 dB at slow_cold came with integ1 in its current limit for 200 000 steps in each half-loop. With CF the fault is no longer caught by row thd (at most -60 dB) at any corner, and `signoff/pending` lists it. The same slip in all three inverters of the delay gave a rising dead time of 378 ns at slow_hot, where `model_pwm_stage` read a negative falling delay and the model refused its parameters, which is no catch.

`ota_sink_half` draws the OTA's output sink with 8 units instead of 16. Every OTA then has half of its sink current, and the model's THD at -6 dBFS read -52.2 dB at typ and -58.8 dB at slow_hot in trial runs of the `model` bench on a patched copy of the tree (`signoff sim signoff/fosdriveloop.toml model --corner C --samples 0 -j 1`), so it fails row thd.

## Sweeps

`make model-sweep` runs the block decks alone at each of the four corners (bench `model_blocks` of `crossings/model_sweep.toml`, which is `scripts/model.py --blocks-only`), and then `scripts/model_sweep.py` runs the model with that corner's parameter file:

- THD at 1 kHz from -40 to 0 dBFS, with harmonics 2 to 10 each;
- supply rejection at sample +32 for ripple periods of 4800 to 24 frames (101.7 Hz to 20.3 kHz), over at least two whole periods and 480 frames after 240 frames of settling;
- every static code, 48 frames after 240, with each leg's largest frame-to-frame duty step and its largest change over 2 and over 3 frames.

A leg whose step exceeds 0.001 is marked period 2 or period 3 when its change over that many frames is under a quarter of the step, and moving otherwise. The report `doc/runs/model_sweep.txt` lists as misses every stopped point, THD above -60 dB at any amplitude, rejection under 38 dB at 10172.5 Hz and every pattern other than steady. The sweep is not part of CI.
