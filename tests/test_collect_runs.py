import itertools
import math
import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import collect_runs as cr  # noqa: E402

RUNS = os.path.join(os.path.dirname(__file__), "cases", "runs")
SWITCHING = ["ripple-hot.txt", "ripple-cold.txt", "sample-4.txt", "sample-2.txt", "model-hot.txt", "model-cold.txt",
             "ac_loop_samples.txt", "ac_loop-hot.txt", "ac_loop-cold.txt", "static-13-hot.txt", "static-13-cold.txt"]


@pytest.fixture(autouse=True)
def in_cases(monkeypatch):
    monkeypatch.chdir(RUNS)


def report(kind, names):
    records = [cr.Record(name) for name in names]
    return (cr.crossings_report if kind == "crossings" else cr.switching_report)(records, f"make {kind}")


def prose(text):
    """The report with its wrapped paragraphs as one line."""
    return " ".join(text.split())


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
def test_switching_rejection_by_three_ways():
    text = report("switching", SWITCHING)
    assert "| hot | outp - outn | 36.0 | 35.9 / 36.1 | 39.5 | 38.0 | 3.5 MISS |" in text
    assert "| hot | outp | 41.0 | 40.8 / 41.2 | 40.2 | 44.5 | 4.3 MISS |" in text
    assert "| hot | outn | 37.0 | 36.9 / 37.1 | 36.4 | 37.5 | 1.1 |" in text
    assert "| cold | outp - outn | 46.0 | 45.8 / 46.2 | stopped | 46.5 | 0.5 |" in text
    assert "| cold | outn | 41.0 | 40.8 / 41.2 | stopped | 41.2 | 0.2 |" in text
    assert "window of 96 frames (2 periods) from 21.992 us" in prose(text)
    assert "50 mV peak at 10172.5 Hz (48 frames a period)" in prose(text)


def test_switching_samples_take_their_own_ac_loop_run():
    text = report("switching", SWITCHING)
    # Sample 4's ac_loop figures, not the plain run's 39.5, 40.2 and 36.4 dB; 2.0 dB is not above 2 dB
    assert "| hot sample 4 | outp - outn | 37.0 | 36.8 / 37.2 | 39.0 | not run | 2.0 |" in text
    assert "| hot sample 4 | outp | 40.0 | 39.9 / 40.1 | 39.4 | not run | 0.6 |" in text
    assert "| hot sample 2 | outp - outn | stopped | stopped | 38.5 | not run | none |" in text
    assert "of ac_loop's 4 samples at hot in these runs: 2 (38.50 dB) and 4 (39.00 dB)." in prose(text)
    assert "so they are not the lowest" not in prose(text)
    assert "The model is not run at the mismatch samples" in prose(text)


def test_switching_samples_that_are_not_the_lowest():
    names = [name for name in SWITCHING if name != "sample-2.txt"]
    text = report("switching", names)
    assert "samples at hot in these runs: 2 (38.50 dB)." in prose(text)
    assert "The switching runs take sample 4, so they are not the lowest." in prose(text)


def test_switching_ripple_runs():
    text = report("switching", SWITCHING)
    assert "| hot | 2 | 1.25 | 49.98 | 0.2800 | 0.6400 | 0.0021 / 0.0019 |" in text
    assert "| hot sample 2 | stopped | stopped | stopped | stopped | stopped | stopped |" in text
    assert "| cold | 1 | 1.50 | 49.98 | 0.2800 | 0.6400 | 0.0011 / 0.0312 |" in text


def test_switching_static_table_as_model_sweep_reads_it():
    import model_sweep
    text = report("switching", SWITCHING)
    assert "| hot | 13 | 0.102 | 0.7405 | 0.2712 | 0.0003 | 0.0452 |" in text
    assert "| cold | 13 | 0.102 | stopped | stopped | stopped | stopped |" in text
    assert model_sweep.switching_static(text) == {
        ("hot", 13): {"duty_p": 0.7405, "duty_n": 0.2712, "step_p": 0.0003, "step_n": 0.0452}, ("cold", 13): None}


