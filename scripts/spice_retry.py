#!/usr/bin/env python3
"""Runs of a switching deck that are made again with another largest time step when ngspice stops in a transition."""

import re
import subprocess
from pathlib import Path

# Largest time step of each attempt, the first as in the decks. Where a run stops at pvdd moves
# with the step, so a stopped run is made again with the next (doc/failures/switching-run-timestep.md).
STEPS = ("1.5n", "1.25n", "1n", "1.75n", "0.75n", "2n")

# A run that ngspice could not carry through a transition
STOPPED = re.compile(r"(?i)timestep too small")
# Anything else that makes a run worthless
FAULT = re.compile(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|\bfailed!|could not be simulated|"
                   r"^undefined parameter|no such command|unable to open")

PARAM = re.compile(r"(?im)^\.param\s+(\w+)\s*=\s*(\S+)\s*$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchFault(Exception):
    """A run gave no figures that can be used."""


# DECK
def deck_params(text):
    """{name: value} of the deck's one-name .param lines, names in lower case."""
    return {name.lower(): value for name, value in PARAM.findall(text)}


INCLUDE = re.compile(r"(?im)^\.include\s+['\"]?\$ROOT/([^'\"\s]+)['\"]?\s*$")


def project_text(root, path, parents=()):
    """A project file with $ROOT written out, and the project files that it includes read in, since
    ngspice knows no $ROOT inside an included file."""
    if path in parents:
        raise BenchFault(f"{path} includes itself")
    text = (Path(root) / path).read_text()
    text = INCLUDE.sub(lambda match: project_text(root, match[1], (*parents, path)), text)
    return text.replace("$ROOT", str(root))


def deck_body(root, deck):
    """The deck less its title and .end, with $ROOT written out and the project's includes read in."""
    lines = project_text(root, deck).split("\n")[1:]
    return "\n".join(line for line in lines if line.strip().lower() != ".end")


def deck(title, header, netlist, body, step):
    """One attempt's deck. The header's parameters (the corner's and --at's) and the step replace
    the body's defaults, which are taken out so that no parameter is defined twice."""
    given = set(deck_params(header)) | {"maxstep"}
    kept = [line for line in body.split("\n")
            if not ((match := PARAM.match(line)) and match[1].lower() in given)]
    return "\n".join([f"* {title}", header.rstrip("\n"), f'.include "{netlist}"', f".param maxstep={step}",
                      *kept]) + "\n.end\n"


# RUNS
def run_state(text, code, stopped=STOPPED, fault=FAULT):
    """'ok', 'stopped' (the solver gave up in a transition) or 'fault', from a run's log and exit code."""
    if stopped.search(text):
        return "stopped"
    if code != 0 or fault.search(text):
        return "fault"
    return "ok"


def reached_stop(text):
    """Whether the run reached its stop time, from the run_short that the deck echoes."""
    values = re.findall(rf"(?m)^run_short = ({NUMBER})\s*$", text)
    if len(values) != 1:
        raise BenchFault(f"the run printed run_short {len(values)} times, not once")
    # ngspice ends a run that went through exactly at its stop time
    return float(values[0]) <= 1e-12


def stop_time(text):
    match = re.search(rf"(?i)timestep too small; time = ({NUMBER})", text)
    return f" at {float(match[1]) * 1e6:.2f} us" if match else ""


def attempts(run, steps=STEPS, name="switching"):
    """The attempt that went through and its step. run(attempt, step) runs the deck with that
    largest time step and gives its log and exit code."""
    for attempt, step in enumerate(steps, 1):
        text, code = run(attempt, step)
        state = run_state(text, code)
        if state == "fault":
            raise BenchFault(f"the run with a largest step of {step} failed; see {name}_{attempt}.log")
        if state == "ok":
            if not reached_stop(text):
                raise BenchFault(f"the run with a largest step of {step} ended before its stop time; "
                                 f"see {name}_{attempt}.log")
            return attempt, step
        print(f"{name}: the run with a largest step of {step} stopped{stop_time(text)}; "
              f"its log is {name}_{attempt}.log")
    raise BenchFault(f"the run stopped early with each largest step {', '.join(steps)}")


def ngspice(path, log):
    """A batch run's log and exit code. Its standard error is kept apart and put after the output,
    because ngspice's notes there split the lines that the deck echoes when both share one file."""
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, cwd=path.parent)
    text = done.stdout.decode(errors="replace") + done.stderr.decode(errors="replace")
    Path(log).write_text(text)
    return text, done.returncode


def step_ns(step):
    if not re.fullmatch(rf"{NUMBER}n", step) or float(step[:-1]) <= 0:
        raise BenchFault(f"largest step {step} is not a time in ns")
    return float(step[:-1])
