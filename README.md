# fosdriveloop

fosdriveloop is a closed-loop class-D driver for a 32 ohm hearing-aid receiver on IHP SG13G2. A centre-aligned PWM modulator turns each 7-bit sample from the noise shaper into two pulse trains at 488.28 kHz. Each train enters a half-loop of two integrators, a PWM comparator and one leg of an H-bridge, and the bridge output is fed back to the first integrator, so battery ripple is suppressed by the loop gain instead of reaching the receiver. The analog blocks and the bridge run from the battery (1.1 to 1.32 V) on sg13_lv devices, and the modulator runs on a regulated 1.2 V logic rail.

```
 sample[6:0] ─┐                           ┌─ pwm_p ─► half_loop P ─► outp ─┐
 clk 125 MHz ─┼─► pwm_mod (logic rail) ───┤                                 ├─ 32 ohm + 100 uH
 rst_n ───────┘                           ├─ pwm_n ─► half_loop N ─► outn ─┘
                                          └─ dir ───► carrier ─► tri (to both comparators)

 half_loop:  pwm ─Rin─┬─► integ1 ─► R2 ∥ Cz ─► integ2 ─► pwm_comp (against tri) ─gp,gn─► bridge_leg ─► out
                      └──────────── Rfb ◄────────────────────────────────────────────────────────────┘
 bias: beta-multiplier with start-up, seven 1 uA outputs to the five OTAs and two comparators
```

## Results

Figures from one `signoff run signoff/fosdriveloop.toml` of this tree (it leaves them in `build/signoff/fosdriveloop/spec/values.csv`). Every figure comes from the schematic netlists with estimated wire loads. No layout is extracted yet, so the supply rejection row, which the specification judges on the extracted loop filter, is judged here on the schematic. The loop model is not built yet.

| row | limit | typ | slow_cold | slow_hot | fast_cold | bench |
|---|---|---|---|---|---|---|
| supply rejection, 10 kHz, 75% code | >= 38 dB | 44.3 | **37.4** | **36.7** | 46.1 | `ac_loop` |
| closed-loop gain at 5 kHz | -4.94 to -3.94 dB | -4.41 | -4.39 | -4.38 | -4.43 | `ac_loop` |
| loop phase margin | >= 45 deg | 55.8 | 52.8 | 52.2 | 53.7 | `ac_loop` |
| full-scale duty margin | >= 5 % | 18.6 | 9.6 | 9.6 | 19.1 | `ac_loop` |
| output offset, 10 mismatch samples at typ | reported | -1.14 to +1.29 mV | | | | `ac_loop` |
| output noise, 20 Hz to 20 kHz, estimate from .noise | <= 25 uVrms | 15.8 | 16.2 | 18.5 | 13.8 | `noise` |
| OTA phase margin in integ1 / integ2 / carrier | >= 60 deg | 76.2 / 77.6 / 80.1 | 80.5 / 82.2 / 85.5 | 78.2 / 79.5 / 82.2 | 73.6 / 75.0 / 77.0 | `ota_pm` |
| bias start-up, 1 us and 1 ms ramps | <= 2 us | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | `bias_start` |
| analog power at idle | <= 250 uW | 219.1 | | | | `tran` |
| start-up | <= 6 us | 1.51 | 1.51 | 1.51 | 1.51 | `tran` |
| edges beyond two a frame and leg | 0 | 0 | 0 | 0 | 0 | `tran` |
| least dead time, whole circuit | >= 1 ns | 3.44 | 4.05 | 4.83 | 2.61 | `tran` |
| step over ideal step | 0.9 to 1.1 | 1.006 | 1.003 | 0.994 | 0.989 | `tran` |
| step settling within 5% | <= 12 us | 7.86 | 7.77 | 7.89 | 6.69 | `tran` (judged at typ) |
| least dead time, 8 mismatch samples | >= 1 ns | 3.37 | | | 2.57 | `dead_time` |
| triangle centre after reset release | <= 10 mV | 3.3 | 3.3 | 4.1 | 2.5 | `carrier_reset` |
| modulator bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | | `rtl` |
| THD, model; model against transistors | <= -60 dB; <= 2 dB | not built | | | | `model` |
| routed modulator: violations, setup and hold slack | 0; >= 0 ns | not built | | | | `flow` |

Figures in bold miss their limit. Supply rejection at the slow corners is open in `signoff/pending`, with the attempts so far in `doc/failures/psrr-slow-margin.md`. The stretch goal of 46 dB is met at fast_cold only.

The bias start-up figure is the time from the battery at 90% to the bias current at 90% of its final value. The current gets there before the battery does at every corner, so the bench prints 0 (it prints the absolute time as `ib90_us`, 0.6 to 0.8 us after a 1 us ramp). Two of the ten offset samples printed values below 0.1 uV, which has not been looked into.

Figures of `ac_loop` that set its averaged elements, from the same run:

