#!/usr/bin/env python3
"""Figures of the whole-circuit transient, read from the waveform that benches/tran.sp writes."""

import argparse
import math
import os
import sys

# TIMELINE
FRAME = 2.048e-6                 # 256 clocks of 8 ns
RELEASE = 1.0e-6                 # rst_n released
FIRST_BOTTOM = 2.536e-6          # first bottom turning point after release
STEP_AT = FIRST_BOTTOM + 2 * FRAME   # sample register takes the +8 code
RAMP_END = 1.0e-6                # battery ramp
GAIN = 0.6                       # Rfb / Rin
STEP_CODES = 8

SWITCH_ON_V = 0.3                # |Vgs| at which a bridge switch counts as on
SETTLE_BAND = 0.05

COLUMNS = ["time", "v(outp)", "v(outn)", "v(pvdd)",
           "v(xdrv.xhp.xleg.pgate)", "v(xdrv.xhp.xleg.ngate)",
           "v(xdrv.xhn.xleg.pgate)", "v(xdrv.xhn.xleg.ngate)",
           "v(xdrv.xhp.v1)", "v(xdrv.xhn.v1)"]


class MeasureError(Exception):
    pass


# WAVEFORM INPUT
def read_waveform(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"no waveform file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        if not header:
            raise MeasureError(f"{path} is empty")
        names = [name.lower() for name in header]
        index = {}
        for column in COLUMNS:
            if column not in names:
                raise MeasureError(f"{path} has no column {column}")
            index[column] = names.index(column)
        data = {column: [] for column in COLUMNS}
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(names):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number") from None
            for column in COLUMNS:
                data[column].append(values[index[column]])
    time = data["time"]
    if len(time) < 2:
        raise MeasureError(f"{path} holds fewer than two points")
    for earlier, later in zip(time, time[1:]):
        if later < earlier:
            raise MeasureError(f"{path}: time runs backwards at {later}")
    return data


# SIGNAL HELPERS
def value_at(time, values, t):
    """Linear interpolation, clamped to the ends."""
    if t <= time[0]:
        return values[0]
    if t >= time[-1]:
        return values[-1]
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= t:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    if span == 0:
        return values[high]
    return values[low] + (values[high] - values[low]) * (t - time[low]) / span


def running_integral(time, values):
    total = [0.0]
    for k in range(1, len(time)):
        total.append(total[-1] + 0.5 * (values[k] + values[k - 1]) * (time[k] - time[k - 1]))
    return total


def window_average(time, integral, start, stop):
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"average window {start:.4g} to {stop:.4g} s lies outside the run")
    return (value_at(time, integral, stop) - value_at(time, integral, start)) / (stop - start)


def crossings(time, values, level, rising, since=0.0):
    """Times at which values cross level in one direction, by linear interpolation."""
    found = []
    for k in range(1, len(time)):
        if time[k] < since:
            continue
        before, after = values[k - 1] - level, values[k] - level
        if rising and before < 0 <= after or not rising and before >= 0 > after:
            fraction = before / (before - after)
            found.append(time[k - 1] + fraction * (time[k] - time[k - 1]))
    return found


# OUTPUT EDGES
def leg_edges(time, out, supply, since):
    """Output edges with hysteresis at 40% and 60% of the supply."""
    edges = []
    state = None
    for k in range(len(time)):
        if time[k] < since:
            continue
        level = out[k] / supply[k] if supply[k] > 0 else 0.0
        if state is None:
            state = level > 0.5
            continue
        if not state and level > 0.6:
            state = True
            edges.append(time[k])
        elif state and level < 0.4:
            state = False
            edges.append(time[k])
    return edges


def frame_starts(stop):
    """Frames bounded by top turning points, so each holds one whole output pulse."""
    first = FIRST_BOTTOM - FRAME / 2
    starts = []
    start = first
    while start + FRAME <= stop + 1e-15:
        starts.append(start)
        start += FRAME
    return starts


def start_and_extra_edges(time, legs, supply):
    """Start of the first frame from which every frame has at least two edges a leg,
    and the edges beyond two a frame and leg from then on."""
    starts = frame_starts(time[-1])
    if not starts:
        raise MeasureError("the run holds no whole frame after reset release")
    counts = []
    for out in legs:
        edges = leg_edges(time, out, supply, starts[0])
        counts.append([sum(1 for t in edges if s <= t < s + FRAME) for s in starts])
    first_good = None
    for k in range(len(starts) - 1, -1, -1):
        if all(count[k] >= 2 for count in counts):
            first_good = k
        else:
            break
    if first_good is None:
        raise MeasureError("the last frame does not have two edges on each leg")
    extra = sum(max(0, count[k] - 2) for count in counts for k in range(first_good, len(starts)))
    return starts[first_good], extra


# DEAD TIME
def switch_events(time, gate_source, since):
    """(time, on) pairs of a switch whose |Vgs| crosses the on threshold."""
    events = []
    for t in crossings(time, gate_source, SWITCH_ON_V, True, since):
        events.append((t, True))
    for t in crossings(time, gate_source, SWITCH_ON_V, False, since):
        events.append((t, False))
    events.sort()
    return events


