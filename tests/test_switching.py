import math
import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import switching  # noqa: E402
from test_switching_measure import FRAMES, PERIOD, SETTLE, waveform, write  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MODELS = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"
OPTIONS = "method=gear reltol=1e-4 abstol=1e-10"

# The header that signoff writes for slow_hot, and the one for its sample 9 of a row with samples
PLAIN = f"""* slow_hot code=96.0 frames=8.0 ripple=0.05
.lib {MODELS}/cornerMOSlv.lib mos_ss
.lib {MODELS}/cornerMOShv.lib mos_ss
.lib {MODELS}/cornerRES.lib res_wcs
.lib {MODELS}/cornerCAP.lib cap_wcs
.lib {MODELS}/cornerHBT.lib hbt_wcs
.lib {MODELS}/cornerDIO.lib dio_ss
.include {MODELS}/sg13g2_bondpad.lib
.option seed=1 {OPTIONS}
.temp 70
.param vdd=1.1
.param vlogic=1.26
.param code=96.0
.param frames=8.0
.param ripple=0.05
"""
SAMPLE_9 = f"""* slow_hot code=96.0 frames=8.0 ripple=0.05
.lib {MODELS}/cornerMOSlv.lib mos_ss_mismatch
.lib {MODELS}/cornerMOShv.lib mos_ss_mismatch
.lib {MODELS}/cornerRES.lib res_wcs_mismatch
.lib {MODELS}/cornerCAP.lib cap_wcs_mismatch
.lib {MODELS}/cornerHBT.lib hbt_wcs_mismatch
.lib {MODELS}/cornerDIO.lib dio_ss
.include {MODELS}/sg13g2_bondpad.lib
.option seed=9 {OPTIONS}
.temp 70
.param vdd=1.1
.param vlogic=1.26
.param code=96.0
.param frames=8.0
.param ripple=0.05
"""
STOP = 'doAnalyses: TRAN:  Timestep too small; time = 2.58e-05, timestep = 1.25e-19: trouble with node "pvdd"\n'
DONE = "run_short = 0\n"


# DECK
def test_header_parameters_replace_the_deck_defaults():
    body = switching.deck_body(ROOT)
    text = switching.deck("switching ripple at slow_hot, attempt 2", PLAIN, "/run/cells.spice", body, "1.25n")
    lines = text.split("\n")
    assert lines[0] == "* switching ripple at slow_hot, attempt 2"
    assert text.endswith("\n.end\n") and text.count("\n.end\n") == 1
    params = [line for line in lines if line.startswith(".param ")]
    names = [line.split()[1].split("=")[0] for line in params]
    assert len(names) == len(set(names))
    assert ".param code=96.0" in params and ".param code=96" not in params
    assert ".param frames=8.0" in params and ".param ripple=0.05" in params
    assert ".param maxstep=1.25n" in params and ".param maxstep=1.5n" not in params
    # The deck's own defaults stay where the header sets nothing
    assert ".param period_frames=48" in params and ".param settle_frames=10" in params
    assert '.include "/run/cells.spice"' in lines
    # The project's own levels are read in, as ngspice knows no $ROOT
    assert ".subckt driver pwm_p pwm_n dir hold_n bias_en vlogic vcm iref bias_ext outp outn vbat pvdd vss pvss" in lines
    assert "$ROOT" not in text


def test_window_takes_the_header_over_the_deck():
    body = switching.deck_body(ROOT)
    assert switching.window(PLAIN, body) == {"settle_frames": "10", "frames": "8.0", "period_frames": "48"}
    with pytest.raises(switching.BenchFault):
        switching.window(PLAIN + ".param settle_frames=ten\n", body)
    with pytest.raises(switching.BenchFault):
        switching.window(PLAIN, body.replace(".param period_frames=48\n", ""))


# MISMATCH SAMPLE
def test_mismatch_header_as_signoff_writes_it():
    assert switching.mismatch_header(PLAIN, 9) == SAMPLE_9


def test_mismatch_header_refused():
    with pytest.raises(switching.BenchFault):
        switching.mismatch_header(SAMPLE_9, 9)
    with pytest.raises(switching.BenchFault):
        switching.mismatch_header(PLAIN.replace(".lib " + MODELS + "/cornerHBT.lib hbt_wcs\n", ""), 9)
    with pytest.raises(switching.BenchFault):
        switching.mismatch_header(PLAIN.replace(f".option seed=1 {OPTIONS}", f".option {OPTIONS}"), 9)


@pytest.mark.parametrize("given, seed, sample", [("", "", 0), ("9.0", "", 9), ("9", "", 9), ("0", "4", 0)])
def test_sample_number(given, seed, sample):
    assert switching.sample_number({"SIGNOFF_SAMPLE": given, "SIGNOFF_SEED": seed}) == sample


@pytest.mark.parametrize("given, seed", [("9.5", ""), ("nine", ""), ("-1", ""), ("9", "4")])
def test_sample_number_refused(given, seed):
    with pytest.raises(switching.BenchFault):
        switching.sample_number({"SIGNOFF_SAMPLE": given, "SIGNOFF_SEED": seed})


