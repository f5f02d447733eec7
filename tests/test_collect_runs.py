import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import collect_runs as cr  # noqa: E402

RUNS = os.path.join(os.path.dirname(__file__), "cases", "runs")
SWITCHING = ["ripple-hot.txt", "ripple-cold.txt", "ac_loop-hot.txt", "ac_loop-cold.txt",
             "static-13-hot.txt", "static-13-cold.txt"]


@pytest.fixture(autouse=True)
def in_cases(monkeypatch):
    monkeypatch.chdir(RUNS)


def report(kind, names):
    records = [cr.Record(name) for name in names]
    return (cr.crossings_report if kind == "crossings" else cr.switching_report)(records, f"make {kind}")


def misses(text):
    head = text.split("Misses and stopped runs: ", 1)[1]
    count, rest = head.split("\n", 1)
    listed = [line for line in rest.split("\n\n", 1)[0].split("\n") if line.startswith("- ")]
    return int(count), listed


# CROSSINGS
def test_crossings_figures_and_marks():
    text = report("crossings", ["hot.txt", "cold.txt"])
    assert "  int1_pm_deg = 58.2\n      MISS ota_pm_int1: 58.2 deg (at least 60) at hot\n" in text
    assert "  int1_pm_deg = 71.5\n      met ota_pm_int1: 71.5 deg (at least 60) at cold\n" in text
    # Figures past signoff's printed thirty come from the run's own log
    assert "  trimax = 7.869000e-01\n" in text
    assert "  loop_pm_deg = 47.25\n" in text
    assert "Total" not in text
    assert "- hot: ss, 1.1 V, 70 C, res bcs, vlogic 1.26" in text


def test_trees_of_the_runs():
    assert "from commit 5b80106 and commit 5b80106 with uncommitted changes;" in report("crossings", ["hot.txt", "cold.txt"])
    assert "from commit 5b80106;" in report("crossings", ["hot.txt"])
    assert "from a tree that was not recorded;" in report("crossings", ["cut.txt"])


def test_stopped_run_with_its_log_line():
    text = report("crossings", ["hot.txt", "cold.txt"])
    count, listed = misses(text)
    assert count == 5 == len(listed)
    stopped = [line for line in listed if "stopped" in line]
    assert len(stopped) == 1
    assert stopped[0].startswith("- cold: ac_loop at cold stopped")
    assert "time = 4.56e-06" in stopped[0]
    assert "  STOPPED: ngspice: doAnalyses: TRAN:  Timestep too small" in text


def test_misses_keep_their_corner_in_either_order():
    for names in (["hot.txt", "cold.txt"], ["cold.txt", "hot.txt"]):
        _, listed = misses(report("crossings", names))
        assert "- hot: MISS ota_pm_int1, missed on the schematic: 58.2 deg (at least 60) at hot" in listed
        assert not any(line.startswith("- cold: MISS ota_pm_int1") for line in listed)
        assert any(line.startswith("- cold: ac_loop at cold stopped") for line in listed)


def test_rows_go_to_their_own_point():
    text = report("crossings", ["two_points.txt"])
    assert "bias_start at hot\n  ib0_ua = 1.36\n  start_us = 0.05\n      met bias_start: 0.05 us" in text
    assert "bias_start at hot tramp=1m\n  ib0_ua = 1.36\n  start_us = 2.5\n      MISS bias_start_slow: 2.5 us" in text
    _, listed = misses(text)
    assert listed == ["- hot: MISS bias_start_slow, missed on the schematic: 2.5 us (at most 2) at hot tramp=1m"]


def test_record_without_exit_status():
    _, listed = misses(report("crossings", ["cut.txt"]))
    assert listed == ["- hot: the record has no exit status, so the call was cut short"]


def test_stretch_row_is_named():
    _, listed = misses(report("crossings", ["hot.txt"]))
    assert "- hot: MISS psrr_10k_stretch (stretch), missed on the schematic: 39.5 dB (at least 46) at hot" in listed


# SWITCHING
def test_switching_tables():
    text = report("switching", SWITCHING)
    assert "| hot | 36.0 | 1.6 | 1.7 | 35.9 / 36.1 | 39.5 | 0.0021 / 0.0019 |" in text
    assert "| cold | 46.0 | 1.5 | 1.4 | 45.8 / 46.2 | stopped | 0.0011 / 0.0312 |" in text
    assert "| hot | 13 | 0.102 | 0.7405 | 0.2712 | 0.0003 | 0.0452 |" in text
    assert "| cold | 13 | 0.102 | stopped | stopped | stopped | stopped |" in text
    assert "50 mV peak at 10172.5 Hz (48 frames a period)" in text
    assert "window of 96 frames (2 periods) from 21.992 us" in text


