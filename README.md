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

Figures from the `signoff run` of this tree (build/signoff/fosdriveloop/spec/values.csv). Every figure below comes from the schematic netlists with estimated wire loads. No layout is extracted yet, and the loop model is not built yet.

RESULTS_TABLE

The open-loop bridge at the same 75% code rejects battery ripple by 6.0 dB only (`ac_loop` prints `open_loop_psrr_db`, from Dp - Dn).

## Set-up

Two commands, from the project root:

| command | what it does |
|---|---|
| `make tran` | builds the netlists and the modulator image, then runs the whole-circuit transient at typ and prints its figures |
| `make test` | builds everything, runs the measurement tests, then `signoff run` on each configuration in `signoff/`; `.ci/run` calls it |

`make sim BENCH=ac_loop CORNER=slow_cold` runs one bench at one corner while designing.

## Tools

The project needs:

- `signoff`, the sign-off command of this machine. It runs the benches at every corner and holds each figure to the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`.
- ngspice 45 with XSPICE d_cosim and its `vlnggen` script, Verilator 5, Icarus Verilog 12 or later, and xschem.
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

## Status

What is not built yet, or not met, is listed with its reason in `signoff/pending`, which CI prints. In short: the real-number loop model (rows thd and model_psrr), the modulator's OpenROAD flow (rows flow_drc, flow_setup and flow_hold), the drawn integ1 with its analog configuration, and the planted faults that come with the model and the layout.
