#!/usr/bin/env python3
"""Draws the datasheet's curves from the run folders of one `signoff run` of the driver."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_run  # noqa: E402
import pop  # noqa: E402
import spectrum  # noqa: E402

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("typ", "slow_cold", "slow_hot", "fast_cold")
COLOURS = {"typ": "tab:blue", "slow_cold": "tab:cyan", "slow_hot": "tab:red", "fast_cold": "tab:green"}
FRAME = 2.048e-6
CLOCK = 125e6
TONE = 1000.0
WIDTH = 6.4
DPI = 90


class PlotFault(Exception):
    pass


# READERS
def read_columns(path, columns):
    """wrdata writes a scale column before each vector, so value k sits in column 2k + 1."""
    if not path.is_file():
        raise PlotFault(f"{path}: missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise PlotFault(f"{path}: {error}") from error
    if data.shape[1] != 2 * columns or len(data) < 10 or not np.isfinite(data).all():
        raise PlotFault(f"{path}: expected {columns} vectors of finite values")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]


def read_tran(path):
    if not path.is_file():
        raise PlotFault(f"{path}: missing")
    with path.open() as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names) or len(data) < 1000:
        raise PlotFault(f"{path}: header and columns disagree, or the record is short")
    return {name: data[:, k] for k, name in enumerate(names)}


def frame_average(time, value):
    """Running mean over one frame, from the waveform's own time points."""
    uniform = np.arange(time[0], time[-1], 1e-9)
    resampled = np.interp(uniform, time, value)
    window = int(round(FRAME / 1e-9))
    kernel = np.ones(window) / window
    return uniform[window - 1:], np.convolve(resampled, kernel, mode="valid")


def save(figure, out, name, note):
    """Names the run at the foot of the figure and writes it."""
    figure.text(0.01, 0.005, note, fontsize=7, color="0.35", ha="left", va="bottom")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out / name, dpi=DPI)
    plt.close(figure)


# PLOTS
def loop_gain(spec, run, out):
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(WIDTH, 5.2), sharex=True)
    for corner in CORNERS:
        for leg, style in (("p", "-"), ("n", "--")):
            freq, (db, ph) = read_columns(spec / "ac_loop" / corner / f"loop_{leg}.dat", 2)
            label = f"{corner}, leg {leg.upper()}"
            gain.semilogx(freq, db, style, color=COLOURS[corner], label=label, linewidth=1)
            phase.semilogx(freq, ph, style, color=COLOURS[corner], linewidth=1)
    gain.axhline(0, color="0.5", linewidth=0.6)
    phase.axhline(-135, color="0.5", linewidth=0.6, linestyle=":")
    gain.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.legend(fontsize=7, ncol=2)
    gain.set_title("Loop gain of each leg, broken at the PWM element's input")
    for axis in (gain, phase):
        axis.grid(True, which="both", linewidth=0.3)
    save(figure, out, "loop_gain.png", f"ac_loop averaged deck, {run}; integ1 extracted (C only), other cells schematic")


def supply_rejection(spec, run, out):
    figure, (pair, legs) = plt.subplots(2, 1, figsize=(WIDTH, 6.4), sharex=True)
    for corner in CORNERS:
        freq, (closed, open_loop, leg_p, leg_n) = read_columns(spec / "ac_loop" / corner / "psrr.dat", 4)
        pair.semilogx(freq, closed, color=COLOURS[corner], label=f"driver, {corner}", linewidth=1)
        pair.semilogx(freq, open_loop, ":", color=COLOURS[corner], label=f"open-loop bridge, {corner}", linewidth=1)
        legs.semilogx(freq, leg_p, color=COLOURS[corner], label=f"outp, {corner}", linewidth=1)
        legs.semilogx(freq, leg_n, "--", color=COLOURS[corner], label=f"outn, {corner}", linewidth=1)
    pair.axhline(38, color="0.4", linewidth=0.6, linestyle="--")
    legs.axhline(30, color="0.4", linewidth=0.6, linestyle="--")
    for axis in (pair, legs):
        axis.axvline(10e3, color="0.6", linewidth=0.5)
        axis.set_ylabel("supply rejection (dB)")
        axis.legend(fontsize=6.5, ncol=2)
        axis.grid(True, which="both", linewidth=0.3)
    pair.set_title("Battery ripple to the differential output, 75% code")
    legs.set_title("Battery ripple to each leg's output")
    legs.set_xlabel("frequency (Hz)")
    save(figure, out, "supply_rejection.png", f"ac_loop averaged deck, {run}; integ1 extracted (C only), other cells schematic")


