#!/usr/bin/env python3
"""Writes the datasheet's table of electrical characteristics from one signoff run."""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

BEGIN = "<!-- BEGIN {name} table, written by scripts/datasheet.py; edit the generator, not the table -->"
END = "<!-- END {name} table -->"
CORNERS = ("typ", "slow_cold", "slow_hot", "fast_cold")

# Where each bench's figures come from, in the driver's configuration
SOURCES = {
    "ac_loop": "schematic, integ1 extracted",
    "noise": "schematic, integ1 extracted (.noise estimate)",
    "ota_pm": "schematic",
    "carrier_reset": "schematic",
    "bias_start": "schematic",
    "bias_ref": "schematic",
    "dead_time": "schematic",
    "tran": "schematic, integ1 extracted",
    "tran_reset": "schematic, integ1 extracted",
    "switching_static": "schematic, integ1 extracted",
    "model": "model",
    "rtl": "RTL",
    "flow": "routed layout",
}


class DatasheetFault(Exception):
    pass


# INPUTS
def read_rows(paths):
    """[[spec]] rows of the locked limits and of the configuration, in file order."""
    rows = []
    for path in paths:
        try:
            rows += tomllib.loads(Path(path).read_text()).get("spec", [])
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise DatasheetFault(f"{path}: {error}") from error
    if not rows:
        raise DatasheetFault("no [[spec]] rows in " + ", ".join(map(str, paths)))
    return rows


def read_values(path):
    """Values of each row as (where, value) pairs, in the order of the file."""
    values = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise DatasheetFault(f"{path}: not a table of row, where and value")
            for line in reader:
                try:
                    value = float(line["value"])
                except (TypeError, ValueError) as error:
                    raise DatasheetFault(f"{path}: row {line['row']}: value {line['value']!r}") from error
                if not math.isfinite(value):
                    raise DatasheetFault(f"{path}: row {line['row']}: value {line['value']!r}")
                values.setdefault(line["row"], []).append((line["where"], value))
    except OSError as error:
        raise DatasheetFault(f"{path}: {error}") from error
    return values


# FIGURES
def summary(row, entries):
    """Least, typical and greatest value of one row, and the conditions they cover."""
    if not entries:
        return None
    numbers = [value for _, value in entries]
    typical = [value for where, value in entries if re.split(r"[ ,]", where)[0] == "typ" and "sample" not in where]
    wheres = sorted({re.split(r"[ ,]", where)[0] for where, _ in entries})
    if row.get("samples"):
        statistic = row.get("statistic")
        conditions = f"{row['samples']} mismatch samples at {', '.join(wheres)}"
        if statistic:
            conditions += f", mean -/+ 3 sigma" if statistic == "3sigma" else f", {statistic}"
        typical = []
    elif set(wheres) >= set(CORNERS):
        conditions = "every corner"
    else:
        conditions = ", ".join(wheres)
    extra = sorted({where.split(" ", 1)[1] for where, _ in entries if " " in where and "sample" not in where})
    if extra and not row.get("samples"):
        conditions += "; also " + ", ".join(extra)
    return min(numbers), (typical[0] if typical else None), max(numbers), conditions


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f">= {low:g}"
    if high is not None:
        return f"<= {high:g}"
    return "reported"


def verdict(row, least, greatest):
    low, high = row.get("min"), row.get("max")
    if low is None and high is None:
        return "reported"
    met = (low is None or least >= low) and (high is None or greatest <= high)
    word = "met" if met else "missed"
    return f"{word} (goal)" if row.get("stretch") else word


def number(value):
    return "" if value is None else f"{value:.4g}"


def table(rows, values, pending=()):
    lines = ["| parameter | conditions | min | typ | max | limit | unit | from | status |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        bench = row["figure"].split(".", 1)[0]
        if bench not in SOURCES:
            raise DatasheetFault(f"row {row['name']}: bench {bench} has no source")
        figures = summary(row, values.get(row["name"], []))
        about = row.get("about", row["name"]).replace("|", "/")
        if figures is None:
            status = "pending" if row["name"] in pending else "not measured"
            lines.append(f"| {about} | | | | | {limit_text(row)} | {row.get('unit', '')} | {SOURCES[bench]} | {status} |")
            continue
        least, typical, greatest, conditions = figures
        status = verdict(row, least, greatest)
        if status.startswith("missed") and row["name"] in pending:
            status += ", pending"
        lines.append(f"| {about} | {conditions} | {number(least)} | {number(typical)} | {number(greatest)} "
                     f"| {limit_text(row)} | {row.get('unit', '')} | {SOURCES[bench]} | {status} |")
    return "\n".join(lines)


def read_pending(path):
    names = set()
    for line in Path(path).read_text().splitlines():
        key = line.split(None, 1)[0] if line.strip() else ""
        if key.count(":") == 2 and ":spec:" in key:
            names.add(key.rsplit(":", 1)[1])
    return names


def replace_block(text, name, block):
    begin, end = BEGIN.format(name=name), END.format(name=name)
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise DatasheetFault(f"the datasheet needs exactly one pair of markers for the {name} table")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return f"{head}{begin}\n{block}\n{end}{tail}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("datasheet", type=Path)
    parser.add_argument("--name", required=True, help="the table's name in its markers")
    parser.add_argument("--rows", required=True, type=Path, nargs="+", help="limits and configuration files")
    parser.add_argument("--values", required=True, type=Path, help="spec/values.csv of the run")
    parser.add_argument("--pending", required=True, type=Path)
    parser.add_argument("--run", required=True, help="words that name the run")
    args = parser.parse_args(argv)

    rows = read_rows(args.rows)
    block = (f"Figures of {args.run}.\n\n"
             + table(rows, read_values(args.values), read_pending(args.pending)))
    args.datasheet.write_text(replace_block(args.datasheet.read_text(), args.name, block))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (DatasheetFault, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
