#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pop  # noqa: E402
import spectrum  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BINARY = os.path.join(ROOT, "build", "model", "model_tb")

CLOCK_HZ = 125e6
FRAME_CLOCKS = 256

# THD: 1 kHz at -6 dBFS, 32 periods in 15625 frames
TONE_HZ = 1000.0
AMPLITUDE_DBFS = -6.0
THD_SETTLE_FRAMES = 250
THD_RECORD_FRAMES = 15625

# Supply rejection: 75% code, 50 mV of ripple with a period of 48 frames, ten periods
PSRR_SAMPLE = 32
RIPPLE_V = 0.05
RIPPLE_FRAMES = 48
RIPPLE_HZ = CLOCK_HZ / (RIPPLE_FRAMES * FRAME_CLOCKS)
PSRR_SETTLE_FRAMES = 240
PSRR_RECORD_FRAMES = 10 * RIPPLE_FRAMES
# Supply paths that carry the ripple one at a time, named as ac_loop names them
RIPPLE_PATHS = ("pwm", "filters", "carrier")

# Pop: enable and disable at the idle code, and again with a sample at the input until ready rises.
# Each event's record runs 200 frames (410 us) past hold_n's edge, past the A-weighted peak of a step.
# The disable's filter starts at rest on the mean of the 48 frames before en falls, because a leg's
# frame average can wander by 0.5 mV from frame to frame at idle (period-3 and longer patterns).
POP_HELD_SAMPLE = 32
POP_RUN_FRAMES = 200
POP_AFTER_FRAMES = 200
POP_REST_FRAMES = 48
POP_EVENTS = ("en_rise", "bias_en_rise", "hold_n_rise", "ready_rise", "en_fall", "ready_fall", "hold_n_fall",
              "bias_en_fall")

PARAMETERS = (
    "vbat", "vlogic", "vcm_ref", "vcm_r", "vcm_c",
    "rin", "rin_tap", "cf", "rfb", "c1", "r2", "cz", "c2", "int2_ref_ratio",
    "rtri", "ctri", "rdc", "car_ref_ratio",
    "int1_a0", "int1_gbw", "int1_iout_max", "int1_vout_min", "int1_vout_max", "int1_ps", "int1_ps_rate",
    "int2_a0", "int2_gbw", "int2_iout_max", "int2_vout_min", "int2_vout_max", "int2_ps", "int2_ps_rate",
    "car_a0", "car_gbw", "car_iout_max", "car_vout_min", "car_vout_max", "car_ps", "car_ps_rate",
    "int1_offset_p", "int1_offset_n", "int2_offset_p", "int2_offset_n",
    "comp_offset_p", "comp_offset_n", "comp_hyst", "delay_rise", "delay_fall", "dead_rise", "dead_fall",
    "ron_p", "ron_n", "r_load", "l_load",
)

# The model's own grammar for a value, so both refuse the same files
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


class ModelError(Exception):
    pass


# PARAMETER FILE
def read_params(path):
    """Every parameter of the model from a 'name value' file, as floats."""
    if not os.path.isfile(path):
        raise ModelError(f"no parameter file {path}")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split("#")[0].split()
            if not fields:
                continue
            if len(fields) != 2:
                raise ModelError(f"{path}:{number}: expected 'name value'")
            name, text = fields
            if name not in PARAMETERS:
                raise ModelError(f"{path}:{number}: unknown parameter {name}")
            if name in values:
                raise ModelError(f"{path}:{number}: {name} given twice")
            if not NUMBER.fullmatch(text):
                raise ModelError(f"{path}:{number}: value of {name} is not a number: {text}")
            values[name] = float(text)
    missing = [name for name in PARAMETERS if name not in values]
    if missing:
        raise ModelError(f"{path} has no value for {', '.join(missing)}")
    return values


def write_params(values, path):
    with open(path, "w") as handle:
        for name in PARAMETERS:
            handle.write(f"{name} {values[name]!r}\n")


# MODEL RUNS
def run_model(params_path, prefix, mode, options, binary=BINARY):
    """Runs the model once and returns its record and frame duties."""
    if not os.access(binary, os.X_OK):
        raise ModelError(f"no model binary {binary}; run make model")
    command = [binary, f"+params={params_path}", f"+out={prefix}", f"+mode={mode}"]
    command += [f"+{name}={value}" for name, value in options.items()]
    with open(prefix + ".log", "w") as log:
        status = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise ModelError(f"the model exited with {status} in mode {mode}; see {prefix}.log")
    outp, outn = spectrum.read_record(prefix + ".out.bin")
    duty_p, duty_n = spectrum.read_duty(prefix + ".duty.txt")
    return outp, outn, duty_p, duty_n


