# Loop model

The loop model is real-number SystemVerilog that runs the whole driver for records of tens of milliseconds, which the transistor benches cannot reach. It carries THD at 1 kHz and the supply rejection at 10 kHz, and its parameters come from block benches at the same corner. The modulator inside it is the project's RTL (every file of `RTL_SOURCES` in `rtl/rtl.mk`), clocked at 125 MHz, and the analog blocks are classes of the package `model/loop_model.sv`, one file a block.

| file | block | equations |
|---|---|---|
| `model/integrator.svh` | OTA in an inverting integrator | summing-node charge `dq/dt` = resistor currents, one-pole OTA `dvo/dt = wp (A0 (vp - vs) - vo)`, output current limit, output clamps, reset switch across the feedback capacitor |
| `model/integ1.svh` | integ1 | Rin from the pulse, Rfb from the leg, C1, reference `vcm` |
| `model/integ2.svh` | integ2 | R2 with Cz across it, C2, reference `int2_ref_ratio` times vlogic |
| `model/carrier.svh` | carrier | `dir` through Rtri into Ctri, Rdc across Ctri, reference `car_ref_ratio` times vlogic, reset switch across Ctri |
| `model/pwm_comp.svh` | pwm_comp | leg high while `tri - v2` is above the offset, with hysteresis |
| `model/bridge_leg.svh` | bridge_leg | delay, dead time, on-resistance, body diodes |
| `model/receiver.svh` | receiver | `L di/dt = v(outp) - v(outn) - R i` |
| `model/half_loop.svh`, `model/driver.svh` | half_loop, driver | the connections, and `vcm` from the battery through `vcm_r` with `vcm_c` |

## Operation

The model takes 1 ns steps, eight a clock. Every step runs the receiver and both legs first, then `vcm`, the carrier and each half-loop's integrators, and then the comparators. A comparator crossing is placed within its step by linear interpolation of `tri - v2`, and the leg's switch edges follow it in continuous time. Between two edges the receiver current is an exact exponential, so each leg's output is integrated exactly over the step and integ1 sees that average through Rfb. The edges are therefore not tied to the 1 ns grid.

The battery feeds both legs, `vcm` and each OTA's input offset (`*_ps` times the battery's deviation from its nominal value). integ2 and the carrier are referenced to the logic rail, which carries no ripple. The differential supply rejection is the small difference of the two legs' common-mode responses, so every one of these paths is kept in both half-loops.

While `rst_n` is low the switches across C1, C2 and Ctri are closed, each OTA follows its own reference, the comparators are held low and both legs conduct to ground.

Some quantities have no parameter in the interface, and the model fixes them:

- a body-diode drop of 0.65 V, which sets a leg's output during dead time (below ground for current leaving the leg, above the battery for current entering it);
- 1 pF from each summing node to ground (see `doc/failures/model-summing-node-jump.md`);
- logic levels of exactly 0 V and vlogic at Rin and Rtri, and ideal reset switches.

integ1's input filter CF, the receiver pins' capacitance and the comparator's battery sensitivity are not modelled.

## Parameters

The parameter file holds one `name value` pair a line in SI units, and `#` starts a comment. An unknown, repeated, missing or unparsable name stops the model with a non-zero exit. The meaning of each name is fixed by the interface below.

| name | meaning |
|---|---|
| vbat, vlogic | battery and logic rail (V) |
| vcm_r, vcm_c | each resistor of the mid-rail divider and its capacitor |
| rin, rfb, c1 | integ1 |
| r2, cz, c2, int2_ref_ratio | integ2 |
| rtri, ctri, rdc, car_ref_ratio | carrier |
| int1_*, int2_*, car_* | each OTA: `a0` DC gain (V/V), `gbw` unity-gain frequency (Hz), `iout_max` output current either way, `vout_min` and `vout_max` output swing, `ps` input offset per volt of battery deviation |
| comp_offset, comp_hyst | `tri - v2` midway between the two switching points, and the distance between them (V) |
| delay_rise, delay_fall | comparator crossing to the switch that ends the transition turning on (output rising or falling) |
| dead_rise, dead_fall | both switches off before that switch turns on |
| ron_p, ron_n | bridge PMOS and NMOS on-resistance |
| r_load, l_load | receiver |

A delay must exceed its dead time by at least one step. `tests/cases/model_typ.params` is a hand-typed test case with values from the schematics and the plan's budgets, not a measured set.

## Running

`make model` builds `build/model/model_tb` with Verilator. It runs as

    build/model/model_tb +params=FILE +out=PREFIX +mode=thd|psrr|static [+amplitude_dbfs=-6] [+tone_hz=1000]
        [+sample=32] [+ripple_v=0.05] [+ripple_hz=F] [+settle_frames=N] [+record_frames=N] [+vbat=V] [+vlogic=V]

