#!/usr/bin/env python3
"""Supply rejection and frame duties of the switching driver, read from the waveform that benches/switching.sp writes."""

import argparse
import bisect
import cmath
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import tran_measure  # noqa: E402
from tran_measure import MeasureError  # noqa: E402,F401

FRAME = 2.048e-6                 # 256 clocks of 8 ns
FIRST_TOP = 1.512e-6             # first top turning point after reset release at 1.0 us
HIGH_LEVEL = 0.5                 # share of the battery above which a leg counts as high
LEAST_RIPPLE = 1e-3              # battery component below which the ripple run is void

COLUMNS = ["time", "v(outp)", "v(outn)", "v(pvdd)"]


# WAVEFORM INPUT
def read_waveform(path):
    return tran_measure.read_waveform(path, COLUMNS)


# WINDOW
def frame_window(settle_frames, frames):
    """Start and end of a whole number of frames bounded by top turning points."""
    start = FIRST_TOP + settle_frames * FRAME
    return start, start + frames * FRAME


def check_span(time, start, stop):
    # The run stops a few ns after the window, and wrdata rounds the last time point
    if start < time[0] or stop > time[-1] + 1e-12:
        raise MeasureError(f"window {start * 1e6:.4f} to {stop * 1e6:.4f} us lies outside the run "
                           f"({time[0] * 1e6:.4f} to {time[-1] * 1e6:.4f} us)")


def clipped(time, values, start, stop):
    """Points of the piecewise-linear waveform from start to stop, ends interpolated."""
    first = bisect.bisect_right(time, start)
    last = bisect.bisect_left(time, stop)

    def at(t):
        k = min(max(bisect.bisect_right(time, t), 1), len(time) - 1)
        t0, t1 = time[k - 1], time[k]
        if t1 == t0:
            return values[k]
        return values[k - 1] + (values[k] - values[k - 1]) * (t - t0) / (t1 - t0)

    points_t = [start] + time[first:last] + [stop]
    points_v = [at(start)] + values[first:last] + [at(stop)]
    return points_t, points_v


# TONE
def tone(time, values, frequency, start, stop):
    """Complex peak amplitude of the component at frequency, over start to stop."""
    points_t, points_v = clipped(time, values, start, stop)
    omega = 2 * math.pi * frequency
    total = 0j
    previous = points_v[0] * cmath.exp(-1j * omega * points_t[0])
    for k in range(1, len(points_t)):
        current = points_v[k] * cmath.exp(-1j * omega * points_t[k])
        total += 0.5 * (previous + current) * (points_t[k] - points_t[k - 1])
        previous = current
    return 2 * total / (stop - start)


# FRAME DUTIES
def high_time(time, level, start, stop):
    """Time within start to stop during which the piecewise-linear level is above zero."""
    points_t, points_v = clipped(time, level, start, stop)
    total = 0.0
    for k in range(1, len(points_t)):
        t0, t1 = points_t[k - 1], points_t[k]
        v0, v1 = points_v[k - 1], points_v[k]
        if v0 > 0 and v1 > 0:
            total += t1 - t0
        elif v0 > 0 or v1 > 0:
            crossing = t0 + (t1 - t0) * v0 / (v0 - v1)
            total += (t1 - crossing) if v1 > 0 else (crossing - t0)
    return total


def frame_duties(time, out, supply, settle_frames, frames):
    start, stop = frame_window(settle_frames, frames)
    check_span(time, start, stop)
    level = [v - HIGH_LEVEL * s for v, s in zip(out, supply)]
    return [high_time(time, level, start + k * FRAME, start + (k + 1) * FRAME) / FRAME for k in range(frames)]


def largest_step(duties):
    if len(duties) < 2:
        raise MeasureError("a duty step needs two frames or more")
    return max(abs(later - earlier) for earlier, later in zip(duties, duties[1:]))


# FIGURES
def whole_count(value, name, least=1):
    number = float(value)
    if number != int(number) or number < least:
        raise MeasureError(f"{name} must be a whole number of at least {least}, not {value}")
    return int(number)


