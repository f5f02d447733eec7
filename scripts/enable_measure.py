#!/usr/bin/env python3
"""Figures of the enable sequence, read from the waveform that benches/enable.sp writes."""

import argparse
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import tran_measure as tm  # noqa: E402
from tran_measure import MeasureError  # noqa: E402

# TIMELINE
CLOCK = 8e-9
FRAME = tm.FRAME
FIRST_TOP_CLOCKS = 64            # hold_n rising to dir falling
FIRST_BOTTOM_CLOCKS = 192        # hold_n rising to the first frame strobe
EDGE_LATENCY = 4e-9              # a registered output crosses half the rail within this after its clock edge

# BANDS
OTA_BAND = 5e-3                  # V about the held value
BIAS_BAND = 0.05                 # of the held current
HELD_AVERAGE = 50e-9             # held values are averaged over this, just before hold_n rises
STILL_BAND = 5e-3                # V, the outputs count as still within this of their last value
STILL_LEAST = 1e-6               # shortest off window that the current is averaged over
LEAST_FRAMES = 3                 # whole frames of idle code between hold release and stop

OTA_OUTPUTS = ["v(xdrv.xhp.v1)", "v(xdrv.xhn.v1)", "v(xdrv.xhp.v2)", "v(xdrv.xhn.v2)", "v(xdrv.tri)"]
BIAS_OUTPUTS = [f"ib{k}" for k in range(7)]
# In off integ2's output discharges only through R2 into integ1's output and draws nothing from the
# battery, for longer than the run, so the outputs judged still are the legs, integ1's and the carrier's
STILL_NODES = ["v(outp)", "v(outn)", "v(xdrv.xhp.v1)", "v(xdrv.xhn.v1)", "v(xdrv.tri)"]
COLUMNS = ["time", "v(outp)", "v(outn)", "v(pvdd)", "ibattery", "v(vlog_driver)", "i(vmeas_logic)",
           "v(en_a)", "v(hold_n)", "v(bias_en)", "v(ready)"] + OTA_OUTPUTS + BIAS_OUTPUTS


# LOGIC EVENTS
def logic_edges(time, values, rail):
    """Rising and falling times of a logic-rail signal through half the rail."""
    level = [v - r / 2 for v, r in zip(values, rail)]
    return tm.crossings(time, level, 0.0, True), tm.crossings(time, level, 0.0, False)


def one_edge(edges, name, direction):
    if len(edges) != 1:
        raise MeasureError(f"{name} {direction} {len(edges)} times, not once")
    return edges[0]


def sequence(data):
    """Times of the sequence's edges, checked for their order."""
    time, rail = data["time"], data["v(vlog_driver)"]
    events = {}
    for name, column in (("en", "v(en_a)"), ("bias_en", "v(bias_en)"), ("hold_n", "v(hold_n)"), ("ready", "v(ready)")):
        rising, falling = logic_edges(time, data[column], rail)
        events[f"{name}_on"] = one_edge(rising, name, "rises")
        events[f"{name}_off"] = one_edge(falling, name, "falls")
    order = ["en_on", "bias_en_on", "hold_n_on", "ready_on", "en_off", "ready_off", "hold_n_off", "bias_en_off"]
    for earlier, later in zip(order, order[1:]):
        if not events[earlier] < events[later]:
            raise MeasureError(f"{later} at {events[later] * 1e6:.4f} us does not follow {earlier} "
                               f"at {events[earlier] * 1e6:.4f} us")
    return events


def on_clock(t, name):
    """The clock edge at which a registered output changed, from its crossing of half the rail."""
    edge = math.floor(t / CLOCK + 1e-6) * CLOCK
    if t - edge > EDGE_LATENCY:
        raise MeasureError(f"{name} crosses half the rail {(t - edge) * 1e9:.2f} ns after a clock edge")
    return edge


# SETTLING IN BIAS
def last_outside(time, values, start, stop, reference, band):
    """Last sample time in start to stop at which values lie outside reference +/- band, or start."""
    last = start
    for t, v in zip(time, values):
        if start <= t < stop and abs(v - reference) > band:
            last = t
    return last


def bias_settling(data, bias_on, hold_on):
    """Time from bias_en rising until every OTA output lies within OTA_BAND of its held value and
    every bias output within BIAS_BAND of its held current, held values averaged just before hold_n rises."""
    time = data["time"]
    if hold_on - HELD_AVERAGE <= bias_on:
        raise MeasureError("bias lasts less than the held values' average")
    settle = {}
    for group, columns, relative, band in (("ota", OTA_OUTPUTS, False, OTA_BAND), ("bias", BIAS_OUTPUTS, True, BIAS_BAND)):
        latest = bias_on
        for column in columns:
            integral = tm.running_integral(time, data[column])
            held = tm.window_average(time, integral, hold_on - HELD_AVERAGE, hold_on)
            if relative and held <= 0:
                raise MeasureError(f"{column} holds no current before hold_n rises")
            width = band * abs(held) if relative else band
            latest = max(latest, last_outside(time, data[column], bias_on, hold_on - HELD_AVERAGE, held, width))
        settle[group] = latest - bias_on
    return settle


# OFF CURRENT
def still_from(data, since):
    """First sample time after since from which every node of STILL_NODES stays within STILL_BAND of
    its value at the end of the run."""
    time = data["time"]
    start = since
    for column in STILL_NODES:
        values = data[column]
        final = values[-1]
        for k in range(len(time) - 1, -1, -1):
            if time[k] < since:
                break
            if abs(values[k] - final) > STILL_BAND:
                start = max(start, time[k + 1] if k + 1 < len(time) else time[k])
                break
    return start


