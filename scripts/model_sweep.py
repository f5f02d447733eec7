#!/usr/bin/env python3
"""Loop model swept over amplitude, ripple frequency and static code at one corner, and the report of all corners."""

import argparse
import json
import math
import os
import shlex
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import collect_runs  # noqa: E402
import model_run  # noqa: E402
import spectrum  # noqa: E402

CORNERS = ("typ", "slow_cold", "slow_hot", "fast_cold")

# THD at 1 kHz, 32 periods in 15625 frames
AMPLITUDES_DBFS = (-40, -30, -20, -12, -6, -3, 0)

# Ripple periods in whole frames, from 101.7 Hz to 20.3 kHz, at the 75% code
RIPPLE_PERIODS_FRAMES = (4800, 960, 480, 192, 96, 48, 24)
RIPPLE_SETTLE_FRAMES = 240
RIPPLE_LEAST_FRAMES = 480   # and at least two periods
REJECTION_FRAMES = 48   # the frequency of the rejection row

# Static codes, each a window of whole frames divisible by 2 and 3
CODES = range(128)
STATIC_SETTLE_FRAMES = 240
STATIC_FRAMES = 48
SWITCHING_CODES = (13, 32, 64, 96, 115)

# A frame-to-frame duty step above this is a pattern, not settling noise (0.1% is 2 ns of a frame)
DUTY_TOLERANCE = 1e-3

THD_LIMIT_DB = -60.0
REJECTION_LIMIT_DB = 38.0


class SweepError(Exception):
    pass


# DUTY PATTERNS
def duty_pattern(duty, tolerance=DUTY_TOLERANCE):
    """Largest frame-to-frame step of a leg's frame duties, the largest change over 2 and over 3 frames,
    and the pattern: steady, period 2, period 3 or moving."""
    data = np.asarray(duty, dtype=float)
    if data.ndim != 1 or len(data) < 6:
        raise SweepError(f"a duty window needs at least 6 frames, got {data.size}")
    if len(data) % 6:
        raise SweepError(f"a duty window of {len(data)} frames is not divisible by 2 and 3")
    if not np.all(np.isfinite(data)):
        raise SweepError("a duty window holds a value that is not finite")
    step = float(np.max(np.abs(np.diff(data))))
    repeat = {period: float(np.max(np.abs(data[period:] - data[:-period]))) for period in (2, 3)}
    if step <= tolerance:
        pattern = "steady"
    elif repeat[2] <= step / 4:
        pattern = "period 2"
    elif repeat[3] <= step / 4:
        pattern = "period 3"
    else:
        pattern = "moving"
    return {"step": step, "repeat_2": repeat[2], "repeat_3": repeat[3], "pattern": pattern}


# ONE CORNER
def ripple_record_frames(period_frames):
    periods = max(2, math.ceil(RIPPLE_LEAST_FRAMES / period_frames))
    return periods * period_frames


def sweep(params, folder, binary=model_run.BINARY):
    """Every point of one corner; a point that fails keeps its error in place of figures."""
    model_run.read_params(params)
    os.makedirs(folder, exist_ok=True)
    result = {"params": params, "thd": [], "psrr": [], "static": []}

    def attempt(entry, work):
        try:
            entry.update(work())
        except (model_run.ModelError, spectrum.SpectrumError, SweepError) as error:
            entry["error"] = str(error)
        return entry

    for amplitude in AMPLITUDES_DBFS:
        def thd():
            options = {"amplitude_dbfs": amplitude, "tone_hz": model_run.TONE_HZ,
                       "settle_frames": model_run.THD_SETTLE_FRAMES, "record_frames": model_run.THD_RECORD_FRAMES}
            run = model_run.run_model(params, os.path.join(folder, f"thd_{amplitude}dbfs"), "thd", options, binary)
            return model_run.thd_figures(*run)
        result["thd"].append(attempt({"amplitude_dbfs": amplitude}, thd))

    for period in RIPPLE_PERIODS_FRAMES:
        ripple_hz = model_run.CLOCK_HZ / (period * model_run.FRAME_CLOCKS)

        def psrr():
            frames = ripple_record_frames(period)
            options = {"sample": model_run.PSRR_SAMPLE, "ripple_v": model_run.RIPPLE_V, "ripple_hz": repr(ripple_hz),
                       "settle_frames": RIPPLE_SETTLE_FRAMES, "record_frames": frames}
            run = model_run.run_model(params, os.path.join(folder, f"psrr_{period}frames"), "psrr", options, binary)
            figures = model_run.psrr_figures(*run, ripple_hz=ripple_hz)
            figures["record_frames"] = frames
            return figures
        result["psrr"].append(attempt({"period_frames": period, "ripple_hz": ripple_hz}, psrr))

    for code in CODES:
        def static():
            options = {"sample": code - 64, "settle_frames": STATIC_SETTLE_FRAMES, "record_frames": STATIC_FRAMES}
            _, _, duty_p, duty_n = model_run.run_model(params, os.path.join(folder, f"static_{code}"), "static",
                                                       options, binary)
            figures = {"duty_p": float(duty_p.mean()), "duty_n": float(duty_n.mean())}
            for leg, duty in (("p", duty_p), ("n", duty_n)):
                figures |= {f"{name}_{leg}": value for name, value in duty_pattern(duty).items()}
            return figures
        result["static"].append(attempt({"code": code}, static))
    return result


