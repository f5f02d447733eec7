import math
import os
import re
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


# SUPPLY PATHS
def test_path_rejection_of_a_known_record():
    outp, outn = ripple_record(0.004, -0.001)
    figures = model_run.path_figures("filters", outp, outn)
    assert set(figures) == {"psrr_filters_db", "psrr_leg_p_filters_db", "psrr_leg_n_filters_db"}
    # Legs in opposite phase add in the difference
    assert figures["psrr_filters_db"] == pytest.approx(20 * math.log10(0.05 / 0.005), abs=0.01)
    assert figures["psrr_leg_p_filters_db"] == pytest.approx(20 * math.log10(0.05 / 0.004), abs=0.01)
    assert figures["psrr_leg_n_filters_db"] == pytest.approx(20 * math.log10(0.05 / 0.001), abs=0.01)
    swapped = model_run.path_figures("filters", outn, outp)
    assert swapped["psrr_leg_p_filters_db"] == pytest.approx(figures["psrr_leg_n_filters_db"], abs=1e-9)


def test_path_rejection_refuses_a_garbled_record():
    outp, outn = ripple_record(0.004, 0.001)
    outp[100] = np.nan
    with pytest.raises(model_run.spectrum.SpectrumError, match="not finite"):
        model_run.path_figures("pwm", outp, outn)


@pytest.fixture
def model_binary():
    # The model's runs below need its image, which `make unit` builds first; a missing one fails
    assert os.access(model_run.BINARY, os.X_OK), f"no model binary at {model_run.BINARY}; run make model"


@pytest.mark.usefixtures("model_binary")
def test_supply_paths_add_up_to_the_whole_battery(tmp_path):
    # The loop is linear enough at 50 mV that the paths' components add up to the whole battery's
    options = {"sample": model_run.PSRR_SAMPLE, "ripple_v": model_run.RIPPLE_V, "ripple_hz": repr(model_run.RIPPLE_HZ),
               "settle_frames": model_run.PSRR_SETTLE_FRAMES, "record_frames": model_run.PSRR_RECORD_FRAMES}

    def components(paths):
        outp, outn, _, _ = model_run.run_model(TYPICAL, str(tmp_path / paths.replace(",", "_")), "psrr",
                                               options | {"ripple_paths": paths})
        return np.array([model_run.spectrum.component(leg, model_run.CLOCK_HZ, model_run.RIPPLE_HZ)
                         for leg in (outp, outn)])

    whole = components("all")
    parts = {path: components(path) for path in model_run.RIPPLE_PATHS}
    assert np.all(abs(sum(parts.values()) - whole) < 0.02 * abs(whole))
    assert np.all(abs(components(",".join(model_run.RIPPLE_PATHS)) - whole) < 1e-9 + 1e-6 * abs(whole))
    # Each path is there, and none is the whole
    for part in parts.values():
        assert np.all(abs(part) > 0.05 * abs(whole)) and np.all(abs(part - whole) > 0.05 * abs(whole))


@pytest.mark.usefixtures("model_binary")
def test_an_unknown_supply_path_fails(tmp_path):
    options = {"ripple_paths": "pwm,bias", "settle_frames": 2, "record_frames": 6}
    with pytest.raises(model_run.ModelError, match="exited with"):
        model_run.run_model(TYPICAL, str(tmp_path / "bad"), "psrr", options)
    assert "unknown ripple path 'bias'" in (tmp_path / "bad.log").read_text()


# INPUT FILTER
def static_duty(tmp_path, name, changes):
    lines = [f"{key} {changes[key]}" if key in changes else line
             for line in typical_lines() for key in [line.split(" ")[0]]]
    params = write(tmp_path, lines)
    options = {"sample": model_run.PSRR_SAMPLE, "settle_frames": 200, "record_frames": 48}
    _, _, duty_p, duty_n = model_run.run_model(params, str(tmp_path / name), "static", options)
    return duty_p[-1], duty_n[-1]


@pytest.mark.usefixtures("model_binary")
def test_input_filter_leaves_the_static_duty(tmp_path):
    # CF carries no current at DC, so neither its value nor where it sits on Rin moves the duty
    base = static_duty(tmp_path, "base", {})
    assert base[0] == pytest.approx(0.272, abs=0.01) and base[1] == pytest.approx(0.594, abs=0.01)
    for name, changes in (("small", {"cf": "1e-15"}), ("large", {"cf": "27.5e-12"}), ("tap", {"rin_tap": "30e3"})):
        assert static_duty(tmp_path, name, changes) == pytest.approx(base, abs=1e-4)


