import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import pop  # noqa: E402
import spectrum  # noqa: E402

# Peak of the A-weighted unit step, 0.96891 at 56.33 us. Taken from the residues of A(s)/s and
# checked by integrating the six first-order sections of A(s) with 10 ns Runge-Kutta steps.
STEP_PEAK = 0.96891
STEP_PEAK_S = 56.33e-6

MODEL_RATE = 125e6
FRAME = 256


def tone_gain_db(frequency, sample_rate=1e6):
    """A-weighted gain for a tone, from its last 0.1 s, after 0.2 s in which the filter settles."""
    t = np.arange(int(round(0.3 * sample_rate))) / sample_rate
    weighted = pop.a_weighted(np.sin(2 * np.pi * frequency * t), sample_rate, 0.0)
    tail = weighted[-int(round(0.1 * sample_rate)):]
    return 20 * math.log10(abs(spectrum.component(tail, sample_rate, frequency)))


def step_record(before, height, count=75_000, at=2 * FRAME):
    record = np.full(count, before, dtype=float)
    record[at:] += height
    return record


# WEIGHTING
# Values of the standard's table, which rounds to 0.1 dB
@pytest.mark.parametrize("frequency, table_db", [(100, -19.1), (1000, 0.0), (10000, -2.5)])
def test_a_known_tone_reads_the_standard_weighting(frequency, table_db):
    assert tone_gain_db(frequency) == pytest.approx(table_db, abs=0.06)
    assert float(pop.weighting_db(frequency)) == pytest.approx(table_db, abs=0.05)


def test_weighting_is_zero_at_1_khz_and_falls_either_side():
    # The table's nominal 31.5 Hz and 20 kHz are 10^1.5 and 10^4.3 Hz
    assert float(pop.weighting_db(1000)) == pytest.approx(0.0, abs=1e-9)
    assert float(pop.weighting_db(10 ** 1.5)) == pytest.approx(-39.4, abs=0.05)
    assert float(pop.weighting_db(10 ** 4.3)) == pytest.approx(-9.3, abs=0.05)


# STEPS
@pytest.mark.parametrize("height", [1e-3, 2.5e-3])
def test_a_step_reads_its_weighted_peak(height):
    weighted = pop.a_weighted(step_record(0.0, height), MODEL_RATE, 0.0)
    assert weighted.max() == pytest.approx(STEP_PEAK * height, rel=1e-4)
    assert (np.argmax(weighted) + 1 - 2 * FRAME) / MODEL_RATE == pytest.approx(STEP_PEAK_S, abs=0.05e-6)
    assert pop.peak_dbv(step_record(0.0, height), MODEL_RATE, FRAME) == pytest.approx(
        20 * math.log10(STEP_PEAK * height), abs=0.001)


def test_one_millivolt_reads_minus_60_dbv():
    assert pop.peak_dbv(step_record(0.0, 1e-3), MODEL_RATE, FRAME) == pytest.approx(-60.27, abs=0.01)


def test_sign_of_a_step():
    rising = pop.a_weighted(step_record(0.0, 1e-3), MODEL_RATE, 0.0)
    falling = pop.a_weighted(step_record(0.0, -1e-3), MODEL_RATE, 0.0)
    assert rising.max() == pytest.approx(STEP_PEAK * 1e-3, rel=1e-4) and rising.min() > -0.2e-3
    assert falling.min() == pytest.approx(-STEP_PEAK * 1e-3, rel=1e-4) and falling.max() < 0.2e-3
    # The level is the peak's magnitude either way
    assert pop.peak_dbv(step_record(0.0, -1e-3), MODEL_RATE, FRAME) == pytest.approx(
        pop.peak_dbv(step_record(0.0, 1e-3), MODEL_RATE, FRAME), abs=1e-9)


def test_the_filter_starts_at_rest_on_the_level_before_the_event():
    # 5 mV before and 1 mV of step: only the step counts
    record = step_record(5e-3, 1e-3)
    assert pop.peak_dbv(record, MODEL_RATE, FRAME) == pytest.approx(20 * math.log10(STEP_PEAK * 1e-3), abs=0.001)
    # From zero the 5 mV would count too, 4 us ahead of the step
    assert pop.a_weighted(record, MODEL_RATE, 0.0).max() == pytest.approx(STEP_PEAK * 6e-3, rel=1e-3)


def test_a_step_spread_over_a_millisecond_reads_lower():
    ramp = np.zeros(300_000)
    ramp[2 * FRAME:] = np.minimum(np.arange(len(ramp) - 2 * FRAME) / (1e-3 * MODEL_RATE), 1.0) * 1e-3
    assert pop.peak_dbv(ramp, MODEL_RATE, FRAME) < pop.peak_dbv(step_record(0.0, 1e-3), MODEL_RATE, FRAME) - 12


def test_pwm_ripple_at_the_frame_rate_barely_counts():
    # 10 mV of square ripple at 488 kHz around a 1 mV step
    ripple = 10e-3 * np.where((np.arange(75_000) // (FRAME // 2)) % 2, 1.0, -1.0)
    record = step_record(0.0, 1e-3) + ripple
    assert pop.peak_dbv(record, MODEL_RATE, FRAME) == pytest.approx(-60.27, abs=0.3)


def test_matched_legs_read_the_floor():
    assert pop.peak_dbv(np.zeros(10_000), MODEL_RATE, FRAME) == pop.FLOOR_DBV


# WORSE OF TWO EVENTS
def test_pop_is_the_worse_event_in_either_order():
    small = step_record(0.0, 0.5e-3)
    large = step_record(0.0, -2e-3)
    first = pop.pop_figures(small, large, MODEL_RATE, FRAME, 2 * FRAME)
    second = pop.pop_figures(large, small, MODEL_RATE, 2 * FRAME, FRAME)
    assert first["pop_enable_dbv"] == pytest.approx(20 * math.log10(STEP_PEAK * 0.5e-3), abs=0.001)
    assert first["pop_disable_dbv"] == pytest.approx(20 * math.log10(STEP_PEAK * 2e-3), abs=0.001)
    assert first["pop_dbv"] == first["pop_disable_dbv"]
    assert second["pop_dbv"] == second["pop_enable_dbv"] == first["pop_disable_dbv"]


# REFUSED RECORDS
@pytest.mark.parametrize("record", [np.zeros(10), np.full(1000, np.nan), np.zeros((2, 500)), ["a"] * 100])
def test_a_short_or_garbled_record_fails(record):
    with pytest.raises(pop.PopError):
        pop.peak_dbv(record, MODEL_RATE, 4)


def test_a_rest_longer_than_the_record_fails():
    with pytest.raises(pop.PopError, match="do not fit"):
        pop.peak_dbv(np.zeros(1000), MODEL_RATE, 1000)
