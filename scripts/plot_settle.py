#!/usr/bin/env python3
"""VFB at the RF steps, raw and averaged over each carrier period, from the files of one settle run."""
import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import settle  # noqa: E402
from measure.cli import CARRIER  # noqa: E402
from measure.waveform import WaveformError, column, read_wrdata  # noqa: E402


def edges(time, node, steps):
    """Averaged periods, final level, band, settling time and window end of every edge."""
    period = 1.0 / CARRIER
    found = []
    ends = list(steps[1:]) + [time[-1]]
    for (seconds, band, _, _), step, end in zip(settle.edges(time, node, period, steps), steps, ends):
        centres, means, before = settle.averaged_edge(time, node, period, step, end)
        _, final, _ = settle.final_level(centres, means, step, before)
        found.append((step, end, centres, means, final, band, seconds))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_folder", help="the settle run folder, e.g. build/signoff/pa/spec/settle/tt")
    parser.add_argument("png")
    parser.add_argument("--steps", type=float, nargs="+", default=[20e-9, 120e-9, 220e-9, 320e-9],
                        help="times of the RF steps, as benches/settle.py sets them")
    parser.add_argument("--node", default="v(xdut.vfb)")
    args = parser.parse_args(argv)

    try:
        vectors = read_wrdata(os.path.join(args.run_folder, "settle.dat"))
        time, node = column(vectors, "time"), column(vectors, args.node)
        found = edges(time, node, args.steps)
    except WaveformError as error:
        print(f"plot_settle: {error}", file=sys.stderr)
        return 1

    figure, axis = plt.subplots(figsize=(5.6, 3.6), dpi=100)
    axis.plot(time * 1e9, node * 1e3, color="tab:blue", alpha=0.35, linewidth=0.6, label="VFB")
    for index, (step, stop, centres, means, final, band, seconds) in enumerate(found):
        shown = (centres >= step - 5e-9) & (centres <= stop)
        axis.plot(centres[shown] * 1e9, means[shown] * 1e3, color="tab:orange", linewidth=1.4,
                  label="averaged over each carrier period" if index == 0 else None)
        for edge in (final - band, final + band):
            axis.hlines(edge * 1e3, step * 1e9, stop * 1e9, color="grey", linestyle="--", linewidth=0.8)
        axis.axvline((step + seconds) * 1e9, color="tab:red", linestyle=":", linewidth=1.0)
        axis.annotate(f"{seconds * 1e9:.1f} ns", ((step + seconds) * 1e9, final * 1e3),
                      textcoords="offset points", xytext=(4, 6 if index % 2 == 0 else -12), fontsize=8,
                      color="tab:red")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("VFB (mV)")
    axis.set_title(f"settle bench, {os.path.basename(os.path.normpath(args.run_folder))}, 5% bands dashed\n"
                   f"{args.run_folder}", fontsize=8)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8, loc="center")
    figure.tight_layout()
    figure.savefig(args.png)
    times = ", ".join(f"{seconds * 1e9:.2f}" for *_, seconds in found)
    print(f"{args.png}: edges settle in {times} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