def test_switching_limit_in_either_order(tmp_path):
    swapped = []
    for corner, other in (("hot", "cold"), ("cold", "hot")):
        with open(f"ripple-{corner}.txt") as handle:
            text = handle.read()
        path = tmp_path / f"ripple-{other}.txt"
        path.write_text(text.replace(f"--corner {corner}", f"--corner {other}")
                        .replace(f"switching_ripple {corner} ", f"switching_ripple {other} "))
        swapped.append(str(path))
    for names, low in ((["ripple-hot.txt", "ripple-cold.txt"], "hot"), (swapped, "cold")):
        _, listed = misses(report("switching", names))
        assert listed == [f"- {low}: switching psrr 36.0 dB is below the psrr_10k limit of 38 dB"]


def test_switching_misses():
    count, listed = misses(report("switching", SWITCHING))
    assert count == len(listed) == 5
    assert any(line.startswith("- cold: switching_static at cold code=13.0") and "outside the run" in line for line in listed)


# BAD INPUT
def test_record_without_command():
    with pytest.raises(cr.CollectError):
        cr.Record("garbled.txt")


def test_missing_record():
    with pytest.raises(cr.CollectError):
        cr.Record("absent.txt")


def test_truncated_run_without_log(tmp_path):
    out = str(tmp_path / "report.txt")
    assert cr.main(["crossings", "lost_log.txt", "--out", out]) == 1
    assert not os.path.exists(out)


def test_main_writes_report(tmp_path):
    out = str(tmp_path / "report.txt")
    assert cr.main(["crossings", "hot.txt", "cold.txt", "--out", out]) == 0
    with open(out) as handle:
        assert handle.read().startswith("Crossing runs\n")


def test_unexpected_bench_in_switching(tmp_path):
    out = str(tmp_path / "report.txt")
    assert cr.main(["switching", "hot.txt", "--out", out]) == 1


def test_schematic_flag_takes_no_value(tmp_path):
    record = tmp_path / "flag.txt"
    record.write_text("command: signoff sim crossings/crossings.toml ota_pm --corner slow_cold --schematic -j 1 --out x\n"
                      "tree: abc1234\nexit: 0\n")
    parsed = cr.Record(str(record))
    assert parsed.options["--schematic"] is True
    assert parsed.options["--corner"] == "slow_cold"
    assert parsed.options["--out"] == "x"


def test_option_without_value_fails(tmp_path):
    record = tmp_path / "cut.txt"
    record.write_text("command: signoff sim crossings/crossings.toml ota_pm --corner\nexit: 0\n")
    with pytest.raises(cr.CollectError):
        cr.Record(str(record))


def test_printed_twice_is_a_range_not_a_stop():
    run = cr.Run("ac_loop", "slow_cold", "trimax=0.74393..0.74424, psrr_10k_db=47.69")
    assert run.fault is None
    assert "trimax" not in run.figures
    assert run.figures["psrr_10k_db"] == "47.69"


def test_garbled_summary_is_a_stop():
    run = cr.Run("ac_loop", "slow_cold", "trimax=0.74393...0.74424, psrr_10k_db=47.69")
    assert run.fault is not None


def test_figures_of_a_command_bench(tmp_path):
    (tmp_path / "command.log").write_text("switching_attempts = 2\npsrr_10k_db = 40.0152\n")
    assert cr.log_figures(str(tmp_path)) == {"switching_attempts": "2", "psrr_10k_db": "40.0152"}
    (tmp_path / "switching_1.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 1.2e-05\n")
    assert cr.stop_lines(str(tmp_path))[0].startswith("switching_1.log: doAnalyses: TRAN:  Timestep too small")


def test_run_with_neither_log_fails(tmp_path):
    with pytest.raises(cr.CollectError):
        cr.log_figures(str(tmp_path))


# RECORD FILES
def test_record_file_parts(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("command: python3 scripts/model.py --corner typ\ntree: abc123\nthd_db = -84.5\n\nexit: 3\n\n")
    record = cr.read_record_file(str(path))
    assert record == {"command": "python3 scripts/model.py --corner typ", "tree": "abc123", "exit": 3,
                      "lines": ["thd_db = -84.5", ""]}


def test_record_file_cut_short_has_no_exit(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("command: signoff sim x.toml tran --corner typ\npower_uw = 227.8\nexit: three\n")
    record = cr.read_record_file(str(path))
    assert record["exit"] is None and record["tree"] is None
    assert record["lines"] == ["power_uw = 227.8", "exit: three"]


def test_record_file_missing_or_headless_fails(tmp_path):
    with pytest.raises(cr.CollectError):
        cr.read_record_file(str(tmp_path / "absent.txt"))
    path = tmp_path / "run.txt"
    path.write_text("thd_db = -84.5\nexit: 0\n")
    with pytest.raises(cr.CollectError):
        cr.read_record_file(str(path))
