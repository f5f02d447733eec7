import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
sys.path.insert(0, os.path.dirname(__file__))
from synthetic import pwl, pulses as _pulses  # noqa: E402
import enable_measure as em  # noqa: E402

T = em.FRAME
NS = 1e-9
US = 1e-6
CASES = os.path.join(os.path.dirname(__file__), "cases")

# The sequence of benches/enable.sp with N_BIAS at 128; each registered output crosses half the
# rail 0.3 ns after its clock edge
EN_ON, EN_OFF = 1.5 * US, 9.2 * US
BIAS_ON, HOLD_ON = 1.520 * US, 2.544 * US
READY_ON, READY_OFF = 6.128 * US, 9.224 * US
HOLD_OFF, BIAS_OFF = 12.272 * US, 14.320 * US
FIRST_TOP = HOLD_ON + 64 * 8 * NS
FIRST_BOTTOM = HOLD_ON + 192 * 8 * NS
LATE = 0.3 * NS
HELD = {"v(xdrv.xhp.v1)": 0.55, "v(xdrv.xhn.v1)": 0.55, "v(xdrv.xhp.v2)": 0.6, "v(xdrv.xhn.v2)": 0.6,
        "v(xdrv.tri)": 0.6}


def pulses(intervals, high=1.2, edge=1 * NS):
    return _pulses(intervals, high, edge)


def leg(duty=None, skip=0, stop_delay=10 * NS, extra=()):
    """Pulses centred on each bottom turning point while released, the one at hold_n's fall cut
    short there; duty maps a frame to its duty, 0.44 otherwise."""
    duty = duty or {}
    intervals = []
    k = skip
    while True:
        bottom = FIRST_BOTTOM + k * T
        width = duty.get(k, 0.44) * T
        if bottom >= HOLD_OFF:
            intervals.append((bottom - width / 2, HOLD_OFF + stop_delay))
            break
        intervals.append((bottom - width / 2, bottom + width / 2))
        k += 1
    return sorted(intervals + list(extra))


def settling(held, delay, away=0.1):
    """Off at zero, away from the held value until delay after bias_en rises, then held; it drifts to
    zero after bias_en falls and is still from 16 us."""
    return pwl([(0.0, 0.0), (BIAS_ON, 0.0), (BIAS_ON + 1 * NS, held + away), (BIAS_ON + delay - 1 * NS, held + away),
                (BIAS_ON + delay, held), (BIAS_OFF, held), (16 * US, 0.02), (20 * US, 0.02)])


def write_case(path, ota_delay=0.4 * US, bias_delay=0.3 * US, leg_p=None, leg_n=None, hold_on=HOLD_ON,
               en=((EN_ON, EN_OFF),), current_drop=15.9 * US, drift_to_end=False, drop=None, garble=False,
               stop=20 * US):
    columns = {}
    breaks = set()

    def add(name, function_and_breaks):
        function, points = function_and_breaks
        columns[name] = function
        breaks.update(points)

    add("v(outp)", pulses(leg_p if leg_p is not None else leg()))
    add("v(outn)", pulses(leg_n if leg_n is not None else leg()))
    add("v(pvdd)", pwl([(0.0, 0.0), (1 * US, 1.2)]))
    add("v(vlog_driver)", pwl([(0.0, 1.2), (1.0, 1.2)]))
    # 200 uA while biased, 5 uA after bias_en falls, 0.4 uA from current_drop; 8 uA of logic rail while
    # biased, 6 uA in off
    add("ibattery", pwl([(0.0, 0.4e-6), (BIAS_ON, 0.4e-6), (BIAS_ON + 1 * NS, 200e-6), (BIAS_OFF, 200e-6),
                         (BIAS_OFF + 1 * NS, 5e-6), (current_drop - 1 * NS, 5e-6), (current_drop, 0.4e-6),
                         (20 * US, 0.4e-6)]))
    add("i(vmeas_logic)", pwl([(0.0, 6e-6), (BIAS_ON, 6e-6), (BIAS_ON + 1 * NS, 8e-6), (BIAS_OFF, 8e-6),
                               (BIAS_OFF + 1 * NS, 6e-6), (20 * US, 6e-6)]))
    add("v(en_a)", pulses(list(en), edge=0.2 * NS))
    add("v(bias_en)", pulses([(BIAS_ON + LATE, BIAS_OFF + LATE)], edge=0.2 * NS))
    add("v(hold_n)", pulses([(hold_on + LATE, HOLD_OFF + LATE)], edge=0.2 * NS))
    add("v(ready)", pulses([(READY_ON + LATE, READY_OFF + LATE)], edge=0.2 * NS))
    for column, held in HELD.items():
        function, points = settling(held, ota_delay)
        if drift_to_end and column == "v(xdrv.tri)":
            function, points = pwl([(0.0, 0.0), (BIAS_ON, 0.0), (BIAS_ON + ota_delay, held), (BIAS_OFF, held),
                                    (20 * US, held - 0.3)])
        add(column, (function, points))
    for k in range(7):
        add(f"ib{k}", settling(1e-6, bias_delay, away=0.2e-6))

    grid = set(k * 5 * NS for k in range(int(stop / (5 * NS)) + 1))
    times = sorted(t for t in grid | breaks if 0 <= t <= stop)
    names = [c for c in em.COLUMNS if c != "time" and c != drop]
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + names) + "\n")
        for k, t in enumerate(times):
            row = [f"{t:.12e}"] + [f"{columns[n](t):.9e}" for n in names]
            if garble and k == len(times) // 2:
                row[4] = "1.0e-6x"
            handle.write(" ".join(row) + "\n")
    return path


