#!/usr/bin/env python3
"""Figures of the whole-circuit transients, read from the waveforms that benches/tran.sp and tran_reset.sp write."""

import argparse
import bisect
import math
import os
import sys

# TIMELINE
# The sequencer releases the loop N_BIAS clocks after it turns the bias on, so every event of a run
# is timed from hold_n's rise in its waveform.
CLOCK = 8e-9
FRAME = 2.048e-6                 # 256 clocks
FIRST_BOTTOM_CLOCKS = 192        # hold_n rising to the first bottom turning point
EDGE_LATENCY = 4e-9              # a registered output crosses half the rail within this after its clock edge
RAMP_END = 1.0e-6                # battery ramp
GAIN = 0.6                       # Rfb / Rin
STEP_CODES = 8

# tran_reset holds rst_n low until 5 us, and its code stays idle
HELD_RELEASE = 5.0e-6
HELD_FRAMES = 6                  # least whole frames after hold release

SWITCH_ON_V = 0.3                # |Vgs| at which a bridge switch counts as on
SETTLE_BAND = 0.05
DUTY_BAND = 0.01                 # absolute frame duty

COLUMNS = ["time", "v(outp)", "v(outn)", "v(pvdd)",
           "v(vbat)", "i(vmeas)", "v(vlog_driver)", "i(vmeas_logic)", "i(lrec)",
           "v(xdrv.xhp.xleg.pgate)", "v(xdrv.xhp.xleg.ngate)",
           "v(xdrv.xhn.xleg.pgate)", "v(xdrv.xhn.xleg.ngate)",
           "v(xdrv.xhp.v1)", "v(xdrv.xhn.v1)",
           "v(en_a)", "v(s3_a)", "v(hold_n)", "v(bias_en)", "v(ready)"]


class MeasureError(Exception):
    pass


# WAVEFORM INPUT
def read_waveform(path, columns=COLUMNS):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"no waveform file {path}")
    with open(path) as handle:
        names = [name.lower() for name in handle.readline().split()]
        if not names:
            raise MeasureError(f"{path} is empty")
        missing = [column for column in columns if column not in names]
        if missing:
            raise MeasureError(f"{path} has no column {', '.join(missing)}")
        index = [names.index(column) for column in columns]
        data = {column: [] for column in columns}
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(names):
                raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
            try:
                values = [float(fields[k]) for k in index]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number") from None
            if not all(math.isfinite(value) for value in values):
                raise MeasureError(f"{path}:{number}: not a finite number")
            for column, value in zip(columns, values):
                data[column].append(value)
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


# SEQUENCE
def logic_edges(time, values, rail, rising):
    """Times at which a logic-rail signal crosses half the rail in one direction."""
    return crossings(time, [v - r / 2 for v, r in zip(values, rail)], 0.0, rising)


def clock_edge(t, name):
    """The clock edge at which a registered output changed, from its crossing of half the rail."""
    edge = math.floor(t / CLOCK + 1e-6) * CLOCK
    if t - edge > EDGE_LATENCY:
        raise MeasureError(f"{name} crosses half the rail {(t - edge) * 1e9:.2f} ns after a clock edge")
    return edge


def hold_release(data):
    """Clock edge at which hold_n rises, once and for good, and the first bottom turning point after it."""
    time, rail = data["time"], data["v(vlog_driver)"]
    rising = logic_edges(time, data["v(hold_n)"], rail, True)
    falling = logic_edges(time, data["v(hold_n)"], rail, False)
    if len(rising) != 1 or falling:
        raise MeasureError(f"hold_n rises {len(rising)} times and falls {len(falling)} times, not once and never")
    release = clock_edge(rising[0], "hold_n")
    return release, release + FIRST_BOTTOM_CLOCKS * CLOCK


