#!/usr/bin/env python3
"""gm/ID tables of the kit's core devices at tt, 27 C, from ngspice DC sweeps."""
import argparse
import csv
import os
import subprocess
import sys
import tempfile

import numpy as np

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_LIB = f"{PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice"

DEVICES = {
    "nfet_01v8": ("sky130_fd_pr__nfet_01v8", 1),
    "nfet_01v8_lvt": ("sky130_fd_pr__nfet_01v8_lvt", 1),
    "pfet_01v8": ("sky130_fd_pr__pfet_01v8", -1),
}
LENGTHS = [0.15, 0.18, 0.25, 0.35, 0.5, 1.0, 2.0]
WIDTH = 5.0
VDS = 0.9


def deck(model, sign, out):
    ad = WIDTH * 0.29
    pd = 2 * (WIDTH + 0.29)
    lines = [f"* gm/ID sweep {model}", f".lib {KIT_LIB} tt", ".option num_threads=1", ".temp 27"]
    for index, length in enumerate(LENGTHS):
        lines.append(f"xm{index} d{index} g 0 0 {model} w={WIDTH} l={length} nf=1 "
                     f"ad={ad:.4f} as={ad:.4f} pd={pd:.4f} ps={pd:.4f}")
        lines.append(f"vd{index} d{index} 0 {sign * VDS}")
    lines += ["vg g 0 0", ".control", "set wr_singlescale", "set wr_vecnames",
              f"dc vg 0 {sign * 1.8} {sign * 0.01}"]
    names = []
    for index in range(len(LENGTHS)):
        lines.append(f"let id{index} = abs(i(vd{index}))")
        lines.append(f"let gm{index} = abs(deriv(id{index}))")
        names += [f"id{index}", f"gm{index}"]
    lines += [f"wrdata {out} " + " ".join(names), ".endc", ".end", ""]
    return "\n".join(lines)


def sweep(name, workdir):
    model, sign = DEVICES[name]
    out = os.path.join(workdir, f"{name}.dat")
    path = os.path.join(workdir, f"{name}.sp")
    with open(path, "w") as f:
        f.write(deck(model, sign, out))
    run = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True)
    if run.returncode != 0 or not os.path.exists(out):
        sys.exit(f"gmid: ngspice failed for {name}\n{run.stdout[-2000:]}")
    data = np.loadtxt(out, skiprows=1)
    vgs = abs(data[:, 0])
    rows = []
    for index, length in enumerate(LENGTHS):
        ids, gm = data[:, 1 + 2 * index], data[:, 2 + 2 * index]
        for v, i, g in zip(vgs, ids, gm):
            if i > 1e-12:
                rows.append((length, v, i / WIDTH, g / i))
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("outdir")
    args = parser.parse_args()
    os.makedirs(args.outdir, exist_ok=True)
    with tempfile.TemporaryDirectory() as work:
        for name in DEVICES:
            rows = sweep(name, work)
            with open(os.path.join(args.outdir, f"{name}.csv"), "w", newline="") as f:
                writer = csv.writer(f)
                writer.writerow(["l_um", "vgs_v", "id_per_um_a", "gm_over_id"])
                for row in rows:
                    writer.writerow([f"{row[0]:g}", f"{row[1]:.3f}", f"{row[2]:.5e}", f"{row[3]:.3f}"])


if __name__ == "__main__":
    main()
