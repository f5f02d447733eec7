import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import datasheet  # noqa: E402

ROW = {"name": "psrr_10k", "figure": "ac_loop.psrr_10k_db", "min": 38, "unit": "dB", "about": "supply rejection"}
CORNER_VALUES = [("typ", 53.7), ("slow_cold", 40.0), ("slow_hot", 42.9), ("fast_cold", 56.4)]


def write_values(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in lines))
    return path


def test_summary_takes_least_typical_greatest():
    least, typical, greatest, conditions = datasheet.summary(ROW, CORNER_VALUES)
    assert (least, typical, greatest) == (40.0, 53.7, 56.4)
    assert conditions == "every corner"


@pytest.mark.parametrize("order", [1, -1])
def test_summary_in_both_orders(order):
    least, _, greatest, _ = datasheet.summary(ROW, CORNER_VALUES[::order])
    assert (least, greatest) == (40.0, 56.4)


def test_samples_have_no_typical():
    row = dict(ROW, samples=10)
    entries = [("slow_hot sample 1", 50.0), ("slow_hot sample 2", 34.3)]
    least, typical, greatest, conditions = datasheet.summary(row, entries)
    assert (least, typical, greatest) == (34.3, None, 50.0)
    assert conditions == "10 mismatch samples at slow_hot"


def test_verdict_min_and_max():
    assert datasheet.verdict(ROW, 40.0, 56.4) == "met"
    assert datasheet.verdict(ROW, 34.3, 56.4) == "missed"
    assert datasheet.verdict({"max": 2}, 0.5, 2.5) == "missed"
    assert datasheet.verdict(dict(ROW, stretch=True, min=46), 40.0, 56.4) == "missed (goal)"
    assert datasheet.verdict({}, 1.0, 2.0) == "reported"


def test_table_marks_pending_and_missing(tmp_path):
    values = datasheet.read_values(write_values(tmp_path, ["psrr_10k,typ,53.7,dB,schematic"]))
    thd = {"name": "thd", "figure": "model.thd_db", "max": -60, "unit": "dB", "about": "THD"}
    text = datasheet.table([ROW, thd], values, pending={"thd"})
    assert "| supply rejection | typ | 53.7 | 53.7 | 53.7 | >= 38 | dB |" in text
    assert "| THD | | | | | <= -60 | dB | model | pending |" in text


def test_garbled_value_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetFault):
        datasheet.read_values(write_values(tmp_path, ["psrr_10k,typ,fast,dB,schematic"]))


def test_missing_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetFault):
        datasheet.read_values(tmp_path / "absent.csv")


def test_unknown_bench_fails():
    with pytest.raises(datasheet.DatasheetFault):
        datasheet.table([dict(ROW, figure="nobench.x")], {})


def test_markers_must_be_there_once():
    text = datasheet.BEGIN.format(name="driver") + "\nold\n" + datasheet.END.format(name="driver") + "\n"
    assert "new" in datasheet.replace_block(text, "driver", "new")
    with pytest.raises(datasheet.DatasheetFault):
        datasheet.replace_block("no markers", "driver", "new")
