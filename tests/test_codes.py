import math

import pytest

from measure import codes
from measure.waveform import WaveformError


def test_first_code_at_the_target_and_its_step():
    gains = [10.0, 10.5, 11.2, 11.9, 12.15, 12.4]
    code, step = codes.target_code(gains, 12.0)
    assert code == 4
    assert step == pytest.approx(0.25)


def test_target_below_the_range_gives_code_zero():
    code, step = codes.target_code([12.5, 12.9, 13.2], 12.0)
    assert code == 0
    assert step == pytest.approx(0.4)


def test_target_above_the_range_fails():
    with pytest.raises(WaveformError):
        codes.target_code([9.0, 10.0, 11.0], 12.0)


def test_least_step_in_both_orders():
    assert codes.least_step([1.0, 1.5, 1.6, 2.4]) == pytest.approx(0.1)
    assert codes.least_step([1.0, 1.1, 1.6, 2.4]) == pytest.approx(0.1)
    assert codes.least_step([1.0, 1.5, 1.3, 2.4]) == pytest.approx(-0.2)


def test_missing_or_short_sweeps_fail():
    with pytest.raises(WaveformError):
        codes.target_code([11.0, math.nan, 12.5], 12.0)
    with pytest.raises(WaveformError):
        codes.target_code([12.5], 12.0)
    with pytest.raises(WaveformError):
        codes.least_step([])
