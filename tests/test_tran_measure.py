import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
sys.path.insert(0, os.path.dirname(__file__))
from synthetic import pulses, pwl  # noqa: E402
import tran_measure as tm  # noqa: E402

T = tm.FRAME
NS = 1e-9
CASES = os.path.join(os.path.dirname(__file__), "cases")

# The synthetic runs release the loop at 1 us (6 us held), so the old fixed timeline holds for them
HOLD = 1.0e-6
FIRST_BOTTOM = HOLD + 1.536e-6
STEP_AT = FIRST_BOTTOM + 2 * T
HELD_HOLD = 6.056e-6
HELD_FIRST_BOTTOM = HELD_HOLD + 1.536e-6


# SYNTHETIC WAVEFORMS
def gate(on_intervals, high=1.2):
    # Crosses the 0.3 V threshold exactly at each given time
    points = [(0.0, 0.0)]
    for on, off in on_intervals:
        points += [(on - 0.025 * NS, 0.0), (on + 0.075 * NS, high), (off - 0.075 * NS, high), (off + 0.025 * NS, 0.0)]
    return pwl(points)


def leg_pulses(skip_frames=0, extra=None, duty=None, first_bottom=FIRST_BOTTOM, frames=10, stop=20.4e-6):
    # One pulse centred on each bottom turning point, of duty 1/2 unless duty maps a frame to another
    duty = duty or {}
    bottoms = [first_bottom + k * T for k in range(skip_frames, frames)]
    intervals = [(b - duty.get(k + skip_frames, 0.5) * T / 2, b + duty.get(k + skip_frames, 0.5) * T / 2)
                 for k, b in enumerate(bottoms)]
    intervals = [(rise, fall) for rise, fall in intervals if fall < stop]
    if extra:
        intervals.append(extra)
        intervals.sort()
    return intervals


def spikes(base, peaks, width=1 * NS):
    # Adds triangular spikes of the given height above the base waveform at the given times
    function, breaks = base

    def value(t):
        extra = sum(height * max(0.0, 1 - abs(t - at) / (width / 2)) for at, height in peaks)
        return function(t) + extra
    return value, list(breaks) + [at + d for at, _ in peaks for d in (-width / 2, 0, width / 2)]


