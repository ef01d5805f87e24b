import math

import numpy as np
import pytest

from measure import cli

F = 2.44e9


def write_columns(path, names, columns):
    rows = np.column_stack(columns)
    with open(path, "w") as f:
        f.write(" " + " ".join(names) + "\n")
        for row in rows:
            f.write(" " + " ".join(f"{value:.9e}" for value in row) + "\n")


def figures(capsys):
    out = capsys.readouterr().out
    pairs = [line.split(" = ") for line in out.splitlines() if " = " in line]
    return {name: float(value) for name, value in pairs}


STEPS = [20e-9, 120e-9, 220e-9, 320e-9]


def settle_file(folder, taus, steps=(0.04, 0.015)):
    """VFB that moves exponentially towards 0, the first step, 0, the second step and 0 again."""
    time = np.linspace(0, 420e-9, 105001)
    targets = [steps[0], 0.0, steps[1], 0.0]
    level = np.zeros_like(time)
    start = 0.0
    for at, end, target, tau in zip(STEPS, STEPS[1:] + [1.0], targets, taus):
        inside = (time >= at) & (time < end)
        level[inside] = target + (start - target) * np.exp(-(time[inside] - at) / tau)
        start = target + (start - target) * math.exp(-(min(end, time[-1]) - at) / tau)
    node = 0.55 + level + 0.001 * np.sin(4 * math.pi * F * time)
    write_columns(folder / "settle.dat", ["time", "v(xdut.vfb)"], [time, node])


def run_settle(monkeypatch, folder, levels=("backoff", "compress")):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    return cli.main(["settle", "--steps", *(str(step) for step in STEPS), "--levels", *levels])


@pytest.mark.parametrize("slowest", [0, 1, 2, 3])
def test_settle_reports_the_slowest_of_four_edges(tmp_path, monkeypatch, capsys, slowest):
    taus = [2e-9] * 4
    taus[slowest] = 5e-9
    settle_file(tmp_path, taus)
    assert run_settle(monkeypatch, tmp_path) == 0
    result = figures(capsys)
    assert result["settle_ns"] == pytest.approx(5 * math.log(20), abs=0.5)
    names = ["rise_backoff_ns", "fall_backoff_ns", "rise_compress_ns", "fall_compress_ns"]
    for index, name in enumerate(names):
        assert result[name] == pytest.approx(taus[index] * 1e9 * math.log(20), abs=0.5)
    assert result["step_backoff_mv"] == pytest.approx(40, rel=0.01)
    assert result["step_compress_mv"] == pytest.approx(15, rel=0.01)
    assert result["overshoot_pct"] == pytest.approx(0, abs=0.2)


def test_settle_needs_two_steps_a_level(tmp_path, monkeypatch):
    settle_file(tmp_path, [2e-9] * 4)
    assert run_settle(monkeypatch, tmp_path, levels=("backoff",)) == 1


def test_settle_without_its_file_fails(tmp_path, monkeypatch):
    assert run_settle(monkeypatch, tmp_path) == 1


def test_missing_run_folder_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert cli.main(["gain"]) == 1


def test_gain_from_a_known_output(tmp_path, monkeypatch, capsys):
    time = np.linspace(0, 30e-9, 60001)
    peak = math.sqrt(2 * 100 * 1e-3 * 10 ** (-8 / 10))
    wave = peak / 2 * np.sin(2 * math.pi * F * time)
    write_columns(tmp_path / "gain.dat", ["time", "v(rfout_p)", "v(rfout_n)"], [time, wave, -wave])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert cli.main(["gain"]) == 0
    assert figures(capsys)["gain_db"] == pytest.approx(12.0, abs=0.02)


def calibrate_file(folder, done_at):
    time = np.linspace(0, 600e-9, 300001)
    amplitude = np.where(time < (done_at or 1.0), 0.05, math.sqrt(2 * 100 * 1e-3 * 10 ** (-8.5 / 10)) / 2)
    wave = amplitude * np.sin(2 * math.pi * F * time)
    done = np.where(time >= (done_at or 1.0), 1.8, 0.0)
    strobe = np.where((time % 50e-9 > 30e-9) & (time % 50e-9 < 40e-9), 1.8, 0.0)
    write_columns(folder / "calibrate.dat",
                  ["time", "v(rfout_p)", "v(rfout_n)", "v(cal_done_a)", "v(cal_fail_a)", "v(strobe_a)"],
                  [time, wave, -wave, done, np.zeros_like(time), strobe])


def test_calibrate_gain_after_done(tmp_path, monkeypatch, capsys):
    calibrate_file(tmp_path, 540e-9)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert cli.main(["calibrate"]) == 0
    result = figures(capsys)
    assert result["gain_db"] == pytest.approx(11.5, abs=0.02)
    assert result["steps"] == 12
    assert result["done_ns"] == pytest.approx(540, abs=0.1)


def test_calibrate_without_done_fails(tmp_path, monkeypatch):
    calibrate_file(tmp_path, None)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert cli.main(["calibrate"]) == 1


