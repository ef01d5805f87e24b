"""Where a target gain falls on a sweep over the base code."""
import math

from .waveform import WaveformError


def target_code(gains, target):
    """(code, step) of the first code whose gain reaches target, and the step from the code below it.

    Code 0 reaching the target means the target lies below the range; its step is taken to code 1.
    """
    if len(gains) < 2:
        raise WaveformError("a code sweep needs two codes or more")
    if any(math.isnan(g) for g in gains):
        raise WaveformError("the code sweep has a missing gain")
    for code, gain in enumerate(gains):
        if gain >= target:
            below = max(code - 1, 0)
            return code, gains[below + 1] - gains[below]
    raise WaveformError(f"no code reaches {target} dB (full scale {gains[-1]:.2f} dB)")


def least_step(gains):
    """Smallest gain step between neighbouring codes, negative where the sweep is not monotonic."""
    if len(gains) < 2:
        raise WaveformError("a code sweep needs two codes or more")
    return min(b - a for a, b in zip(gains, gains[1:]))