# SWITCHING RUNS
SWITCHING_HEAD = "| corner | code | input duty | duty P | duty N | step P | step N |"


def switching_static(text):
    """{(corner, code): figures, or None for a stopped run} from the static table of doc/runs/switching.txt."""
    lines = text.splitlines()
    if SWITCHING_HEAD not in lines:
        raise SweepError("the switching report has no static table")
    found = {}
    for line in lines[lines.index(SWITCHING_HEAD) + 2:]:
        if not line.startswith("|"):
            break
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != 7 or not cells[1].isdigit():
            raise SweepError(f"garbled row of the switching report: {line}")
        key = (cells[0], int(cells[1]))
        if cells[3:] == ["stopped"] * 4:
            found[key] = None
            continue
        try:
            duty_p, duty_n, step_p, step_n = (float(cell) for cell in cells[3:])
        except ValueError:
            raise SweepError(f"garbled row of the switching report: {line}") from None
        found[key] = {"duty_p": duty_p, "duty_n": duty_n, "step_p": step_p, "step_n": step_n}
    if not found:
        raise SweepError("the switching report's static table is empty")
    return found


# RECORDS
def read_record(path):
    """Command, tree, exit status and printed lines of a record written by the Makefile."""
    try:
        return collect_runs.read_record_file(path)
    except collect_runs.CollectError as error:
        raise SweepError(str(error)) from None


def option(command, name):
    words = shlex.split(command)
    return words[words.index(name) + 1] if name in words[:-1] else None


# REPORT
def number(value, digits=1):
    return "-" if value is None else f"{value:.{digits}f}"


