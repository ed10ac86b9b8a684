# ----------------------------------------------------------------------------
# layout.py  class AB OTA drawn from the onager primitives
# ----------------------------------------------------------------------------

import argparse
import json
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from onager import Cell, Kit, OnagerError, diff_pair, mim_array, mirror, pseudo_resistor, transistors
from onager.cell import Capacitor

ROOT = Path(__file__).resolve().parents[2]

KITS  = {"sky130": "sky130", "ihp-sg13g2": "sg13g2"}
PORTS = ["vdd", "vss", "inp", "inn", "out", "ibias"]

# Routing grid in nm, Metal3 columns and Metal4 lanes of one width and pitch
WIRE      = 400
PITCH     = 800
GUTTER    = 600
KEEP      = 500

# Shortest Metal3 column, for the least Metal3 area of 0.24 um2 (m3.6 on SKY130)
SHORTEST  = 800

# Space between the rows of groups
ROW_GAP    = 2000

# Units in one row of the power-up chain mirrors
ROW_UNITS = 20


# ----------------------------------------------------------------------------
# Schematic netlist
# ----------------------------------------------------------------------------

@dataclass
class Device:
    name: str
    nodes: list
    device: str
    w: float
    l: float
    fingers: int
    units: int

    @property
    def finger(self):
        return round(self.w / self.fingers, 3)


def read_netlist(path, kit):
    """The kit devices of the netlist's one subcircuit, by their names without the leading X."""
    models = {entry.model.lower(): name for name, entry in kit.devices.items()}
    text = Path(path).read_text()
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)

    devices = {}
    for line in lines:
        if line[0] not in "Xx":
            continue
        values = dict((key.lower(), value.strip("'")) for key, value in re.findall(r"(\w+)=('[^']*'|\S+)", line))
        words = re.sub(r"\w+=('[^']*'|\S+)", "", line).split()
        index = next((position for position, word in enumerate(words) if word.lower() in models), None)
        if index is None:
            raise OnagerError(f"netlist: {words[0]} is no device of kit {kit.name}; the floorplan draws kit "
                              f"devices only")
        devices[words[0][1:]] = Device(words[0][1:], words[1:index], models[words[index].lower()],
                                       length(values["w"]), length(values["l"]),
                                       round(float(values.get("nf", 1))), round(float(values.get("m", 1))))
    return devices


def length(text):
    """A size of the netlist in um, written in um, with the suffix u, or in metres."""
    match = re.fullmatch(r"([-+\d.eE]+)(u?)", text.strip().lower())
    if not match:
        raise OnagerError(f"netlist: size {text!r} is not a number in um or metres")
    value = float(match[1])
    return value if match[2] or value > 1e-3 else value * 1e6


# ----------------------------------------------------------------------------
# Groups
# ----------------------------------------------------------------------------

@dataclass
class Group:
    name: str
    cell: Cell
    nets: dict
    role: str
    devices: str
    exits: dict = field(default_factory=dict)
    box: db.Box = None

    def pin(self, port):
        found = next((pin for pin in self.cell.pins if pin["name"] == port), None)
        if found is None:
            raise OnagerError(f"floorplan: group {self.name} has no pin {port}")
        box = db.Box(*(round(value * 1000) for value in found["box"]))
        return found["layer"], box.moved(self.box.left - self.cell.top.bbox().left,
                                         self.box.bottom - self.cell.top.bbox().bottom)

    def ring(self):
        ring = self.cell.rings[-1]
        box = db.Box(*(round(value * 1000) for value in ring["box"]))
        return ring["net"], box.moved(self.box.left - self.cell.top.bbox().left,
                                      self.box.bottom - self.cell.top.bbox().bottom)


def rename(cell, names, sets=None):
    """The cell's intent in the schematic's device names. Letters that name one device are merged."""
    merged = {}
    for group in cell.groups:
        name = names.get(group["name"], group["name"])
        if name in merged:
            count = "units" if "units" in group else "fingers"
            merged[name][count] += group[count]
        else:
            merged[name] = group | {"name": name}
    cell.groups = list(merged.values())
    if sets is not None:
        cell.centroids = sets
    else:
        cell.centroids = [list(dict.fromkeys(names.get(letter, letter) for letter in matched))
                          for matched in cell.centroids]
    for ring in cell.rings:
        ring["encloses"] = list(dict.fromkeys(names.get(letter, letter) for letter in ring["encloses"]))
    return cell


def one_row(cell, counts):
    """A mirror of one row shares its centroid only where one count at most is odd."""
    if sum(count % 2 for count in counts) > 1:
        cell.centroids = []
    return cell


