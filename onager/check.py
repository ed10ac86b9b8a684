# ----------------------------------------------------------------------------
# check.py  centroid and ring checkers measured on the GDS
# ----------------------------------------------------------------------------

import json
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .kit import Kit, OnagerError

LIMIT = 10              # nm, the largest centroid difference of a matched set
DEVICE_LAYERS = ("active", "poly", "contact", "metal1", "via1", "metal2")
MOS_KEYS      = ("name", "drain", "gate", "source")
MIM_KEYS      = ("name", "top", "bottom")


class CheckError(Exception):
    """A miss, or an input that can't be measured. Either way the check fails with one line.

    lines holds the figures measured before the miss, so that they are printed too.
    """

    def __init__(self, message, lines=()):
        super().__init__(message)
        self.lines = list(lines)


@dataclass
class Gate:
    box: db.Box
    area: int
    gate: str
    sides: frozenset
    group: str | None = None


@dataclass
class Unit:
    box: db.Box
    area: int
    top: str
    bottom: str
    group: str | None = None


@dataclass
class Design:
    name: str
    kit: Kit
    intent: dict
    layout: db.Layout
    top: db.Cell

    def region(self, layer, purpose="drawing"):
        number, datatype = self.kit.layer(layer, purpose)
        index = self.layout.find_layer(number, datatype)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index))


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def load(gds, intent_file):
    """The layout and its intent, or CheckError naming what can't be read."""
    gds, intent_file = Path(gds), Path(intent_file)
    for path in (gds, intent_file):
        if not path.is_file():
            raise CheckError(f"{path} is missing")
        if path.stat().st_size == 0:
            raise CheckError(f"{path} is empty")
    try:
        intent = json.loads(intent_file.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise CheckError(f"{intent_file} is not JSON ({error})") from None
    if not isinstance(intent, dict):
        raise CheckError(f"{intent_file} holds no cell intent")
    for key, kind in (("cell", str), ("kit", str), ("groups", list), ("centroids", list), ("rings", list),
                      ("dummies", int)):
        if not isinstance(intent.get(key), kind):
            raise CheckError(f"{intent_file} has no {key} of type {kind.__name__}")
    for group in intent["groups"]:
        if not isinstance(group, dict) or not any(all(isinstance(group.get(key), str) for key in keys)
                                                  for keys in (MOS_KEYS, MIM_KEYS)):
            raise CheckError(f"{intent_file} has a group without name, drain, gate and source, "
                             f"or name, top and bottom: {group!r}")
    try:
        kit = Kit(intent["kit"])
    except OnagerError as error:
        raise CheckError(f"{intent_file}: {error}") from None
    missing = [layer for layer in DEVICE_LAYERS + ("nwell", "tap") if not kit.has(layer)]
    if missing:
        raise CheckError(f"kit {kit.name} has no {', '.join(missing)} layer, so its devices can't be measured")

    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise CheckError(f"{gds} is not a readable layout ({str(error).splitlines()[0]})") from None
    tops = [cell for cell in layout.top_cells()]
    if len(tops) != 1:
        raise CheckError(f"{gds} has {len(tops)} top cells; give the layout of one cell")
    if tops[0].name != intent["cell"]:
        raise CheckError(f"{gds} holds cell {tops[0].name}, but {intent_file} is the intent of {intent['cell']}")
    return Design(intent["cell"], kit, intent, layout, tops[0])


# ----------------------------------------------------------------------------
# Gates and their nets
# ----------------------------------------------------------------------------

def gates(design):
    """Every MOS gate of the layout with its gate net and the nets on both sides, from the kit's layers."""
    k, layout = design.kit, design.layout
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, design.top, []))

    def layer(name, purpose="drawing"):
        return l2n.make_layer(layout.layer(*k.layer(name, purpose)), f"{name}_{purpose}")

    active, poly, contact = layer("active"), layer("poly"), layer("contact")
    metal1, via1, metal2 = layer("metal1"), layer("via1"), layer("metal2")
    gate = active & poly
    sides = active - poly
    l2n.register(gate, "gate")
    l2n.register(sides, "sides")

    for item in (sides, poly, contact, metal1, via1, metal2):
        l2n.connect(item)
    l2n.connect(sides, contact)
    l2n.connect(poly, contact)
    if k.has("local"):
        local, cut = layer("local"), layer("local_cut")
        l2n.connect(local)
        l2n.connect(cut)
        l2n.connect(contact, local)
        l2n.connect(local, cut)
        l2n.connect(cut, metal1)
    else:
        l2n.connect(contact, metal1)
    l2n.connect(metal1, via1)
    l2n.connect(via1, metal2)
    for metal, item in (("metal1", metal1), ("metal2", metal2)):
        if "label" in k.layers[metal]:
            l2n.connect(item, l2n.make_text_layer(layout.layer(*k.layer(metal, "label")), f"{metal}_label"))
    l2n.extract_netlist()

    def name(net):
        return net.expanded_name() if net else None

    found = []
    step = k.grid
    for polygon in gate.merged().each():
        box = polygon.bbox()
        centre = box.center()

        # Diffusion lies on two opposite sides of the gate. Which two can't be
        # told from the box alone, since a long gate is wider than it is tall.
        across = (db.Point(box.left - step, centre.y), db.Point(box.right + step, centre.y))
        along = (db.Point(centre.x, box.bottom - step), db.Point(centre.x, box.top + step))
        nets = frozenset()
        for probes in (across, along):
            touched = [name(l2n.probe_net(sides, point)) for point in probes]
            if None not in touched:
                nets = frozenset(touched)
                break
        found.append(Gate(box, polygon.area(), name(l2n.probe_net(poly, centre)), nets))
    return found


