"""Readers for the waveform files that the benches write with wrdata and write."""
import numpy as np


class WaveformError(ValueError):
    pass


def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    try:
        with open(path) as f:
            header = f.readline().split()
            rows = [line.split() for line in f if line.strip()]
    except OSError as error:
        raise WaveformError(f"{path}: {error.strerror}") from error
    if not header or not rows:
        raise WaveformError(f"{path}: no data")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise WaveformError(f"{path}: unparsed line ({error})") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise WaveformError(f"{path}: {len(header)} names but rows of another width")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: non-finite value")
    return {name.lower(): data[:, index] for index, name in enumerate(header)}


def read_raw_ascii(path):
    """Vectors of an ngspice ASCII raw file (set filetype=ascii; write), by lower-case name."""
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as error:
        raise WaveformError(f"{path}: {error.strerror}") from error
    try:
        count = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        points = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + i].split()[1].lower() for i in range(count)]
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError) as error:
        raise WaveformError(f"{path}: not an ASCII raw file") from error
    numbers = []
    for line in lines[values_at:]:
        fields = line.split()
        if not fields:
            continue
        numbers.append(fields[-1])
    if len(numbers) != count * points:
        raise WaveformError(f"{path}: {len(numbers)} values, expected {count * points}")
    try:
        data = np.array(numbers, dtype=float).reshape(points, count)
    except ValueError as error:
        raise WaveformError(f"{path}: unparsed value ({error})") from error
    return {name: data[:, index] for index, name in enumerate(names)}


def column(vectors, name):
    try:
        return vectors[name.lower()]
    except KeyError:
        raise WaveformError(f"no vector {name}") from None
