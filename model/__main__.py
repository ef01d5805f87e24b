"""The model bench: block simulations at this corner and sample, the two-step search, and its figures."""
import math
import os
import sys
import time

import numpy as np

from measure import calibration, rf
from measure.waveform import WaveformError, column, read_wrdata

from . import decks, search, spice
from .describing import Spline
from .path import Core, Detector, Driver, Path, comparator_offset, dac_currents, grid, reshape
from .spice import ModelError

CARRIER = 2.44e9
RESET_CODE = 16
FIRST_LEVEL = -12.0
SMALL_LEVEL = -20.0
TARGET_GAIN = 12.0
AC_CODES = [0, 6, 12, 18, 24, 31, RESET_CODE]
SWING_SHIFTS = [-0.8 + 0.2 * index for index in range(10)]
LIFT_CODES = [0, 8, 16, 24, 31]
LOW_GAIN_CODES = [1, 3, 5]
WHOLE_STOP = 6e-9
WHOLE_WINDOW = 6 / CARRIER
COMPARATOR_SPAN = 0.016
COMPARATOR_STROBES = 32

DETECTOR_GRIDS = {"RF_SWEEP": (-1.44, 1.44, 0.03), "REF_SWEEP": (0.0, 1.2, 0.03)}
DRIVER_GRIDS = {"GATE_SWEEP": (0.2, 1.6, 0.05), "SWING_SWEEP": (-0.7, 0.9, 0.1)}


def core_grids(vdd, full_scale_gain):
    return {"DELTA_SWEEP": (-0.08, 0.40, 0.08), "GAIN_SWEEP": (0.0, full_scale_gain, full_scale_gain / 4),
            "SENSE_SWEEP": (0.6, 2.2, 0.2), "SS_SWEEP": (-0.05, 0.45, 0.1),
            "DRIVE_LOW_SWEEP": (-0.8, -0.4, 0.1), "DRIVE_SWEEP": (-0.35, 0.85, 0.05),
            "DRAIN_SWEEP": (0.05, vdd + 1.65, (vdd + 1.6) / 5)}


def amplitude_for(output_dbm):
    """Output amplitude a side for a power into 100 ohms differential."""
    return rf.peak_for_dbm(output_dbm) / 2


def show(name, value):
    if not math.isfinite(value):
        raise ModelError(f"{name} is not a number")
    print(f"{name} = {value:.4f}")


