#!/usr/bin/env python3
import os
import subprocess
import sys
from collections import defaultdict

import gdstk

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MAGICRC = f"{PDK_ROOT}/sky130A/libs.tech/magic/sky130A.magicrc"

# DEVICE SIZES
# Widths are per finger. A schematic device of nf fingers is drawn as that many units (or half
# units for the matched pairs), which LVS merges back in parallel; long resistors are drawn as
# series segments.
DEVICES = {
    "output_unit": ("nfet_01v8", dict(w=5, l=0.15, nf=2, viasrc=0)),  # output, replica
    "cascode_unit": ("nfet_01v8", dict(w=4, l=0.15, nf=2, viasrc=0, viadrn=0)),  # their cascodes
    "sense": ("nfet_01v8_lvt", dict(w=2, l=0.15, nf=1, botc=0)),  # half a sense or reference device
    "sense_bias": ("nfet_01v8_lvt", dict(w=4, l=0.15, nf=1, botc=0)),  # sense bias finger
    "transconductor": ("nfet_01v8_lvt", dict(w=2, l=0.5, nf=1, botc=0)),  # half a transconductor side
    "rectifier": ("nfet_01v8_lvt", dict(w=1, l=0.5, nf=1, botc=0)),  # rectifier finger
    "sink": ("nfet_01v8", dict(w=1, l=0.5, nf=1, botc=0)),  # VSN mirror finger
    "gain_mirror": ("nfet_01v8", dict(w=2, l=0.5, nf=1, botc=0)),  # IGAIN mirror finger
    "dead_zone": ("nfet_01v8", dict(w=2.5, l=0.5, nf=1, botc=0)),  # dead-zone sink, 0.42 IGAIN
    "enable": ("nfet_01v8", dict(w=4, l=0.15, nf=1, botc=0)),  # loop enable switch
    "clamp_wide": ("nfet_01v8", dict(w=2, l=0.15, nf=1, botc=0)),  # IQ clamp
    "clamp": ("nfet_01v8", dict(w=1, l=0.15, nf=1, botc=0)),  # bias clamps
    "pfet_mirror": ("pfet_01v8", dict(w=4, l=0.5, nf=1, botc=0)),  # pfet mirror finger
    "poly_25": ("res_high_po_0p35", dict(w=0.5, l=25)),  # half of a sense or reference gate resistor
    "poly_12": ("res_high_po_0p35", dict(w=0.5, l=12.5)),  # quarter of a cascode divider resistor
    "poly_wide_12": ("res_high_po_0p35", dict(w=1, l=12)),  # fifth of the PD filter resistor
    "poly_wide_7": ("res_high_po_0p35", dict(w=1, l=7.5)),  # half of the replica cascode resistor
    "poly_06": ("res_high_po_0p35", dict(w=2, l=0.6)),  # VFB series resistor
    "mim_30": ("cap_mim_m3_1", dict(w=30, l=30)),  # cascode gate lower arm
    "mim_35": ("cap_mim_m3_1", dict(w=35, l=35)),  # VFB ripple filter
    "mim_12": ("cap_mim_m3_1", dict(w=12, l=12)),  # cascode upper arm
    "mim_8": ("cap_mim_m3_1", dict(w=8, l=8)),  # sense and reference filters
    "mim_10": ("cap_mim_m3_1", dict(w=10, l=10)),  # replica cascode bypass, PD filter
    "mim_5": ("cap_mim_m3_1", dict(w=5, l=5)),  # follower gate hold, gate bias filter
    "mim_coupling": ("cap_mim_m3_1", dict(w=4.5, l=4.5)),  # sense and reference coupling
}

OUTPUT_UNITS = 25  # two-finger units a side; one more is the 1:25 replica

# LAYERS
NWELL, DIFF, TAP, POLY, LICON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44)
LI, MCON, M1, VIA1, M2, VIA2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44)
M3, VIA3, M4, VIA4, M5 = (70, 20), (70, 44), (71, 20), (71, 44), (72, 20)
NSDM, PSDM, LVTN = (93, 44), (94, 20), (125, 44)
LABEL = {M1: (68, 5), M2: (69, 5), M3: (70, 5), M4: (71, 5), M5: (72, 5)}
SPACING = {LI: 0.17, M1: 0.14, M2: 0.14, M3: 0.3, M4: 0.3, M5: 1.6}

# FLOORPLAN
GAP = 0.45  # between device islands
CASCODE_PITCH = 1.6
TRACK = 0.4
TRACK_SPACE = 0.3
WIDE_TRACK = {"GP": 0.4, "GN": 0.4, "VSS": 0.6, "VDD": 0.6}
# Space either side of a track that keeps the two sides' RF and sense-gate tracks apart
WIDE_SPACE = {"GP": 2.0, "GN": 2.0, "GSP": 1.2, "GSN": 1.2, "VCASP": 1.2, "VCASN": 1.2, "PD": 3.0}
STRAP = 0.6
WIDE_STRAP = {"VSS": 3.0, "VDD": 2.0, "GP": 1.0, "GN": 1.0, "DP": 1.5, "DN": 1.5, "VFB": 1.0}
PORTS = ["VDD", "VSS", "GP", "GN", "VFB", "DP", "DN", "IQ", "ISENSE", "IGAIN", "LOOP_EN", "PD"]


def snap(value):
    return round(value / 0.005) * 0.005


# DEVICE GENERATION
def generate(folder):
    """Draw every distinct kit device once with Magic and read the GDS back."""
    script = ["proc draw {name kind params} {",
              "  set p [sky130::sky130_fd_pr__${kind}_defaults]",
              "  foreach {k v} $params { dict set p $k $v }",
              "  load $name",
              "  sky130::sky130_fd_pr__${kind}_draw $p",
              "  save $name",
              "  gds write $name.gds",
              "}"]
    for name, (kind, params) in DEVICES.items():
        values = dict(params)
        if not kind.startswith("cap"):
            values.setdefault("guard", 0)
        flat = " ".join(f"{key} {value}" for key, value in values.items())
        script.append(f"draw {name} {kind} {{{flat}}}")
    script.append("quit -noprompt")
    for name in DEVICES:
        for suffix in (".mag", ".gds"):
            path = os.path.join(folder, name + suffix)
            if os.path.exists(path):
                os.remove(path)
    with open(os.path.join(folder, "devices.tcl"), "w") as handle:
        handle.write("\n".join(script) + "\n")
    with open(os.path.join(folder, "devices.log"), "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, "devices.tcl"],
                       cwd=folder, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                       check=True)
    cells = {}
    for name in DEVICES:
        library = gdstk.read_gds(os.path.join(folder, name + ".gds"))
        cell = library.top_level()[0]
        cell.name = "pa_core_" + name
        cells[name] = Device(name, cell)
    return cells