def thd_figures(outp, outn, duty_p, duty_n):
    levels = spectrum.harmonics(outp - outn, CLOCK_HZ, TONE_HZ)
    figures = {"thd_db": levels["thd_db"]}
    figures.update({f"h{order}_db": levels[f"h{order}_db"] for order in range(2, 11)})
    figures["thd_fundamental_v"] = levels["fundamental_v"]
    figures["thd_duty_step_p"] = spectrum.largest_step(duty_p)
    figures["thd_duty_step_n"] = spectrum.largest_step(duty_n)
    return figures


def rejection(samples, ripple_v=RIPPLE_V, ripple_hz=RIPPLE_HZ):
    """Ripple amplitude over the record's component at the ripple frequency (dB)."""
    return 20 * math.log10(ripple_v / abs(spectrum.component(samples, CLOCK_HZ, ripple_hz)))


def path_figures(path, outp, outn, ripple_v=RIPPLE_V, ripple_hz=RIPPLE_HZ):
    """Rejection of the pair and of each leg with the ripple on one supply path alone."""
    return {
        f"psrr_{path}_db": rejection(outp - outn, ripple_v, ripple_hz),
        f"psrr_leg_p_{path}_db": rejection(outp, ripple_v, ripple_hz),
        f"psrr_leg_n_{path}_db": rejection(outn, ripple_v, ripple_hz),
    }


def psrr_figures(outp, outn, duty_p, duty_n, ripple_v=RIPPLE_V, ripple_hz=RIPPLE_HZ):
    return {
        "psrr_db": rejection(outp - outn, ripple_v, ripple_hz),
        "psrr_leg_p_db": rejection(outp, ripple_v, ripple_hz),
        "psrr_leg_n_db": rejection(outn, ripple_v, ripple_hz),
        "psrr_duty_p": float(duty_p.mean()),
        "psrr_duty_n": float(duty_n.mean()),
        "psrr_duty_step_p": spectrum.largest_step(duty_p),
        "psrr_duty_step_n": spectrum.largest_step(duty_n),
    }


# POP
def read_events(path, clocks):
    """{event: clock} of the sequence's edges, each once and in POP_EVENTS' order, within the record."""
    if not os.path.isfile(path):
        raise ModelError(f"no events file {path}")
    events = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split("#")[0].split()
            if not fields:
                continue
            if len(fields) != 2 or not fields[1].isdigit():
                raise ModelError(f"{path}:{number}: expected 'event clock'")
            if fields[0] not in POP_EVENTS or fields[0] in events:
                raise ModelError(f"{path}:{number}: unknown or repeated event {fields[0]}")
            events[fields[0]] = int(fields[1])
    missing = [name for name in POP_EVENTS if name not in events]
    if missing:
        raise ModelError(f"{path} has no {', '.join(missing)}")
    clocks_in_order = [events[name] for name in POP_EVENTS]
    if clocks_in_order != sorted(clocks_in_order) or clocks_in_order[-1] >= clocks:
        raise ModelError(f"{path}: events out of order or beyond the record's {clocks} clocks")
    return events


def run_pop(params_path, prefix, sample, binary=BINARY):
    """The model through enable and disable, with sample at the input until ready rises."""
    if not os.access(binary, os.X_OK):
        raise ModelError(f"no model binary {binary}; run make model")
    command = [binary, f"+params={params_path}", f"+out={prefix}", "+mode=pop", f"+sample={sample}",
               f"+run_frames={POP_RUN_FRAMES}", f"+after_frames={POP_AFTER_FRAMES}"]
    with open(prefix + ".log", "w") as log:
        status = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise ModelError(f"the model exited with {status} in mode pop; see {prefix}.log")
    outp, outn = spectrum.read_record(prefix + ".out.bin")
    return outp, outn, read_events(prefix + ".events.txt", len(outp))


