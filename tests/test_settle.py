import math

import numpy as np
import pytest

from measure import settle
from measure.waveform import WaveformError

PERIOD = 1 / 2.44e9


def stepped(tau_up, tau_down, step=0.05, ripple=0.002, up=20e-9, down=80e-9, stop=140e-9):
    time = np.linspace(0, stop, 140000)
    level = np.where(time < up, 0.0, step * (1 - np.exp(-(time - up) / tau_up)))
    top = step * (1 - math.exp(-(down - up) / tau_up))
    level = np.where(time < down, level, top * np.exp(-(time - down) / tau_down))
    return time, 0.6 + level + ripple * np.sin(4 * math.pi * 2.44e9 * time)


def test_exponential_edge_under_ripple():
    time, node = stepped(3e-9, 3e-9)
    seconds, band, change = settle.edge(time, node, PERIOD, 20e-9, 80e-9)
    assert seconds == pytest.approx(3e-9 * math.log(20), abs=0.5e-9)
    assert change == pytest.approx(0.05, rel=0.01)
    assert band == pytest.approx(0.0025, rel=0.02)


def test_falling_edge_and_sign():
    time, node = stepped(2e-9, 5e-9)
    seconds, _, change = settle.edge(time, node, PERIOD, 80e-9, 140e-9)
    assert change < 0
    assert seconds == pytest.approx(5e-9 * math.log(20), abs=0.5e-9)


def test_ripple_is_not_settling():
    time, node = stepped(3e-9, 3e-9, ripple=0.01)
    seconds, _, _ = settle.edge(time, node, PERIOD, 20e-9, 80e-9)
    assert seconds == pytest.approx(3e-9 * math.log(20), abs=0.5e-9)
    assert settle.ripple(time, node, PERIOD, 60e-9, 80e-9) == pytest.approx(0.02, rel=0.05)


def test_no_step_fails():
    time = np.linspace(0, 100e-9, 10000)
    with pytest.raises(WaveformError):
        settle.edge(time, np.full_like(time, 0.6), PERIOD, 20e-9, 80e-9)


def test_never_settling_fails():
    time = np.linspace(0, 100e-9, 100000)
    node = np.where(time < 20e-9, 0.0, 0.05 * (1 + 0.5 * np.sin(2 * math.pi * 50e6 * time)))
    with pytest.raises(WaveformError):
        settle.edge(time, node, PERIOD, 20e-9, 100e-9)


def underdamped(zeta, step=0.05, up=20e-9, stop=100e-9, natural=2 * math.pi * 100e6):
    time = np.linspace(0, stop, 100000)
    t = np.clip(time - up, 0, None)
    damped = natural * math.sqrt(1 - zeta ** 2)
    phase = math.acos(zeta)
    response = 1 - np.exp(-zeta * natural * t) * np.sin(damped * t + phase) / math.sqrt(1 - zeta ** 2)
    level = np.where(time < up, 0.0, step * response)
    return time, 0.6 + level + 0.002 * np.sin(4 * math.pi * 2.44e9 * time)


def test_overshoot_of_a_second_order_step():
    zeta = 0.5
    expected = math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    time, node = underdamped(zeta)
    assert settle.overshoot(time, node, PERIOD, 20e-9, 100e-9) == pytest.approx(expected, abs=0.01)


def test_overshoot_of_a_falling_step_and_of_none():
    time, node = underdamped(0.5)
    falling = 1.2 - node
    assert settle.overshoot(time, falling, PERIOD, 20e-9, 100e-9) == pytest.approx(0.163, abs=0.01)
    time, node = stepped(3e-9, 3e-9)
    assert settle.overshoot(time, node, PERIOD, 20e-9, 80e-9) == pytest.approx(0.0, abs=0.002)


def test_overshoot_without_a_step_fails():
    time = np.linspace(0, 100e-9, 10000)
    with pytest.raises(WaveformError):
        settle.overshoot(time, np.full_like(time, 0.6), PERIOD, 20e-9, 80e-9)


def test_edges_pick_each_window():
    time, node = stepped(2e-9, 5e-9)
    found = settle.edges(time, node, PERIOD, [20e-9, 80e-9])
    assert [seconds for seconds, *_ in found] == pytest.approx([2e-9 * math.log(20), 5e-9 * math.log(20)], abs=0.5e-9)
    assert found[0][2] > 0 > found[1][2]


def test_edges_out_of_order_fail():
    time, node = stepped(2e-9, 5e-9)
    with pytest.raises(WaveformError):
        settle.edges(time, node, PERIOD, [80e-9, 20e-9])


def test_edges_see_an_underdamped_second_edge():
    time, ringing = underdamped(0.5, up=100e-9, stop=200e-9)
    first = np.where(time < 20e-9, 0.0, 0.05 * (1 - np.exp(-np.clip(time - 20e-9, 0, None) / 2e-9)))
    found = settle.edges(time, ringing + first, PERIOD, [20e-9, 100e-9])
    assert found[0][3] == pytest.approx(0.0, abs=0.002)
    assert found[1][3] == pytest.approx(0.163, abs=0.01)


def sweep(gain, p1db_in):
    levels = np.concatenate(([-20.0], -12.0 + np.arange(17)))
    knee = p1db_in - 2.0
    return levels, levels + gain - 0.5 * np.clip(levels - knee, 0, None)


def test_step_levels_known():
    gain, at_input, backoff, compress = settle.step_levels(*sweep(15.0, -5.0))
    assert gain == pytest.approx(15.0)
    assert at_input == pytest.approx(-5.0, abs=1e-6)
    assert backoff == pytest.approx(-8.0, abs=1e-6)
    assert compress == pytest.approx(-8.0, abs=1e-6)


def test_step_levels_follow_gain_and_compression_apart():
    _, _, backoff_low, compress_high_gain = settle.step_levels(*sweep(16.0, -6.0))
    _, _, backoff_high, compress_low_gain = settle.step_levels(*sweep(13.0, -1.0))
    assert backoff_high - backoff_low == pytest.approx(5.0, abs=1e-6)
    assert compress_low_gain - compress_high_gain == pytest.approx(3.0, abs=1e-6)


def test_step_levels_without_compression_or_numbers_fail():
    levels, outputs = sweep(15.0, 40.0)
    with pytest.raises(WaveformError):
        settle.step_levels(levels, outputs)
    with pytest.raises(WaveformError):
        settle.step_levels(levels, np.full_like(levels, np.nan))