def main():
    started = time.time()
    header, netlist, folder = spice.environment()
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(vdd):
        raise ModelError("SIGNOFF_VDD is not set")

    # BIAS AND DACS
    rows = spice.run("bias", decks.bias(header, netlist), folder, ["fixed", "bit"])
    iq, isense, idet, ireg, base_zero, gain_zero = rows["fixed"][0]
    if len(rows["bit"]) != 5:
        raise ModelError("bias deck gave no row for every bit")
    base_currents = dac_currents(base_zero, [row[0] for row in rows["bit"]])
    gain_currents = dac_currents(gain_zero, [row[1] for row in rows["bit"]])
    currents = dict(iq=iq, isense=isense, idet=idet, ireg=ireg, ibase=base_currents[RESET_CODE],
                    igain=gain_currents[RESET_CODE])

    # PATH AC, LOOP OFF AT THE RESET GAIN CODE
    steps = [(f"c{code}", base_currents[code], gain_currents[RESET_CODE], 0) for code in AC_CODES]
    rows = spice.run("path", decks.path_ac(header, netlist, currents, steps, SWING_SHIFTS), folder,
                     [f"{kind}_c{code}" for code in AC_CODES for kind in ("op", "ac")]
                     + [f"swing_{index}" for index in range(len(SWING_SHIFTS))])
    swing = [rows[f"swing_{index}"][0][0] for index in range(len(SWING_SHIFTS))]
    names = ["input_db", "driver_db", "interstage_db", "stage_db", "transformer_db", "gain_db",
             "sense_ratio", "cascode_ratio", "detector_ratio"]
    sampled = base_currents[sorted(set(AC_CODES))]
    ac = {"currents": sampled}
    for index, name in enumerate(names):
        ac[name] = Spline(sampled, [rows[f"ac_c{code}"][0][index] for code in sorted(set(AC_CODES))])
    ac["gate_op"] = Spline(sampled, [rows[f"op_c{code}"][0][1] for code in sorted(set(AC_CODES))])
    ac["swing"] = (np.array(SWING_SHIFTS), np.array(swing))

    # DETECTOR AND COMPARATOR
    rows = spice.run("detector", decks.detector(header, netlist, currents, DETECTOR_GRIDS), folder,
                     ["difference", "common"])
    levels = grid(*DETECTOR_GRIDS["RF_SWEEP"])
    references = grid(*DETECTOR_GRIDS["REF_SWEEP"])
    difference = reshape(rows["difference"][0], levels, references, "detector")
    common = reshape(rows["common"][0], levels, references, "detector common mode")
    ratio = float(ac["detector_ratio"](base_currents[RESET_CODE]))
    # The references are the bench's, a side: the first for 0 dBm out, the second on the law
    # through both trip references.
    first_reference = calibration.reference_for(FIRST_LEVEL + TARGET_GAIN) / 2
    middle = float(np.interp(first_reference, references, common[:, len(levels) // 2]))
    rows = spice.run("comparator", decks.comparator(header, netlist, middle, COMPARATOR_SPAN,
                                                    COMPARATOR_STROBES), folder, ["decision", "input"])
    offset = comparator_offset(rows["input"][0], rows["decision"][0], vdd)
    detector = Detector(levels, references, difference, ratio, offset)

    # DRAWN CORE AND DRIVER TABLES
    grids = core_grids(vdd, gain_currents[-1])
    gain_grid = grid(*grids["GAIN_SWEEP"])
    cascode = float(ac["cascode_ratio"](base_currents[RESET_CODE]))
    low_gains = gain_currents[LOW_GAIN_CODES]
    rows = spice.run("core", decks.core(header, netlist, currents, cascode, low_gains, grids), folder,
                     ["loop_off", "loop_off_zero", "quiescent", "loop", "loop_low", "sense", "drain_low", "gate_low", "drain", "gate"])
    core = Core(vdd, rows, grids, gain_grid, low_gains)
    driver_currents = dict(currents, ibase=base_currents[RESET_CODE])
    rows = spice.run("driver", decks.driver(header, netlist, driver_currents, DRIVER_GRIDS), folder,
                     ["drain", "vct"])
    driver = Driver(rows, DRIVER_GRIDS)
    path = Path(vdd, ac, core, driver, gain_currents[RESET_CODE])

    # STEP 1, LOOP OFF, GAIN CODE 0, -12 DBM, BASE CODE UP
    reset_gain = gain_currents[RESET_CODE]
    first_gain = gain_currents[0]

    def first_reached(code):
        amplitude, _ = path.output(FIRST_LEVEL, base_currents[code], first_gain, False)
        return detector.reached(amplitude, first_reference)

    base_code, base_failed = search.upward(first_reached)

    # STEP 2, LOOP ON, 3 DB BELOW THE UNCALIBRATED P1DB, GAIN CODE UP
    _, _, p1db_uncal = path.sweep(base_currents[RESET_CODE], reset_gain, True)
    level2 = p1db_uncal - 3.0
    second_reference = calibration.reference_for(level2 + TARGET_GAIN) / 2
    base_current = base_currents[base_code]

    def second_reached(code):
        amplitude, _ = path.output(level2, base_current, gain_currents[code], True)
        return detector.reached(amplitude, second_reference)

    gain_code, gain_failed = search.upward(second_reached)
    found_gain = gain_currents[gain_code]

    # CALIBRATED GAIN AND EXPANSION
    steps = [("found", base_current, found_gain, 1)]
    found_currents = dict(currents, igain=found_gain)
    rows = spice.run("found", decks.path_ac(header, netlist, found_currents, steps), folder, ["ac_found"])
    cal_gain = rows["ac_found"][0][5]
    levels_cal, gains_cal, p1db_cal = path.sweep(base_current, found_gain, True)
    small = path.gain_db(-30.0, base_current, found_gain, True)
    below = gains_cal[levels_cal < p1db_cal]
    if not below.size:
        raise ModelError("calibrated gain compressed at the first level of its sweep")
    # Measured against the AC small-signal gain, so that a curve that only compresses reads a
    # small negative figure that still moves with the sample, instead of a flat zero.
    expansion = float(np.max(below)) - cal_gain

    # WHOLE PATH AT THE FOUND CODES
    # Only the nominal run is held to the model's agreement, so mismatch samples skip the whole
    # path, whose operating point is the slowest part of a run.
    whole_gain = None
    if not os.environ.get("SIGNOFF_SEED"):
        spice.run("whole", decks.whole(header, netlist, base_code, gain_code, WHOLE_STOP), folder, ["whole"])
        try:
            vectors = read_wrdata(os.path.join(folder, "whole.dat"))
            time_points = column(vectors, "time")
            output = column(vectors, "v(rfout_p)") - column(vectors, "v(rfout_n)")
            whole_gain = rf.gain_db(rf.amplitude(time_points, output, CARRIER, WHOLE_STOP - WHOLE_WINDOW,
                                                 WHOLE_STOP), SMALL_LEVEL)
        except WaveformError as error:
            raise ModelError(f"whole path: {error}") from None

    # FIGURES
    step_from = base_code - 1 if base_code > 0 else 1
    base_step = abs(float(ac["gain_db"](base_currents[base_code])) - float(ac["gain_db"](base_currents[step_from])))
    flatness = (path.gain_db(FIRST_LEVEL, base_current, first_gain, False)
                - path.gain_db(SMALL_LEVEL, base_current, first_gain, False))
    if whole_gain is not None:
        show("gain_error_db", abs(cal_gain - whole_gain))
        show("whole_gain_db", whole_gain)
    show("cal_gain_db", cal_gain)
    show("cal_expansion_db", expansion)
    show("model_gain_db", small)
    show("base_code", base_code)
    show("gain_code", gain_code)
    show("cal_fail", int(base_failed or gain_failed))
    show("base_step_db", base_step)
    show("flatness_db", flatness)
    show("p1db_uncal_dbm", p1db_uncal)
    show("level2_dbm", level2)
    show("p1db_cal_dbm", p1db_cal)
    show("first_reference_v", 2 * first_reference)
    show("second_reference_v", 2 * second_reference)
    show("comparator_offset_mv", 1e3 * offset)
    show("detector_offset_mv", 1e3 * detector.zero)
    for code in LIFT_CODES:
        _, lifted = path.output(level2, base_current, gain_currents[code], True)
        show(f"lift_code{code}_mv", 1e3 * (lifted - path.quiescent_vfb(gain_currents[code], True)))
    show("model_seconds", time.time() - started)


if __name__ == "__main__":
    try:
        main()
    except (ModelError, WaveformError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