def duty_figures(data, settle_frames, frames):
    time = data["time"]
    figures = {}
    for leg, column in (("p", "v(outp)"), ("n", "v(outn)")):
        duties = frame_duties(time, data[column], data["v(pvdd)"], settle_frames, frames)
        figures[f"duty_{leg}"] = sum(duties) / len(duties)
        figures[f"duty_step_{leg}"] = largest_step(duties)
    return figures


def rejection_db(reference, component):
    if component == 0:
        raise MeasureError("the output holds no component at the ripple frequency")
    return 20 * math.log10(reference / component)


def measure_ripple(data, settle_frames, frames, period_frames):
    if frames % period_frames:
        raise MeasureError(f"{frames} frames are not a whole number of ripple periods of {period_frames} frames")
    time = data["time"]
    start, stop = frame_window(settle_frames, frames)
    check_span(time, start, stop)
    frequency = 1 / (period_frames * FRAME)
    difference = [p - n for p, n in zip(data["v(outp)"], data["v(outn)"])]

    ripple = abs(tone(time, data["v(pvdd)"], frequency, start, stop))
    if ripple < LEAST_RIPPLE:
        raise MeasureError(f"the battery carries {ripple * 1e3:.3g} mV at {frequency:.6g} Hz, too little to measure against")
    output = abs(tone(time, difference, frequency, start, stop))
    figures = {
        "ripple_hz": frequency,
        "ripple_mv": ripple * 1e3,
        "out_tone_uv": output * 1e6,
        "psrr_db": rejection_db(ripple, output),
        "psrr_leg_p_db": rejection_db(ripple, abs(tone(time, data["v(outp)"], frequency, start, stop))),
        "psrr_leg_n_db": rejection_db(ripple, abs(tone(time, data["v(outn)"], frequency, start, stop))),
    }

    # Each period on its own, to show that the loop had settled
    for k in range(frames // period_frames):
        begin = start + k * period_frames * FRAME
        end = begin + period_frames * FRAME
        supply = abs(tone(time, data["v(pvdd)"], frequency, begin, end))
        for name, wave in (("psrr", difference), ("psrr_leg_p", data["v(outp)"]), ("psrr_leg_n", data["v(outn)"])):
            figures[f"{name}_period{k + 1}_db"] = rejection_db(supply, abs(tone(time, wave, frequency, begin, end)))

    figures.update(duty_figures(data, settle_frames, frames))
    return figures


def measure_static(data, settle_frames, frames):
    return duty_figures(data, settle_frames, frames)


# COMMAND LINE
def setting(value, variable):
    if value is not None:
        return value
    if variable not in os.environ:
        raise MeasureError(f"no value given and no {variable}")
    return os.environ[variable]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=["ripple", "static"])
    parser.add_argument("--data", help="wrdata file (default: $SIGNOFF_DIR/switching.dat)")
    parser.add_argument("--settle-frames", help="frames from the first top turning point to the window (default: $SIGNOFF_SETTLE_FRAMES)")
    parser.add_argument("--frames", help="frames in the window (default: $SIGNOFF_FRAMES)")
    parser.add_argument("--period-frames", help="frames in one ripple period (default: $SIGNOFF_PERIOD_FRAMES)")
    args = parser.parse_args(argv)
    try:
        path = args.data
        if path is None:
            path = os.path.join(setting(None, "SIGNOFF_DIR"), "switching.dat")
        settle_frames = whole_count(setting(args.settle_frames, "SIGNOFF_SETTLE_FRAMES"), "settle frames", least=0)
        frames = whole_count(setting(args.frames, "SIGNOFF_FRAMES"), "frames", least=2)
        if args.mode == "ripple":
            period_frames = whole_count(setting(args.period_frames, "SIGNOFF_PERIOD_FRAMES"), "period frames")
            figures = measure_ripple(read_waveform(path), settle_frames, frames, period_frames)
        else:
            figures = measure_static(read_waveform(path), settle_frames, frames)
    except (MeasureError, ValueError) as error:
        print(f"switching_measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"switching_measure: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
