import math
import os
import subprocess
import sys

import numpy as np
import pytest

from measure import rf
from model import search, spice
from model.describing import Spline, Table, average, bisect, fundamental, angles, load_for_gain, load_line
from model.path import Detector, comparator_offset, dac_currents
from model.spice import ModelError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


# SEARCH

def test_search_holds_the_first_code_at_or_above_the_reference():
    gains = [10.0 + 0.3 * code for code in range(32)]
    code, failed = search.upward(lambda c: gains[c] >= 12.0)
    assert (code, failed) == (7, False)
    code, failed = search.upward(lambda c: gains[c] >= 12.1)
    assert (code, failed) == (7, False)
    code, failed = search.upward(lambda c: gains[c] >= 12.2)
    assert (code, failed) == (8, False)


def test_search_past_the_last_code_holds_it_and_fails():
    assert search.upward(lambda c: False) == (31, True)
    assert search.upward(lambda c: c == 31) == (31, False)
    assert search.upward(lambda c: True) == (0, False)


# DETECTOR AND OFFSETS

def square_law_detector(offset, k=1e-3, load=1e3):
    """A quad with equal square-law pairs: the output difference is k R (x^2 - r^2)."""
    levels = np.linspace(-0.9, 0.9, 73)
    references = np.linspace(0.0, 0.9, 37)
    table = np.array([[k * load * (x * x - r * r) for x in levels] for r in references])
    return Detector(levels, references, table, 1.0, offset)


def test_square_law_reference_is_the_amplitude_over_root_two():
    detector = square_law_detector(0.0)
    amplitude = rf.peak_for_dbm(0.0) / 2
    assert detector.reference_for(amplitude) == pytest.approx(amplitude / math.sqrt(2), rel=5e-3)


def test_offsets_in_both_signs_move_the_found_code_the_right_way():
    gains = [10.0 + 0.25 * code for code in range(32)]
    level = -12.0
    amplitudes = [rf.peak_for_dbm(level + gain) / 2 for gain in gains]
    reference = square_law_detector(0.0).reference_for(rf.peak_for_dbm(0.0) / 2)

    def found(offset):
        detector = square_law_detector(offset)
        return search.upward(lambda c: detector.reached(amplitudes[c], reference))[0]

    nominal = found(0.0)
    assert nominal == 8
    assert found(+2e-3) > nominal
    assert found(-2e-3) < nominal


def test_comparator_offset_is_midway_across_the_first_high_decision():
    inputs = np.linspace(-0.016, 0.016, 33)
    decisions = np.where(inputs > 0.0031, 1.8, 0.0)
    assert comparator_offset(inputs, decisions, 1.8) == pytest.approx(0.0035)
    decisions = np.where(inputs > -0.0049, 1.8, 0.0)
    assert comparator_offset(inputs, decisions, 1.8) == pytest.approx(-0.0045)


def test_comparator_ramp_without_a_crossing_fails():
    inputs = np.linspace(-0.016, 0.016, 33)
    with pytest.raises(ModelError):
        comparator_offset(inputs, np.zeros(33), 1.8)
    with pytest.raises(ModelError):
        comparator_offset(inputs, np.full(33, 1.8), 1.8)
    with pytest.raises(ModelError):
        comparator_offset(inputs, np.where(np.arange(33) % 2 == 1, 1.8, 0.0), 1.8)


def test_dac_codes_add_their_bit_currents():
    currents = dac_currents(24e-6, [25.6e-6, 27.2e-6, 30.4e-6, 36.8e-6, 49.6e-6])
    assert currents[0] == pytest.approx(24e-6)
    assert currents[5] == pytest.approx(24e-6 + 1.6e-6 + 6.4e-6)
    assert currents[31] == pytest.approx(24e-6 + 31 * 1.6e-6)


# DESCRIBING FUNCTIONS AND INTERPOLATION

def test_square_law_fundamental_and_average():
    theta = angles()
    bias, amplitude, k = 0.3, 0.1, 2e-3
    current = k * (bias + amplitude * np.sin(theta)) ** 2
    assert fundamental(current) == pytest.approx(2 * k * bias * amplitude, rel=1e-9)
    assert average(current) == pytest.approx(k * (bias ** 2 + amplitude ** 2 / 2), rel=1e-9)


def test_half_wave_fundamental_is_half_the_amplitude():
    theta = angles(256)
    current = np.maximum(np.sin(theta), 0.0)
    assert fundamental(current) == pytest.approx(0.5, rel=1e-3)
    assert average(current) == pytest.approx(1 / math.pi, rel=1e-3)


def test_spline_and_table_against_known_functions():
    x = np.linspace(0, math.pi, 25)
    spline = Spline(x, np.sin(x))
    assert spline(1.0) == pytest.approx(math.sin(1.0), abs=1e-4)
    u = np.linspace(0.0, 1.0, 11)
    v = np.linspace(-1.0, 1.0, 5)
    table = Table(u, v, [[2 * a + 3 * b for a in u] for b in v])
    assert table(0.37, -0.45) == pytest.approx(2 * 0.37 - 3 * 0.45, abs=1e-9)
    assert table(0.37, 0.45) == pytest.approx(2 * 0.37 + 3 * 0.45, abs=1e-9)
    with pytest.raises(ModelError):
        table(1.2, 0.0)
    with pytest.raises(ModelError):
        spline(-0.1)


def test_square_law_stage_stays_linear_on_its_load_line():
    k, threshold = 4e-3, 0.4

    def current(gate, drain):
        return k * np.maximum(gate - threshold, 0.0) ** 2 + 0 * drain

    load = load_for_gain(current, 0.8, 1.8, 5.0)
    assert load == pytest.approx(5.0 / (2 * k * 0.4), rel=1e-6)
    swing = load_line(current, 0.8, 1.8, 0.2, load, 1.5)
    assert swing == pytest.approx(1.0, rel=1e-6)


def test_bisect_needs_a_bracket():
    assert bisect(lambda x: x * x - 2, 0.0, 2.0) == pytest.approx(math.sqrt(2), rel=1e-9)
    with pytest.raises(ModelError):
        bisect(lambda x: x * x + 1, 0.0, 2.0)


# NGSPICE OUTPUT

def test_garbled_or_missing_rows_fail():
    rows = spice.parse_rows("noise\nMODEL gain 1.5 2.5\nMODEL gain 3.5\n")
    assert rows == {"gain": [[1.5, 2.5], [3.5]]}
    with pytest.raises(ModelError):
        spice.parse_rows("MODEL gain 1.5 abc\n")
    with pytest.raises(ModelError):
        spice.parse_rows("MODEL gain nan\n")
    with pytest.raises(ModelError):
        spice.check_log("Error on line 3: unknown device\n", "deck")


def test_a_failed_simulation_fails_the_run(tmp_path):
    with pytest.raises(ModelError):
        spice.run("broken", "* broken deck\nr1 a 0\nvx a 0 1 2 3 garbled\n.end\n", str(tmp_path), ["gain"])


def test_the_command_fails_without_its_environment(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "model"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_linear_table_keeps_a_knee_that_a_spline_would_ring_on():
    u = np.linspace(-0.06, 0.42, 9)
    v = np.array([0.0, 1.0])
    knee = [[max(0.0, a - 0.05) * (1 + b) for a in u] for b in v]
    table = Table(u, v, knee, cubic=False)
    assert table(0.0, 0.5) == pytest.approx(0.0, abs=1e-12)
    assert table(0.2, 1.0) == pytest.approx(0.3, abs=1e-9)