def test_logged_figure(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text("x\ncompress_input_dbm = -8.25\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert cli.logged("compress_input_dbm") == -8.25
    (tmp_path / "run.log").write_text("compress_input_dbm = nan-ish\n")
    with pytest.raises(cli.WaveformError):
        cli.logged("compress_input_dbm")


def p1db_file(path, saturation_dbm, supply_ma, count=24, low=None):
    from test_p1db import rapp

    step, first = 20e-9, 10e-9
    time = np.linspace(0, first + count * step, 400001)
    index = np.clip(((time - first) // step).astype(int), 0, count - 1)
    levels = -20.0 + index if low is None else np.where(index == 0, -20.0, low + index - 1)
    peaks = np.sqrt(2 * 100 * 1e-3 * 10 ** (rapp(levels, saturation_dbm=saturation_dbm) / 10))
    wave = peaks / 2 * np.sin(2 * math.pi * F * time)
    current = -1e-3 * (supply_ma + 0.5 * (levels + 20.0))
    write_columns(path, ["time", "v(rfout_p)", "v(rfout_n)", "i(vsupply)"], [time, wave, -wave, current])


def test_p1db_extension_and_pae(tmp_path, monkeypatch, capsys):
    from test_p1db import exact_input_p1db

    p1db_file(tmp_path / "p1db_on.dat", 8.0, 10.0)
    p1db_file(tmp_path / "p1db_off.dat", 5.0, 9.0)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert cli.main(["p1db", "--first", "10e-9", "--count", "24"]) == 0
    result = figures(capsys)
    on = exact_input_p1db(saturation_dbm=8.0) + 14.0
    off = exact_input_p1db(saturation_dbm=5.0) + 14.0
    assert result["p1db_dbm"] == pytest.approx(on, abs=0.1)
    assert result["extension_db"] == pytest.approx(on - off, abs=0.15)
    assert result["iq_on_ma"] == pytest.approx(10.0, abs=0.01)
    assert result["iq_off_ma"] == pytest.approx(9.0, abs=0.01)
    at_input = on - 14.0
    supply = 1.8 * 1e-3 * (10.0 + 0.5 * (at_input + 20.0))
    pae = 100 * 1e-3 * (10 ** (on / 10) - 10 ** (at_input / 10)) / supply
    assert result["pae_pct"] == pytest.approx(pae, rel=0.05)


def test_p1db_sweep_that_skips_to_a_higher_level(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    for low in (None, -12.0):
        count = 24 if low is None else 17
        p1db_file(tmp_path / "p1db_on.dat", 8.0, 10.0, count, low)
        p1db_file(tmp_path / "p1db_off.dat", 5.0, 9.0, count, low)
        extra = [] if low is None else ["--low", str(low)]
        assert cli.main(["p1db", "--first", "10e-9", "--count", str(count), *extra]) == 0
        result = figures(capsys)
        if low is None:
            full = result
    for name in ("p1db_dbm", "extension_db", "pae_pct", "iq_on_ma", "gain_ss_db"):
        assert result[name] == pytest.approx(full[name], abs=0.011)


def test_p1db_sweep_read_with_the_wrong_levels_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    p1db_file(tmp_path / "p1db_on.dat", 8.0, 10.0, 17, -12.0)
    p1db_file(tmp_path / "p1db_off.dat", 5.0, 9.0, 17, -12.0)
    assert cli.main(["p1db", "--first", "10e-9", "--count", "17", "--low", "-12"]) == 0
    right = figures(capsys)["p1db_dbm"]
    status = cli.main(["p1db", "--first", "10e-9", "--count", "17"])
    if status == 0:
        assert abs(figures(capsys)["p1db_dbm"] - right) > 0.5


def port_file(path, pin_currents):
    frequency = np.array([1e9, 2e9, 3e9])
    names, columns = ["frequency"], [frequency]
    for name, value in pin_currents.items():
        names += [f"re{name}", f"im{name}"]
        columns += [np.full(3, value), np.zeros(3)]
    write_columns(path, names, columns)


def test_even_mode_stability_takes_the_sum_of_pin_currents(tmp_path, monkeypatch, capsys):
    # 10 mS from each pin to ground, a one-way 50 mS transfer: 50 ohm against 25 ohm, mu = 1/|S22| = 3
    port_file(tmp_path / "stab1_cm.dat", {"1p": -0.01, "1n": -0.01, "2p": -0.025, "2n": -0.025})
    port_file(tmp_path / "stab2_cm.dat", {"1p": 0.0, "1n": 0.0, "2p": -0.01, "2n": -0.01})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert cli.main(["stability", "--mode", "common", "--files", "stab1_cm.dat", "stab2_cm.dat"]) == 0
    assert figures(capsys)["mu_min"] == pytest.approx(3.0, rel=1e-6)


def test_differential_stability_of_the_same_network(tmp_path, monkeypatch, capsys):
    # driven +-1/2 V, the same pins give 5 mS differential: 200 ohm against 100 ohm, mu = 3
    port_file(tmp_path / "stab1.dat", {"1p": -0.005, "1n": 0.005, "2p": -0.0125, "2n": 0.0125})
    port_file(tmp_path / "stab2.dat", {"1p": 0.0, "1n": 0.0, "2p": -0.005, "2n": 0.005})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert cli.main(["stability"]) == 0
    assert figures(capsys)["mu_min"] == pytest.approx(3.0, rel=1e-6)
