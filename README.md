# fosdriveloop

fosdriveloop is a closed-loop class-D driver for a 32 ohm hearing-aid receiver on IHP SG13G2. A centre-aligned PWM modulator turns each 7-bit sample into two pulse trains at 488.28 kHz, each closed through two integrators, a PWM comparator and one leg of an H-bridge, so battery ripple is suppressed by the loop gain. The analog blocks run on sg13_lv devices from the battery (1.1 to 1.32 V), the modulator and its enable sequencer from a 1.2 V logic rail, and `vcm` is a clean 0.55 V from the chip's reference.

```
 sample[6:0] ─┐                           ┌─ pwm_p ─► half_loop P ─► outp ─┐
 clk 125 MHz ─┤                           ├─ pwm_n ─► half_loop N ─► outn ─┴─ 32 ohm + 100 uH
 rst_n ───────┼─► pwm_mod (logic rail) ───┼─ dir ───► carrier ─► tri (to both comparators)
 en ──────────┘    sequencer ─► ready     ├─ hold_n ► integrators, carrier, comparators (held)
                                          └─ bias_en ► bias ─► every OTA and comparator

 half_loop:  pwm ─Rin/2─┬─Rin/2─┬─► integ1 ─► R2 ∥ Cz ─► integ2 ─► pwm_comp (against tri) ─gp,gn─► bridge_leg ─► out
                        CF      └──────────── Rfb ◄──────────────────────────────────────────────────────────┘
                        ┴
 integ1 reference: vcm, 0.55 V from the chip's reference (10 kohm, 10 pF in the benches)
 integ2 reference: half the logic rail, from its own divider
 bias: beta-multiplier with start-up, or 1 uA into iref with bias_ext high; seven 1 uA outputs, all off with bias_en low
```

## Results

Run X is the CI run of commit 14036c0, run Y that of 136d93d:

| row | limit | typ | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|---|
| supply rejection, 10 kHz, 75% code (`ac_loop`) | >= 38 dB | 49.4 | 45.0 | 45.1 | 54.1 |
| the same, `signoff/integ1.toml` | >= 38 dB | 49.4 | 44.9 | 45.3 | 54.2 |
| the same under mismatch, 10 samples | >= 38 dB |  |  | 44.9 to 45.8 |  |
| leg P's own rejection | >= 30 dB | 43.9 | 41.9 | 42.2 | 46.9 |
| leg N's own rejection | >= 30 dB | 40.4 | 37.6 | 37.7 | 44.0 |
| open-loop bridge, same elements and duties | reported | 10.5 dB | 9.3 dB | 9.3 dB | 11.7 dB |
| closed-loop gain at 5 kHz | -4.94 to -3.94 dB | -4.43 | -4.42 | -4.42 | -4.44 |
| loop phase margin | >= 45 deg | 63.7 | 63.7 | 63.8 | 63.5 |
| crossover, leg P / leg N | reported | 169 / 169 kHz | 143 / 143 kHz | 143 / 143 kHz | 203 / 203 kHz |
| full-scale duty margin | >= 5 % | 12.4 | 10.2 | 10.1 | 14.5 |
| triangle's height, change between frames (stage run) | <= 1 mV | 0.09 | 0.08 | 0.11 | 0.13 |
| output noise, 20 Hz to 20 kHz (estimate) | <= 25 uVrms | 15.9 | 16.4 | 18.8 | 13.9 |
| OTA phase margin, integ1 / integ2 / carrier | >= 60 deg | 79.5 / 71.3 / 80.2 | 84.1 / 75.3 / 85.6 | 81.8 / 72.9 / 82.3 | 76.6 / 68.8 / 77.1 |
| analog power at idle | <= 250 uW at typ | 232.3 |  |  |  |
| start-up (two edges a frame) / settled start | <= 6 us | 1.51 / 3.56 | 1.51 / 3.56 | 1.51 / 3.56 | 3.56 / 3.56 |
| extra edges / duty moves after start-up | 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| dead time, whole circuit | >= 1 ns | 3.83 | 4.61 | 5.50 | 2.86 |
| dead time under mismatch, 8 samples at typ and fast_cold | >= 1 ns | 2.82 to 3.85 |  |  |  |
| step ratio, 8-code step | 0.9 to 1.1 | 1.001 | 1.013 | 1.011 | 0.996 |
| step settling | <= 12 us at typ | 6.82 |  |  |  |
| largest voltage across a bridge switch, `tran` / `tran_reset` | <= 1.8 V | 1.61 / 1.29 | 1.58 / 1.19 | 1.54 / 1.18 | 1.69 / 1.41 |
| reset held 4 us: edges / release to settled | 0 / <= 6 us | 0 / 2.56 | 0 / 2.56 | 0 / 2.56 | 0 / 2.56 |
| bias with `bias_ext` high, worst output error at these four corners; at 70 C with tt or ff devices the outputs run more than 10 % high, because the idle beta-multiplier's M2 leaks into the reference mirror | <= 10 % | 7.5 | 5.2 | 7.8 | 8.3 |
| bias start-up, 1 us and 1 ms ramps | <= 2 us | 0.00 / 0.00 | 0.00 / 0.00 | 0.00 / 0.00 | 0.00 / 0.00 |
| triangle centre after reset release, against its centre 5.12 us later while it still settles; 27 to 49 mV from the settled centre | <= 10 mV | 6.0 | 5.9 | 6.7 | 5.3 |
| offset at idle, mean -/+ 3 sigma of 10 samples | reported | -1.73 to 1.73 mV |  | -1.81 to 1.79 mV |  |
| THD at 1 kHz and -6 dBFS, loop model | <= -60 dB | -85.7 | -82.7 | -80.7 | -89.8 |
| supply rejection at 10172.5 Hz, model / `ac_loop` | reported | 51.5 / 49.1 dB | 48.5 / 44.7 dB | 48.7 / 44.8 dB | 54.7 / 53.8 dB |
| model against `ac_loop` | <= 2 dB | **2.41** | **3.83** | **3.85** | 0.91 |
| leg N's duty step at code 0, whole driver switching | <= 0.01 |  |  | **0.177** |  |
| routed modulator: route violations, worst setup and hold slack over the slow and fast libraries (run Y) | 0, >= 0, >= 0 | 0, 4.188 ns, 0.133 ns |  |  |  |
| battery current in off, `enable` (run Y) | <= 1 uA | 0.62 |  |  | **1.43** |
| logic-rail current in off (dividers), run Y | reported | 6.41 |  |  | 6.80 |
| N_BIAS over bias and OTA settling, run Y | >= 1.25 | 1.60 to 1.65 over the corners, 1.40 at slow_hot |  |  |  |
| edges in hold / first-edge frames / stop skew, run Y | 0 / 0 / <= 8 ns | 0 / 0 / 0 at every corner |  |  |  |
| pop, loop model, run Y | <= -70 dBV | -86.7 dBV at worst |  |  |  |
| pop under mismatch, 10 samples at typ, run Y | <= -60 dBV | **-57.0** at worst, -76.9 at best |  |  |  |

