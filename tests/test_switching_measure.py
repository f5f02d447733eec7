import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import switching_measure as sm  # noqa: E402

F = sm.FRAME
NS = 1e-9
CASES = os.path.join(os.path.dirname(__file__), "cases")

# A short ripple period keeps the synthetic runs small: 24 frames, two periods after one frame
SETTLE, FRAMES, PERIOD = 1, 48, 24
FREQUENCY = 1 / (PERIOD * F)


# SYNTHETIC WAVEFORMS
def pulse_edges(duty_of_frame, frames):
    """Rise and fall times of output pulses centred on the bottom turning points."""
    edges = []
    for k in range(-1, frames + 1):
        centre = sm.FIRST_TOP + F / 2 + k * F
        duty = duty_of_frame(k)
        edges.append((centre - duty * F / 2, centre + duty * F / 2))
    return edges


def pulse_level(t, edges, edge=2 * NS):
    for rise, fall in edges:
        if rise - edge / 2 <= t <= fall + edge / 2:
            if t < rise + edge / 2:
                return (t - rise + edge / 2) / edge
            if t > fall - edge / 2:
                return (fall + edge / 2 - t) / edge
            return 1.0
    return 0.0


def waveform(duty_p=0.35, duty_n=0.65, ripple=0.05, tone_p=0.0, tone_n=0.0, phase=0.3, track=False,
             frames=SETTLE + FRAMES, step=8 * NS):
    """Legs switching between 0 and 1.2 V (or the rippling battery when track is set),
    with small sines added at the ripple frequency."""
    p_of = duty_p if callable(duty_p) else (lambda k: duty_p)
    n_of = duty_n if callable(duty_n) else (lambda k: duty_n)
    edges_p = pulse_edges(p_of, frames)
    edges_n = pulse_edges(n_of, frames)
    stop = sm.FIRST_TOP + frames * F + 20 * NS
    breaks = {t + offset for rise, fall in edges_p + edges_n for t in (rise, fall) for offset in (-NS, NS)}
    grid = {k * step for k in range(int(stop / step) + 1)}
    time = sorted(t for t in grid | breaks | {stop} if 0 <= t <= stop)
    omega = 2 * math.pi * FREQUENCY
    supply = [1.2 + ripple * math.sin(omega * t) for t in time]
    high = supply if track else [1.2] * len(time)
    outp = [h * pulse_level(t, edges_p) + tone_p * math.sin(omega * t + phase) for t, h in zip(time, high)]
    outn = [h * pulse_level(t, edges_n) + tone_n * math.sin(omega * t + phase) for t, h in zip(time, high)]
    return {"time": time, "v(outp)": outp, "v(outn)": outn, "v(pvdd)": supply}


def write(path, data, drop=None, garble=False):
    names = [column for column in sm.COLUMNS if column != drop]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for k in range(len(data["time"])):
            row = [f"{data[column][k]:.12e}" for column in names]
            if garble and k == len(data["time"]) // 2:
                row[1] = "1.2.3"
            handle.write(" ".join(row) + "\n")
    return path


def ripple_figures(data):
    return sm.measure_ripple(data, SETTLE, FRAMES, PERIOD)


# KNOWN ANSWERS
def test_open_loop_bridge():
    # Legs that follow the battery pass their duty times the ripple
    figures = ripple_figures(waveform(duty_p=0.25, duty_n=0.75, track=True))
    assert figures["ripple_mv"] == pytest.approx(50, rel=0.002)
    assert figures["psrr_leg_p_db"] == pytest.approx(-20 * math.log10(0.25), abs=0.05)
    assert figures["psrr_leg_n_db"] == pytest.approx(-20 * math.log10(0.75), abs=0.05)
    assert figures["psrr_db"] == pytest.approx(-20 * math.log10(0.5), abs=0.05)


def test_small_tone_under_the_carrier():
    figures = ripple_figures(waveform(tone_p=0.5e-3, tone_n=0.2e-3))
    assert figures["out_tone_uv"] == pytest.approx(300, rel=0.02)
    assert figures["psrr_db"] == pytest.approx(20 * math.log10(50 / 0.3), abs=0.2)
    assert figures["psrr_leg_p_db"] == pytest.approx(20 * math.log10(50 / 0.5), abs=0.2)
    assert figures["psrr_leg_n_db"] == pytest.approx(20 * math.log10(50 / 0.2), abs=0.2)
    for period in (1, 2):
        assert figures[f"psrr_period{period}_db"] == pytest.approx(44.44, abs=0.2)


def test_each_period_of_each_leg():
    # Leg N carries 0.3 mV more in one period: 20 log(50 / 0.2) = 47.96 dB, 20 log(50 / 0.5) = 40.0 dB
    for extra, quiet in ((2, 1), (1, 2)):
        data = waveform(tone_p=0.5e-3, tone_n=0.2e-3)
        begin = sm.FIRST_TOP + (SETTLE + (extra - 1) * PERIOD) * F
        omega = 2 * math.pi * FREQUENCY
        data["v(outn)"] = [v + 0.3e-3 * math.sin(omega * t + 0.3) * (begin <= t < begin + PERIOD * F)
                           for t, v in zip(data["time"], data["v(outn)"])]
        figures = ripple_figures(data)
        assert figures[f"psrr_leg_n_period{quiet}_db"] == pytest.approx(47.96, abs=0.2)
        assert figures[f"psrr_leg_n_period{extra}_db"] == pytest.approx(40.0, abs=0.2)
        for period in (1, 2):
            assert figures[f"psrr_leg_p_period{period}_db"] == pytest.approx(40.0, abs=0.2)
        # The legs are in phase, so the extra on leg N takes from the difference: 0.3 mV to zero
        assert figures[f"psrr_period{quiet}_db"] == pytest.approx(44.44, abs=0.2)
        assert figures[f"psrr_period{extra}_db"] > 80


