"""Second calibration level and its detector reference, from the uncalibrated circuit."""
import numpy as np

from . import p1db
from .waveform import WaveformError

# Detector references that the trip rows hold at every corner: (output dBm, differential volts)
FIRST_REFERENCE = (0.0, 0.298)
SECOND_REFERENCE = (10.0, 0.900)


def sweep_levels(small_dbm, low_dbm, count):
    """A small-signal step, then 1 dB steps from low_dbm."""
    if count < 3:
        raise WaveformError("a level sweep needs at least three steps")
    return np.concatenate(([small_dbm], low_dbm + np.arange(count - 1)))


def second_level(levels, outputs, backoff=3.0):
    """Input P1dB of the sweep and the level `backoff` dB below it."""
    at_input, _ = p1db.compression_point(levels, outputs)
    return at_input, at_input - backoff


def reference_for(output_dbm, first=FIRST_REFERENCE, second=SECOND_REFERENCE):
    """Differential reference for a trip at output_dbm, on the line through both references in log terms."""
    (p1, v1), (p2, v2) = first, second
    if v1 <= 0 or v2 <= 0 or p1 == p2:
        raise WaveformError("references must be positive at two distinct levels")
    if not np.isfinite(output_dbm):
        raise WaveformError("output level is not a number")
    slope = np.log(v2 / v1) / (p2 - p1)
    return float(v1 * np.exp(slope * (output_dbm - p1)))
