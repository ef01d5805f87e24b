"""Settling of a node averaged over each carrier period."""
import numpy as np

from . import p1db
from .waveform import WaveformError


def period_average(time, value, period, start, stop):
    """Mean over each whole period from start; returns the periods' centres and means."""
    count = int(np.floor((stop - start) / period + 1e-9))
    if count < 2:
        raise WaveformError("fewer than two periods to average")
    if start < time[0] - 1e-15 or start + count * period > time[-1] + 1e-15:
        raise WaveformError("averaging window outside the waveform")
    edges = start + np.arange(count + 1) * period
    fine = np.linspace(0.0, 1.0, 33)
    means = []
    for left, right in zip(edges[:-1], edges[1:]):
        grid = left + fine * (right - left)
        means.append(np.trapezoid(np.interp(grid, time, value), grid) / (right - left))
    return edges[:-1] + period / 2, np.array(means)


def final_level(centres, means, step_time, before, final_periods=8, least=1e-6):
    """Periods after the step, the mean of their last final_periods, and its change from before."""
    after = centres > step_time
    if after.sum() <= final_periods:
        raise WaveformError("too few periods after the step")
    final = np.mean(means[after][-final_periods:])
    change = final - before
    if abs(change) < least:
        raise WaveformError("no change after the step")
    return after, final, change


def settling_time(centres, means, step_time, before, band_share=0.05, final_periods=8, least=1e-6):
    """Time from step_time until the averaged value stays within band_share of its change."""
    after, final, change = final_level(centres, means, step_time, before, final_periods, least)
    band = abs(change) * band_share
    outside = np.nonzero(after & (np.abs(means - final) > band))[0]
    if outside.size == 0:
        return 0.0, band, change
    last = outside[-1]
    if last + 1 >= len(centres) - final_periods:
        raise WaveformError("not settled before the final periods")
    return centres[last + 1] - step_time, band, change


def averaged_edge(time, value, period, step_time, end_time, ahead=5e-9):
    """Period means around one edge, and the level before it from `ahead` seconds before the step."""
    centres, means = period_average(time, value, period, step_time - ahead, end_time)
    before = np.mean(means[centres < step_time][-4:])
    return centres, means, before


def edge(time, value, period, step_time, end_time, ahead=5e-9, **options):
    """Settling of one edge."""
    centres, means, before = averaged_edge(time, value, period, step_time, end_time, ahead)
    settle, band, change = settling_time(centres, means, step_time, before, **options)
    return settle, band, change


def overshoot(time, value, period, step_time, end_time, ahead=5e-9, final_periods=8, least=1e-6):
    """Largest excursion of the period means past their final level, as a share of the change."""
    centres, means, before = averaged_edge(time, value, period, step_time, end_time, ahead)
    after, final, change = final_level(centres, means, step_time, before, final_periods, least)
    beyond = (means[after] - final) * np.sign(change)
    return max(0.0, float(beyond.max())) / abs(change)


def ripple(time, value, period, start, stop):
    """Peak-to-peak of what is left after subtracting the period average, over [start, stop]."""
    centres, means = period_average(time, value, period, start, stop)
    mask = (time >= start) & (time <= centres[-1] + period / 2)
    residual = value[mask] - np.interp(time[mask], centres, means)
    return float(residual.max() - residual.min())


def step_levels(input_dbm, output_dbm, backoff=3.0, output_target=7.0):
    """Small-signal gain and input P1dB of a level sweep, the level `backoff` dB below that P1dB,
    and the level that gives `output_target` dBm at the small-signal gain."""
    at_input, _ = p1db.compression_point(input_dbm, output_dbm)
    gain = float(output_dbm[0] - input_dbm[0])
    if not np.isfinite(gain):
        raise WaveformError("small-signal gain is not a number")
    return gain, at_input, at_input - backoff, output_target - gain


def edges(time, value, period, steps):
    """Settling time, band, change and overshoot of each edge; an edge's window ends at the next step."""
    steps = [float(step) for step in steps]
    if not steps or any(later <= earlier for earlier, later in zip(steps, steps[1:])):
        raise WaveformError("steps must be given in rising order")
    found = []
    for step, end in zip(steps, steps[1:] + [float(time[-1])]):
        seconds, band, change = edge(time, value, period, step, end)
        found.append((seconds, band, change, overshoot(time, value, period, step, end)))
    return found
