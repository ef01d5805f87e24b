import math

import numpy as np
import pytest

from scripts import plot_settle, plot_wake

PERIOD = 1 / 2.44e9


def stepped(tau_up, tau_down, step=0.05, up=20e-9, down=60e-9, stop=100e-9):
    time = np.linspace(0, stop, 100001)
    level = np.where(time < up, 0.0, step * (1 - np.exp(-(time - up) / tau_up)))
    top = step * (1 - math.exp(-(down - up) / tau_up))
    level = np.where(time < down, level, top * np.exp(-(time - down) / tau_down))
    return time, 0.8 + level + 0.01 * np.sin(4 * math.pi * 2.44e9 * time)


def test_edges_known_answer():
    time, node = stepped(3e-9, 4e-9)
    rising, falling = plot_settle.edges(time, node, [20e-9, 60e-9])
    assert rising[:2] == (20e-9, 60e-9) and falling[0] == 60e-9 and falling[1] == time[-1]
    assert rising[6] == pytest.approx(3e-9 * math.log(20), abs=0.5e-9)
    assert falling[6] == pytest.approx(4e-9 * math.log(20), abs=0.5e-9)
    assert rising[4] == pytest.approx(0.85, abs=1e-3)
    assert falling[4] == pytest.approx(0.80, abs=1e-3)
    assert rising[5] == pytest.approx(0.0025, rel=0.02)


def test_edges_slower_fall_is_not_taken_for_the_rise():
    time, node = stepped(4e-9, 3e-9)
    rising, falling = plot_settle.edges(time, node, [20e-9, 60e-9])
    assert rising[6] > falling[6]


def write_wrdata(path, names, columns):
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def test_settle_plot_from_a_run_folder(tmp_path):
    time, node = stepped(3e-9, 3e-9)
    write_wrdata(tmp_path / "settle.dat", ["time", "v(xdut.vfb)"], [time, node])
    assert plot_settle.main([str(tmp_path), str(tmp_path / "settle.png"), "--steps", "20e-9", "60e-9"]) == 0
    assert (tmp_path / "settle.png").stat().st_size > 0


def test_settle_plot_fails_without_the_node(tmp_path):
    time, node = stepped(3e-9, 3e-9)
    write_wrdata(tmp_path / "settle.dat", ["time", "v(vfb)"], [time, node])
    assert plot_settle.main([str(tmp_path), str(tmp_path / "settle.png"), "--steps", "20e-9", "60e-9"]) == 1


def test_settle_plot_fails_on_steps_past_the_run(tmp_path):
    time, node = stepped(3e-9, 3e-9)
    write_wrdata(tmp_path / "settle.dat", ["time", "v(xdut.vfb)"], [time, node])
    assert plot_settle.main([str(tmp_path), str(tmp_path / "settle.png")]) == 1


def test_wake_plot_fails_on_a_missing_or_garbled_file(tmp_path):
    assert plot_wake.main([str(tmp_path), str(tmp_path / "wake.png")]) == 1
    (tmp_path / "wake.dat").write_text("time i(vpa)\n0 1e-3\n1e-9 x\n")
    assert plot_wake.main([str(tmp_path), str(tmp_path / "wake.png")]) == 1


def test_wake_plot_from_a_run_folder(tmp_path):
    time = np.linspace(0, 450e-9, 4501)
    current = np.where(time < 60e-9, 0.0, 7.5e-3 * (1 - np.exp(-(time - 60e-9) / 10e-9)))
    write_wrdata(tmp_path / "wake.dat", ["time", "i(vpa)"], [time, current])
    assert plot_wake.main([str(tmp_path), str(tmp_path / "wake.png")]) == 0