# ATTEMPTS
def test_run_state():
    assert switching.run_state(DONE, 0) == "ok"
    assert switching.run_state(STOP + "tran simulation(s) aborted\n", 1) == "stopped"
    assert switching.run_state(STOP, 0) == "stopped"
    assert switching.run_state("Error: no such vector time\n" + DONE, 0) == "fault"
    assert switching.run_state("tran simulation(s) aborted\n", 0) == "fault"
    assert switching.run_state(DONE, 1) == "fault"


def test_reached_stop():
    assert switching.reached_stop(DONE)
    assert not switching.reached_stop("run_short = 2.048e-06\n")
    for text in ("", "run_short = \n", DONE + DONE):
        with pytest.raises(switching.BenchFault):
            switching.reached_stop(text)


def runs(*logs):
    """A stand-in for ngspice that gives these logs in turn and keeps the steps it was asked for."""
    asked = []

    def run(attempt, step):
        asked.append((attempt, step))
        return logs[attempt - 1]
    return run, asked


def test_stopped_run_is_made_again_with_the_next_step():
    run, asked = runs((STOP, 1), (STOP, 1), (DONE, 0))
    assert switching.attempts(run) == (3, "1n")
    assert asked == [(1, "1.5n"), (2, "1.25n"), (3, "1n")]
    run, asked = runs((DONE, 0))
    assert switching.attempts(run) == (1, "1.5n")


def test_stop_at_every_step_fails():
    run, asked = runs(*[(STOP, 1)] * 6)
    with pytest.raises(switching.BenchFault, match="each largest step"):
        switching.attempts(run)
    assert [step for _, step in asked] == ["1.5n", "1.25n", "1n", "1.75n", "0.75n", "2n"]


def test_other_fault_is_not_retried():
    run, asked = runs((STOP, 1), ("Error: unknown subckt driver\n", 1), (DONE, 0))
    with pytest.raises(switching.BenchFault, match="failed"):
        switching.attempts(run)
    assert len(asked) == 2


def test_run_cut_short_gives_no_figure():
    run, _ = runs(("run_short = 1.2e-06\n", 0))
    with pytest.raises(switching.BenchFault, match="stop time"):
        switching.attempts(run)


# WHOLE BENCH
@pytest.fixture
def bench(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(PLAIN.replace(".param frames=8.0", f".param frames={FRAMES}")
                      + f".param settle_frames={SETTLE}\n.param period_frames={PERIOD}\n")
    for name, value in (("DIR", tmp_path), ("HEADER", header), ("NETLIST", tmp_path / "cells.spice"),
                        ("CORNER", "slow_hot"), ("SEED", ""), ("SAMPLE", "")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    monkeypatch.chdir(ROOT)
    return tmp_path


def fake_ngspice(logs, data):
    """Writes the waveform for a run that went through, and a garbled one for a run that stopped."""
    def run(path, log):
        text, code = logs.pop(0)
        target = path.parent / switching.DATA
        if text == DONE:
            write(str(target), data)
        else:
            target.write_text("time v(outp)\n1.2.3\n")
        return text, code
    return run


def test_main_prints_the_figures_of_the_run_that_went_through(bench, monkeypatch, capsys):
    data = waveform(tone_p=0.5e-3, tone_n=0.2e-3)
    monkeypatch.setattr(switching, "ngspice", fake_ngspice([(STOP, 1), (DONE, 0)], data))
    switching.main(["ripple"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert printed["switching_attempts"] == "2"
    assert printed["max_step_ns"] == "1.25"
    assert printed["mismatch_sample"] == "0"
    assert float(printed["psrr_db"]) == pytest.approx(20 * math.log10(50 / 0.3), abs=0.2)
    assert float(printed["psrr_leg_p_db"]) == pytest.approx(40.0, abs=0.2)
    assert float(printed["psrr_leg_n_db"]) == pytest.approx(47.96, abs=0.2)
    assert float(printed["psrr_leg_n_period2_db"]) == pytest.approx(47.96, abs=0.2)
    second = (bench / "switching_2.sp").read_text()
    assert ".param maxstep=1.25n" in second and ".option seed=1 " in second


def test_main_draws_the_sample(bench, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_SAMPLE", "9.0")
    monkeypatch.setattr(switching, "ngspice", fake_ngspice([(DONE, 0)], waveform(ripple=0)))
    switching.main(["static"])
    assert "mismatch_sample = 9\n" in capsys.readouterr().out
    deck = (bench / "switching_1.sp").read_text()
    assert ".option seed=9 " in deck and "mos_ss_mismatch" in deck and "dio_ss\n" in deck


def test_main_never_measures_a_stopped_run(bench, monkeypatch):
    # The stopped run leaves a whole waveform, and the run after it none
    logs = [(STOP, 1), (DONE, 0)]

    def run(path, log):
        text, code = logs.pop(0)
        if text == STOP:
            write(str(path.parent / switching.DATA), waveform(ripple=0))
        return text, code

    monkeypatch.setattr(switching, "ngspice", run)
    with pytest.raises(switching.switching_measure.MeasureError):
        switching.main(["static"])


def test_main_refuses_unknown_mode(bench):
    with pytest.raises(switching.BenchFault):
        switching.main(["sweep"])
