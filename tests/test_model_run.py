import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import model_run  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
TYPICAL = os.path.join(CASES, "model_typ.params")


def typical_lines():
    with open(TYPICAL) as handle:
        return handle.read().splitlines()


def write(tmp_path, lines):
    path = tmp_path / "case.params"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


# PARAMETER FILE
def test_typical_case_reads_every_name():
    values = model_run.read_params(TYPICAL)
    assert set(values) == set(model_run.PARAMETERS)
    assert values["rin"] == 150e3
    assert values["cz"] == pytest.approx(5.3e-12)


def test_missing_name_fails(tmp_path):
    lines = [line for line in typical_lines() if not line.startswith("rfb ")]
    with pytest.raises(model_run.ModelError, match="no value for rfb"):
        model_run.read_params(write(tmp_path, lines))


@pytest.mark.parametrize("value", ["1.5x", "abc", "1e", "--3", "0x10", "nan", "inf"])
def test_garbled_value_fails(tmp_path, value):
    lines = [f"rfb {value}" if line.startswith("rfb ") else line for line in typical_lines()]
    with pytest.raises(model_run.ModelError, match="not a number"):
        model_run.read_params(write(tmp_path, lines))


@pytest.mark.parametrize("extra, message", [("rcf 1e-12", "unknown"), ("rfb 90e3", "twice"),
                                             ("rfb", "expected"), ("rfb 90e3 ohm", "expected")])
def test_unknown_repeated_or_short_line_fails(tmp_path, extra, message):
    with pytest.raises(model_run.ModelError, match=message):
        model_run.read_params(write(tmp_path, typical_lines() + [extra]))


def test_missing_file_fails(tmp_path):
    with pytest.raises(model_run.ModelError, match="no parameter file"):
        model_run.read_params(str(tmp_path / "absent.params"))


def test_written_file_reads_back(tmp_path):
    values = model_run.read_params(TYPICAL)
    path = str(tmp_path / "copy.params")
    model_run.write_params(values, path)
    assert model_run.read_params(path) == values


# FIGURES FROM A KNOWN RECORD
def ripple_record(leg_p, leg_n, frames=480):
    count = frames * model_run.FRAME_CLOCKS
    t = np.arange(count) / model_run.CLOCK_HZ
    wave = np.sin(2 * np.pi * model_run.RIPPLE_HZ * t)
    return 0.42 + leg_p * wave, 0.78 + leg_n * wave


def test_rejection_of_a_known_record():
    outp, outn = ripple_record(0.040, 0.039)
    duty_p = np.array([0.35, 0.36, 0.35, 0.33])
    duty_n = np.array([0.65, 0.64, 0.66, 0.65])
    figures = model_run.psrr_figures(outp, outn, duty_p, duty_n)
    assert figures["psrr_db"] == pytest.approx(20 * math.log10(0.05 / 0.001), abs=0.01)
    assert figures["psrr_leg_p_db"] == pytest.approx(20 * math.log10(0.05 / 0.040), abs=0.01)
    assert figures["psrr_leg_n_db"] == pytest.approx(20 * math.log10(0.05 / 0.039), abs=0.01)
    assert figures["psrr_duty_step_p"] == pytest.approx(0.02)
    assert figures["psrr_duty_step_n"] == pytest.approx(0.02)

    # Legs swapped: the same differential magnitude, and each leg keeps its own figure
    swapped = model_run.psrr_figures(outn, outp, duty_n, duty_p)
    assert swapped["psrr_db"] == pytest.approx(figures["psrr_db"], abs=1e-9)
    assert swapped["psrr_leg_p_db"] == pytest.approx(figures["psrr_leg_n_db"], abs=1e-9)


def test_rejection_needs_whole_ripple_periods():
    outp, outn = ripple_record(0.040, 0.039, frames=500)
    duty = np.array([0.5, 0.5])
    with pytest.raises(model_run.spectrum.SpectrumError, match="whole number"):
        model_run.psrr_figures(outp, outn, duty, duty)


def test_missing_binary_fails(tmp_path):
    with pytest.raises(model_run.ModelError, match="no model binary"):
        model_run.measure(TYPICAL, str(tmp_path), binary=str(tmp_path / "absent"), modes=("psrr",))


def test_failed_or_silent_model_run_fails(tmp_path):
    with pytest.raises(model_run.ModelError, match="exited with 1"):
        model_run.measure(TYPICAL, str(tmp_path), binary="/bin/false", modes=("psrr",))
    with pytest.raises(model_run.spectrum.SpectrumError, match="no record"):
        model_run.measure(TYPICAL, str(tmp_path), binary="/bin/true", modes=("thd",))