Reset is held for four frames. The record starts at a bottom turning point `settle_frames` frames after the release and holds `record_frames` frames. `PREFIX.out.bin` holds the average of v(outp) and v(outn) over every 8 ns clock as little-endian float64 pairs. The clock average is the exact integral of the output, and its nulls fall on 125 MHz and its multiples, so no PWM sideband folds onto an audio frequency. `PREFIX.duty.txt` holds each leg's duty in every frame of the record, counted between top turning points so that each window holds one whole output pulse.

| mode | stimulus | defaults |
|---|---|---|
| thd | sine at `tone_hz` and `amplitude_dbfs` (full scale is 64 codes), shaped to 7 bits by second-order error feedback, one sample a frame for the next bottom turning point | 250 frames settling, 15625 recorded (32 periods of 1 kHz) |
| psrr | static `sample`, battery ripple of `ripple_v` peak at `ripple_hz` (48 frames, 10172.5 Hz) | 240 and 480 (ten ripple periods) |
| static | static `sample`, no ripple | 200 and 48 |

`scripts/model_run.py PARAMS` runs the thd and psrr modes and prints the figures, and its function `measure()` serves the `model` bench. `scripts/spectrum.py` takes each component from the whole record by a single-frequency DFT, and refuses a record that is not a whole number of periods, holds fewer than two periods or 64 samples, or holds a value that is not finite.

| figure | meaning |
|---|---|
| thd_db, h2_db to h10_db | harmonics 2 to 10 of the differential output, relative to the fundamental |
| psrr_db | ripple amplitude over the differential output's component at the ripple frequency, at sample +32 (75% code) |
| psrr_leg_p_db, psrr_leg_n_db | the same for each leg's own output |
| psrr_duty_p, psrr_duty_n | mean duty of each leg |
| thd_duty_step_p/n, psrr_duty_step_p/n | largest frame-to-frame duty change of each leg in that record |

A period-2 or period-3 pattern in the frame duty would be a subharmonic limit cycle. The ripple record holds a multiple of 48 frames, which is divisible by both, and the duty steps are printed beside each figure.

## Results with the hand-typed parameters

The figures of the `model` bench, with parameters measured at each corner, are in the README's results and in `doc/datasheet.md`.


These figures come from the model with `tests/cases/model_typ.params`, not from measured parameters or transistors. The slow and fast columns change only vbat and vlogic in that file. Each column was made by `python3 scripts/model_run.py FILE` on the model of the commit that added this table.

| figure | typ (1.2 V, vlogic 1.2) | vbat 1.1, vlogic 1.26 | vbat 1.32, vlogic 1.14 |
|---|---|---|---|
| thd_db | -83.8 | -83.8 | -82.7 |
| h3_db | -92.8 | -94.6 | -87.6 |
| psrr_db | 46.85 | 44.96 | 47.75 |
| psrr_leg_p_db / psrr_leg_n_db | 1.81 / 1.86 | 1.80 / 1.85 | 1.83 / 1.87 |
| psrr_duty_p / psrr_duty_n | 0.338 / 0.660 | 0.271 / 0.640 | 0.401 / 0.680 |
| psrr_duty_step_p / psrr_duty_step_n | 0.0026 / 0.0009 | 0.0033 / 0.0011 | 0.0020 / 0.0007 |

At typ the static mode (`+mode=static +sample=63`, and `-64`) gives leg P a duty of 18.4% and 82.0% in the last recorded frame. The thd run takes about 16 s on one core and the psrr run under 1 s.

## Sweeps

`make model-sweep` runs the block decks alone at each of the four corners (bench `model_blocks` of `crossings/model_sweep.toml`, which is `scripts/model.py --blocks-only`), and then `scripts/model_sweep.py` runs the model with that corner's parameter file:

- THD at 1 kHz from -40 to 0 dBFS, with harmonics 2 to 10 each;
- supply rejection at sample +32 for ripple periods of 4800 to 24 frames (101.7 Hz to 20.3 kHz), over at least two whole periods and 480 frames after 240 frames of settling;
- every static code, 48 frames after 240, with each leg's largest frame-to-frame duty step and its largest change over 2 and over 3 frames.

A leg whose step exceeds 0.001 is marked period 2 or period 3 when its change over that many frames is under a quarter of the step, and moving otherwise. The report `doc/runs/model_sweep.txt` lists as misses every stopped point, THD above -60 dB at any amplitude, rejection under 38 dB at 10172.5 Hz and every pattern other than steady. The sweep is not part of CI.
