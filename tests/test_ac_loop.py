"""Tests of scripts/ac_loop.py: reading a run's figures, judging its log, and the element parameters."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import ac_loop  # noqa: E402


def switching_values(**changes):
    """A switching run's values: triangle 0.4 V centred at 0.6 V, every edge factor 1."""
    values = {}
    for tag in ("a", "b"):
        values |= {f"vtri_{tag}": 0.4, f"vmid_{tag}": 0.6, f"settle_p_{tag}": 0.001, f"settle_n_{tag}": 0.001,
                   f"duty_p_{tag}": 0.3, f"duty_n_{tag}": 0.65}
        values |= {f"factor_{edge}_{tag}": 1.0 for edge in ("pr", "pf", "nr", "nf")}
    values |= {"ron_leg_p_ohm": 1.5, "ron_leg_n_ohm": 1.6}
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
    assert ac_loop.run_state("vtri_a = 0.4\n", 0) == "ok"
    assert ac_loop.run_state("doAnalyses: TRAN:  Timestep too small; time = 1e-05\n", 1) == "stopped"
    assert ac_loop.run_state("ac_loop: switching run stopped at 1.2e-05 s\n", 1) == "stopped"
    assert ac_loop.run_state("Error: measure  tpf  when(WHEN) : out of interval\n", 0) == "fault"
    assert ac_loop.run_state(" meas tran tpf when diff_p=0 fall=1 failed!\n", 0) == "fault"
    assert ac_loop.run_state("vtri_a = 0.4\n", 1) == "fault"
    assert ac_loop.run_state("ac_loop: a comparator crossing of measured frame a was not found inside it\n", 1) == "fault"


def test_vtri_eff_known_answers():
    assert ac_loop.vtri_eff(0.4, 1.0, 1.0) == pytest.approx(0.4)
    # A factor of 2 on one edge halves that edge's gain: mean gain 0.75, triangle 0.4/0.75
    assert ac_loop.vtri_eff(0.4, 2.0, 1.0) == pytest.approx(0.4 / 0.75)
    assert ac_loop.vtri_eff(0.4, 1.0, 2.0) == pytest.approx(0.4 / 0.75)


def test_derive_signs_and_scale():
    # Leg P's triangle 10% larger at the higher battery, centre 5 mV higher
    sw = switching_values(vtri_b=0.44, vmid_b=0.605)
    figures, params = ac_loop.derive(sw, 0.05)
    assert params["vtrip"] == pytest.approx(0.4)
    assert params["dvtrip"] == pytest.approx(0.04 / 0.05)
    assert params["dvtrin"] == pytest.approx(0.04 / 0.05)
    assert params["dvtc"] == pytest.approx(0.005 / 0.05)
    assert figures["vtri_eff_p_up_mv"] == pytest.approx(440)
    assert figures["tri_centre_mv"] == pytest.approx(600)
    # Falling instead of rising gives the opposite sign
    _, params = ac_loop.derive(switching_values(vtri_b=0.36), 0.05)
    assert params["dvtrip"] == pytest.approx(-0.8)
    assert params["ronp"] == 1.5 and params["ronn"] == 1.6


@pytest.mark.parametrize("edges", [("pr", "nf"), ("nf", "pr")])
def test_edge_factor_extremes_in_both_orders(edges):
    low, high = edges
    figures, _ = ac_loop.derive(switching_values(**{f"factor_{low}_a": 0.7, f"factor_{high}_a": 1.9,
                                                     f"factor_{low}_b": 5.0}), 0.05)
    assert figures["edge_factor_min"] == 0.7
    assert figures["edge_factor_max"] == 1.9


@pytest.mark.parametrize("where", ["settle_p_a", "settle_n_b"])
def test_duty_settle_takes_the_largest(where):
    figures, _ = ac_loop.derive(switching_values(**{where: 0.004}), 0.05)
    assert figures["duty_settle_pct"] == pytest.approx(0.4)


def test_derive_refuses_a_missing_value_or_no_step():
    sw = switching_values()
    del sw["vmid_b"]
    with pytest.raises(KeyError):
        ac_loop.derive(sw, 0.05)
    with pytest.raises(ac_loop.BenchFault):
        ac_loop.derive(switching_values(), 0)


def switching_log():
    return "".join(f"{name} = {value}\n" for name, value in switching_values().items())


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
    assert attempts == 1 and steps == ["2n"] and values["vtri_a"] == 0.4


def test_switching_runs_again_after_a_stop_with_the_next_step():
    stop = ("doAnalyses: TRAN:  Timestep too small; time = 1.2e-05\nac_loop: switching run stopped at 1.2e-05 s\n", 1)
    run, steps = scripted_runs([stop, stop, (switching_log(), 0)])
    values, attempts = ac_loop.switching(run, ("2n", "1.5n", "1n"))
    assert attempts == 3 and steps == ["2n", "1.5n", "1n"]


def test_switching_fails_after_the_last_stop_or_any_other_fault():
    stop = ("doAnalyses: TRAN:  Timestep too small; time = 1.2e-05\n", 1)
    run, _ = scripted_runs([stop, stop])
    with pytest.raises(ac_loop.BenchFault):
        ac_loop.switching(run, ("2n", "1n"))
    # A fault that is not a stop ends the bench at once, with no second run
    run, steps = scripted_runs([("Error: measure  tpf  when(WHEN) : out of interval\n", 0), (switching_log(), 0)])
    with pytest.raises(ac_loop.BenchFault):
        ac_loop.switching(run, ("2n", "1n"))
    assert steps == ["2n"]
    # A run that went through but printed a garbled value fails too
    run, _ = scripted_runs([(switching_log().replace("vtri_a = 0.4", "vtri_a = x"), 0)])
    with pytest.raises(ac_loop.BenchFault):
        ac_loop.switching(run, ("2n",))
