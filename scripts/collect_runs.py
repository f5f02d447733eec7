#!/usr/bin/env python3
"""Figures, row verdicts and stopped runs of recorded signoff sim runs, written as one text report."""

import argparse
import math
import os
import re
import shlex
import sys
import textwrap
import tomllib

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# A name printed twice, or by several mismatch samples, is summed up as a range, least..largest,
# and the samples add their spread, (sigma s)
FIGURE = re.compile(rf"^([A-Za-z_]\w*)=({NUMBER}|{NUMBER}\.\.{NUMBER}(?:\(sigma {NUMBER}\))?|none)$")
LOG_FIGURE = re.compile(rf"^\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s|$)")
MORE = re.compile(r"^(.*) and (\d+) more$")
ROW = re.compile(r"^row (\w+), ([^:]+): (.*)$")
STOP = re.compile(r"(?i)timestep too small|\berror\b|aborted|fatal|singular|failed|not finite|switching_measure:|tran_measure:")


# signoff sim options that take no value
FLAGS = {"--schematic"}

class CollectError(Exception):
    pass


# CONFIGURATION
def load_config(path, seen=()):
    """Rows and corners of a configuration and everything it includes."""
    if path in seen:
        raise CollectError(f"{path} includes itself")
    if not os.path.isfile(path):
        raise CollectError(f"no configuration {path}")
    with open(path, "rb") as handle:
        try:
            config = tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise CollectError(f"{path}: {error}") from None
    rows, corners = {}, {}
    includes = config.get("include", [])
    for other in [includes] if isinstance(includes, str) else includes:
        more_rows, more_corners = load_config(other, (*seen, path))
        rows.update(more_rows)
        corners.update(more_corners)
    for entry in config.get("spec", []):
        rows[entry["name"]] = entry
    for entry in config.get("corner", []):
        corners[entry["name"]] = entry
    return rows, corners


def describe_corner(corner):
    words = [corner.get("process", "?"), f"{corner.get('vdd', '?')} V", f"{corner.get('temp', '?')} C"]
    passives = [f"{kind} {corner[kind]}" for kind in ("res", "cap", "hbt") if kind in corner]
    words.append(", ".join(passives) if passives else "typical passives")
    words += [f"{name} {value}" for name, value in corner.get("params", {}).items()]
    return ", ".join(words)


# RECORDS
def read_record_file(path):
    """Command, tree, exit status and printed lines of a record that the Makefile wrote: the first
    line is "command: ...", an optional "tree: ..." follows, and "exit: N" ends a call that ended."""
    if not os.path.isfile(path):
        raise CollectError(f"no record {path}")
    with open(path, errors="replace") as handle:
        lines = [line.rstrip("\n") for line in handle]
    if not lines or not lines[0].startswith("command: "):
        raise CollectError(f"{path} does not begin with the command")
    record = {"command": lines[0][len("command: "):], "tree": None, "exit": None}
    body = lines[1:]
    if body and body[0].startswith("tree: "):
        record["tree"] = body.pop(0)[len("tree: "):].strip() or None
    while body and not body[-1].strip():
        body.pop()
    if body and re.fullmatch(r"exit: \d+", body[-1]):
        record["exit"] = int(body.pop()[len("exit: "):])
    record["lines"] = body
    return record


class Record:
    """One signoff sim call: its command, what it printed and its exit status."""

    def __init__(self, path):
        self.path = path
        record = read_record_file(path)
        self.command = record["command"]
        self.argv = shlex.split(self.command)
        if self.argv[:2] != ["signoff", "sim"] or len(self.argv) < 4:
            raise CollectError(f"{path}: not a signoff sim command: {self.command}")
        self.config = self.argv[2]
        self.benches, self.options = [], {}
        self.at = {}
        words = self.argv[3:]
        while words and not words[0].startswith("-"):
            self.benches.append(words.pop(0))
        while words:
            option = words.pop(0)
            if option in FLAGS:
                self.options[option] = True
                continue
            if not words:
                raise CollectError(f"{path}: {option} has no value")
            value = words.pop(0)
            if option == "--at":
                name, _, setting = value.partition("=")
                self.at[name] = setting
            else:
                self.options[option] = value
        self.tree, self.exit, self.lines = record["tree"], record["exit"], record["lines"]

    @property
    def corner(self):
        return self.options.get("--corner", "")

    @property
    def out(self):
        return self.options.get("--out", "")


