"""Markdown table of a sign-off run's figures, one row a spec row and one column a corner."""
import csv
import sys
import tomllib

CORNERS = ["tt", "ss_cold", "ss_cold_lowrc", "ss_hot", "ff_cold"]

# Benches whose netlists are not the whole IP with the extracted core
SOURCES = {
    "model": "model",
    "logic": "RTL (Icarus)",
    "reset": "RTL (Icarus)",
    "flow": "stock flow",
    "trip": "schematic",
}


def read(path):
    figures = {}
    with open(path) as f:
        for record in csv.DictReader(f):
            corner = record["where"].split(",")[0].split()[0]
            figures.setdefault(record["row"], {}).setdefault(corner, []).append(float(record["value"]))
    if not figures:
        raise SystemExit(f"{path}: no figures")
    return figures


def row_benches(configuration):
    rows = {}
    for name in (configuration, "signoff/pa.limits.toml"):
        with open(name, "rb") as f:
            for spec in tomllib.load(f).get("spec", []):
                rows[spec["name"]] = (spec["figure"].split(".")[0], spec.get("unit", ""))
    return rows


def cell(values):
    if not values:
        return ""
    if len(values) == 1:
        return f"{values[0]:.5g}"
    return f"{min(values):.4g} to {max(values):.4g}"


def table(figures, rows):
    lines = ["| Row | Unit | Source | " + " | ".join(CORNERS) + " |", "|---|---|---|" + "---|" * len(CORNERS)]
    for row, by_corner in figures.items():
        bench, unit = rows.get(row, ("", ""))
        source = SOURCES.get(bench, "extracted core")
        lines.append(f"| {row} | {unit} | {source} | " + " | ".join(cell(by_corner.get(c, [])) for c in CORNERS) + " |")
    return "\n".join(lines)


if __name__ == "__main__":
    print(table(read(sys.argv[1]), row_benches(sys.argv[2] if len(sys.argv) > 2 else "signoff/pa.toml")))
