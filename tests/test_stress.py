import os

import numpy as np
import pytest

from measure import netlist, stress
from measure.waveform import WaveformError

CELLS = """* cells
.subckt stage in out vdd vss
xm1 out in mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29
+ pd=2.58 ps=2.58
r1 mid vss 10
xm2 out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ; pull-up
.ends
.subckt pair a b vdd vss
x1 a inner vdd vss stage
x2 inner b vdd vss stage
.ends
"""

DECK = """* deck
.include cells.spice
xdut in out vdd 0 pair
.control
tran 1p 1n
.endc
"""


def write(folder):
    (folder / "cells.spice").write_text(CELLS)
    (folder / "run.sp").write_text(DECK)
    return str(folder / "run.sp")


def test_flatten_names_nodes_as_ngspice(tmp_path):
    devices = netlist.flatten(*netlist.read([write(tmp_path)]))
    assert ("xdut.x1.xm1", "sky130_fd_pr__nfet_01v8", "xdut.inner", "in", "xdut.x1.mid") in devices
    assert ("xdut.x2.xm2", "sky130_fd_pr__pfet_01v8", "out", "xdut.inner", "vdd") in devices
    assert len(devices) == 4


def test_worst_terminal_voltage(tmp_path):
    devices = netlist.flatten(*netlist.read([write(tmp_path)]))
    time = np.linspace(0, 1e-9, 11)
    vectors = {"time": time, "v(in)": np.full(11, 0.2), "v(out)": np.full(11, 1.0),
               "v(vdd)": np.full(11, 1.8), "v(xdut.inner)": np.linspace(0, 2.1, 11),
               "v(xdut.x1.mid)": np.zeros(11), "v(xdut.x2.mid)": np.full(11, 0.1)}
    volts, device, which = stress.worst(devices, vectors)
    assert volts == pytest.approx(2.1)
    assert (device, which) in {("xdut.x1.xm1", "vds"), ("xdut.x2.xm1", "vgs")}
    vectors["v(xdut.inner)"] = np.full(11, 0.5)
    vectors["v(out)"] = np.linspace(1.0, -0.5, 11)
    volts, device, which = stress.worst(devices, vectors)
    assert volts == pytest.approx(2.3)
    assert device == "xdut.x2.xm2"


def test_unsaved_node_fails(tmp_path):
    devices = netlist.flatten(*netlist.read([write(tmp_path)]))
    with pytest.raises(WaveformError):
        stress.worst(devices, {"time": np.zeros(3), "v(in)": np.zeros(3)})


def test_missing_include_fails(tmp_path):
    (tmp_path / "run.sp").write_text(DECK)
    with pytest.raises(WaveformError):
        netlist.read([str(tmp_path / "run.sp")])


def test_devices_outside_the_prefix_are_left_out(tmp_path):
    devices = netlist.flatten(*netlist.read([write(tmp_path)]))
    time = np.linspace(0, 1e-9, 11)
    vectors = {"time": time, "v(in)": np.zeros(11), "v(out)": np.full(11, 1.0),
               "v(vdd)": np.full(11, 1.8), "v(xdut.inner)": np.full(11, 0.5),
               "v(xdut.x1.mid)": np.zeros(11), "v(xdut.x2.mid)": np.zeros(11)}
    assert stress.worst(devices, vectors, under="xdut.x2.")[1].startswith("xdut.x2.")
    with pytest.raises(WaveformError):
        stress.worst(devices, vectors, under="xbench.")
