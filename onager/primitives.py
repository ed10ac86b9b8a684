# ----------------------------------------------------------------------------
# primitives.py  transistor rows, mirror and guard ring
# ----------------------------------------------------------------------------

import re
import string

import klayout.db as db

from .cell import Cell
from .device import Finger, check_size, draw_array, far_from_taps, instances, spread, strap_space, tap_strip
from .kit import Kit, OnagerError
from .pattern import centroid_order, parse_pair_pattern, parse_pattern, parse_ratio, tile

RINGS = {"n": "ptap", "p": "ntap"}
RAILS = {"n": "vss", "p": "vdd"}
NAME = r"[A-Za-z_]\w*"


def cell_name(name, default):
    if name is None:
        return default
    if not isinstance(name, str) or not re.fullmatch(NAME, name):
        raise OnagerError(f"name: {name!r} is not a cell name; give letters, digits and '_', starting with a "
                          f"letter, or None for {default}")
    return name


# ----------------------------------------------------------------------------
# Guard ring
# ----------------------------------------------------------------------------

def draw_ring(cell, box, kind, net):
    """A closed contacted tap ring just outside box (nm). Returns its outer box and Metal1 sides."""
    k = cell.kit
    contact = k.rule("contact.size")
    enclosure = k.rule("tap.contact_enclosure")
    width = contact + 2 * enclosure
    inner = db.Box(box)
    outer = inner.enlarged(width, width)
    sides = [db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
             db.Box(outer.left, inner.top, outer.right, outer.top),
             db.Box(outer.left, inner.bottom, inner.left, inner.top),
             db.Box(inner.right, inner.bottom, outer.right, inner.top)]

    implant = "implant_p" if kind == "ptap" else "implant_n"
    grow = k.rule("tap.implant_enclosure")
    for side in sides:
        cell.box("tap", side.left, side.bottom, side.right, side.top)
        if k.has(implant):
            cell.box(implant, side.left - grow, side.bottom - grow, side.right + grow, side.top + grow)
        if k.has("local"):
            cell.box("local", side.left, side.bottom, side.right, side.top)
        cell.box("metal1", side.left, side.bottom, side.right, side.top)

    def cuts(layer, size, space, margin):
        half = size // 2
        start = outer.left + margin
        for y in (outer.bottom + width // 2, outer.top - width // 2):
            for x in spread(k, start, outer.right - margin, size, space):
                cell.box(layer, x - half, y - half, x + half, y + half)
        for x in (outer.left + width // 2, outer.right - width // 2):
            for y in spread(k, inner.bottom + space - margin, inner.top - space + margin, size, space):
                cell.box(layer, x - half, y - half, x + half, y + half)

    cuts("contact", contact, k.rule("contact.space"), enclosure)
    if k.has("local_cut"):
        cut = k.rule("local_cut.size")
        cuts("local_cut", cut, k.rule("local_cut.space"), (width - cut) // 2)
    cell.rings.append({"kind": kind, "net": net, "encloses": [],
                       "box": [round(value / 1000, 3) for value in (outer.left, outer.bottom, outer.right, outer.top)],
                       "hole": [round(value / 1000, 3) for value in (inner.left, inner.bottom, inner.right, inner.top)]})
    return outer, sides


def well(cell, box, kind):
    """An n-well over box for ntap rings and p-type rows."""
    k = cell.kit
    grow = max(k.rule("nwell.tap_enclosure"), k.rule("nwell.active_enclosure"))
    cell.box("nwell", box.left - grow, box.bottom - grow, box.right + grow, box.top + grow)


def guard_ring(k, box, kind="ptap", net="vss", name=None):
    """A closed contacted tap ring around box = (left, bottom, right, top) in um, as a cell of its own."""
    if kind not in ("ptap", "ntap"):
        raise OnagerError(f"kind: {kind!r} is not a ring kind; give ptap or ntap")
    if not isinstance(net, str) or not re.fullmatch(NAME, net):
        raise OnagerError(f"net: {net!r} is not a net name; give letters, digits and '_', starting with a letter")
    try:
        left, bottom, right, top = (float(value) for value in box)
    except (TypeError, ValueError):
        raise OnagerError(f"box: {box!r} is not a box; give (left, bottom, right, top) in um") from None
    if not (right > left and top > bottom) or not all(k.on_grid(value) for value in (left, bottom, right, top)):
        raise OnagerError(f"box: {box!r} must have right > left and top > bottom, each a multiple of "
                          f"{k.grid / 1000:g} um")

    cell = Cell(k, cell_name(name, f"guard_ring_{kind}_{net}"))
    inner = db.Box(*(k.nm(value) for value in (left, bottom, right, top)))
    outer, sides = draw_ring(cell, inner, kind, net)
    if kind == "ntap":
        well(cell, outer, kind)
    cell.ports = [net]
    cell.pin(net, net, "metal1", sides[0])
    return cell


# ----------------------------------------------------------------------------
# Shared assembly
# ----------------------------------------------------------------------------

def clearance(cell):
    """The box that a ring must leave free around what the cell holds."""
    k = cell.kit
    # A tap strip between the rows has the ring's implant, which must keep its own space from the ring's
    implant = k.rule("implant.space") + 2 * k.rule("tap.implant_enclosure")
    spaces = {"active": k.rule("active.space"), "tap": max(k.rule("active.space"), implant),
              "poly": k.rule("poly.tap_space"), "metal1": strap_space(k), "implant_n": 0,
              "implant_p": k.optional("implant.n_tap_space"), "nwell": k.rule("nwell.p_tap_space")}
    spaces |= {device.vt: k.optional(f"{device.vt}.active_space") for device in k.devices.values() if device.vt}
    if k.has("local"):
        spaces["local"] = k.rule("local.space")
    box = db.Box()
    for layer, space in spaces.items():
        if k.has(layer) and not cell.bbox(layer).empty():
            box += cell.bbox(layer).enlarged(space, space)
    return db.Box(k.down(box.left), k.down(box.bottom), k.up(box.right), k.up(box.top))


def tap_plans(ring, rows):
    """Tap strips to try, fewest first: (below the rows, between the rows, above the rows)."""
    if ring:
        plans = [(False, False, False), (False, True, False)]
    else:
        plans = [(True, False, False), (True, False, True), (True, True, True)]
    return [plan for plan in plans if rows > 1 or not plan[1]]


def assemble(cell, device, w, l, rows, flips, ports, body, ring, wells=False, order=None):
    """Draw the rows, the ring or tap strips, the body ties and the pins of a primitive.

    The tap strips grow, plan by plan, until every diffusion lies within the kit's latch-up distance of a tap.
    With wells, each source net's devices sit in an n-well of their own with its own taps, the body of each
    device is its source, and the ring, if any, is a ptap ring on the substrate.
    """
    k = cell.kit = cell.kit.for_device(device)
    kind = "ptap" if wells else RINGS[device.type]
    plans = [(False, False, False)] if wells else tap_plans(ring, len(rows))
    for below, between, above in plans:
        cell.clear()
        array = draw_array(cell, device, w, l, rows, flips, body, kind, strips=[1] if between else [], wells=wells,
                           order=order)
        outer, label = body_taps(cell, array, body, kind, ring, below, above)
        if device.type == "p" and not wells:
            well(cell, outer + array.core, "ntap")
        far = far_from_taps(cell, device)
        if far.is_empty():
            break
    else:
        # The heads of a row sit up to 45 nm higher for widths whose contact columns fall unevenly, so the
        # bound keeps 50 nm in hand and is rounded down to 0.1 um.
        rule = k.rules[f"latchup.{device.type}_active"]
        excess = max(polygon.bbox().height() for polygon in far.each())
        widest = (k.nm(w) - excess - 50) // 100 / 10
        raise OnagerError(f"w: {w} um puts diffusion of {device.name} more than {rule.value:g} um ({rule.name}) "
                          f"from the taps above and below its row; give w <= {widest:g} and more fingers")

    for port in ports:
        if port in array.buses:
            cell.pin(port, port, "metal2", array.buses[port][0])
    if body not in array.buses and label is not None:
        cell.pin(body, body, "metal1", label)
    cell.instances = instances(array, k, device, w, l, None if wells else body)
    cell.placed = [(item.finger.group, item.x, item.y) for item in array.placed if not item.finger.dummy]
    cell.dummy_fingers = [{"x": round(item.x / 1000, 3), "y": round(item.y / 1000, 3), "drain": item.drain,
                           "gate": item.finger.gate, "source": item.source, "instance": item.instance}
                          for item in array.placed if item.finger.dummy]
    return array


def body_taps(cell, array, body, kind, ring, below, above):
    """The ring, or the tap strips below and above the rows, tied to the body's buses. Returns (outer, label)."""
    k = cell.kit
    inner = clearance(cell)
    cut = k.rule("via1.size") // 2
    reach = cut + k.rule("metal2.via1_enclosure_end")
    buses = sorted(array.buses.get(body, []), key=lambda box: box.bottom)

    if ring:
        outer, sides = draw_ring(cell, inner, kind, body)
        for bus in buses:
            left, right = sides[2].center().x, sides[3].center().x
            cell.box("metal2", left - reach, bus.bottom, right + reach, bus.top)
            for x in (left, right):
                y = bus.center().y
                cell.box("via1", x - cut, y - cut, x + cut, y + cut)
        return outer, sides[0]

    if not (below or above):
        return array.core, None

    # Strips joined at the right by one Metal1 column, with a via onto each body bus
    half = cut + k.rule("via1.metal1_enclosure")
    x = inner.right + half
    width = k.rule("contact.size") + 2 * k.rule("tap.contact_enclosure")
    strips = []
    if below:
        strips.append(tap_strip(cell, inner.left, inner.bottom - width, x + half, kind))
    if above:
        strips.append(tap_strip(cell, inner.left, inner.top, x + half, kind))
    end = k.rule("via1.metal1_enclosure_end")
    ends = [strip.center().y for strip in strips] + [bus.center().y for bus in buses]
    bottom = min(ends) - (cut + end if not below else 0)
    top = max(ends) + (cut + end if not above else 0)
    cell.box("metal1", x - half, bottom, x + half, top)
    for bus in buses:
        y = bus.center().y
        cell.box("metal2", bus.left, bus.bottom, x + reach, bus.top)
        cell.box("via1", x - cut, y - cut, x + cut, y + cut)
    outer = strips[0]
    for strip in strips[1:]:
        outer += strip
    return outer, strips[0]


def mos_device(k, dev):
    mos = sorted(name for name, entry in k.devices.items() if entry.type in RINGS)
    if dev not in mos:
        raise OnagerError(f"dev: {dev!r} is not a MOS device of kit {k.name}; give one of {', '.join(mos)}")
    return k.device(dev)


def body_ring(device, ring):
    """The ring kind that ring asks for: 'body' is the body ring of the device type."""
    if ring == "body":
        return RINGS[device.type]
    if ring not in (RINGS[device.type], None):
        raise OnagerError(f"ring: {ring!r} can't be the body ring of {device.name}; "
                          f"give 'body', {RINGS[device.type]!r} or None")
    return ring


def check_nets(nets):
    example = "such as {'A': ('da', 'ga', 's'), 'B': ('db', 'gb', 's')}"
    if not isinstance(nets, dict) or not nets:
        raise OnagerError(f"nets: {nets!r} is not a map of device letters; give a dict {example}")
    for letter, value in nets.items():
        if not (isinstance(letter, str) and len(letter) == 1 and letter in string.ascii_uppercase):
            raise OnagerError(f"nets: {letter!r} is not a device letter; give capital letters A to Z, {example}")
        if not (isinstance(value, (tuple, list)) and len(value) == 3
                and all(isinstance(net, str) and re.fullmatch(NAME, net) for net in value)):
            raise OnagerError(f"nets: {letter} maps to {value!r}; give each letter a (drain, gate, source) "
                              f"tuple of three net names, {example}")


def size_name(value):
    return f"{value:g}".replace(".", "p")


# ----------------------------------------------------------------------------
# Transistor row
# ----------------------------------------------------------------------------

def transistors(k, dev, w, l, pattern, nets, dummies=1, ring=None, name=None):
    """One row of fingers that share diffusion; the pattern gives each gate slot a device letter.

    nets maps each letter to (drain, gate, source). Dummies close both ends with their gate on the
    source of their neighbour.
    """
    device = mos_device(k, dev)
    check_size(k, device, w, l)
    ring = body_ring(device, ring)
    check_nets(nets)
    letters = sorted(nets)
    rows = parse_pattern(pattern, letters)
    if len(rows) != 1:
        raise OnagerError(f"pattern: {pattern!r} has {len(rows)} rows; a transistor row takes one, such as ABBA")
    check_dummies(dummies)
    body = RAILS[device.type]

    sequence = [Finger(letter, nets[letter][1], nets[letter][2], nets[letter][0]) for letter in rows[0]]
    fingers = end_dummies(sequence, dummies)
    cell = Cell(k, cell_name(name, f"row_{dev}_{''.join(rows[0]).lower()}_w{size_name(w)}_l{size_name(l)}"))
    ports = list(dict.fromkeys(net for letter in letters for net in nets[letter])) + [body]
    cell.ports = list(dict.fromkeys(ports))
    assemble(cell, device, w, l, [fingers], [False], cell.ports, body, ring)
    cell.groups = [group(device, letter, nets[letter], rows[0].count(letter), w, l) for letter in letters]
    cell.centroids = []
    cell.dummies = dummies
    if ring:
        cell.rings[-1]["encloses"] = letters
    return cell


def end_dummies(sequence, dummies):
    lead = [Finger("dummy", sequence[0].source, sequence[0].source, dummy=True) for _ in range(dummies)]
    tail = [Finger("dummy", sequence[-1].source, sequence[-1].source, dummy=True) for _ in range(dummies)]
    return lead + sequence + tail


def check_dummies(dummies):
    if isinstance(dummies, bool) or not isinstance(dummies, int) or not 0 <= dummies <= 4:
        raise OnagerError(f"dummies: {dummies!r} is not a dummy count; give a whole number from 0 to 4")


def group(device, name, nets, fingers, w, l):
    drain, gate, source = nets
    return {"name": name, "device": device.name, "fingers": fingers, "w": w, "l": l,
            "drain": drain, "gate": gate, "source": source}


# ----------------------------------------------------------------------------
# Current mirror
# ----------------------------------------------------------------------------

def mirror(k, dev, ratio="1:4:4", l=1.0, w=1.0, fingers=1, rows=2, dummies=1, ring="body", name=None):
    """A current mirror in common-centroid order: the reference takes ratio[0] units, each output the rest.

    Each unit is `fingers` fingers of width w in each row. Rows = 2 draws the second row turned by 180 degrees,
    so that every device shares the array's centre in x and y for any ratio.
    """
    device = mos_device(k, dev)
    counts = parse_ratio(ratio)
    check_size(k, device, w, l)
    ring = body_ring(device, ring)
    check_dummies(dummies)
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise OnagerError(f"fingers: {fingers!r} is not a finger count; give a whole number of at least 1")
    if isinstance(rows, bool) or not isinstance(rows, int) or rows not in (1, 2):
        raise OnagerError(f"rows: {rows!r} is not a row count; give 1 or 2")
    if len(counts) > len(string.ascii_uppercase):
        raise OnagerError(f"ratio: {ratio!r} has too many outputs; give at most 26 numbers")

    rail = RAILS[device.type]
    names = ["ref"] + [f"out{index}" for index in range(1, len(counts))]
    nets = {name: (name, "ref", rail) for name in names}
    # Units of an odd finger count end on a drain, so each gets diffusion of its own. Every unit then has the same
    # source contacts, and the contact resistance that the extraction adds is the same for each.
    sequence = [Finger(names[unit], "ref", rail, names[unit], start=fingers % 2 == 1 and index == 0)
                for unit in centroid_order(counts) for index in range(fingers)]
    row = end_dummies(sequence, dummies)

    default = f"mirror_{dev}_{'_'.join(map(str, counts))}_w{size_name(w)}_l{size_name(l)}_f{fingers}"
    cell = Cell(k, cell_name(name, default))
    cell.ports = names + [rail]
    assemble(cell, device, w, l, [row] * rows, [False, True][:rows], cell.ports, rail, ring)
    cell.groups = [group(device, name, nets[name], count * fingers * rows, w, l) for name, count in zip(names, counts)]
    cell.centroids = [names]
    cell.dummies = dummies
    if ring:
        cell.rings[-1]["encloses"] = names
    return cell


# ----------------------------------------------------------------------------
# Differential pair
# ----------------------------------------------------------------------------

def diff_pair(k, dev, w=1.0, l=0.5, fingers=2, pattern="ABBA", dummies=1, ring="body", split=False, followers=0,
              bulk="rail", name=None):
    """A differential pair A, B of `fingers` fingers each, interdigitated by pattern.

    The common-source form puts both devices on source s and shares diffusion between neighbours. The split form
    gives A the source sa and B the source sb, which breaks the diffusion between them. With followers, the split
    form adds C (gate ga, source sb) and D (gate gb, source sa) of `followers` fingers each, the FVF followers of
    the first reference, and draws the quad in two rows, the second turned by 180 degrees.

    bulk = "source" ties each PMOS's bulk to its source: the common form sits in one n-well on s, and the split
    form puts the devices of each source net in n-wells of their own, with a ptap ring on the substrate for ring
    = "body" (second review, case 2).
    """
    device = mos_device(k, dev)
    check_size(k, device, w, l)
    if bulk not in ("rail", "source"):
        raise OnagerError(f"bulk: {bulk!r} is not a bulk tie; give 'rail' or 'source'")
    if bulk == "source" and device.type != "p":
        raise OnagerError(f"bulk: 'source' needs a well of its own, which {device.name} in the substrate lacks; "
                          f"give 'rail'")
    wells = bulk == "source" and split
    if wells:
        if ring not in ("body", "ptap", None):
            raise OnagerError(f"ring: {ring!r} can't surround wells on two source nets; give 'body', 'ptap' or None")
        ring = "ptap" if ring else None
    else:
        ring = body_ring(device, ring)
    check_dummies(dummies)
    rows_pattern = parse_pair_pattern(pattern)
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise OnagerError(f"fingers: {fingers!r} is not a finger count; give a whole number of at least 1")
    if not isinstance(split, bool):
        raise OnagerError(f"split: {split!r} is not a form; give True for split sources or False for one source")
    if isinstance(followers, bool) or not isinstance(followers, int) or followers < 0:
        raise OnagerError(f"followers: {followers!r} is not a finger count; give a whole number, 0 for none")
    if followers and not split:
        raise OnagerError(f"followers: {followers} needs the split-source form; give split=True or followers=0")

    rows = 2 if followers or len(rows_pattern) == 2 else 1
    text = "/".join(rows_pattern)
    if fingers % rows:
        shape = "a quad" if followers else text
        raise OnagerError(f"fingers: {fingers} can't be shared by the {rows} rows of {shape}; give an even number")
    if rows == 1 and text == "ABBA" and fingers % 2:
        raise OnagerError(f"fingers: {fingers} can't keep ABBA common-centroid in one row; give an even number, "
                          f"or the pattern ABBA/BAAB")
    if followers % rows:
        raise OnagerError(f"followers: {followers} can't be shared by the two rows of a quad; give an even number")

    rail = "vss" if wells else "s" if bulk == "source" else RAILS[device.type]
    if split:
        nets = {"A": ("da", "ga", "sa"), "B": ("db", "gb", "sb")}
        if followers:
            nets |= {"C": ("dc", "ga", "sb"), "D": ("dd", "gb", "sa")}
    else:
        nets = {"A": ("da", "ga", "s"), "B": ("db", "gb", "s")}

    # The second row is drawn turned by 180 degrees. Given the first row's letters it puts every device's centroid
    # on the centre; the cross-coupled pattern wants each slot of the second row to hold the other device.
    first = tile(rows_pattern[0], fingers // rows)
    pairs = [first, [{"A": "B", "B": "A"}[letter] for letter in reversed(first)] if len(rows_pattern) == 2 else first]
    sequences = []
    for letters in pairs[:rows]:
        side = followers // rows
        letters = ["C"] * side + letters + ["D"] * side
        sequence = [Finger(letter, nets[letter][1], nets[letter][2], nets[letter][0]) for letter in letters]
        sequences.append(end_dummies(sequence, dummies))

    form = "split" if split else "common"
    default = f"pair_{dev}_{form}_{text.replace('/', '_').lower()}_w{size_name(w)}_l{size_name(l)}_f{fingers}"
    if followers:
        default += f"_q{followers}"
    cell = Cell(k, cell_name(name, default))
    cell.ports = [nets[letter][0] for letter in nets] + ["ga", "gb"] + list(dict.fromkeys(
        nets[letter][2] for letter in nets))
    if rail not in cell.ports and (ring or not wells):
        cell.ports.append(rail)
    assemble(cell, device, w, l, sequences, [False, True][:rows], cell.ports, rail, ring, wells)
    counts = {"A": fingers, "B": fingers, "C": followers, "D": followers}
    cell.groups = [group(device, letter, nets[letter], counts[letter], w, l) for letter in nets]
    common = rows == 2 or text == "ABBA"
    cell.centroids = ([["A", "B"]] if common else []) + ([["C", "D"]] if followers else [])
    cell.dummies = dummies
    if ring:
        cell.rings[-1]["encloses"] = list(nets)
    return cell


# ----------------------------------------------------------------------------
# Pseudo-resistor
# ----------------------------------------------------------------------------

def pseudo_resistor(k, dev, w=None, l=None, gate="mid", pair=False, replica=False, dummies=0, ring="body",
                    name=None):
    """The symmetric pseudo-resistor of the quasi-floating gates: two PMOS in anti-series, each side in an n-well.

    Device A runs from end a to the middle node mid and device B from end b to mid, both with bulk on mid. With
    gate = "mid" their gates sit on mid too, as on SKY130. With gate = "separate" the gates come out on their own
    pin, as the replica-biased SG13G2 form wants, and replica adds the replica diode R, source copy, gate and drain
    on gate, in a well of its own on copy. pair draws two such elements, sides 1 and 2, mirrored about the centre.
    """
    device = mos_device(k, dev)
    if device.type != "p":
        raise OnagerError(f"dev: {dev!r} is not a PMOS; the pseudo-resistor's devices sit in n-wells of their own, "
                          f"so give a PMOS of kit {k.name}")
    w = device.w_min.value if w is None else w
    l = device.l_min.value if l is None else l
    check_size(k, device, w, l)
    if gate not in ("mid", "separate"):
        raise OnagerError(f"gate: {gate!r} is not a gate tie; give 'mid' or 'separate'")
    for argument, value in (("pair", pair), ("replica", replica)):
        if not isinstance(value, bool):
            raise OnagerError(f"{argument}: {value!r} is not a choice; give True or False")
    if replica and gate != "separate":
        raise OnagerError("replica: True biases a gate of its own; give gate='separate' with it")
    check_dummies(dummies)
    if ring not in ("body", "ptap", None):
        raise OnagerError(f"ring: {ring!r} can't surround wells on several nets; give 'body', 'ptap' or None")
    ring = "ptap" if ring else None

    sides = ["1", "2"] if pair else [""]
    nets = {}
    for side in sides:
        control = f"mid{side}" if gate == "mid" else f"gate{side}"
        nets[f"A{side}"] = (f"a{side}", control, f"mid{side}")
        nets[f"B{side}"] = (f"b{side}", control, f"mid{side}")
        if replica:
            nets[f"R{side}"] = (f"gate{side}", f"gate{side}", f"copy{side}")

    # Side 2 is side 1 read backwards, so that the two elements and their replicas mirror each other
    first = ["A", "B"] + (["R"] if replica else [])
    order = [letter + sides[0] for letter in first]
    if pair:
        order += [letter + "2" for letter in reversed(first)]
    sequence = [Finger(letter, nets[letter][1], nets[letter][2], nets[letter][0]) for letter in order]
    row = end_dummies(sequence, dummies)

    form = ("pair_" if pair else "") + ("replica_" if replica else "") + gate
    cell = Cell(k, cell_name(name, f"pseudo_{dev}_{form}_w{size_name(w)}_l{size_name(l)}"))
    ports = []
    for side in sides:
        ports += [f"a{side}", f"b{side}", f"mid{side}"]
        ports += [f"gate{side}"] if gate == "separate" else []
        ports += [f"copy{side}"] if replica else []
    cell.ports = ports + (["vss"] if ring else [])
    # Each middle bus runs between the buses of its own two ends, so that a step on either end couples to it
    # alike and the element stays symmetric after extraction
    buses = []
    for side in sides:
        buses += [f"a{side}", f"mid{side}", f"b{side}"] if side != "2" else [f"b{side}", f"mid{side}", f"a{side}"]
    assemble(cell, device, w, l, [row], [False], cell.ports, "vss", ring, wells=True, order=buses)
    cell.groups = [group(device, letter, nets[letter], 1, w, l) for letter in order]
    cell.centroids = []
    cell.dummies = dummies
    if ring:
        cell.rings[-1]["encloses"] = order
    return cell
