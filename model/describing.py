"""Describing functions, interpolation and root finding for the model's block tables."""
import math

import numpy as np

from .spice import ModelError

ANGLE_COUNT = 32


def angles(count=ANGLE_COUNT):
    return (np.arange(count) + 0.5) * (2.0 * math.pi / count)


def fundamental(samples):
    """In-phase (sine) amplitude of samples taken at angles() over one period."""
    samples = np.asarray(samples, dtype=float)
    theta = angles(samples.shape[-1])
    return 2.0 * np.mean(samples * np.sin(theta), axis=-1)


def average(samples):
    return np.mean(np.asarray(samples, dtype=float), axis=-1)


class Spline:
    """Natural cubic spline through (x, y), x strictly increasing; raises outside [x0, xn]."""

    def __init__(self, x, y):
        x = np.asarray(x, dtype=float)
        y = np.asarray(y, dtype=float)
        if x.ndim != 1 or x.shape != y.shape or len(x) < 3:
            raise ModelError("spline needs three or more matching points")
        if not np.all(np.diff(x) > 0) or not np.all(np.isfinite(y)):
            raise ModelError("spline points not increasing or not finite")
        h = np.diff(x)
        n = len(x)
        matrix = np.zeros((n, n))
        right = np.zeros(n)
        matrix[0, 0] = matrix[-1, -1] = 1.0
        for i in range(1, n - 1):
            matrix[i, i - 1] = h[i - 1]
            matrix[i, i] = 2.0 * (h[i - 1] + h[i])
            matrix[i, i + 1] = h[i]
            right[i] = 6.0 * ((y[i + 1] - y[i]) / h[i] - (y[i] - y[i - 1]) / h[i - 1])
        self.x, self.y, self.h = x, y, h
        self.curvature = np.linalg.solve(matrix, right)

    def __call__(self, value):
        value = np.asarray(value, dtype=float)
        span = 1e-9 * (self.x[-1] - self.x[0])
        if np.any(value < self.x[0] - span) or np.any(value > self.x[-1] + span):
            raise ModelError(f"value outside the table's {self.x[0]:.4g} to {self.x[-1]:.4g}")
        i = np.clip(np.searchsorted(self.x, value) - 1, 0, len(self.x) - 2)
        h = self.h[i]
        left = (self.x[i + 1] - value) / h
        right = (value - self.x[i]) / h
        m0, m1 = self.curvature[i], self.curvature[i + 1]
        return (left * self.y[i] + right * self.y[i + 1]
                + ((left ** 3 - left) * m0 + (right ** 3 - right) * m1) * h * h / 6.0)


def interpolate(x, y, value):
    """Linear interpolation that raises outside the table instead of holding its ends."""
    x = np.asarray(x, dtype=float)
    if np.any(np.asarray(value) < x[0]) or np.any(np.asarray(value) > x[-1]):
        raise ModelError(f"value outside the table's {x[0]:.4g} to {x[-1]:.4g}")
    return np.interp(value, x, y)


class Table:
    """A DC table f(u, v) on a grid: cubic (or linear) in u, linear in v.

    The cubic rows are resampled once onto a fine uniform grid, so that each look-up is
    a bilinear step instead of a spline evaluation a row.
    """

    FINE = 16

    def __init__(self, u, v, values, name="table", cubic=True):
        self.name = name
        values = np.asarray(values, dtype=float)
        if values.shape != (len(v), len(u)):
            raise ModelError(f"{name} of shape {values.shape}, grid {len(v)} by {len(u)}")
        self.u = np.asarray(u, dtype=float)
        self.v = np.asarray(v, dtype=float)
        if len(self.v) < 2 or not np.all(np.diff(self.v) > 0):
            raise ModelError("table needs two or more rising values of its second variable")
        self.fine_u = np.linspace(self.u[0], self.u[-1], (len(self.u) - 1) * self.FINE + 1)
        if cubic:
            self.fine = np.array([Spline(self.u, row)(self.fine_u) for row in values])
        else:
            self.fine = np.array([np.interp(self.fine_u, self.u, row) for row in values])
        self.step_u = self.fine_u[1] - self.fine_u[0]

    def __call__(self, u, v):
        u, v = np.broadcast_arrays(np.asarray(u, dtype=float), np.asarray(v, dtype=float))
        if (u.min() < self.u[0] - 1e-9 or u.max() > self.u[-1] + 1e-9
                or v.min() < self.v[0] - 1e-9 or v.max() > self.v[-1] + 1e-9):
            raise ModelError(f"point outside the {self.name}'s {self.u[0]:.4g} to {self.u[-1]:.4g}"
                             f" by {self.v[0]:.4g} to {self.v[-1]:.4g}")
        position = (u - self.u[0]) / self.step_u
        i = np.clip(position.astype(int), 0, len(self.fine_u) - 2)
        across = position - i
        j = np.clip(np.searchsorted(self.v, v) - 1, 0, len(self.v) - 2)
        up = (v - self.v[j]) / (self.v[j + 1] - self.v[j])
        lower = self.fine[j, i] + across * (self.fine[j, i + 1] - self.fine[j, i])
        upper = self.fine[j + 1, i] + across * (self.fine[j + 1, i + 1] - self.fine[j + 1, i])
        return lower + up * (upper - lower)


def bisect(function, low, high, count=40):
    """Root of an increasing or decreasing function between low and high, which must bracket it."""
    f_low, f_high = function(low), function(high)
    if f_low == 0:
        return low
    if f_high == 0:
        return high
    if (f_low > 0) == (f_high > 0):
        raise ModelError(f"no root between {low:.4g} and {high:.4g}")
    for _ in range(count):
        middle = 0.5 * (low + high)
        f_middle = function(middle)
        if (f_middle > 0) == (f_low > 0):
            low, f_low = middle, f_middle
        else:
            high = middle
    return 0.5 * (low + high)


def slopes(current, gate, drain, step=1e-3):
    """Transconductance and output conductance of current(vg, vd) at one bias."""
    gm = (current(gate + step, drain) - current(gate - step, drain)) / (2 * step)
    gds = (current(gate, drain + step) - current(gate, drain - step)) / (2 * step)
    return float(gm), float(gds)


def load_for_gain(current, gate, drain, gain):
    """Resistive load that gives a stage of device current(vg, vd) its small-signal voltage gain."""
    gm, gds = slopes(current, gate, drain)
    if gm <= gain * gds:
        raise ModelError("stage gain not reachable with a passive load")
    return gain / (gm - gain * gds)


def load_line(current, gate, drain, amplitude, load, limit):
    """Drain amplitude of a stage whose device current(vg, vd) drives a resistive load.

    The drain swings in antiphase with the gate, by at most limit.
    """
    if amplitude == 0:
        return 0.0
    theta = angles()

    def excess(swing):
        samples = current(gate + amplitude * np.sin(theta), drain - swing * np.sin(theta))
        return load * fundamental(samples) - swing

    return bisect(excess, 0.0, limit)
