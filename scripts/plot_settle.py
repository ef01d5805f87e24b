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


def edges(time, node, up, down):
    """Averaged periods, final level, band and settling time of the rising and the falling edge."""
    period = 1.0 / CARRIER
    found = []
    for step, end in ((up, down), (down, time[-1])):
        centres, means, before = settle.averaged_edge(time, node, period, step, end)
        _, final, _ = settle.final_level(centres, means, step, before)
        seconds, band, _ = settle.edge(time, node, period, step, end)
        found.append((step, centres, means, final, band, seconds))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_folder", help="the settle run folder, e.g. build/signoff/pa/spec/settle/tt")
    parser.add_argument("png")
    parser.add_argument("--up", type=float, default=20e-9, help="rising RF step, as the bench's post line says")
    parser.add_argument("--down", type=float, default=60e-9, help="falling RF step")
    parser.add_argument("--node", default="v(xdut.vfb)")
    args = parser.parse_args(argv)

    try:
        vectors = read_wrdata(os.path.join(args.run_folder, "settle.dat"))
        time, node = column(vectors, "time"), column(vectors, args.node)
        found = edges(time, node, args.up, args.down)
    except WaveformError as error:
        print(f"plot_settle: {error}", file=sys.stderr)
        return 1

    figure, axis = plt.subplots(figsize=(5.6, 3.6), dpi=100)
    axis.plot(time * 1e9, node * 1e3, color="tab:blue", alpha=0.35, linewidth=0.6, label="VFB")
    for index, (step, centres, means, final, band, seconds) in enumerate(found):
        shown = centres >= step - 5e-9
        axis.plot(centres[shown] * 1e9, means[shown] * 1e3, color="tab:orange", linewidth=1.4,
                  label="averaged over each carrier period" if index == 0 else None)
        stop = args.down if step == args.up else time[-1]
        for edge in (final - band, final + band):
            axis.hlines(edge * 1e3, step * 1e9, stop * 1e9, color="grey", linestyle="--", linewidth=0.8)
        axis.axvline((step + seconds) * 1e9, color="tab:red", linestyle=":", linewidth=1.0)
        axis.annotate(f"{seconds * 1e9:.1f} ns", ((step + seconds) * 1e9, final * 1e3),
                      textcoords="offset points", xytext=(4, 6 if index == 0 else -12), fontsize=8,
                      color="tab:red")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("VFB (mV)")
    axis.set_title(f"settle bench, {os.path.basename(os.path.normpath(args.run_folder))}, 5% bands dashed\n"
                   f"{args.run_folder}", fontsize=8)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8, loc="center right")
    figure.tight_layout()
    figure.savefig(args.png)
    rise, fall = found[0][5], found[1][5]
    print(f"{args.png}: rise {rise * 1e9:.2f} ns, fall {fall * 1e9:.2f} ns")
    return 0


if __name__ == "__main__":
    sys.exit(main())
