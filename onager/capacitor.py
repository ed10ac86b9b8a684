# ----------------------------------------------------------------------------
# capacitor.py  common-centroid MIM capacitor arrays
# ----------------------------------------------------------------------------

import math
import re
import string
from dataclasses import dataclass

import klayout.db as db

from .cell import Capacitor, Cell
from .device import spread
from .kit import OnagerError
from .pattern import centroid_order, parse_ratio
from .primitives import NAME, cell_name, size_name

DUMMY = "dummy"


# ----------------------------------------------------------------------------
# Kit look-ups
# ----------------------------------------------------------------------------

def enclosure(k, metal, via, end=False):
    """A metal's enclosure of a via, filed under the via or under the metal as the rule manual has it."""
    for key in (f"{via}.{metal}_enclosure", f"{metal}.{via}_enclosure"):
        if key in k.rules:
            value = k.rule(key)
            return max(value, k.optional(f"{key}_end")) if end else value
    raise KeyError(f"{k.name}: no enclosure of {via} by {metal}")


def metal_space(k, metal, width, run):
    """The space beside a line of the given width and parallel run, with the wide-line rules where they apply."""
    space = k.rule(f"{metal}.space")
    for grade in ("wide", "very_wide"):
        if f"{metal}.{grade}_width" in k.rules and width > k.rule(f"{metal}.{grade}_width") \
                and run > k.optional(f"{metal}.{grade}_run"):
            space = max(space, k.rule(f"{metal}.{grade}_space"))
    return space


@dataclass(frozen=True)
class Stack:
    plate: str
    cap: str
    cap_via: str
    top: str
    bus: str
    bus_via: str
    below_via: str
    below: str


def mim_device(k, dev):
    mims = sorted(name for name, entry in k.devices.items() if entry.type == "mim")
    if dev not in mims:
        raise OnagerError(f"dev: {dev!r} is not a MIM device of kit {k.name}; give {' or '.join(mims)}")
    return k.device(dev)


