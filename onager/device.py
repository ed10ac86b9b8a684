# ----------------------------------------------------------------------------
# device.py  finger rows, contacts, straps and Metal2 buses
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass, field

import klayout.db as db

from .cell import Instance
from .kit import OnagerError

# Magic's deck grows each tap contact by 14.915 um in steps, short of the 15 um rule, so the drawer keeps
# half a micron more to spare.
LATCHUP_MARGIN = 500


@dataclass
class Finger:
    group: str
    gate: str
    source: str
    drain: str | None = None
    dummy: bool = False
    start: bool = False


@dataclass
class Strap:
    net: str
    x: int
    channel: int


@dataclass
class Placed:
    finger: Finger
    drain: str
    source: str
    x: int
    y: int
    instance: str | None = None


@dataclass
class Array:
    """What the drawer leaves for the primitive."""

    buses: dict = field(default_factory=dict)
    placed: list = field(default_factory=list)
    strips: list = field(default_factory=list)
    core: db.Box = None


# ----------------------------------------------------------------------------
# Argument checks
# ----------------------------------------------------------------------------

def check_size(kit, device, w, l):
    for name, value, least, most in (("w", w, device.w_min, device.w_max), ("l", l, device.l_min, device.l_max)):
        what = "finger width" if name == "w" else "gate length"
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise OnagerError(f"{name}: {value!r} is not a number; give the {what} in um, at least {least.value}")
        if value < least.value - 1e-9:
            raise OnagerError(f"{name}: {value} um is below the minimum {what} of {device.name}, "
                              f"{least.value} um ({least.name}); give {name} >= {least.value}")
        if most and value > most.value + 1e-9:
            raise OnagerError(f"{name}: {value} um is above the largest {what} of {device.name}, "
                              f"{most.value:g} um ({most.name}); give {name} <= {most.value:g}")
        if not kit.on_grid(value):
            raise OnagerError(f"{name}: {value} um is off the {kit.grid / 1000:g} um grid of {kit.name}; "
                              f"give a multiple of {kit.grid / 1000:g}")


# ----------------------------------------------------------------------------
# Diffusion walk
# ----------------------------------------------------------------------------

def walk(fingers):
    """Give each finger its left and right diffusion nets, breaking the diffusion where one side can't serve both.

    Dummies without a drain at the row's ends take their own source on the outer side and their neighbour's
    net on the inner side. A finger marked start begins an island of its own. The matched fingers end with
    their source outward at both ends of the row, so the end dummies load every device alike.
    Returns islands, each a list of (finger, left net, right net).
    """
    def loose(finger):
        return finger.dummy and finger.drain is None

    lead = 0
    while lead < len(fingers) and loose(fingers[lead]):
        lead += 1
    tail = len(fingers)
    while tail > lead and loose(fingers[tail - 1]):
        tail -= 1
    core = fingers[lead:tail]
    if not core:
        return [[(finger, finger.source, finger.source) for finger in fingers]] if fingers else []

    islands, island, left = [], [], None
    for finger in core:
        if finger.start or left is None or left not in (finger.source, finger.drain):
            if island:
                islands.append(island)
            island, left = [], finger.source
        right = finger.drain if left == finger.source else finger.source
        island.append((finger, left, right))
        left = right
    islands.append(island)

    # Source outward at the right end: turn the last island where its left side allows, else split its last finger
    last = islands[-1]
    finger, _, right = last[-1]
    if right != finger.source:
        turned = orient([item[0] for item in last], last[0][0].drain) if len(islands) > 1 else None
        if turned and turned[-1][2] == finger.source:
            islands[-1] = turned
        elif len(last) > 1:
            islands[-1:] = [last[:-1], [(finger, finger.drain, finger.source)]]

    # Each end dummy has its own source on the outer side
    heads, tails = fingers[:lead], fingers[tail:]
    inner = [finger.source for finger in heads[1:]] + [islands[0][0][1]]
    outer = [islands[-1][-1][2]] + [finger.source for finger in tails[:-1]]
    islands[0] = [(finger, finger.source, right) for finger, right in zip(heads, inner)] + islands[0]
    islands[-1] = islands[-1] + [(finger, left, finger.source) for finger, left in zip(tails, outer)]
    return islands


