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

Figures from one `signoff run signoff/fosdriveloop.toml` of this tree (it leaves them in `build/signoff/fosdriveloop/spec/values.csv`). Every figure comes from the schematic netlists with estimated wire loads. The supply rejection row, which the specification judges on the extracted loop filter, is judged here on the schematic. Figures with the drawn integ1 extracted are under Drawn integ1 below. The loop model is not built yet.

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

## Drawn integ1

integ1 (the first integrator with Rin, Rfb, C1, the input filter and its OTA) is drawn by `layout/integ1.py` from the kit's PCells. `make layout` writes `build/gds/integ1.gds`. The script reads the load-free netlist `build/lvs/integ1.spice` and stops when the schematic no longer agrees with what it draws (C1 and CF unit count and size, the Rin and Rfb segment counts, CF's nodes, the input pair's fingers).

![integ1 layout](doc/integ1_layout.png)

The picture is drawn by `make doc/integ1_layout.png` from the GDS of this tree. It shows the layout only, nothing simulated.

The block is 337.4 x 198.6 um (67,012 um2). It contains:

- C1, 16 units of 30.22 um in a 4 x 4 common-centroid array with a ring of 20 dummy units, both plates of every dummy on vss (right). Top plates are sum, bottom plates out.
- Rin (10 segments) and Rfb (6) of 15 kohm rppd interleaved in one row with a dummy at each end, and the OTA's RZ beside them (bottom left), then the Miller capacitor Cc.
- The OTA and the reset switch in three tap rings: the NMOS bias mirror, tail, sink, reset switch and inverter; the input pair as two-finger devices crossed over two rows with end dummies; the PMOS mirror interleaved with end dummies, the second stage and the PMOS reset devices.
- CF, the input filter, two C1-size units from rin5 (between the fifth and sixth Rin segments) to vss, above the PMOS row (top left).
- A vertical Metal3 trunk for each net between the devices and C1, with the ports labelled at their top ends.

CF sits in the corner that the height of the C1 array leaves free, so the block grew only by one trunk pitch (1.2 um). rin5 reaches it on its own trunk beside `in`, away from sum, and the bottom plates face the substrate on vss. We did not use the dummy ring of C1. Every dummy there has both plates joined to vss, so a CF unit would have to be cut out of the ring and rin5 routed across the array, and two units would be needed on opposite sides to keep the ring symmetric. Beside the resistor row the two units would have widened the block by about 65 um.

`signoff run signoff/integ1.toml` (its `--only drawn` part takes 20 s) gives:

| check | result |
|---|---|
| DRC, kit deck | 0 errors |
| LVS | 47 devices and 8 ports match |
| extracted wiring capacitance (C only) | 1206 fF |
| planted fault `integ1_c1_top_plate_on_out` | caught by LVS |

Most of the wiring capacitance is plate and trunk capacitance to the substrate: vss 755 fF, out 338 fF, sum 296 fF. The OTA's internal nodes carry more than the schematic's estimated loads (mir 131 fF, first 102 fF and tail 92 fF against 5 fF each). rin5 carries 49 fF, and it couples 6 fF each to `in`, `fb` and the OTA's zero node.

### Loop with integ1 extracted

`ac_loop` with the extracted integ1 in both half-loops, from `signoff run signoff/integ1.toml -j 2` of this tree (`build/signoff/integ1/spec/ac_loop/CORNER/run.log`):

| figure | limit | typ | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|---|
| supply rejection at 10 kHz (dB) | >= 38 | 53.97 | **37.31** | **no figure** | 56.59 |
| closed-loop gain at 5 kHz (dB) | -4.94 to -3.94 | -4.42 | -4.41 | | -4.43 |
| loop phase margin, leg P / leg N (deg) | >= 45 | 61.4 / 60.4 | 61.4 / 63.0 | | 58.9 / 59.2 |
| crossover, leg P / leg N (kHz) | | 140 / 132 | 118 / 134 | | 149 / 151 |
| full-scale duty margin (%) | >= 5 | 18.58 | 9.61 | | 19.05 |
| duty change around the measured frame (%) | <= 0.5 | 0.17 | 0.23 | | 0.06 |
| edge ripple factors, least and largest | 0.8 to 1.6 | 1.21, 1.36 | 0.88, 1.41 | | 1.39, 1.44 |
| effective triangle of leg P / leg N (mV) | | 317 / 340 | 285 / 247 | | 419 / 412 |
| the same, battery 50 mV up (mV) | | 319 / 350 | 258 / 257 | | 428 / 418 |

At slow_hot the first switching run stops at 1.006 us, right after reset release, with "timestep too small" at node sbat, so the bench quits and prints nothing. The driver's configuration runs the same deck with the same extracted integ1, and there slow_hot runs through. The only difference we found between the two decks is the kit's buffer cells, which the driver's configuration leaves unextracted. Every operating point converged by gmin or source stepping, with no transient fallback.

At slow_cold the effective triangle of leg P falls from 285 to 258 mV when the battery rises by 50 mV. Through the averaged element this carries battery ripple into leg P's duty, and we take it to be the cause of the shortfall. No run has isolated it yet, and the schematic has not been run at slow_cold with the current bench.

The same bench through the driver's configuration (`signoff sim signoff/fosdriveloop.toml ac_loop --corner CORNER --samples 0`, integ1 extracted) gives:

| corner | supply rejection (dB) | phase margin (deg) | full-scale duty margin (%) |
|---|---|---|---|
| slow_cold | **37.49** | 61.4 | 9.61 |
| slow_hot | 42.41 | 62.8 | 9.54 |
| fast_cold | 56.59 | 58.9 | 19.05 |

The supply rejection row of integ1 stays open in `signoff/pending`.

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
| `layout/` | `integ1.py`, the drawing of integ1 from the kit's PCells, and `integ1_png.py` for its picture |
| `doc/` | `design_review.rst`, `failures/` and `integ1_layout.png` |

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

What is not built yet, or not met, is listed with its reason in `signoff/pending`, which CI prints. In short: supply rejection at the slow corners, the real-number loop model (rows thd and model_psrr), the modulator's OpenROAD flow (rows flow_drc, flow_setup and flow_hold), supply rejection with the drawn integ1 extracted (slow_cold, and slow_hot where the switching run stops), and the planted fault that comes with the model.