def pop_run_figures(outp, outn, events):
    """Pop of each event from the differential record, the enable's from the start, at rest until en
    rises, to en's fall, and the disable's from POP_REST_FRAMES before en's fall, whose mean is the
    differential offset."""
    difference = outp - outn
    fall = events["en_fall"]
    rest = POP_REST_FRAMES * FRAME_CLOCKS
    if fall - events["hold_n_rise"] < 2 * rest:
        raise ModelError("the run is too short between hold_n's rise and en's fall for the offset")
    try:
        figures = pop.pop_figures(difference[:fall], difference[fall - rest:], CLOCK_HZ, events["en_rise"], rest)
    except pop.PopError as error:
        raise ModelError(f"pop: {error}") from None
    figures["pop_offset_mv"] = 1000 * float(np.mean(difference[fall - rest:fall]))
    figures["pop_bias_clocks"] = events["hold_n_rise"] - events["bias_en_rise"]
    figures["pop_settle_clocks"] = events["ready_rise"] - events["hold_n_rise"]
    figures["pop_stop_clocks"] = events["hold_n_fall"] - events["en_fall"]
    return figures


def held_deviation(idle, held):
    """Largest difference of either leg between a run at idle and one with a sample held until ready."""
    (idle_p, idle_n, idle_events), (held_p, held_n, held_events) = idle, held
    if len(idle_p) != len(held_p) or idle_events != held_events:
        raise ModelError("the held sample changed the sequence's timing")
    return float(max(np.max(np.abs(held_p - idle_p)), np.max(np.abs(held_n - idle_n))))


def measure_pop(params_path, folder, binary=BINARY):
    idle = run_pop(params_path, os.path.join(folder, "model_pop"), 0, binary)
    held = run_pop(params_path, os.path.join(folder, "model_pop_held"), POP_HELD_SAMPLE, binary)
    figures = pop_run_figures(*idle)
    figures["pop_held_enable_dbv"] = pop_run_figures(*held)["pop_enable_dbv"]
    figures["pop_held_deviation_v"] = held_deviation(idle, held)
    return figures


def measure(params_path, folder, binary=BINARY, modes=("thd", "psrr"), overrides=None):
    """THD and supply rejection of the model for one parameter file. Mode paths repeats the
    rejection run with the ripple on each of RIPPLE_PATHS alone, and mode pop runs enable and
    disable."""
    read_params(params_path)
    os.makedirs(folder, exist_ok=True)
    corner = dict(overrides or {})
    figures = {}
    if "thd" in modes:
        options = {"amplitude_dbfs": AMPLITUDE_DBFS, "tone_hz": TONE_HZ,
                   "settle_frames": THD_SETTLE_FRAMES, "record_frames": THD_RECORD_FRAMES}
        options.update(corner)
        run = run_model(params_path, os.path.join(folder, "model_thd"), "thd", options, binary)
        figures.update(thd_figures(*run))
    if "psrr" in modes:
        options = {"sample": PSRR_SAMPLE, "ripple_v": RIPPLE_V, "ripple_hz": repr(RIPPLE_HZ),
                   "settle_frames": PSRR_SETTLE_FRAMES, "record_frames": PSRR_RECORD_FRAMES}
        options.update(corner)
        run = run_model(params_path, os.path.join(folder, "model_psrr"), "psrr", options, binary)
        figures.update(psrr_figures(*run))
    if "paths" in modes:
        for path in RIPPLE_PATHS:
            options = {"sample": PSRR_SAMPLE, "ripple_v": RIPPLE_V, "ripple_hz": repr(RIPPLE_HZ),
                       "ripple_paths": path, "settle_frames": PSRR_SETTLE_FRAMES,
                       "record_frames": PSRR_RECORD_FRAMES}
            options.update(corner)
            outp, outn, _, _ = run_model(params_path, os.path.join(folder, f"model_psrr_{path}"), "psrr",
                                         options, binary)
            figures.update(path_figures(path, outp, outn))
    if "pop" in modes:
        figures.update(measure_pop(params_path, folder, binary))
    return figures


def main():
    parser = argparse.ArgumentParser(description="THD and supply rejection of the loop model")
    parser.add_argument("params", help="parameter file, one 'name value' a line")
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "model", "run"),
                        help="folder for the records")
    parser.add_argument("--binary", default=BINARY)
    parser.add_argument("--only", choices=("thd", "psrr", "paths", "pop"))
    args = parser.parse_args()

    modes = (args.only,) if args.only else ("thd", "psrr", "paths", "pop")
    try:
        figures = measure(args.params, args.out, args.binary, modes)
    except (ModelError, spectrum.SpectrumError) as error:
        print(f"model_run: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
