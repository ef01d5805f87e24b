#!/usr/bin/env python3
"""Output-stage current after power-down is released, from the files of one wake run."""
import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import wake  # noqa: E402
from measure.waveform import WaveformError, column, read_wrdata  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_folder", help="the wake run folder, e.g. build/signoff/pa/spec/wake/tt")
    parser.add_argument("png")
    parser.add_argument("--release", type=float, default=50e-9, help="PD falls here, as the bench's post line says")
    parser.add_argument("--share", type=float, default=0.02)
    args = parser.parse_args(argv)

    try:
        vectors = read_wrdata(os.path.join(args.run_folder, "wake.dat"))
        time, current = column(vectors, "time"), column(vectors, "i(vpa)")
        seconds, final = wake.settle_after(time, current, args.release, share=args.share)
    except WaveformError as error:
        print(f"plot_wake: {error}", file=sys.stderr)
        return 1

    after = (time - args.release) * 1e9
    figure, axis = plt.subplots(figsize=(5.0, 3.4), dpi=100)
    axis.plot(after, current * 1e3, linewidth=1.2, label="output stage, i(vpa)")
    for edge in (1 - args.share, 1 + args.share):
        axis.axhline(final * edge * 1e3, color="grey", linestyle="--", linewidth=0.8)
    axis.axvline(seconds * 1e9, color="tab:red", linestyle=":", linewidth=1.0,
                 label=f"within {100 * args.share:g}% after {seconds * 1e9:.0f} ns")
    axis.set_xlim(-20, after[-1])
    axis.set_ylim(-0.05 * final * 1e3, 1.15 * final * 1e3)
    axis.set_xlabel("time after PD falls (ns)")
    axis.set_ylabel("current (mA)")
    axis.set_title(f"wake bench, {os.path.basename(os.path.normpath(args.run_folder))}\n{args.run_folder}",
                   fontsize=8)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    figure.savefig(args.png)
    print(f"{args.png}: settles in {seconds * 1e9:.1f} ns to {final * 1e3:.3f} mA")
    return 0


if __name__ == "__main__":
    sys.exit(main())
