"""Compression point from an input stepped in equal dB steps."""
import numpy as np

from . import rf
from .waveform import WaveformError


def step_powers(time, output, frequency, first_step, step_length, count, window):
    """Output power in dBm over the last `window` seconds of each step."""
    powers = []
    for index in range(count):
        stop = first_step + (index + 1) * step_length
        start = stop - window
        powers.append(rf.dbm(rf.amplitude(time, output, frequency, start, stop)))
    return np.array(powers)


def step_means(time, value, first_step, step_length, count, window):
    means = []
    for index in range(count):
        stop = first_step + (index + 1) * step_length
        mask = (time >= stop - window) & (time <= stop)
        if mask.sum() < 2:
            raise WaveformError("too few points in a step")
        means.append(np.trapezoid(value[mask], time[mask]) / (time[mask][-1] - time[mask][0]))
    return np.array(means)


def compression_point(input_dbm, output_dbm, drop=1.0):
    """Input and output power where the gain has fallen by `drop` dB from its first-step value."""
    input_dbm = np.asarray(input_dbm, dtype=float)
    output_dbm = np.asarray(output_dbm, dtype=float)
    if input_dbm.size < 2 or input_dbm.size != output_dbm.size:
        raise WaveformError("need matching input and output steps")
    if np.any(np.diff(input_dbm) <= 0):
        raise WaveformError("input steps must rise")
    gain = output_dbm - input_dbm
    compression = gain[0] - gain
    beyond = np.nonzero(compression >= drop)[0]
    if beyond.size == 0:
        raise WaveformError(f"gain never fell by {drop} dB (at most {compression.max():.2f} dB)")
    high = beyond[0]
    if high == 0:
        raise WaveformError("compressed at the first step")
    low = high - 1
    share = (drop - compression[low]) / (compression[high] - compression[low])
    at_input = input_dbm[low] + share * (input_dbm[high] - input_dbm[low])
    return at_input, at_input + gain[0] - drop


def interpolate(input_dbm, values, at_input):
    return float(np.interp(at_input, input_dbm, values))