The figures come from run X: `.ci/run` on a fresh clone of commit 14036c0 with an empty HOME, which ran `signoff run` on both configurations. In `signoff/fosdriveloop.toml` every bench simulates the drawn integ1 extracted (C only) and the other cells from their schematics with estimated wire loads; `signoff/integ1.toml` runs `ac_loop` once more for its own row. The datasheet, with pins, operating conditions, the characteristics over the corners and the main curves, is `doc/datasheet.md`. Noise is an estimate from `.noise` of the averaged loop, since the circuit is clocked. THD and the model's rejection come from the loop model with parameters that its block decks measured at the same corner, and the flow rows from the routed modulator.

The modulator's bench and its reset test pass (0 errors, 0 unknown outputs), and three of the four planted faults of the driver are caught: `pwm_n_short_pulse` by the modulator's bench, `ota_miller_cap_tenth` by row ota_pm_int1, and `ota_sink_half` (the OTA's output sink drawn with 8 units instead of 16) by the model's row thd. `interlock_delay_long_l` (the first inverter of pwm_comp's interlock delay drawn with L = 18 um, 30 to 54 ns of rising dead time) is no longer caught: with integ1's input filter in the model its THD stays inside row thd, and `signoff/pending` lists it. integ1's own fault, `integ1_c1_top_plate_on_out`, is caught by LVS. `signoff/integ1.toml` ended SIGNOFF PASS. `signoff/fosdriveloop.toml` ended SIGNOFF OPEN: every row and fault that fails is listed in `signoff/pending` (model_psrr, extreme_code and the fault `interlock_delay_long_l`).

## Supply rejection

The figure is the ratio of 50 mV of battery ripple at 10 kHz to what reaches the receiver, at the static 75% code. `vcm` is a clean 0.55 V, so each leg's loop holds its output near 0.52 V whatever the battery, and each leg rejects the ripple by its own loop gain: its PWM stage puts the battery on its output in proportion to its duty (0.28 for leg P, 0.54 to 0.64 for leg N), and the loop takes that down by 36 to 40 dB at 10 kHz. The pair's figure is the difference of the two legs' small residues, so it is higher than either leg's.

`ac_loop` feeds four parts of the driver from separate battery sources and prints each path's rejection, for each leg and for the pair (`psrr_leg_p_pwm_db` and the like). In the same run, in dB, leg P / leg N / pair:

| corner | PWM stages | loop filters' OTAs | carrier | bias | all paths |
|---|---|---|---|---|---|
| typ | 50.6 / 44.1 / 49.7 | 47.1 / 47.0 / 93.4 | 63.9 / 63.3 / 78.8 | 85.4 / 85.4 / 136 | 43.9 / 40.4 / 49.4 |
| slow_cold | 47.6 / 40.4 / 45.4 | 45.4 / 45.3 / 91.1 | 61.4 / 59.7 / 71.9 | 85.2 / 85.1 / 131 | 41.9 / 37.6 / 45.0 |
| slow_hot | 47.5 / 40.3 / 45.2 | 43.8 / 43.8 / 85.7 | 52.9 / 53.0 / 87.5 | 81.3 / 81.3 / 129 | 42.2 / 37.7 / 45.1 |
| fast_cold | 54.1 / 48.3 / 54.4 | 49.6 / 49.6 / 100 | 68.7 / 68.2 / 83.3 | 89.5 / 89.5 / 143 | 46.9 / 44.0 / 54.1 |

The PWM stages set the pair's figure. The loop filters' OTAs put about as much of the ripple on each leg as leg P's own PWM stage, but their path is the same in both legs and cancels in the pair to 86 dB and more (63 dB at least in the 10 mismatch samples at slow_hot). The carrier's path, its OTA's battery sensitivity times 1 + Rdc/Rtri with the pole of Rdc and Ctri, lies 5 to 15 dB under each leg's own PWM term, and the bias's 30 dB under.

The figure is taken three ways:

1. `ac_loop`, the binding row: the transistor loop filters and carrier closed through the specification's averaged element, gain VBAT over the triangle's peak-to-peak height and supply term D.
2. The loop model, which switches, with its parameters from its block decks at the same corner (row model_psrr).
3. The whole driver on transistors with 50 mV of ripple at 10172.5 Hz (48 frames a period), the tone taken by DFT from the continuous outputs over two whole ripple periods after one period of settling (`make switching`, outside CI, integ1 extracted). Each period's figure is printed, and the two agree within 0.2 dB for the pair.

At 10172.5 Hz, in dB, pair / leg P / leg N (`ac_loop` as the model bench runs it, at that frequency, and at 10 kHz for the two mismatch samples; the whole driver's samples draw CI's seeds for those samples, but ngspice hands the draws out in netlist order, so its devices do not carry the mismatch of `ac_loop`'s):

| corner | `ac_loop` | loop model | whole driver switching | largest difference, pair |
|---|---|---|---|---|
| typ | 49.1 / 43.7 / 40.2 | 51.5 / 44.3 / 41.5 | 47.6 / 46.0 / 41.3 | 3.9 dB |
| slow_cold | 44.7 / 41.7 / 37.4 | 48.5 / 42.2 / 39.2 | 44.4 / 43.5 / 38.6 | 4.1 dB |
| slow_hot | 44.8 / 42.0 / 37.5 | 48.7 / 42.6 / 39.4 | 47.5 / 48.1 / 41.8 | 3.9 dB |
| fast_cold | 53.8 / 46.7 / 43.8 | 54.7 / 47.2 / 44.6 | 54.3 / 47.7 / 44.8 | 0.9 dB |
| slow_hot, sample 9 | 44.9 / 41.9 / 37.4 | not run | 48.1 / 45.7 / 41.2 | 3.1 dB |
| slow_hot, sample 8 | 45.2 / 42.0 / 37.7 | not run | 46.8 / 47.9 / 41.6 | 1.6 dB |

`ac_loop` and the whole driver agree within 2 dB on the pair at typ, slow_cold and fast_cold (1.5, 0.2 and 0.5 dB), and `ac_loop` reads 2.6 dB lower at slow_hot and 1.6 and 3.1 dB lower in the two mismatch samples there, so the binding figure errs on the safe side where they part. The model sits above `ac_loop` by 2.4 to 3.9 dB at typ and the slow corners (row model_psrr, pending) and above the whole driver by up to 4.1 dB. Two effects of similar size meet in the element. The transistor carrier steps by about 30 mV at each turning point, so its peak-to-peak height (0.257 V at typ) exceeds its ramp (0.210 V), which is what the comparators cross and what the model reproduces; this alone puts the model about 1.8 dB above `ac_loop` (design review finding 43). The ripple of integ2's output at each crossing lowers the switching driver's own PWM gain by a similar amount, which neither linear element carries closely. Each leg of the whole driver rejects more than `ac_loop` and the model predict at slow_hot (48.1 and 41.8 dB against 42.0 and 37.5 dB from `ac_loop`), and no run here has shown why; the loop filters' path, which both take from small-signal runs of the OTAs at their operating points, is the largest term that could differ between the two kinds of run. `doc/failures/model-psrr-agreement.md` has the attempts.

## Drawn integ1

integ1 (the first integrator with Rin, Rfb, C1, the input filter and its OTA) is drawn by `layout/integ1.py` from the kit's PCells. `make layout` writes `build/gds/integ1.gds`. The script reads the load-free netlist `build/lvs/integ1.spice` and stops when the schematic no longer agrees with what it draws (C1 and CF unit count and size, the Rin and Rfb segment counts, CF's nodes, the input pair's fingers).

![integ1 layout](doc/integ1_layout.png)

The picture is drawn by `make doc/integ1_layout.png` from the GDS of this tree. It shows the layout only, nothing simulated.

The block is 337.4 x 198.6 um (67,012 um2, `integ1.area_um2` of the CI runs; the size is printed by `layout/integ1.py`). It contains:

- C1, 16 units of 30.22 um in a 4 x 4 common-centroid array with a ring of 20 dummy units, both plates of every dummy on vss (right). Top plates are sum, bottom plates out.
- Rin (10 segments) and Rfb (6) of 15 kohm rppd interleaved in one row with a dummy at each end, and the OTA's RZ beside them (bottom left), then the Miller capacitor Cc.
- The OTA and the reset switch in three tap rings: the NMOS bias mirror, tail, sink, reset switch and inverter; the input pair as two-finger devices crossed over two rows with end dummies; the PMOS mirror interleaved with end dummies, the second stage and the PMOS reset devices.
- CF, the input filter, two C1-size units from rin5 (between the fifth and sixth Rin segments) to vss, above the PMOS row (top left).
- A vertical Metal3 trunk for each net between the devices and C1, with the ports labelled at their top ends.

CF sits in the corner that the height of the C1 array leaves free, so the block grew only by one trunk pitch (1.2 um). rin5 reaches it on its own trunk beside `in`, away from sum, and the bottom plates face the substrate on vss. We did not use the dummy ring of C1. Every dummy there has both plates joined to vss, so a CF unit would have to be cut out of the ring and rin5 routed across the array, and two units would be needed on opposite sides to keep the ring symmetric. Beside the resistor row the two units would have widened the block by about 65 um.

`signoff run signoff/integ1.toml` gives, in each CI run since the layout was drawn (run R, the runs after it and run X; the figures below were read from the CI run of commit 92bd409, extracted layout):

| check | result |
|---|---|
| DRC, kit deck | 0 errors |
| LVS | 47 devices and 8 ports match |
| extracted wiring capacitance (C only) | 1206 fF |
| planted fault `integ1_c1_top_plate_on_out` | caught by LVS |

Summed from the same run's extracted netlist, most of the wiring capacitance is plate and trunk capacitance to the substrate: vss 755 fF, out 338 fF, sum 296 fF. The OTA's internal nodes carry more than the schematic's estimated loads (mir 131 fF, first 102 fF and tail 92 fF against 5 fF each). rin5 carries 49 fF, and it couples 6 fF each to `in`, `fb` and the OTA's zero node.

### Loop with integ1 extracted

Every bench of `signoff/fosdriveloop.toml` simulates integ1 extracted, so the results table above comes from the drawn integ1, except `ota_pm`, which breaks each OTA's loop inside copies of the cell schematics. `signoff/integ1.toml` runs `ac_loop` once more for its own row, psrr_10k: 49.4, 44.9, 45.3 and 54.2 dB at typ, slow_cold, slow_hot and fast_cold in run X. The two configurations put the cells' netlists in another order, and their figures now differ by 0.2 dB at most, where they differed by 0.8 dB at slow_cold with the mid-rail at half the battery.

## Set-up

Two commands, from the project root:

| command | what it does |
|---|---|
| `make tran` | builds the netlists, the layout and the modulator image, then runs the whole-circuit transient at typ and prints its figures |
| `make test` | builds everything, runs the measurement tests, then `signoff run` on each configuration in `signoff/`; `.ci/run` calls it |

`make sim BENCH=ac_loop CORNER=slow_cold` runs one bench at one corner while designing, and `make flow` runs the modulator's flow by itself. `make switching`, `make crossings` and `make model-sweep` run the sweeps below, outside CI. `make datasheet RUN="..."` writes the datasheet's tables and plots from the folders that `make test` leaves in `build/signoff`.

`.ci/run` on a fresh clone with an empty HOME took 19 min 37 s in run X (commit 14036c0), with one run of `make switching` on one of the eight cores beside it, and 16 min 38 s on commit e8a30a1 with the machine to itself, against the 30 minutes that CI aims at. Both were started as CI starts it: beside a read-only copy of the shared folder, with a bare environment (`env -i` with PATH, PDK_ROOT, PDK, PYTHON_EXE, FLOW_HOME, LANG and CI=true) and standard input from /dev/null. The spec check took 850 s and the faults check 301 s in run X. A last run on commit e80501c, whose changes after run X are in docs, reports, plots, the datasheet's list of bench sources and the reasons in `signoff/pending`, gave the same verdicts in 18 min 57 s with the machine to itself. `ac_loop` no longer runs the half-loops switching, so its 28 runs take about a minute each, and `make test` runs the two configurations side by side.

## Tools

The project needs:

- `signoff`, the sign-off command of this machine. It runs the benches at every corner and holds each figure to the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`.
- ngspice 45 with XSPICE d_cosim and its `vlnggen` script, Verilator 5, Icarus Verilog and xschem.
- Yosys with `read_slang`, OpenROAD and the OpenROAD flow scripts (`FLOW_HOME`, `/opt/orfs/flow` by default), for the modulator's flow bench.
- KLayout with its Python module (`$PYTHON_EXE`, else `python3`), Magic and Netgen, which signoff drives for DRC, LVS and extraction.
- The IHP SG13G2 open PDK under `PDK_ROOT`.
- Python 3 with pytest and numpy (`.ci/run` installs both), and matplotlib for `make datasheet`, which installs it where it is missing.

## Tree

| path | contents |
|---|---|
| `xschem/` | leaf cells: `ota`, `integ1`, `integ2`, `carrier`, `pwm_comp`, `bridge_leg`, `bias` |
| `spice/` | `half_loop` and `driver`, hand-written |
| `layout/` | `integ1.py`, the drawing of integ1 from the kit's PCells, and `integ1_png.py` for its picture |
| `rtl/`, `tb/` | modulator with its reset synchroniser and enable sequencer, its d_cosim wrapper, the self-checking bench and the reset test |
| `model/` | the real-number loop model, a class a block, its testbench and Verilator build |
| `flow/pwm_mod/` | the modulator's configuration, constraints and hooks for the stock OpenROAD flow |
| `benches/` | ngspice decks: `ac_loop_stage` and `ac_loop_averaged` (run by `scripts/ac_loop.py`), `noise`, `ota_pm`, `carrier_reset`, `bias_start`, `bias_enable`, `bias_ref`, `dead_time`, `tran`, `tran_reset` and `enable` (run by `scripts/tran_run.py`) with `whole_circuit.inc`, the model's block decks, `switching` for the sweeps, and `carrier_settle`, run outside CI |
| `scripts/` | `ac_loop.py` (the `ac_loop` bench), `model.py` with `model_run.py` and `spectrum.py` (the `model` bench), `flow.py` (the `flow` bench), `tran_run.py` with `tran_measure.py` and `enable_measure.py` (`tran`, `tran_reset` and `enable`), `pop.py` (A-weighted pop of the `model` and `pop` benches), `spice_retry.py` (a switching run made again after a stop), `break_loop.py` (loop-broken cell netlists for `ota_pm`), `switching.py` with `switching_measure.py`, `collect_runs.py` and `model_sweep.py` (the sweeps), `datasheet.py` and `plots.py` (the datasheet), `rtl_check.sh` |
| `signoff/` | the driver's and integ1's configurations, locked limits, pending list |
| `crossings/` | configurations of the sweeps, which add the crossing corners, the switching benches and the model's block decks to the driver's |
| `tests/` | tests of the measurement scripts, their cases, planted faults |
| `doc/` | `datasheet.md` with `plots/` (generated), `model.md`, `design_review.rst`, `failures/`, `runs/` (sweep reports, generated) and `integ1_layout.png` |

## Benches

- `ac_loop` is a command bench, `scripts/ac_loop.py`, that runs two decks at each corner and mismatch sample. The stage deck, `benches/ac_loop_stage.sp`, runs the carrier from reset with both comparators as its load and reads the triangle's peak-to-peak height and centre in frames 4 and 5 after the release, then in frames 9 and 10 after the battery has risen by 50 mV (row tri_settled holds the change between the two frames of each pair), and one bridge leg's switch resistance at the receiver current of the 75% code. The averaged deck, `benches/ac_loop_averaged.sp`, closes the transistor loop filters through one element per leg, `VBAT * D - I * Ron` with `D = 1/2 + (tri - v2)/Vtri`. Its `tri` is the transistor carrier itself, with `dir` at its average, so the carrier's own supply path keeps the pole of Rdc and Ctri. The deck gives the loop gain, phase margin, closed-loop gain, supply rejection, full-scale duty margin and offset. It feeds the PWM stages, the loop filters, the carrier and the bias from four battery sources, and prints each path's rejection for each leg and for the pair (`psrr_leg_p_pwm_db`, `psrr_leg_p_filters_db`, ...) beside the total. The open-loop bridge is the same elements with their duties fixed. A stage run that stops in a comparator transition is made again with another largest time step (`stage_attempts`).
- `noise` is `.noise` of the same averaged loop at idle code, with the nominal triangle. ngspice has no periodic noise analysis, so this is an estimate of the integrators, resistors and bias, shaped by the closed loop. An earlier `.noise` run of one 15 kohm rppd resistor at 27 C, a one-off deck that is not kept in the tree, gave 15.77 nV/rtHz, the thermal noise of its resistance (schematic).
- `ota_pm` breaks each OTA's output inside loop-broken copies of the integ1, integ2 and carrier netlists, which the build derives from the cells.
- `tran` runs the whole driver with the modulator through d_cosim for 20 us: battery ramp of 1 us with `vcm` coming up beside it and `en` high from the start, reset released at 1.0 us, `hold_n` high at 2.06 us after the bias wait, `ready` at 5.65 us, and a +8-code step taken at the bottom turning point of 7.688 us. `tran_reset` holds reset for 4 us after the ramp with `en` high and runs 15 us after release. Both are command benches (`scripts/tran_run.py`) that run their deck with a largest time step of 1.5 ns and make a run that stops with "timestep too small" again at 1.25, 1, 1.75, 0.75 and 2 ns (`tran_attempts`, `tran_reset_attempts`). `scripts/tran_measure.py` reads their waveforms.
- `model` is a command bench, `scripts/model.py`. Four short block decks (`benches/model_integ1.sp`, `model_integ2.sp`, `model_carrier.sp`, `model_pwm_stage.sp`) measure the loop model's parameters at the corner: resistors and capacitors (integ1's input filter CF and where it taps Rin among them), each OTA's gain, bandwidth, output current, swing and battery sensitivity in its own cell (in phase and in quadrature), the comparator's offset and hysteresis, delays, dead times and switch resistances. The model (`doc/model.md`) then runs 32 ms of a 1 kHz tone at -6 dBFS for THD, and the 75% code with 50 mV of ripple at 10172.5 Hz for supply rejection, for the pair and each leg and path by path, all taken from the continuous outputs over whole periods. Last, `ac_loop`'s two decks run at the same corner, and `psrr_error_db` is the difference of the two rejections of the pair at that frequency (`psrr_error_leg_p_db` and `psrr_error_leg_n_db` for the legs). Every parameter is printed with its source.
- `flow` is a command bench, `scripts/flow.py`, that takes `pwm_mod` through the stock OpenROAD flow on sg13g2_stdcell at 125 MHz with the slow and fast libraries and a 5% derate, and reads the route violations and the worst setup and hold slack over both corners from the flow's own reports.
- `bias_start` ramps the battery in 1 us and in 1 ms. `bias_enable` starts the bias cell from `en` with the battery up, again after two clocks of off, and prints its off current. `bias_ref` runs the bias cell with `bias_ext` high and 1 uA into `iref` at the four corners.
- `enable` runs the whole driver like `tran` (`scripts/tran_run.py`, read by `scripts/enable_measure.py`) through the product's sequence: the battery ramp with `en` low, `en` high at 1.5 us through bias, settle and three frames of run, `en` low at 9.2 us through stop into off until 20 us. The chip's reference current has its own supply there, so the battery current in off is the driver's own. It prints the battery and logic-rail currents in off, the bias and OTA settling after `bias_en` with N_BIAS's margin over it, the edges while `hold_n` is low, the frames between the legs' first edges, the time between their last falls at stop, the largest voltage across a bridge switch and the settled start after `hold_n` rises.
- `pop` runs the `model` bench's block decks and the loop model's enable and disable alone (`scripts/model.py --pop`) in each of 10 mismatch samples at typ. `benches/model_offsets.sp` reads each leg's integ1, integ2 and comparator offsets from cells of its own, so the legs' offset difference is the sample's. `scripts/pop.py` A-weights the differential record (IEC 61672-1) and takes its peak. The `model` bench prints the same figures at every corner without mismatch, and once more with sample +32 held until `ready` (`pop_held_deviation_v`, the largest difference of either leg from the idle run).
- `dead_time` runs a comparator and a bridge leg with the receiver, `carrier_reset` the carrier through two resets. `carrier_settle`, in `crossings/crossings.toml` and outside CI, releases the carrier once and runs it for 142 us, until its centre has settled (`signoff sim crossings/crossings.toml carrier_settle --corner typ`).
- `switching_static` (`scripts/switching.py` with `benches/switching.sp`) runs the whole driver at a static code, with the modulator's pulses through kit gates and no d_cosim, and prints each leg's frame duty and its largest frame-to-frame step. Row extreme_code runs it at code 0 at slow_hot, 12 frames after 10 (about 3 minutes). `make switching` runs the same deck with ripple.

Every switching bench feeds the battery through 0.5 ohm with 100 nF and its ESR, loads each receiver terminal with 10 pF, and runs with the options of `signoff/fosdriveloop.toml`. `switching` and `ac_loop`'s stage deck solve with KLU. The stage deck feeds its analog blocks through a battery branch of their own, with a logic rail behind its decoupling and 1 uA into `iref`, as `tran` has them. `doc/failures/switching-run-timestep.md` says why.

## Sweeps outside CI

Three make targets run longer records than CI holds, and write reports that are committed with their generators (`scripts/collect_runs.py`, `scripts/model_sweep.py`). Each records a stopped run as a miss with its log line.

- `make switching` runs the whole driver (`benches/switching.sp` through `scripts/switching.py`, pulses through kit gates, no d_cosim) at the 75% code with 50 mV of battery ripple at 10172.5 Hz, 48 frames a period, at the four corners and at CI's mismatch samples 9 and 8 at slow_hot (the two that `ac_loop` reads lowest), with integ1 extracted. It takes the output's component over two ripple periods after one period of settling, and prints each period's figure and each leg's largest frame-to-frame duty step. Beside them it runs `ac_loop` and the `model` bench at each corner and `ac_loop`'s 10 samples at slow_hot. It also runs the codes 13, 32, 64, 96 and 115 without ripple on the schematics and prints each leg's largest frame-to-frame duty step over 12 frames. A run that stops with "timestep too small" is made again with another largest step, up to six times. Report: `doc/runs/switching.txt`.
- `make model-sweep` measures the model's parameters at each corner with the `model` bench's block decks, then runs the model over amplitude (THD from -40 to 0 dBFS), over ripple frequency (101.7 Hz to 20.3 kHz) and over all 128 static codes. Report: `doc/runs/model_sweep.txt`, whose figures come from the model.
- `make crossings` runs `ota_pm`, `bias_start`, `dead_time`, `carrier_reset` and `ac_loop` at the crossings of the specification's ranges (slow and cold; ff, 70 C and 1.1 V with bcs passives; ss with bcs passives at 70 C and 1.1 V; ff with wcs passives at 0 C and 1.32 V), and `tran` at ff, 70 C and 1.1 V, all on the schematics. Report: `doc/runs/crossings.txt`.

What the last reports show:

- `make switching` was run while this design was closed, between commits 46be3dc and 14036c0 (the report's header names the tree of each run), with the ripple runs, `ac_loop` and the model on integ1 extracted (`doc/runs/switching.txt`). The cells and `benches/switching.sp` did not change in that time, and the model runs were made with the model of commit 847c5c3. The three ways of taking the supply rejection are in the table of "Supply rejection" above. Each ripple run's two periods agree within 0.2 dB for the pair and within 0.5 dB for each leg; with 10 frames of settling in place of a period, each leg's figure had moved by 2 to 4.6 dB from the first period to the second, while the triangle's centre settled through Rdc Ctri. At the 75% code with ripple the largest frame-to-frame duty step is 0.0029 (leg P) and 0.0087 (leg N). The report compares with `ac_loop`'s figures at 10 kHz, the table above with those at 10172.5 Hz.
- The ripple run at fast_cold stopped with "timestep too small" at pvdd at 1.5, 1.25, 1 and 1.75 ns (at 33.5, 27.4, 156.7 and 35.6 us, the same for a given step each time it was tried) and went through at 0.75 ns, the fifth step of the ladder. Every other ripple run went through at its first or second attempt.
- All 20 static runs went through on their first attempt, codes 13 and 32 at fast_cold among them, which had stopped at 1.5 ns before the runs retried. The largest frame-to-frame duty step over 12 frames after 6 is 0.0076 (leg N at code 13 at slow_hot), against the 0.012 of the report before, which was the tail of the start-up (`doc/failures/extreme-code-skipping.md`). Code 0 falls into a period-3 pattern at slow_hot; row extreme_code holds it, pending.
- `make crossings` (`doc/runs/crossings.txt`, commit 7a469d1) and `make model-sweep` (`doc/runs/model_sweep.txt`, commit d299984) were made with the mid-rail at half the battery and before the model carried CF, and have not been run again on this design. At 1.1 V half the battery was 0.55 V, as `vcm` is now, so the slow crossings saw the same mid-rail.

## Departures from the plan

Each has a note in `doc/failures/` or a row in `doc/design_review.rst`.

| item | plan | now | reason |
|---|---|---|---|
| bench mid-rail `vcm` | 0.55 V behind 10 kohm with 10 pF | the same, ramped with the battery in `tran`, `tran_reset` and `switching` | present before the battery, it gave each leg an extra pulse in the first frame at fast_cold |
| `ac_loop`'s element | terms from a short switching run of both half-loops | the specification's element, with the triangle's height and a switch resistance from a short run of the carrier and one leg | it agrees with the whole driver switching with ripple within 2 dB at three corners and reads 2.6 dB lower at slow_hot |
| Ctri | 13.7 pF | 19.2 pF (14 units) | a smaller triangle raises the PWM gain at the slow corners |
| carrier reference divider | high-ohmic | 4 x 37.5 kohm a side | the input pair's gate capacitance dragged the reference during the battery ramp |
| PWM comparator | no hysteresis, no reset | about 20 mV each way; holds its leg low while `rst_n` is low | the bridge edge kicks integ2's output back across the triangle; the bridge oscillated by itself in reset |
| integ1 and integ2 | no reset | a switch across C1 and C2 while `rst_n` is low | the same oscillation in reset |
| integ1 input | Rin of 10 x 15 kohm | the same, with 2.75 pF (two C1 units) from its middle to ground | input edges near output edges kicked integ1's OTA; leg N fell into a period-2 limit cycle at the slow corners |
| C2 | 15.9 pF (12 units) | 11.9 pF (9 units) | with the ripple factors near 1, 2.5 dB more loop gain for supply rejection at the slow corners |
| integ2 reference | `vcm`, half the battery | half the logic rail, from a divider of its own (4 x 125 kohm a side) | integ2 was released 90 mV away from its idle level, and the legs settled late |
| modulator in `tran` | d_cosim through Icarus | d_cosim through Verilator (`vlnggen`) | the Icarus shim reports an error whenever ngspice rejects a time step |
| modulator reset | `rst_n` straight to the registers, count held at 64 | released through a two-register synchroniser; the count is held at 64 while `hold_n` is low and moves at the first clock after `hold_n` rises | `rst_n` comes from outside the clock domain; `hold_n` is a registered output, so the carrier and the count start together |
| OTA | two stages, nothing in off | the same, with a power-down that senses the bias line and holds the output device off without bias | the output device's gate floated in off and kept about 8 uA flowing into integ1's resistors |
| reference current in `enable` | from the battery, as in `tran` | a supply of its own | it belongs to the chip's reference, so the battery current in off is the driver's own |
| model stimulus and THD | fifth-order shaper, harmonics of 8 ms of frame-averaged output | second-order error-feedback shaper, harmonics of 32 ms of the output averaged over each clock | frame averages fold the PWM sidebands onto the harmonics; 32 ms holds whole periods of exactly 1 kHz and whole frames |

## Status

What is not met, or not built yet, is listed with its reason in `signoff/pending`, which CI prints:

- The model's agreement with `ac_loop` on supply rejection (row model_psrr): 2.4, 3.8 and 3.8 dB at typ, slow_cold and slow_hot against 2 dB, 0.9 dB at fast_cold. The three attempts on this design are in `doc/failures/model-psrr-agreement.md`.
- The extreme codes (row extreme_code): leg N at code 0 at slow_hot falls into a period-3 pattern, a duty step of 0.177 against 0.01. The attempts are in `doc/failures/extreme-code-skipping.md`.
- The planted fault `interlock_delay_long_l`, which the model's THD no longer catches now that the model carries integ1's input filter (-67 to -72 dB against the -60 dB of row thd). `ota_sink_half` is the circuit fault that moves the model's THD past the row.
- Pop under mismatch (row pop_mismatch): 3 of 10 samples at typ read -57.0 to -59.2 dBV against -60 dBV in run Y, the legs' integ1 offset difference appearing as a step. The model's trials that meet it (a larger input pair, a trim in hold, chopping integ1's OTA) are not on transistors yet (`doc/failures/pop-under-mismatch.md`).
- The battery current in off (row off_current): 1.43 uA at fast_cold against 1 uA, the two legs' power PMOS leaking 1.1 uA while held low (`doc/failures/off-current-bridge-leakage.md`).

The stretch aim of 46 dB of supply rejection is missed at both slow corners (45.0 and 45.1 dB with integ1 extracted, and 44.9 dB in the lowest mismatch sample). The THD goal of -70 dB is met at every corner by the model (-80.7 dB at worst).

Run Y is `.ci/run` on a fresh clone of commit 136d93d, started as CI starts it (read-only shared copy, `env -i`, empty HOME, stdin from /dev/null). It exited 0 in 53 min 37 s, over the 30 minutes that CI aims at: the faults check alone took 1309 s, with the new `enable` bench (four whole-circuit runs) and the `pop` bench (10 samples) beside the rest. `signoff/integ1.toml` ended SIGNOFF PASS and `signoff/fosdriveloop.toml` SIGNOFF OPEN with every failure on `signoff/pending`. The rows of the enable and pop above come from run Y; the rest of the results table still comes from run X, and run Y's supply rejection and phase margins lie within 0.2 dB and 0.5 deg of them, while its analog power at typ is 227.6 uW against run X's 232.3 uW (integ1 extracted, other cells schematic). The datasheet's tables and plots were not made again from run Y. Run X exited 0 with the verdicts above in 19 min 37 s; the run of commit e8a30a1 before it, which differed only in how ngspice's standard error reaches the logs and in the model tests' wait for the model's image, gave the same verdicts in 16 min 38 s. In that run one mismatch sample of `ac_loop` at typ gave no offset, because a note of ngspice on standard error had split an echoed line of the log; the logs now keep standard error apart. In each of runs U to W of the earlier design `.ci/run` took 41 to 52 minutes. Run Z, `.ci/run` on a fresh clone of commit 2b9fd04 started the same way, exited 0 in 25 min 19 s on 8 cores, within the 30 minutes that CI aims at, with the same verdicts and the same failing items, all on `signoff/pending`; its rows carrier_centre and bias_ref lie within 0.02 mV and 0.02 % of run X's. Between runs Y and Z only documents, the figure printing of `tran` and `enable`, the tests' shared waveforms and the record check of `pop.py` changed, and `carrier_settle` was added outside CI.

Open findings that no CI row holds:

- In the model sweep of commit d299984, made before the clean mid-rail, THD missed -60 dB at -40 dBFS at typ and the slow corners and at -30 dBFS at the slow corners, where the signal is a few codes of the 7-bit shaper. At 0 dBFS the sample clips. The sweep has not been run on this design.
- `ac_loop` takes one bridge leg's switch resistance for both legs' elements, so a mismatch between the legs' switches no longer reaches its mismatch samples; the earlier switching run measured each leg from the receiver current. The whole driver's ripple runs carry both legs' own switches.
- A falling dead time longer than its delay stops the model bench (the model refuses a delay shorter than its dead time) instead of failing a row.
- With `bias_ext` high the bias outputs run more than 10 % high at 70 C with typical or fast devices: 14.4 % at tt, 1.2 V and 70 C, 29.0 % at ff, 1.32 V and 70 C with bcs passives, and 28.0 % at the crossing fast_hot_low (`bias_ref` on the schematic of commit 809fb31). The idle beta-multiplier's M2 leaks into the reference mirror; a copy of the cell without it stays within 10 %. Row bias_ref runs only the four corners of the limits file (`doc/failures/bias-ext-hot-leakage.md`).
- Row carrier_centre compares the first frame after each reset release with a window 5.12 us later, while the centre still settles through Rdc Ctri (about 28 us at typ). Against the settled centre the first frame lies 26.9 to 48.6 mV away, over the 10 mV of the row, at every corner (`carrier_settle`, schematic, outside CI, `doc/failures/carrier-centre-after-release.md`). The whole-circuit rows settled_start and reset_start are met while it settles (run Z).
- The analog power of 270.2 uW at ff, 70 C and 1.1 V (`make crossings` on commit 7a469d1, schematic), over the 250 uW that the specification sets at typ.
- At fast_cold and typ the legs' idle duty lies below half (0.41 and 0.44) because `vcm` is fixed at 0.55 V, so the extreme codes at those corners have the short pulse on one leg too; only slow_hot runs code 0 in CI.
