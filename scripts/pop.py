import math

import numpy as np

import spectrum

# A-WEIGHTING
# IEC 61672-1:2013, Electroacoustics - Sound level meters - Part 1: Specifications, Annex E:
# poles at f1 twice, f2, f3 and f4 twice, four zeros at 0 Hz, 0 dB at 1 kHz.
F1_HZ = 20.598997
F2_HZ = 107.65265
F3_HZ = 737.86223
F4_HZ = 12194.217
REFERENCE_HZ = 1000.0

# Two legs that match exactly give a difference of exactly zero, which has no level in dB
FLOOR_V = 1e-9
FLOOR_DBV = -180.0



class PopError(Exception):
    pass


def _omegas():
    return tuple(2 * math.pi * f for f in (F1_HZ, F2_HZ, F3_HZ, F4_HZ))


def _unnormalised(s):
    w1, w2, w3, w4 = _omegas()
    return s ** 4 / ((s + w1) ** 2 * (s + w2) * (s + w3) * (s + w4) ** 2)


GAIN = 1 / abs(_unnormalised(2j * math.pi * REFERENCE_HZ))


def weighting(frequency):
    """Complex gain of the analog A-weighting at frequency (Hz)."""
    return GAIN * _unnormalised(2j * math.pi * np.asarray(frequency, dtype=float))


def weighting_db(frequency):
    return 20 * np.log10(np.abs(weighting(frequency)))


def step_response(t):
    """A-weighted response to a unit step at t = 0, in closed form from the partial fractions of A(s)/s."""
    w1, w2, w3, w4 = _omegas()
    t = np.asarray(t, dtype=float)
    response = np.zeros_like(t)

    # Simple poles at -w2 and -w3
    for pole, others in ((w2, ((w1, 2), (w3, 1), (w4, 2))), (w3, ((w1, 2), (w2, 1), (w4, 2)))):
        residue = GAIN * (-pole) ** 3
        for other, power in others:
            residue /= (other - pole) ** power
        response += residue * np.exp(-pole * t)

    # Double poles at -w1 and -w4: (r2 t + r1) exp(-w t), with r1 from the logarithmic derivative
    for pole, others in ((w1, ((w2, 1), (w3, 1), (w4, 2))), (w4, ((w1, 2), (w2, 1), (w3, 1)))):
        r2 = GAIN * (-pole) ** 3
        slope = 3 / (-pole)
        for other, power in others:
            r2 /= (other - pole) ** power
            slope -= power / (other - pole)
        response += (r2 * t + r2 * slope) * np.exp(-pole * t)

    response[t < 0] = 0.0
    return response


def _samples(samples):
    try:
        return spectrum.record_samples(samples)
    except spectrum.SpectrumError as error:
        raise PopError(str(error)) from None


def a_weighted(samples, sample_rate, initial):
    """A-weighted record, with each sample held over its own interval and the filter at rest on the
    level initial before the first. Each value is the output at the end of its interval."""
    data = _samples(samples)
    if not sample_rate > 0:
        raise PopError(f"sample rate {sample_rate} is not positive")
    if not math.isfinite(initial):
        raise PopError(f"initial level {initial} is not finite")

    # The held record is a sum of steps, so the output is their convolution with the step response
    steps = np.diff(data, prepend=initial)
    response = step_response(np.arange(1, len(data) + 1) / sample_rate)
    size = 1 << (2 * len(data) - 1).bit_length()
    spectrum = np.fft.rfft(steps, size) * np.fft.rfft(response, size)
    return np.fft.irfft(spectrum, size)[: len(data)]


def dbv(volts):
    if not volts >= 0 or not math.isfinite(volts):
        raise PopError(f"peak {volts} is not a finite level")
    return FLOOR_DBV if volts < FLOOR_V else 20 * math.log10(volts)


def peak_dbv(samples, sample_rate, rest_samples):
    """A-weighted peak in dBV of a record that starts at rest: the mean of its first rest_samples is
    taken as the level before it."""
    data = _samples(samples)
    if not 0 < rest_samples < len(data):
        raise PopError(f"{rest_samples} samples at rest do not fit a record of {len(data)}")
    weighted = a_weighted(data, sample_rate, float(np.mean(data[:rest_samples])))
    return dbv(float(np.max(np.abs(weighted))))


def worse(first, second):
    return max(first, second)


def pop_figures(enable, disable, sample_rate, enable_rest, disable_rest):
    """pop_enable_dbv and pop_disable_dbv of the two events' differential records, each starting
    with that many samples at rest, and pop_dbv, the worse."""
    figures = {
        "pop_enable_dbv": peak_dbv(enable, sample_rate, enable_rest),
        "pop_disable_dbv": peak_dbv(disable, sample_rate, disable_rest),
    }
    figures["pop_dbv"] = worse(figures["pop_enable_dbv"], figures["pop_disable_dbv"])
    return figures
