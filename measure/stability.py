"""Edwards-Sinsky mu of a two-port from its Y parameters."""
import numpy as np

from .waveform import WaveformError


def s_from_y(y11, y12, y21, y22, z0):
    y11, y12, y21, y22 = (np.asarray(v, dtype=complex) for v in (y11, y12, y21, y22))
    g = 1.0 / z0
    denominator = (g + y11) * (g + y22) - y12 * y21
    if np.any(np.abs(denominator) == 0):
        raise WaveformError("singular Y matrix")
    s11 = ((g - y11) * (g + y22) + y12 * y21) / denominator
    s12 = -2.0 * y12 * g / denominator
    s21 = -2.0 * y21 * g / denominator
    s22 = ((g + y11) * (g - y22) + y12 * y21) / denominator
    return s11, s12, s21, s22


def mu(s11, s12, s21, s22):
    s11, s12, s21, s22 = (np.asarray(v, dtype=complex) for v in (s11, s12, s21, s22))
    delta = s11 * s22 - s12 * s21
    return (1.0 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def worst(frequencies, values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise WaveformError("mu is missing or not finite")
    index = int(np.argmin(values))
    return float(values[index]), float(np.asarray(frequencies)[index])
