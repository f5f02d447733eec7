#!/usr/bin/env python3
"""ac_loop: the driver's loop at the 75% static code, as signoff's command bench.

Runs two ngspice decks at one corner and mismatch sample, in $SIGNOFF_DIR:

1. benches/ac_loop_switching.sp: both half-loops on transistors, frame A at the nominal battery
   and frame B 50 mV above it, in one transient. It prints the triangle, the ripple factor of
   each comparator edge, each leg's duty and its movement over three frames, and the switch
   resistance.
2. benches/ac_loop_averaged.sp: the transistor loop filters closed through per-leg averaged
   PWM elements, whose triangle centre, effective height and their change with the battery
   come from run 1. It prints the loop gain, closed-loop gain, supply rejection, full-scale
   margin and idle offset.

The switching transient is a chain of comparator regenerations, and now and then ngspice's
step control cannot pass one ("timestep too small"). Such a run is made again with a smaller
largest time step, which gives the solver a different sequence of time points through the same
circuit; doc/failures/switching-run-timestep.md has the record. Any other fault of a run, or a
fourth stop, fails the bench.

Every figure is printed as "name = value" from the runs that went through.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

# Largest time step of each attempt of the switching run
SWITCHING_STEPS = ("2n", "1.5n", "1.25n", "1n")
# Battery rise between frames A and B (V), as the switching deck's .param vup
BATTERY_STEP = 0.05
# Frequency of the supply rejection figures (Hz)
PSRR_HZ = 10e3

SWITCHING_NAMES = [f"{name}_{tag}" for tag in ("a", "b") for name in (
    "vtri", "vmid", "factor_pr", "factor_pf", "factor_nr", "factor_nf",
    "settle_p", "settle_n", "duty_p", "duty_n")] + ["ron_leg_p_ohm", "ron_leg_n_ohm"]

AVERAGED_NAMES = [
    "duty_p_avg", "duty_n_avg", "loop_pm_p_deg", "crossover_p_khz", "loop_pm_n_deg",
    "crossover_n_khz", "loop_pm_deg", "gain_5k_db", "psrr_10k_db", "psrr_leg_p_db",
    "psrr_leg_n_db", "open_loop_psrr_db", "fs_margin_pct", "offset_mv"]

# A run that ngspice could not carry through a comparator transition
STOPPED = re.compile(r"(?im)timestep too small|^ac_loop: switching run stopped")
# Anything else that makes a run's figures worthless
FAULT = re.compile(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|\bfailed!|"
                   r"^ac_loop: a comparator crossing|could not be simulated")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchFault(Exception):
    """A run gave no figures that can be used."""


def read_values(text, names):
    """{name: value} of the lines 'name = number' that the deck echoed, each name exactly once."""
    found = {}
    for name in names:
        lines = re.findall(rf"(?m)^{re.escape(name)} = (\S+)\s*$", text)
        if len(lines) != 1:
            raise BenchFault(f"{name} is printed {len(lines)} times, not once")
        if not re.fullmatch(NUMBER, lines[0]) or not math.isfinite(float(lines[0])):
            raise BenchFault(f"{name} = {lines[0]} is not a finite number")
        found[name] = float(lines[0])
    return found


def run_state(text, code):
    """'ok', 'stopped' (the solver gave up in a transition) or 'fault', from a run's log and exit code."""
    if STOPPED.search(text):
        return "stopped"
    if code != 0 or FAULT.search(text):
        return "fault"
    return "ok"


def vtri_eff(vtri, factor_rise, factor_fall):
    """Effective triangle of a leg: each edge moves the duty by its own timing gain 1/factor, so the
    leg's gain is the mean of the two, and the triangle that an ideal comparator would need for it."""
    return vtri / ((1 / factor_rise + 1 / factor_fall) / 2)


