#!/usr/bin/env python3
"""ac_loop: the driver's loop at the 75% static code, as signoff's command bench.

Runs two ngspice decks at one corner and mismatch sample, in $SIGNOFF_DIR:

1. benches/ac_loop_stage.sp: the carrier from reset with both comparators as its load, two frames
   at the nominal battery and two 50 mV above it, and one bridge leg's switch resistance.
2. benches/ac_loop_averaged.sp: the transistor loop filters and carrier, closed through per-leg
   averaged PWM elements whose gain is the battery over the triangle's measured height. It prints
   the loop gain, closed-loop gain, supply rejection path by path, full-scale margin and offset.

The comparators switch in the stage run, and now and then ngspice's step control cannot pass a
transition ("timestep too small"). Such a run is made again with a smaller largest time step;
doc/failures/switching-run-timestep.md has the record. Any other fault of a run, or a fourth
stop, fails the bench.

Every figure is printed as "name = value" from the runs that went through.
"""

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice_retry  # noqa: E402
from spice_retry import ngspice  # noqa: E402,F401

# Largest time step of each attempt of the stage run
SWITCHING_STEPS = ("2n", "1.5n", "1.25n", "1n")
# Battery rise between the stage run's two pairs of frames (V), as its .param vup
BATTERY_STEP = 0.05
# Frequency of the supply rejection figures (Hz)
PSRR_HZ = 10e3

FRAMES = ("a4", "a5", "b9", "b10")
STAGE_NAMES = [f"{name}_{tag}" for tag in FRAMES for name in ("vtri", "vmid", "vsup")] + [
    "ron_high_ohm", "ron_low_ohm", "ron_leg_ohm"]

PATHS = ("pwm", "filters", "carrier", "bias")
AVERAGED_NAMES = [
    "duty_p_avg", "duty_n_avg", "loop_pm_p_deg", "crossover_p_khz", "loop_pm_n_deg",
    "crossover_n_khz", "loop_pm_deg", "gain_5k_db", "psrr_10k_db", "psrr_leg_p_db",
    "psrr_leg_n_db", "open_loop_psrr_db", "fs_margin_pct", "offset_mv"] + [
    f"psrr_{leg}{path}_db" for path in PATHS for leg in ("", "leg_p_", "leg_n_")]

# A run that ngspice could not carry through a comparator transition
STOPPED = re.compile(r"(?im)timestep too small|^ac_loop: stage run stopped")
# Anything else that makes a run's figures worthless
FAULT = re.compile(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|\bfailed!|could not be simulated")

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
    return spice_retry.run_state(text, code, STOPPED, FAULT)


def derive(stage):
    """Figures and element parameters from the stage run's values (names as STAGE_NAMES)."""
    rise = stage["vsup_b10"] - stage["vsup_a5"]
    if rise < BATTERY_STEP / 2:
        raise BenchFault(f"the battery rose by {rise:.4g} V between the frame pairs, not by about {BATTERY_STEP} V")
    if min(stage[f"vtri_{tag}"] for tag in FRAMES) <= 0:
        raise BenchFault("the triangle has no height")
    if min(stage["ron_high_ohm"], stage["ron_low_ohm"]) <= 0:
        raise BenchFault("a switch resistance is not positive")
    # The centre settles with Rdc Ctri, about 30 us, and the element takes it from the carrier itself
    settle = max(abs(stage["vtri_a5"] - stage["vtri_a4"]), abs(stage["vtri_b10"] - stage["vtri_b9"]))
    figures = {
        "vtri_mv": 1000 * stage["vtri_a5"],
        "vtri_up_mv": 1000 * stage["vtri_b10"],
        "tri_centre_mv": 1000 * stage["vmid_a5"],
        "tri_centre_up_mv": 1000 * stage["vmid_b10"],
        "tri_settle_mv": 1000 * settle,
        "ron_high_ohm": stage["ron_high_ohm"],
        "ron_low_ohm": stage["ron_low_ohm"],
    }
    params = {
        "vtri": stage["vtri_a5"],
        "dvtri": (stage["vtri_b10"] - stage["vtri_a5"]) / rise,
        "ronp": stage["ron_leg_ohm"],
        "ronn": stage["ron_leg_ohm"],
    }
    return figures, params


def switching(run, steps=SWITCHING_STEPS, names=STAGE_NAMES):
    """The stage run's values, and the number of runs that it took. run(attempt, step) runs the
    deck with that largest time step and gives its log and exit code; a run that stopped in a
    transition is made again with the next step, and any other fault ends the bench."""
    for attempt, step in enumerate(steps, 1):
        text, code = run(attempt, step)
        state = run_state(text, code)
        if state == "fault":
            raise BenchFault(f"the stage run failed; see stage_{attempt}.log")
        if state == "ok":
            return read_values(text, names), attempt
        print(f"ac_loop: the stage run with a largest step of {step} ended early; its log is stage_{attempt}.log")
    raise BenchFault(f"the stage run ended early with each largest step {', '.join(steps)}")


def deck(title, header, netlist, params, body):
    lines = [f"* {title}", f'.include "{header}"', f'.include "{netlist}"']
    lines += [f".param {name}={value}" for name, value in params.items()]
    return "\n".join(lines) + "\n" + body + "\n.end\n"


def deck_body(root, name):
    return (Path(root) / "benches" / name).read_text().replace("$ROOT", str(root))


def run_stage(root, here, header, netlist):
    """The stage run's values in folder here, and the number of runs that it took."""
    def stage_run(attempt, step):
        path = here / f"stage_{attempt}.sp"
        path.write_text(deck(f"ac_loop stage run, attempt {attempt}", header, netlist, {
            "vup": f"{{vdd + {BATTERY_STEP}}}", "tmax": step}, deck_body(root, "ac_loop_stage.sp")))
        return ngspice(path, here / f"stage_{attempt}.log")

    return switching(stage_run)


def run_averaged(root, here, header, netlist, params, psrr_hz=PSRR_HZ):
    """The averaged loop's values (names as AVERAGED_NAMES), the rejection figures taken at psrr_hz."""
    path = here / "averaged.sp"
    path.write_text(deck("ac_loop averaged loop", header, netlist, params | {"fpsrr": psrr_hz},
                         deck_body(root, "ac_loop_averaged.sp")))
    text, code = ngspice(path, here / "averaged.log")
    if run_state(text, code) != "ok":
        raise BenchFault("the averaged loop's run failed; see averaged.log")
    return read_values(text, AVERAGED_NAMES)


def measure(root, here, header, netlist, psrr_hz=PSRR_HZ):
    """Both runs in folder here: the figures, the element parameters and the stage run's attempts."""
    stage, attempts = run_stage(root, here, header, netlist)
    figures, params = derive(stage)
    figures |= run_averaged(root, here, header, netlist, params, psrr_hz)
    return figures, params, attempts


def main():
    root = Path.cwd()
    here = Path(os.environ["SIGNOFF_DIR"])
    figures, params, attempts = measure(root, here, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    print(f"stage_attempts = {attempts}")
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