def step_time(data, first_bottom):
    """The bottom turning point at which the sample register takes the step: the first after the
    step's source rises, which must follow ready."""
    time, rail = data["time"], data["v(vlog_driver)"]
    ready = logic_edges(time, data["v(ready)"], rail, True)
    step = logic_edges(time, data["v(s3_a)"], rail, True)
    if len(ready) != 1 or len(step) != 1:
        raise MeasureError(f"ready rises {len(ready)} times and the step {len(step)} times, not once each")
    if step[0] <= ready[0]:
        raise MeasureError(f"the step at {step[0] * 1e6:.4f} us comes before ready at {ready[0] * 1e6:.4f} us")
    return first_bottom + math.ceil((step[0] - first_bottom) / FRAME) * FRAME


# OUTPUT EDGES
def leg_edges(time, out, supply, since, start_low=False):
    """Output edges with hysteresis at 40% and 60% of the supply. With start_low, a leg
    that is already high at since counts one edge there."""
    edges = []
    state = False if start_low else None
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


def frame_starts(stop, first_bottom):
    """Frames bounded by top turning points, so each holds one whole output pulse."""
    first = first_bottom - FRAME / 2
    starts = []
    start = first
    while start + FRAME <= stop + 1e-15:
        starts.append(start)
        start += FRAME
    return starts


def start_and_extra_edges(time, legs, supply, first_bottom):
    """Start of the first frame from which every frame has at least two edges a leg,
    and the edges beyond two a frame and leg from then on."""
    starts = frame_starts(time[-1], first_bottom)
    if not starts:
        raise MeasureError("the run holds no whole frame after hold release")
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


