import math

import numpy as np
import pytest

from measure import rf
from measure.waveform import WaveformError

F = 2.44e9


def uneven_time(stop, count=20000, seed=3):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, count)
    return np.concatenate([[0.0], np.cumsum(steps)]) * stop / steps.sum()


def test_amplitude_of_a_sine_with_offset_and_harmonic():
    time = uneven_time(20e-9)
    value = 0.3 + 0.25 * np.sin(2 * math.pi * F * time + 0.4) + 0.05 * np.sin(4 * math.pi * F * time)
    assert rf.amplitude(time, value, F, 10e-9, 20e-9) == pytest.approx(0.25, rel=0.01)


def test_zero_dbm_into_100_ohm():
    assert rf.dbm(0.4472136) == pytest.approx(0.0, abs=0.01)
    assert rf.peak_for_dbm(-20) == pytest.approx(0.04472, rel=1e-3)
    assert rf.dbm(2 * 0.4472136) == pytest.approx(6.02, abs=0.01)


def test_gain_sign():
    assert rf.gain_db(rf.peak_for_dbm(-8), -20) == pytest.approx(12.0, abs=1e-6)
    assert rf.gain_db(rf.peak_for_dbm(-32), -20) == pytest.approx(-12.0, abs=1e-6)


def test_window_outside_the_waveform_fails():
    time = np.linspace(0, 5e-9, 1000)
    with pytest.raises(WaveformError):
        rf.amplitude(time, np.sin(2 * math.pi * F * time), F, 4e-9, 8e-9)


def test_no_signal_fails():
    with pytest.raises(WaveformError):
        rf.dbm(0.0)
