Design review
=============

The plan was read against the specification before design work began, in three independent passes
(ordinary operation; limits, errors and mode changes; budgets). Each pass worked concrete cases by
hand and reported only faults it could show. Findings 1 to 14 come from that review. Finding 15
was met later, in the first switching run of the transistor loop, and changed the bench's mid-rail
network. It is recorded with its failing run and has not been through an independent review.
Findings 16 to 29 come from a second reading of the plan and from the runs of the first landing,
and are recorded in the same way. Finding 30 comes from taking the modulator through the flow, findings 36 and 37 from the
runs of the loop model, and findings 31 to 35 from one independent review of the changed plan
(the modulator's reset synchroniser, the model's measurements and the effective triangle), given
only the specification and the plan. Findings 38 to 41 come from the review of the revised plan
(a clean mid-rail, supply rejection taken three ways), and findings 42 and 43 from the runs of
that revision. Findings 44 to 46 come from the same review's reading of the enable sequencer
(its R1 to R3).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With ``pwm_n`` the complement of ``pwm_p`` and one carrier, both output pulses sat on the
       turning point of ``pwm_p``. In half-loop P at typical idle the input and output currents
       added (10.7 uA instead of 2.7 uA), integ1 rippled 0.50 V and that half-loop lost about 4 dB
       of PWM gain.
     - serious
     - Both input pulses are centred on the top turning point (``pwm_p`` while count >= 128 - code,
       ``pwm_n`` while count >= code), the sample is taken at the bottom turning point, and the
       carrier peaks there, where both output pulses now sit.
     - ``tb/pwm_mod_tb.sv`` checks duty and centring of both pulses for all 128 codes (row
       rtl_bench). ``tran`` prints ``ripple_p_mv`` and ``ripple_n_mv``, the integ1 ripple of each
       half-loop.
   * - 2
     - The step rows could not be met in a 20 us run. With reset released at 2 us and the step at
       13.26 us, the last frame read 1.13 to 1.21 of the ideal step and a 6 us settling limit was
       out of reach (8.6 us at typical, 10.1 us at slow).
     - serious
     - Reset is released at 1.0 us and the step is taken at the third bottom turning point
       (6.632 us). The ratio is averaged over the last two whole frames, signed. Limits of 12 us
       for settling, 6 us for start-up and 2 us for bias start-up.
     - Rows start, step_gain and step_settle of ``tran``, bias_start and bias_start_slow.
   * - 3
     - An averaged PWM element without the ripple factor overstated the PWM gain by 1.5 to 3.3 dB
       at the 75% code and the phase margin by 5 to 7 degrees.
     - serious
     - First each leg's element used Vtri_eff, the triangle times the ripple factor of its two
       edges, from a switching run. With the clean mid-rail (finding 38) the element is the
       specification's again, the gain taken from the triangle's measured height, because it
       agrees with the whole driver switching with ripple within 2 dB at three corners of four
       and errs low at the fourth (finding 43 says why).
     - ``make switching`` sets the whole driver's rejection, each leg's and the pair's, beside
       ``ac_loop``'s and the model's (``doc/runs/switching.txt``). Row model_psrr.
   * - 4
     - At slow_hot and code -64 a leg needed 95.9% duty with 2 ohm switches, a margin of 4.1%
       against the 5% row, while an element without Ron printed 8.4%.
     - serious
     - ``vcm`` is half the battery, each switch is at most 1.2 ohm at slow_hot, and the element
       includes Ron measured from the transistor bridge leg in the same deck.
     - Row fullscale of ``ac_loop``. ``dead_time`` prints ``ron_p_ohm`` and ``ron_n_ohm``.
   * - 5
     - Reset held ``dir`` low, so the carrier ran to its rail and its centre recovered with
       Rdc Ctri (20.6 us at typical).
     - serious
     - Reset holds the count at 64 counting up and a switch across Ctri holds ``tri`` at its centre
       while ``rst_n`` is low.
     - ``carrier_reset`` releases, asserts and releases reset and prints ``centre_error_mv``, held
       by the project row carrier_centre (at most 10 mV), which compares the first frame with a
       window 5.12 us later. Row start of ``tran``. Row rtl_reset. The switch holds ``tri`` 29 to
       50 mV under the settled centre, which ``tri`` reaches through Rdc Ctri; ``carrier_settle``
       (outside CI, schematic, commit 809fb31) reads the first frame 26.9 to 48.6 mV from it
       (``doc/failures/carrier-centre-after-release.md``).
   * - 6
     - With ``vcm`` at half the logic rail the legs sat at Dp = 0.40 and Dn = 0.75 at slow, so the
       differential supply term was a small difference of two large leg terms.
     - serious
     - ``vcm`` is half the battery, which brings Dp + Dn to 0.91 to 1.08. Each leg has its own
       element with supply term D.
     - Superseded by finding 38: half the battery made each leg follow the ripple.
       ``ac_loop`` prints ``psrr_leg_p_db``, ``psrr_leg_n_db``, ``duty_p_avg`` and ``duty_n_avg``
       beside ``psrr_10k_db``.
   * - 7
     - The plan allowed 40 minutes of CI against the 30 minutes aimed at.
     - minor
     - 30 minutes, ``tran`` at most 8 minutes a corner, planted circuit faults on short benches.
     - The CI run time is recorded in the README with the run that measured it.
   * - 8
     - Five Rin and three Rfb units in one row cannot share a centroid.
     - minor
     - 16 segments of 15 kohm, Rfb at positions 1, 5, 8, 9, 12 and 16.
     - integ1 has 16 equal segments. The drawn row is pending (``integ1-layout``).
   * - 9
     - The carrier multiplies its OTA offset by 1 + Rdc/Rtri = 11, so 5 mV moves ``tri`` by 55 mV.
     - minor
     - Included in the swing budget of 0.25 to 0.85 V.
     - ``ac_loop`` prints ``vtri_mv`` and ``tri_centre_mv``, the triangle it measured. The rows of
       ``tran`` at the slow corners, where the headroom is least.
   * - 10
     - 2VDD/Vtri and 2D - 1 hold only for complementary legs.
     - minor
     - One element per leg, VBAT D - I Ron.
     - ``benches/ac_loop_averaged.sp`` (elements ``bep`` and ``ben``).
   * - 11
     - A +8-code step moves ``outp - outn`` by -G vlogic 16/128, so an unsigned ratio hides a sign
       error.
     - minor
     - The ratio is taken with both values signed.
     - ``tests/test_tran_measure.py::test_step_sign`` and row step_gain.
   * - 12
     - Dead time under mismatch ran at typical only.
     - minor
     - Samples at typical and fast_cold.
     - Row dead_time_mismatch (8 samples at each).
   * - 13
     - Resistor noise is 11.0 uVrms with wcs resistors at 70 C, not 10.4.
     - minor
     - Each integ1 OTA is budgeted at 18 uVrms.
     - Row noise at slow_hot (wcs, 70 C).
   * - 14
     - At full scale integ1's OTA must sink up to 17 uA whenever input and output pulses overlap.
     - minor
     - 25 uA per integ1 OTA, 20 uA of it in the second stage.
     - The ``ota`` sink is 16 units of 1.25 uA. A full-scale switching run is not in CI yet; the
       sink limit is listed in the datasheet.
   * - 15
     - The mid-rail network of 2 x 100 kohm with 100 pF has a time constant of 5 us. In the
       switching run of ``ac_loop`` at typ, ``vcm`` was 0.056 V when reset was released at 1.0 us,
       the input pairs were off, and the loop had not settled after 14 us.
     - serious
     - 2 x 20 kohm with 10 pF, about 0.25 us with the gate capacitance of the four input pairs.
       ``vcm`` tracks the battery well above 10 kHz either way, so rejection is unchanged.
     - Rows start and limit_cycles of ``tran`` at every corner, and the switching run of
       ``ac_loop``.
   * - 16
     - With ``rst_n`` held low the modulator's pulses stayed low, but the integrators and
       comparators kept running and the bridge oscillated by itself around the held triangle. Both
       legs switched together at about 430 kHz and 81% duty, 9 edges a leg from 1 to 11 us (typ,
       schematic, cells before the fix, reset held for the whole run).
     - serious
     - Reset switches across the integrating capacitors of integ1 and integ2, and ``pwm_comp``
       holds its leg low while ``rst_n`` is low, turning the PMOS switch off through the interlock
       before the NMOS switch comes on.
     - Row reset_edges of ``tran_reset``, which holds ``rst_n`` low for 4 us after the battery
       ramp (0 edges at typ and fast_cold). ``tran_reset`` prints ``held_peak_ma`` beside it.
   * - 17
     - Row start only asks for two edges a leg in every frame. A limit cycle that keeps two edges a
       frame (a duty pattern of period 2 or 3) passes it, and so does a slow drift of the duty.
     - serious
     - ``tran`` takes each leg's duty frame by frame. Row settled_start holds the first frame from
       which both duties stay within 0.01 of the last idle frame, and row duty_moves counts the
       frames after it, and among the last four, in which a duty moves by more than 0.01. Only two
       idle frames precede the step, so ``tran`` prints ``idle_frames_after_settle`` beside its
       figure, and the bench ``tran_reset`` releases reset at 5 us into a 20 us run with the code
       idle, which leaves seven frames after release.
     - Rows settled_start and duty_moves of ``tran``, row reset_start of ``tran_reset``, and
       ``tests/test_tran_measure.py`` (``test_late_settling_in_either_leg``,
       ``test_duty_moves_in_the_last_frames``, ``test_held_slow_drift``).
   * - 18
     - The power row averaged the supply from the first bottom turning point to the step, a
       window that can hold frames in which ``vcm`` and the loop have not settled.
     - minor
     - Power is averaged over the whole idle frames from the settled start to the last frame
       before the step, and ``tran`` prints the window (``power_from_us``, ``power_to_us``).
     - Row power of ``tran`` and ``test_power_window_follows_settled_start``.
   * - 19
     - The direction and value of the benches' bias current were not defined, and the bias
       cell's mode with ``bias_ext`` high, which mirrors the bench current, was never simulated.
       Every OTA and comparator current scales with it.
     - serious
     - Every bench feeds 1 uA from the battery into ``iref``. The bench ``bias_ref`` runs the bias
       cell with ``bias_ext`` high and the bias diodes of the cells each output feeds, at every
       corner.
     - Row bias_ref (at most 10%): 5.2% at slow_cold to 8.3% at fast_cold in the CI run of
       commit 7340b04 (``bias_ref``, schematic).
       At 70 C with tt or ff devices, outside the four corners, ``bias_ref`` reads 14.4% and
       29.0% (schematic, commit 809fb31, ``doc/failures/bias-ext-hot-leakage.md``).
   * - 20
     - ``ota_pm`` held hand-made copies of the resistors and capacitors around each OTA, so a
       change to the integ1, integ2 or carrier schematic would not have reached the bench.
     - minor
     - The build makes loop-broken copies of the three cell netlists (``scripts/break_loop.py``,
       ``build/ota_pm/``), with each OTA output on a port of its own, and ``ota_pm`` includes them.
     - Rows ota_pm_int1, ota_pm_int2 and ota_pm_carrier, ``tests/test_break_loop.py``, and the
       planted fault ota_miller_cap_tenth, which rebuilds the netlists.
   * - 21
     - During the dead time the receiver current drives each output beyond its rail, so a bridge
       switch sees more than the battery. ``tran`` gave up to 1.64 V at typ and 1.74 V at
       fast_cold across a switch (schematic).
     - minor
     - None in the circuit, because the figures stay below the rating. Rows switch_peak and
       reset_switch_peak hold the largest voltage across any bridge switch, overshoot included,
       to 1.8 V, against a drain breakdown of at least 2.0 V (NMOS) and 2.2 V (PMOS) in the
       process specification.
     - Rows switch_peak of ``tran`` (1.61 V at typ, 1.70 V at fast_cold) and reset_switch_peak of
       ``tran_reset`` (1.29 V and 1.41 V) in the CI run of commit 7340b04, and
       ``test_switch_peak_in_either_leg``.
   * - 22
     - At the 75% code leg N fell into a subharmonic limit cycle at both slow corners. In a 40 us
       switching run at slow_hot its frame duty alternated between 0.604 and 0.682 for as long as
       the run lasted. Each edge's ripple factor (1 minus the slope of integ2's output over the
       triangle's, just ahead of the crossing) ran from 1.15 to 2.49 at slow_hot. An input pulse
       edge that falls within a few tens of nanoseconds of an output edge kicks integ1's OTA, and
       the kick reaches the comparator through Cz.
     - serious
     - An input filter inside integ1: two C1 units (2.75 pF) from the middle of Rin to ground,
       which spread each input edge over about 100 ns. The filter sits outside the loop, so it
       costs no phase margin. The factors then lie between 0.90 and 1.48 at every corner. A
       larger C1 with C2 rescaled was tried first and left the factors as they were.
     - The largest frame-to-frame duty step of each leg in the ripple runs of ``make switching``
       (two ripple periods, 96 frames, at every corner), and row duty_moves of ``tran`` at idle.
       Rows duty_settled, edge_factor_low and edge_factor_high judged the switching run of
       ``ac_loop``, which is gone (finding 38).
   * - 23
     - ``ac_loop`` took its triangle, ripple factors and switch resistance from a frame 10.7 us
       into its switching run. At slow_hot leg P was still starting up there (frame duties 0.25,
       0.278, 0.285 against 0.275 settled) and leg N was in the limit cycle above, so the elements
       at the slow corners came from an unsettled frame, on either phase of the cycle. The bench
       printed nothing that showed it.
     - serious
     - The measured frame at the nominal battery starts at 18.92 us, 17.9 us after reset is
       released, and the duty of the three frames around it must agree within 0.5% for each leg; the
       frame at 50 mV above it starts 10 us after the battery step. At slow_hot the frame duties
       around the first measured frame moved by 0.20% (leg P) and 0.11% (leg N) on the schematic.
       A switching run that ends early gives no figure.
     - Row duty_settled at every corner while ``ac_loop`` had its switching run. Its element now
       takes no frame of a half-loop run (finding 38), and row tri_settled holds the carrier's
       short run to 1 mV between consecutive frames.
   * - 24
     - The averaged elements held the effective triangle and its centre fixed, while the ripple
       inside them moves with the battery. Two runs 50 mV apart gave leg P's effective triangle
       4.5% higher at typ and 16% lower at slow_hot.
     - serious
     - ``ac_loop``'s switching run measures a frame at the nominal battery and, after a 50 mV
       battery step in the same transient, a frame at 50 mV above it; each element's centre and
       effective triangle follow the battery linearly between the two.
     - Now the triangle's centre is the carrier's own output in the ``.ac`` deck, and its height
       follows the battery by ``element_dvtri`` from the carrier's short run (``vtri_up_mv``).
       ``make switching`` sets the switching run's rejection beside ``psrr_10k_db``.
   * - 25
     - The mismatch run of ``ac_loop`` lost 2 of its 10 samples at typ to "timestep too small", and
       the two printed offsets below 0.1 uV and a rejection of 9.5 dB from values that ngspice keeps
       after a failed measure. Trial runs stopped the same way at several corners.
     - serious
     - The bench battery has 0.5 ohm and 100 nF, each receiver terminal 10 pF, and the switching
       run and the averaged loop are separate decks. ``ac_loop`` is a command bench
       (``scripts/ac_loop.py``) that makes a stopped switching run again with a smaller largest
       time step (2, 1.5, then 1 ns), and fails after a third stop or any other fault.
     - Rows offset and offset_slow_hot (10 samples each), psrr_10k_mismatch at slow_hot,
       ``tests/test_ac_loop.py`` and ``doc/failures/switching-run-timestep.md``. The retry now
       serves the carrier's short run of ``ac_loop``, ``tran``, ``tran_reset`` (``scripts/tran_run.py``)
       and every run of ``make switching`` (``scripts/spice_retry.py``, ``tests/test_spice_retry.py``).
   * - 26
     - ``noise`` reached its operating point only through the transient fallback, so its figure
       rested on a point that no converged analysis had found.
     - minor
     - The elements hold the duty within 0 to 1, as a comparator does, and the operating point
       converges by source stepping. The figure at typ is unchanged to five digits.
     - Row noise at every corner, and ``doc/failures/noise-operating-point.md``.
   * - 27
     - The differential rejection is the residue of two common-mode responses of about -1.5 dB each,
       because ``vcm`` is half the battery, so a few hundredths of a dB between the legs set it and
       a mismatch between the legs moves it by several dB. Only the typical corner had samples.
     - serious
     - None in the circuit: half the battery for ``vcm`` is what centres both legs for full scale at
       1.1 V. Each leg's figure is printed beside the differential one, and the 10 mismatch samples
       also run at slow_hot, where the loop gain is least.
     - Rows psrr_10k_mismatch (at least 38 dB, 10 samples at slow_hot) and offset_slow_hot;
       ``psrr_leg_p_db`` and ``psrr_leg_n_db``. In the CI run of commit 7340b04 the samples read
       34.3 to 64.1 dB, two of them below 38 dB, and the row is listed in ``signoff/pending``
       (``doc/failures/psrr-slow-margin.md``).
   * - 28
     - The open-loop bridge's rejection was a formula in the deck (6.0 dB from Dp - Dn), not a
       simulation.
     - minor
     - The same elements with their duties fixed at the closed loop's operating point, in the same
       AC run as the closed loop.
     - ``open_loop_psrr_db`` of ``ac_loop`` at every corner.
   * - 29
     - integ2 was reset to ``vcm``, half the battery, while it idles near the triangle's centre,
       half the logic rail. At fast_cold it was released 90 mV away and the legs settled 6.656 us
       after release, against the 6 us start limit.
     - serious
     - integ2 takes its reference from a divider of its own on the logic rail.
     - Row reset_start of ``tran_reset`` at every corner.
   * - 30
     - ``rst_n`` reached the modulator's registers straight from outside the clock domain. A release
       near a clock edge could break recovery or removal and let some registers leave reset a
       clock later than others, putting count, ``dir`` and the pulses out of step with the carrier.
     - serious
     - A two-register synchroniser (``rtl/reset_sync.sv``), asserted at once and released on the
       clock. The core holds count 66 in reset, so ``dir`` and ``frame`` keep their timing from
       ``rst_n`` while the analog blocks still take ``rst_n`` directly.
     - ``tb/pwm_mod_tb.sv`` (asynchronous assertion; ``dir`` falls 64 and ``frame`` comes 192
       clocks after releases at two clock phases), rows rtl_bench and rtl_reset, and rows
       flow_setup and flow_hold, which time recovery and removal at both library corners.
   * - 31
     - (Independent review of the changed plan.) A bench that releases ``rst_n`` on a clock edge
       (1.000 us is exactly 125 periods) races the synchroniser's first register, and every timed
       figure after it moves by a clock.
     - minor
     - None needed: ``benches/whole_circuit.inc`` releases reset 4 ns before a rising edge.
     - Rows start, settled_start, step_settle of ``tran`` and reset_start of ``tran_reset``.
   * - 32
     - (Independent review.) With ``vcm`` taken through 2 x 100 kohm and 100 pF, as the plan still
       says, ``vcm`` is 56 mV at reset release and 0.42 V at the step, so the loop cannot start on
       time.
     - serious
     - Already fixed by finding 15: 2 x 20 kohm with 10 pF (0.1 us).
     - Rows start and settled_start of ``tran`` at every corner.
   * - 33
     - (Independent review.) At the slow corners leg P's crossing comes within 50 ns of its own input
       edge, so the 50 ns window of that edge's ripple factor spans integ1's two currents and biases
       how the effective triangle follows the battery.
     - serious
     - Tried: windows ending 10 ns after the input edge (attempt 3 of
       ``doc/failures/model-psrr-agreement.md``). ``ac_loop`` then read 11.0 dB below the model at
       typ, and stopped at slow_cold with a window under 10 ns, so the 50 ns windows were kept. The
       averaged element cannot follow a crossing that close to an input edge.
     - Row model_psrr (pending) and the whole-driver ripple runs of ``make switching``. With the
       clean mid-rail (finding 38) no element term is read from such a window any more.
   * - 34
     - (Independent review.) The carrier's turning-point overshoot makes its peak-to-peak height
       overstate the ramp, so an effective triangle built from it understates the PWM gain.
     - serious
     - Tried: the triangle's slope at each crossing (attempt 2). It read 65.6 dB at fast_cold against
       52.8 dB from the whole driver switching with ripple, and was taken out again. The model takes
       no triangle height, so its own carrier is not affected.
     - Row model_psrr (pending), ``doc/failures/model-psrr-agreement.md``, and finding 43, which
       weighs the same step against the specification's element.
   * - 35
     - (Independent review.) ``ac_loop`` runs its switching transient again inside the ``model``
       bench, so each corner costs two such runs, and CI exceeds its 30 minutes.
     - minor
     - None: benches share no results. Since finding 39 the run that the ``model`` bench repeats is
       ``ac_loop``'s short one. The CI time is recorded in the README.
     - The CI run times in the README.
   * - 36
     - The averaged element's supply term disagrees with the loop model by 2.2 to 4.2 dB at three
       corners in the CI run, and the whole driver switching with ripple (``switching_ripple``,
       outside CI, integ1 extracted) reads 46.6 dB at typ against 53.7 dB from ``ac_loop``.
     - serious
     - Superseded by finding 38. With the clean mid-rail the model is 2.4 to 3.9 dB above
       ``ac_loop`` at typ and the slow corners after three more attempts (the mid-rail, the OTAs'
       battery sensitivity in quadrature, integ1's input filter CF), and row model_psrr stays
       pending.
     - Row model_psrr of the ``model`` bench at every corner, ``make switching``, and
       ``doc/failures/model-psrr-agreement.md``.
   * - 37
     - In the loop model at slow_cold (codes 0 to 9 and 119 to 127) and slow_hot (codes 0 to 13 and
       115 to 127), the leg whose duty is about 0.16 skips every other pulse, a period-2 pattern
       with the right mean. With the comparator's hysteresis at 20 mV instead of the 42 mV that its
       block deck measures, that leg is steady. The transistor static runs show frame-to-frame
       steps of 0.0122 and 0.0120 at slow_hot codes 13 and 115 over 12 frames, without skipping
       (``make switching`` on commit 819d1e2, schematic; 0.0127 and 0.0128 in the run before it).
     - minor
     - The whole driver at slow_hot with the clean mid-rail (schematic, 24 frames after 6) is
       steady at code 13, where the step was the tail of the start-up, and falls into period 3 at
       code 0 and period 4 at code 4: the least pulse is the hysteresis (42 mV) over the slope
       of ``tri - v2``, about 0.09 of a frame, against 0.097 that code 0 asks of leg N. The model's
       carrier has no step at its turning points, so it skips from code 13. A comparator with
       1 uA of static hysteresis and 1 uA more for about 40 ns after each edge removed the
       pattern on the short benches and is not in the design yet
       (``doc/failures/extreme-code-skipping.md``).
     - Row extreme_code (leg N at code 0 at slow_hot, at most 0.01 of frame-to-frame duty step),
       pending; ``make model-sweep`` and ``make switching``, outside CI.
   * - 38
     - (Review of the revised plan, correcting finding 6.) With ``vcm`` at half the battery each
       leg's loop holds its output at 1.6 ``vcm`` minus the input term, so each leg followed 0.8
       of the battery ripple (1.85 to 1.98 dB of rejection a leg) and the differential figure was
       the residue of two nearly equal responses. It read 57.1 dB on the schematic and 40.0 dB with
       integ1 extracted at slow_cold, moved by 0.8 dB with the order of the cells in the netlist,
       and fell to 34.3 dB in one mismatch sample at slow_hot.
     - serious
     - ``vcm`` is a clean 0.55 V from the chip's reference, a source behind 10 kohm with 10 pF in
       every bench and in the model. Each leg now rejects the ripple by its own loop gain.
       ``ac_loop``'s element is the specification's (gain VBAT over the triangle's height, supply
       term D) with the carrier on transistors in the ``.ac`` deck, and it splits the rejection by
       supply path (``psrr_leg_p_pwm_db``, ``_filters_``, ``_carrier_``, ``_bias_``).
     - Rows psrr_leg_p and psrr_leg_n (at least 30 dB) and psrr_10k at every corner,
       psrr_10k_mismatch (10 samples at slow_hot), model_psrr, and the ripple runs of
       ``make switching`` at every corner and at two mismatch samples.
       ``doc/failures/mid-rail-from-battery.md``.
   * - 39
     - (Review of the revised plan, R5.) CI took 41 to 52 minutes, 28 switching runs of
       ``ac_loop`` of about 6 minutes making up most of it.
     - minor
     - ``ac_loop`` has no switching run of the half-loops. A short run of the carrier alone gives
       the triangle's height and a bridge leg's switch resistance (about 40 s), then the ``.ac``
       deck.
     - The CI run time, recorded in the README with its run.
   * - 40
     - (Review of the revised plan, R6.) The dividers to half the logic rail in integ2 and the
       carrier load the logic rail, which the power budget left out.
     - minor
     - ``tran`` measures the driver's logic-rail current (``vmeas_logic``) beside the battery's
       and counts both as analog power.
     - Row power of ``tran`` at typ.
   * - 41
     - (Review of the revised plan, R7.) The duty table left out I Ron. At slow with 11.8 mA
       through 1.2 ohm, Dp = 0.27 and Dn = 0.64, and the differential rejection of the PWM stages
       is 42.3 dB, not 42.8 dB.
     - minor
     - The plan was corrected. ``ac_loop``'s elements carry each leg's switch resistance from the
       carrier's short run, at the receiver current of the 75% code.
     - ``ac_loop`` prints ``duty_p_avg``, ``duty_n_avg``, ``ron_high_ohm``, ``ron_low_ohm`` and the
       PWM stages' own rejection ``psrr_pwm_db`` at every corner.
   * - 42
     - With the 0.55 V source present from t = 0 in ``tran``, before the battery had come up,
       each leg gave three edges in the first frame after reset release at fast_cold (a pulse
       from 1.26 to 1.98 us ahead of the regular one), so row limit_cycles read 2.
     - serious
     - The reference runs from the battery, so the whole-circuit benches ramp it with the battery
       (0 to 0.55 V over the 1 us ramp). The same run then gave no extra edge, start 3.56 us.
     - Rows start and limit_cycles of ``tran`` and reset_edges of ``tran_reset`` at every corner.
   * - 43
     - The carrier steps by about 30 mV at each turning point, so the triangle's peak-to-peak
       height (0.257 V at typ) overstates the ramp that the comparators cross (0.2045 V/us, an
       equivalent height of 0.210 V), and the element's gain reads about 1.8 dB low. The ripple
       at the comparator lowers the switching driver's own PWM gain by a similar amount (edge
       factors of 1.26 to 1.31 at typ in the earlier switching runs).
     - minor
     - None. The element stays the specification's, because with the measured height it agrees
       with the whole driver switching with ripple within 2 dB at typ, slow_cold and fast_cold
       and reads 2.6 dB under it at slow_hot, while the ramp's slope would put it about 3 dB
       above that run at typ. The README says that the agreement rests on these two effects
       being of one size.
     - The ripple runs of ``make switching`` (``doc/runs/switching.txt``), and row model_psrr, whose
       model integrates ``dir`` through Rtri and Ctri and takes no height.
   * - 44
     - (Review of the revised plan, R1.) A gain ramp applied to the 7-bit sample after the noise
       shaper steps the output in codes of 11.25 mV (about -39 dBV A-weighted each), adds about
       0.93 mV of in-band rounding error while an idle pattern spans several codes, and leaves a
       half-code step when truncated.
     - serious
     - The sequencer never scales the sample. Settle and stop play the idle code whatever the
       sample, and ``ready`` tells the chip when its samples are played, so the chip fades its
       signal ahead of its noise shaper.
     - ``tb/pwm_mod_tb.sv`` checks that every settle and stop frame is idle with a non-idle sample
       held at the input (row rtl_bench; planted fault ``stop_skips_idle_frame``). The ``model``
       bench runs the enable once more with sample +32 held until ``ready`` and prints the largest
       difference of either leg from the idle run (row pop_held, 0 V).
   * - 45
     - (Review of the revised plan, R2.) Counted in frames, a bias wait long enough for the bias
       (2 us limit) and the OTAs put the first settled frame at 6.7 to 8.7 us from the battery
       ramp, beyond the locked 6 us.
     - serious
     - N_BIAS is counted in clocks (128, 1.024 us) and sized from the bias and OTA settling after
       ``bias_en`` that the ``enable`` bench measures (0.64 to 0.67 us at typ and slow_cold on the
       schematics). ``tran`` keeps ``en`` high from power-up.
     - Rows start and settled_start of ``tran`` and reset_start of ``tran_reset`` at every corner;
       the ``enable`` bench's ``bias_settle_us`` with ``bias_wait_margin`` (row bias_wait_margin).
   * - 46
     - (Review of the revised plan, R3.) With a millisecond gain ramp the +8-code step of ``tran``
       at 6.632 us met a gain near 0, so step_gain and step_settle would fail.
     - serious
     - No gain ramp (finding 44). ``ready`` rises 579 clocks after ``en`` (4.6 us), and ``tran``
       takes its step at the first bottom turning point after ``ready``, inside the 20 us run.
     - Row step_gain at every corner and step_settle at typ, both of ``tran``.