| figure | typ | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| triangle, peak to peak (mV) | 256 | 230 | 226 | 293 |
| triangle centre (mV) | 598 | 629 | 627 | 573 |
| effective triangle of leg P / leg N (mV) | 354 / 345 | 383 / 305 | 400 / 319 | 443 / 193 |
| crossover of leg P / leg N (kHz) | 101 / 103 | 73 / 88 | 70 / 83 | 113 / 230 |
| duty of leg P / leg N, element and switching run | 0.345 / 0.658 and 0.361 / 0.661 | 0.277 / 0.638 and 0.323 / 0.662 | 0.277 / 0.640 and 0.325 / 0.635 | 0.408 / 0.676 and 0.420 / 0.672 |
| leg switch resistance (ohm) | 0.71 | 0.86 | 0.94 | 0.55 |

The switching duty is taken at the comparator's zero crossings, which the hysteresis moves, so it reads a little above the element's duty.

The open-loop bridge at the same 75% code rejects battery ripple by 6.0 dB only (`ac_loop` prints `open_loop_psrr_db`, from Dp - Dn).

## Set-up

Two commands, from the project root:

| command | what it does |
|---|---|
| `make tran` | builds the netlists and the modulator image, then runs the whole-circuit transient at typ and prints its figures |
| `make test` | builds everything, runs the measurement tests, then `signoff run` on each configuration in `signoff/`; `.ci/run` calls it |

`make sim BENCH=ac_loop CORNER=slow_cold` runs one bench at one corner while designing.

`.ci/run` on a fresh clone with an empty HOME took 6 min 23 s on this machine's 8 cores (46.6 CPU-minutes), most of it in `tran` and `ac_loop`.

## Tools

The project needs:

- `signoff`, the sign-off command of this machine. It runs the benches at every corner and holds each figure to the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`.
- ngspice 45 with XSPICE d_cosim and its `vlnggen` script, Verilator 5, Icarus Verilog and xschem.
- The IHP SG13G2 open PDK under `PDK_ROOT`.
- Python 3 with pytest (`.ci/run` installs pytest).

## Tree

| path | contents |
|---|---|
| `xschem/` | leaf cells: `ota`, `integ1`, `integ2`, `carrier`, `pwm_comp`, `bridge_leg`, `bias` |
| `spice/` | `half_loop` and `driver`, hand-written |
| `rtl/`, `tb/` | modulator, its d_cosim wrapper, the self-checking bench and the reset test |
| `benches/` | ngspice decks `ac_loop`, `noise`, `ota_pm`, `carrier_reset`, `bias_start`, `dead_time`, `tran` |
| `scripts/` | `tran_measure.py` (edges, dead time, step figures of `tran`), `rtl_check.sh` |
| `signoff/` | configuration, locked limits, pending list |
| `tests/` | tests of the measurement script, planted faults |
| `doc/` | `design_review.rst` and `failures/` |

## Benches

- `ac_loop` runs both half-loops as transistors, switching at the 75% code, for four frames after reset release. From the last frame it measures the triangle, the slopes of the triangle and of each integ2 output ahead of each comparator crossing (the ripple factor), and the switch resistance. These set one averaged element per leg (`VBAT * D - I * Ron`, with `D = 1/2 + (vtri_centre - v2)/Vtri_eff`) around transistor integrators, which then give the loop gain, phase margin, closed-loop gain, supply rejection, full-scale duty margin and offset.
- `noise` is `.noise` of the same averaged loop at idle code. ngspice has no periodic noise analysis, so this is an estimate of the integrators, resistors and bias, shaped by the closed loop. The rppd model was checked to give the thermal noise of its resistance (15.77 nV/rtHz for 15 kohm at 27 C).
- `tran` runs the whole driver with the modulator through d_cosim for 20 us: battery ramp of 1 us, reset released at 1.0 us, a +8-code step taken at 6.632 us. `scripts/tran_measure.py` reads its waveform.

## Departures from the plan

The first switching runs moved a few values away from the plan. Each has a note in `doc/failures/`.

| item | plan | now | reason |
|---|---|---|---|
| bench mid-rail `vcm` | 2 x 100 kohm, 100 pF | 2 x 20 kohm, 10 pF | the 5 us time constant left the input pairs off at reset release |
| Ctri | 13.7 pF | 19.2 pF (14 units) | the ripple factor costs about 4.5 dB of PWM gain at the slow corners, and a smaller triangle wins part of it back |
| carrier reference divider | high-ohmic | 4 x 37.5 kohm a side | the input pair's gate capacitance dragged the reference during the battery ramp |
| PWM comparator | no hysteresis | about 17 mV each way | the bridge edge kicks integ2's output back across the triangle |
| modulator in `tran` | d_cosim through Icarus | d_cosim through Verilator (`vlnggen`) | the Icarus shim reports an error whenever ngspice rejects a time step |

## Status

What is not built yet, or not met, is listed with its reason in `signoff/pending`, which CI prints. In short: supply rejection at the slow corners, the real-number loop model (rows thd and model_psrr), the modulator's OpenROAD flow (rows flow_drc, flow_setup and flow_hold), the drawn integ1 with its analog configuration, and the planted faults that come with the model and the layout.