class Run:
    """One bench at one point, as signoff sim reported it."""

    def __init__(self, bench, point, text):
        self.bench, self.point = bench, point
        self.figures = {}
        self.fault = None
        self.truncated = 0
        self.log_lines = []
        self.rows = []
        content = text
        more = MORE.match(content)
        if more:
            content, self.truncated = more[1], int(more[2])
        words = content.split(", ")
        if content and all(FIGURE.match(word) for word in words):
            for word in words:
                name, value = word.split("=", 1)
                if ".." not in value:
                    self.figures[name] = value
        elif text == "no line 'name = number' was printed":
            self.fault = "the bench printed no figure"
        else:
            self.fault = text

    @property
    def folder(self):
        return re.sub(r"[^\w.+-]", "_", self.point)


def log_figures(folder):
    """Every 'name = number' line of a run's logs, the last value of each name: the ngspice and post
    logs of a deck bench, or the output of a command bench."""
    found = {}
    logs = [name for name in ("run.log", "post.log") if os.path.isfile(os.path.join(folder, name))]
    if "run.log" not in logs:
        if not os.path.isfile(os.path.join(folder, "command.log")):
            raise CollectError(f"no run.log or command.log in {folder}")
        logs = ["command.log"]
    for name in logs:
        with open(os.path.join(folder, name), errors="replace") as handle:
            for line in handle:
                match = LOG_FIGURE.match(line)
                if match and "bytes." not in line:
                    found[match[1].lower()] = match[2]
    return found


def stop_lines(folder, most=3):
    lines = []
    # A command bench keeps the logs of its own runs beside its output
    own = sorted(os.listdir(folder)) if os.path.isdir(folder) else []
    first = ["run.log", "post.log", "command.log"]
    for name in first + [name for name in own if name.endswith(".log") and name not in first]:
        path = os.path.join(folder, name)
        if os.path.isfile(path):
            with open(path, errors="replace") as handle:
                lines += [f"{name}: {line.strip()}" for line in handle if STOP.search(line)]
    return lines[:most] or ["no log line names the cause"]


def names_point(text, point):
    """Whether a row's text names the point; a point "CORNER mismatch" holds the samples at CORNER."""
    if point.endswith(" mismatch"):
        corner = re.escape(point[:-len(" mismatch")])
        return bool(re.search(rf" at {corner}(?: sample \d+|, [^;]*\bof \d+ samples)", text))
    return text.endswith(f" at {point}") or f" at {point};" in text


def read_runs(record, rows):
    """The runs of one record, with their rows attached, and the record's own faults."""
    runs, faults = [], []
    for line in record.lines:
        if line.startswith("SIGNOFF ERROR"):
            faults.append(line)
            continue
        row = ROW.match(line)
        if row:
            bench = rows.get(row[1], {}).get("figure", "").split(".")[0]
            own = [run for run in runs if run.bench == bench]
            # A row that was not measured names no point, so it goes to the bench's stopped runs
            chosen = [run for run in own if names_point(row[3], run.point)]
            chosen = chosen or [run for run in own if run.fault] or own
            for run in chosen:
                run.rows.append((row[1], row[2], row[3]))
            if not chosen:
                faults.append(f"row {row[1]} names no run of this record: {line}")
            continue
        for bench in record.benches:
            if line.startswith(bench + " ") and ": " in line:
                point, text = line[len(bench) + 1:].split(": ", 1)
                runs.append(Run(bench, point, text))
                break
    if record.exit is None:
        faults.append("the record has no exit status, so the call was cut short")
    elif record.exit and not runs:
        faults.append(f"signoff sim exited with {record.exit} and reported no run")
    if not runs and not faults:
        faults.append("signoff sim reported no run")
    for run in runs:
        folder = os.path.join(record.out, "spec", run.bench, run.folder)
        if run.fault:
            run.log_lines = stop_lines(folder)
        elif run.truncated and not run.point.endswith(" mismatch"):
            # The samples of a mismatch run each have a folder, and are read from there
            shown = len(run.figures)
            for name, value in log_figures(folder).items():
                run.figures.setdefault(name, value)
            if len(run.figures) < shown + run.truncated:
                raise CollectError(f"{folder}: the logs hold {len(run.figures) - shown} more figures, "
                                   f"where signoff counted {run.truncated}")
    return runs, faults


# VERDICTS
def is_miss(status):
    return not (status.startswith("met") or status.startswith("measured"))


