"""Largest terminal voltage of every MOSFET over a transient."""
import numpy as np

from .waveform import WaveformError


def node_voltage(vectors, node, length):
    if node in ("0", "gnd"):
        return np.zeros(length)
    try:
        return vectors[f"v({node})"]
    except KeyError:
        raise WaveformError(f"node {node} was not saved") from None


def named_under(devices, prefix):
    return [device for device in devices if device[0].startswith(prefix)]


def worst(devices, vectors, start_time=0.0, under=""):
    """(volts, device, which) of the largest |Vgs|, |Vds| or |Vgd| after start_time, of devices named under a prefix."""
    devices = named_under(devices, under)
    if not devices:
        raise WaveformError(f"no devices under '{under}'")
    time = vectors["time"]
    keep = time >= start_time
    best = (-1.0, "", "")
    for name, _model, drain, gate, source in devices:
        d, g, s = (node_voltage(vectors, node, len(time))[keep] for node in (drain, gate, source))
        for which, value in (("vgs", g - s), ("vds", d - s), ("vgd", g - d)):
            peak = float(np.max(np.abs(value)))
            if peak > best[0]:
                best = (peak, name, which)
    return best