def orient(fingers, left):
    """The fingers of one island from a given first net, or None where the diffusion would have to break."""
    result = []
    for finger in fingers:
        if left not in (finger.source, finger.drain):
            return None
        right = finger.drain if left == finger.source else finger.source
        result.append((finger, left, right))
        left = right
    return result


# ----------------------------------------------------------------------------
# Row geometry
# ----------------------------------------------------------------------------

class Row:
    """Sizes of one row: diffusion from y = 0 to y = w, gate heads above, all in nm.

    A finger too narrow for a contact gets a contact pad on each diffusion column, centred on the finger, and
    the gates keep the poly-to-diffusion space from the pads.
    """

    def __init__(self, kit, device, w, l):
        k = kit
        self.kit, self.device, self.w, self.l = kit, device, kit.nm(w), kit.nm(l)
        contact = k.rule("contact.size")
        self.contact = contact

        self.pad = contact + 2 * k.rule("contact.poly_enclosure")
        self.pad_width = max(self.l, self.pad + k.grid)
        self.pad_height = contact + 2 * k.rule("contact.poly_enclosure_end")
        self.strap = k.rule("via1.size") + 2 * k.rule("via1.metal1_enclosure")

        # Contact pads of narrow fingers
        enclosure = k.rule("contact.active_enclosure_end")
        self.contact_pad = contact + 2 * max(k.rule("contact.active_enclosure"), enclosure)
        self.narrow = self.w < contact + 2 * enclosure
        self.inset = k.rule("contact.gate_space") + contact // 2
        if self.narrow:
            self.inset = k.up(max(self.inset, self.contact_pad // 2 + k.rule("poly.active_space")))

        self.pitch = k.up(max(self.l + 2 * self.inset,
                              self.pad_width + k.rule("poly.space"),
                              contact + k.optional("local.space"),
                              self.strap + k.rule("metal1.space"),
                              k.rule("via1.size") + k.rule("via1.space")))
        outer = self.contact_pad // 2 if self.narrow else contact // 2 + enclosure
        self.end = k.up(max(k.rule("active.extension"), self.inset + outer))

        # Contacts along a diffusion column, and the diffusion's lowest and highest edge
        if self.narrow:
            self.contacts = [k.snap(self.w // 2)]
            self.low = self.contacts[0] - self.contact_pad // 2
            self.high = self.low + self.contact_pad
        else:
            self.contacts = self.spread(enclosure, self.w - enclosure, contact, k.rule("contact.space"))
            self.low, self.high = 0, self.w
        self.local_end = k.rule("local.contact_enclosure_end") if k.has("local") else 0
        self.span = (self.contacts[0] - contact // 2 - self.local_end, self.contacts[-1] + contact // 2 + self.local_end)
        self.cut = k.rule("local_cut.size") if k.has("local_cut") else 0
        self.cuts = self.spread(*self.span, self.cut, k.rule("local_cut.space")) if self.cut else []
        top = (self.cuts[-1] + self.cut // 2) if self.cuts else self.contacts[-1] + contact // 2
        self.strap_top = top + k.rule("metal1.cut_enclosure_end")

        # Gate head centre, clear of every diffusion column shape
        half = contact // 2
        self.head = k.up(max(self.high + k.rule("contact.poly_active_space") + half,
                             self.high + k.rule("active.implant_enclosure") + k.optional("contact.poly_implant_p_space")
                             + half,
                             self.span[1] + k.rule("local.space") + half + self.local_end if k.has("local") else 0,
                             self.strap_top + k.rule("metal1.space") + half + k.rule("metal1.cut_enclosure_end")))
        self.head_cut = self.cut // 2 if self.cut else half
        self.head_metal = self.head_cut + k.rule("metal1.cut_enclosure_end")

        # Well of a segment beyond the diffusion, at least the well's least width in all
        # A well tap column beside narrow fingers grows to the kit's least diffusion area
        tap_width = contact + 2 * k.rule("tap.contact_enclosure")
        lack = k.up(max(0, -(-k.area("active.area") // tap_width) - (self.high - self.low)) // 2) \
            if "active.area" in k.rules else 0
        self.tap_low, self.tap_high = self.low - lack, self.high + lack

        grow = max(k.rule("nwell.tap_enclosure"), k.rule("nwell.active_enclosure"))
        self.well_lift = max(grow + max(-self.tap_low, self.tap_high - self.w),
                             k.up((k.rule("nwell.width") - self.w) // 2))

        # Extent of everything but straps, from the diffusion edges
        vt = k.rule(f"{device.vt}.gate_enclosure") if device.vt else 0
        self.below = max(k.rule("poly.endcap"), k.rule("active.implant_enclosure") - self.low, vt - self.low,
                         -self.span[0])
        around = half + k.rule("poly_cut.contact_enclosure") if k.has("poly_cut") else 0
        self.above = max(self.head + self.pad_height // 2, self.head + half + self.local_end, self.head + around,
                         self.head + self.head_metal) - self.w

    def spread(self, low, high, size, space):
        """Centres of as many cuts as fit between low and high, centred on the grid."""
        count = max(1, (high - low + space) // (size + space))
        used = count * size + (count - 1) * space
        start = self.kit.snap(low + (high - low - used) // 2)
        return [start + size // 2 + index * (size + space) for index in range(count)]

    def plan(self, islands, wells=False):
        """Gate left edges and diffusion column centres of each island, from x = 0.

        With wells, each run of islands on one source net is a well segment with a tap column at both ends.
        Returns (island plans, width, tap columns as (left, net), segments as (left, right, net)).
        """
        k = self.kit
        tap_width = k.rule("contact.size") + 2 * k.rule("tap.contact_enclosure")
        tap_gap = max(k.rule("active.space"), 2 * k.rule("active.implant_enclosure"))
        well_gap = 2 * max(k.rule("nwell.tap_enclosure"), k.rule("nwell.active_enclosure")) + k.rule("nwell.space")
        x, plans, taps, segments, previous = 0, [], [], [], None
        for position, island in enumerate(islands):
            net = island_source(island) if wells else None
            if wells and (not position or net != previous):
                if position:
                    x += tap_gap
                    taps.append((x, previous))
                    x += tap_width
                    segments[-1][1] = x
                    x += well_gap
                segments.append([x, None, net])
                taps.append((x, net))
                x += tap_width + tap_gap
            elif position:
                x += k.rule("active.space")
            previous = net
            start = x
            x += self.end
            gates = []
            for index in range(len(island)):
                if index:
                    x += self.pitch - self.l
                gates.append(x)
                x += self.l
            x += self.end
            columns = [start + self.end - self.inset]
            columns += [self.kit.snap((gates[i] + gates[i + 1] + self.l) // 2) for i in range(len(gates) - 1)]
            columns += [x - self.end + self.inset]
            plans.append((start, x, gates, columns))
        if wells and islands:
            x += tap_gap
            taps.append((x, previous))
            x += tap_width
            segments[-1][1] = x
        return plans, x, taps, [tuple(segment) for segment in segments]


def island_source(island):
    """The source net of an island's devices: its first finger that is not a dummy, else its first finger."""
    for finger, _, _ in island:
        if not finger.dummy:
            return finger.source
    return island[0][0].source


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def draw_row(cell, row, islands, origin, flipped, width, wells=False):
    """Draw one row. Flipped rows are turned by 180 degrees, heads down, in the same box.

    With wells, each segment of islands on one source net gets an n-well of its own with an ntap column at both
    ends, strapped to that source like a diffusion column.

    Returns (diffusion straps, gate straps, placed fingers). Each strap names its channel side:
    0 below the row and 1 above it.
    """
    k, w, l = cell.kit, row.w, row.l
    half = row.contact // 2
    x0, y0 = origin
    trans = db.Trans(db.Trans.R180, x0 + width, y0 + w) if flipped else db.Trans(x0, y0)
    straps, heads, placed = [], [], []
    local_half = half + row.local_end

    def put(layer, left, bottom, right, top):
        box = db.Box(left, bottom, right, top).transformed(trans)
        cell.box(layer, box.left, box.bottom, box.right, box.top)

    def side(up):
        return int(up) ^ int(flipped)

    plans, used, taps, segments = row.plan(islands, wells)
    shift = k.snap((width - used) // 2)
    for island, (start, end, gates, columns) in zip(islands, plans):
        start, end = start + shift, end + shift
        gates = [x + shift for x in gates]
        columns = [x + shift for x in columns]
        put("active", start, 0, end, w)
        if row.narrow:
            for x in columns:
                put("active", x - row.contact_pad // 2, row.low, x + row.contact_pad // 2, row.high)
        nets = [island[0][1]] + [right for _, _, right in island]

        # Dummies at the island's ends tie their gate to the outer column in the local layer
        ties = {}
        if island[0][0].dummy:
            ties[0] = 0
        if island[-1][0].dummy and len(island) > 1:
            ties[len(island) - 1] = len(columns) - 1

        for index, (x, net) in enumerate(zip(columns, nets)):
            for y in row.contacts:
                put("contact", x - half, y - half, x + half, y + half)
            top = row.span[1]
            if index in ties.values():
                top = row.head + local_half
            if k.has("local"):
                put("local", x - half, row.span[0], x + half, top)
                for y in row.cuts:
                    put("local_cut", x - row.cut // 2, y - row.cut // 2, x + row.cut // 2, y + row.cut // 2)
            strap_top = row.head + row.head_metal if index in ties.values() and not k.has("local") else row.strap_top
            put("metal1", x - row.strap // 2, -row.below, x + row.strap // 2, strap_top)
            straps.append(Strap(net, (trans * db.Point(x, 0)).x, side(False)))

        for index, ((finger, left, right), edge) in enumerate(zip(island, gates)):
            # A gate of an odd number of grid steps has its head centred on the nearest grid point
            x = k.snap(edge + l // 2)
            pad = row.pad // 2
            put("poly", edge, -k.rule("poly.endcap"), edge + l, row.head)
            put("poly", min(edge, x - pad), row.head - row.pad_height // 2, max(edge + l, x + pad),
                row.head + row.pad_height // 2)
            put("contact", x - half, row.head - half, x + half, row.head + half)
            if index in ties and k.has("local"):
                outer = columns[ties[index]]
                put("local", min(x, outer) - half, row.head - local_half, max(x, outer) + half, row.head + local_half)
            elif index in ties:
                # Without local interconnect the tie runs in Metal1 from the outer column to the head
                outer = columns[ties[index]]
                put("metal1", min(x, outer) - row.strap // 2, row.head - row.head_metal,
                    max(x, outer) + row.strap // 2, row.head + row.head_metal)
            else:
                if k.has("local"):
                    put("local", x - half, row.head - local_half, x + half, row.head + local_half)
                    put("local_cut", x - row.cut // 2, row.head - row.cut // 2, x + row.cut // 2, row.head + row.cut // 2)
                put("metal1", x - row.strap // 2, row.head - row.head_metal, x + row.strap // 2, w + row.above)
                heads.append(Strap(finger.gate, (trans * db.Point(x, 0)).x, side(True)))
            drain, source = (right, left) if left == finger.source else (left, right)
            centre = trans * db.Point(x, w // 2)
            placed.append(Placed(finger, drain, source, centre.x, centre.y))

        if k.has("poly_cut"):
            around = half + k.rule("poly_cut.contact_enclosure")
            first, last = k.snap(gates[0] + l // 2), k.snap(gates[-1] + l // 2)
            put("poly_cut", first - around, row.head - around, last + around, row.head + around)

    # Implant and threshold marker over the row, or over each well segment's islands
    enclosure = k.rule("active.implant_enclosure")
    if wells:
        spans = []
        for left, right, _ in segments:
            inside = [plan for plan in plans if left <= plan[0] and plan[1] <= right]
            spans.append((min(plan[0] for plan in inside) + shift, max(plan[1] for plan in inside) + shift))
    else:
        spans = [(min(plan[0] for plan in plans) + shift, max(plan[1] for plan in plans) + shift)]
    for left, right in spans:
        if k.has(f"implant_{row.device.type}"):
            put(f"implant_{row.device.type}", left - enclosure, row.low - enclosure, right + enclosure,
                row.high + enclosure)
        if row.device.vt:
            around = k.rule(f"{row.device.vt}.gate_enclosure")
            put(row.device.vt, left - around, row.low - around, right + around, row.high + around)

    # Well taps and wells
    tap_width = k.rule("contact.size") + 2 * k.rule("tap.contact_enclosure")
    tap_enclosure = k.rule("tap.contact_enclosure")

    low, high = row.tap_low, row.tap_high
    for left, net in taps:
        left += shift
        right = left + tap_width
        x = left + tap_width // 2
        put("tap", left, low, right, high)
        if k.has("implant_n"):
            grow = k.rule("tap.implant_enclosure")
            put("implant_n", left - grow, low - grow, right + grow, high + grow)
        for y in spread(k, low + tap_enclosure, high - tap_enclosure, row.contact, k.rule("contact.space")):
            put("contact", x - half, y - half, x + half, y + half)
        if k.has("local"):
            put("local", left, min(0, row.span[0]), right, max(w, row.span[1]))
            for y in row.cuts:
                put("local_cut", x - row.cut // 2, y - row.cut // 2, x + row.cut // 2, y + row.cut // 2)
        put("metal1", left, low, right, high)
        put("metal1", x - row.strap // 2, -row.below, x + row.strap // 2, row.strap_top)
        straps.append(Strap(net, (trans * db.Point(x, 0)).x, side(False)))
    grow = max(k.rule("nwell.tap_enclosure"), k.rule("nwell.active_enclosure"))
    for left, right, net in segments:
        put("nwell", left + shift - grow, -row.well_lift, right + shift + grow, w + row.well_lift)
    return straps, heads, placed


def draw_array(cell, device, w, l, rows, flips, body=None, kind=None, strips=(), wells=False, order=None):
    """Rows of fingers stacked upward, each with a bus channel below and above, joined at the left side.

    Buses are horizontal Metal2, one per net and channel, in the order of the row's diffusion, or for the nets
    in order, in that order outward from the row. A net with buses in more than one channel gets a
    Metal1 side column at the left that joins them. A row whose index is in strips gets a tap strip of kind
    below its channel, joined to the body's side column.
    """
    k = cell.kit
    row = Row(k, device, w, l)
    walked = [walk(fingers) for fingers in rows]
    width = max(row.plan(islands, wells)[1] for islands in walked)

    bus = k.rule("via1.size") + 2 * k.rule("metal2.via1_enclosure")
    bus_pitch = max(bus + k.rule("metal2.space"), k.rule("via1.size") + k.rule("via1.space"))
    reach = k.rule("via1.size") // 2 + k.rule("via1.metal1_enclosure_end")
    separation = max(k.rule("implant.space"), k.rule("poly.space"), k.rule("metal1.space"),
                     k.rule(f"{device.vt}.space") if device.vt else 0)

    # Nets of each channel, found with a dry run of the strap sides
    def channel_nets(islands, flipped):
        nets = [[], []]
        for island in islands:
            nets[int(flipped)] += [island[0][1]] + [right for _, _, right in island]
            nets[1 - int(flipped)] += [finger.gate for finger, _, _ in island if not (finger.dummy and (
                finger is island[0][0] or finger is island[-1][0]))]
        return [list(dict.fromkeys(side)) for side in nets]

    array = Array()
    y, channels = 0, []
    for index, (islands, flipped) in enumerate(zip(walked, flips)):
        below, above = channel_nets(islands, flipped)
        if order:
            rank = {net: position for position, net in enumerate(order)}
            below = sorted(below, key=lambda net: -rank.get(net, -1))
            above = sorted(above, key=lambda net: rank.get(net, len(order)))
        lowest = y
        if index:
            y += k.rule("metal1.space")
        if index in strips:
            strip = tap_strip(cell, 0, y, width, kind)
            array.strips.append(strip)
            lowest = strip.top
            y = strip.top + k.rule("metal1.space")
        buses_below = {net: y + reach + position * bus_pitch for position, net in enumerate(reversed(below))}
        if below:
            y += reach * 2 + (len(below) - 1) * bus_pitch
        edge = row.above if flipped else row.below
        y = max(y, lowest + separation) if not below else y
        origin_y = y + edge
        if wells and index:
            # Wells of the rows below and above may sit on different source nets
            origin_y = max(origin_y, top + 2 * row.well_lift + k.rule("nwell.space"))
        top = origin_y + row.w
        y = origin_y + row.w + (row.below if flipped else row.above)
        buses_above = {net: y + reach + position * bus_pitch for position, net in enumerate(above)}
        if above:
            y += reach * 2 + (len(above) - 1) * bus_pitch
        channels.append((buses_below, buses_above))
        straps, heads, placed = draw_row(cell, row, islands, (0, origin_y), flipped, width, wells)
        array.placed += placed
        for strap in straps + heads:
            target = (buses_below, buses_above)[strap.channel][strap.net]
            if strap.channel:
                edge = origin_y + row.w + (row.below if flipped else row.above)
                cell.box("metal1", strap.x - row.strap // 2, edge, strap.x + row.strap // 2, target + reach)
            else:
                edge = origin_y - (row.above if flipped else row.below)
                cell.box("metal1", strap.x - row.strap // 2, target - reach, strap.x + row.strap // 2, edge)
            cut = k.rule("via1.size") // 2
            cell.box("via1", strap.x - cut, target - cut, strap.x + cut, target + cut)

    # Side columns join the buses of one net
    placed_buses = {}
    for below, above in channels:
        for net, centre in list(below.items()) + list(above.items()):
            placed_buses.setdefault(net, []).append(centre)
    metal = cell.bbox("metal1")
    column_pitch = max(row.strap + k.rule("metal1.space"), k.rule("via1.size") + k.rule("via1.space"))
    joined = [net for net, centres in placed_buses.items() if len(centres) > 1 or (net == body and array.strips)]

    # The body's column is the innermost, so that the tap strips between rows reach it without a crossing
    joined.sort(key=lambda net: net != body)
    column_x = {net: metal.left - strap_space(k) - row.strap // 2 - position * column_pitch
                for position, net in enumerate(joined)}
    cut = k.rule("via1.size") // 2
    for net, x in column_x.items():
        centres = placed_buses[net]
        ends = centres + ([strip.center().y for strip in array.strips] if net == body else [])
        cell.box("metal1", x - row.strap // 2, min(ends) - reach, x + row.strap // 2, max(ends) + reach)
        for centre in centres:
            cell.box("via1", x - cut, centre - cut, x + cut, centre + cut)
        if net == body:
            for strip in array.strips:
                cell.box("metal1", x - row.strap // 2, strip.bottom, strip.left, strip.top)

    left = min(list(column_x.values()) + [metal.left + row.strap // 2]) - cut - k.rule("metal2.via1_enclosure_end")
    right = metal.right - row.strap // 2 + cut + k.rule("metal2.via1_enclosure_end")
    for net, centres in placed_buses.items():
        array.buses[net] = [cell.box("metal2", left, centre - bus // 2, right, centre + bus // 2) for centre in centres]
    array.core = cell.bbox()
    return array


# ----------------------------------------------------------------------------
# Taps
# ----------------------------------------------------------------------------

def spread(kit, low, high, size, space):
    """Centres of as many cuts as fit between low and high, centred on the grid."""
    count = max(1, (high - low + space) // (size + space))
    used = count * size + (count - 1) * space
    start = kit.snap(low + (high - low - used) // 2)
    return [start + size // 2 + index * (size + space) for index in range(count)]


def tap_strip(cell, left, bottom, right, kind):
    """A straight contacted tap from left to right with its lower edge at bottom, in nm. Returns its box."""
    k = cell.kit
    contact = k.rule("contact.size")
    enclosure = k.rule("tap.contact_enclosure")
    width = contact + 2 * enclosure
    side = db.Box(left, bottom, right, bottom + width)
    implant = "implant_p" if kind == "ptap" else "implant_n"
    grow = k.rule("tap.implant_enclosure")
    cell.box("tap", side.left, side.bottom, side.right, side.top)
    if k.has(implant):
        cell.box(implant, side.left - grow, side.bottom - grow, side.right + grow, side.top + grow)
    if k.has("local"):
        cell.box("local", side.left, side.bottom, side.right, side.top)
    cell.box("metal1", side.left, side.bottom, side.right, side.top)
    y = side.center().y
    for x in spread(k, side.left + enclosure, side.right - enclosure, contact, k.rule("contact.space")):
        cell.box("contact", x - contact // 2, y - contact // 2, x + contact // 2, y + contact // 2)
    if k.has("local_cut"):
        cut = k.rule("local_cut.size")
        margin = (width - cut) // 2
        for x in spread(k, side.left + margin, side.right - margin, cut, k.rule("local_cut.space")):
            cell.box("local_cut", x - cut // 2, y - cut // 2, x + cut // 2, y + cut // 2)
    return side


def strap_space(kit):
    """Space between two Metal1 straps side by side, enough that vias on both keep their own space."""
    return max(kit.rule("metal1.space"), kit.rule("via1.space") - 2 * kit.rule("via1.metal1_enclosure"))


def far_from_taps(cell, device):
    """Device diffusion beyond the kit's latch-up distance from every tap contact of the other type, as a region.

    N diffusion lies outside the n-well and is tied by p taps; P diffusion lies in the n-well and is tied by n taps.
    """
    k = cell.kit
    reach = k.rule(f"latchup.{device.type}_active") - LATCHUP_MARGIN
    well = cell.region("nwell")
    other = {"n": "p", "p": "n"}[device.type]
    diffusion = cell.region("active") & implant(cell, device.type)
    taps = cell.region("tap") & implant(cell, other)
    if device.type == "n":
        diffusion, taps = diffusion - well, taps - well
    else:
        diffusion, taps = diffusion & well, taps & well
    taps -= cell.region("active") - cell.region("tap")
    contacts = cell.region("contact") & taps
    return diffusion - contacts.sized(reach)


def implant(cell, kind):
    """The region of n or p implant. A kit that draws no n implant has it wherever p implant is not."""
    if cell.kit.has(f"implant_{kind}"):
        return cell.region(f"implant_{kind}")
    everything = db.Region(cell.bbox().enlarged(1000, 1000))
    return everything - cell.region("implant_p")


def instances(array, kit, device, w, l, body):
    """Subcircuit instances: every finger that is not a dummy shorted on itself. A body of None is each source."""
    result = []
    counts = {}
    for item in array.placed:
        finger = item.finger
        if finger.dummy and item.drain == item.source == finger.gate:
            continue
        name = finger.group if not finger.dummy else "dummy"
        counts[name] = counts.get(name, 0) + 1
        item.instance = f"{name}_{counts[name]}"
        result.append(Instance(item.instance, item.drain, finger.gate, item.source, body or item.source,
                               device.model, w, l))
    return result
