"""Two-step calibration on transistors, with the second level and reference from the circuit at hand."""
import os
import re
import subprocess
import sys
from pathlib import Path

from measure import calibration, cli, p1db
from measure.waveform import WaveformError, read_wrdata

ROOT = Path.cwd()
TARGET_DB = 12.0
DEFAULT_STEPS = 40


def inline(path, seen=()):
    """The deck's text with its project includes expanded, so that it runs from any folder."""
    lines = []
    for line in (ROOT / path).read_text().splitlines():
        match = re.match(r"^\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match and not os.path.isabs(match.group(1)):
            if match.group(1) in seen:
                raise WaveformError(f"{path} includes {match.group(1)} twice")
            lines.extend(inline(match.group(1), seen + (match.group(1),)))
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return lines


def set_param(lines, name, value):
    pattern = re.compile(rf"(\b{name}=)\S+")
    hits = [index for index, line in enumerate(lines) if line.startswith(".param") and pattern.search(line)]
    if len(hits) != 1:
        raise WaveformError(f"parameter {name} is set {len(hits)} times")
    lines[hits[0]] = pattern.sub(rf"\g<1>{value}", lines[hits[0]])


def compose(bench, name):
    lines = inline(bench)
    title, body = lines[0], lines[1:]
    deck = [title, f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    for line in body:
        deck.append(line)
        if line.strip().lower() == ".control":
            deck.append("set num_threads=1")
    return deck


def simulate(deck, name):
    folder = Path(cli.run_dir())
    (folder / f"{name}.sp").write_text("\n".join(deck) + "\n")
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text()
    if done.returncode != 0 or re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
        raise WaveformError(f"ngspice failed on {name}.sp, see {name}.log")
    return text


# SECOND LEVEL FROM THE UNCALIBRATED CIRCUIT
def second_level():
    deck = compose("benches/calibrate_level.sp", "calibrate_level")
    simulate(deck, "calibrate_level")
    levels = calibration.sweep_levels(-20.0, -6.0, 14)
    vectors = read_wrdata(cli.path("calibrate_level.dat"))
    time, out = cli.differential(vectors)
    outputs = p1db.step_powers(time, out, cli.CARRIER, 10e-9, 20e-9, len(levels), 8e-9)
    at_input, level = calibration.second_level(levels, outputs)
    cli.show("gain_uncal_db", outputs[0] - levels[0])
    cli.show("p1db_uncal_in_dbm", at_input)
    return level


# TWO-STEP SEARCH
def search(level):
    reference = calibration.reference_for(level + TARGET_DB)
    cli.show("level2_dbm", level)
    cli.show("ref2_diff_v", reference)
    deck = compose("benches/calibrate.sp", "calibrate")
    set_param(deck, "level2_dbm", f"{level:.4f}")
    set_param(deck, "ref2_diff", f"{reference:.5f}")
    steps = int(float(os.environ.get("SIGNOFF_STEPS", DEFAULT_STEPS)))
    set_param(deck, "steps", str(steps))
    log = simulate(deck, "calibrate")
    for name in ("base_code", "gain_code"):
        found = re.findall(rf"^{name} = (\S+)$", log, re.MULTILINE)
        if not found:
            raise WaveformError(f"calibrate.log has no {name}")
        cli.show(name, float(found[-1]))


def main():
    try:
        search(second_level())
    except (WaveformError, OSError, KeyError) as error:
        print(f"calibrate: {error}", file=sys.stderr)
        return 1
    return cli.main(["calibrate", "--vdd", os.environ.get("SIGNOFF_VDD", "1.8")])


if __name__ == "__main__":
    sys.exit(main())