def units(design):
    """Every MIM unit of the layout with its top-plate and bottom-plate nets, from the stack of its device."""
    k, layout = design.kit, design.layout
    devices = {group.get("device") for group in design.intent["groups"]}
    stacks = [k.devices[name].stack for name in devices if name in k.devices and k.devices[name].stack]
    if len(stacks) != 1:
        raise CheckError(f"{design.name}: the groups name no one MIM device of kit {k.name} with its stack")
    stack = stacks[0]
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, design.top, []))
    made = {}

    def layer(name):
        if name not in made:
            made[name] = l2n.make_layer(layout.layer(*k.layer(name)), name)
        return made[name]

    cap, plate, top, below = layer(stack["cap"]), layer(stack["plate"]), layer(stack["top"]), layer(stack["below"])
    bus = layer(stack["bus"])

    # On a kit whose cap via is also its bus via, a cut over the cap lands on the cap and not on the plate
    cap_via = layer(stack["cap_via"]) & cap
    bus_via = layer(stack["bus_via"]) - cap
    below_via = layer(stack["below_via"])
    for item in {id(item): item for item in (cap, plate, top, below, bus, cap_via, bus_via, below_via)}.values():
        l2n.connect(item)
    for first, second in ((cap, cap_via), (cap_via, top), (top, bus_via), (bus_via, bus), (plate, below_via),
                          (below_via, below)):
        l2n.connect(first, second)
    if "label" in k.layers[stack["bus"]]:
        l2n.connect(bus, l2n.make_text_layer(layout.layer(*k.layer(stack["bus"], "label")), "bus_label"))
    l2n.extract_netlist()

    def name(net):
        return net.expanded_name() if net else None

    found = []
    for polygon in cap.merged().each():
        centre = polygon.bbox().center()
        found.append(Unit(polygon.bbox(), polygon.area(), name(l2n.probe_net(cap, centre)),
                          name(l2n.probe_net(plate, centre))))
    return found


def measured(design):
    """The gates, or for a MIM array the units, each given the group of the intent whose nets it has."""
    if design.intent["groups"] and all("top" in group for group in design.intent["groups"]):
        plates = {(group["top"], group["bottom"]): group["name"] for group in design.intent["groups"]}
        found = units(design)
        for item in found:
            item.group = plates.get((item.top, item.bottom))
        return found
    return assign(design, gates(design))