def check_plate(k, device, w, l):
    cap = Stack(**device.stack).cap
    for name, value, least in (("w", w, device.w_min), ("l", l, device.l_min)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise OnagerError(f"{name}: {value!r} is not a number; give the plate side in um, at least {least.value}")
        if value < least.value - 1e-9:
            raise OnagerError(f"{name}: {value} um is below the smallest plate side of {device.name}, "
                              f"{least.value} um ({least.name}); give {name} >= {least.value}")
        if not k.on_grid(value):
            raise OnagerError(f"{name}: {value} um is off the {k.grid / 1000:g} um grid of {k.name}; "
                              f"give a multiple of {k.grid / 1000:g}")
    area = w * l
    for key, bad, word in ((f"{cap}.area", lambda rule: area < rule.value - 1e-9, "below the least"),
                           (f"{cap}.area_max", lambda rule: area > rule.value + 1e-9, "above the largest")):
        rule = k.rules.get(key)
        if rule and bad(rule):
            raise OnagerError(f"w: {w} um by l = {l} um gives {area:g} um2, {word} unit area of {device.name}, "
                              f"{rule.value:g} um2 ({rule.name}); give w and l whose product is "
                              f"{'at least' if word == 'below the least' else 'at most'} {rule.value:g}")


# ----------------------------------------------------------------------------
# Common-centroid grid
# ----------------------------------------------------------------------------

def grid_shape(total):
    """Rows and columns of a full grid, as square as the count allows, never taller than wide."""
    rows = max(divisor for divisor in range(1, math.isqrt(total) + 1) if total % divisor == 0)
    return rows, total // rows


def grid_order(counts):
    """Capacitor index of every slot, rows from the bottom, each unit paired with the one turned about the centre.

    The mirrored order of centroid_order, filled row by row, puts slot (r, c) opposite slot (R-1-r, C-1-c),
    so each capacitor's units come in pairs about the centre, and the one odd count takes the centre slot.
    """
    rows, columns = grid_shape(sum(counts))
    order = centroid_order(counts)
    return [order[row * columns:(row + 1) * columns] for row in range(rows)]


# ----------------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------------

def lines(k, metal, low, high, count, run, floor):
    """Left and right edges of count lines at the floor width, spread evenly from low to high with equal gaps.

    A line of another net under or over a plate couples to it by area, so the lines stay as narrow as their
    vias allow and take the rest of the span as space.
    """
    space = metal_space(k, metal, floor, run)
    room = high - low - count * floor
    gap = k.down(room // (count - 1)) if count > 1 else space
    if room < 0 or gap < space:
        return None
    start = k.down(low + (room - (count - 1) * gap) // 2)
    return [(start + index * (floor + gap), start + index * (floor + gap) + floor) for index in range(count)]


def cuts(cell, layer, box, size, space):
    """An array of cuts centred in box."""
    half = size // 2
    for y in spread(cell.kit, box.bottom, box.top, size, space):
        for x in spread(cell.kit, box.left, box.right, size, space):
            cell.box(layer, x - half, y - half, x - half + size, y - half + size)


class Plan:
    """Sizes of one array in nm: the unit site, the plate gap, the lines and the buses."""

    def __init__(self, k, stack, w, l):
        s = self.stack = stack
        self.kit, self.w, self.l = k, k.nm(w), k.nm(l)

        # Unit: plate around the cap, with a row of vias down to the lines below along its lower edge
        self.enclosure = k.rule(f"{s.cap}.{s.plate}_enclosure")
        self.below_cut = k.rule(f"{s.below_via}.size")
        self.plate_cut = enclosure(k, s.plate, s.below_via, end=True)
        self.cut_inset = max(k.optional(f"{s.cap}.{s.below_via}_space"), self.enclosure)
        self.strip = self.cut_inset + self.below_cut + self.plate_cut
        plate_w, plate_l = self.w + 2 * self.enclosure, self.l + self.enclosure + self.strip
        side = min(plate_w, plate_l)

        # Between plates, and from a plate to other metal of its layer and to the bus vias on it
        self.gap = max(k.optional(f"{s.cap}.plate_space"), k.optional(f"{s.cap}.{s.plate}_space"),
                       k.optional(f"{s.cap}.unrelated_space"), metal_space(k, s.plate, side, side),
                       k.rule(f"{s.cap}.space") - 2 * self.enclosure,
                       k.optional(f"{s.cap}.{s.bus_via}_space") - self.enclosure)
        self.pitch_x = self.w + 2 * self.enclosure + self.gap
        self.pitch_y = self.l + self.enclosure + self.strip + self.gap

        # Vias on the cap up to the top lines, and from the buses up to the top lines
        self.cap_cut = k.rule(f"{s.cap_via}.size")
        self.cap_space = k.rule(f"{s.cap_via}.space")
        self.cap_inset = k.rule(f"{s.cap}.{s.cap_via}_enclosure")
        self.top_cap = enclosure(k, s.top, s.cap_via, end=True)
        self.bus_cut = k.rule(f"{s.bus_via}.size")
        self.bus_space = k.rule(f"{s.bus_via}.space")
        self.top_bus = enclosure(k, s.top, s.bus_via, end=True)
        self.bus_top = enclosure(k, s.bus, s.bus_via, end=True)
        self.below_space = k.rule(f"{s.below_via}.space")
        self.below_cut_enclosure = enclosure(k, s.below, s.below_via, end=True)

        self.top_floor = max(k.rule(f"{s.top}.width"), self.cap_cut + 2 * max(self.top_cap, self.cap_inset),
                             self.bus_cut + 2 * self.top_bus)
        self.below_floor = max(k.rule(f"{s.below}.width"), self.below_cut + 2 * self.below_cut_enclosure)

        # Buses of one width, wide enough for a row of either via, since the dummy lines land on both kinds
        self.bus_width = max(k.rule(f"{s.bus}.width"), self.bus_cut + 2 * self.bus_top,
                             self.below_cut + 2 * self.plate_cut)

    def span(self, metal):
        """Where the lines of one column may lie, from the cap's left edge, clear of the next column's lines
        and caps."""
        k, s = self.kit, self.stack
        beside = self.pitch_x - self.w
        inset = max(0, (metal_space(k, metal, self.w, self.l) - beside) / 2,
                    k.optional(f"{s.cap}.{metal}_space") - beside)
        return k.up(inset), self.w - k.up(inset)


# ----------------------------------------------------------------------------
# MIM array
# ----------------------------------------------------------------------------

def mim_array(k, dev, w, l, ratio="1:1", units=2, dummies=1, dummy_net="vss", ring=None, name=None):
    """Unit MIM capacitors in a common-centroid grid: capacitor i takes ratio[i] x units units of w by l um.

    A ring of dummy units of the same size surrounds the grid, both plates of each on dummy_net. Each
    column carries one top-plate line on the top metal and one bottom-plate line on the metal below for
    every capacitor and for the dummies, each as narrow as its vias allow and spread evenly across the
    unit, with vias only on that net's units. The top lines join buses above the array and the bottom lines
    buses below it, both on the plate metal.
    """
    device = mim_device(k, dev)
    stack = Stack(**device.stack)
    check_plate(k, device, w, l)
    counts = parse_ratio(ratio)
    if len(counts) > len(string.ascii_uppercase):
        raise OnagerError(f"ratio: {ratio!r} has too many capacitors; give at most 26 numbers")
    if isinstance(units, bool) or not isinstance(units, int) or units < 1:
        raise OnagerError(f"units: {units!r} is not a unit count; give a whole number of at least 1")
    if isinstance(dummies, bool) or dummies not in (0, 1):
        raise OnagerError(f"dummies: {dummies!r} is not a dummy ring count; give 1 for one ring of dummy units "
                          f"or 0 for none")
    letters = string.ascii_uppercase[:len(counts)]
    tops = [f"t{letter.lower()}" for letter in letters]
    bottoms = [f"b{letter.lower()}" for letter in letters]
    if not isinstance(dummy_net, str) or not re.fullmatch(NAME, dummy_net) or dummy_net in tops + bottoms:
        raise OnagerError(f"dummy_net: {dummy_net!r} is not a free net name; give letters, digits and '_', "
                          f"starting with a letter, other than the plate ports {' '.join(tops + bottoms)}")
    if ring is not None:
        raise OnagerError(f"ring: {ring!r} is not a ring of a MIM array, which has no diffusion to tie; give None")

    counts = [count * units for count in counts]
    odd = [letter for letter, count in zip(letters, counts) if count % 2]
    if len(odd) > 1:
        raise OnagerError(f"ratio: {ratio!r} with units={units} leaves {', '.join(odd)} with odd unit counts, "
                          f"and only one can take the centre; give an even units, or a ratio with at most one "
                          f"odd number")

    default = f"mim_{dev}_{'_'.join(str(count // units) for count in counts)}_w{size_name(w)}_l{size_name(l)}_u{units}"
    cell = Cell(k, cell_name(name, default))
    plan = Plan(k, stack, w, l)
    core = grid_order(counts)
    nets = list(range(len(counts))) + ([DUMMY] if dummies else [])
    grid = [[DUMMY] * (len(core[0]) + 2 * dummies) for _ in range(dummies)]
    grid = grid + [[DUMMY] * dummies + row + [DUMMY] * dummies for row in core] + [row[:] for row in grid]
    draw(cell, plan, device.model, grid, nets, tops, bottoms, dummy_net)

    cell.ports = tops + bottoms + ([dummy_net] if dummies else [])
    cell.groups = [{"name": letter, "device": device.name, "units": count, "w": w, "l": l,
                    "top": top, "bottom": bottom}
                   for letter, count, top, bottom in zip(letters, counts, tops, bottoms)]
    cell.centroids = [list(letters)]
    cell.dummies = dummies
    return cell


def draw(cell, plan, model, grid, nets, tops, bottoms, dummy_net):
    """Plates, caps, lines, vias, buses and pins of the whole grid, and the subcircuit of its units."""
    k, s = cell.kit, plan.stack
    rows, columns = len(grid), len(grid[0])
    top_nets = {net: tops[net] if net != DUMMY else dummy_net for net in nets}
    bottom_nets = {net: bottoms[net] if net != DUMMY else dummy_net for net in nets}

    # Buses outward from the array, with a dummy bus at both ends of the stack. Each bus of a pair then has
    # one dummy neighbour, and the two capacitors see the same side coupling to the dummy net.
    inner = [net for net in nets if net != DUMMY]
    order = [DUMMY] + inner + [DUMMY] if DUMMY in nets else inner
    width = (columns - 1) * plan.pitch_x + plan.w + 2 * plan.enclosure
    bus = plan.bus_width
    top_space = metal_space(k, s.bus, bus, width)

    # The dummy lines end on the inner lower dummy bus, and their end stays off the next bus
    below_space = max(top_space, plan.top_bus - plan.bus_top + k.grid)
    below_stack = len(order) * bus + (len(order) - 1) * below_space
    x0 = plan.enclosure
    y0 = below_stack + plan.gap + plan.strip
    height = (rows - 1) * plan.pitch_y + plan.l

    below_buses, top_buses = {}, {}
    for index, net in enumerate(order):
        bottom = below_stack - bus - index * (bus + below_space)
        below_buses.setdefault(net, []).append(db.Box(0, bottom, width, bottom + bus))
        bottom = y0 + height + plan.enclosure + plan.gap + index * (bus + top_space)
        top_buses.setdefault(net, []).append(db.Box(0, bottom, width, bottom + bus))
    for box in [box for boxes in list(below_buses.values()) + list(top_buses.values()) for box in boxes]:
        cell.box(s.bus, box.left, box.bottom, box.right, box.top)

    # Units, with the subcircuit instances in the order of the grid
    counts = {}
    cell.instances, cell.placed, dummy_units = [], [], []
    for row in range(rows):
        for column in range(columns):
            net = grid[row][column]
            x, y = x0 + column * plan.pitch_x, y0 + row * plan.pitch_y
            cell.box(s.cap, x, y, x + plan.w, y + plan.l)
            cell.box(s.plate, x - plan.enclosure, y - plan.strip, x + plan.w + plan.enclosure,
                     y + plan.l + plan.enclosure)
            centre = (x + plan.w // 2, y + plan.l // 2)
            if net == DUMMY:
                # Netgen drops a capacitor with both plates on one net, so the dummies stay out of the subcircuit
                dummy_units.append({"x": round(centre[0] / 1000, 3), "y": round(centre[1] / 1000, 3),
                                    "top": dummy_net, "bottom": dummy_net, "instance": None})
                continue
            group = string.ascii_uppercase[net]
            counts[group] = counts.get(group, 0) + 1
            cell.instances.append(Capacitor(f"{group}_{counts[group]}", top_nets[net], bottom_nets[net], model,
                                            plan.w / 1000, plan.l / 1000))
            cell.placed.append((group, *centre))

    # Lines of each column in the order of the buses, mirrored on the right half of the array. The dummy
    # lines at both ends keep every capacitor's line away from the next column, which would otherwise
    # couple the outer capacitors' bottom plates to the dummy net more than the inner ones.
    run = height + plan.strip + plan.enclosure
    for column in range(columns):
        column_nets = order if any(grid[row][column] != DUMMY for row in range(rows)) else [DUMMY]
        if column >= (columns + 1) // 2:
            column_nets = column_nets[::-1]
        x = x0 + column * plan.pitch_x
        top_edges = lines(k, s.top, x + plan.span(s.top)[0], x + plan.span(s.top)[1], len(column_nets), run,
                          plan.top_floor)
        below_edges = lines(k, s.below, x + plan.span(s.below)[0], x + plan.span(s.below)[1],
                            len(column_nets), run, plan.below_floor)
        if top_edges is None or below_edges is None:
            narrow(k, plan, len(column_nets))
        for net, (top_left, top_right), (below_left, below_right) in zip(column_nets, top_edges, below_edges):
            top_line(cell, plan, grid, column, net, top_left, top_right, top_buses, below_buses, y0)
            below_line(cell, plan, grid, column, net, below_left, below_right, below_buses, y0)

    # Pins on the buses, the dummy net on its inner upper bus
    for net in inner:
        cell.pin(top_nets[net], top_nets[net], s.bus, top_buses[net][0])
        cell.pin(bottom_nets[net], bottom_nets[net], s.bus, below_buses[net][0])
    if DUMMY in nets:
        cell.pin(dummy_net, dummy_net, s.bus, top_buses[DUMMY][0])
    cell.extra = {"dummy_units": dummy_units}


def narrow(k, plan, count):
    """Refuse a plate too narrow for a column's lines, with the least width that holds them."""
    s = plan.stack

    def least(sizes):
        need = 0
        for metal, floor in ((s.top, sizes.top_floor), (s.below, sizes.below_floor)):
            space = metal_space(k, metal, floor, sizes.l)
            need = max(need, count * floor + (count - 1) * space + 2 * sizes.span(metal)[0])
        return k.up(need)

    # The plate gap, and with it the room beside the outer lines, follows the plate's size
    width = least(plan)
    for _ in range(4):
        width = least(Plan(k, s, width / 1000, plan.l / 1000))
    names = ", ".join(k.rule_name(f"{metal}.{key}") for metal in (s.top, s.below) for key in ("width", "space"))
    raise OnagerError(f"w: {plan.w / 1000:g} um can't hold the {count} top-plate and bottom-plate lines of a "
                      f"column ({names}); give w >= {width / 1000:g}")


def top_line(cell, plan, grid, column, net, left, right, top_buses, below_buses, y0):
    """One top-plate line over a column, with vias on the caps of its net and onto its buses."""
    s = plan.stack
    cut = plan.bus_cut
    targets = top_buses[net]
    top = targets[-1].center().y + cut // 2 + plan.top_bus
    bottom = y0
    if net == DUMMY:
        # The dummy lines reach the inner lower dummy bus too, which joins the dummies' two plates
        targets = targets + below_buses[net][:1]
        bottom = below_buses[net][0].center().y - cut // 2 - plan.top_bus
    cell.box(s.top, left, bottom, right, top)

    x = plan.enclosure + column * plan.pitch_x
    for row in range(len(grid)):
        if grid[row][column] != net:
            continue
        y = y0 + row * plan.pitch_y
        box = db.Box(max(left + plan.top_cap, x + plan.cap_inset), y + plan.cap_inset,
                     min(right - plan.top_cap, x + plan.w - plan.cap_inset), y + plan.l - plan.cap_inset)
        cuts(cell, s.cap_via, box, plan.cap_cut, plan.cap_space)
    for target in targets:
        box = db.Box(left + plan.top_bus, target.bottom + plan.bus_top, right - plan.top_bus,
                     target.top - plan.bus_top)
        cuts(cell, s.bus_via, box, cut, plan.bus_space)


def below_line(cell, plan, grid, column, net, left, right, below_buses, y0):
    """One bottom-plate line under a column, with vias on the plates of its net and onto its buses."""
    s = plan.stack
    cut = plan.below_cut
    bottom = below_buses[net][-1].center().y - cut // 2 - plan.below_cut_enclosure
    top = y0 + (len(grid) - 1) * plan.pitch_y + plan.l + plan.enclosure
    cell.box(s.below, left, bottom, right, top)

    margin = max(plan.below_cut_enclosure, plan.plate_cut)
    for row in range(len(grid)):
        if grid[row][column] != net:
            continue
        y = y0 + row * plan.pitch_y - plan.cut_inset - cut
        cuts(cell, s.below_via, db.Box(left + margin, y, right - margin, y + cut), cut, plan.below_space)
    for bus in below_buses[net]:
        box = db.Box(left + margin, bus.bottom + plan.plate_cut, right - margin, bus.top - plan.plate_cut)
        cuts(cell, s.below_via, box, cut, plan.below_space)