def write_case(path, skip_p=0, glitch_n=None, dead_p=(2 * NS, 3 * NS), dead_n=(4 * NS, 5 * NS),
               shift=-0.09, shift_at=STEP_AT + 3e-6, stop=20e-6, drop=None, garble=False,
               duty_p=None, duty_n=None, spike_p=(), spike_n=(), current=None, held=False, held_n=None,
               hold=None, step_source=STEP_AT - 0.632e-6, hold_edges=None):
    hold = hold if hold is not None else (HELD_HOLD if held else HOLD)
    first_bottom = hold + 1.536e-6
    out_p = leg_pulses(skip_p, None, duty_p, first_bottom, stop=stop + 0.4e-6)
    out_n = leg_pulses(0, glitch_n, duty_n, first_bottom, stop=stop + 0.4e-6)
    if held_n:
        out_n = sorted(out_n + [held_n])
    columns = {}
    breaks = set()

    def add(name, function_and_breaks):
        function, points = function_and_breaks
        columns[name] = function
        breaks.update(points)

    base_p, points_p = spikes(pulses(out_p), spike_p)
    breaks.update(points_p)
    add("v(outn)", spikes(pulses(out_n), spike_n))
    columns["v(outp)"] = lambda t: base_p(t) + (shift if t >= shift_at else 0.0)
    breaks.update([shift_at - 1e-12, shift_at])
    add("v(pvdd)", pwl([(0.0, 0.0), (tm.RAMP_END, 1.2)]))
    add("v(vbat)", pwl([(0.0, 0.0), (tm.RAMP_END, 1.2)]))
    add("v(vlog_driver)", pwl([(0.0, 1.2), (1.0, 1.2)]))
    add("i(vmeas_logic)", pwl([(0.0, 10e-6), (1.0, 10e-6)]))
    add("i(vmeas)", current or pwl([(0.0, 150e-6), (1.0, 150e-6)]))
    add("i(lrec)", pwl([(0.0, 0.0), (1.0, 0.0)]))
    for leg, intervals, (dead_rise, dead_fall) in (("xhp", out_p, dead_p), ("xhn", out_n, dead_n)):
        # PMOS on from each rising edge to dead_fall before the falling edge, NMOS on in between
        pmos_on = [(rise, fall - dead_fall) for rise, fall in intervals]
        nmos_on = []
        previous = tm.RAMP_END - 0.5e-6
        for rise, fall in intervals:
            nmos_on.append((previous, rise - dead_rise))
            previous = fall
        nmos_on.append((previous, 20.5e-6))
        nmos_on = [(on, off) for on, off in nmos_on if off > on]
        pmos_vgs, points = gate(pmos_on)
        columns[f"v(xdrv.{leg}.xleg.pgate)"] = lambda t, f=pmos_vgs: 1.2 - f(t)
        breaks.update(points)
        add(f"v(xdrv.{leg}.xleg.ngate)", gate(nmos_on))
    add("v(xdrv.xhp.v1)", pwl([(0.0, 0.6), (STEP_AT - 1.5e-6, 0.54), (STEP_AT - 0.5e-6, 0.66), (20e-6, 0.6)]))
    add("v(xdrv.xhn.v1)", pwl([(0.0, 0.6), (STEP_AT - 1.5e-6, 0.5), (STEP_AT - 0.5e-6, 0.7), (20e-6, 0.6)]))

    # Sequence: each registered output crosses half the rail 0.3 ns after its clock edge
    add("v(en_a)", pwl([(0.0, 1.2), (1.0, 1.2)]))
    add("v(bias_en)", pulses([(hold - 1.024e-6 + 0.3 * NS, 1.0)]))
    add("v(hold_n)", pulses(hold_edges or [(hold + 0.3 * NS, 1.0)]))
    add("v(ready)", pulses([(first_bottom + T + 0.3 * NS, 1.0)]))
    add("v(s3_a)", pulses([(step_source, 1.0)], edge=0.2 * NS))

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
    glitch = (FIRST_BOTTOM + 4 * T + 0.45 * T, FIRST_BOTTOM + 4 * T + 0.47 * T)
    result = figures(tmp_path, glitch_n=glitch)
    assert result["extra_edges"] == 2
    assert result["start_us"] == pytest.approx(1.512, abs=1e-6)


# SEQUENCE
def test_timeline_follows_hold_release(tmp_path):
    # hold_n rising 1.056 us later moves every frame, and the step source with it
    late = HOLD + 1.056e-6
    path = write_case(str(tmp_path / "tran.dat"), hold=late, step_source=STEP_AT + 1.056e-6 - 0.632e-6,
                      shift_at=STEP_AT + 1.056e-6 + 3e-6)
    result = tm.measure(tm.read_waveform(path), vlogic=1.2)
    assert result["hold_release_us"] == pytest.approx(2.056, abs=1e-9)
    assert result["step_at_us"] == pytest.approx(7.688, abs=1e-9)
    assert result["start_us"] == pytest.approx(2.568, abs=1e-6)
    assert result["settled_start_us"] == pytest.approx(2.568, abs=1e-6)
    assert result["step_ratio"] == pytest.approx(1.0, abs=0.01)


def test_step_taken_at_the_next_bottom(tmp_path):
    assert figures(tmp_path, step_source=STEP_AT - 20e-9)["step_at_us"] == pytest.approx(6.632, abs=1e-9)
    assert figures(tmp_path, step_source=STEP_AT - 2.0e-6)["step_at_us"] == pytest.approx(6.632, abs=1e-9)


def test_step_before_ready_fails(tmp_path):
    with pytest.raises(tm.MeasureError):
        figures(tmp_path, step_source=FIRST_BOTTOM + T - 0.1e-6)


@pytest.mark.parametrize("edges", [[(HOLD + 5.3e-9, 1.0)], [(HOLD + 0.3e-9, 8e-6)], [(HOLD + 0.3e-9, 2e-6), (3e-6, 1.0)]])
def test_hold_off_the_clock_or_falling_fails(tmp_path, edges):
    with pytest.raises(tm.MeasureError):
        figures(tmp_path, hold_edges=edges)


