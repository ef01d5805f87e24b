"""Running one ngspice deck of the model and reading back the rows that it echoes."""
import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
ROW = re.compile(r"^MODEL\s+(\S+)\s+(.*)$")
FAILURE = re.compile(r"(error|singular matrix|timestep too small|no convergence|could not find|unknown)",
                     re.IGNORECASE)


class ModelError(RuntimeError):
    pass



def environment():
    """Header, netlist and run folder that signoff hands to the command."""
    try:
        return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"]
    except KeyError as error:
        raise ModelError(f"{error.args[0]} is not set") from None


def parse_rows(text):
    """Rows echoed as `MODEL key v1 v2 ...`, each key to a list of float rows."""
    rows = {}
    for line in text.splitlines():
        match = ROW.match(line.strip())
        if not match:
            continue
        try:
            values = [float(field) for field in match.group(2).split()]
        except ValueError:
            raise ModelError(f"unparsed row: {line.strip()}") from None
        if not values or any(value != value for value in values):
            raise ModelError(f"empty or not-a-number row: {line.strip()}")
        rows.setdefault(match.group(1), []).append(values)
    return rows


def check_log(text, name):
    for line in text.splitlines():
        lowered = line.lower()
        if "warning" in lowered and "error" not in lowered:
            continue
        if FAILURE.search(line):
            raise ModelError(f"{name}: {line.strip()}")


def run(name, deck, folder, expected):
    """Write deck into folder as NAME.sp, run it, and return its rows; every key in expected must be there."""
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as f:
        f.write(deck)
    # The bench's own time limit in signoff bounds the run; a deck has none of its own, so a
    # loaded machine does not fail a run that would finish.
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as f:
        f.write(log)
    if result.returncode != 0:
        raise ModelError(f"{name}: ngspice exited with {result.returncode}")
    check_log(log, name)
    rows = parse_rows(log)
    missing = [key for key in expected if key not in rows]
    if missing:
        raise ModelError(f"{name}: no rows {', '.join(missing)}")
    return rows
