import numpy as np
import pytest

from measure import calibration
from measure.waveform import WaveformError


def test_sweep_levels():
    levels = calibration.sweep_levels(-20, -6, 14)
    assert levels[0] == -20 and levels[1] == -6 and levels[-1] == 6 and len(levels) == 14


def test_sweep_too_short():
    with pytest.raises(WaveformError):
        calibration.sweep_levels(-20, -6, 2)


def compressing(levels, gain, p1db_in):
    # gain flat, then falling 0.5 dB a dB above p1db_in - 2
    knee = p1db_in - 2.0
    return levels + gain - 0.5 * np.clip(levels - knee, 0, None)


def test_second_level_known():
    levels = calibration.sweep_levels(-20, -6, 14)
    at_input, level = calibration.second_level(levels, compressing(levels, 12.0, 1.0))
    assert at_input == pytest.approx(1.0, abs=1e-6)
    assert level == pytest.approx(-2.0, abs=1e-6)


def test_second_level_follows_the_circuit():
    levels = calibration.sweep_levels(-20, -6, 14)
    _, low = calibration.second_level(levels, compressing(levels, 12.0, -2.0))
    _, high = calibration.second_level(levels, compressing(levels, 12.0, 3.0))
    assert high - low == pytest.approx(5.0, abs=1e-6)


def test_second_level_never_compressing():
    levels = calibration.sweep_levels(-20, -6, 14)
    with pytest.raises(WaveformError):
        calibration.second_level(levels, levels + 12.0)


def test_second_level_garbled():
    with pytest.raises(WaveformError):
        calibration.second_level([-20, -6, -5], [np.nan, np.nan, np.nan])


def test_reference_ends_and_middle():
    assert calibration.reference_for(0.0) == pytest.approx(0.298)
    assert calibration.reference_for(10.0) == pytest.approx(0.900)
    assert calibration.reference_for(5.0) == pytest.approx(np.sqrt(0.298 * 0.900))


def test_reference_rises_with_level():
    assert calibration.reference_for(9.0) < calibration.reference_for(10.0) < calibration.reference_for(11.0)


def test_reference_rejects_bad_input():
    with pytest.raises(WaveformError):
        calibration.reference_for(float("nan"))
    with pytest.raises(WaveformError):
        calibration.reference_for(5.0, first=(0.0, 0.3), second=(0.0, 0.9))
