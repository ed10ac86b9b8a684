# ----------------------------------------------------------------------------
# cell.py  cell record: layout, subcircuit, pins and intent
# ----------------------------------------------------------------------------

import json
import os
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .kit import OnagerError

VIEWS = (".gds", ".spice", ".json")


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

    def card(self, unit):
        return (f"X{self.name} {self.drain} {self.gate} {self.source} {self.body} {self.model} "
                f"w={self.w:g}{unit} l={self.l:g}{unit}")


@dataclass
class Capacitor:
    name: str
    top: str
    bottom: str
    model: str
    w: float
    l: float

    def card(self, unit):
        return f"X{self.name} {self.top} {self.bottom} {self.model} w={self.w:g}{unit} l={self.l:g}{unit}"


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
    dummy_fingers: list = field(default_factory=list)
    placed: list = field(default_factory=list)
    extra: dict = field(default_factory=dict)

    def __post_init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(self.name)
        self._layers = {}

    # ------------------------------------------------------------------------
    # Drawing, in nm
    # ------------------------------------------------------------------------

    def clear(self):
        """Remove every shape, pin and ring, for a fresh drawing of the same cell."""
        self.top.clear_shapes()
        self.pins.clear()
        self.rings.clear()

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
        lines += [item.card(self.kit.unit) for item in self.instances]
        lines += [".ends", ""]
        return "\n".join(lines)

    def intent(self):
        return {"cell": self.name, "kit": self.kit.name, "ports": self.ports, "pins": self.pins,
                "groups": self.groups, "centroids": self.centroids, "rings": self.rings,
                "dummies": self.dummies, "dummy_fingers": self.dummy_fingers} | self.extra

    def write(self, stem):
        """Write STEM.gds, STEM.spice and STEM.json into an existing folder: all three, or none."""
        if not isinstance(stem, (str, os.PathLike)) or not str(stem):
            raise OnagerError(f"stem: {stem!r} is not a path; give a path such as build/mirror, in an existing folder")
        stem = Path(stem)
        folder = stem.parent
        if stem.name in ("", ".", ".."):
            raise OnagerError(f"stem: {str(stem)!r} has no file name; give a path such as build/mirror")
        if folder.exists() and not folder.is_dir():
            raise OnagerError(f"stem: {folder} is a file, not a folder; give a path in an existing folder")
        if not folder.is_dir():
            raise OnagerError(f"stem: folder {folder} does not exist; give a path in an existing folder")
        targets = [folder / f"{stem.name}{suffix}" for suffix in VIEWS]
        for target in targets:
            if target.is_dir():
                raise OnagerError(f"stem: {target} is a folder; give a stem whose three views are files")

        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        contents = [bytes(self.layout.write_bytes(options)), self.spice().encode(),
                    (json.dumps(self.intent(), indent=2) + "\n").encode()]

        # Each view goes to a scratch file first and is renamed only once all three are on disc
        scratch = [folder / f".{target.name}.partial" for target in targets]
        done = []
        try:
            for path, content in zip(scratch, contents):
                path.write_bytes(content)
            for path, target in zip(scratch, targets):
                os.replace(path, target)
                done.append(target)
        except OSError as error:
            for path in scratch + done:
                path.unlink(missing_ok=True)
            raise OnagerError(f"stem: {error.filename or stem} can't be written ({error.strerror}); "
                              f"give a path in a writable folder") from None
        return stem
