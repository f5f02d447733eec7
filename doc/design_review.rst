Design review
=============

The plan was read against the specification before design work began, in three independent passes
(ordinary operation; limits, errors and mode changes; budgets). Each pass worked concrete cases by
hand and reported only faults it could show. Findings 1 to 14 come from that review. Finding 15
was met later, in the first switching run of the transistor loop, and changed the bench's mid-rail
network. It is recorded with its failing run and has not been through an independent review.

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
     - Each leg's element uses Vtri_eff, the triangle times the ripple factor of its two edges,
       measured in the same deck at its own code and corner.
     - ``ac_loop`` prints ``vtri_eff_p_mv`` and ``vtri_eff_n_mv``. The row model_psrr compares with
       the switching model once the model is built (pending).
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
       by the project row carrier_centre (at most 10 mV). Row start of ``tran``. Row rtl_reset.
   * - 6
     - With ``vcm`` at half the logic rail the legs sat at Dp = 0.40 and Dn = 0.75 at slow, so the
       differential supply term was a small difference of two large leg terms.
     - serious
     - ``vcm`` is half the battery, which brings Dp + Dn to 0.91 to 1.08. Each leg has its own
       element with supply term D.
     - ``ac_loop`` prints ``psrr_leg_p_db``, ``psrr_leg_n_db``, ``duty_p_avg`` and ``duty_n_avg``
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
     - ``benches/ac_loop.sp`` (elements ``bep`` and ``ben``).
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
