#!/usr/bin/env python3
"""One figure's values over the mismatch samples of a whole run, by corner, with its limits."""
import argparse
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from scripts.corner_table import CORNERS  # noqa: E402
from scripts.crossings import run_figures  # noqa: E402

SAMPLE = re.compile(r"^(.+)_sample_(\d+)$")


class SampleError(ValueError):
    pass


def split_figure(name):
    bench, dot, figure = name.partition(".")
    if not dot or not bench or not figure:
        raise SampleError(f"figure {name!r} is not BENCH.NAME")
    return bench, figure


def sample_values(run, name):
    """Values of BENCH.NAME in every sample folder under RUN/spec/BENCH, by corner and in sample order."""
    bench, figure = split_figure(name)
    folder = os.path.join(run, "spec", bench)
    try:
        entries = os.listdir(folder)
    except OSError as error:
        raise SampleError(f"{folder}: {error.strerror}") from error
    numbered = {}
    for entry in entries:
        match = SAMPLE.match(entry)
        if match:
            numbered.setdefault(match.group(1), []).append((int(match.group(2)), entry))
    if not numbered:
        raise SampleError(f"{folder}: no sample folders")
    values = {}
    for corner, samples in numbered.items():
        values[corner] = []
        for _, entry in sorted(samples):
            found = run_figures(os.path.join(folder, entry))
            if figure not in found:
                raise SampleError(f"{os.path.join(folder, entry)}: no {figure}")
            if not np.isfinite(found[figure]):
                raise SampleError(f"{os.path.join(folder, entry)}: {figure} is not finite")
            values[corner].append(found[figure])
    return values


def corner_order(corners):
    known = [corner for corner in CORNERS if corner in corners]
    return known + sorted(set(corners) - set(known))


def spread(values):
    """Mean and the mean less and plus three sample standard deviations."""
    if len(values) < 2:
        raise SampleError("fewer than two samples")
    data = np.asarray(values, dtype=float)
    mean, sigma = float(data.mean()), float(data.std(ddof=1))
    return mean, mean - 3 * sigma, mean + 3 * sigma


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="a whole run's folder, e.g. build/signoff/pa")
    parser.add_argument("figure", help="BENCH.NAME, e.g. model.cal_gain_db")
    parser.add_argument("png")
    parser.add_argument("--min", type=float, dest="least")
    parser.add_argument("--max", type=float, dest="most")
    parser.add_argument("--unit", default="")
    args = parser.parse_args(argv)
    if args.least is None and args.most is None:
        parser.error("give --min, --max or both")

    try:
        values = sample_values(args.run, args.figure)
        corners = corner_order(values)
        spreads = [spread(values[corner]) for corner in corners]
    except SampleError as error:
        print(f"plot_samples: {error}", file=sys.stderr)
        return 1

    figure, axis = plt.subplots(figsize=(5.6, 3.6), dpi=100)
    jitter = np.random.default_rng(1)
    for index, corner in enumerate(corners):
        points = np.asarray(values[corner])
        offsets = index + jitter.uniform(-0.15, 0.15, points.size)
        axis.plot(offsets, points, "o", markersize=3, color="tab:blue", alpha=0.6,
                  label="samples" if index == 0 else None)
        mean, low, high = spreads[index]
        axis.errorbar(index + 0.3, mean, yerr=[[mean - low], [high - mean]], fmt="s", markersize=4,
                      color="black", capsize=3, label="mean and 3 sigma" if index == 0 else None)
    for limit, name in ((args.least, "min"), (args.most, "max")):
        if limit is not None:
            axis.axhline(limit, color="tab:red", linestyle="--", linewidth=1.0)
            axis.annotate(f"{name} {limit:g}", (len(corners) - 0.5, limit), textcoords="offset points",
                          xytext=(-2, 3), ha="right", fontsize=8, color="tab:red")
    shown = [value for corner in corners for value in values[corner]]
    shown += [limit for limit in (args.least, args.most) if limit is not None]
    shown += [end for _, low, high in spreads for end in (low, high)]
    margin = 0.1 * (max(shown) - min(shown) or 1.0)
    axis.set_ylim(min(shown) - margin, max(shown) + margin)
    counts = sorted({len(values[corner]) for corner in corners})
    axis.set_xticks(range(len(corners)))
    axis.set_xticklabels(corners)
    axis.set_xlim(-0.5, len(corners) - 0.5)
    axis.set_ylabel(f"{args.figure} ({args.unit})" if args.unit else args.figure)
    axis.set_title(f"{args.figure}, {'/'.join(map(str, counts))} mismatch samples a corner\n{args.run}",
                   fontsize=8)
    axis.grid(True, axis="y", alpha=0.3)
    axis.legend(fontsize=8, loc="best")
    figure.tight_layout()
    figure.savefig(args.png)
    for corner, (mean, low, high) in zip(corners, spreads):
        print(f"{corner}: {len(values[corner])} samples, mean {mean:.4g}, 3 sigma {low:.4g} to {high:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