def row_note(name, status, rows):
    entry = rows.get(name, {})
    words = [name]
    if entry.get("stretch"):
        words.append("stretch")
    if "corners" in entry:
        words.append("binds at " + " and ".join(entry["corners"]))
    label = "MISS" if is_miss(status) else "met"
    if len(words) > 1:
        return f"{label} {name} ({', '.join(words[1:])})"
    return f"{label} {name}"


def run_report(run, rows):
    """Lines of one run: figures marked with their rows, then any fault."""
    lines = [f"{run.bench} at {run.point}"]
    marks = {}
    for name, status, text in run.rows:
        figure = rows.get(name, {}).get("figure", "")
        short = figure.split(".", 1)[1].lower() if figure.startswith(run.bench + ".") else None
        note = row_note(name, status, rows) + f": {text}"
        marks.setdefault(short, []).append(note)
    if run.fault:
        lines.append(f"  STOPPED: {run.fault}")
        lines += [f"    {line}" for line in run.log_lines]
    for figure, value in run.figures.items():
        line = f"  {figure} = {value}"
        if value == "none":
            line += "  MISS: no value"
        lines.append(line)
        for note in marks.pop(figure.lower(), []):
            lines.append(f"      {note}")
    for notes in marks.values():
        lines += [f"  {note}" for note in notes]
    return lines


def misses(run, rows, corner_name):
    found = []
    if run.fault:
        found.append(f"{corner_name}: {run.bench} at {run.point} stopped: {run.fault}; {'; '.join(run.log_lines)}")
    for name, status, text in run.rows:
        if is_miss(status):
            found.append(f"{corner_name}: {row_note(name, status, rows)}, {status}: {text}")
    for figure, value in run.figures.items():
        if value == "none":
            found.append(f"{corner_name}: {run.bench} at {run.point} printed no value for {figure}")
    return found


def tree_names(records):
    """The trees that the records were run from, as git describe named them."""
    names = []
    for record in records:
        name = record.tree or "a tree that was not recorded"
        if name.endswith("-dirty"):
            name = f"commit {name[:-len('-dirty')]} with uncommitted changes"
        elif record.tree:
            name = f"commit {name}"
        if name not in names:
            names.append(name)
    return " and ".join(names)


# CROSSINGS
def crossings_report(records, make_command):
    rows, corners = load_config(records[0].config)
    body, missed = [], []
    for record in records:
        runs, faults = read_runs(record, rows)
        corner_name = record.corner
        corner = corners.get(corner_name)
        title = f"{corner_name} ({describe_corner(corner)})" if corner else f"{corner_name} (no such corner in {record.config})"
        body += ["", f"== {title}", f"command: {record.command}", f"exit status: {record.exit}"]
        for fault in faults:
            body.append(f"MISS: {fault}")
            missed.append(f"{corner_name}: {fault}")
        for run in runs:
            body += [""] + run_report(run, rows)
            missed += misses(run, rows, corner_name)
    head = [
        "Crossing runs",
        "",
        f"Written by `{make_command}` (scripts/collect_runs.py) from {tree_names(records)}; every figure comes from the",
        "schematic netlists with estimated wire loads. A figure that misses a row of the configuration is marked MISS,",
        "and so is a run that stopped, with its log line. Rows that bind at typ only are still judged here, as marked.",
        "",
        "Corners:",
    ]
    for name in dict.fromkeys(record.corner for record in records):
        if name in corners:
            head.append(f"- {name}: {describe_corner(corners[name])}")
    head += ["", f"Misses and stopped runs: {len(missed)}"]
    head += [f"- {line}" for line in missed] or ["- none"]
    return "\n".join(head + body) + "\n"


# SWITCHING
AGREEMENT_DB = 2.0               # as the row model_psrr
DUTY_STEP_LIMIT = 0.01           # as tran's row duty_moves
OUTPUTS = ("outp - outn", "outp", "outn")
# Rejection figure of each way, for the differential output and each leg
REJECTION = {
    "switching": ("psrr_db", "psrr_leg_p_db", "psrr_leg_n_db"),
    "ac_loop": ("psrr_10k_db", "psrr_leg_p_db", "psrr_leg_n_db"),
    "model": ("model_psrr_db", "model_psrr_leg_p_db", "model_psrr_leg_n_db"),
}
PERIODS = ("psrr_period", "psrr_leg_p_period", "psrr_leg_n_period")
STATIC_HEAD = "| corner | code | input duty | duty P | duty N | step P | step N |"   # read by model_sweep.py


def number(text):
    try:
        return float(text)
    except (TypeError, ValueError):
        return math.nan


