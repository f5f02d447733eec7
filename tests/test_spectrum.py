import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import spectrum  # noqa: E402

RATE = 1.0e6
F0 = 1000.0
RIPPLE = 10000.0


def tone(count, terms, rate=RATE):
    t = np.arange(count) / rate
    return sum(amplitude * np.cos(2 * np.pi * frequency * t + phase)
               for amplitude, frequency, phase in terms)


# HARMONICS
def test_third_harmonic_at_minus_70_db():
    third = 0.3 * 10 ** (-70 / 20)
    # 10.5 kHz lies between harmonics and must not count
    x = 0.1 + tone(32000, [(0.3, F0, 0.4), (third, 3 * F0, 1.1), (0.002, 10500.0, 0.0)])
    levels = spectrum.harmonics(x, RATE, F0)
    assert levels["h3_db"] == pytest.approx(-70, abs=0.1)
    assert levels["thd_db"] == pytest.approx(-70, abs=0.1)
    assert levels["h2_db"] < -150
    assert levels["fundamental_v"] == pytest.approx(0.3, rel=1e-6)
    assert set(levels) == {f"h{k}_db" for k in range(2, 11)} | {"thd_db", "fundamental_v"}


def test_two_harmonics_add_in_power():
    x = tone(32000, [(1.0, F0, 0.0), (0.001, 2 * F0, 0.0), (0.001, 5 * F0, 2.0)])
    levels = spectrum.harmonics(x, RATE, F0)
    assert levels["h2_db"] == pytest.approx(-60, abs=0.01)
    assert levels["h5_db"] == pytest.approx(-60, abs=0.01)
    assert levels["thd_db"] == pytest.approx(-60 + 10 * math.log10(2), abs=0.01)


# COMPONENT
def test_ripple_component_amplitude_and_phase():
    x = 0.6 + tone(32000, [(0.3, F0, 0.0), (0.002, RIPPLE, 0.5)])
    value = spectrum.component(x, RATE, RIPPLE)
    assert abs(value) == pytest.approx(0.002, rel=1e-6)
    assert np.angle(value) == pytest.approx(0.5, abs=1e-6)
    negative = spectrum.component(-x, RATE, RIPPLE)
    assert np.angle(negative) == pytest.approx(0.5 - np.pi, abs=1e-6)


def test_sine_reads_minus_quarter_turn():
    t = np.arange(1000) / RATE
    value = spectrum.component(np.sin(2 * np.pi * RIPPLE * t), RATE, RIPPLE)
    assert value == pytest.approx(-1j, abs=1e-9)


# REFUSED RECORDS
def test_record_not_whole_periods_fails():
    x = tone(32500, [(1.0, F0, 0.0)])
    with pytest.raises(spectrum.SpectrumError, match="whole number"):
        spectrum.harmonics(x, RATE, F0)
    with pytest.raises(spectrum.SpectrumError, match="whole number"):
        spectrum.component(tone(1050, [(1.0, RIPPLE, 0.0)]), RATE, RIPPLE)


def test_short_record_fails():
    with pytest.raises(spectrum.SpectrumError, match="fewer than"):
        spectrum.component(tone(32, [(1.0, 31250.0, 0.0)]), RATE, 31250.0)
    with pytest.raises(spectrum.SpectrumError, match="periods"):
        spectrum.component(tone(1000, [(1.0, F0, 0.0)]), RATE, F0)


def test_garbled_record_fails():
    x = tone(32000, [(1.0, F0, 0.0)])
    x[100] = np.nan
    with pytest.raises(spectrum.SpectrumError, match="finite"):
        spectrum.harmonics(x, RATE, F0)
    with pytest.raises(spectrum.SpectrumError, match="dimensions"):
        spectrum.component(np.zeros((32000, 2)), RATE, F0)
    with pytest.raises(spectrum.SpectrumError, match="numeric"):
        spectrum.component(["a"] * 100, RATE, F0)


def test_harmonic_above_half_the_rate_fails():
    x = tone(32000, [(1.0, 60000.0, 0.0)])
    with pytest.raises(spectrum.SpectrumError, match="half the sample rate"):
        spectrum.harmonics(x, RATE, 60000.0)


# FILES
def test_record_file_round_trip(tmp_path):
    path = tmp_path / "run.out.bin"
    np.array([[0.1, 0.2], [0.3, 0.4]], dtype="<f8").tofile(path)
    outp, outn = spectrum.read_record(str(path))
    assert list(outp) == [0.1, 0.3]
    assert list(outn) == [0.2, 0.4]


def test_truncated_or_missing_record_fails(tmp_path):
    path = tmp_path / "run.out.bin"
    path.write_bytes(np.array([0.1, 0.2, 0.3], dtype="<f8").tobytes())
    with pytest.raises(spectrum.SpectrumError, match="pairs"):
        spectrum.read_record(str(path))
    path.write_bytes(b"")
    with pytest.raises(spectrum.SpectrumError, match="pairs"):
        spectrum.read_record(str(path))
    with pytest.raises(spectrum.SpectrumError, match="no record"):
        spectrum.read_record(str(tmp_path / "absent.out.bin"))


def test_duty_file(tmp_path):
    path = tmp_path / "run.duty.txt"
    path.write_text("# frame duty_p duty_n\n0 0.35 0.65\n1 0.36 0.64\n")
    duty_p, duty_n = spectrum.read_duty(str(path))
    assert list(duty_p) == [0.35, 0.36]
    assert list(duty_n) == [0.65, 0.64]


@pytest.mark.parametrize("text", ["0 0.35 0.65\n1 0.36\n", "0 0.35 0.65\n1 0.3x 0.64\n",
                                  "0 0.35 0.65\n1 1.5 0.64\n", "# frame duty_p duty_n\n0 0.35 0.65\n"])
def test_garbled_duty_file_fails(tmp_path, text):
    path = tmp_path / "run.duty.txt"
    path.write_text(text)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.read_duty(str(path))


# WORST STEP
def test_largest_step_either_order():
    assert spectrum.largest_step([0.50, 0.51, 0.47, 0.47]) == pytest.approx(0.04)
    assert spectrum.largest_step([0.47, 0.47, 0.51, 0.50]) == pytest.approx(0.04)
    assert spectrum.largest_step([0.50, 0.47, 0.48]) == pytest.approx(0.03)
    assert spectrum.largest_step([0.48, 0.47, 0.50]) == pytest.approx(0.03)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.largest_step([0.5])