# LEG EDGES
def edges_after_fall(time, out, supply, since):
    """Edges of a leg from since on, less the leg's first fall if it is high at since."""
    edges = tm.leg_edges(time, out, supply, since)
    k0 = next((k for k, t in enumerate(time) if t >= since), None)
    if k0 is None:
        return []
    high = supply[k0] > 0 and out[k0] / supply[k0] > 0.5
    return edges[1:] if high and edges else edges


def last_fall(time, out, supply, name):
    """The leg's last edge, which must take it low for the end of the run."""
    edges = tm.leg_edges(time, out, supply, time[0])
    if not edges:
        raise MeasureError(f"{name} has no edge")
    if out[-1] > supply[-1] / 2:
        raise MeasureError(f"{name} is high at the end of the run")
    return edges[-1]


# FIGURES
def measure(data):
    time = data["time"]
    supply = data["v(pvdd)"]
    legs = {"p": data["v(outp)"], "n": data["v(outn)"]}
    events = sequence(data)
    bias_on = on_clock(events["bias_en_on"], "bias_en")
    hold_on = on_clock(events["hold_n_on"], "hold_n")
    hold_off = on_clock(events["hold_n_off"], "hold_n")
    bias_off = on_clock(events["bias_en_off"], "bias_en")
    first_top = hold_on + FIRST_TOP_CLOCKS * CLOCK

    # Settling in bias, against the wait that N_BIAS gives
    settle = bias_settling(data, bias_on, hold_on)
    bias_settle = max(settle.values())
    if bias_settle <= 0:
        raise MeasureError("no held output moved after bias_en rose")
    wait = hold_on - bias_on

    # Edges while held: from the supply's half to hold release, a leg high at the start counting one,
    # and after hold_n falls, less each leg's fall to low there
    final_supply = supply[-1]
    since = next((t for t, v in zip(time, supply) if v >= final_supply / 2), None)
    if since is None or since >= hold_on:
        raise MeasureError("the supply does not reach half its final value before hold_n rises")
    held = 0
    for out in legs.values():
        held += sum(1 for t in tm.leg_edges(time, out, supply, since, start_low=True) if t < hold_on)
        held += len(edges_after_fall(time, out, supply, hold_off))

    # First edges after release, counted in frames from the first top turning point
    first = {}
    for name, out in legs.items():
        edges = [t for t in tm.leg_edges(time, out, supply, hold_on, start_low=True) if t < hold_off]
        if not edges:
            raise MeasureError(f"leg {name} has no edge after hold release")
        first[name] = edges[0]
    frame_index = {name: math.floor((t - first_top) / FRAME) for name, t in first.items()}

    # Stop: each leg's last fall
    stop = {name: last_fall(time, out, supply, f"leg {name}") for name, out in legs.items()}

    # Settled start against the last whole frame before hold_n falls
    starts = []
    start = first_top
    while start + FRAME <= hold_off + 1e-15:
        starts.append(start)
        start += FRAME
    if len(starts) < LEAST_FRAMES:
        raise MeasureError(f"{len(starts)} whole frames between hold release and its fall, fewer than {LEAST_FRAMES}")
    duties = [tm.frame_duties(time, out, supply, starts) for out in legs.values()]
    final = len(starts) - 1
    settled = tm.settled_frame(duties, final)

    # Off: once the outputs are still after bias_en falls, to the end of the run
    still = still_from(data, bias_off)
    if time[-1] - still < STILL_LEAST:
        raise MeasureError(f"the outputs are still for {(time[-1] - still) * 1e6:.3f} us only after bias_en falls")
    battery = tm.window_average(time, tm.running_integral(time, data["ibattery"]), still, time[-1])
    logic = tm.window_average(time, tm.running_integral(time, data["i(vmeas_logic)"]), still, time[-1])

    return {
        "bias_on_us": bias_on * 1e6,
        "hold_on_us": hold_on * 1e6,
        "ready_on_us": events["ready_on"] * 1e6,
        "hold_off_us": hold_off * 1e6,
        "bias_off_us": bias_off * 1e6,
        "ota_settle_us": settle["ota"] * 1e6,
        "bias_current_settle_us": settle["bias"] * 1e6,
        "bias_settle_us": bias_settle * 1e6,
        "bias_wait_us": wait * 1e6,
        "bias_wait_margin": wait / bias_settle,
        "hold_edges": held,
        "first_edge_frames": abs(frame_index["p"] - frame_index["n"]),
        "first_edge_skew_ns": abs(first["p"] - first["n"]) * 1e9,
        "stop_skew_ns": abs(stop["p"] - stop["n"]) * 1e9,
        "switch_peak_v": tm.switch_peak(data),
        "settled_start_us": (starts[settled] - hold_on) * 1e6,
        "idle_frames": len(starts),
        "duty_p": duties[0][final],
        "duty_n": duties[1][final],
        "off_from_us": still * 1e6,
        "off_current_ua": battery * 1e6,
        "off_logic_current_ua": logic * 1e6,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--data", help="wrdata file (default: enable.dat in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        path = args.data
        if path is None:
            if "SIGNOFF_DIR" not in os.environ:
                raise MeasureError("no --data and no SIGNOFF_DIR")
            path = os.path.join(os.environ["SIGNOFF_DIR"], "enable.dat")
        figures = measure(tm.read_waveform(path, COLUMNS))
    except MeasureError as error:
        print(f"enable_measure: {error}", file=sys.stderr)
        return 1
    return tm.print_figures("enable_measure", figures)


if __name__ == "__main__":
    sys.exit(main())