def same(devices, *names, count=True):
    """The first of devices that the floorplan draws alike, in finger and length and, with count, in units."""
    first = devices[names[0]]
    for name in names[1:]:
        other = devices[name]
        if (other.device, other.finger, other.l) != (first.device, first.finger, first.l) or \
                count and (other.fingers, other.units) != (first.fingers, first.units):
            raise OnagerError(f"netlist: {name} differs from {names[0]} in size, and the floorplan draws them alike")
    return first


def mirrored(devices, *names):
    """Refuse a mirror whose outputs don't share the gate and source of its diode, the first name."""
    diode = devices[names[0]].nodes
    for name in names:
        nodes = devices[name].nodes
        if (nodes[1], nodes[2]) != (diode[0], diode[2]):
            raise OnagerError(f"netlist: {name} has not the gate and source of {names[0]}, and the floorplan draws "
                              f"them as one mirror")


def units(device):
    """Parallel units of a device: its fingers, or its kit multiplier of single-finger units."""
    return device.fingers * device.units


def groups(kit, devices):
    """Every group of the floorplan, each a primitive cell with the OTA nets of its ports."""
    d = devices
    result = []

    def add(name, cell, nets, role, members, **options):
        result.append(Group(name, cell, nets, role, members, **options))

    # Input quad M1 to M4, split sources, followers in the same two rows
    pair, follower = same(d, "M1", "M2"), same(d, "M3", "M4")
    if follower.finger != pair.finger or follower.l != pair.l:
        raise OnagerError("netlist: M3 and M4 must share the finger of M1 and M2 to sit in the input quad")
    cell = diff_pair(kit, pair.device, w=pair.finger, l=pair.l, fingers=pair.fingers, pattern="ABBA", split=True,
                     followers=follower.fingers, name="quad")
    rename(cell, {"A": "M1", "B": "M2", "C": "M3", "D": "M4"})
    m1, m2, m3, m4 = (d[name].nodes for name in ("M1", "M2", "M3", "M4"))
    if (m3[1], m3[2], m4[1], m4[2]) != (m1[1], m2[2], m2[1], m1[2]):
        raise OnagerError("netlist: M3 must share the gate of M1 and the source of M2, and M4 the gate of M2 and "
                          "the source of M1, as the input quad draws them")
    add("quad", cell, {"da": m1[0], "db": m2[0], "dc": m3[0], "dd": m4[0], "ga": m1[1], "gb": m2[1],
                       "sa": m1[2], "sb": m2[2], "vdd": m1[3]},
        "input pair and FVF followers", "M1, M2, M3, M4",
        exits={"da": "left", "db": "right", "dc": "left", "dd": "right", "ga": "left", "gb": "right",
               "sa": "right", "sb": "left"})

    # FVF shunts M5 and M6
    shunt = same(d, "M5", "M6")
    m5, m6 = d["M5"].nodes, d["M6"].nodes
    cell = transistors(kit, shunt.device, shunt.finger, shunt.l, "AB" * shunt.fingers,
                       {"A": tuple(m5[:3]), "B": tuple(m6[:3])}, ring="body", name="shunt")
    rename(cell, {"A": "M5", "B": "M6"})
    add("shunt", cell, {m5[0]: m5[0], m5[1]: m5[1], m6[0]: m6[0], m6[1]: m6[1], m5[2]: m5[2]},
        "FVF shunts", "M5, M6", exits={m5[0]: "left", m5[1]: "left", m6[0]: "right", m6[1]: "right"})

    # Folding sources M9 and M10 with M11 in one row, each of M9 and M10 as two letters so that every
    # letter has the finger count of M11
    fold, reference = same(d, "M9", "M10"), d["M11"]
    side = reference.fingers
    if fold.fingers != 2 * side or fold.finger != reference.finger or fold.l != reference.l:
        raise OnagerError("netlist: M9 and M10 must each have twice the fingers of M11, of the same finger and "
                          "length, to share its row")
    m9, m10, m11 = (tuple(d[name].nodes[:3]) for name in ("M9", "M10", "M11"))
    pattern = "A" * side + "B" * side + "C" * side + "E" * side + "D" * side
    cell = transistors(kit, fold.device, fold.finger, fold.l, pattern,
                       {"A": m9, "D": m9, "B": m10, "E": m10, "C": m11}, ring="body", name="fold")
    rename(cell, {"A": "M9", "D": "M9", "B": "M10", "E": "M10", "C": "M11"}, [["M9", "M10", "M11"]])
    add("fold", cell, {net: net for net in m9 + m10 + m11},
        "folding sources and QFG reference", "M9, M10, M11",
        exits={m9[0]: "left", m9[1]: "left", m10[0]: "right", m10[1]: "right", m11[0]: "right", m11[1]: "left"})

    # NMOS cascodes M9C and M10C, split sources, two rows
    cascode = same(d, "M9C", "M10C")
    m9c, m10c = d["M9C"].nodes, d["M10C"].nodes
    cell = diff_pair(kit, cascode.device, w=cascode.finger, l=cascode.l, fingers=cascode.fingers,
                     pattern="ABBA/BAAB", split=True, name="ncascode")
    rename(cell, {"A": "M9C", "B": "M10C"})
    add("ncascode", cell, {"da": m9c[0], "db": m10c[0], "ga": m9c[1], "gb": m10c[1], "sa": m9c[2], "sb": m10c[2],
                           "vss": m9c[3]},
        "NMOS cascodes", "M9C, M10C",
        exits={"da": "left", "db": "right", "ga": "left", "gb": "right", "sa": "left", "sb": "right"})

    # M11C alone
    m11c = d["M11C"]
    nodes = m11c.nodes
    cell = transistors(kit, m11c.device, m11c.finger, m11c.l, "A" * m11c.fingers, {"A": tuple(nodes[:3])},
                       ring="body", name="m11c")
    rename(cell, {"A": "M11C"})
    add("m11c", cell, {net: net for net in nodes}, "QFG reference cascode", "M11C",
        exits={nodes[0]: "right", nodes[1]: "left", nodes[2]: "right"})

    # Output sources M7 and M8 on vdd, and their cascodes
    source = same(d, "M7", "M8")
    m7, m8 = d["M7"].nodes, d["M8"].nodes
    cell = transistors(kit, source.device, source.finger, source.l, "ABBA" * (source.fingers // 2),
                       {"A": tuple(m7[:3]), "B": tuple(m8[:3])}, ring="body", name="psource")
    rename(cell, {"A": "M7", "B": "M8"}, [["M7", "M8"]])
    add("psource", cell, {m7[0]: m7[0], m8[0]: m8[0], m7[1]: m7[1], m7[2]: m7[2]},
        "output sources", "M7, M8", exits={m7[0]: "left", m8[0]: "right", m7[1]: "left"})
    cascode = same(d, "M7C", "M8C")
    m7c, m8c = d["M7C"].nodes, d["M8C"].nodes
    cell = diff_pair(kit, cascode.device, w=cascode.finger, l=cascode.l, fingers=cascode.fingers, pattern="ABBA",
                     split=True, name="pcascode")
    rename(cell, {"A": "M7C", "B": "M8C"})
    add("pcascode", cell, {"da": m7c[0], "db": m8c[0], "ga": m7c[1], "gb": m8c[1], "sa": m7c[2], "sb": m8c[2],
                           "vdd": m7c[3]},
        "PMOS cascodes", "M7C, M8C",
        exits={"da": "left", "db": "right", "ga": "left", "gb": "right", "sa": "left", "sb": "right"})

    # Batteries CBAT1 and CBAT2, each as four units of a quarter of its plate
    battery = same(d, "CBAT1", "CBAT2")
    c1, c2 = d["CBAT1"].nodes, d["CBAT2"].nodes
    cell = mim_array(kit, battery.device, battery.w / 2, battery.l / 2, ratio="1:1", units=4, dummy_net="vss",
                     name="battery")
    rename(cell, {"A": "CBAT1", "B": "CBAT2"})
    add("battery", cell, {"ta": c1[0], "ba": c1[1], "tb": c2[0], "bb": c2[1], "vss": "vss"},
        "floating batteries", "CBAT1, CBAT2",
        exits={"ta": "left", "tb": "right", "ba": "right", "bb": "left", "vss": "left"})

    # Pseudo-resistor pairs MR1 and MR2
    element = same(d, "MR1A", "MR1B", "MR2A", "MR2B")
    r1a, r1b, r2a, r2b = (d[name].nodes for name in ("MR1A", "MR1B", "MR2A", "MR2B"))
    cell = pseudo_resistor(kit, element.device, w=element.finger, l=element.l, gate="mid", pair=True,
                           name="pseudo")
    rename(cell, {"A1": "MR1A", "B1": "MR1B", "A2": "MR2A", "B2": "MR2B"})
    add("pseudo", cell, {"a1": r1a[0], "b1": r1b[0], "mid1": r1a[1], "a2": r2a[0], "b2": r2b[0], "mid2": r2a[1],
                         "vss": "vss"},
        "pseudo-resistors", "MR1A, MR1B, MR2A, MR2B",
        exits={"a1": "left", "b1": "left", "a2": "right", "b2": "right"})

    # Power-up switches MS1 and MS2, bulk on their source g11 in a well of their own
    switch = same(d, "MS1", "MS2")
    s1, s2 = d["MS1"].nodes, d["MS2"].nodes
    cell = diff_pair(kit, switch.device, w=switch.finger, l=switch.l, fingers=switch.fingers, pattern="ABAB",
                     bulk="source", name="switch")
    rename(cell, {"A": "MS1", "B": "MS2"})
    add("switch", cell, {"da": s1[0], "db": s2[0], "ga": s1[1], "gb": s2[1], "s": s1[2]},
        "power-up switches", "MS1, MS2",
        exits={"da": "left", "db": "right", "ga": "left", "gb": "right", "s": "left"})

    # NMOS bias mirror from ibias with the FVF sinks, MF3 and MF4 on either side of the centre
    nmos = ["MB1", "MB2", "MF3", "MNT1", "MF4", "MNP"]
    unit = same(d, *nmos, count=False)
    mirrored(d, *nmos)
    ratio = ":".join(str(units(d[name])) for name in nmos)
    cell = mirror(kit, unit.device, ratio=ratio, l=unit.l, w=unit.finger, fingers=1, rows=1, name="nbias")
    names = ["ref"] + [f"out{index}" for index in range(1, len(nmos))]
    one_row(rename(cell, dict(zip(names, nmos))), [units(d[name]) for name in nmos])
    add("nbias", cell, dict(zip(names, (d[name].nodes[0] for name in nmos))) | {"vss": "vss"},
        "FVF sinks and bias mirror", ", ".join(nmos),
        exits={"ref": "right", "out1": "left", "out2": "left", "out3": "right", "out4": "right", "out5": "left"})

    pmos = ["MBP", "MPN", "MP11"]
    unit = same(d, *pmos, count=False)
    mirrored(d, *pmos)
    ratio = ":".join(str(units(d[name])) for name in pmos)
    cell = mirror(kit, unit.device, ratio=ratio, l=unit.l, w=unit.finger, fingers=1, rows=1, name="pbias")
    one_row(rename(cell, dict(zip(["ref", "out1", "out2"], pmos))), [units(d[name]) for name in pmos])
    add("pbias", cell, dict(zip(["ref", "out1", "out2"], (d[name].nodes[0] for name in pmos))) | {"vdd": "vdd"},
        "PMOS bias mirror", ", ".join(pmos), exits={"ref": "right", "out1": "left", "out2": "right"})

    for name, label, role in (("MBN", "mbn", "vcn generator"), ("MBPC", "mbpc", "vcp generator"),
                              ("MPI", "mpi", "hold inverter"), ("MNI", "mni", "hold inverter")):
        one = d[name]
        nodes = tuple(one.nodes[:3])
        # A row of one finger ends on its drain, where an end dummy would stay as a device, so it has none
        cell = transistors(kit, one.device, one.finger, one.l, "A" * one.fingers, {"A": nodes},
                           dummies=1 - one.fingers % 2, ring="body", name=label)
        rename(cell, {"A": name})
        nets = {net: net for net in nodes}
        exits = {nodes[0]: "right", nodes[1]: "left"} if nodes[0] != nodes[1] else {nodes[0]: "right"}
        add(label, cell, nets, role, name, exits=exits)

    # Chain mirrors of the power-up hold in rows of ROW_UNITS units, the first row with the output unit
    for diode, output, label in (("MPT1", "MPT2", "mpt"), ("MNT2", "MNT3", "mnt")):
        one, other = d[diode], d[output]
        same(d, diode, output, count=False)
        mirrored(d, diode, output)
        rows = -(-units(one) // ROW_UNITS)
        if units(one) % rows:
            raise OnagerError(f"netlist: {diode} has {units(one)} units, which {rows} rows can't share evenly")
        step = units(one) // rows
        cell = mirror(kit, one.device, ratio=f"{step}:{units(other)}", l=one.l, w=one.finger, fingers=1, rows=1,
                      name=label)
        one_row(rename(cell, {"ref": diode, "out1": output}), [step, units(other)])
        add(label, cell, {"ref": one.nodes[0], "out1": other.nodes[0], one.nodes[3]: one.nodes[3]},
            "power-up chain mirror", f"{diode}, {output}", exits={"ref": "left", "out1": "right"})
        for index in range(1, rows):
            nodes = tuple(one.nodes[:3])
            cell = transistors(kit, one.device, one.finger, one.l, "A" * step, {"A": nodes}, ring="body",
                               name=f"{label}{index}")
            rename(cell, {"A": diode})
            add(f"{label}{index}", cell, {net: net for net in nodes}, "power-up chain diode", diode,
                exits={nodes[0]: "left"})

    detector, copy = d["MPD1"], d["MPD2"]
    same(d, "MPD1", "MPD2", count=False)
    mirrored(d, "MPD1", "MPD2")
    cell = mirror(kit, detector.device, ratio=f"{units(detector)}:{units(copy)}", l=detector.l, w=detector.finger,
                  fingers=1, rows=1, name="ramp")
    one_row(rename(cell, {"ref": "MPD1", "out1": "MPD2"}), [units(detector), units(copy)])
    add("ramp", cell, {"ref": detector.nodes[0], "out1": copy.nodes[0], "vdd": "vdd"}, "ramp detector",
        "MPD1, MPD2", exits={"ref": "left", "out1": "right"})

    # CPOR as four units of a quarter, its two halves in parallel
    hold = d["CPOR"]
    cell = mim_array(kit, hold.device, hold.w / 2, hold.l / 2, ratio="1:1", units=2, dummies=0, name="cpor")
    add("cpor", cell, {"ta": hold.nodes[0], "tb": hold.nodes[0], "ba": hold.nodes[1], "bb": hold.nodes[1]},
        "power-up capacitor", "CPOR", exits={"ta": "left", "tb": "right", "ba": "left", "bb": "right"})
    return {group.name: group for group in result}


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

# Rows from the bottom, each group with the x of its centre in um. The signal path sits on x = 0, and every
# group on the axis is symmetric about it.
ROWS = [
    [("battery", 0.0), ("cpor", 62.0)],
    [("pseudo", 0.0), ("ramp", 72.0), ("mpi", -30.0)],
    [("switch", 0.0), ("mnt", 72.0), ("mni", -30.0)],
    [("fold", 0.0), ("m11c", 14.0), ("mnt1", 72.0), ("mbn", -30.0)],
    [("nbias", 0.0), ("mnt2", 72.0)],
    [("ncascode", 0.0), ("mnt3", 72.0), ("pbias", -34.0)],
    [("quad", 0.0), ("mpt", 72.0), ("mbpc", -34.0)],
    [("shunt", 0.0), ("mpt1", 72.0)],
    [("pcascode", 0.0)],
    [("psource", 0.0)],
]

# Metal4 lanes as net, row and slot. The lane lies slot + 1 pitches above the row's foot. Nets of one slot
# are mirror images and must not meet.
LANES = [
    ("vss",   1, 0), ("qfg9",  1, 1), ("qfg10", 1, 1), ("g11",  1, 2), ("ramp", 1, 3), ("hold", 1, 4),
    ("por",   2, 0), ("dt2",   2, 1),
    ("f1",    3, 0), ("f2",    3, 0), ("d11",  3, 1), ("dt1",  3, 2), ("vss",  3, 3),
    ("g5",    4, 0), ("g6",    4, 0), ("ibias", 4, 1), ("vbp", 4, 2), ("vcp",  4, 3),
    ("g7",    5, 0), ("out",   5, 1), ("vcn",   5, 2),
    ("inp",   6, 0), ("inn",   6, 0), ("s3",    6, 1), ("s4",   6, 1), ("vdd",  6, 2),
    ("d7",    8, 0), ("d8",    8, 0),
    ("vdd",   9, 0),
]

# Lanes of the ports reach the edge of the block on the given side
EDGES = {"inp": "left", "inn": "right", "out": "right", "ibias": "left", "vdd": "both", "vss": "both"}

# Column of each exit, as the step of PITCH out from the group's gutter, and the Metal2 jog of its pad in
# pitches, up for a positive one. The two exits of a mirrored pair in one group take the same step.
COLUMNS = {
    "quad":     {"sa": (0, 0), "sb": (0, 1), "ga": (1, 0), "gb": (1, 0), "dd": (2, -1), "dc": (2, 0),
                 "db": (3, 0), "da": (3, 0)},
    "shunt":    {"s4": (0, 0), "s3": (0, 0), "g5": (1, 0), "g6": (1, 0)},
    "fold":     {"f2": (0, 1), "f1": (0, 0), "d11": (1, -1), "qfg9": (2, 0), "qfg10": (2, 0), "g11": (1, 0)},
    "ncascode": {"db": (2, -1), "da": (2, -1), "ga": (2, 0), "gb": (2, 0), "sb": (1, 1), "sa": (1, 1)},
    "m11c":     {"d11": (1, 1), "g11": (0, -1), "vcn": (0, 0)},
    "psource":  {"d8": (0, 0), "d7": (0, 0), "g7": (1, 0)},
    "pcascode": {"sb": (0, 1), "sa": (0, 1), "db": (0, -1), "da": (0, -2), "ga": (1, 0), "gb": (1, 0)},
    "battery":  {"tb": (0, 0), "ta": (0, 0), "vss": (1, 0), "ba": (2, 0), "bb": (2, 0)},
    "pseudo":   {"b1": (0, 0), "b2": (0, 0), "a2": (1, 0), "a1": (1, 0)},
    "switch":   {"ga": (0, 0), "gb": (0, 0), "db": (0, -1), "da": (0, -2), "s": (1, 1)},
    "nbias":    {"out1": (2, 1), "out4": (3, -1), "out2": (3, 0), "ref": (2, 0), "out5": (4, 0), "out3": (4, 0)},
    "pbias":    {"out1": (0, 0), "ref": (0, -1), "out2": (1, 1)},
    "mbn":      {"vcn": (0, 0)},
    "mbpc":     {"vcp": (0, 0)},
    "mpi":      {"hold": (0, 0), "por": (0, 0)},
    "mni":      {"por": (0, 0), "hold": (0, 0)},
    "mpt":      {"ref": (0, 0), "out1": (0, 0)},
    "mpt1":     {"dt1": (0, 0)},
    "mnt":      {"ref": (0, 0), "out1": (0, 0)},
    "mnt1":     {"dt2": (0, 0)},
    "mnt2":     {"dt2": (1, 0)},
    "mnt3":     {"dt2": (1, 0)},
    "ramp":     {"ref": (0, 0), "out1": (0, 0)},
    "cpor":     {"tb": (0, 0), "ta": (0, 0), "ba": (2, 0), "bb": (2, 0)},
}

# Column of each ring's via stack, as the step along the ring's side from its centre: 0, +1, -1, +2 and so on
RINGS = {
    "quad": 0, "shunt": 0, "fold": 0, "ncascode": 0, "m11c": 0, "psource": 0,
    "pcascode": 0, "pseudo": 0, "nbias": 0, "pbias": 0, "mbn": 0, "mbpc": 0,
    "mpi": 1, "mni": 0, "mpt": 0, "mpt1": 0, "mnt": 0, "mnt1": 0,
    "mnt2": 0, "mnt3": 0, "ramp": 1,
}

# Spine of each net on more than one lane, as the step of PITCH out from the block's left gutter
SPINES = {"vdd": 0, "vss": 0}


def place(kit, groups):
    """Each group's box in nm, rows stacked from y = 0."""
    y, rows = 0, []
    for row in ROWS:
        height = 0
        for name, x in row:
            group = groups[name]
            box = group.cell.top.bbox()
            left = kit.down(round(x * 1000) - box.width() // 2)
            group.box = db.Box(left, y, left + box.width(), y + box.height())
            height = max(height, box.height())
        rows.append((y, y + height))
        y += height + ROW_GAP
    return rows


# ----------------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------------

class Wiring:
    """Every wire drawn between the groups, by layer and net, checked for space against the others."""

    def __init__(self, cell, groups):
        self.cell, self.kit = cell, cell.kit
        self.shapes = {}
        self.groups = groups

    def clear(self, layer, box, net, own=None):
        """Whether box keeps its space from the other nets' wires, from the other groups on Metal2 and from
        the capacitor arrays on every layer."""
        space = self.kit.rule(f"{layer}.space")
        grown = box.enlarged(space, space)
        for other, other_net in self.shapes.get(layer, []):
            if grown.overlaps(other) and (other_net != net or not box.touches(other)):
                return False
        for group in self.groups.values():
            if group is own:
                continue
            if layer == "metal2" and box.enlarged(KEEP, KEEP).overlaps(group.box):
                return False
            capacitors = any(isinstance(item, Capacitor) for item in group.cell.instances)
            if capacitors and box.enlarged(KEEP, KEEP).overlaps(group.box):
                return False
        return True

    def add(self, layer, box, net):
        self.cell.box(layer, box.left, box.bottom, box.right, box.top)
        self.shapes.setdefault(layer, []).append((box, net))

    def cut(self, layer, x, y):
        half = self.kit.rule(f"{layer}.size") // 2
        self.cell.box(layer, x - half, y - half, x + half, y + half)

    def pad(self, layer, x, y, net):
        self.add(layer, db.Box(x - WIRE // 2, y - WIRE // 2, x + WIRE // 2, y + WIRE // 2), net)

    def column(self, x, low, high):
        """A Metal3 column from low to high, at least long enough for the metal's least area."""
        low, high = min(low, high) - WIRE // 2, max(low, high) + WIRE // 2
        if high - low < SHORTEST:
            high = low + SHORTEST
        return db.Box(x - WIRE // 2, low, x + WIRE // 2, high)


def lane_y(rows, row, slot):
    return rows[row][0] + (slot + 1) * PITCH


def route(cell, groups, rows):
    """Exits of every group's ports into Metal3 columns, the columns onto the Metal4 lanes, and the lanes."""
    wiring = Wiring(cell, groups)
    lanes = {}
    for net, row, slot in LANES:
        lanes.setdefault(net, []).append(lane_y(rows, row, slot))
    taps = {net: {y: [] for y in ys} for net, ys in lanes.items()}

    def nearest(net, y):
        if net not in lanes:
            raise OnagerError(f"floorplan: net {net} has no lane")
        return min(lanes[net], key=lambda lane: abs(lane - y))

    # Each port's bus runs on past the group's edge to its column in COLUMNS, which runs down or up to the
    # lane. A Metal2 bus beside another that leaves on the same side can't take its via there, since the via's
    # enclosure is wider than the bus, so its column starts from a short Metal2 jog.
    def exit_wires(group, port, side, layer, bus, lane, step, lift):
        y = bus.center().y
        if side == "right":
            x = group.box.right + GUTTER + WIRE // 2 + step * PITCH
            stub = db.Box(bus.right - WIRE, bus.bottom, x + WIRE // 2, bus.top)
            outside = db.Box(group.box.right, stub.bottom, stub.right, stub.top)
        else:
            x = group.box.left - GUTTER - WIRE // 2 - step * PITCH
            stub = db.Box(x - WIRE // 2, bus.bottom, bus.left + WIRE, bus.top)
            outside = db.Box(stub.left, stub.bottom, group.box.left, stub.top)
        jog = db.Box(x - WIRE // 2, min(bus.bottom, y + lift - WIRE // 2), x + WIRE // 2,
                     max(bus.top, y + lift + WIRE // 2))
        column = wiring.column(x, y + lift, lane)
        if layer == "metal3" and lane > y:
            column = db.Box(column.left, bus.bottom, column.right, column.top)
        elif layer == "metal3":
            column = db.Box(column.left, column.bottom, column.right, bus.top)
        return x, y + lift, outside, stub, jog, column

    for group in groups.values():
        table = COLUMNS.get(group.name, {})
        for port, side in group.exits.items():
            if port not in table:
                raise OnagerError(f"floorplan: COLUMNS gives {group.name}.{port} no column")
            step, lift = table[port]
            net = group.nets[port]
            layer, bus = group.pin(port)
            lane = nearest(net, bus.center().y)
            x, y, outside, stub, jog, column = exit_wires(group, port, side, layer, bus, lane, step,
                                                          0 if layer == "metal3" else lift * PITCH)
            if not (wiring.clear(layer, outside, net, group) and wiring.clear("metal3", column, net, group)
                    and (layer == "metal3" or wiring.clear("metal2", jog, net, group))):
                raise OnagerError(f"floorplan: the column of {group.name}.{port} ({net}) at step {step} meets "
                                  f"another wire")
            wiring.add(layer, stub, net)
            if layer == "metal2":
                wiring.add("metal2", jog, net)
                wiring.cut("via2", x, y)
            wiring.add("metal3", column, net)
            taps[net][lane].append(x)

    # Each ring reaches its supply lane by a via stack on the side that faces the lane, at its step in RINGS
    for group in groups.values():
        if not group.cell.rings or group.cell.rings[-1]["net"] not in lanes:
            continue
        if group.name not in RINGS:
            raise OnagerError(f"floorplan: RINGS gives the ring of {group.name} no column")
        net, ring = group.ring()
        lane = nearest(net, ring.center().y)
        edge = wiring.kit.rule("contact.size") + 2 * wiring.kit.rule("tap.contact_enclosure")
        y = ring.top - edge // 2 if lane > ring.center().y else ring.bottom + edge // 2
        step = RINGS[group.name]
        offset = (step + 1) // 2 * PITCH * (1 if step % 2 else -1)
        x = wiring.kit.down(ring.center().x + offset)
        column = wiring.column(x, y, lane)
        pad = db.Box(x - WIRE // 2, y - WIRE // 2, x + WIRE // 2, y + WIRE // 2)
        if not (ring.left + PITCH < x < ring.right - PITCH and wiring.clear("metal3", column, net, group)
                and wiring.clear("metal2", pad, net, group)):
            raise OnagerError(f"floorplan: the column of the ring of {group.name} at step {step} meets another "
                              f"wire or leaves the ring's side")
        wiring.cut("via1", x, y)
        wiring.pad("metal2", x, y, net)
        wiring.cut("via2", x, y)
        wiring.add("metal3", column, net)
        taps[net][lane].append(x)

    # Nets on more than one lane get a spine column at the block's edge, at their step in SPINES
    block = db.Box()
    for group in groups.values():
        block += group.box
    for net, ys in sorted(lanes.items()):
        if len(ys) < 2:
            continue
        if net not in SPINES:
            raise OnagerError(f"floorplan: SPINES gives {net} no spine")
        x = block.left - GUTTER - WIRE // 2 - SPINES[net] * PITCH
        column = wiring.column(x, min(ys), max(ys))
        if not wiring.clear("metal3", column, net):
            raise OnagerError(f"floorplan: the spine of {net} meets another wire")
        wiring.add("metal3", column, net)
        for y in ys:
            taps[net][y].append(x)

    # Lanes, with a via onto every column that ends on them
    # Port lanes run out to the outermost column on their side
    columns = [box for box, _ in wiring.shapes["metal3"]]
    edge = {"left": min(box.left for box in columns + [block]), "right": max(box.right for box in columns + [block])}
    boxes = {}
    for net, found in taps.items():
        for y, xs in found.items():
            if not xs:
                raise OnagerError(f"floorplan: the lane of {net} at {y / 1000:g} um takes no column")
            left, right = min(xs) - WIRE // 2, max(xs) + WIRE // 2
            if EDGES.get(net) in ("left", "both"):
                left = min(left, edge["left"])
            if EDGES.get(net) in ("right", "both"):
                right = max(right, edge["right"])
            box = db.Box(left, y - WIRE // 2, right, y + WIRE // 2)
            if not wiring.clear("metal4", box, net):
                raise OnagerError(f"floorplan: the lane of {net} at {y / 1000:g} um meets another")
            wiring.add("metal4", box, net)
            boxes.setdefault(net, box)
            cuts = []
            for x in sorted(xs):
                if not cuts or x - cuts[-1] >= WIRE:
                    wiring.cut("via3", x, y)
                    cuts.append(x)
    return boxes


# ----------------------------------------------------------------------------
# Assembly
# ----------------------------------------------------------------------------

def build(kit, netlist):
    devices = read_netlist(netlist, kit)
    parts = groups(kit, devices)
    rows = place(kit, parts)

    cell = Cell(kit, "ota_classab")
    cell.ports = list(PORTS)
    for group in parts.values():
        child = cell.layout.create_cell(group.cell.name)
        child.copy_tree(group.cell.top)
        origin = group.cell.top.bbox()
        shift = db.Trans(group.box.left - origin.left, group.box.bottom - origin.bottom)
        cell.top.insert(db.CellInstArray(child.cell_index(), shift))
        # Nets of a group that no port carries out keep the group's name in front
        for item in group.cell.instances:
            item = type(item)(**vars(item))
            item.name = f"{group.name}_{item.name}"
            for attribute in ("drain", "gate", "source", "body", "top", "bottom"):
                if hasattr(item, attribute):
                    value = getattr(item, attribute)
                    setattr(item, attribute, group.nets.get(value, f"{group.name}_{value}"))
            cell.instances.append(item)

    lanes = route(cell, parts, rows)
    for port in PORTS:
        cell.pin(port, port, "metal4", lanes[port])

    # Inner nets are labelled on their first lane, so that an extraction of the GDS names them as the
    # schematic does and the testbenches can probe them
    for net, box in sorted(lanes.items()):
        if net not in PORTS:
            centre = box.center()
            text = db.Text(net, db.Trans(kit.snap(centre.x), kit.snap(centre.y)))
            cell.top.shapes(cell.index("metal4", "label")).insert(text)

    # The checkers read each group's own views in groups/, so the block's intent lists the floorplan apart
    floorplan = [{"name": group.name, "role": group.role, "devices": group.devices,
                  "box": [round(value / 1000, 3) for value in (group.box.left, group.box.bottom,
                                                               group.box.right, group.box.top)]}
                 for group in parts.values()]
    path = Path(netlist).resolve()
    cell.extra = {"netlist": str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path),
                  "floorplan": floorplan}
    return cell, parts


def write(cell, parts, folder):
    """ota_classab.gds, the pin file ota_classab.json and the drawn netlist ota_classab.layout.spice, and
    each group's three views in groups/ for the centroid and ring checkers."""
    folder = Path(folder)
    (folder / "groups").mkdir(parents=True, exist_ok=True)
    for group in parts.values():
        group.cell.write(folder / "groups" / group.name)
    cell.layout.write(str(folder / "ota_classab.gds"))
    (folder / "ota_classab.json").write_text(json.dumps(cell.intent(), indent=2) + "\n")
    (folder / "ota_classab.layout.spice").write_text(cell.spice())


def table(parts):
    lines = [f"{'group':10} {'devices':34} {'width':>7} {'height':>7} {'x':>8} {'y':>8}"]
    for group in parts.values():
        box = group.box
        lines.append(f"{group.name:10} {group.devices:34} {box.width() / 1000:7.2f} {box.height() / 1000:7.2f} "
                     f"{round(box.center().x / 1000, 2) + 0.0:8.2f} {box.bottom / 1000:8.2f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 blocks/ota/layout.py")
    parser.add_argument("--kit", required=True, choices=sorted(KITS))
    parser.add_argument("-o", "--out", help="output folder, build/SUFFIX/ota by default")
    parser.add_argument("--netlist", help="schematic netlist, blocks/ota/SUFFIX/ota_classab.spice by default")
    options = parser.parse_args(argv)
    suffix = KITS[options.kit]
    netlist = options.netlist or ROOT / f"blocks/ota/{suffix}/ota_classab.spice"
    try:
        cell, parts = build(Kit(options.kit), netlist)
    except OnagerError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    write(cell, parts, options.out or ROOT / f"build/{suffix}/ota")
    print(table(parts))
    box = cell.top.bbox()
    print(f"ota_classab {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
