#!/usr/bin/env python3
"""switching: the whole driver on transistors (benches/switching.sp) as signoff's command bench."""

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import switching_measure  # noqa: E402
from spice_retry import (NUMBER, BenchFault, attempts, deck, deck_params, ngspice, reached_stop,  # noqa: E402,F401
                         run_state, step_ns)
import spice_retry  # noqa: E402

DECK = "benches/switching.sp"
DATA = "switching.dat"
# Model sections of the kit that hold a mismatch variant (the diode's has none)
MISMATCH_LIB = re.compile(r"(?m)^(\.lib\s+\S*/corner(?:MOSlv|MOShv|RES|CAP|HBT)\.lib\s+)(\w+)[ \t]*$")
SEED = re.compile(r"(?m)^(\.option\s+seed=)(\d+)\b")


# DECK
def deck_body(root):
    """benches/switching.sp less its title and .end, with $ROOT written out."""
    return spice_retry.deck_body(root, DECK)


def window(header, body):
    """Settle frames, frames and ripple period in frames: the header's value, else the deck's."""
    values = deck_params(body) | deck_params(header)
    found = {}
    for name in ("settle_frames", "frames", "period_frames"):
        text = values.get(name, "")
        if not re.fullmatch(NUMBER, text):
            raise BenchFault(f"{name} is {text or 'not set'}, not a number")
        found[name] = text
    return found


# MISMATCH SAMPLE
def sample_number(environment):
    """The sample that --at sample=N names, or 0 for none."""
    text = environment.get("SIGNOFF_SAMPLE", "").strip()
    if not text:
        return 0
    if not re.fullmatch(NUMBER, text) or float(text) != int(float(text)) or float(text) < 0:
        raise BenchFault(f"sample = {text} is not a sample number")
    number = int(float(text))
    if number and environment.get("SIGNOFF_SEED", "").strip():
        raise BenchFault("sample is set while signoff draws samples of its own (--samples)")
    return number


def mismatch_header(header, sample):
    """The corner's header with the kit's mismatch sections and .option seed=sample, as signoff
    writes it for that sample of a row with samples. Note that ngspice hands out the draws in the
    order of the netlist, so a device of this deck does not draw what it draws in ac_loop's decks."""
    if "_mismatch" in header:
        raise BenchFault("the header draws mismatch already")
    text, sections = MISMATCH_LIB.subn(lambda match: f"{match[1]}{match[2]}_mismatch", header)
    if sections != 5:
        raise BenchFault(f"the header loads {sections} of the kit's five model sections with mismatch")
    text, seeds = SEED.subn(lambda match: f"{match[1]}{sample}", text)
    if seeds != 1:
        raise BenchFault("the header sets no seed")
    return text


# FIGURES
def measure(mode, data, settings):
    settle = switching_measure.whole_count(settings["settle_frames"], "settle frames", least=0)
    frames = switching_measure.whole_count(settings["frames"], "frames", least=2)
    if mode == "static":
        return switching_measure.measure_static(data, settle, frames)
    period = switching_measure.whole_count(settings["period_frames"], "period frames")
    return switching_measure.measure_ripple(data, settle, frames, period)


def main(argv):
    if argv not in (["ripple"], ["static"]):
        raise BenchFault(f"takes ripple or static, not {' '.join(argv) or 'nothing'}")
    mode = argv[0]
    root = Path.cwd()
    here = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    sample = sample_number(os.environ)
    if sample:
        header = mismatch_header(header, sample)
    body = deck_body(root)
    settings = window(header, body)
    where = os.environ.get("SIGNOFF_CORNER", "") + f" sample {sample}" * bool(sample)

    def run(attempt, step):
        (here / DATA).unlink(missing_ok=True)
        path = here / f"switching_{attempt}.sp"
        path.write_text(deck(f"switching {mode} at {where}, attempt {attempt}", header,
                             os.environ["SIGNOFF_NETLIST"], body, step))
        return ngspice(path, here / f"switching_{attempt}.log")

    attempt, step = attempts(run)
    figures = {"switching_attempts": attempt, "max_step_ns": step_ns(step), "mismatch_sample": sample}
    figures |= measure(mode, switching_measure.read_waveform(str(here / DATA)), settings)
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchFault(f"{name} is not finite")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchFault, switching_measure.MeasureError, KeyError, OSError, ValueError) as error:
        print(f"switching: {error}", file=sys.stderr)
        sys.exit(1)
