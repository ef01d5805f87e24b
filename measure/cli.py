"""Figures of the benches, printed as `name = value` from the files a run leaves in SIGNOFF_DIR."""
import argparse
import math
import os
import re
import sys

import numpy as np

from . import calibration, codes, flow, netlist, p1db, rf, settle, stability, stress, wake
from .waveform import WaveformError, column, read_raw_ascii, read_wrdata

CARRIER = 2.44e9


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WaveformError("SIGNOFF_DIR is not set")
    return folder


def path(name):
    return os.path.join(run_dir(), name)


def logged(name):
    """A figure that the deck printed in run.log as `name = value`."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$")
    try:
        with open(path("run.log")) as f:
            found = [pattern.match(line) for line in f]
    except OSError as error:
        raise WaveformError(f"run.log: {error.strerror}") from error
    values = [m.group(1) for m in found if m]
    if not values:
        raise WaveformError(f"run.log has no {name}")
    try:
        return float(values[-1])
    except ValueError:
        raise WaveformError(f"run.log: {name} = {values[-1]} is not a number") from None


def differential(vectors):
    return column(vectors, "time"), column(vectors, "v(rfout_p)") - column(vectors, "v(rfout_n)")


def show(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}")


def output_peak(file, window):
    time, out = differential(read_wrdata(path(file)))
    return rf.amplitude(time, out, CARRIER, time[-1] - window, time[-1])


# BENCHES

def gain(args):
    show("gain_db", rf.gain_db(output_peak(args.file, args.window), args.pin))


def gain_codes(args):
    gains = [rf.gain_db(output_peak(f"gain_code_{code}", args.window), args.pin) for code in range(args.codes)]
    for code, gain in enumerate(gains):
        print(f"code {code} gain {gain:.3f}")
    code, step = codes.target_code(gains, args.target)
    show("target_code", code)
    show("target_step_db", step)
    show("least_step_db", codes.least_step(gains))
    show("full_scale_db", gains[-1])


def compress(args):
    small = rf.gain_db(output_peak("compress_ss.dat", args.window), args.pin)
    level = logged("compress_input_dbm")
    large = rf.dbm(output_peak("compress_big.dat", args.window))
    show("small_signal_db", small)
    show("output_dbm", large)
    show("compression_db", small - (large - level))


def sweep_levels(args):
    if args.low is None:
        return args.start + np.arange(args.count)
    return calibration.sweep_levels(args.start, args.low, args.count)


def sweep(file, args):
    vectors = read_wrdata(path(file))
    time, out = differential(vectors)
    supply = column(vectors, "i(vsupply)")
    levels = sweep_levels(args)
    outputs = p1db.step_powers(time, out, CARRIER, args.first, args.step, args.count, args.window)
    currents = -p1db.step_means(time, supply, args.first, args.step, args.count, args.window)
    at_input, at_output = p1db.compression_point(levels, outputs)
    return levels, outputs, currents, at_input, at_output


def p1db_bench(args):
    vdd = float(os.environ.get("SIGNOFF_VDD", args.vdd))
    levels, outputs, currents, at_input, at_output = sweep("p1db_on.dat", args)
    _, off_outputs, off_currents, _, off_output = sweep("p1db_off.dat", args)
    supply_power = vdd * p1db.interpolate(levels, currents, at_input)
    added = 1e-3 * (10 ** (at_output / 10) - 10 ** (at_input / 10))
    show("gain_ss_db", outputs[0] - levels[0])
    show("input_p1db_dbm", at_input)
    show("p1db_dbm", at_output)
    show("p1db_off_dbm", off_output)
    show("extension_db", at_output - off_output)
    show("pae_pct", 100 * added / supply_power)
    show("iq_on_ma", currents[0] * 1e3)
    show("iq_off_ma", off_currents[0] * 1e3)


def settle_bench(args):
    vectors = read_wrdata(path(args.file))
    time, node = column(vectors, "time"), column(vectors, args.node)
    if len(args.steps) != 2 * len(args.levels):
        raise WaveformError("each level needs a rising and a falling step")
    period = 1.0 / CARRIER
    found = settle.edges(time, node, period, args.steps)
    for index, level in enumerate(args.levels):
        (rise, band, change, _), (fall, *_) = found[2 * index], found[2 * index + 1]
        show(f"rise_{level}_ns", rise * 1e9)
        show(f"fall_{level}_ns", fall * 1e9)
        show(f"step_{level}_mv", change * 1e3)
    ripple = settle.ripple(time, node, period, args.steps[1] - 10e-9, args.steps[1])
    show("settle_ns", max(seconds for seconds, *_ in found) * 1e9)
    show("band_mv", min(band for _, band, *_ in found) * 1e3)
    show("ripple_mv", ripple * 1e3)
    show("overshoot_pct", max(share for *_, share in found) * 100)


def wake_bench(args):
    vectors = read_wrdata(path(args.file))
    seconds, final = wake.settle_after(column(vectors, "time"), column(vectors, "i(vpa)"), args.release)
    show("settle_ns", seconds * 1e9)
    show("final_ma", final * 1e3)


def stress_bench(args):
    vectors = read_raw_ascii(path(args.file))
    root = os.getcwd()
    subcircuits, top = netlist.read([path("run.sp")], search=[run_dir(), root])
    devices = netlist.flatten(subcircuits, top)
    volts, device, which = stress.worst(devices, vectors, args.start, args.under)
    probed = len(stress.named_under(devices, args.under))
    print(f"worst device {device} {which}, {probed} devices probed under '{args.under}'")
    show("devices", probed)
    show("vmax_v", volts, digits=5)


# Differential ports are driven +-1/2 V and take half the difference of the pin currents, so
# Z0 is 100 ohm. Even-mode ports are driven 1 V on both pins and take the sum, so Z0 is the two
# 50 ohm halves in parallel.
PORT_IMPEDANCE = {"differential": 100.0, "common": 25.0}


def port_currents(vectors, mode="differential"):
    frequency = column(vectors, "frequency")
    currents = []
    for port in (1, 2):
        plus = column(vectors, f"re{port}p") + 1j * column(vectors, f"im{port}p")
        minus = column(vectors, f"re{port}n") + 1j * column(vectors, f"im{port}n")
        currents.append(-(plus - minus) / 2 if mode == "differential" else -(plus + minus))
    return frequency, currents


def stability_bench(args):
    frequency, (i11, i21) = port_currents(read_wrdata(path(args.files[0])), args.mode)
    frequency_2, (i12, i22) = port_currents(read_wrdata(path(args.files[1])), args.mode)
    if not np.allclose(frequency, frequency_2):
        raise WaveformError("the two port runs have other frequencies")
    s = stability.s_from_y(i11, i12, i21, i22, PORT_IMPEDANCE[args.mode])
    value, at = stability.worst(frequency, stability.mu(*s))
    show("mu_min", value)
    show("mu_min_at_ghz", at / 1e9)
    show("s21_db_at_carrier", 20 * math.log10(abs(np.interp(CARRIER, frequency, np.abs(s[2])))))


def level_at(time, value, at, threshold):
    return float(np.interp(at, time, value)) > threshold


def function_bench(args):
    vectors = read_wrdata(path("function.dat"))
    time, out = differential(vectors)
    half = float(os.environ.get("SIGNOFF_VDD", args.vdd)) / 2
    stage_ma = 1e3 * float(np.mean(column(vectors, "i(vpa)")[(time > 130e-9) & (time < 150e-9)]))
    gain_value = rf.gain_db(rf.amplitude(time, out, CARRIER, args.low_end - 8e-9, args.low_end), args.low_dbm)
    vfb = column(vectors, "v(xdut.vfb)")
    lift_mv = 1e3 * (np.mean(vfb[(time > args.high_end - 10e-9) & (time <= args.high_end)])
                     - np.mean(vfb[(time > args.low_end - 10e-9) & (time <= args.low_end)]))
    detector = column(vectors, "v(xdut.detp)") - column(vectors, "v(xdut.detn)")
    detector_low = float(np.interp(args.low_end, time, detector))
    detector_high = float(np.interp(args.high_end, time, detector))
    comparator_low = level_at(time, column(vectors, "v(cmp)"), args.low_end - 1e-9, half)
    comparator_high = level_at(time, column(vectors, "v(cmp)"), args.high_end - 1e-9, half)
    codes_loaded = all(level_at(time, column(vectors, f"v({bit})"), args.low_end, half) == want
                       for bit, want in (("base0", True), ("base4", True), ("gain4", True), ("loop_en", True)))
    checks = {
        "wakes": 1.0 < stage_ma < 20.0,
        "codes": codes_loaded,
        "gain": gain_value >= 12.0,
        "lift": lift_mv > 5.0,
        "detector": detector_low < 0 < detector_high,
        "comparator": (not comparator_low) and comparator_high,
    }
    show("stage_ma", stage_ma)
    show("gain_db", gain_value)
    show("vfb_lift_mv", lift_mv)
    show("detector_low_mv", detector_low * 1e3)
    show("detector_high_mv", detector_high * 1e3)
    show("comparator_low", float(comparator_low))
    show("comparator_high", float(comparator_high))
    for name, passed in checks.items():
        if not passed:
            print(f"function check failed: {name}")
    show("ok", float(all(checks.values())))


def calibrate_bench(args):
    vectors = read_wrdata(path("calibrate.dat"))
    time, out = differential(vectors)
    half = float(os.environ.get("SIGNOFF_VDD", args.vdd)) / 2
    done = column(vectors, "v(cal_done_a)") > half
    if not done.any():
        raise WaveformError("CAL_DONE never rose within the step bound")
    done_at = time[np.argmax(done)]
    if time[-1] - done_at < args.window + 20e-9:
        raise WaveformError("run ends too soon after CAL_DONE")
    strobe = column(vectors, "v(strobe_a)") > half
    steps = int(np.count_nonzero(strobe[1:] & ~strobe[:-1]))
    show("steps", steps)
    show("done_ns", done_at * 1e9)
    show("cal_fail", float(level_at(time, column(vectors, "v(cal_fail_a)"), time[-1], half)))
    show("gain_db", rf.gain_db(rf.amplitude(time, out, CARRIER, time[-1] - args.window, time[-1]), args.final_dbm))


def read_text(name):
    try:
        with open(name) as f:
            return f.read()
    except OSError as error:
        raise WaveformError(f"{name}: {error.strerror}") from error


def flow_bench(args):
    routing, antenna_nets, antenna_pins = flow.route_violations(read_text(args.route))
    setup, hold, corners = flow.worst_slacks([read_text(name) for name in args.timing])
    for name, corner_setup, corner_hold in corners:
        print(f"corner {name}: setup slack {corner_setup:.4f} ns, hold slack {corner_hold:.4f} ns")
    show("routing_violations", routing)
    show("antenna_nets", antenna_nets)
    show("antenna_pins", antenna_pins)
    show("route_violations", routing + antenna_nets + antenna_pins)
    show("setup_slack_ns", setup)
    show("hold_slack_ns", hold)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure")
    commands = parser.add_subparsers(dest="bench", required=True)

    command = commands.add_parser("gain")
    command.add_argument("--file", default="gain.dat")
    command.add_argument("--pin", type=float, default=-20.0)
    command.add_argument("--window", type=float, default=8e-9)
    command.set_defaults(run=gain)

    command = commands.add_parser("gain_codes")
    command.add_argument("--pin", type=float, default=-20.0)
    command.add_argument("--window", type=float, default=8e-9)
    command.add_argument("--codes", type=int, default=32)
    command.add_argument("--target", type=float, default=12.0)
    command.set_defaults(run=gain_codes)

    command = commands.add_parser("compress")
    command.add_argument("--pin", type=float, default=-20.0)
    command.add_argument("--window", type=float, default=8e-9)
    command.set_defaults(run=compress)

    command = commands.add_parser("p1db")
    command.add_argument("--start", type=float, default=-20.0)
    command.add_argument("--count", type=int, required=True)
    command.add_argument("--low", type=float, help="level of the second step, from which the steps climb 1 dB")
    command.add_argument("--first", type=float, required=True)
    command.add_argument("--step", type=float, default=20e-9)
    command.add_argument("--window", type=float, default=8e-9)
    command.add_argument("--vdd", type=float, default=1.8)
    command.set_defaults(run=p1db_bench)

    command = commands.add_parser("settle")
    command.add_argument("--file", default="settle.dat")
    command.add_argument("--node", default="v(xdut.vfb)")
    command.add_argument("--steps", type=float, nargs="+", required=True,
                         help="times of the rising and the falling step of each level, in order")
    command.add_argument("--levels", nargs="+", required=True, help="a name for each level")
    command.set_defaults(run=settle_bench)

    command = commands.add_parser("wake")
    command.add_argument("--file", default="wake.dat")
    command.add_argument("--release", type=float, required=True)
    command.set_defaults(run=wake_bench)

    command = commands.add_parser("stress")
    command.add_argument("--file", default="stress.raw")
    command.add_argument("--start", type=float, default=0.0)
    command.add_argument("--under", default="xdut.")
    command.set_defaults(run=stress_bench)

    command = commands.add_parser("stability")
    command.add_argument("--mode", choices=sorted(PORT_IMPEDANCE), default="differential")
    command.add_argument("--files", nargs=2, default=["stab1.dat", "stab2.dat"])
    command.set_defaults(run=stability_bench)

    command = commands.add_parser("function")
    command.add_argument("--low-dbm", type=float, default=-20.0)
    command.add_argument("--low-end", type=float, default=250e-9)
    command.add_argument("--high-end", type=float, default=350e-9)
    command.add_argument("--vdd", type=float, default=1.8)
    command.set_defaults(run=function_bench)

    command = commands.add_parser("calibrate")
    command.add_argument("--final-dbm", type=float, default=-20.0)
    command.add_argument("--window", type=float, default=8e-9)
    command.add_argument("--vdd", type=float, default=1.8)
    command.set_defaults(run=calibrate_bench)

    command = commands.add_parser("flow")
    command.add_argument("--route", required=True)
    command.add_argument("--timing", nargs="+", required=True)
    command.set_defaults(run=flow_bench)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except WaveformError as error:
        print(f"measure {args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
