# ----------------------------------------------------------------------------
# cell.py  cell record: layout, subcircuit, pins and intent
# ----------------------------------------------------------------------------

import json
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db


@dataclass
class Instance:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    w: float
    l: float


@dataclass
class Cell:
    kit: object
    name: str
    ports: list = field(default_factory=list)
    instances: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    groups: list = field(default_factory=list)
    centroids: list = field(default_factory=list)
    rings: list = field(default_factory=list)
    dummies: int = 0

    def __post_init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(self.name)
        self._layers = {}

    # ------------------------------------------------------------------------
    # Drawing, in nm
    # ------------------------------------------------------------------------

    def index(self, layer, purpose="drawing"):
        key = (layer, purpose)
        if key not in self._layers:
            number, datatype = self.kit.layer(layer, purpose)
            self._layers[key] = self.layout.layer(number, datatype)
        return self._layers[key]

    def box(self, layer, left, bottom, right, top, purpose="drawing"):
        box = db.Box(int(left), int(bottom), int(right), int(top))
        for value in (left, bottom, right, top):
            if int(value) % self.kit.grid:
                raise AssertionError(f"{layer} box {box} is off the {self.kit.grid} nm grid")
        self.top.shapes(self.index(layer, purpose)).insert(box)
        return box

    def region(self, layer):
        return db.Region(self.top.begin_shapes_rec(self.index(layer)))

    def bbox(self, layer=None):
        box = self.top.bbox() if layer is None else self.top.bbox(self.index(layer))
        return box

    def pin(self, name, net, layer, box):
        self.box(layer, box.left, box.bottom, box.right, box.top, "pin")
        centre = box.center()
        text = db.Text(name, db.Trans(self.kit.snap(centre.x), self.kit.snap(centre.y)))
        self.top.shapes(self.index(layer, "label")).insert(text)
        self.pins.append({"name": name, "net": net, "layer": layer,
                          "box": [round(value / 1000, 3) for value in (box.left, box.bottom, box.right, box.top)]})

    # ------------------------------------------------------------------------
    # Views
    # ------------------------------------------------------------------------

    def spice(self):
        lines = [f"* {self.name}: {self.kit.title}, written by onager", f".subckt {self.name} {' '.join(self.ports)}"]
        for item in self.instances:
            lines.append(f"X{item.name} {item.drain} {item.gate} {item.source} {item.body} {item.model} "
                         f"w={item.w:g} l={item.l:g}")
        lines += [".ends", ""]
        return "\n".join(lines)

    def intent(self):
        return {"cell": self.name, "kit": self.kit.name, "ports": self.ports, "pins": self.pins,
                "groups": self.groups, "centroids": self.centroids, "rings": self.rings,
                "dummies": self.dummies}

    def write(self, stem):
        stem = Path(stem)
        if not stem.parent.is_dir():
            raise FileNotFoundError(f"output folder {stem.parent} does not exist")
        self.layout.write(str(stem.parent / f"{stem.name}.gds"))
        (stem.parent / f"{stem.name}.spice").write_text(self.spice())
        (stem.parent / f"{stem.name}.json").write_text(json.dumps(self.intent(), indent=2) + "\n")
        return stem