def corner_report(corner, blocks, run, result, switching):
    """Lines of one corner's tables, and its misses."""
    lines, missed = [], []
    for label, record in (("parameters", blocks), ("sweep", run)):
        if record["exit"] is None:
            missed.append(f"{corner}: the {label} record has no exit status, so the call was cut short")
        elif record["exit"]:
            cause = next((line for line in record["lines"] if "rror" in line or "fail" in line), "no line names the cause")
            missed.append(f"{corner}: the {label} run exited with {record['exit']}: {cause.strip()}")
    if result is None:
        missed.append(f"{corner}: no sweep result")
        return lines, missed
    lines += [f"Parameters: {result['params']}", ""]

    lines += [f"THD at {model_run.TONE_HZ:g} Hz, harmonics 2 to 10 of the differential output (dB):", "",
              "| dBFS | thd | " + " | ".join(f"h{order}" for order in range(2, 11)) + " | largest | duty step P / N |",
              "|---|---|" + "---|" * 9 + "---|---|"]
    for entry in result["thd"]:
        if "error" in entry:
            lines.append(f"| {entry['amplitude_dbfs']} | stopped |" + " |" * 9 + " | |")
            missed.append(f"{corner}: THD at {entry['amplitude_dbfs']} dBFS stopped: {entry['error']}")
            continue
        levels = {order: entry[f"h{order}_db"] for order in range(2, 11)}
        largest = max(levels, key=levels.get)
        lines.append(f"| {entry['amplitude_dbfs']} | {number(entry['thd_db'])} | "
                     + " | ".join(number(levels[order]) for order in range(2, 11))
                     + f" | h{largest} | {entry['thd_duty_step_p']:.4f} / {entry['thd_duty_step_n']:.4f} |")
        if entry["thd_db"] > THD_LIMIT_DB:
            missed.append(f"{corner}: THD {entry['thd_db']:.1f} dB at {entry['amplitude_dbfs']} dBFS, "
                          f"above {THD_LIMIT_DB:g} dB (h{largest} {levels[largest]:.1f} dB)")

    lines += ["", f"Supply rejection, {model_run.RIPPLE_V * 1e3:g} mV peak of battery ripple at sample "
              f"{model_run.PSRR_SAMPLE} (dB), after {RIPPLE_SETTLE_FRAMES} frames:", "",
              "| frames a period | Hz | record frames | differential | leg P | leg N | duty P / N | duty step P / N |",
              "|---|---|---|---|---|---|---|---|"]
    for entry in result["psrr"]:
        head = f"| {entry['period_frames']} | {entry['ripple_hz']:.1f} |"
        if "error" in entry:
            lines.append(head + " | stopped | | | | |")
            missed.append(f"{corner}: rejection at {entry['ripple_hz']:.1f} Hz stopped: {entry['error']}")
            continue
        lines.append(head + f" {entry['record_frames']} | {entry['psrr_db']:.2f} | {entry['psrr_leg_p_db']:.2f} | "
                     f"{entry['psrr_leg_n_db']:.2f} | {entry['psrr_duty_p']:.4f} / {entry['psrr_duty_n']:.4f} | "
                     f"{entry['psrr_duty_step_p']:.4f} / {entry['psrr_duty_step_n']:.4f} |")
        if entry["period_frames"] == REJECTION_FRAMES and entry["psrr_db"] < REJECTION_LIMIT_DB:
            missed.append(f"{corner}: rejection {entry['psrr_db']:.2f} dB at {entry['ripple_hz']:.1f} Hz, "
                          f"under {REJECTION_LIMIT_DB:g} dB")

    patterns = {}
    for entry in result["static"]:
        if "error" in entry:
            missed.append(f"{corner}: static code {entry['code']} stopped: {entry['error']}")
            continue
        for leg in ("p", "n"):
            if entry[f"pattern_{leg}"] != "steady":
                patterns.setdefault(entry[f"pattern_{leg}"], []).append(f"{entry['code']}{leg.upper()}")
    good = [entry for entry in result["static"] if "error" not in entry]
    lines += ["", f"Static codes, {STATIC_FRAMES} frames after {STATIC_SETTLE_FRAMES}: {len(good)} of "
              f"{len(result['static'])} ran."]
    if good:
        worst = {leg: max(good, key=lambda entry: entry[f"step_{leg}"]) for leg in ("p", "n")}
        lines.append("Largest frame-to-frame duty step: "
                     + ", ".join(f"leg {leg.upper()} {worst[leg][f'step_{leg}']:.2e} at code {worst[leg]['code']}"
                                 for leg in ("p", "n")) + ".")
        lines.append("Patterns other than steady (code and leg): "
                     + ("; ".join(f"{name}: {' '.join(codes)}" for name, codes in patterns.items()) or "none") + ".")
    for name, codes in patterns.items():
        kind = "subharmonic limit cycle" if name.startswith("period") else "duty still moving"
        missed.append(f"{corner}: {kind} ({name}) at code and leg {' '.join(codes)}")

    lines += ["", "Every static code: leg P duty, step, change over 2 and 3 frames, pattern, then leg N.", "",
              "| code | duty P | step P | over 2 | over 3 | P | duty N | step N | over 2 | over 3 | N |",
              "|---|---|---|---|---|---|---|---|---|---|---|"]
    for entry in result["static"]:
        if "error" in entry:
            lines.append(f"| {entry['code']} | stopped |" + " |" * 9)
            continue
        cells = []
        for leg in ("p", "n"):
            cells += [f"{entry[f'duty_{leg}']:.4f}", f"{entry[f'step_{leg}']:.1e}", f"{entry[f'repeat_2_{leg}']:.1e}",
                      f"{entry[f'repeat_3_{leg}']:.1e}", entry[f"pattern_{leg}"]]
        lines.append(f"| {entry['code']} | " + " | ".join(cells) + " |")

    lines += ["", "Beside the transistor switching runs of doc/runs/switching.txt (schematic):", "",
              "| code | model duty P / N | switching duty P / N | model step P / N | switching step P / N |",
              "|---|---|---|---|---|"]
    for code in SWITCHING_CODES:
        model = next((entry for entry in result["static"] if entry["code"] == code and "error" not in entry), None)
        other = switching.get((corner, code))
        absent = "stopped" if (corner, code) in switching else "not run"
        model_duty = f"{model['duty_p']:.4f} / {model['duty_n']:.4f}" if model else "stopped"
        model_step = f"{model['step_p']:.1e} / {model['step_n']:.1e}" if model else "stopped"
        other_duty = f"{other['duty_p']:.4f} / {other['duty_n']:.4f}" if other else absent
        other_step = f"{other['step_p']:.4f} / {other['step_n']:.4f}" if other else absent
        lines.append(f"| {code} | {model_duty} | {other_duty} | {model_step} | {other_step} |")
    return lines, missed