def test_switching_misses():
    count, listed = misses(report("switching", SWITCHING))
    assert count == len(listed) == 10
    assert "- hot: the rejection of outp - outn differs by 3.5 dB among the ways (switching 36.0, ac_loop 39.5, " \
           "model 38.0 dB), more than 2 dB" in listed
    assert any(line.startswith("- hot: the rejection of outp differs by 4.3 dB") for line in listed)
    assert not any("rejection of outn" in line or "hot sample 4: the rejection" in line for line in listed)
    assert "- hot: at static code 13 leg N's largest duty step 0.0452 is above 0.01" in listed
    assert not any("leg P's largest duty step" in line for line in listed)
    assert "- hot sample 4: switching psrr 37.0 dB is below the psrr_10k_mismatch limit of 38 dB" in listed
    stopped = [line for line in listed if "sample=2.0" in line]
    assert len(stopped) == 1 and "each largest step 1.5n, 1.25n, 1n, 1.75n" in stopped[0]
    assert 'switching_1.log: doAnalyses: TRAN:  Timestep too small; time = 2.5800e-05' in stopped[0]
    assert any(line.startswith("- cold: switching_static at cold code=13.0") and "outside the run" in line for line in listed)
    # The plain run beside ac_loop's samples is the same as ac_loop-hot's, so its row is not listed twice
    assert sum("psrr_10k_stretch" in line for line in listed) == 1


def test_switching_plain_ac_loop_from_the_samples_record():
    names = [name for name in SWITCHING if name != "ac_loop-hot.txt"]
    text = report("switching", names)
    assert "| hot | outp - outn | 36.0 | 35.9 / 36.1 | 39.5 | 38.0 | 3.5 MISS |" in text
    assert sum("psrr_10k_stretch" in line for line in misses(text)[1]) == 1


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


def test_largest_difference_in_any_order():
    for values in itertools.permutations([36.0, 39.5, 38.0]):
        assert cr.largest_difference(values) == pytest.approx(3.5)
    assert cr.largest_difference([None, 41.0, math.nan, 40.2]) == pytest.approx(0.8)
    assert cr.largest_difference([None, 41.0, math.nan]) is None


def test_garbled_sample_log_gives_no_figures(tmp_path, monkeypatch):
    shutil.copytree(RUNS, tmp_path / "runs")
    monkeypatch.chdir(tmp_path / "runs")
    log = tmp_path / "runs/out-ac_loop_samples/spec/ac_loop/hot_sample_4/command.log"
    log.write_text(log.read_text().replace("psrr_10k_db = 39.0", "psrr_10k_db = 39.x"))
    text = report("switching", SWITCHING)
    assert "| hot sample 4 | outp - outn | 37.0 | 36.8 / 37.2 | stopped | not run | none |" in text
    assert any(line.startswith("- hot sample 4: ac_loop gave no figures for this sample") for line in misses(text)[1])
    # The ranking leaves the sample out as well
    assert "ac_loop's 3 samples at hot" in prose(text)


def test_sample_rows_go_to_the_mismatch_run():
    assert cr.names_point("38.5 dB (at least 38) at hot sample 2; 4 values from 38.5 to 45", "hot mismatch")
    assert cr.names_point("-1.8 mV (no limit) at hot, 3sigma of 10 samples; 2 values", "hot mismatch")
    assert not cr.names_point("38.5 dB (at least 38) at hot sample 2; 4 values", "hot")
    assert not cr.names_point("39.5 dB (at least 38) at hot", "hot mismatch")
    assert cr.names_point("39.5 dB (at least 38) at hot", "hot")
    runs, _ = cr.read_runs(cr.Record("ac_loop_samples.txt"), cr.load_config("config.toml")[0])
    rows = {run.point: [row[0] for row in run.rows] for run in runs}
    assert rows == {"hot": ["psrr_10k", "psrr_10k_stretch"], "hot mismatch": ["psrr_10k_mismatch"]}


def test_mismatch_summary_with_spread():
    run = cr.Run("ac_loop", "hot mismatch", "stage_attempts=1..3(sigma 0.707), psrr_10k_db=44.85..45.889(sigma 0.307)")
    assert run.fault is None and run.figures == {}
    assert cr.Run("ac_loop", "hot mismatch", "psrr_10k_db=44.85..45.889(sigma 0.3x)").fault is not None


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