# FRAME DUTY
def time_above(time, values, level, start, stop):
    """Time within start to stop that values spend above level, both linear between samples."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"duty window {start:.4g} to {stop:.4g} s lies outside the run")
    first = bisect.bisect_right(time, start)
    last = bisect.bisect_left(time, stop)
    points = [(start, value_at(time, values, start) - value_at(time, level, start))]
    points += [(time[k], values[k] - level[k]) for k in range(first, last)]
    points.append((stop, value_at(time, values, stop) - value_at(time, level, stop)))
    total = 0.0
    for (t0, d0), (t1, d1) in zip(points, points[1:]):
        if d0 > 0 and d1 > 0:
            total += t1 - t0
        elif d0 > 0 or d1 > 0:
            fraction = d0 / (d0 - d1)
            total += (t1 - t0) * (fraction if d0 > 0 else 1 - fraction)
    return total


def frame_duties(time, out, supply, starts):
    """Fraction of each frame that the leg output spends above half the supply."""
    half = [v / 2 for v in supply]
    return [time_above(time, out, half, s, s + FRAME) / FRAME for s in starts]


def settled_frame(duties, final):
    """Index of the first frame from which every frame up to final has each leg's duty
    within DUTY_BAND of its duty in frame final."""
    first = final
    for k in range(final - 1, -1, -1):
        if all(abs(leg[k] - leg[final]) <= DUTY_BAND for leg in duties):
            first = k
        else:
            break
    return first


def duty_moves(duties, frames):
    """Frames among the given ones in which either leg's duty moves by more than
    DUTY_BAND from the frame before."""
    moves = 0
    for k in sorted(set(frames)):
        if k < 1:
            raise MeasureError("a duty move needs the frame before")
        if any(abs(leg[k] - leg[k - 1]) > DUTY_BAND for leg in duties):
            moves += 1
    return moves


# SUPPLY POWER AND SWITCH VOLTAGE
def analog_power(data):
    return [vb * ib + vl * il for vb, ib, vl, il in
            zip(data["v(vbat)"], data["i(vmeas)"], data["v(vlog_driver)"], data["i(vmeas_logic)"])]


def switch_peak(data):
    """Largest voltage across any bridge switch: pvdd to the output for the PMOS, the output
    to ground for the NMOS, including the swing beyond either rail."""
    peak = 0.0
    for out in (data["v(outp)"], data["v(outn)"]):
        for supply, node in zip(data["v(pvdd)"], out):
            peak = max(peak, abs(supply - node), abs(node))
    return peak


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
def step_figures(time, difference, vlogic, step_at):
    integral = running_integral(time, difference)
    idle = window_average(time, integral, step_at - FRAME, step_at)
    last_bottoms = [step_at + k * FRAME for k in range(1, 64) if step_at + k * FRAME <= time[-1] + 1e-15]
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
    centre = step_at + FRAME / 2
    while centre + FRAME / 2 <= time[-1]:
        average = window_average(time, integral, centre - FRAME / 2, centre + FRAME / 2)
        if abs(average - final) > SETTLE_BAND * abs(step):
            last_outside = centre
        centre += 10e-9
    settle = (last_outside if last_outside is not None else step_at + FRAME / 2) - step_at
    return ratio, settle


def ripple(time, values, step_at):
    window = [v for t, v in zip(time, values) if step_at - FRAME <= t <= step_at]
    if not window:
        raise MeasureError("no samples in the idle frame before the step")
    return max(window) - min(window)


# FIGURES
def dead_time(data, time):
    dead = []
    supply = data["v(pvdd)"]
    for leg in ("xhp", "xhn"):
        pmos = [s - g for s, g in zip(supply, data[f"v(xdrv.{leg}.xleg.pgate)"])]
        nmos = data[f"v(xdrv.{leg}.xleg.ngate)"]
        dead.append(least_dead_time(time, pmos, nmos, RAMP_END))
    return min(dead)


def measure(data, vlogic):
    time = data["time"]
    release, first_bottom = hold_release(data)
    step_at = step_time(data, first_bottom)
    if time[-1] < step_at + 3 * FRAME:
        raise MeasureError(f"the run stops at {time[-1]:.4g} s, before two whole frames after the step")
    supply = data["v(pvdd)"]
    legs = [data["v(outp)"], data["v(outn)"]]
    start, extra = start_and_extra_edges(time, legs, supply, first_bottom)

    # Idle frames end at the last frame boundary before the step
    starts = frame_starts(time[-1], first_bottom)
    idle = [k for k, s in enumerate(starts) if s + FRAME <= step_at + 1e-15]
    if not idle:
        raise MeasureError("no whole idle frame before the step")
    duties = [frame_duties(time, out, supply, starts) for out in legs]
    settled = settled_frame(duties, idle[-1])

    # Only two idle frames precede the step, so the settled start here can never pass its limit,
    # and tran_reset, with seven idle frames after release, is the check that can.
    idle_after_settle = idle[-1] - settled + 1
    moves = duty_moves(duties, list(range(settled + 1, idle[-1] + 1)) + list(range(len(starts) - 4, len(starts))))
    power_from, power_to = starts[settled], starts[idle[-1]] + FRAME
    power = window_average(time, running_integral(time, analog_power(data)), power_from, power_to)

    difference = [p - n for p, n in zip(*legs)]
    ratio, settle = step_figures(time, difference, vlogic, step_at)
    return {
        "hold_release_us": release * 1e6,
        "step_at_us": step_at * 1e6,
        "start_us": start * 1e6,
        "extra_edges": extra,
        "dead_time_ns": dead_time(data, time) * 1e9,
        "step_ratio": ratio,
        "step_settle_us": settle * 1e6,
        "ripple_p_mv": ripple(time, data["v(xdrv.xhp.v1)"], step_at) * 1e3,
        "ripple_n_mv": ripple(time, data["v(xdrv.xhn.v1)"], step_at) * 1e3,
        "settled_start_us": starts[settled] * 1e6,
        "idle_frames_after_settle": idle_after_settle,
        "duty_moves": moves,
        "duty_p": duties[0][idle[-1]],
        "duty_n": duties[1][idle[-1]],
        "power_uw": power * 1e6,
        "power_from_us": power_from * 1e6,
        "power_to_us": power_to * 1e6,
        "switch_peak_v": switch_peak(data),
    }


def measure_reset_held(data):
    """Figures of tran_reset: the legs while rst_n is held low after the ramp and while the bias starts
    after it, then start-up at idle code. Times after release count from rst_n's release."""
    time = data["time"]
    supply = data["v(pvdd)"]
    legs = [data["v(outp)"], data["v(outn)"]]
    release, first_bottom = hold_release(data)
    if release < HELD_RELEASE:
        raise MeasureError(f"hold_n rises at {release * 1e6:.4f} us, before reset is released")
    starts = frame_starts(time[-1], first_bottom)
    if len(starts) < HELD_FRAMES:
        raise MeasureError(f"the run stops at {time[-1]:.4g} s, with fewer than {HELD_FRAMES} whole frames after release")

    # Edges are counted once the supply is past half its final value, where out/supply means something,
    # and until hold_n rises
    final_supply = supply[-1]
    since = next((t for t, v in zip(time, supply) if v >= final_supply / 2), None)
    if since is None or since >= HELD_RELEASE:
        raise MeasureError("the supply does not reach half its final value while reset is held")
    held = sum(sum(1 for t in leg_edges(time, out, supply, since, start_low=True) if t < release)
               for out in legs)
    current = [abs(i) for t, i in zip(time, data["i(lrec)"]) if t < release]
    held_power = window_average(time, running_integral(time, analog_power(data)), RAMP_END + 1e-6, HELD_RELEASE)

    start, extra = start_and_extra_edges(time, legs, supply, first_bottom)
    duties = [frame_duties(time, out, supply, starts) for out in legs]
    final = len(starts) - 1
    settled = settled_frame(duties, final)
    moves = duty_moves(duties, range(settled + 1, final + 1))
    return {
        "hold_release_us": (release - HELD_RELEASE) * 1e6,
        "held_edges": held,
        "held_peak_ma": max(current) * 1e3,
        "held_power_uw": held_power * 1e6,
        "start_us": (start - HELD_RELEASE) * 1e6,
        "settled_start_us": (starts[settled] - HELD_RELEASE) * 1e6,
        "extra_edges": extra,
        "duty_moves": moves,
        "duty_p": duties[0][final],
        "duty_n": duties[1][final],
        "dead_time_ns": dead_time(data, time) * 1e9,
        "switch_peak_v": switch_peak(data),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", help="wrdata file (default: tran.dat or tran_reset.dat in $SIGNOFF_DIR)")
    parser.add_argument("--vlogic", type=float, help="logic rail in V (default: $SIGNOFF_VLOGIC)")
    parser.add_argument("--reset-held", action="store_true", help="figures of tran_reset")
    args = parser.parse_args(argv)
    try:
        path = args.data
        if path is None:
            if "SIGNOFF_DIR" not in os.environ:
                raise MeasureError("no --data and no SIGNOFF_DIR")
            path = os.path.join(os.environ["SIGNOFF_DIR"], "tran_reset.dat" if args.reset_held else "tran.dat")
        if args.reset_held:
            figures = measure_reset_held(read_waveform(path))
        else:
            vlogic = args.vlogic
            if vlogic is None:
                if "SIGNOFF_VLOGIC" not in os.environ:
                    raise MeasureError("no --vlogic and no SIGNOFF_VLOGIC")
                vlogic = float(os.environ["SIGNOFF_VLOGIC"])
            figures = measure(read_waveform(path), vlogic)
    except MeasureError as error:
        print(f"tran_measure: {error}", file=sys.stderr)
        return 1
    return print_figures("tran_measure", figures)


def print_figures(program, figures):
    """Prints each figure as signoff reads it; a figure that is not finite prints nothing and fails."""
    for name, value in figures.items():
        if isinstance(value, float) and not math.isfinite(value):
            print(f"{program}: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
