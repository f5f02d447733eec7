import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import tran_measure as tm  # noqa: E402

T = tm.FRAME
NS = 1e-9
CASES = os.path.join(os.path.dirname(__file__), "cases")


# SYNTHETIC WAVEFORMS
def pwl(points):
    points = sorted(points)

    def value(t):
        if t <= points[0][0]:
            return points[0][1]
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= t <= t1:
                return v0 if t1 == t0 else v0 + (v1 - v0) * (t - t0) / (t1 - t0)
        return points[-1][1]
    return value, [p[0] for p in points]


def pulses(intervals, high=1.2, edge=2 * NS):
    points = [(0.0, 0.0)]
    for rise, fall in intervals:
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, high), (fall - edge / 2, high), (fall + edge / 2, 0.0)]
    return pwl(points)


def gate(on_intervals, high=1.2):
    # Crosses the 0.3 V threshold exactly at each given time
    points = [(0.0, 0.0)]
    for on, off in on_intervals:
        points += [(on - 0.025 * NS, 0.0), (on + 0.075 * NS, high), (off - 0.075 * NS, high), (off + 0.025 * NS, 0.0)]
    return pwl(points)


def leg_pulses(skip_frames=0, extra=None):
    bottoms = [tm.FIRST_BOTTOM + k * T for k in range(skip_frames, 10)]
    intervals = [(b - T / 4, b + T / 4) for b in bottoms if b + T / 4 < 20.4e-6]
    if extra:
        intervals.append(extra)
        intervals.sort()
    return intervals


def write_case(path, skip_p=0, glitch_n=None, dead_p=(2 * NS, 3 * NS), dead_n=(4 * NS, 5 * NS),
               shift=-0.09, shift_at=tm.STEP_AT + 3e-6, stop=20e-6, drop=None, garble=False):
    out_p = leg_pulses(skip_p)
    out_n = leg_pulses(0, glitch_n)
    columns = {}
    breaks = set()

    def add(name, function_and_breaks):
        function, points = function_and_breaks
        columns[name] = function
        breaks.update(points)

    base_p, _ = pulses(out_p)
    add("v(outn)", pulses(out_n))
    columns["v(outp)"] = lambda t: base_p(t) + (shift if t >= shift_at else 0.0)
    breaks.update([shift_at - 1e-12, shift_at])
    add("v(pvdd)", pwl([(0.0, 0.0), (tm.RAMP_END, 1.2)]))
    for leg, intervals, (dead_rise, dead_fall) in (("xhp", out_p, dead_p), ("xhn", out_n, dead_n)):
        # PMOS on from each rising edge to dead_fall before the falling edge, NMOS on in between
        pmos_on = [(rise, fall - dead_fall) for rise, fall in intervals]
        nmos_on = []
        previous = tm.RAMP_END - 0.5e-6
        for rise, fall in intervals:
            nmos_on.append((previous, rise - dead_rise))
            previous = fall
        nmos_on.append((previous, 20.5e-6))
        pmos_vgs, points = gate(pmos_on)
        columns[f"v(xdrv.{leg}.xleg.pgate)"] = lambda t, f=pmos_vgs: 1.2 - f(t)
        breaks.update(points)
        add(f"v(xdrv.{leg}.xleg.ngate)", gate(nmos_on))
    add("v(xdrv.xhp.v1)", pwl([(0.0, 0.6), (tm.STEP_AT - 1.5e-6, 0.54), (tm.STEP_AT - 0.5e-6, 0.66), (20e-6, 0.6)]))
    add("v(xdrv.xhn.v1)", pwl([(0.0, 0.6), (tm.STEP_AT - 1.5e-6, 0.5), (tm.STEP_AT - 0.5e-6, 0.7), (20e-6, 0.6)]))

    grid = set(k * 5 * NS for k in range(int(stop / (5 * NS)) + 1))
    times = sorted(t for t in grid | breaks if 0 <= t <= stop)
    names = [c for c in tm.COLUMNS if c != "time" and c != drop]
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + names) + "\n")
        for k, t in enumerate(times):
            row = [f"{t:.12e}"] + [f"{columns[n](t):.9e}" for n in names]
            if garble and k == len(times) // 2:
                row[3] = "nan?"
            handle.write(" ".join(row) + "\n")
    return path