def is_on(events, initially_on, t):
    state = initially_on
    for when, on in events:
        if when > t:
            break
        state = on
    return state


def least_dead_time(time, pmos_vgs, nmos_vgs, since):
    """Least gap between one switch turning off and the other turning on; negative on overlap."""
    k0 = next((k for k, t in enumerate(time) if t >= since), None)
    if k0 is None:
        raise MeasureError("no samples after the battery ramp")
    switches = []
    for vgs in (pmos_vgs, nmos_vgs):
        switches.append((switch_events(time, vgs, since), vgs[k0] > SWITCH_ON_V))
    if switches[0][1] and switches[1][1]:
        raise MeasureError("both switches of a leg are on when the battery ramp ends")
    least = None
    for own, other in ((0, 1), (1, 0)):
        own_events, _ = switches[own]
        other_events, other_initial = switches[other]
        for t_on in (t for t, on in own_events if on):
            if is_on(other_events, other_initial, t_on):
                off_after = [t for t, on in other_events if not on and t > t_on]
                gap = -((off_after[0] if off_after else time[-1]) - t_on)
            else:
                off_before = [t for t, on in other_events if not on and t <= t_on]
                gap = t_on - off_before[-1] if off_before else None
            if gap is not None and (least is None or gap < least):
                least = gap
    if least is None:
        raise MeasureError("no switch turned on after the battery ramp")
    return least


# STEP RESPONSE
def step_figures(time, difference, vlogic):
    integral = running_integral(time, difference)
    idle = window_average(time, integral, STEP_AT - FRAME, STEP_AT)
    last_bottoms = [STEP_AT + k * FRAME for k in range(1, 64) if STEP_AT + k * FRAME <= time[-1] + 1e-15]
    if len(last_bottoms) < 3:
        raise MeasureError("fewer than two whole frames after the step")
    final = window_average(time, integral, last_bottoms[-3], last_bottoms[-1])
    step = final - idle
    ideal = -GAIN * vlogic * 2 * STEP_CODES / 128
    ratio = step / ideal
    if step == 0:
        raise MeasureError("the output did not move after the step")

    # One-frame window average, its centre stepped by 10 ns from the first window wholly after the step
    last_outside = None
    centre = STEP_AT + FRAME / 2
    while centre + FRAME / 2 <= time[-1]:
        average = window_average(time, integral, centre - FRAME / 2, centre + FRAME / 2)
        if abs(average - final) > SETTLE_BAND * abs(step):
            last_outside = centre
        centre += 10e-9
    settle = (last_outside if last_outside is not None else STEP_AT + FRAME / 2) - STEP_AT
    return ratio, settle


def ripple(time, values):
    window = [v for t, v in zip(time, values) if STEP_AT - FRAME <= t <= STEP_AT]
    if not window:
        raise MeasureError("no samples in the idle frame before the step")
    return max(window) - min(window)


# FIGURES
def measure(data, vlogic):
    time = data["time"]
    if time[-1] < STEP_AT + 3 * FRAME:
        raise MeasureError(f"the run stops at {time[-1]:.4g} s, before two whole frames after the step")
    supply = data["v(pvdd)"]
    legs = [data["v(outp)"], data["v(outn)"]]
    start, extra = start_and_extra_edges(time, legs, supply)

    dead = []
    for leg in ("xhp", "xhn"):
        pmos = [s - g for s, g in zip(supply, data[f"v(xdrv.{leg}.xleg.pgate)"])]
        nmos = data[f"v(xdrv.{leg}.xleg.ngate)"]
        dead.append(least_dead_time(time, pmos, nmos, RAMP_END))

    difference = [p - n for p, n in zip(*legs)]
    ratio, settle = step_figures(time, difference, vlogic)
    return {
        "start_us": start * 1e6,
        "extra_edges": extra,
        "dead_time_ns": min(dead) * 1e9,
        "step_ratio": ratio,
        "step_settle_us": settle * 1e6,
        "ripple_p_mv": ripple(time, data["v(xdrv.xhp.v1)"]) * 1e3,
        "ripple_n_mv": ripple(time, data["v(xdrv.xhn.v1)"]) * 1e3,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", help="wrdata file (default: $SIGNOFF_DIR/tran.dat)")
    parser.add_argument("--vlogic", type=float, help="logic rail in V (default: $SIGNOFF_VLOGIC)")
    args = parser.parse_args(argv)
    try:
        path = args.data
        if path is None:
            if "SIGNOFF_DIR" not in os.environ:
                raise MeasureError("no --data and no SIGNOFF_DIR")
            path = os.path.join(os.environ["SIGNOFF_DIR"], "tran.dat")
        vlogic = args.vlogic
        if vlogic is None:
            if "SIGNOFF_VLOGIC" not in os.environ:
                raise MeasureError("no --vlogic and no SIGNOFF_VLOGIC")
            vlogic = float(os.environ["SIGNOFF_VLOGIC"])
        figures = measure(read_waveform(path), vlogic)
    except MeasureError as error:
        print(f"tran_measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if isinstance(value, float) and not math.isfinite(value):
            print(f"tran_measure: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
