"""Decks of the command benches, composed with the run's header and netlist and run in its folder."""
import os
import re
import subprocess
from pathlib import Path

from measure import cli
from measure.waveform import WaveformError

ROOT = Path.cwd()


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


def compose(bench):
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
