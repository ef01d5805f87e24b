"""Time for a current to come within a share of its final value."""
import numpy as np

from .waveform import WaveformError


def settle_after(time, value, release, share=0.02, final_window=50e-9):
    """Seconds after `release` until value stays within share of its mean over the last final_window."""
    if time[-1] - release <= final_window:
        raise WaveformError("run ends too soon after the release")
    tail = time >= time[-1] - final_window
    final = np.mean(value[tail])
    if final == 0:
        raise WaveformError("final value is zero")
    after = time >= release
    outside = np.nonzero(after & (np.abs(value - final) > share * abs(final)))[0]
    if outside.size == 0:
        return 0.0, final
    last = outside[-1]
    if time[last] >= time[-1] - final_window:
        raise WaveformError("not settled before the final window")
    return float(time[last + 1] - release), final