def report(folder, switching_path, config="signoff/fosdriveloop.toml", corners=CORNERS):
    with open(switching_path) as handle:
        switching = switching_static(handle.read())
    _, corner_entries = collect_runs.load_config(config)
    body, missed, trees, commands = [], [], [], []
    for corner in corners:
        blocks = read_record(os.path.join(folder, f"blocks-{corner}.txt"))
        run = read_record(os.path.join(folder, f"sweep-{corner}.txt"))
        for record in (blocks, run):
            commands.append(record["command"])
            tree = record["tree"] or "a tree that was not recorded"
            tree = f"commit {tree[:-6]} with uncommitted changes" if tree.endswith("-dirty") else f"commit {tree}"
            if tree not in trees:
                trees.append(tree)
        result = None
        out = option(run["command"], "--out")
        path = os.path.join(out, "sweep.json") if out else None
        if path and os.path.isfile(path):
            with open(path) as handle:
                try:
                    result = json.load(handle)
                except json.JSONDecodeError as error:
                    missed.append(f"{corner}: {path} is not JSON: {error}")
        entry = corner_entries.get(corner)
        title = f"{corner} ({collect_runs.describe_corner(entry)})" if entry else f"{corner} (no such corner in {config})"
        lines, found = corner_report(corner, blocks, run, result, switching)
        body += ["", f"== {title}", ""] + lines
        missed += found
    head = ["Loop model sweeps", "",
            f"Written by `make model-sweep` (scripts/model_sweep.py) from {' and '.join(trees)}.",
            "Every figure comes from the loop model (build/model/model_tb), with its parameters measured at each corner",
            "by the model bench's block decks (scripts/model.py --blocks-only) on the schematic netlists with",
            "estimated wire loads and integ1 extracted (C only), as signoff/fosdriveloop.toml has it. The last",
            "table of each corner sets the model beside transistor runs of the schematic. No result of another",
            "run is read.", "",
            f"Misses and stopped runs: {len(missed)}"] + [f"- {line}" for line in missed]
    tail = ["", "Commands:"] + [f"- `{command}`" for command in commands]
    return "\n".join(head + body + tail) + "\n", missed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="action", required=True)
    one = commands.add_parser("run", help="sweep one corner's parameter file")
    one.add_argument("params")
    one.add_argument("--out", required=True)
    one.add_argument("--binary", default=model_run.BINARY)
    every = commands.add_parser("report", help="write the report of every corner")
    every.add_argument("folder", help="folder of the records")
    every.add_argument("--switching", default="doc/runs/switching.txt")
    every.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    try:
        if args.action == "run":
            result = sweep(args.params, args.out, args.binary)
            with open(os.path.join(args.out, "sweep.json"), "w") as handle:
                json.dump(result, handle, indent=1)
            failed = sum("error" in entry for group in ("thd", "psrr", "static") for entry in result[group])
            print(f"points = {sum(len(result[group]) for group in ('thd', 'psrr', 'static'))}, stopped = {failed}")
            return 1 if failed else 0
        text, missed = report(args.folder, args.switching)
        with open(args.out, "w") as handle:
            handle.write(text)
        print(f"{args.out}: {len(missed)} misses and stopped runs")
        return 0
    except (model_run.ModelError, spectrum.SpectrumError, SweepError, collect_runs.CollectError, OSError) as error:
        print(f"model_sweep: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