def box(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return (snap(x0), snap(y0), snap(x1), snap(y1))


class Device:
    def __init__(self, name, cell):
        self.name = name
        self.cell = cell
        self.kind = DEVICES[name][0]
        (x0, y0), (x1, y1) = cell.bounding_box()
        self.bbox = (snap(x0), snap(y0), snap(x1), snap(y1))
        shapes = defaultdict(list)
        for polygon in cell.polygons:
            shapes[(polygon.layer, polygon.datatype)].append(box(polygon))
        self.shapes = shapes
        if self.kind.startswith("cap"):
            plates = sorted(shapes[M4], key=lambda r: (r[2] - r[0]) * (r[3] - r[1]))
            self.bottom, self.top = plates[0], plates[-1]
        elif self.kind.startswith("res"):
            pads = sorted(shapes[M1], key=lambda r: r[1])
            self.bottom, self.top = pads[0], pads[-1]
        else:
            diff = shapes[DIFF][0]
            self.diff = diff
            self.strips = sorted((r for r in shapes[M1] if r[1] < diff[3] and r[3] > diff[1]),
                                 key=lambda r: r[0])
            local = sorted((r for r in shapes[LI] if r[1] < diff[3] and r[3] > diff[1]),
                           key=lambda r: r[0])
            # Output array strips without metal1 stay in local interconnect, contacted only
            # where their level is taken, which keeps drain and source metal apart
            self.local = len(self.strips) < len(local)
            if self.local:
                metal = [(r[0] + r[2]) / 2 for r in self.strips]
                centres = [(r[0] + r[2]) / 2 for r in local]
                self.metal = [any(abs(x - m) < 0.05 for m in metal) for x in centres]
                self.strips = [(snap(x - 0.115), local[0][1], snap(x + 0.115), local[0][3])
                               for x in centres]
                self.li_pads = [r for r in shapes[LI] if r[1] >= diff[3] or r[3] <= diff[1]]
            self.pads_top = sorted((r for r in shapes[M1] if r[1] >= diff[3]), key=lambda r: r[0])
            self.pads_bottom = sorted((r for r in shapes[M1] if r[3] <= diff[1]), key=lambda r: r[0])


# DRAWING WITH NETS
class Drawing:
    def __init__(self, top):
        self.top = top
        self.netted = defaultdict(list)

    def rect(self, layer, x0, y0, x1, y1, net=None):
        x0, y0, x1, y1 = snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))
        self.top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
        if net is not None:
            self.netted[layer].append((x0, y0, x1, y1, net))

    def register(self, layer, r, net):
        self.netted[layer].append((r[0], r[1], r[2], r[3], net))

    def square(self, layer, x, y, size, net=None):
        x, y = snap(x), snap(y)
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, net)

    def via1(self, x, y, net):
        self.square(VIA1, x, y, 0.15)
        self.square(M1, x, y, 0.32, net)
        self.square(M2, x, y, 0.32, net)

    def via2(self, x, y, net):
        self.square(VIA2, x, y, 0.2)
        self.square(M2, x, y, 0.38, net)
        self.square(M3, x, y, 0.5, net)

    def via3(self, x, y, net):
        self.square(VIA3, x, y, 0.2)
        self.square(M3, x, y, 0.5, net)
        self.square(M4, x, y, 0.5, net)

    def via4(self, x, y, net):
        self.square(VIA4, x, y, 0.8)
        self.square(M4, x, y, 1.2, net)
        self.square(M5, x, y, 1.6, net)

    def label(self, layer, x, y, text):
        self.top.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[layer][0],
                                 texttype=LABEL[layer][1]))

    def check(self):
        """Shorts and spacing between drawn shapes of different nets, layer by layer."""
        errors = []
        for layer, shapes in self.netted.items():
            space = SPACING[layer]
            grid = defaultdict(list)
            for index, (x0, y0, x1, y1, net) in enumerate(shapes):
                for gx in range(int((x0 - space) // 5), int((x1 + space) // 5) + 1):
                    for gy in range(int((y0 - space) // 5), int((y1 + space) // 5) + 1):
                        grid[(gx, gy)].append(index)
            seen = set()
            for members in grid.values():
                for i in members:
                    a = shapes[i]
                    for j in members:
                        if j <= i or (i, j) in seen:
                            continue
                        b = shapes[j]
                        if a[4] == b[4]:
                            continue
                        seen.add((i, j))
                        dx = max(b[0] - a[2], a[0] - b[2], 0)
                        dy = max(b[1] - a[3], a[1] - b[3], 0)
                        if (dx * dx + dy * dy) ** 0.5 < space - 1e-6:
                            errors.append(f"{layer} {a[4]} {a[:4]} against {b[4]} {b[:4]}")
        return errors


# TAPS
def tap_cell(name, height, well):
    """A vertical substrate or well tap with one metal1 strip, drawn like a device finger."""
    cell = gdstk.Cell(name)

    def add(layer, x0, y0, x1, y1):
        cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                                 layer=layer[0], datatype=layer[1]))

    add(TAP, -0.25, 0, 0.25, height)
    count = int((height - 0.24 - 0.17) / 0.34) + 1
    start = height / 2 - (count - 1) * 0.34 / 2
    for i in range(count):
        y = start + i * 0.34
        add(LICON, -0.085, y - 0.085, 0.085, y + 0.085)
    add(LI, -0.165, start - 0.165, 0.165, start + (count - 1) * 0.34 + 0.165)
    count = int((height - 0.24 - 0.17) / 0.36) + 1
    start = height / 2 - (count - 1) * 0.36 / 2
    for i in range(count):
        y = start + i * 0.36
        add(MCON, -0.085, y - 0.085, 0.085, y + 0.085)
    strip = (-0.115, snap(start - 0.145), 0.115, snap(start + (count - 1) * 0.36 + 0.145))
    add(M1, *strip)
    add(NSDM if well else PSDM, -0.375, -0.125, 0.375, height + 0.125)
    if well:
        add(NWELL, -0.43, -0.18, 0.43, height + 0.18)
    device = Device.__new__(Device)
    device.name, device.cell, device.kind = name, cell, "ntap" if well else "ptap"
    (x0, y0), (x1, y1) = cell.bounding_box()
    device.bbox = (snap(x0), snap(y0), snap(x1), snap(y1))
    device.shapes = defaultdict(list)
    device.strips, device.pads_top, device.pads_bottom = [strip], [], []
    device.local = False
    device.diff = (-0.25, 0, 0.25, height)
    return device


# MATCHED SEQUENCES
def output_sequence(per_side, group=1):
    """Units of the two sides around the replica in alternating groups, with one swap that puts
    both centroids on the replica."""
    left = ["AB"[(i // group) % 2] for i in range(per_side)]
    right = ["BA"[(i // group) % 2] for i in range(per_side)]
    swap = None
    total = sum(-i for i, side in enumerate(left, 1) if side == "A") + \
        sum(i for i, side in enumerate(right, 1) if side == "A")
    if total:
        for i in range(per_side, 0, -1):
            j = i + total
            if 0 < j <= per_side and left[i - 1] == "A" and left[j - 1] == "B":
                swap = (i, j)
                break
        i, j = swap
        left[i - 1], left[j - 1] = left[j - 1], left[i - 1]
    sequence = list(reversed(left)) + ["R"] + right
    for side in "AB":
        assert sum(k - per_side for k, unit in enumerate(sequence) if unit == side) == 0
    return ["D"] + sequence + ["D"]


# ROWS
class Row:
    def __init__(self, name, kind, items, x_start=0.0, implants=(), hanging=()):
        self.name, self.kind, self.items, self.hanging = name, kind, items, hanging
        self.jumpers = []
        self.bridges = []  # poly joining a unit's two gate fingers
        self.spare_pads = []  # (pad, outward direction, net) gate contacts left unwired
        self.contacts = []  # (x, y, net) local interconnect up to metal1 on a strip
        self.x_start, self.implants = x_start, implants
        self.placed = []  # (device, x, y relative to the row bottom, nets)
        self.terminals = []  # (x0, x1, y, direction, net)
        self.inner = []  # (x, net, level, contact) via1 down to a strip on an inner level
        self.bottom = 0.0


def place_islands(row, devices, right):
    """Islands side by side, ending a set distance short of the right edge of the array."""
    x = 0.0
    previous = None
    for device, nets in row.items:
        device = devices[device]
        if previous is not None:
            x += GAP if (device.kind[1:] == "tap") == (previous.kind[1:] == "tap") else 0.8
        row.placed.append((device, x - device.bbox[0], -device.bbox[1], nets))
        x += device.bbox[2] - device.bbox[0]
        previous = device
    offset = right - row.x_start - x
    row.placed = [(d, ox + offset, oy, nets) for d, ox, oy, nets in row.placed]
    row.height = max(d.bbox[3] - d.bbox[1] for d, *_ in row.placed)
    row.left, row.right = offset, offset + x
    links = defaultdict(list)
    for device, ox, oy, nets in row.placed:
        if device.kind.startswith("res"):
            top, bottom = device.top, device.bottom
            middle = (top[0] + top[2]) / 2 + ox
            for pad, direction, net in ((top, "up", nets["top"]), (bottom, "down", nets["bottom"])):
                if net.startswith("_"):
                    links[net].append(shift(pad, (ox, oy)))
                else:
                    y = pad[3] if direction == "up" else pad[1]
                    row.terminals.append((middle - 0.15, middle + 0.15, y + oy, direction, net))
            continue
        for strip, net in zip(device.strips, nets["strips"]):
            row.terminals.append((strip[0] + ox, strip[2] + ox, strip[1] + oy, "down", net))
        for pad in device.pads_top:
            row.terminals.append((pad[0] + ox, pad[2] + ox, pad[3] + oy, "up", nets["gate"]))
    for net, (first, second) in links.items():
        row.jumpers.append(((first[0], first[1], second[2], first[3]), net))


def hang_resistors(row, devices):
    """Resistor bars topped level with the row, right of it, bottoms joined in pairs."""
    x = row.right + 2.0
    bars = []
    for name, nets in row.hanging:
        device = devices[name]
        ox, oy = x - device.bbox[0], row.height - device.bbox[3]
        row.placed.append((device, ox, oy, nets))
        top = device.top
        middle = (top[0] + top[2]) / 2 + ox
        row.terminals.append((middle - 0.15, middle + 0.15, top[3] + oy, "up", nets["top"]))
        bars.append(shift(device.bottom, (ox, oy)))
        x += device.bbox[2] - device.bbox[0] + 0.9
    for (first, second), (_, nets) in zip(zip(bars[::2], bars[1::2]), row.hanging[::2]):
        row.jumpers.append(((first[0], first[1], second[2], first[1] + 0.6), nets["bottom"]))


UNIT_NETS = {
    "output": {"A": ("VSS", "CP", "GP"), "B": ("VSS", "CN", "GN"), "R": ("VSS", "CR", "IQ")},
    "cascode": {"A": ("CP", "DP", "VCASP"), "B": ("CN", "DN", "VCASN"), "R": ("IQ", "CR", "VCAS")},
}
# Inner metal2 levels over the diffusion, from the unit's centre line
LEVELS = {
    "output": {"VSS": (-1.8, 0.7), "CN": (-0.6, 0.4), "CP": (0.9, 0.4), "CR": (1.95, 0.4)},
    "cascode": {"CN": (-1.5, 0.4), "CP": (-0.5, 0.4), "DN": (0.5, 0.4), "DP": (1.5, 0.4)},
}


def place_array(row, devices, centre, dummies):
    """Output or cascode row: the matched sequence with the replica in the centre."""
    device = devices["output_unit" if row.kind == "output" else "cascode_unit"]
    pitch = 0.96 if row.kind == "output" else CASCODE_PITCH
    sequence = row.items
    middle = len(sequence) // 2
    oy = -device.bbox[1]
    row.height = device.bbox[3] - device.bbox[1]
    row.centre_y = oy + (device.diff[1] + device.diff[3]) / 2
    row.units = []
    for k, unit in enumerate(sequence):
        ox = centre + (k - middle) * pitch
        if unit == "D":
            nets = {"strips": ["VSS"] * 3, "gate": "VSS"}
        else:
            source, drain, gate = UNIT_NETS[row.kind][unit]
            nets = {"strips": [source, drain, source], "gate": gate}
        row.placed.append((device, ox, oy, nets))
        row.units.append((unit, ox))
        left, middle_strip, right = device.strips
        if unit == "D":
            dummies.append((device, ox, oy))
            continue
        # A unit's two gate fingers are joined in poly beyond the diffusion and contacted on
        # one side only: the B side below the row and the A side and the replica above it. The
        # gate tracks of the two sides then sit in different channels and never cross.
        fingers = sorted((r for r in device.shapes[POLY] if r[1] < device.diff[1]
                          and r[3] > device.diff[3]), key=lambda r: r[0])
        above = unit != "B"
        y = device.diff[3] + 0.08 if above else device.diff[1] - 0.26
        row.bridges.append((fingers[0][0] + ox, y + oy, fingers[-1][2] + ox, y + 0.18 + oy))
        used, spare = (device.pads_top, device.pads_bottom) if above else \
            (device.pads_bottom, device.pads_top)
        for pad in used:
            end = pad[3] if above else pad[1]
            row.terminals.append((pad[0] + ox, pad[2] + ox, end + oy, "up" if above else "down",
                                  nets["gate"]))
        for pad in spare:
            row.spare_pads.append((shift(pad, (ox, oy)), -1 if above else 1, nets["gate"]))
        if unit == "R" and row.kind == "cascode":
            # Outer strips are free on one side each: left upwards, right downwards
            row.terminals.append((left[0] + ox, left[2] + ox, left[3] + oy, "up", "IQ"))
            row.terminals.append((right[0] + ox, right[2] + ox, right[1] + oy, "down", "IQ"))
            if not device.metal[0]:
                row.contacts += [((left[0] + left[2]) / 2 + ox, left[3] + oy - 0.2, "IQ"),
                                 ((right[0] + right[2]) / 2 + ox, right[1] + oy + 0.2, "IQ")]
            row.inner.append((ox, "CR", "DP", not device.metal[1]))
            continue
        for strip, net, metal in zip(device.strips, nets["strips"], device.metal):
            row.inner.append(((strip[0] + strip[2]) / 2 + ox, net, net, not metal))
    row.left = centre - middle * pitch + device.bbox[0]
    row.right = centre + middle * pitch + device.bbox[2]

    # Substrate taps beyond the dummies
    tap = devices["ptap"]
    for x in (row.left - 1.0 - tap.bbox[2], row.right + 1.0 - tap.bbox[0]):
        ty = oy + device.diff[1] - tap.diff[1]
        row.placed.append((tap, x, ty, {"strips": ["VSS"]}))
        strip = tap.strips[0]
        if row.kind == "output":
            row.inner.append((x, "VSS", "VSS", False))
        else:
            row.terminals.append((strip[0] + x, strip[2] + x, strip[3] + ty, "up", "VSS"))
    row.left -= 1.0 + tap.bbox[2] - tap.bbox[0]
    row.right += 1.0 + tap.bbox[2] - tap.bbox[0]


def mos(device, strips, gate):
    return (device, {"strips": strips, "gate": gate})


def res(device, top, bottom):
    return (device, {"top": top, "bottom": bottom})


def repeat(item, count):
    return [item] * count


# FLOORPLAN OF THE ROWS
def rows():
    pa0, pa1 = mos("pfet_mirror", ["VDD", "NA"], "NA"), mos("pfet_mirror", ["VDD", "NY"], "NA")
    pq0, pq1 = mos("pfet_mirror", ["VDD", "PQ"], "PQ"), mos("pfet_mirror", ["VDD", "VB"], "PQ")
    po0, po1 = mos("pfet_mirror", ["VDD", "NO"], "NO"), mos("pfet_mirror", ["VDD", "VFB"], "NO")
    ntap = ("ntap", {"strips": ["VDD"]})
    ptap = ("ptap", {"strips": ["VSS"]})
    pmos = [ntap, pa0, pa1, pa1, pa0, pq0, pq1] + repeat(po1, 3) + [po0] + repeat(po1, 6) + \
        [po0] + repeat(po1, 3) + [ntap]

    sb = mos("sense_bias", ["VSN", "ISENSE"], "ISENSE")
    sp, sm = mos("sense", ["SS", "VDD"], "GSP"), mos("sense", ["SS", "VDD"], "GSN")
    fp, fm = mos("sense", ["SR", "VDD"], "GRP"), mos("sense", ["SR", "VDD"], "GRN")
    sense = [ptap, sb, fp, fm, sp, sm, sm, sp, fm, fp, sb, ptap]

    ta, tb = mos("transconductor", ["NA", "TAIL"], "SS"), mos("transconductor", ["NY", "TAIL"], "SR")
    vb1, vb0 = mos("rectifier", ["VB", "VBM"], "VB"), mos("rectifier", ["VBM", "VSS"], "VBM")
    ny0, ny1 = mos("rectifier", ["NY", "VSS"], "NY"), mos("rectifier", ["NO", "VSS"], "NY")
    dmp = mos("rectifier", ["VDD", "NY"], "VB")
    loop = [ptap, ta, tb, tb, ta] + [vb0, vb1] * 5 + [ny0, ny1, dmp, ptap]

    def sink(drain):
        return mos("sink", [drain, "VSS"], "VSN")
    kf, ks, kr = sink("VFB"), sink("SS"), sink("SR")
    mirror = [ptap] + repeat(kf, 6) + [ks, kr, ks, kr, sink("VSN"), sink("NA"), sink("NY"), sink("NO"),
                                      sink("PQ"), sink("NO"), sink("VSN"), kr, ks, kr, ks] + \
        repeat(kf, 6) + [ptap]

    g0, g1 = (mos("gain_mirror", [net, "VSS"], "IGAIN") for net in ("IGAIN", "TE"))
    g2 = mos("dead_zone", ["NY", "VSS"], "IGAIN")

    def clamp(device, net):
        return mos(device, [net, "VSS"], "PD_FILTERED")
    switches = [ptap, g0, g1, g0, g2, g1, g0, g1, mos("enable", ["TAIL", "TE"], "LOOP_EN"),
                clamp("clamp_wide", "IQ"), clamp("clamp", "IGAIN"), clamp("clamp", "ISENSE"),
                clamp("clamp", "VSN"), clamp("clamp", "VB"), ptap]

    # Long resistors are chains of bars; nets named with a leading underscore are joined by
    # metal1 between neighbouring bars. The PD bar ends the row at its bottom, past the VCASP
    # plate under the row and below the drain straps.
    resistors = [res("poly_12", "VDD", "_P1"), res("poly_12", "_P2", "_P1"),
                 res("poly_12", "_P2", "_P3"), res("poly_12", "VCASP", "_P3"),
                 res("poly_12", "VCASN", "_N3"), res("poly_12", "_N2", "_N3"),
                 res("poly_12", "_N2", "_N1"), res("poly_12", "VDD", "_N1"),
                 res("poly_wide_7", "VDD", "_C1"), res("poly_wide_7", "VCAS", "_C1"),
                 res("poly_06", "IQ", "VFB"),
                 res("poly_12", "ISENSE", "_G1"), res("poly_12", "_G2", "_G1"),
                 res("poly_12", "_G2", "_G3"), res("poly_12", "GB", "_G3"),
                 res("poly_wide_12", "PD_FILTERED", "_D4"), res("poly_wide_12", "_D3", "_D4"),
                 res("poly_wide_12", "_D3", "_D2"), res("poly_wide_12", "_D1", "_D2"),
                 res("poly_wide_12", "_D1", "PD")]

    # Sense and reference gate resistors hang from the sense row's channel, right of the row, so
    # that the gate nets stay a few microns long
    gate_resistors = [res("poly_25", "GSP", "RSP"), res("poly_25", "GB", "RSP"),
                      res("poly_25", "GB", "RSN"), res("poly_25", "GSN", "RSN"),
                      res("poly_25", "GRP", "RRP"), res("poly_25", "GB", "RRP"),
                      res("poly_25", "GB", "RRN"), res("poly_25", "GRN", "RRN")]

    # Cascodes go in pairs, which halves the source strips that face the other side's
    output, cascode = output_sequence(OUTPUT_UNITS), output_sequence(OUTPUT_UNITS, 2)
    return [
        Row("pmos", "islands", pmos, implants=(PSDM, NWELL)),
        Row("cascode", "cascode", cascode),
        Row("output", "output", output),
        Row("sense", "islands", sense, x_start=HANG, implants=(NSDM, LVTN), hanging=gate_resistors),
        Row("loop", "islands", loop, x_start=HANG, implants=(NSDM, LVTN)),
        Row("mirror", "islands", mirror, x_start=HANG, implants=(NSDM,)),
        Row("switches", "islands", switches, x_start=BELOW_HANG, implants=(NSDM,)),
        Row("resistors", "islands", resistors, x_start=BELOW_HANG, implants=RESISTOR_IMPLANTS),
    ]


# CAPACITORS: (device, top plate net, bottom plate net, column)
CAPACITORS = [

    ("mim_35", "VFB", "VSS", "far"),
    ("mim_30", "VCASP", "VSS", "far"),
    ("mim_30", "VCASN", "VSS", "far"),
    ("mim_10", "PD_FILTERED", "VSS", "far"),
    ("mim_5", "VB", "VSS", "far"),
    ("mim_12", "DP", "VCASP", "right"),
    ("mim_12", "DN", "VCASN", "right"),
    ("mim_5", "GB", "VSS", "right"),
    # The local column fills from the right, so the sense pair's capacitors stay nearest their
    # resistors and the quiet reference gates take the longer tracks
    ("mim_coupling", "GRP", "VFB", "local"),
    ("mim_coupling", "GRN", "VFB", "local"),
    ("mim_coupling", "GSP", "GP", "local"),
    ("mim_coupling", "GSN", "GN", "local"),
    ("mim_8", "SS", "VSS", "left"),
    ("mim_8", "SR", "VSS", "left"),
    ("mim_10", "VCAS", "VSS", "left"),
]
LEFT_SPACE = 3.2  # between the left column's capacitors, room for a metal5 wire past their plates
RING_ROW = "sense"
HANG = 19.5  # room under the array's right end for the hanging resistors
# The bars end above the switches row, so the rows below them keep their place and the PD input's
# metal2 run along the core's bottom edge, next to the VFB track, stays short
BELOW_HANG = 11.0
PD_BERTH = 8.0  # from the PD input's pad up to the drain wires that cross the bus
LOCAL_START = 11.5  # from the array's right edge to the local capacitor column
RESISTOR_IMPLANTS = ((86, 20), PSDM, (95, 20))
TAP_HEIGHT = {"pmos": 3.5, "sense": 2.5, "output": 4.6, "cascode": 3.6}
TAP_STRIP_ROWS = ("pmos", "cascode", "output", "loop", "mirror", "switches")


# CHANNELS
def channel_tracks(upper, lower, last=()):
    """Tracks of one channel from the top: nets reached from above, shared, reached from below,
    and then any nets named in `last`."""
    above = list(dict.fromkeys(t[4] for t in upper))
    below = list(dict.fromkeys(t[4] for t in lower))
    shared = [net for net in above if net in below]
    order = [n for n in above if n not in shared] + shared + [n for n in below if n not in shared]
    order = [n for n in order if n not in last] + [n for n in last if n in order]
    tracks, y = {}, 0.0
    for previous, net in zip([None] + order, order):
        if previous:
            y -= max(WIDE_SPACE.get(previous, TRACK_SPACE), WIDE_SPACE.get(net, TRACK_SPACE))
        width = WIDE_TRACK.get(net, TRACK)
        tracks[net] = (y - width / 2, width)
        y -= width
    return tracks, -y


def build(folder):
    devices = generate(folder)
    top = gdstk.Cell("pa_core")
    drawing = Drawing(top)
    library = gdstk.Library("pa_core", unit=1e-6, precision=5e-9)
    used = set()

    layout_rows = rows()
    centre = 1.0 + (OUTPUT_UNITS + 1) * CASCODE_PITCH
    dummies = []
    # The output array first: the other rows end level with its right edge
    for row in sorted(layout_rows, key=lambda r: r.kind == "islands"):
        height = TAP_HEIGHT.get(row.name, 1.6)
        devices["ptap"] = tap_cell(f"pa_core_ptap_{row.name}", height, False)
        devices["ntap"] = tap_cell(f"pa_core_ntap_{row.name}", height, True)
        if row.kind != "islands":
            place_array(row, devices, centre, dummies)
            continue
        right = max(r.right for r in layout_rows if r.kind != "islands")
        place_islands(row, devices, right)
        if row.hanging:
            hang_resistors(row, devices)

    # Channel above each row and one below the last
    channels = []
    for index in range(len(layout_rows) + 1):
        upper = [t for t in layout_rows[index - 1].terminals if t[3] == "down"] if index else []
        lower = [t for t in layout_rows[index].terminals if t[3] == "up"] \
            if index < len(layout_rows) else []
        if index < len(layout_rows) and layout_rows[index].name == RING_ROW:
            # The coupling capacitors land on gate tracks here, reached from the bus. VFB runs
            # to the bus along the whole channel, so it and the reference gates take the bottom
            # tracks, away from GP and GN.
            upper = upper + [(0, 0, 0, "down", c[2]) for c in CAPACITORS if c[3] == "local"]
            last = ("GRP", "GRN", "VFB")
        else:
            last = ()
        tracks, height = channel_tracks(upper, lower, last)
        upper = [t for t in upper if t[1] > 0]
        margin_top = margin_bottom = 0.7
        if index and layout_rows[index - 1].name == RING_ROW:
            margin_top += 1.6
        elif index and layout_rows[index - 1].name in TAP_STRIP_ROWS:
            margin_top += 1.0
        if index < len(layout_rows) and layout_rows[index].name == RING_ROW:
            margin_bottom += 1.6
        channels.append({"tracks": tracks, "height": height + margin_top + margin_bottom,
                         "margin": margin_top, "terminals": upper + lower})

    # Vertical positions from the bottom
    y = 0.0
    for index in range(len(layout_rows), -1, -1):
        channel = channels[index]
        channel["top"] = y + channel["height"]
        y = channel["top"]
        if index:
            row = layout_rows[index - 1]
            row.bottom = y
            y += row.height
    total_height = y
    for index, channel in enumerate(channels):
        upper = [(x0, x1, y + layout_rows[index - 1].bottom, d, n)
                 for x0, x1, y, d, n in layout_rows[index - 1].terminals if d == "down"] if index else []
        lower = [(x0, x1, y + layout_rows[index].bottom, d, n)
                 for x0, x1, y, d, n in layout_rows[index].terminals if d == "up"] \
            if index < len(layout_rows) else []
        channel["terminals"] = upper + lower

    # DEVICES
    for row in layout_rows:
        for device, ox, oy, nets in row.placed:
            if device.cell.name not in used:
                library.add(device.cell)
                used.add(device.cell.name)
            origin = (snap(ox), snap(oy + row.bottom))
            top.add(gdstk.Reference(device.cell, origin))
            if device.kind.startswith("res"):
                drawing.register(M1, shift(device.top, origin), nets["top"])
                drawing.register(M1, shift(device.bottom, origin), nets["bottom"])
                continue
            for k, (strip, net) in enumerate(zip(device.strips, nets["strips"])):
                metal = not device.local or device.metal[k]
                drawing.register(M1 if metal else LI, shift(strip, origin), net)
            for pad in device.pads_top + device.pads_bottom:
                drawing.register(M1, shift(pad, origin), nets["gate"])
        # Merged implants and wells over the row's devices
        for layer in row.implants:
            shapes = [shift(s, (ox, oy + row.bottom)) for d, ox, oy, _ in row.placed
                      for s in d.shapes.get(layer, [])]
            if layer == NWELL:
                shapes += [shift(d.bbox, (ox, oy + row.bottom)) for d, ox, oy, _ in row.placed
                           if d.kind == "ntap"]
            if shapes:
                drawing.rect(layer, min(s[0] for s in shapes), min(s[1] for s in shapes),
                             max(s[2] for s in shapes), max(s[3] for s in shapes))
        if row.kind != "islands":
            device = row.placed[0][0]
            for layer in (NSDM,):
                shapes = [shift(s, (ox, oy + row.bottom)) for d, ox, oy, _ in row.placed
                          for s in d.shapes.get(layer, [])]
                drawing.rect(layer, min(s[0] for s in shapes), min(s[1] for s in shapes),
                             max(s[2] for s in shapes), max(s[3] for s in shapes))

    for row in layout_rows:
        for x0, y0, x1, y1 in row.bridges:
            drawing.rect(POLY, x0, y0 + row.bottom, x1, y1 + row.bottom)
        # Unwired gate contacts are under the metal1 minimum area on their own
        for pad, direction, net in row.spare_pads:
            y = (pad[3] if direction > 0 else pad[1]) + row.bottom
            drawing.rect(M1, pad[0], y - direction * 0.23, pad[2], y + direction * 0.12, net)

    # Hanging resistors: bottom jumpers and merged implants
    for row in layout_rows:
        for (x0, y0, x1, y1), net in row.jumpers:
            drawing.rect(M1, x0, y0 + row.bottom, x1, y1 + row.bottom, net)
        hanging = [(d, ox, oy) for d, ox, oy, _ in row.placed[len(row.placed) - len(row.hanging):]] \
            if row.hanging else []
        for layer in RESISTOR_IMPLANTS if hanging else ():
            shapes = [shift(r, (ox, oy + row.bottom)) for d, ox, oy in hanging for r in d.shapes[layer]]
            drawing.rect(layer, min(r[0] for r in shapes), min(r[1] for r in shapes),
                         max(r[2] for r in shapes), max(r[3] for r in shapes))

    # Guard ring round the sense row, joined to the row's end taps
    row = next(r for r in layout_rows if r.name == RING_ROW)
    x0, y0 = row.left - 1.45, row.bottom - 1.45
    x1, y1 = row.right + 1.45, row.bottom + row.height + 1.45
    for side in ((x0, y0, x1, y0 + 0.45), (x0, y1 - 0.45, x1, y1),
                 (x0, y0, x0 + 0.45, y1), (x1 - 0.45, y0, x1, y1)):
        drawing.rect(TAP, *side)
        drawing.rect(PSDM, side[0] - 0.125, side[1] - 0.125, side[2] + 0.125, side[3] + 0.125)
        horizontal = side[2] - side[0] > side[3] - side[1]
        length = (side[2] - side[0]) if horizontal else (side[3] - side[1])
        count = int((length - 1.4) / 0.5) + 1
        cx, cy = (side[0] + side[2]) / 2, (side[1] + side[3]) / 2
        for i in range(count):
            offset = (i - (count - 1) / 2) * (length - 1.4) / max(count - 1, 1)
            drawing.square(LICON, cx + offset if horizontal else cx, cy if horizontal else cy + offset,
                           0.17)
        if horizontal:
            drawing.rect(LI, side[0] + 0.06, cy - 0.165, side[2] - 0.06, cy + 0.165)
        else:
            drawing.rect(LI, cx - 0.165, side[1] + 0.06, cx + 0.165, side[3] - 0.06)
    for device, ox, oy, _ in row.placed:
        if device.kind == "ptap":
            tx, ty = ox, oy + row.bottom + (device.diff[3] - device.diff[1]) / 2
            edge = x0 + 0.3 if tx < (x0 + x1) / 2 else x1 - 0.3
            drawing.rect(LI, min(edge, tx), ty - 0.165, max(edge, tx), ty + 0.165)

    # Tap strips under the rows, joined to the end taps in local interconnect
    for row in layout_rows:
        if row.name not in TAP_STRIP_ROWS:
            continue
        well = row.name == "pmos"
        taps = [(ox, oy + row.bottom) for d, ox, oy, _ in row.placed if d.kind in ("ptap", "ntap")]
        x0, x1 = min(t[0] for t in taps), max(t[0] for t in taps)
        y0, y1 = row.bottom - 1.05, row.bottom - 0.6
        drawing.rect(TAP, x0 - 0.25, y0, x1 + 0.25, y1)
        count = int((x1 - x0) / 0.5) + 1
        for i in range(count):
            drawing.square(LICON, x0 + i * (x1 - x0) / (count - 1), (y0 + y1) / 2, 0.17)
        drawing.rect(LI, x0 - 0.165, (y0 + y1) / 2 - 0.165, x1 + 0.165, (y0 + y1) / 2 + 0.165)
        drawing.rect(NSDM if well else PSDM, x0 - 0.375, y0 - 0.125, x1 + 0.375, y1 + 0.125)
        if well:
            drawing.rect(NWELL, x0 - 0.43, y0 - 0.18, x1 + 0.43, row.bottom + 0.5)
        for x, y in taps:
            drawing.rect(LI, x - 0.165, (y0 + y1) / 2, x + 0.165, y + 0.6)

    # Dummies: gates to the outer strips, all strips joined
    for device, ox, oy in dummies:
        row = next(r for r in layout_rows if any(p[0] is device and abs(p[1] - ox) < 1e-6
                                                 for p in r.placed))
        oy += row.bottom
        left, middle, right = (shift(s, (ox, oy)) for s in device.strips)
        top_pad = shift(max(device.li_pads, key=lambda r: r[1]), (ox, oy))
        bottom_pad = shift(min(device.li_pads, key=lambda r: r[1]), (ox, oy))
        drawing.rect(LI, top_pad[2] - 0.105, right[3] - 0.1, right[2] - 0.03, top_pad[3], "VSS")
        drawing.rect(LI, left[0] + 0.03, bottom_pad[1], bottom_pad[0] + 0.105, left[1] + 0.1, "VSS")
        centre_y = (middle[1] + middle[3]) / 2
        drawing.rect(LI, left[0] + 0.03, centre_y - 0.15, right[2] - 0.03, centre_y + 0.15, "VSS")
        # Gate pads alone are under the metal1 minimum area
        for pad, direction in ((device.pads_top[0], 1), (device.pads_bottom[0], -1)):
            pad = shift(pad, (ox, oy))
            y = pad[3] if direction > 0 else pad[1]
            drawing.rect(M1, pad[0], y - direction * 0.23, pad[2], y + direction * 0.12, "VSS")

        # Local interconnect out to the end tap
        tap_x = min((p[1] for p in row.placed if p[0].kind == "ptap"), key=lambda x: abs(x - ox))
        drawing.rect(LI, min(tap_x, ox), centre_y - 0.15, max(tap_x, ox), centre_y + 0.15, "VSS")

    return library, top, drawing, layout_rows, channels, total_height, centre, devices


def shift(r, origin):
    return (snap(r[0] + origin[0]), snap(r[1] + origin[1]), snap(r[2] + origin[0]),
            snap(r[3] + origin[1]))


def via_array(drawing, kind, x0, x1, y0, y1, net):
    """Vias of one kind filling a rectangle, with their landing pads."""
    size, pitch, draw = {2: (0.2, 0.45, drawing.via2), 3: (0.2, 0.45, drawing.via3)}[kind]
    nx = max(1, int((x1 - x0 - 0.4) / pitch) + 1)
    ny = max(1, int((y1 - y0 - 0.4) / pitch) + 1)
    for i in range(nx):
        for j in range(ny):
            draw((x0 + x1) / 2 + (i - (nx - 1) / 2) * pitch, (y0 + y1) / 2 + (j - (ny - 1) / 2) * pitch,
                 net)


# LOOP_EN, driven stiffly, keeps the VCASN strap off the VFB one
STRAP_ORDER = ["DP", "DN", "GP", "GN", "VCASP", "VCASN", "LOOP_EN", "VFB", "IQ", "ISENSE", "IGAIN",
               "PD"]
CP_STRAPS = (2.5, 10.5, 18.5)  # from the centre, each side
CN_STRAPS = (6.5, 14.5, 22.5)


def wire(library, top, drawing, layout_rows, channels, total_height, centre, devices):
    places = defaultdict(int)
    drain_ends = {}
    extra = defaultdict(list)  # (channel, net): points that a track must reach besides its stubs
    segments = defaultdict(list)  # net: [(x0, x1, y, width)] metal2 tracks that may reach a strap

    # COUPLING CAPACITORS OVER THE SENSE ROW'S CHANNEL
    index = next(i for i, row in enumerate(layout_rows) if row.name == RING_ROW)
    channel = channels[index]
    base = channel["top"] - channel["margin"]
    # The column starts a fixed distance inside the array's right edge, so that the sense pair's
    # capacitors keep their place above the gate resistors whatever room the hanging bars take
    x = max(row.right for row in layout_rows if row.kind != "islands") - LOCAL_START
    for name, top_net, bottom_net, column in reversed(CAPACITORS):
        if column != "local":
            continue
        device = devices[name]
        if device.cell.name not in {c.name for c in library.cells}:
            library.add(device.cell)
        y_top = base + channel["tracks"][top_net][0]
        y_bottom = base + channel["tracks"][bottom_net][0]
        bbox = device.bbox
        ox, oy = x - 1.7 - bbox[2], (y_top + y_bottom) / 2 - (bbox[1] + bbox[3]) / 2
        top.add(gdstk.Reference(device.cell, (snap(ox), snap(oy))))
        plate, strip, outline = (shift(r, (ox, oy)) for r in (device.top, device.bottom, bbox))
        drawing.register(M4, plate, top_net)
        drawing.register(M4, strip, bottom_net)
        drawing.register(M3, outline, bottom_net)
        for net, start, stack_x, y in ((top_net, plate[0] + 0.3, outline[0] - 1.7, y_top),
                                       (bottom_net, strip[2] - 0.3, outline[2] + 1.7, y_bottom)):
            pad = plate if net == top_net else strip
            level = min(max(y, pad[1] + 0.25), pad[3] - 0.25)
            drawing.rect(M4, min(start, stack_x) - 0.25, level - 0.25, max(start, stack_x) + 0.25,
                         level + 0.25, net)
            drawing.rect(M4, stack_x - 0.25, min(level, y) - 0.25, stack_x + 0.25, max(level, y) + 0.25,
                         net)
            drawing.via3(stack_x, y, net)
            drawing.via2(stack_x, y, net)
            extra[(index, net)].append(stack_x)
        x = outline[0] - 1.7 - 1.0

    # CHANNEL TRACKS AND STUBS
    for index, channel in enumerate(channels):
        base = channel["top"] - channel["margin"]
        xs = defaultdict(list)
        for x0, x1, y_end, direction, net in channel["terminals"]:
            track_y = base + channel["tracks"][net][0]
            xc = (x0 + x1) / 2
            if direction == "up":
                drawing.rect(M1, x0, y_end - 0.1, x1, track_y + 0.16, net)
            else:
                drawing.rect(M1, x0, track_y - 0.16, x1, y_end + 0.1, net)
            near = [x for x in xs[net] if abs(x - xc) < 0.4]
            if near:
                drawing.rect(M1, min(near[0], xc) - 0.16, track_y - 0.16, max(near[0], xc) + 0.16,
                             track_y + 0.16, net)
            else:
                drawing.via1(xc, track_y, net)
                xs[net].append(xc)
        for net, (offset, width) in channel["tracks"].items():
            xs[net] += extra[(index, net)]
            places[net] += 1
            segments[net].append([min(xs[net]) - 0.16, max(xs[net]) + 0.16, base + offset, width])

    for row in layout_rows:
        for x, y, net in row.contacts:
            drawing.square(MCON, x, y + row.bottom, 0.17)
            drawing.rect(M1, x - 0.115, y + row.bottom - 0.16, x + 0.115, y + row.bottom + 0.16, net)

    # INNER LEVELS OF THE OUTPUT ARRAY
    array = {row.kind: row for row in layout_rows if row.kind != "islands"}
    level_y = {}
    for kind, row in array.items():
        y_centre = row.bottom + row.centre_y
        groups = defaultdict(list)
        for x, net, level, contact in dict.fromkeys((round(x, 3), net, level, contact)
                                                    for x, net, level, contact in row.inner):
            y = y_centre + LEVELS[kind][level][0]
            if contact:
                drawing.square(MCON, x, y, 0.17)
            drawing.via1(x, y, net)
            groups[(net, level)].append(x)
        for (net, level), xs in groups.items():
            y, width = y_centre + LEVELS[kind][level][0], LEVELS[kind][level][1]
            level_y[(kind, net)] = y
            if net == "CR":
                continue
            drains = kind == "cascode" and level in ("DP", "DN")
            if drains:
                parts = [[x for x in xs if x < centre], [x for x in xs if x > centre]]
            else:
                parts = [xs]
            straps = CP_STRAPS if net == "CP" else CN_STRAPS if net == "CN" else ()
            for part in parts:
                low = min(part + [centre - s for s in straps]) - 0.3
                high = max(part + [centre + s for s in straps]) + 0.3
                drawing.rect(M2, low, y - width / 2, high, y + width / 2, net)
                if drains:
                    # Metal3 over each drain track carries the stage's current
                    drawing.rect(M3, low, y - 0.3, high, y + 0.3, net)
                    for x in part:
                        drawing.via2(x, y, net)
            if drains:
                drain_ends[net] = (max(parts[1]), y)
            if len(parts) == 2:
                # Metal4 bridge over the replica joins the two halves
                ends = (max(parts[0]), min(parts[1]))
                for x in ends:
                    drawing.via3(x, y, net)
                drawing.rect(M4, ends[0] - 0.25, y - 0.25, ends[1] + 0.25, y + 0.25, net)

    # Cascode sources down to the output drains, two vias at each end of each strap
    for net, offsets in (("CP", CP_STRAPS), ("CN", CN_STRAPS)):
        upper, lower = level_y[("cascode", net)], level_y[("output", net)]
        for sign in (-1, 1):
            for offset in offsets:
                x = centre + sign * offset
                for dx in (-0.2, 0.2):
                    drawing.via2(x + dx, upper, net)
                    drawing.via2(x + dx, lower, net)
                drawing.rect(M3, x - 0.45, lower, x + 0.45, upper, net)

    # Replica drain up to the replica cascode source
    upper, lower = level_y[("cascode", "CR")], level_y[("output", "CR")]
    drawing.via2(centre, upper, "CR")
    drawing.via2(centre, lower, "CR")
    drawing.rect(M3, centre - 0.2, lower, centre + 0.2, upper, "CR")

    # Metal4 plate over the sources of the output pair
    plates = {}
    cascode, output = array["cascode"], array["output"]
    vss_y = level_y[("output", "VSS")]
    plates["VSS"] = (output.bottom, vss_y + 0.6)
    for unit, ox in output.units:
        for x in (ox - 0.48,):
            drawing.via2(x, vss_y, "VSS")
            drawing.via3(x, vss_y, "VSS")
    for net in plates:
        places[net] += 1

    # CAPACITOR CELLS
    capacitors = []
    for name, top_net, bottom_net, column in CAPACITORS:
        if column == "local":
            continue
        device = devices[name]
        if device.cell.name not in {c.name for c in library.cells}:
            library.add(device.cell)
        rotated = [rotate(r) for r in (device.bbox, device.top, device.bottom)]
        capacitors.append([device, rotated, top_net, bottom_net, column])
        places[top_net] += 1
        places[bottom_net] += 1

    # BUS
    nets = [n for n in places if places[n] >= 2 or n in PORTS]
    order = [n for n in STRAP_ORDER if n in nets] + sorted(n for n in nets if n not in STRAP_ORDER
                                                           and n not in ("VDD", "VSS")) + ["VDD", "VSS"]
    x = max(row.right for row in layout_rows) + 2.0
    straps = {}
    for net in order:
        width = WIDE_STRAP.get(net, STRAP)
        straps[net] = (x, x + width)
        x += width + 0.5
    bus_right = x - 0.5
    extent = defaultdict(list)

    for net, parts in segments.items():
        for x0, x1, y, width in parts:
            if net in straps:
                s0, s1 = straps[net]
                x0, x1 = min(x0, s0), max(x1, s1)
                via_array(drawing, 2, s0, s1, y - width / 2, y + width / 2, net)
                extent[net].append(y)
            drawing.rect(M2, x0, y - width / 2, x1, y + width / 2, net)

    left_edge = min(row.left for row in layout_rows)
    for net, (y0, y1) in plates.items():
        s0, s1 = straps[net]
        drawing.rect(M4, output.left, y0, s1, y1, net)
        via_array(drawing, 3, s0, s1, y0, y1, net)
        extent[net] += [y0 + 0.4, y1 - 0.4]

    # Drains out to their straps in metal4, with landings sized for the stage's current
    for net, (x_end, y) in drain_ends.items():
        s0, s1 = straps[net]
        drawing.rect(M4, x_end - 3.6, y - 0.35, s1, y + 0.35, net)
        via_array(drawing, 3, x_end - 3.6, x_end + 0.3, y - 0.3, y + 0.3, net)
        pad = (y - 0.35, y + 2.65) if net == "DP" else (y - 2.65, y + 0.35)
        drawing.rect(M4, s0, pad[0], s1, pad[1], net)
        via_array(drawing, 3, s0, s1, pad[0], pad[1], net)
        extent[net] += [pad[0] + 0.4, pad[1] - 0.4]

    # Capacitor columns: left of the bus below the array, right of the bus
    forbidden = (plates["VSS"][0] - 1.0, plates["VSS"][1] + 1.0)
    columns = {"left": [], "right": [], "far": []}
    for cap in capacitors:
        columns[cap[4]].append(cap)
    y = 1.0
    placed_left = []
    bus_left = straps[order[0]][0]
    for cap in columns["left"]:
        device, (bbox, plate, strip), top_net, bottom_net, _ = cap
        ox = straps[order[0]][0] - 1.5 - bbox[2]
        oy = y - bbox[1]
        y += bbox[3] - bbox[1] + LEFT_SPACE
        placed_left.append(shift(bbox, (ox, oy)))
        place_capacitor(top, drawing, device, ox, oy, straps, extent, top_net, bottom_net, "left",
                        forbidden)
    # The drain capacitors stand right of the bus, where no channel track passes under them, and
    # both sides' wires cross the same straps. The column starts where both bottom plate wires
    # clear the metal4 already across the bus.
    def strips_clear(start):
        y = start
        for device, (bbox, plate, strip), top_net, bottom_net, _ in columns["right"]:
            oy = y - bbox[1]
            if bottom_net != "VSS" and not metal4_clear(
                    drawing, bottom_net, (straps[bottom_net][0], strip[1] + oy, bus_right + 1.5 + strip[2] - bbox[0],
                                          strip[3] + oy), 0.3):
                return False
            y += bbox[3] - bbox[1] + 1.2
        return True
    y = next(snap(1.0 + 0.1 * k) for k in range(200) if strips_clear(snap(1.0 + 0.1 * k)))
    for cap in columns["right"]:
        device, (bbox, plate, strip), top_net, bottom_net, _ = cap
        ox = bus_right + (0.6 if bottom_net == "VSS" else 1.5) - bbox[0]
        oy = y - bbox[1]
        y += bbox[3] - bbox[1] + 1.2
        place_capacitor(top, drawing, device, ox, oy, straps, extent, top_net, bottom_net, "right",
                        forbidden)

    # Large capacitors in the free corner under the array, wired over everything in metal5:
    # two side by side, the right one turned round so that their bottom plates face each other,
    # and the third above the left one
    left_column = min(cap_outline[0] for cap_outline in placed_left) if placed_left else bus_left
    spots = []
    size = [(c[0].bbox[2] - c[0].bbox[0], c[0].bbox[3] - c[0].bbox[1]) for c in columns["far"]]
    for index, (width, height) in enumerate(size):
        if index == 0:
            spots.append((2.5, 1.0, False))
        elif index == 1:
            spots.append((2.5 + size[0][0] + 1.5, 1.0, True))
        elif index == 2:
            spots.append((2.5, 1.0 + size[0][1] + 1.5, False))
        else:
            below = spots[index - 1] if index > 3 else spots[1]
            below_height = size[index - 1][1] if index > 3 else size[1][1]
            spots.append((spots[1][0], below[1] + below_height + 1.5, True))
        assert spots[-1][0] + width + 1.8 < left_column, "large capacitors meet the left column"
        assert spots[-1][1] + height < output.bottom - 2.0, "large capacitors overrun the corner"
    # All plates are registered before any metal5 level is chosen
    placed_far = []
    for (device, _, top_net, bottom_net, _), (x, y, turned) in zip(columns["far"], spots):
        bbox = device.bbox
        if turned:
            ox, oy = x + bbox[2], y + bbox[3]
            turn = turn_half
        else:
            ox, oy = x - bbox[0], y - bbox[1]
            turn = lambda r: r
        top.add(gdstk.Reference(device.cell, (snap(ox), snap(oy)), rotation=3.141592653589793 if turned else 0))
        plate, strip, outline = (shift(turn(r), (ox, oy)) for r in (device.top, device.bottom, bbox))
        drawing.register(M4, plate, top_net)
        drawing.register(M4, strip, bottom_net)
        drawing.register(M3, outline, bottom_net)
        placed_far.append((top_net, bottom_net, x, y, turned, plate, strip, outline))
    # The PD filter's last bars and the PD input's metal1 run lie between the far column's VSS
    # bottom plates and the left column's lowest one, under the cascode gate landings in metal4
    # and metal5. A VSS metal3 plate joins the two over the resistor row, so that the cascode
    # gates' RF stays off PD.
    lowest = placed_left[0]
    far_edge = max(outline[2] for *_, outline in placed_far if outline[2] < lowest[0])
    resistor_row = next(row for row in layout_rows if row.name == "resistors")
    drawing.rect(M3, far_edge - 0.5, lowest[1], lowest[0] + 0.5,
                 resistor_row.bottom + resistor_row.height + 0.5, "VSS")
    wires = []
    for top_net, bottom_net, x, y, turned, plate, strip, outline in placed_far:
        # Both metal5 landings sit off the capacitor's own via3 arrays, which Magic would
        # otherwise merge with them into undersized contacts
        side = -1 if turned else 1
        plate_landing = outline[2] + 0.9 if turned else outline[0] - 0.9
        strip_edge = strip[2] if turned else strip[0]
        landings = [(top_net, plate_landing, plate[1], plate[3])]
        if (x, y) == spots[1][:2]:
            # The turned ones' bottom plates join the first one's across metal4 bridges
            drawing.rect(M4, first_strip[0], max(first_strip[1], strip[1]), strip[2],
                         min(first_strip[3], strip[3]), bottom_net)
        elif turned:
            drawing.rect(M4, strip[0], previous_strip[1], strip[2], strip[3], bottom_net)
        else:
            landings.append((bottom_net, strip_edge + side * 1.4, strip[1], strip[3]))
        if (x, y) == spots[0][:2]:
            first_strip = strip
        if turned:
            previous_strip = strip
        wires += [(net, start, low, high, bottom_net, strip_edge, side, plate, turned)
                  for net, start, low, high in landings]

    # VSS last, in whatever room the signal wires leave
    for net, start, low, high, bottom_net, strip_edge, side, plate, turned in sorted(
            wires, key=lambda wire: wire[0] == "VSS"):
        s0, s1 = straps[net]
        level = metal5_level(drawing, net, low + 1.0, high - 1.0, start, (s0 + s1) / 2)
        if net == bottom_net:
            drawing.rect(M4, strip_edge, level - 0.6, strip_edge + side * 2.0, level + 0.6, net)
        else:
            inner = plate[2] - 0.5 if turned else plate[0] + 0.5
            drawing.rect(M4, inner, level - 0.6, start - side * 0.6, level + 0.6, net)
        drawing.via4(start, level, net)
        drawing.via4((s0 + s1) / 2, level, net)
        via_array(drawing, 3, s0, s1, level - 0.45, level + 0.45, net)
        drawing.rect(M5, min(start, s0) - 0.8, level - 0.8, (s0 + s1) / 2 + 0.8, level + 0.8, net)
        extent[net].append(level)

    # Straps and port labels. The two sides' straps span the same height, so that every track
    # crossing one crosses the other.
    for pair in (("DP", "DN"), ("GP", "GN"), ("VCASP", "VCASN")):
        joint = extent[pair[0]] + extent[pair[1]]
        for net in pair:
            extent[net] = list(joint)
    for net in order:
        s0, s1 = straps[net]
        ys = extent[net] or [total_height / 2]
        y0, y1 = min(ys) - 0.5, max(ys) + 0.5
        drawing.rect(M3, s0, y0, s1, y1, net)
        if net in PORTS:
            drawing.label(M3, (s0 + s1) / 2, y1 - 0.3, net)
    return straps


# Bias wires in metal5 keep off the plates that carry the carrier, one side's more than the other's,
# and the carrier's wires keep off the bias plates
RF_PLATES = {"DP", "DN", "VCASP", "VCASN"}


def metal5_level(drawing, net, low, high, x0, x1):
    """A height for a metal5 wire from x0 to x1 whose metal4 landing at x1 meets nothing else."""
    def clear(layer, box, space, nets=None):
        return all(shape[4] == net or (nets is not None and shape[4] not in nets) or
                   shape[2] + space <= box[0] or box[2] + space <= shape[0] or
                   shape[3] + space <= box[1] or box[3] + space <= shape[1]
                   for shape in drawing.netted[layer])
    if net in RF_PLATES:
        others = {shape[4] for shape in drawing.netted[M4]} - RF_PLATES - {"VSS", "VDD"}
    else:
        others = RF_PLATES
    middle = (low + high) / 2
    steps = int((high - low) / 0.2)
    for k in sorted(range(steps + 1), key=lambda k: abs(low + k * 0.2 - middle)):
        y = snap(low + k * 0.2)
        if clear(M5, (x0 - 0.8, y - 0.8, x1 + 0.8, y + 0.8), 1.6) and \
                clear(M4, (x1 - 0.6, y - 0.6, x1 + 0.6, y + 0.6), 0.3) and \
                (net == "VSS" or clear(M4, (x0 - 0.8, y - 0.8, x1 + 0.8, y + 0.8), 0.5, others)):
            return y
    raise SystemExit(f"no metal5 level for {net} between {low} and {high}")


def turn_half(r):
    return (snap(-r[2]), snap(-r[3]), snap(-r[0]), snap(-r[1]))


def rotate(r):
    """Quarter turn anticlockwise, so the bottom plate's metal4 strip runs along the top."""
    return (snap(-r[3]), snap(r[0]), snap(-r[1]), snap(r[2]))


def place_capacitor(top, drawing, device, ox, oy, straps, extent, top_net, bottom_net, side,
                    forbidden):
    top.add(gdstk.Reference(device.cell, (snap(ox), snap(oy)), rotation=1.5707963267948966))
    bbox, plate, strip = (shift(rotate(r), (ox, oy)) for r in (device.bbox, device.top, device.bottom))
    drawing.register(M4, plate, top_net)
    drawing.register(M4, strip, bottom_net)
    drawing.register(M3, bbox, bottom_net)
    # Top plate wire at a height clear of the array's metal4 plates
    below = (plate[1] + 0.6, min(plate[3], forbidden[0]) - 0.6)
    above = (max(plate[1], forbidden[1]) + 0.6, plate[3] - 0.6)
    low, high = max(below, above, key=lambda part: part[1] - part[0])
    y = (low + high) / 2
    s0, s1 = straps[top_net]
    if side == "left":
        drawing.rect(M4, plate[2] - 0.5, y - 0.5, s1, y + 0.5, top_net)
    else:
        # Across the bus: the level nearest the plate's middle that meets no other metal4
        levels = [snap(low + 0.1 * k) for k in range(int((high - low) / 0.1) + 1)]
        levels.sort(key=lambda level: abs(level - y))
        # The drain wires keep PD_BERTH above the PD input's pad and track at the bottom edge,
        # since the extraction couples a drain wire 6 um above them to PD
        if top_net in RF_PLATES:
            pd_top = max(r[3] for layer in (M2, M3) for r in drawing.netted[layer] if r[4] == "PD")
            levels = [level for level in levels if level - 0.5 >= pd_top + PD_BERTH]
        # A wide berth from the loop's own plate wires first, then the bare spacing
        y = next((level for space in (1.5, 0.3) for level in levels if metal4_clear(
            drawing, top_net, (s0, level - 0.5, plate[0] + 0.5, level + 0.5), space)), None)
        if y is None:
            raise SystemExit(f"no metal4 level across the bus for {top_net}")
        drawing.rect(M4, s0, y - 0.5, plate[0] + 0.5, y + 0.5, top_net)
    via_array(drawing, 3, s0, s1, y - 0.5, y + 0.5, top_net)
    extent[top_net].append(y)
    s0, s1 = straps[bottom_net]
    y = (strip[1] + strip[3]) / 2
    if side == "left":
        drawing.rect(M4, strip[2] - 0.3, strip[1], s1, strip[3], bottom_net)
        via_array(drawing, 3, s0, s1, strip[1], strip[3], bottom_net)
    elif bottom_net == "VSS":
        # The bottom plate's metal3 meets the VSS strap directly
        drawing.rect(M3, s0, bbox[1], bbox[0] + 0.5, bbox[3], bottom_net)
    else:
        drawing.rect(M4, s0, strip[1], strip[2] - 0.3, strip[3], bottom_net)
        via_array(drawing, 3, s0, s1, strip[1], strip[3], bottom_net)
    extent[bottom_net].append(y)


def metal4_clear(drawing, net, box, space):
    return all(shape[4] == net or shape[2] + space <= box[0] or box[2] + space <= shape[0] or
               shape[3] + space <= box[1] or box[3] + space <= shape[1]
               for shape in drawing.netted[M4])


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/layout"
    os.makedirs(folder, exist_ok=True)
    library, top, drawing, layout_rows, channels, height, centre, devices = build(folder)
    wire(library, top, drawing, layout_rows, channels, height, centre, devices)
    errors = drawing.check()
    for error in errors[:40]:
        print("layout:", error, file=sys.stderr)
    library.add(top)
    (x0, y0), (x1, y1) = top.bounding_box()
    path = os.path.join(folder, "pa_core.gds")
    library.write_gds(path)
    print(f"{path}: {x1 - x0:.1f} x {y1 - y0:.1f} um")
    if errors:
        sys.exit(f"{len(errors)} shorts or spacing errors between nets")


if __name__ == "__main__":
    main()
