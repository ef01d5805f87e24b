"""Fundamental amplitude, power and gain of a carrier from a transient."""
import math

import numpy as np

from .waveform import WaveformError

R_LOAD = 100.0


def phasor(time, value, frequency, start, stop, points_per_period=64):
    """Complex amplitude at one frequency over the whole periods that fit in [start, stop]."""
    period = 1.0 / frequency
    periods = math.floor((stop - start) / period + 1e-9)
    if periods < 1:
        raise WaveformError("window shorter than one period")
    if start < time[0] - 1e-15 or start + periods * period > time[-1] + 1e-15:
        raise WaveformError("window outside the waveform")
    count = periods * points_per_period
    grid = start + np.arange(count) * (period / points_per_period)
    samples = np.interp(grid, time, value)
    return 2.0 * np.mean(samples * np.exp(-2j * math.pi * frequency * grid))


def amplitude(time, value, frequency, start, stop):
    return abs(phasor(time, value, frequency, start, stop))


def dbm(peak, resistance=R_LOAD):
    if peak <= 0:
        raise WaveformError("no signal")
    return 10.0 * math.log10(peak * peak / (2.0 * resistance) / 1e-3)


def peak_for_dbm(power_dbm, resistance=R_LOAD):
    """Differential peak voltage of a sine that puts power_dbm into resistance."""
    return math.sqrt(2.0 * resistance * 1e-3 * 10 ** (power_dbm / 10.0))


def emf_per_side(power_dbm, resistance=R_LOAD):
    """Amplitude of each antiphase source of a differential source with available power power_dbm."""
    return peak_for_dbm(power_dbm, resistance)


def gain_db(output_peak, input_dbm, resistance=R_LOAD):
    return dbm(output_peak, resistance) - input_dbm
