"""Each block's shortest bench at the corner crossings of scripts/crossings.toml, as one table."""
import argparse
import os
import re
import subprocess
import sys

CONFIG = "scripts/crossings.toml"
CORNERS = ["tt", "ss_cold_hv", "ff_hot_lv", "ss_hot_lowrc", "ff_cold_highrc", "ff_hot_lv_highrc", "fs", "sf"]

# block, bench, figures shown, and the limit that the figure is read against
COLUMNS = [
    ("path", "gain", "gain_db", ">= 12"),
    ("core", "compress", "compression_db", "<= 1"),
    ("core", "quiescent", "iq_ratio_pct", "T5, within 10"),
    ("core", "quiescent", "gain_step_db", "loop on less off"),
    ("bias", "bias_dc", "iq_err_pct", "mirror error"),
    ("bias", "bias_dc", "compliance_worst_pct", "over compliance"),
    ("DAC", "idac_codes", "dnl_max_lsb", "< 0.5"),
    ("DAC", "idac_codes", "settle_35ns_lsb", "< 0.5"),
    ("detector", "trip", "trip1_dbm", "0 +- 0.6"),
    ("detector", "trip", "trip2_dbm", "10 +- 0.6"),
    ("detector", "trip", "cmp_offset_mv", "+- 10"),
    ("IP", "function", "ok", "1"),
]

LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def figures(text):
    """Every `name = number` line of a run's logs; the last one of a name wins, as signoff reads it."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    return found


def run_figures(folder):
    text = ""
    for name in ("run.log", "post.log", "command.log"):
        try:
            with open(os.path.join(folder, name)) as f:
                text += f.read() + "\n"
        except OSError:
            pass
    return figures(text)


def table(results, corners):
    heads = [f"{block} {figure}" for block, _bench, figure, _limit in COLUMNS]
    limits = [limit for _block, _bench, _figure, limit in COLUMNS]
    lines = ["| corner | " + " | ".join(heads) + " |",
             "|---" * (len(heads) + 1) + "|",
             "| limit | " + " | ".join(limits) + " |"]
    for corner in corners:
        cells = []
        for _block, bench, figure, _limit in COLUMNS:
            value = results.get((bench, corner), {}).get(figure)
            cells.append("no figure" if value is None else f"{value:.4g}")
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--benches", default=",".join(dict.fromkeys(bench for _b, bench, _f, _l in COLUMNS)))
    parser.add_argument("--jobs", default="2")
    parser.add_argument("--out", default="build/signoff/crossings")
    parser.add_argument("--read-only", action="store_true", help="tabulate an earlier run")
    args = parser.parse_args(argv)
    corners = args.corners.split(",")
    benches = args.benches.split(",")

    failed = []
    results = {}
    for bench in benches:
        out = os.path.join(args.out, bench)
        if not args.read_only:
            command = ["signoff", "sim", CONFIG, bench, "--corner", args.corners,
                       "-j", args.jobs, "--samples", "0", "--out", out]
            print("$ " + " ".join(command), flush=True)
            if subprocess.run(command).returncode != 0:
                failed.append(bench)
        for corner in corners:
            results[(bench, corner)] = run_figures(os.path.join(out, "spec", bench, corner))

    print()
    print(table(results, corners))
    missing = [(bench, corner) for bench in benches for corner in corners if not results[(bench, corner)]]
    for bench, corner in missing:
        print(f"{bench} at {corner}: no figures", file=sys.stderr)
    return 1 if failed or missing else 0


if __name__ == "__main__":
    sys.exit(main())