@pytest.mark.usefixtures("model_binary")
@pytest.mark.parametrize("rin_tap", ["150e3", "160e3"])
def test_a_tap_outside_rin_stops_the_model(tmp_path, rin_tap):
    lines = [f"rin_tap {rin_tap}" if line.startswith("rin_tap ") else line for line in typical_lines()]
    options = {"sample": model_run.PSRR_SAMPLE, "settle_frames": 2, "record_frames": 6}
    with pytest.raises(model_run.ModelError, match="exited with"):
        model_run.run_model(write(tmp_path, lines), str(tmp_path / "tap"), "static", options)
    assert "rin_tap must be less than rin" in (tmp_path / "tap.log").read_text()


# POP
EVENTS = {"en_rise": 2049, "bias_en_rise": 2052, "hold_n_rise": 2180, "ready_rise": 2628, "en_fall": 53381,
          "ready_fall": 53384, "hold_n_fall": 53828, "bias_en_fall": 54084}
POP_CLOCKS = 105_028


def events_text(events=EVENTS):
    return "# event clock\n" + "".join(f"{name} {clock}\n" for name, clock in events.items())


def test_events_of_a_known_file(tmp_path):
    path = tmp_path / "run.events.txt"
    path.write_text(events_text())
    assert model_run.read_events(str(path), POP_CLOCKS) == EVENTS


@pytest.mark.parametrize("text, message", [
    (events_text().replace("ready_rise 2628\n", ""), "no ready_rise"),
    (events_text().replace("en_fall 53381", "en_fall 53.4e3"), "expected"),
    (events_text() + "hold_n_rise 2180\n", "repeated"),
    (events_text().replace("bias_en_rise", "bias_rise"), "unknown"),
    (events_text().replace("hold_n_fall 53828", "hold_n_fall 53000"), "out of order"),
    (events_text().replace("bias_en_fall 54084", "bias_en_fall 105028"), "beyond"),
])
def test_missing_or_garbled_events_fail(tmp_path, text, message):
    path = tmp_path / "run.events.txt"
    path.write_text(text)
    with pytest.raises(model_run.ModelError, match=message):
        model_run.read_events(str(path), POP_CLOCKS)


def test_a_missing_events_file_fails(tmp_path):
    with pytest.raises(model_run.ModelError, match="no events file"):
        model_run.read_events(str(tmp_path / "absent.events.txt"), POP_CLOCKS)


def pop_record(enable_step, disable_step):
    """outp and outn with enable_step across the receiver from hold_n's rise and disable_step added
    at hold_n's fall."""
    difference = np.zeros(POP_CLOCKS)
    difference[EVENTS["hold_n_rise"]:] += enable_step
    difference[EVENTS["hold_n_fall"]:] += disable_step
    return 0.52 + difference / 2, 0.52 - difference / 2


def test_each_event_reads_its_own_window():
    figures = model_run.pop_run_figures(*pop_record(1e-3, 0.0), EVENTS)
    assert figures["pop_enable_dbv"] == pytest.approx(-60.27, abs=0.01)
    assert figures["pop_disable_dbv"] == model_run.pop.FLOOR_DBV
    assert figures["pop_offset_mv"] == pytest.approx(1.0)
    figures = model_run.pop_run_figures(*pop_record(0.0, -2e-3), EVENTS)
    assert figures["pop_enable_dbv"] == model_run.pop.FLOOR_DBV
    assert figures["pop_disable_dbv"] == pytest.approx(-54.25, abs=0.01)
    assert figures["pop_offset_mv"] == 0.0


def test_offset_step_on_and_off_reads_in_both_events():
    figures = model_run.pop_run_figures(*pop_record(-0.5e-3, 0.5e-3), EVENTS)
    assert figures["pop_enable_dbv"] == pytest.approx(figures["pop_disable_dbv"], abs=1e-6)
    assert figures["pop_dbv"] == pytest.approx(-66.29, abs=0.01)
    assert figures["pop_offset_mv"] == pytest.approx(-0.5)
    assert (figures["pop_bias_clocks"], figures["pop_settle_clocks"], figures["pop_stop_clocks"]) == (128, 448, 447)