def figures(tmp_path, **kwargs):
    path = write_case(str(tmp_path / "enable.dat"), **kwargs)
    return em.measure(em.tm.read_waveform(path, em.COLUMNS))


# KNOWN ANSWERS
def test_known_sequence(tmp_path):
    result = figures(tmp_path)
    assert result["bias_on_us"] == pytest.approx(1.520, abs=1e-9)
    assert result["hold_on_us"] == pytest.approx(2.544, abs=1e-9)
    assert result["hold_off_us"] == pytest.approx(12.272, abs=1e-9)
    assert result["bias_off_us"] == pytest.approx(14.320, abs=1e-9)
    assert result["bias_wait_us"] == pytest.approx(1.024, abs=1e-9)
    # The OTA outputs are 0.1 V away until 0.4 us, the currents 20 % away until 0.3 us
    assert result["ota_settle_us"] == pytest.approx(0.4, abs=2e-3)
    assert result["bias_current_settle_us"] == pytest.approx(0.3, abs=2e-3)
    assert result["bias_settle_us"] == pytest.approx(0.4, abs=2e-3)
    assert result["bias_wait_margin"] == pytest.approx(1.024 / 0.4, rel=0.01)
    assert result["hold_edges"] == 0
    assert result["first_edge_frames"] == 0
    assert result["stop_skew_ns"] == pytest.approx(0.0, abs=0.01)
    assert result["switch_peak_v"] == pytest.approx(1.2, abs=1e-6)
    assert result["idle_frames"] == 4
    assert result["settled_start_us"] == pytest.approx(0.512, abs=1e-6)
    assert result["duty_p"] == pytest.approx(0.44, abs=1e-3)
    assert result["off_from_us"] == pytest.approx(16.0, abs=0.01)
    assert result["off_current_ua"] == pytest.approx(0.4, abs=1e-3)
    assert result["off_logic_current_ua"] == pytest.approx(6.0, abs=1e-3)


def test_worst_settling_in_either_group(tmp_path):
    ota_late = figures(tmp_path, ota_delay=0.7 * US, bias_delay=0.2 * US)
    bias_late = figures(tmp_path, ota_delay=0.2 * US, bias_delay=0.7 * US)
    assert ota_late["bias_settle_us"] == pytest.approx(0.7, abs=2e-3)
    assert bias_late["bias_settle_us"] == pytest.approx(0.7, abs=2e-3)
    assert bias_late["ota_settle_us"] == pytest.approx(0.2, abs=2e-3)


def test_ota_band_is_five_millivolts(tmp_path):
    # 4 mV away from 0.4 to 0.9 us after bias_en stays inside the band, 6 mV does not
    data = em.tm.read_waveform(write_case(str(tmp_path / "enable.dat")), em.COLUMNS)
    for offset, expected in ((4e-3, 0.4), (6e-3, 0.9)):
        shifted = dict(data)
        shifted["v(xdrv.xhn.v2)"] = [v + (offset if BIAS_ON + 0.4 * US <= t < BIAS_ON + 0.9 * US else 0.0)
                                     for t, v in zip(data["time"], data["v(xdrv.xhn.v2)"])]
        assert em.measure(shifted)["ota_settle_us"] == pytest.approx(expected, abs=6e-3)


@pytest.mark.parametrize("glitch", [(2.0 * US, 2.1 * US), (13.0 * US, 13.1 * US)])
def test_edges_while_held(tmp_path, glitch):
    # During bias, and after hold_n has fallen; the stop's own fall does not count
    assert figures(tmp_path, leg_n=leg(extra=[glitch]))["hold_edges"] == 2


