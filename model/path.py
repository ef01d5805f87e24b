"""The path model: stage gains from AC, AM-AM from DC tables by describing functions."""
import numpy as np

from measure import p1db, rf

from .describing import Table, angles, average, bisect, interpolate, load_for_gain, load_line
from .spice import ModelError

SWING_PASSES = 3


def grid(start, stop, step):
    count = int(round((stop - start) / step)) + 1
    return start + step * np.arange(count)


def reshape(values, inner, outer, name):
    values = np.asarray(values, dtype=float)
    if values.size != len(inner) * len(outer):
        raise ModelError(f"{name}: {values.size} points, expected {len(inner)} by {len(outer)}")
    return values.reshape(len(outer), len(inner))


# DACS

def dac_currents(zero, bits):
    """Current at each code from code 0 and each bit alone, since the steered cells add."""
    steps = [current - zero for current in bits]
    return np.array([zero + sum(steps[bit] for bit in range(5) if (code >> bit) & 1) for code in range(32)])


# DETECTOR AND COMPARATOR

class Detector:
    """Output difference averaged over a carrier period, against RF-gate amplitude and reference."""

    def __init__(self, rf_levels, references, difference, ratio, comparator_offset):
        self.table = Table(rf_levels, references, difference, "detector table")
        self.references = references
        self.ratio = ratio
        self.zero = float(self.table(0.0, 0.0))
        self.comparator_offset = comparator_offset

    def averaged(self, amplitude, reference):
        theta = angles()
        return float(average(self.table(self.ratio * amplitude * np.sin(theta), reference)))

    def reference_for(self, amplitude):
        """Reference that balances the offset-free law at an output amplitude a side."""
        return bisect(lambda reference: self.averaged(amplitude, reference) - self.zero,
                      self.references[0], self.references[-1])

    def reached(self, amplitude, reference):
        return self.averaged(amplitude, reference) > self.comparator_offset


def comparator_offset(inputs, decisions, vdd):
    """Input difference midway between the last low and the first high decision of a rising ramp."""
    high = np.asarray(decisions) > vdd / 2
    if high[0] or not high[-1]:
        raise ModelError("comparator ramp does not cross its offset")
    first = int(np.argmax(high))
    if not np.all(high[first:]):
        raise ModelError("comparator decisions do not settle high after the crossing")
    return 0.5 * (inputs[first - 1] + inputs[first])


# SIGNAL PATH

class Path:
    def __init__(self, vdd, ac, core, driver, reset_gain_current):
        self.vdd = vdd
        self.ac = ac                        # base current -> per-stage figures, loop off at the reset gain code
        self.core = core
        self.driver = driver
        self.reset_gain_current = reset_gain_current

        # output stage load from its AC gain at the loop-off bias
        stage_gain = 10 ** (self.ac["stage_db"](self.ac["currents"][-1]) / 20)
        self.output_load = load_for_gain(core.current, core.vfb_off, vdd, stage_gain)

    def stage(self, name, base_current):
        return float(self.ac[name](base_current))

    def interstage_factor(self, amplitude, centre):
        """Interstage ratio against its value at VFB, as the output gates swing about centre.

        The AC ratio with VFB forced at each shift is averaged over the swing with weight
        cos^2, the describing function of a bias-dependent input capacitance.
        """
        shifts, ratios = self.ac["swing"]
        linear = 10 ** (ratios / 20)
        theta = angles()
        weight = np.cos(theta) ** 2
        values = interpolate(shifts, linear, centre + amplitude * np.sin(theta))
        return float(np.sum(values * weight) / np.sum(weight) / interpolate(shifts, linear, 0.0))

    def quiescent_vfb(self, gain_current, loop):
        if not loop:
            if abs(gain_current - self.reset_gain_current) <= 1e-9:
                return self.core.vfb_off
            if abs(gain_current) < 1e-7:  # code 0 leaves only leakage
                return self.core.vfb_off_zero
            raise ModelError("loop-off tables hold gain codes 0 and 16 only")
        return self.core.loop_vfb(0.0, gain_current)

    def output(self, input_dbm, base_current, gain_current, loop):
        """Output amplitude a side, and VFB, at an available input power."""
        emf = rf.emf_per_side(input_dbm)
        gate = emf * 10 ** (self.stage("input_db", base_current) / 20)
        driver_gain = 10 ** (self.stage("driver_db", base_current) / 20)
        driver_bias = self.stage("gate_op", base_current)
        driver_load = load_for_gain(self.driver.current, driver_bias, 0.0, driver_gain)
        primary = load_line(self.driver.current, driver_bias, 0.0, gate, driver_load, self.driver.limit)
        secondary = primary * 10 ** (self.stage("interstage_db", base_current) / 20)

        # the loop's lift and the output gates' loading both follow the secondary swing
        small = secondary
        for _ in range(SWING_PASSES):
            vfb = self.quiescent_vfb(gain_current, loop)
            if loop:
                shift = self.core.sense_shift(self.stage("sense_ratio", base_current) * secondary)
                vfb = self.core.loop_vfb(shift, gain_current)
            secondary = small * self.interstage_factor(secondary, vfb - self.core.vfb_off)
        limit = min(self.vdd - self.core.drains[0], self.core.drains[-1] - self.vdd)
        drain = load_line(self.core.current, vfb, self.vdd, secondary, self.output_load, limit)
        return drain * 10 ** (self.stage("transformer_db", base_current) / 20), vfb

    def gain_db(self, input_dbm, base_current, gain_current, loop):
        amplitude, _ = self.output(input_dbm, base_current, gain_current, loop)
        return rf.dbm(2 * amplitude) - input_dbm

    def sweep(self, base_current, gain_current, loop, start=-30.0, step=0.5, drop=1.0, stop=15.0):
        """Gain against input level until it has fallen past drop, and the input P1dB."""
        levels, outputs = [], []
        level = start
        while True:
            if level > stop:
                raise ModelError(f"gain did not fall by {drop} dB below {stop} dBm input")
            try:
                amplitude, _ = self.output(level, base_current, gain_current, loop)
            except ModelError as error:
                raise ModelError(f"at {level:.2f} dBm input: {error}") from None
            levels.append(level)
            outputs.append(rf.dbm(2 * amplitude))
            if outputs[0] - levels[0] - (outputs[-1] - level) >= drop + 0.2:
                break
            level += step
        at_input, _ = p1db.compression_point(levels, outputs, drop)
        return np.array(levels), np.array(outputs) - np.array(levels), at_input