# FRAME DUTY, POWER AND SWITCH VOLTAGE
def test_idle_figures(tmp_path):
    result = figures(tmp_path)
    assert result["settled_start_us"] == pytest.approx(1.512, abs=1e-6)
    assert result["idle_frames_after_settle"] == 2
    assert result["duty_moves"] == 0
    assert result["duty_p"] == pytest.approx(0.5, abs=1e-3)
    assert result["duty_n"] == pytest.approx(0.5, abs=1e-3)
    # 150 uA from the battery and 10 uA from the logic rail, both at 1.2 V
    assert result["power_uw"] == pytest.approx(192.0, abs=0.01)
    assert result["power_from_us"] == pytest.approx(1.512, abs=1e-6)
    assert result["power_to_us"] == pytest.approx(5.608, abs=1e-6)
    # The step shift takes outp 0.09 V below ground
    assert result["switch_peak_v"] == pytest.approx(1.29, abs=1e-3)


def test_frame_duty_known_answer(tmp_path):
    result = figures(tmp_path, duty_p={1: 0.25}, duty_n={1: 0.75})
    assert result["duty_p"] == pytest.approx(0.25, abs=1e-3)
    assert result["duty_n"] == pytest.approx(0.75, abs=1e-3)


@pytest.mark.parametrize("leg", ["p", "n"])
def test_late_settling_in_either_leg(tmp_path, leg):
    result = figures(tmp_path, **{f"duty_{leg}": {0: 0.52}})
    assert result["settled_start_us"] == pytest.approx(1.512 + 2.048, abs=1e-6)
    assert result["idle_frames_after_settle"] == 1
    assert result["power_from_us"] == pytest.approx(1.512 + 2.048, abs=1e-6)


def test_settling_band_is_one_percent(tmp_path):
    assert figures(tmp_path, duty_p={0: 0.508})["settled_start_us"] == pytest.approx(1.512, abs=1e-6)
    assert figures(tmp_path, duty_p={0: 0.485})["settled_start_us"] == pytest.approx(3.560, abs=1e-6)


@pytest.mark.parametrize("leg", ["p", "n"])
def test_duty_moves_in_the_last_frames(tmp_path, leg):
    # Frame 7 is one of the last four: it moves in, and frame 8 moves back
    result = figures(tmp_path, **{f"duty_{leg}": {7: 0.53}})
    assert result["duty_moves"] == 2


def test_duty_moves_ignore_small_steps_and_the_step_response(tmp_path):
    assert figures(tmp_path, duty_p={7: 0.505})["duty_moves"] == 0
    assert figures(tmp_path, duty_p={3: 0.6})["duty_moves"] == 0


def test_power_window_follows_settled_start(tmp_path):
    # 300 uA before the first frame, 200 uA in it, 1 mA from 6.0 us (after the last idle frame)
    current = pwl([(0.0, 300e-6), (1.512e-6, 300e-6), (1.513e-6, 200e-6), (3.559e-6, 200e-6),
                   (3.561e-6, 150e-6), (5.9e-6, 150e-6), (6.0e-6, 1e-3), (20e-6, 1e-3)])
    early = figures(tmp_path, current=current)
    late = figures(tmp_path, current=current, duty_n={0: 0.45})
    assert early["power_uw"] == pytest.approx(12 + 1.2 * 175, abs=0.2)
    assert late["power_uw"] == pytest.approx(12 + 1.2 * 150, abs=0.2)


def test_switch_peak_in_either_leg(tmp_path):
    high = FIRST_BOTTOM + 2 * T
    low = FIRST_BOTTOM + 2 * T + T / 2
    # 0.46 V above pvdd puts 1.66 V across the NMOS, 0.5 V below ground puts 1.7 V across the PMOS
    first = figures(tmp_path, spike_p=[(high, 0.46)], spike_n=[(low, -0.5)])
    second = figures(tmp_path, spike_p=[(low, -0.5)], spike_n=[(high, 0.46)])
    assert first["switch_peak_v"] == pytest.approx(1.7, abs=2e-3)
    assert second["switch_peak_v"] == pytest.approx(1.7, abs=2e-3)
    assert figures(tmp_path, spike_n=[(high, 0.46)])["switch_peak_v"] == pytest.approx(1.66, abs=2e-3)