def assign(design, found):
    """Give each gate the group whose gate, drain and source nets it has. A gate of no group is a dummy."""
    groups = {(group["gate"], frozenset((group["drain"], group["source"]))): group["name"]
              for group in design.intent["groups"]}
    for item in found:
        item.group = groups.get((item.gate, item.sides))
    return found


def centroid(members):
    area = sum(item.area for item in members)
    x = sum(item.area * (item.box.left + item.box.right) / 2 for item in members) / area
    y = sum(item.area * (item.box.bottom + item.box.top) / 2 for item in members) / area
    return x, y, area


def rows(found):
    """Gates in rows of one diffusion band each, each row ordered in x."""
    bands = defaultdict(list)
    for item in found:
        bands[(item.box.bottom, item.box.top)].append(item)
    return [sorted(band, key=lambda item: item.box.left) for _, band in sorted(bands.items())]


def worst_offset(places):
    """The largest difference in x and in y between any two centroids of a matched set, with the pair."""
    worst = (0.0, 0.0, None, None)
    names = list(places)
    for index, first in enumerate(names):
        for second in names[index + 1:]:
            dx = abs(places[first][0] - places[second][0])
            dy = abs(places[first][1] - places[second][1])
            # Ties on the larger axis go to the pair that is further apart on the other
            if (max(dx, dy), dx + dy) > (max(worst[0], worst[1]), worst[0] + worst[1]):
                worst = (dx, dy, first, second)
    return worst


# ----------------------------------------------------------------------------
# Centroid checker
# ----------------------------------------------------------------------------

def check_centroid(gds, intent_file):
    """Figure lines of every group, matched set and row end. Raises CheckError on the first miss."""
    design = load(gds, intent_file)
    found = measured(design)
    unit = "units" if found and isinstance(found[0], Unit) else "fingers"
    lines, places = [], {}
    for group in design.intent["groups"]:
        chosen = [item for item in found if item.group == group["name"]]
        if not chosen:
            raise CheckError(f"{design.name}: group {group['name']} of the intent has no "
                             f"{'unit' if unit == 'units' else 'gate'} in the layout")
        x, y, area = centroid(chosen)
        places[group["name"]] = (x, y)
        lines.append(f"centroid {design.name} {group['name']:6} x {x / 1000:10.4f} y {y / 1000:10.4f} um  "
                     f"{len(chosen):3} {unit:7} {area / 1e6:9.3f} um2")
        expected = group.get(unit)
        if isinstance(expected, int) and expected != len(chosen):
            raise CheckError(f"{design.name}: group {group['name']} has {len(chosen)} {unit} in the layout, "
                             f"{expected} in the intent", lines)

    # Every matched set is measured before the worst miss among them is reported
    worst = None
    for matched in design.intent["centroids"]:
        if not isinstance(matched, list) or not matched:
            raise CheckError(f"{design.name}: matched set {matched!r} of the intent is no list of groups")
        unknown = [name for name in matched if name not in places]
        if unknown:
            raise CheckError(f"{design.name}: matched set {','.join(map(str, matched))} names {unknown[0]}, "
                             f"which is no group of the intent")
        dx, dy, first, second = worst_offset({name: places[name] for name in matched})
        lines.append(f"matched  {design.name} {','.join(matched):12} dx {dx / 1000:.4f} dy {dy / 1000:.4f} um "
                     f"limit {LIMIT / 1000:.3f}")
        for axis, value in (("x", dx), ("y", dy)):
            if value > LIMIT and (worst is None or value > worst[0]):
                worst = (value, axis, first, second)
    if worst:
        value, axis, first, second = worst
        raise CheckError(f"{design.name}: centroids of {first} and {second} differ by {value / 1000:.4f} um "
                         f"in {axis}, more than {LIMIT / 1000:.3f} um", lines)

    drawn = rows(found)
    if design.intent["dummies"] > 0 and unit == "units":
        # A ring of dummy units: the bottom and top rows are dummies, and every row ends in one
        for side, row in (("bottom", drawn[0]), ("top", drawn[-1])):
            inner = [item.group for item in row if item.group is not None]
            if inner:
                raise CheckError(f"{design.name}: the {side} row holds a unit of {inner[0]}, not only dummies",
                                 lines)
    if design.intent["dummies"] > 0:
        for index, row in enumerate(drawn):
            ends = (row[0], row[-1])
            if any(item.group is not None for item in ends):
                side = "left" if ends[0].group is not None else "right"
                raise CheckError(f"{design.name}: row {index + 1} ends on the {side} with a {unit[:-1]} of "
                                 f"{(ends[0] if side == 'left' else ends[1]).group}, not a dummy", lines)
        ring = ", the bottom and top rows dummies" if unit == "units" else ""
        lines.append(f"dummies  {design.name} {len(drawn)} rows, a dummy at each end{ring}")
    return lines