# DRAWN CORE TABLES

class Core:
    def __init__(self, vdd, rows, grids, gain_currents_grid, low_gains):
        self.vdd = vdd
        self.vfb_off = rows["loop_off"][0][0]
        self.vfb_off_zero = rows["loop_off_zero"][0][0]
        self.ss, self.sr, self.sense_gate, self.vfb_on = rows["quiescent"][0]

        deltas = grid(*grids["DELTA_SWEEP"])
        loop = reshape(rows["loop"][0], deltas, gain_currents_grid, "loop")
        if len(rows["loop_low"]) != len(low_gains):
            raise ModelError("loop transfer missing at a low gain code")
        low = np.array([reshape(row, deltas, [0], "loop at a low code")[0] for row in rows["loop_low"]])
        if not (0 < low_gains[0] and low_gains[-1] < gain_currents_grid[1]):
            raise ModelError("low gain code currents not between the table's first two")
        self.loop_table = Table(deltas, np.concatenate(([gain_currents_grid[0]], low_gains, gain_currents_grid[1:])),
                                np.concatenate((loop[:1], low, loop[1:])), "loop table", cubic=False)
        self.deltas = deltas

        gates = grid(*grids["SENSE_SWEEP"])
        shifts = grid(*grids["SS_SWEEP"])
        self.sense_table = Table(gates, shifts, reshape(rows["sense"][0], gates, shifts, "sense"), "sense table")
        self.shifts = shifts
        self.rest = None

        self.drains = grid(*grids["DRAIN_SWEEP"])
        gates, currents = [], []
        for suffix, key in (("_low", "DRIVE_LOW_SWEEP"), ("", "DRIVE_SWEEP")):
            drives = grid(*grids[key])
            gates.append(reshape(rows["gate" + suffix][0], drives, self.drains, "gate")[0])
            currents.append(reshape(rows["drain" + suffix][0], drives, self.drains, "drain"))
        self.current = Table(np.concatenate(gates), self.drains, np.concatenate(currents, axis=1),
                             "output stage table")

    def loop_vfb(self, shift, gain_current):
        return float(self.loop_table(shift, gain_current))

    def balance(self, amplitude):
        """Sense node level at which no net current is forced into it, for a sense-gate amplitude."""
        gates = self.sense_gate + amplitude * np.sin(angles())
        return bisect(lambda shift: float(average(self.sense_table(gates, shift))),
                      self.shifts[0], self.shifts[-1])

    def sense_shift(self, amplitude):
        """Rise of the filtered sense node, taken from the table's own balance with no RF."""
        if amplitude == 0:
            return 0.0
        if self.rest is None:
            self.rest = self.balance(0.0)
        return self.balance(amplitude) - self.rest


class Driver:
    def __init__(self, rows, grids):
        gates = grid(*grids["GATE_SWEEP"])
        swings = grid(*grids["SWING_SWEEP"])
        table = reshape(rows["drain"][0], gates, swings, "driver")
        # the load between the drains is in the table too, so the device alone is the rise above cut-off
        self.current = Table(gates, swings, table - table[:, :1], "driver table")
        self.limit = min(-swings[0], swings[-1])