def closed_loop_gain(spec, run, out):
    figure, axis = plt.subplots(figsize=(WIDTH, 3.6))
    for corner in CORNERS:
        freq, (gain,) = read_columns(spec / "ac_loop" / corner / "gain.dat", 1)
        axis.semilogx(freq, gain, color=COLOURS[corner], label=corner, linewidth=1)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain (dB)")
    axis.set_title("Differential input average to differential output")
    axis.legend(fontsize=7)
    axis.grid(True, which="both", linewidth=0.3)
    save(figure, out, "closed_loop_gain.png", f"ac_loop averaged deck, {run}; integ1 extracted (C only), other cells schematic")


def transient(spec, run, out):
    wave = read_tran(spec / "tran" / "typ" / "tran.dat")
    time = wave["time"]
    figure, (supply, legs, output) = plt.subplots(3, 1, figsize=(WIDTH, 6.4), sharex=True,
                                                  gridspec_kw={"height_ratios": [1, 1.4, 2]})
    supply.plot(time * 1e6, wave["v(vbat)"], label="battery", linewidth=1)
    supply.plot(time * 1e6, wave["v(vlog_driver)"], label="logic rail", linewidth=1)
    supply.set_ylabel("V")
    supply.legend(fontsize=7)
    for leg in ("outp", "outn"):
        mean_time, mean = frame_average(time, wave[f"v({leg})"])
        legs.plot(mean_time * 1e6, mean, linewidth=1, label=f"{leg}, one-frame running mean")
    legs.set_ylabel("V")
    legs.legend(fontsize=7, loc="lower right")
    differential = wave["v(outp)"] - wave["v(outn)"]
    smooth_time, smooth = frame_average(time, differential)
    output.plot(time * 1e6, differential, color="0.8", linewidth=0.4, label="outp - outn")
    output.plot(smooth_time * 1e6, smooth, color="tab:blue", linewidth=1.2, label="one-frame running mean")
    output.plot(time * 1e6, 32 * wave["i(lrec)"], color="tab:red", linewidth=1, label="receiver current x 32 ohm")
    output.set_ylim(-0.5, 0.5)
    output.set_xlabel("time (us)")
    output.set_ylabel("V")
    output.legend(fontsize=7, loc="lower left")
    supply.set_title("Start-up from the battery ramp, then a +8-code step")
    for axis in (supply, legs, output):
        axis.grid(True, linewidth=0.3)
    save(figure, out, "transient.png", f"tran at typ, {run}; modulator RTL through d_cosim, integ1 extracted (C only), other cells schematic")


def model_spectrum(spec, run, out):
    outp, outn = spectrum.read_record(spec / "model" / "typ" / "model" / "model_thd.out.bin")
    differential = np.asarray(outp) - np.asarray(outn)
    spectrum.whole_periods(len(differential), CLOCK, TONE)
    levels = np.abs(np.fft.rfft(differential)) * 2 / len(differential)
    freq = np.fft.rfftfreq(len(differential), 1 / CLOCK)
    fundamental = levels[int(round(TONE * len(differential) / CLOCK))]
    band = freq <= 25e3
    relative = 20 * np.log10(np.maximum(levels[band], 1e-12) / fundamental)
    figures = spectrum.harmonics(differential, CLOCK, TONE)
    figure, axis = plt.subplots(figsize=(WIDTH, 3.8))
    axis.plot(freq[band] / 1e3, relative, linewidth=0.6)
    for k in range(2, 11):
        axis.annotate(f"h{k}", (k, figures[f"h{k}_db"]), fontsize=6, ha="center", va="bottom", color="tab:red")
    axis.set_xlim(0, 25)
    axis.set_ylim(-160, 5)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("dB relative to the tone")
    axis.set_title(f"Model output spectrum, 1 kHz at -6 dBFS, typ: THD {figures['thd_db']:.1f} dB")
    axis.grid(True, linewidth=0.3)
    save(figure, out, "model_spectrum.png", f"model bench at typ, {run}; loop model with parameters from the block decks, 32 ms of outp - outn")


