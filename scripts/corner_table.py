"""Markdown table of a sign-off run's figures, one row a spec row and one column a corner."""
import csv
import sys

CORNERS = ["tt", "ss_cold", "ss_cold_lowrc", "ss_hot", "ff_cold"]


def read(path):
    figures = {}
    with open(path) as f:
        for record in csv.DictReader(f):
            corner = record["where"].split(",")[0].split()[0]
            figures.setdefault(record["row"], {}).setdefault(corner, []).append(float(record["value"]))
    if not figures:
        raise SystemExit(f"{path}: no figures")
    return figures


def cell(values):
    if not values:
        return ""
    if len(values) == 1:
        return f"{values[0]:.5g}"
    return f"{min(values):.4g} to {max(values):.4g}"


def table(figures):
    lines = ["| Row | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for row, by_corner in figures.items():
        lines.append(f"| {row} | " + " | ".join(cell(by_corner.get(c, [])) for c in CORNERS) + " |")
    return "\n".join(lines)


if __name__ == "__main__":
    print(table(read(sys.argv[1])))