def test_held_deviation_is_the_largest_leg_difference():
    outp, outn = pop_record(1e-3, 0.0)
    changed = outn.copy()
    changed[3000] += 0.3e-3
    assert model_run.held_deviation((outp, outn, EVENTS), (outp, outn, EVENTS)) == 0.0
    assert model_run.held_deviation((outp, outn, EVENTS), (outp, changed, EVENTS)) == pytest.approx(0.3e-3)
    assert model_run.held_deviation((outp, changed, EVENTS), (outp, outn, EVENTS)) == pytest.approx(0.3e-3)
    with pytest.raises(model_run.ModelError, match="timing"):
        model_run.held_deviation((outp, outn, EVENTS), (outp, outn, EVENTS | {"ready_rise": 2884}))


def rtl_parameter(name):
    text = open(os.path.join(model_run.ROOT, "rtl", "pwm_mod.sv")).read()
    return int(re.search(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", text).group(1))


def offset_params(tmp_path, name, changes):
    lines = [f"{key} {changes[key]}" if key in changes else line
             for line in typical_lines() for key in [line.split(" ")[0]]]
    path = tmp_path / f"{name}.params"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


@pytest.mark.usefixtures("model_binary")
def test_matched_legs_do_not_pop_and_keep_the_rtl_counts(tmp_path):
    figures = model_run.measure(offset_params(tmp_path, "matched", {}), str(tmp_path), modes=("pop",))
    assert figures["pop_dbv"] == model_run.pop.FLOOR_DBV
    assert figures["pop_held_enable_dbv"] == model_run.pop.FLOOR_DBV
    assert figures["pop_offset_mv"] == 0.0
    assert figures["pop_held_deviation_v"] == 0.0
    assert figures["pop_bias_clocks"] == rtl_parameter("N_BIAS")
    assert figures["pop_settle_clocks"] == 192 + 256 * (rtl_parameter("N_SETTLE") - 1)


@pytest.mark.usefixtures("model_binary")
def test_an_integ1_offset_pops_by_the_loops_noise_gain(tmp_path):
    # 0.5 mV at integ1's input is 1 + Rfb/Rin = 1.6 times that across the receiver
    leg_p = model_run.measure(offset_params(tmp_path, "leg_p", {"int1_offset_p": "0.5e-3"}),
                              str(tmp_path / "p"), modes=("pop",))
    leg_n = model_run.measure(offset_params(tmp_path, "leg_n", {"int1_offset_n": "0.5e-3"}),
                              str(tmp_path / "n"), modes=("pop",))
    assert leg_p["pop_offset_mv"] == pytest.approx(0.8, rel=0.01)
    assert leg_n["pop_offset_mv"] == pytest.approx(-0.8, rel=0.01)
    assert leg_p["pop_disable_dbv"] == pytest.approx(20 * math.log10(0.96891 * 0.8e-3), abs=0.1)
    assert leg_p["pop_enable_dbv"] == pytest.approx(leg_p["pop_disable_dbv"], abs=1.0)
    assert leg_n["pop_dbv"] == pytest.approx(leg_p["pop_dbv"], abs=0.01)
    # The sample held through settle is never played
    assert leg_p["pop_held_deviation_v"] == 0.0
    assert leg_p["pop_held_enable_dbv"] == leg_p["pop_enable_dbv"]


def test_a_frame_pattern_before_the_disable_is_not_a_step():
    # 0.2 mV of offset with a period-3 pattern of 0.5 mV in the frame averages, cut at en's fall
    outp, outn = pop_record(0.2e-3, -0.2e-3)
    frames = (np.arange(POP_CLOCKS) - EVENTS["hold_n_rise"]) // model_run.FRAME_CLOCKS
    pattern = np.where(frames % 3 == 0, 0.5e-3, -0.25e-3)
    pattern[:EVENTS["hold_n_rise"]] = 0.0
    pattern[EVENTS["hold_n_fall"]:] = 0.0
    figures = model_run.pop_run_figures(outp + pattern, outn, EVENTS)
    assert figures["pop_offset_mv"] == pytest.approx(0.2, abs=0.02)
    assert figures["pop_disable_dbv"] == pytest.approx(20 * math.log10(0.96891 * 0.2e-3), abs=1.0)
