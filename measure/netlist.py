"""Flattens a SPICE netlist to its kit MOSFETs, with nodes named as ngspice names them."""
import os
import re

from .waveform import WaveformError

DEVICE = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split("$ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise WaveformError("continuation with no line before it")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read(paths, search=(), skip=(os.environ.get("PDK_ROOT", "/opt/pdk"),)):
    """Subcircuits by name and the top-level instance lines, following .include (kit files skipped)."""
    subcircuits = {}
    top = []

    def locate(name, folder):
        candidates = [name] if os.path.isabs(name) else [os.path.join(folder, name)]
        candidates += [os.path.join(extra, name) for extra in search]
        for candidate in candidates:
            if os.path.exists(candidate):
                return candidate
        raise WaveformError(f"missing netlist file {name}")

    def load(path):
        with open(path) as f:
            lines = logical_lines(f.read())
        current = None
        in_control = False
        for line in lines:
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".control":
                in_control = True
            elif keyword == ".endc":
                in_control = False
            elif in_control:
                continue
            elif keyword == ".include":
                name = words[1].strip("'\"")
                if not any(name.startswith(prefix) for prefix in skip):
                    load(locate(name, os.path.dirname(path)))
            elif keyword == ".subckt":
                ports = [w.lower() for w in words[2:] if "=" not in w]
                current = {"ports": ports, "instances": []}
                subcircuits[words[1].lower()] = current
            elif keyword == ".ends":
                current = None
            elif keyword.startswith("x"):
                (current["instances"] if current else top).append(words)

    for path in paths:
        load(locate(path, "."))
    return subcircuits, top


def instance_parts(words):
    nodes = []
    for word in words[1:]:
        if "=" in word:
            break
        nodes.append(word.lower())
    if len(nodes) < 2:
        raise WaveformError(f"instance {words[0]} has no subcircuit name")
    return words[0].lower(), nodes[:-1], nodes[-1]


def flatten(subcircuits, top):
    """Every kit MOSFET as (name, model, drain, gate, source)."""
    devices = []

    def walk(instances, prefix, mapping):
        for words in instances:
            name, nodes, model = instance_parts(words)
            mapped = [mapping.get(node, node if node == "0" else prefix + node) for node in nodes]
            if DEVICE.match(model):
                if len(mapped) != 4:
                    raise WaveformError(f"{prefix}{name}: a MOSFET needs four nodes")
                devices.append((prefix + name, model, mapped[0], mapped[1], mapped[2]))
            elif model in subcircuits:
                child = subcircuits[model]
                if len(child["ports"]) != len(mapped):
                    raise WaveformError(f"{prefix}{name}: {len(mapped)} nodes for {model}")
                walk(child["instances"], prefix + name + ".", dict(zip(child["ports"], mapped)))

    walk(top, "", {})
    return devices
