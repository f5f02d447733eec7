import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import model_sweep as ms  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "model_sweep")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# DUTY PATTERNS
def test_steady_window():
    found = ms.duty_pattern(np.full(48, 0.75) + 1e-5 * np.sin(np.arange(48)))
    assert found["pattern"] == "steady"
    assert found["step"] < 3e-5


def test_period_two_with_its_step():
    duty = np.tile([0.70, 0.71], 24)
    found = ms.duty_pattern(duty)
    assert found["pattern"] == "period 2"
    assert found["step"] == pytest.approx(0.01)
    assert found["repeat_2"] == pytest.approx(0.0, abs=1e-12)


def test_period_three_is_not_taken_for_two():
    duty = np.tile([0.50, 0.52, 0.51], 16)
    found = ms.duty_pattern(duty)
    assert found["pattern"] == "period 3"
    assert found["step"] == pytest.approx(0.02)
    assert found["repeat_2"] == pytest.approx(0.02)


def test_drift_is_moving():
    found = ms.duty_pattern(np.linspace(0.40, 0.50, 48))
    assert found["pattern"] == "moving"


@pytest.mark.parametrize("at", [1, 46])
def test_largest_step_wherever_it_falls(at):
    duty = np.full(48, 0.5)
    duty[at] += 0.004
    duty[47 - at] += 0.0015
    assert ms.duty_pattern(duty)["step"] == pytest.approx(0.004)


@pytest.mark.parametrize("duty", [np.full(50, 0.5), np.full(4, 0.5), np.array([0.5] * 47 + [np.nan])])
def test_bad_window_fails(duty):
    with pytest.raises(ms.SweepError):
        ms.duty_pattern(duty)


# RIPPLE RECORDS
def test_ripple_record_whole_periods():
    assert ms.ripple_record_frames(4800) == 9600
    assert ms.ripple_record_frames(192) == 576
    assert ms.ripple_record_frames(48) == 480
    for period in ms.RIPPLE_PERIODS_FRAMES:
        frames = ms.ripple_record_frames(period)
        assert frames % period == 0 and frames % 6 == 0 and frames // period >= 2


# SWITCHING REPORT
def test_switching_table():
    found = ms.switching_static(case("switching.txt"))
    assert found[("typ", 13)] == {"duty_p": 0.7526, "duty_n": 0.2495, "step_p": 0.0005, "step_n": 0.0002}
    assert found[("typ", 32)] is None
    assert found[("cold", 96)]["step_n"] == 0.0005
    assert len(found) == 3


@pytest.mark.parametrize("name", ["switching_garbled.txt", "switching_no_table.txt"])
def test_switching_table_garbled_fails(name):
    with pytest.raises(ms.SweepError):
        ms.switching_static(case(name))


# REPORT OF ONE CORNER
def corner(**changes):
    thd = {"amplitude_dbfs": -6, "thd_db": -80.0, "thd_duty_step_p": 0.001, "thd_duty_step_n": 0.001}
    thd |= {f"h{order}_db": -100.0 for order in range(2, 11)}
    thd["h3_db"] = -81.0
    psrr = {"period_frames": 48, "ripple_hz": 10172.5, "record_frames": 480, "psrr_db": 45.0, "psrr_leg_p_db": 1.9,
            "psrr_leg_n_db": 1.9, "psrr_duty_p": 0.34, "psrr_duty_n": 0.66, "psrr_duty_step_p": 0.003,
            "psrr_duty_step_n": 0.001}
    static = {"code": 13, "duty_p": 0.75, "duty_n": 0.25}
    static |= {f"{name}_{leg}": value for leg in "pn" for name, value in
               (("step", 1e-5), ("repeat_2", 1e-5), ("repeat_3", 1e-5), ("pattern", "steady"))}
    result = {"params": "x.params", "thd": [thd], "psrr": [psrr], "static": [static]}
    for group, values in changes.items():
        result[group][0] |= values
    return result


RECORD = {"command": "c", "tree": "abc", "exit": 0, "lines": []}


def misses(result, record=RECORD):
    return ms.corner_report("typ", record, record, result, {("typ", 13): None})[1]


def test_clean_corner_has_no_miss():
    lines, missed = ms.corner_report("typ", RECORD, RECORD, corner(), {("typ", 13): None})
    assert missed == []
    assert any(line.startswith("| -6 | -80.0 | -100.0 | -81.0 |") and "| h3 |" in line for line in lines)


def test_thd_and_rejection_misses():
    assert misses(corner(thd={"thd_db": -59.0})) == ["typ: THD -59.0 dB at -6 dBFS, above -60 dB (h3 -81.0 dB)"]
    assert misses(corner(psrr={"psrr_db": 37.9})) == ["typ: rejection 37.90 dB at 10172.5 Hz, under 38 dB"]
    # Rejection binds at 10 kHz only
    assert misses(corner(psrr={"psrr_db": 30.0, "period_frames": 24})) == []


def test_limit_cycle_and_stops_are_misses():
    found = misses(corner(static={"pattern_n": "period 2"}))
    assert found == ["typ: subharmonic limit cycle (period 2) at code and leg 13N"]
    found = misses(corner(thd={"error": "the model exited with 1"}))
    assert found == ["typ: THD at -6 dBFS stopped: the model exited with 1"]
    assert misses(corner(), {**RECORD, "exit": None})[0].startswith("typ: the parameters record has no exit status")
    assert misses(None) == ["typ: no sweep result"]


@pytest.mark.parametrize("steps", [(2e-4, 5e-4), (5e-4, 2e-4)])
def test_largest_static_step_in_either_order(steps):
    result = corner()
    second = dict(result["static"][0], code=14)
    result["static"].append(second)
    result["static"][0]["step_p"], second["step_p"] = steps
    lines, _ = ms.corner_report("typ", RECORD, RECORD, result, {})
    worst = 13 if steps[0] > steps[1] else 14
    assert f"Largest frame-to-frame duty step: leg P 5.00e-04 at code {worst}, leg N 1.00e-05 at code 13." in lines


def test_switching_runs_beside_the_model():
    switching = ms.switching_static(case("switching.txt"))
    result = corner()
    result["static"].append(dict(result["static"][0], code=32, duty_p=0.64, duty_n=0.35))
    lines, _ = ms.corner_report("typ", RECORD, RECORD, result, switching)
    assert "| 13 | 0.7500 / 0.2500 | 0.7526 / 0.2495 | 1.0e-05 / 1.0e-05 | 0.0005 / 0.0002 |" in lines
    assert "| 32 | 0.6400 / 0.3500 | stopped | 1.0e-05 / 1.0e-05 | stopped |" in lines
    assert "| 64 | stopped | not run | stopped | not run |" in lines