def pop_transient(spec, run, out):
    samples = sorted((spec / "pop").glob("typ_sample_*"))
    if not samples:
        raise PlotFault(f"{spec / 'pop'}: no mismatch samples at typ")
    worst = None
    for folder in samples:
        prefix = folder / "model" / "model_pop"
        outp, outn = spectrum.read_record(f"{prefix}.out.bin")
        events = model_run.read_events(f"{prefix}.events.txt", len(outp))
        figures = model_run.pop_run_figures(outp, outn, events)
        if worst is None or figures["pop_dbv"] > worst[0]:
            worst = (figures["pop_dbv"], folder.name, np.asarray(outp) - np.asarray(outn), events, figures)
    pop_dbv, name, difference, events, figures = worst

    # Each event from rest, as pop.pop_figures weights it
    rest = model_run.POP_REST_FRAMES * model_run.FRAME_CLOCKS
    enable = difference[:events["en_fall"]]
    disable = difference[events["en_fall"] - rest:]
    weighted_enable = pop.a_weighted(enable, CLOCK, float(np.mean(enable[:events["en_rise"]])))
    weighted_disable = pop.a_weighted(disable, CLOCK, float(np.mean(disable[:rest])))

    figure, axes = plt.subplots(1, 2, figsize=(WIDTH, 3.6), sharey=True)
    for axis, record, weighted, start, edge, title, key in (
            (axes[0], enable, weighted_enable, 0, events["hold_n_rise"], "enable", "pop_enable_dbv"),
            (axes[1], disable, weighted_disable, events["en_fall"] - rest, events["hold_n_fall"], "disable",
             "pop_disable_dbv")):
        time = (np.arange(len(record)) + start - edge) / CLOCK * 1e6
        frame = model_run.FRAME_CLOCKS
        mean = np.convolve(record, np.ones(frame) / frame, mode="same")
        window = (time > -20) & (time < 300)
        axis.plot(time[window], 1e3 * mean[window], color="0.5", linewidth=0.8, label="outp - outn, one-frame mean")
        axis.plot(time[window], 1e3 * weighted[window], color="tab:red", linewidth=1, label="A-weighted")
        axis.set_title(f"{title}: {figures[key]:.1f} dBV", fontsize=9)
        axis.set_xlabel(f"time from hold_n {'rise' if title == 'enable' else 'fall'} (us)")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("mV")
    axes[0].set_ylim(-3, 3)
    axes[0].legend(fontsize=7)
    figure.suptitle(f"Pop of the worst of {len(samples)} mismatch samples at typ ({name})", fontsize=10)
    save(figure, out, "pop.png", f"pop bench at typ, {run}; loop model with the sequencer's RTL, each leg's offsets from the sample's devices")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, help="the spec folder of a whole signoff run of the driver")
    parser.add_argument("out", type=Path, help="folder for the PNG files")
    parser.add_argument("--run", required=True, help="words that name the run, printed on every plot")
    args = parser.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)
    for plot in (loop_gain, supply_rejection, closed_loop_gain, transient, model_spectrum, pop_transient):
        plot(args.spec, args.run, args.out)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (PlotFault, spectrum.SpectrumError, model_run.ModelError, pop.PopError, OSError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
