import numpy as np
import pytest

from measure import stability
from measure.waveform import WaveformError


def test_unilateral_two_port():
    assert stability.mu(0.3, 0.0, 4.0, 0.5) == pytest.approx(2.0)
    assert stability.mu(0.5, 0.0, 4.0, 0.3) == pytest.approx(1 / 0.3)


def test_series_impedance_s_parameters():
    z, z0 = 50.0, 100.0
    y = 1 / z
    s11, s12, s21, s22 = stability.s_from_y(y, -y, -y, y, z0)
    assert s11 == pytest.approx(z / (z + 2 * z0))
    assert s21 == pytest.approx(2 * z0 / (z + 2 * z0))
    assert s12 == pytest.approx(s21)
    assert s22 == pytest.approx(s11)


def test_passive_attenuator_is_stable_and_active_feedback_is_not():
    assert stability.mu(0.1, 0.5, 0.5, 0.1) > 1
    assert stability.mu(0.5, 0.5, 5.0, 0.5) < 1


def test_worst_in_both_orders():
    frequency = np.array([1e9, 2e9, 3e9])
    assert stability.worst(frequency, [1.2, 3.0, 5.0]) == (1.2, 1e9)
    assert stability.worst(frequency, [5.0, 3.0, 1.2]) == (1.2, 3e9)


def test_missing_mu_fails():
    with pytest.raises(WaveformError):
        stability.worst([1e9], [float("nan")])
