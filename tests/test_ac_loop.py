"""Tests of scripts/ac_loop.py: reading a run's figures, judging its log, and the element parameters."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import ac_loop  # noqa: E402


def stage_values(**changes):
    """A stage run's values: triangle 0.25 V centred at 0.6 V, battery 1.2 V then 1.25 V, switches 0.7 and 0.8 ohm."""
    values = {}
    for tag, supply in (("a4", 1.2), ("a5", 1.2), ("b9", 1.25), ("b10", 1.25)):
        values |= {f"vtri_{tag}": 0.25, f"vmid_{tag}": 0.6, f"vsup_{tag}": supply}
    values |= {"ron_high_ohm": 0.7, "ron_low_ohm": 0.8, "ron_leg_ohm": 0.75}
    return values | changes


def test_read_values_takes_each_echoed_line():
    text = "tpf = 1.0e-6 at= 2e-6\nvtri_a = 4.0e-01\nduty_p_a = 0.3\n"
    assert ac_loop.read_values(text, ["vtri_a", "duty_p_a"]) == {"vtri_a": 0.4, "duty_p_a": 0.3}


@pytest.mark.parametrize("text", [
    "vtri_a = 0.4\n",                       # duty_p_a missing
    "vtri_a = 0.4\nduty_p_a = nan\n",       # not finite
    "vtri_a = 0.4\nduty_p_a = 0.3x\n",      # garbled
    "vtri_a = 0.4\nduty_p_a = 0.3\nduty_p_a = 0.3\n",  # twice
    "",
])
def test_read_values_refuses_missing_or_garbled(text):
    with pytest.raises(ac_loop.BenchFault):
        ac_loop.read_values(text, ["vtri_a", "duty_p_a"])


def test_run_state():
    assert ac_loop.run_state("vtri_a4 = 0.25\n", 0) == "ok"
    assert ac_loop.run_state("doAnalyses: TRAN:  Timestep too small; time = 1e-05\n", 1) == "stopped"
    assert ac_loop.run_state("ac_loop: stage run stopped at 1.2e-05 s\n", 1) == "stopped"
    assert ac_loop.run_state("Error: measure  trimax  max(MAX) : out of interval\n", 0) == "fault"
    assert ac_loop.run_state(" meas tran trimax max v(stri) failed!\n", 0) == "fault"
    assert ac_loop.run_state("vtri_a4 = 0.25\n", 1) == "fault"


def test_derive_known_answers():
    # Triangle 2 mV smaller at 50 mV more battery: -0.04 V/V
    figures, params = ac_loop.derive(stage_values(vtri_b10=0.248, vmid_b10=0.61))
    assert params["vtri"] == pytest.approx(0.25)
    assert params["dvtri"] == pytest.approx(-0.04)
    assert figures["vtri_up_mv"] == pytest.approx(248)
    assert figures["tri_centre_up_mv"] == pytest.approx(610)
    assert params["ronp"] == params["ronn"] == 0.75
    assert figures["ron_high_ohm"] == 0.7 and figures["ron_low_ohm"] == 0.8
    # Rising instead of falling gives the opposite sign, over the measured rise of the battery
    _, params = ac_loop.derive(stage_values(vtri_b10=0.252, vsup_b9=1.24, vsup_b10=1.24))
    assert params["dvtri"] == pytest.approx(0.05)


@pytest.mark.parametrize("changes", [{"vtri_a4": 0.2512}, {"vtri_b9": 0.2512}, {"vtri_a4": 0.2488}])
def test_triangle_settling_takes_the_largest_change(changes):
    figures, _ = ac_loop.derive(stage_values(**changes))
    assert figures["tri_settle_mv"] == pytest.approx(1.2)


def test_triangle_settling_in_both_orders():
    figures, _ = ac_loop.derive(stage_values(vtri_a4=0.2505, vtri_b9=0.2520))
    assert figures["tri_settle_mv"] == pytest.approx(2.0)
    figures, _ = ac_loop.derive(stage_values(vtri_a4=0.2520, vtri_b9=0.2505))
    assert figures["tri_settle_mv"] == pytest.approx(2.0)


def test_derive_refuses_missing_or_impossible_values():
    stage = stage_values()
    del stage["vmid_b10"]
    with pytest.raises(KeyError):
        ac_loop.derive(stage)
    # The battery did not rise, no triangle, a switch with no resistance
    for changes in ({"vsup_b10": 1.2}, {"vtri_a5": 0.0}, {"ron_low_ohm": -0.1}):
        with pytest.raises(ac_loop.BenchFault):
            ac_loop.derive(stage_values(**changes))


def switching_log():
    return "".join(f"{name} = {value}\n" for name, value in stage_values().items())


def scripted_runs(outcomes):
    """A stand-in for ngspice that gives the listed (log, exit code) pairs in turn, and records the steps."""
    steps = []

    def run(attempt, step):
        steps.append(step)
        return outcomes[attempt - 1]
    return run, steps


def test_switching_takes_a_run_that_went_through():
    run, steps = scripted_runs([(switching_log(), 0)])
    values, attempts = ac_loop.switching(run, ("2n", "1n"))
    assert attempts == 1 and steps == ["2n"] and values["vtri_a5"] == 0.25


def test_switching_runs_again_after_a_stop_with_the_next_step():
    stop = ("doAnalyses: TRAN:  Timestep too small; time = 1.2e-05\nac_loop: stage run stopped at 1.2e-05 s\n", 1)
    run, steps = scripted_runs([stop, stop, (switching_log(), 0)])
    values, attempts = ac_loop.switching(run, ("2n", "1.5n", "1n"))
    assert attempts == 3 and steps == ["2n", "1.5n", "1n"]


def test_switching_fails_after_the_last_stop_or_any_other_fault():
    stop = ("doAnalyses: TRAN:  Timestep too small; time = 1.2e-05\n", 1)
    run, _ = scripted_runs([stop, stop])
    with pytest.raises(ac_loop.BenchFault):
        ac_loop.switching(run, ("2n", "1n"))
    # A fault that is not a stop ends the bench at once, with no second run
    run, steps = scripted_runs([("Error: measure  trimax  max(MAX) : out of interval\n", 0), (switching_log(), 0)])
    with pytest.raises(ac_loop.BenchFault):
        ac_loop.switching(run, ("2n", "1n"))
    assert steps == ["2n"]
    # A run that went through but printed a garbled value fails too
    run, _ = scripted_runs([(switching_log().replace("vtri_a5 = 0.25", "vtri_a5 = x"), 0)])
    with pytest.raises(ac_loop.BenchFault):
        ac_loop.switching(run, ("2n",))