def figures(tmp_path, **kwargs):
    path = write_case(str(tmp_path / "tran.dat"), **kwargs)
    return tm.measure(tm.read_waveform(path), vlogic=1.2)


# KNOWN ANSWERS
def test_known_waveform(tmp_path):
    result = figures(tmp_path)
    assert result["start_us"] == pytest.approx(1.512, abs=1e-6)
    assert result["extra_edges"] == 0
    assert result["dead_time_ns"] == pytest.approx(2.0, abs=0.01)
    assert result["step_ratio"] == pytest.approx(1.0, abs=0.01)
    # A clean step 3 us after the sample leaves the one-frame window 0.45 frame later
    assert result["step_settle_us"] == pytest.approx(3.0 + 0.45 * 2.048, abs=0.02)
    assert result["ripple_p_mv"] == pytest.approx(120, abs=0.5)
    assert result["ripple_n_mv"] == pytest.approx(200, abs=0.5)


def test_worst_dead_time_in_either_leg(tmp_path):
    first = figures(tmp_path, dead_p=(6 * NS, 1.5 * NS), dead_n=(4 * NS, 5 * NS))
    second = figures(tmp_path, dead_p=(4 * NS, 5 * NS), dead_n=(6 * NS, 1.5 * NS))
    assert first["dead_time_ns"] == pytest.approx(1.5, abs=0.01)
    assert second["dead_time_ns"] == pytest.approx(1.5, abs=0.01)


def test_overlap_is_negative(tmp_path):
    result = figures(tmp_path, dead_p=(-1 * NS, 3 * NS))
    assert result["dead_time_ns"] == pytest.approx(-1.0, abs=0.01)


def test_step_sign(tmp_path):
    result = figures(tmp_path, shift=+0.09)
    assert result["step_ratio"] == pytest.approx(-1.0, abs=0.01)


def test_half_step(tmp_path):
    result = figures(tmp_path, shift=-0.045)
    assert result["step_ratio"] == pytest.approx(0.5, abs=0.01)


def test_late_start(tmp_path):
    result = figures(tmp_path, skip_p=2)
    assert result["start_us"] == pytest.approx(1.512 + 2 * 2.048, abs=1e-6)


def test_glitch_counts_two_edges(tmp_path):
    glitch = (tm.FIRST_BOTTOM + 4 * T + 0.45 * T, tm.FIRST_BOTTOM + 4 * T + 0.47 * T)
    result = figures(tmp_path, glitch_n=glitch)
    assert result["extra_edges"] == 2
    assert result["start_us"] == pytest.approx(1.512, abs=1e-6)


# BAD INPUT
def test_missing_file(tmp_path):
    with pytest.raises(tm.MeasureError):
        tm.read_waveform(str(tmp_path / "absent.dat"))


def test_missing_column(tmp_path):
    path = write_case(str(tmp_path / "tran.dat"), drop="v(xdrv.xhn.xleg.ngate)")
    with pytest.raises(tm.MeasureError):
        tm.read_waveform(path)


def test_garbled_number(tmp_path):
    path = write_case(str(tmp_path / "tran.dat"), garble=True)
    with pytest.raises(tm.MeasureError):
        tm.read_waveform(path)


def test_short_run(tmp_path):
    with pytest.raises(tm.MeasureError):
        figures(tmp_path, stop=9e-6)


def test_empty_and_truncated_case_files():
    for name in ("tran_empty.dat", "tran_truncated.dat"):
        assert tm.main(["--data", os.path.join(CASES, name), "--vlogic", "1.2"]) == 1


def test_main_prints_figures(tmp_path, capsys):
    path = write_case(str(tmp_path / "tran.dat"))
    assert tm.main(["--data", path, "--vlogic", "1.2"]) == 0
    printed = capsys.readouterr().out
    for name in ("start_us", "extra_edges", "dead_time_ns", "step_ratio", "step_settle_us"):
        assert f"{name} = " in printed


def test_main_without_vlogic(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VLOGIC", raising=False)
    path = write_case(str(tmp_path / "tran.dat"))
    assert tm.main(["--data", path]) == 1