def test_stuck_leg_while_held(tmp_path):
    # High from before the supply's half until after hold release: one edge while held
    assert figures(tmp_path, leg_p=leg(extra=[(0.45 * US, 3.0 * US)]))["hold_edges"] == 1


@pytest.mark.parametrize("late", ["p", "n"])
def test_first_edge_a_frame_late_in_either_leg(tmp_path, late):
    result = figures(tmp_path, **{f"leg_{late}": leg(skip=1)})
    assert result["first_edge_frames"] == 1
    assert result["first_edge_skew_ns"] == pytest.approx(2048, abs=1)


@pytest.mark.parametrize("late", ["p", "n"])
def test_stop_skew_in_either_leg(tmp_path, late):
    result = figures(tmp_path, **{f"leg_{late}": leg(stop_delay=22 * NS)})
    assert result["stop_skew_ns"] == pytest.approx(12.0, abs=0.05)


@pytest.mark.parametrize("which", ["p", "n"])
def test_late_settling_in_either_leg(tmp_path, which):
    result = figures(tmp_path, **{f"leg_{which}": leg(duty={0: 0.46, 1: 0.452})})
    assert result["settled_start_us"] == pytest.approx(0.512 + 2 * 2.048, abs=1e-6)


def test_off_window_follows_the_outputs(tmp_path):
    # integ1's output moves until 18 us and the current falls at 17.9 us: from 16 us the average
    # would read 2.6 uA
    data = em.tm.read_waveform(write_case(str(tmp_path / "enable.dat"), current_drop=17.9 * US), em.COLUMNS)
    data["v(xdrv.xhp.v1)"] = [v + (0.1 if t < 18 * US else 0.0) for t, v in zip(data["time"], data["v(xdrv.xhp.v1)"])]
    result = em.measure(data)
    assert result["off_from_us"] == pytest.approx(18.0, abs=0.01)
    assert result["off_current_ua"] == pytest.approx(0.4, abs=1e-3)


def test_integ2_discharge_does_not_hold_off_the_window(tmp_path):
    # integ2's output drifts to the end of the run, as it discharges through R2 in off
    data = em.tm.read_waveform(write_case(str(tmp_path / "enable.dat")), em.COLUMNS)
    for column in ("v(xdrv.xhp.v2)", "v(xdrv.xhn.v2)"):
        data[column] = [v + (0.2 * (t - BIAS_OFF) / (20 * US - BIAS_OFF) if t > BIAS_OFF else 0.0)
                        for t, v in zip(data["time"], data[column])]
    assert em.measure(data)["off_from_us"] == pytest.approx(16.0, abs=0.01)


# BAD INPUT
def test_outputs_never_still(tmp_path):
    with pytest.raises(em.MeasureError):
        figures(tmp_path, drift_to_end=True)


def test_en_twice(tmp_path):
    with pytest.raises(em.MeasureError):
        figures(tmp_path, en=((EN_ON, 5 * US), (6 * US, EN_OFF)))


def test_hold_off_the_clock(tmp_path):
    with pytest.raises(em.MeasureError):
        figures(tmp_path, hold_on=HOLD_ON + 5 * NS)


def test_leg_high_at_the_end(tmp_path):
    with pytest.raises(em.MeasureError):
        figures(tmp_path, leg_p=leg(extra=[(19 * US, 20.5 * US)]))


def test_missing_file(tmp_path):
    assert em.main(["--data", str(tmp_path / "absent.dat")]) == 1


def test_missing_column(tmp_path):
    path = write_case(str(tmp_path / "enable.dat"), drop="ib3")
    assert em.main(["--data", path]) == 1


def test_garbled_number(tmp_path):
    path = write_case(str(tmp_path / "enable.dat"), garble=True)
    assert em.main(["--data", path]) == 1


def test_short_run(tmp_path):
    path = write_case(str(tmp_path / "enable.dat"), stop=13 * US)
    assert em.main(["--data", path]) == 1


def test_empty_and_truncated_case_files():
    for name in ("enable_empty.dat", "enable_truncated.dat"):
        assert em.main(["--data", os.path.join(CASES, name)]) == 1


def test_main_prints_figures(tmp_path, capsys):
    path = write_case(str(tmp_path / "enable.dat"))
    assert em.main(["--data", path]) == 0
    printed = capsys.readouterr().out
    for name in ("off_current_ua", "off_logic_current_ua", "bias_settle_us", "bias_wait_margin", "hold_edges",
                 "first_edge_frames", "stop_skew_ns", "switch_peak_v", "settled_start_us"):
        assert f"{name} = " in printed