def cell(value, digits=1):
    return "stopped" if value is None else "none" if math.isnan(value) else f"{value:.{digits}f}"


def point_name(corner, sample):
    return f"{corner} sample {sample}" if sample else corner


def numbers(figures):
    return {name: number(value) for name, value in figures.items()}


def sample_figures(record, bench, corner, sample):
    """Figures of one mismatch sample of a record's run, from its own log, or None where it gave none."""
    folder = os.path.join(record.out, "spec", bench, f"{corner}_sample_{sample}")
    try:
        figures = numbers(log_figures(folder))
    except CollectError:
        return None
    return figures if REJECTION[bench][0] in figures else None


def sample_ranking(record, bench, corner):
    """(sample, figure) of every sample at the corner that gave ac_loop's rejection, lowest first."""
    folder = os.path.join(record.out, "spec", bench)
    found = []
    for name in sorted(os.listdir(folder)) if os.path.isdir(folder) else []:
        match = re.fullmatch(rf"{re.escape(corner)}_sample_(\d+)", name)
        figures = match and sample_figures(record, bench, corner, int(match[1]))
        if figures:
            found.append((int(match[1]), figures[REJECTION[bench][0]]))
    return sorted(found, key=lambda item: item[1])


def netlists(records):
    """How the records' runs simulate integ1."""
    views = {"schematic" if record.options.get("--schematic") else "extracted" for record in records}
    if views == {"extracted"}:
        return "integ1 extracted (C only), the other cells from their schematics with estimated wire loads"
    if views == {"schematic"}:
        return "every cell from its schematic with estimated wire loads"
    return "some with integ1 extracted and some from the schematic"


def largest_difference(values):
    known = [value for value in values if value is not None and not math.isnan(value)]
    return max(known) - min(known) if len(known) > 1 else None


def listed(words):
    return " and ".join([", ".join(words[:-1]), words[-1]] if len(words) > 2 else words)


def paragraph(text):
    return textwrap.wrap(text, 110) + [""]