# RESET HELD
def held_figures(tmp_path, **kwargs):
    kwargs.setdefault("stop", 20e-6)
    path = write_case(str(tmp_path / "tran_reset.dat"), held=True, shift=0.0, **kwargs)
    return tm.measure_reset_held(tm.read_waveform(path))


def test_held_known_waveform(tmp_path):
    result = held_figures(tmp_path)
    assert result["held_edges"] == 0
    assert result["held_peak_ma"] == pytest.approx(0.0, abs=1e-9)
    # The bias wait puts hold release 1.056 us after reset release, and the first top 0.512 us later
    assert result["hold_release_us"] == pytest.approx(1.056, abs=1e-6)
    assert result["start_us"] == pytest.approx(1.568, abs=1e-6)
    assert result["settled_start_us"] == pytest.approx(1.568, abs=1e-6)
    assert result["duty_moves"] == 0
    assert result["extra_edges"] == 0
    assert result["held_power_uw"] == pytest.approx(192.0, abs=0.01)


def test_held_glitch_and_stuck_leg(tmp_path):
    assert held_figures(tmp_path, held_n=(3.0e-6, 3.1e-6))["held_edges"] == 2
    # After reset release, while the bias starts and hold_n is still low
    assert held_figures(tmp_path, held_n=(5.5e-6, 5.6e-6))["held_edges"] == 2
    # High from before the count begins until after hold release: one edge while held
    assert held_figures(tmp_path, held_n=(0.45e-6, 6.5e-6))["held_edges"] == 1


@pytest.mark.parametrize("leg", ["p", "n"])
def test_held_late_settling_in_either_leg(tmp_path, leg):
    result = held_figures(tmp_path, **{f"duty_{leg}": {0: 0.6, 1: 0.53}})
    assert result["settled_start_us"] == pytest.approx(1.568 + 2 * 2.048, abs=1e-6)
    assert result["duty_moves"] == 0


def test_held_slow_drift(tmp_path):
    # Each frame moves 0.008 toward the last one, inside the band from frame to frame
    drift = {k: 0.5 - 0.008 * (5 - k) for k in range(6)}
    result = held_figures(tmp_path, duty_p=drift, duty_n=drift)
    assert result["settled_start_us"] == pytest.approx(1.568 + 4 * 2.048, abs=1e-6)
    assert result["duty_moves"] == 0


def test_held_short_run(tmp_path):
    # Six whole frames after hold release end at 18.856 us
    assert held_figures(tmp_path, stop=18.9e-6)["duty_moves"] == 0
    with pytest.raises(tm.MeasureError):
        held_figures(tmp_path, stop=18.8e-6)
    with pytest.raises(tm.MeasureError):
        held_figures(tmp_path, stop=13.8e-6)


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
    for name in ("start_us", "extra_edges", "dead_time_ns", "step_ratio", "step_settle_us",
                 "settled_start_us", "idle_frames_after_settle", "duty_moves", "power_uw", "power_from_us", "power_to_us", "switch_peak_v"):
        assert f"{name} = " in printed


def test_main_reset_held(tmp_path, capsys):
    path = write_case(str(tmp_path / "tran_reset.dat"), held=True, shift=0.0, stop=20e-6)
    assert tm.main(["--reset-held", "--data", path]) == 0
    printed = capsys.readouterr().out
    for name in ("held_edges", "settled_start_us", "duty_moves", "switch_peak_v"):
        assert f"{name} = " in printed


def test_reset_held_hold_before_release_fails(tmp_path):
    with pytest.raises(tm.MeasureError):
        held_figures(tmp_path, hold=4.5e-6)


def test_missing_sequence_column(tmp_path):
    path = write_case(str(tmp_path / "tran.dat"), drop="v(hold_n)")
    assert tm.main(["--data", path, "--vlogic", "1.2"]) == 1


def test_reset_held_missing_power_column(tmp_path):
    path = write_case(str(tmp_path / "tran_reset.dat"), held=True, shift=0.0, stop=20e-6, drop="i(vmeas)")
    assert tm.main(["--reset-held", "--data", path]) == 1


def test_main_without_vlogic(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VLOGIC", raising=False)
    path = write_case(str(tmp_path / "tran.dat"))
    assert tm.main(["--data", path]) == 1
