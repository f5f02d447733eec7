"""Tests of scripts/spice_retry.py (a deck's project files read in) and scripts/tran_run.py (its retry)."""

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import spice_retry  # noqa: E402
import tran_measure as tm  # noqa: E402
import tran_run  # noqa: E402
from test_tran_measure import write_case  # noqa: E402

STOP = 'doAnalyses: TRAN:  Timestep too small; time = 1.03e-05, timestep = 1.875e-21: trouble with node "pvdd"\n'
DONE = "run_short = 0\n"


# PROJECT FILES
def tree(tmp_path, files):
    for name, text in files.items():
        path = tmp_path / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return tmp_path


def test_includes_are_read_in_with_root_written_out(tmp_path):
    root = tree(tmp_path, {
        "benches/top.sp": "top deck\n.include $ROOT/benches/whole.inc\nr1 a 0 1k\n.end\n",
        "benches/whole.inc": ".include $ROOT/spice/level.spice\n.model m d_cosim simulation=\"$ROOT/build/m.so\"\n",
        "spice/level.spice": ".subckt level a b\nr1 a b 1\n.ends level\n",
    })
    body = spice_retry.deck_body(root, "benches/top.sp")
    lines = body.split("\n")
    assert lines[0] == ".subckt level a b"
    assert f'.model m d_cosim simulation="{root}/build/m.so"' in lines
    assert "r1 a 0 1k" in lines
    assert "$ROOT" not in body and ".include" not in body and "top deck" not in body and ".end" not in lines


def test_an_include_that_loops_or_is_missing_fails(tmp_path):
    root = tree(tmp_path, {"a.sp": "title\n.include $ROOT/b.inc\n", "b.inc": ".include $ROOT/b.inc\n",
                           "c.sp": "title\n.include $ROOT/none.inc\n"})
    with pytest.raises(spice_retry.BenchFault):
        spice_retry.deck_body(root, "a.sp")
    with pytest.raises(OSError):
        spice_retry.deck_body(root, "c.sp")


def test_deck_sets_the_step_once():
    text = spice_retry.deck("tran at typ, attempt 2", ".param vdd=1.2\n", "/run/cells.spice",
                            ".param maxstep=1.5n\n.param vdd=1.1\n.param release=1u", "1.25n")
    params = [line for line in text.split("\n") if line.startswith(".param ")]
    assert params == [".param vdd=1.2", ".param maxstep=1.25n", ".param release=1u"]


# TRAN WITH RETRY
@pytest.fixture
def bench(tmp_path, monkeypatch):
    here = tmp_path / "run"
    here.mkdir()
    (here / "header.spice").write_text(".param vdd=1.2\n.param vlogic=1.2\n")
    monkeypatch.chdir(Path(__file__).resolve().parent.parent)
    monkeypatch.setenv("SIGNOFF_DIR", str(here))
    monkeypatch.setenv("SIGNOFF_HEADER", str(here / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(here / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_CORNER", "typ")
    monkeypatch.setenv("SIGNOFF_VLOGIC", "1.2")
    return here


def scripted(here, name, outcomes, steps):
    """A stand-in for ngspice: each attempt gives the next log, and one that went through writes a
    known waveform (as write_case makes it) where the deck would."""
    def run(path, log):
        text = outcomes[len(steps)]
        steps.append(next(line for line in path.read_text().split("\n") if line.startswith(".param maxstep=")))
        if text == DONE:
            write_case(str(here / f"{name}.dat"), held=name == "tran_reset")
        return text, 0 if text == DONE else 1
    return run


def test_tran_runs_again_after_a_stop_and_measures_the_run_that_went_through(bench, monkeypatch, capsys):
    steps = []
    monkeypatch.setattr(spice_retry, "ngspice", scripted(bench, "tran", [STOP, DONE], steps))
    assert tran_run.main(["tran"]) == 0
    assert steps == [".param maxstep=1.5n", ".param maxstep=1.25n"]
    out = capsys.readouterr().out
    assert "tran_attempts = 2\n" in out and "max_step_ns = 1.25\n" in out
    assert "start_us = 1.512" in out and "extra_edges = 0" in out
    # The deck of each attempt holds the project's files read in
    assert ".subckt driver " in (bench / "tran_2.sp").read_text()


def test_tran_reset_measures_its_own_figures(bench, monkeypatch, capsys):
    steps = []
    monkeypatch.setattr(spice_retry, "ngspice", scripted(bench, "tran_reset", [DONE], steps))
    assert tran_run.main(["tran_reset"]) == 0
    out = capsys.readouterr().out
    assert "tran_reset_attempts = 1\n" in out and "held_edges = " in out


def test_tran_fails_after_a_stop_at_every_step(bench, monkeypatch):
    steps = []
    monkeypatch.setattr(spice_retry, "ngspice", scripted(bench, "tran", [STOP] * 6, steps))
    with pytest.raises(spice_retry.BenchFault):
        tran_run.main(["tran"])
    assert len(steps) == 6


def test_tran_never_measures_a_stopped_or_short_run(bench, monkeypatch):
    # An old waveform left in the folder is deleted before each attempt
    write_case(str(bench / "tran.dat"))
    steps = []
    monkeypatch.setattr(spice_retry, "ngspice", scripted(bench, "tran", [STOP, "run_short = 2e-06\n"], steps))
    with pytest.raises(spice_retry.BenchFault):
        tran_run.main(["tran"])
    assert not (bench / "tran.dat").exists()


def test_tran_run_refuses_an_unknown_bench(bench):
    with pytest.raises(spice_retry.BenchFault):
        tran_run.main(["switching"])
    with pytest.raises(spice_retry.BenchFault):
        tran_run.main([])


def test_ngspice_keeps_echoed_lines_whole(tmp_path, monkeypatch):
    # A stand-in ngspice that writes a note to standard error in the middle of an echoed line
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\nprintf 'psrr_le'\nprintf 'Note: Starting dynamic gmin stepping\\n' >&2\n"
                    "printf 'g_n_carrier_db = 63.3\\n'\nexit 0\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    deck = tmp_path / "run.sp"
    deck.write_text("* deck\n.end\n")
    text, code = spice_retry.ngspice(deck, tmp_path / "run.log")
    assert code == 0
    assert "psrr_leg_n_carrier_db = 63.3\n" in text
    assert text.endswith("Note: Starting dynamic gmin stepping\n")
    assert (tmp_path / "run.log").read_text() == text
