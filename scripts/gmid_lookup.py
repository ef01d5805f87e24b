#!/usr/bin/env python3
"""Width and gate voltage for a current at a chosen gm/ID, from the tables of gmid.py."""
import argparse
import csv
import os

import numpy as np


def load(table):
    with open(table) as f:
        rows = list(csv.DictReader(f))
    if not rows:
        raise ValueError(f"{table}: empty table")
    return rows


def size(rows, length, gm_over_id, current):
    points = [r for r in rows if abs(float(r["l_um"]) - length) < 1e-6]
    if not points:
        raise ValueError(f"no sweep at L = {length} um")
    gmid = np.array([float(r["gm_over_id"]) for r in points])
    jd = np.array([float(r["id_per_um_a"]) for r in points])
    vgs = np.array([float(r["vgs_v"]) for r in points])
    usable = (gmid > 2) & (vgs > 0.2)
    order = np.argsort(gmid[usable])
    gx = gmid[usable][order]
    if not gx[0] <= gm_over_id <= gx[-1]:
        raise ValueError(f"gm/ID {gm_over_id} outside {gx[0]:.1f} to {gx[-1]:.1f}")
    j = np.interp(gm_over_id, gx, jd[usable][order])
    v = np.interp(gm_over_id, gx, vgs[usable][order])
    return current / j, v, j


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("table")
    parser.add_argument("--l", type=float, required=True, help="length, um")
    parser.add_argument("--gmid", type=float, required=True, help="gm/ID, 1/V")
    parser.add_argument("--id", type=float, required=True, help="drain current, A")
    args = parser.parse_args()
    width, vgs, jd = size(load(args.table), args.l, args.gmid, args.id)
    print(f"{os.path.basename(args.table)} L={args.l} gm/ID={args.gmid}: W={width:.2f} um, VGS={vgs:.3f} V, ID/W={jd*1e6:.2f} uA/um")


if __name__ == "__main__":
    main()