def switching_report(records, make_command):
    rows, corners = {}, {}
    ripple, loop, model, static = {}, {}, {}, {}
    loop_samples, spare, kinds, missed, commands = {}, {}, {}, [], []
    for record in records:
        more_rows, more_corners = load_config(record.config)
        rows.update(more_rows)
        corners.update(more_corners)
        runs, faults = read_runs(record, rows)
        commands.append(record.command)
        corner = record.corner
        missed += [f"{corner}: {fault} ({record.command})" for fault in faults]
        sampled = any(run.point.endswith(" mismatch") for run in runs)
        for run in runs:
            figures = None if run.fault else numbers(run.figures)
            # ac_loop's plain run beside its samples stands in only where no record of its own gives it
            if sampled and run.bench == "ac_loop" and not run.point.endswith(" mismatch"):
                spare[corner] = (figures, misses(run, rows, corner))
                continue
            missed += misses(run, rows, corner)
            if run.bench == "switching_ripple":
                sample = int(number(record.at.get("sample", 0)))
                ripple[(corner, sample)] = (record, figures)
                kinds.setdefault("ripple", []).append(record)
            elif run.bench == "switching_static":
                static[(corner, record.at.get("code", "?"))] = figures
                kinds.setdefault("static", []).append(record)
            elif run.bench == "ac_loop" and run.point.endswith(" mismatch"):
                loop_samples[corner] = record
                kinds.setdefault("ac_loop", []).append(record)
            elif run.bench == "ac_loop":
                loop[(corner, 0)] = figures
                kinds.setdefault("ac_loop", []).append(record)
            elif run.bench == "model":
                model[(corner, 0)] = figures
                kinds.setdefault("model", []).append(record)
            else:
                raise CollectError(f"{record.path}: unexpected bench {run.bench}")

    for corner, (figures, found) in spare.items():
        if (corner, 0) not in loop:
            loop[(corner, 0)] = figures
            missed += found

    # Each mismatch sample's ac_loop figures come from that sample's own run
    for (corner, sample) in ripple:
        if sample and corner in loop_samples:
            loop[(corner, sample)] = sample_figures(loop_samples[corner], "ac_loop", corner, sample)
            if loop[(corner, sample)] is None:
                missed.append(f"{point_name(corner, sample)}: ac_loop gave no figures for this sample "
                              f"({loop_samples[corner].out}/spec/ac_loop/{corner}_sample_{sample})")

    keys = {*ripple, *loop, *model}
    named = {corner for corner, _ in keys} | {corner for corner, _ in static}
    order = [name for name in corners if name in named] + sorted(named - set(corners))
    points = [key for name in order for key in sorted(key for key in keys if key[0] == name)]

    lines = ["Switching supply rejection", "", f"Written by `{make_command}` (scripts/collect_runs.py) from {tree_names(records)}.", ""]
    lines += paragraph(
        "The whole driver (spice/driver.spice) runs on transistors with the modulator's pulses fed through kit gates "
        "on the logic rail (benches/switching.sp, run by scripts/switching.py). The ripple is a sine in series with the "
        "battery, behind its 0.5 ohm and decoupling, and vcm is a clean 0.55 V. The tone is taken from the continuous "
        "outp - outn and from each leg over whole ripple periods, each a whole number of frames, and set against the "
        "battery's own component at that frequency, over the whole window and over each period alone. Frame duties "
        "are the time each leg spends above half the battery between top turning points. A run that stopped with "
        "\"timestep too small\" was made again with another largest time step, and figures come only from a run "
        "that reached its stop time.")
    lines += paragraph(
        "ac_loop's figures come from its averaged elements at 10 kHz, and the model's from the loop model with the "
        "parameters that its block decks measured at the same corner. The largest difference among the three ways "
        f"is marked MISS above {AGREEMENT_DB:g} dB, as the row model_psrr holds the model to ac_loop.")
    views = {}
    for kind in ("ripple", "ac_loop", "model", "static"):
        if kind in kinds:
            views.setdefault(netlists(kinds[kind]), []).append(f"the {kind} runs")
    lines += paragraph(" ".join(f"{listed(names).capitalize()} simulate {view}." for view, names in views.items()))
    for (corner, sample), (record, _) in list(ripple.items())[:1]:
        period = int(number(record.at.get("period_frames")))
        frames = int(number(record.at.get("frames")))
        settle = int(number(record.at.get("settle_frames")))
        start = 1.512 + settle * 2.048
        text = (f"Ripple: {number(record.at.get('ripple')) * 1e3:g} mV peak at {1 / (period * 2.048e-6):.1f} Hz "
                f"({period} frames a period), static code {record.at.get('code')}, window of {frames} frames "
                f"({frames // period} periods) from {start:.3f} us.")
        model_hz = sorted({figures.get("psrr_hz") for figures in model.values() if figures} - {None, math.nan})
        if model_hz:
            text += " The model's ripple is at " + " and ".join(f"{hz:.1f}" for hz in model_hz) + " Hz."
        lines += paragraph(text)
    samples = sorted({sample for _, sample in ripple if sample})
    if samples:
        text = (f"Mismatch sample{'s' * (len(samples) > 1)} {' and '.join(map(str, samples))} "
                f"{'are' if len(samples) > 1 else 'is'} drawn as CI draws them for ac_loop's rows, with "
                "the kit's mismatch sections and .option seed=N. ngspice hands out the draws in the order of each deck's "
                "netlist, so the whole driver's devices do not draw what ac_loop's decks drew for the same sample. The "
                "model is not run at the mismatch samples, so there the largest difference is between the switching run "
                "and ac_loop alone.")
        for corner, record in loop_samples.items():
            ranking = sample_ranking(record, "ac_loop", corner)
            chosen = sorted(sample for key, sample in ripple if sample and key == corner)
            if ranking:
                lowest = " and ".join(f"{sample} ({value:.2f} dB)" for sample, value in ranking[:len(chosen) or 2])
                text += f" The lowest psrr_10k_db of ac_loop's {len(ranking)} samples at {corner} in these runs: {lowest}."
                if chosen != sorted(sample for sample, _ in ranking[:len(chosen)]):
                    text += (f" The switching runs take sample{'s' * (len(chosen) > 1)} {' and '.join(map(str, chosen))}, "
                             "so they are not the lowest.")
        lines += paragraph(text)

    # REJECTION BY THE THREE WAYS
    lines += ["Supply rejection in dB, and the largest difference among the three ways:", "",
              "| point | output | switching | each period | ac_loop | model | largest difference |",
              "|---|---|---|---|---|---|---|"]
    for corner, sample in points:
        where = point_name(corner, sample)
        _, switching = ripple.get((corner, sample), (None, {}))
        ways = {"switching": switching, "ac_loop": loop.get((corner, sample), {}), "model": model.get((corner, sample), {})}
        for index, output in enumerate(OUTPUTS):
            values, cells = {}, {}
            for way, figures in ways.items():
                if figures is None:
                    values[way], cells[way] = None, "stopped"
                elif not figures:
                    values[way], cells[way] = None, "not run"
                else:
                    values[way] = figures.get(REJECTION[way][index], math.nan)
                    cells[way] = cell(values[way])
            periods = [cell(value) for name, value in (switching or {}).items() if re.fullmatch(rf"{PERIODS[index]}\d+_db", name)]
            periods = cells["switching"] if not switching else " / ".join(periods) or "none"
            difference = largest_difference(values.values())
            shown = "none" if difference is None else cell(difference) + " MISS" * (difference > AGREEMENT_DB)
            lines.append(f"| {where} | {output} | {cells['switching']} | {periods} | {cells['ac_loop']} | "
                         f"{cells['model']} | {shown} |")
            if difference is not None and difference > AGREEMENT_DB:
                known = ", ".join(f"{way} {cells[way]}" for way in ways if values[way] is not None and not math.isnan(values[way]))
                missed.append(f"{where}: the rejection of {output} differs by {difference:.1f} dB among the ways "
                              f"({known} dB), more than {AGREEMENT_DB:g} dB")
        row = "psrr_10k_mismatch" if sample and "psrr_10k_mismatch" in rows else "psrr_10k"
        limit = rows.get(row, {}).get("min")
        main = (switching or {}).get("psrr_db")
        if limit is not None and main is not None and not main >= limit:
            missed.append(f"{where}: switching psrr {cell(main)} dB is below the {row} limit of {limit} dB")

    # RIPPLE RUNS
    lines += ["", "Switching runs with ripple:", "",
              "| point | attempts | largest step (ns) | ripple (mV) | duty P | duty N | largest duty step P / N |",
              "|---|---|---|---|---|---|---|"]
    for corner, sample in [key for key in points if key in ripple]:
        _, figures = ripple[(corner, sample)]
        values = [None] * 5 if figures is None else [figures.get(name, math.nan) for name in
                                                     ("switching_attempts", "max_step_ns", "ripple_mv", "duty_p", "duty_n")]
        steps = "stopped" if figures is None else " / ".join(cell(figures.get(name, math.nan), 4) for name in ("duty_step_p", "duty_step_n"))
        lines.append(f"| {point_name(corner, sample)} | {cell(values[0], 0)} | {cell(values[1], 2)} | {cell(values[2], 2)} | "
                     f"{cell(values[3], 4)} | {cell(values[4], 4)} | {steps} |")

    # STATIC CODES
    codes = sorted({key[1] for key in static}, key=number)
    if codes:
        lines += ["", "Static codes without ripple, largest frame-to-frame duty step of each leg:", "",
                  STATIC_HEAD, "|---|---|---|---|---|---|---|"]
        again = []
        for corner in order:
            for code in codes:
                if (corner, code) not in static:
                    continue
                figures = static[(corner, code)]
                values = [None] * 4 if figures is None else [figures.get(name, math.nan) for name in
                                                              ("duty_p", "duty_n", "duty_step_p", "duty_step_n")]
                lines.append(f"| {corner} | {code} | {number(code) / 128:.3f} | "
                             + " | ".join(cell(value, 4) for value in values) + " |")
                for leg, value in zip("PN", values[2:]):
                    if value is not None and value > DUTY_STEP_LIMIT:
                        missed.append(f"{corner}: at static code {code} leg {leg}'s largest duty step {value:.4f} "
                                      f"is above {DUTY_STEP_LIMIT:g}")
                count = (figures or {}).get("switching_attempts", 1)
                if count > 1:
                    again.append(f"{corner} code {code} ({count:.0f} attempts)")
        lines += ["", "Static runs made again after a stop: " + (", ".join(again) if again else "none") + "."]
    lines += ["", f"Misses and stopped runs: {len(missed)}"]
    lines += [f"- {line}" for line in missed] or ["- none"]
    lines += ["", "Commands:"] + [f"- `{command}`" for command in commands]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["switching", "crossings"])
    parser.add_argument("records", nargs="+")
    parser.add_argument("--out", required=True)
    parser.add_argument("--make", help="the command named in the report (default: make KIND)")
    args = parser.parse_args(argv)
    try:
        records = [Record(path) for path in args.records]
        command = args.make or f"make {args.kind}"
        text = (switching_report if args.kind == "switching" else crossings_report)(records, command)
    except (CollectError, KeyError, ValueError) as error:
        print(f"collect_runs: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
