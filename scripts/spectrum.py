import math
import os

import numpy as np

MIN_SAMPLES = 64
MIN_PERIODS = 2
PERIOD_TOLERANCE = 1e-6   # cycles of the record away from a whole number


class SpectrumError(Exception):
    pass


# RECORDS
def record_samples(samples):
    """The record as a one-dimensional array of at least MIN_SAMPLES finite values."""
    try:
        data = np.asarray(samples, dtype=float)
    except (TypeError, ValueError) as error:
        raise SpectrumError(f"record is not numeric: {error}") from None
    if data.ndim != 1:
        raise SpectrumError(f"record has {data.ndim} dimensions, expected 1")
    if len(data) < MIN_SAMPLES:
        raise SpectrumError(f"record has {len(data)} samples, fewer than {MIN_SAMPLES}")
    if not np.all(np.isfinite(data)):
        raise SpectrumError("record holds a value that is not finite")
    return data


def whole_periods(count, sample_rate, frequency):
    """Periods of frequency in count samples, which must be a whole number of at least two."""
    if not sample_rate > 0:
        raise SpectrumError(f"sample rate {sample_rate} is not positive")
    if not 0 < frequency < sample_rate / 2:
        raise SpectrumError(f"{frequency} Hz is not between 0 and half the sample rate")
    periods = count * frequency / sample_rate
    if abs(periods - round(periods)) > PERIOD_TOLERANCE:
        raise SpectrumError(f"the record holds {periods:.6f} periods of {frequency} Hz, not a whole number")
    if round(periods) < MIN_PERIODS:
        raise SpectrumError(f"the record holds {periods:.6f} periods of {frequency} Hz, fewer than {MIN_PERIODS}")
    return int(round(periods))


# COMPONENTS
def component(samples, sample_rate, frequency):
    """Complex peak amplitude at frequency: a cos(2 pi f t + phi) gives a exp(j phi)."""
    data = record_samples(samples)
    periods = whole_periods(len(data), sample_rate, frequency)
    phase = 2 * np.pi * periods * np.arange(len(data)) / len(data)
    return 2 * np.mean(data * np.exp(-1j * phase))


def harmonics(samples, sample_rate, f0, count=10):
    """Harmonics 2 to count in dB relative to the fundamental, and thd_db over all of them."""
    if count < 2:
        raise SpectrumError(f"harmonic count {count} is below 2")
    data = record_samples(samples)
    fundamental = abs(component(data, sample_rate, f0))
    if fundamental == 0:
        raise SpectrumError(f"the record has no component at {f0} Hz")
    levels = {}
    power = 0.0
    for order in range(2, count + 1):
        ratio = abs(component(data, sample_rate, order * f0)) / fundamental
        power += ratio ** 2
        levels[f"h{order}_db"] = 20 * math.log10(ratio) if ratio > 0 else -math.inf
    levels["thd_db"] = 10 * math.log10(power) if power > 0 else -math.inf
    levels["fundamental_v"] = fundamental
    return levels


# MODEL OUTPUT FILES
def read_record(path):
    """v(outp) and v(outn) from PREFIX.out.bin, little-endian float64 pairs."""
    if not os.path.isfile(path):
        raise SpectrumError(f"no record {path}")
    size = os.path.getsize(path)
    if size == 0 or size % 16:
        raise SpectrumError(f"{path} has {size} bytes, not a whole number of float64 pairs")
    data = np.fromfile(path, dtype="<f8").reshape(-1, 2)
    if not np.all(np.isfinite(data)):
        raise SpectrumError(f"{path} holds a value that is not finite")
    return data[:, 0], data[:, 1]


def read_duty(path):
    """Frame duties of each leg from PREFIX.duty.txt, as two arrays."""
    if not os.path.isfile(path):
        raise SpectrumError(f"no duty file {path}")
    duty_p = []
    duty_n = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split("#")[0].split()
            if not fields:
                continue
            if len(fields) != 3:
                raise SpectrumError(f"{path}:{number}: {len(fields)} fields, expected frame duty_p duty_n")
            try:
                values = [float(field) for field in fields[1:]]
            except ValueError:
                raise SpectrumError(f"{path}:{number}: duty is not a number") from None
            if not all(0 <= value <= 1 for value in values):
                raise SpectrumError(f"{path}:{number}: duty outside 0 to 1")
            duty_p.append(values[0])
            duty_n.append(values[1])
    if len(duty_p) < 2:
        raise SpectrumError(f"{path} holds {len(duty_p)} frames, fewer than 2")
    return np.array(duty_p), np.array(duty_n)


def largest_step(duty):
    """Largest frame-to-frame change of a duty sequence, either way."""
    data = np.asarray(duty, dtype=float)
    if data.ndim != 1 or len(data) < 2 or not np.all(np.isfinite(data)):
        raise SpectrumError("duty sequence must hold at least two finite values")
    return float(np.max(np.abs(np.diff(data))))