# ----------------------------------------------------------------------------
# Ring checker
# ----------------------------------------------------------------------------

def taps(design, kind):
    """Tap diffusion of one kind: ptap on the substrate, ntap in the n-well."""
    k = design.kit
    tap = design.region("tap")
    well = design.region("nwell")
    p_implant = design.region("implant_p")
    if kind == "ptap":
        return ((tap & p_implant) - well - design.region("poly")).merged()
    n_implant = design.region("implant_n") if k.has("implant_n") else None
    if n_implant is None:
        # A kit that draws no n implant has n+ wherever p implant is not
        n_type = tap - p_implant
    else:
        n_type = tap & n_implant
    return ((n_type & well) - design.region("poly")).merged()


def opening(polygon):
    """The region inside a polygon's outer edge that the polygon leaves open."""
    return db.Region(db.Polygon(list(polygon.each_point_hull()))) - db.Region(polygon)


def check_rings(gds, intent_file):
    """Figure lines of every ring of the intent. Raises CheckError on the first miss."""
    design = load(gds, intent_file)
    if not design.intent["rings"]:
        return [f"rings    {design.name} none in the intent"]
    found = measured(design)
    lines = []
    for ring in design.intent["rings"]:
        if not isinstance(ring, dict) or ring.get("kind") not in ("ptap", "ntap") or \
                not isinstance(ring.get("encloses"), list):
            raise CheckError(f"{design.name}: ring {ring!r} of the intent has no kind ptap or ntap and no encloses")
        title = f"{ring['kind']} ring on {ring.get('net')}"
        members = [item for item in found if item.group in ring["encloses"]]
        named = {item.group for item in members}
        lacking = [name for name in ring["encloses"] if name not in named]
        if lacking:
            raise CheckError(f"{design.name}: {title} encloses {lacking[0]}, which has no gate in the layout")

        # The loop is the tap polygon whose hole holds the most of the enclosed gates
        best, inside = None, -1
        for polygon in taps(design, ring["kind"]).each():
            if polygon.holes() == 0:
                continue
            hole = opening(polygon)
            count = sum(1 for item in members if (db.Region(item.box) - hole).is_empty())
            if count > inside:
                best, inside = polygon, count
        if best is None:
            raise CheckError(f"{design.name}: {title} is no closed loop of {ring['kind']} diffusion", lines)
        if best.holes() != 1:
            raise CheckError(f"{design.name}: {title} has {best.holes()} holes, not one", lines)
        if inside < len(members):
            raise CheckError(f"{design.name}: {title} leaves {len(members) - inside} of {len(members)} gates "
                             f"of {', '.join(ring['encloses'])} outside its hole", lines)
        outer = best.bbox()
        hole = opening(best).bbox()
        lines.append(f"ring     {design.name} {ring['kind']} {ring.get('net')} loop 1 hole 1 "
                     f"outer {outer.width() / 1000:.3f} x {outer.height() / 1000:.3f} um "
                     f"hole {hole.width() / 1000:.3f} x {hole.height() / 1000:.3f} um "
                     f"gates {inside} of {len(members)} inside")
    return lines