def test_tones_in_antiphase_add():
    figures = ripple_figures(waveform(tone_p=0.5e-3, tone_n=-0.2e-3))
    assert figures["out_tone_uv"] == pytest.approx(700, rel=0.02)


def test_rejection_against_the_measured_ripple():
    full = ripple_figures(waveform(tone_p=0.5e-3, tone_n=0.2e-3, ripple=0.05))
    half = ripple_figures(waveform(tone_p=0.5e-3, tone_n=0.2e-3, ripple=0.025))
    assert half["ripple_mv"] == pytest.approx(25, rel=0.002)
    assert full["psrr_db"] - half["psrr_db"] == pytest.approx(20 * math.log10(2), abs=0.1)


def test_carrier_alone_leaves_no_tone():
    figures = ripple_figures(waveform(duty_p=0.3, duty_n=0.6))
    assert figures["out_tone_uv"] < 0.5
    assert figures["duty_p"] == pytest.approx(0.3, abs=1e-4)
    assert figures["duty_n"] == pytest.approx(0.6, abs=1e-4)


def test_period_two_duty_pattern():
    alternating = lambda k: 0.33 if k % 2 else 0.37  # noqa: E731
    first = sm.measure_static(waveform(duty_p=alternating, duty_n=0.65, ripple=0), SETTLE, 12)
    second = sm.measure_static(waveform(duty_p=0.65, duty_n=alternating, ripple=0), SETTLE, 12)
    assert first["duty_step_p"] == pytest.approx(0.04, abs=1e-4)
    assert first["duty_step_n"] == pytest.approx(0.0, abs=1e-4)
    assert first["duty_p"] == pytest.approx(0.35, abs=1e-4)
    assert second["duty_step_n"] == pytest.approx(0.04, abs=1e-4)
    assert second["duty_step_p"] == pytest.approx(0.0, abs=1e-4)


def test_largest_step_early_and_late():
    early = [0.35] * 12
    early[1] = 0.45
    late = [0.35] * 12
    late[10] = 0.40
    late[3] = 0.37
    assert sm.largest_step(early) == pytest.approx(0.10)
    assert sm.largest_step(late) == pytest.approx(0.05)
    assert sm.largest_step(list(reversed(late))) == pytest.approx(0.05)


def test_one_wide_frame_in_the_window():
    wide = lambda k: 0.45 if k == SETTLE + 5 else 0.35  # noqa: E731
    figures = sm.measure_static(waveform(duty_p=wide, ripple=0), SETTLE, 12)
    assert figures["duty_step_p"] == pytest.approx(0.10, abs=1e-4)


# BAD WINDOWS
def test_window_of_broken_periods():
    with pytest.raises(sm.MeasureError):
        sm.measure_ripple(waveform(), SETTLE, 36, PERIOD)


def test_window_beyond_the_run():
    with pytest.raises(sm.MeasureError):
        sm.measure_ripple(waveform(frames=SETTLE + 40), SETTLE, FRAMES, PERIOD)


def test_no_ripple_on_the_battery():
    with pytest.raises(sm.MeasureError):
        ripple_figures(waveform(ripple=0))


def test_single_frame_has_no_step():
    with pytest.raises(sm.MeasureError):
        sm.largest_step([0.5])


# BAD INPUT
def test_missing_file(tmp_path):
    with pytest.raises(sm.MeasureError):
        sm.read_waveform(str(tmp_path / "absent.dat"))


def test_missing_column(tmp_path):
    path = write(str(tmp_path / "switching.dat"), waveform(frames=4), drop="v(pvdd)")
    with pytest.raises(sm.MeasureError):
        sm.read_waveform(path)


def test_garbled_number(tmp_path):
    path = write(str(tmp_path / "switching.dat"), waveform(frames=4), garble=True)
    with pytest.raises(sm.MeasureError):
        sm.read_waveform(path)


def test_case_files_fail():
    for name in ("switching_empty.dat", "switching_truncated.dat", "switching_nan.dat"):
        arguments = ["static", "--data", os.path.join(CASES, name), "--settle-frames", "0", "--frames", "2"]
        assert sm.main(arguments) == 1


def test_main_prints_figures(tmp_path, capsys):
    path = write(str(tmp_path / "switching.dat"), waveform(tone_p=0.5e-3, tone_n=0.2e-3))
    arguments = ["ripple", "--data", path, "--settle-frames", str(SETTLE), "--frames", str(FRAMES),
                 "--period-frames", str(PERIOD)]
    assert sm.main(arguments) == 0
    printed = capsys.readouterr().out
    for name in ("psrr_db", "psrr_leg_p_db", "psrr_leg_n_db", "duty_step_p", "duty_step_n"):
        assert f"{name} = " in printed


def test_main_without_window(tmp_path, monkeypatch):
    for variable in ("SIGNOFF_SETTLE_FRAMES", "SIGNOFF_FRAMES", "SIGNOFF_PERIOD_FRAMES"):
        monkeypatch.delenv(variable, raising=False)
    path = write(str(tmp_path / "switching.dat"), waveform(frames=4))
    assert sm.main(["static", "--data", path]) == 1


def test_main_reads_window_from_environment(tmp_path, monkeypatch):
    path = write(str(tmp_path / "switching.dat"), waveform(frames=14, ripple=0))
    monkeypatch.setenv("SIGNOFF_SETTLE_FRAMES", "1.0")
    monkeypatch.setenv("SIGNOFF_FRAMES", "12.0")
    assert sm.main(["static", "--data", path]) == 0
    monkeypatch.setenv("SIGNOFF_FRAMES", "12.5")
    assert sm.main(["static", "--data", path]) == 1
