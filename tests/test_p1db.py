import math

import numpy as np
import pytest

from measure import p1db
from measure.waveform import WaveformError


def rapp(input_dbm, gain_db=15.0, saturation_dbm=8.0, smoothness=2.0):
    """Output power of a Rapp-model amplifier."""
    vin = 10 ** (input_dbm / 20) * 10 ** (gain_db / 20)
    vsat = 10 ** (saturation_dbm / 20)
    return 20 * np.log10(vin / (1 + (vin / vsat) ** (2 * smoothness)) ** (1 / (2 * smoothness)))


def exact_input_p1db(**model):
    low, high = -40.0, 10.0
    for _ in range(80):
        middle = (low + high) / 2
        if 15.0 - (rapp(middle, **model) - middle) < 1.0:
            low = middle
        else:
            high = middle
    return low


def test_compression_point_of_a_rapp_amplifier():
    levels = np.arange(-20.0, 4.0, 1.0)
    at_input, at_output = p1db.compression_point(levels, rapp(levels))
    exact = exact_input_p1db()
    assert at_input == pytest.approx(exact, abs=0.1)
    assert at_output == pytest.approx(exact + 14.0, abs=0.1)


def test_a_linear_amplifier_never_compresses():
    levels = np.arange(-20.0, 0.0, 1.0)
    with pytest.raises(WaveformError):
        p1db.compression_point(levels, levels + 15.0)


def test_falling_steps_are_refused():
    levels = np.arange(0.0, -20.0, -1.0)
    with pytest.raises(WaveformError):
        p1db.compression_point(levels, rapp(levels))


def test_step_powers_of_a_stepped_sine():
    frequency, step, first = 2.44e9, 20e-9, 10e-9
    levels = np.array([-20.0, -19.0, -18.0, -10.0])
    time = np.linspace(0, first + step * len(levels), 200000)
    index = np.clip(((time - first) // step).astype(int), 0, len(levels) - 1)
    peaks = np.sqrt(2 * 100 * 1e-3 * 10 ** (levels[index] / 10))
    wave = peaks * np.sin(2 * math.pi * frequency * time)
    measured = p1db.step_powers(time, wave, frequency, first, step, len(levels), 8e-9)
    assert measured == pytest.approx(levels, abs=0.02)