def derive(sw, battery_step=BATTERY_STEP):
    """Figures and element parameters from the switching run's values (names as SWITCHING_NAMES)."""
    if battery_step <= 0:
        raise BenchFault("the battery step must be positive")
    eff = {f"{leg}_{tag}": vtri_eff(sw[f"vtri_{tag}"], sw[f"factor_{leg[-1]}r_{tag}"], sw[f"factor_{leg[-1]}f_{tag}"])
           for leg in ("p", "n") for tag in ("a", "b")}
    factors = [sw[f"factor_{edge}_a"] for edge in ("pr", "pf", "nr", "nf")]
    settles = [sw[f"settle_{leg}_{tag}"] for leg in ("p", "n") for tag in ("a", "b")]
    figures = {
        "vtri_mv": 1000 * sw["vtri_a"],
        "tri_centre_mv": 1000 * sw["vmid_a"],
        "tri_centre_up_mv": 1000 * sw["vmid_b"],
        "vtri_eff_p_mv": 1000 * eff["p_a"],
        "vtri_eff_n_mv": 1000 * eff["n_a"],
        "vtri_eff_p_up_mv": 1000 * eff["p_b"],
        "vtri_eff_n_up_mv": 1000 * eff["n_b"],
        "factor_pr": sw["factor_pr_a"],
        "factor_pf": sw["factor_pf_a"],
        "factor_nr": sw["factor_nr_a"],
        "factor_nf": sw["factor_nf_a"],
        "edge_factor_min": min(factors),
        "edge_factor_max": max(factors),
        "duty_settle_pct": 100 * max(settles),
        "duty_p_switching": sw["duty_p_a"],
        "duty_n_switching": sw["duty_n_a"],
        "duty_p_switching_up": sw["duty_p_b"],
        "duty_n_switching_up": sw["duty_n_b"],
        "ron_leg_p_ohm": sw["ron_leg_p_ohm"],
        "ron_leg_n_ohm": sw["ron_leg_n_ohm"],
    }
    params = {
        "vtc": sw["vmid_a"],
        "dvtc": (sw["vmid_b"] - sw["vmid_a"]) / battery_step,
        "vtrip": eff["p_a"],
        "dvtrip": (eff["p_b"] - eff["p_a"]) / battery_step,
        "vtrin": eff["n_a"],
        "dvtrin": (eff["n_b"] - eff["n_a"]) / battery_step,
        "ronp": sw["ron_leg_p_ohm"],
        "ronn": sw["ron_leg_n_ohm"],
    }
    return figures, params


def switching(run, steps=SWITCHING_STEPS):
    """The switching run's values, and the number of runs that it took. run(attempt, step) runs the
    deck with that largest time step and gives its log and exit code; a run that stopped in a
    transition is made again with the next step, and any other fault ends the bench."""
    for attempt, step in enumerate(steps, 1):
        text, code = run(attempt, step)
        state = run_state(text, code)
        if state == "fault":
            raise BenchFault(f"the switching run failed; see switching_{attempt}.log")
        if state == "ok":
            return read_values(text, SWITCHING_NAMES), attempt
        print(f"ac_loop: the switching run with a largest step of {step} ended early; its log is switching_{attempt}.log")
    raise BenchFault(f"the switching run ended early with each largest step {', '.join(steps)}")


def deck(title, header, netlist, params, body):
    lines = [f"* {title}", f'.include "{header}"', f'.include "{netlist}"']
    lines += [f".param {name}={value}" for name, value in params.items()]
    return "\n".join(lines) + "\n" + body + "\n.end\n"


def ngspice(path, log):
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", str(path)], stdout=out, stderr=subprocess.STDOUT, cwd=path.parent)
    return Path(log).read_text(errors="replace"), done.returncode


def deck_body(root, name):
    return (Path(root) / "benches" / name).read_text().replace("$ROOT", str(root))


def run_switching(root, here, header, netlist):
    """The switching run's values in folder here, and the number of runs that it took."""
    def switching_run(attempt, step):
        path = here / f"switching_{attempt}.sp"
        path.write_text(deck(f"ac_loop switching run, attempt {attempt}", header, netlist, {
            "vsw": "{vdd}", "vup": f"{{vdd + {BATTERY_STEP}}}", "tprint": "0.5n", "tmax": step},
            deck_body(root, "ac_loop_switching.sp")))
        return ngspice(path, here / f"switching_{attempt}.log")

    return switching(switching_run)


def run_averaged(root, here, header, netlist, params, psrr_hz=PSRR_HZ):
    """The averaged loop's values (names as AVERAGED_NAMES), the rejection figures taken at psrr_hz."""
    path = here / "averaged.sp"
    path.write_text(deck("ac_loop averaged loop", header, netlist, params | {"fpsrr": psrr_hz},
                         deck_body(root, "ac_loop_averaged.sp")))
    text, code = ngspice(path, here / "averaged.log")
    if run_state(text, code) != "ok":
        raise BenchFault("the averaged loop's run failed; see averaged.log")
    return read_values(text, AVERAGED_NAMES)


def main():
    root = Path.cwd()
    here = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    sw, attempts = run_switching(root, here, header, netlist)
    print(f"switching_attempts = {attempts}")

    figures, params = derive(sw)
    figures |= run_averaged(root, here, header, netlist, params)
    for name, value in params.items():
        print(f"element_{name} = {value:.9g}")
    for name, value in figures.items():
        print(f"{name} = {value:.9g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchFault, KeyError, OSError) as error:
        print(f"ac_loop: {error}", file=sys.stderr)
        sys.exit(1)
