import math

import numpy as np
import pytest

from measure import wake
from measure.waveform import WaveformError


def test_exponential_wake():
    time = np.linspace(0, 500e-9, 50001)
    current = np.where(time < 100e-9, 0.0, 7e-3 * (1 - np.exp(-(time - 100e-9) / 20e-9)))
    seconds, final = wake.settle_after(time, current, 100e-9)
    assert seconds == pytest.approx(20e-9 * math.log(50), abs=1e-9)
    assert final == pytest.approx(7e-3, rel=1e-3)


def test_overshoot_counts():
    time = np.linspace(0, 500e-9, 50001)
    current = np.where(time < 100e-9, 0.0, 7e-3 * (1 + 0.5 * np.exp(-(time - 100e-9) / 20e-9)))
    seconds, _ = wake.settle_after(time, current, 100e-9)
    assert seconds == pytest.approx(20e-9 * math.log(25), abs=1e-9)


def test_short_run_fails():
    time = np.linspace(0, 120e-9, 1000)
    with pytest.raises(WaveformError):
        wake.settle_after(time, np.ones_like(time), 100e-9)
