# ----------------------------------------------------------------------------
# test_primitives.py  drawer, mirror and guard ring
# ----------------------------------------------------------------------------

import json

import klayout.db as db
import pytest

from onager import OnagerError, guard_ring, mirror, transistors
from onager.device import Finger, walk


def gates(cell):
    """Transistor gates measured from the layout: poly over diffusion, merged."""
    kit = cell.kit
    poly = db.Region(cell.top.begin_shapes_rec(cell.index("poly")))
    active = db.Region(cell.top.begin_shapes_rec(cell.index("active")))
    return list((poly & active).merged().each())


# ----------------------------------------------------------------------------
# Diffusion walk
# ----------------------------------------------------------------------------

def test_walk_shares_sources_and_drains():
    fingers = [Finger("A", "g", "s", "d"), Finger("A", "g", "s", "d")]
    (island,) = walk(fingers)
    assert [(left, right) for _, left, right in island] == [("s", "d"), ("d", "s")]


def test_walk_breaks_between_unlike_drains():
    # ABAB with a common source: the second finger can't share A's drain
    fingers = [Finger("A", "ga", "s", "da"), Finger("B", "gb", "s", "db"),
               Finger("A", "ga", "s", "da"), Finger("B", "gb", "s", "db")]
    islands = walk(fingers)
    assert len(islands) == 4
    for island in islands:
        for finger, left, right in island:
            assert {left, right} == {finger.source, finger.drain}


def test_walk_turns_the_last_island_so_the_dummy_is_shorted():
    row = [Finger("dummy", "s", "s", dummy=True), Finger("A", "g", "s", "da"),
           Finger("B", "g", "s", "db"), Finger("dummy", "s", "s", dummy=True)]
    islands = walk(row)
    first, last = islands[0], islands[-1]
    assert first[0][1:] == ("s", "s")
    assert last[-1][1:] == ("s", "s")
    assert last[0][1:] == ("db", "s")


# ----------------------------------------------------------------------------
# Mirror
# ----------------------------------------------------------------------------

def test_mirror_widths_by_hand(sky130):
    # 1:4:4, two fingers per unit, two rows, w = 2 um: the reference has 1 x 2 x 2 = 4 fingers of 2 um,
    # 8 um in all, and each output 4 x 2 x 2 = 16 fingers, 32 um.
    cell = mirror(sky130, "nfet_01v8", ratio="1:4:4", w=2.0, l=1.0, fingers=2, ring="ptap")
    widths = {}
    for item in cell.instances:
        widths[item.drain] = widths.get(item.drain, 0) + item.w
        assert item.l == 1.0 and item.gate == "ref" and item.source == "vss" and item.body == "vss"
    assert widths == {"ref": 8.0, "out1": 32.0, "out2": 32.0}

    # Measured from the layout: 2 rows of (9 units x 2 fingers + 2 dummies), each gate 1.0 x 2.0 um
    measured = gates(cell)
    assert len(measured) == 40
    assert {(box.bbox().width(), box.bbox().height()) for box in measured} == {(1000, 2000)}


def test_mirror_subcircuit_text(sky130):
    cell = mirror(sky130, "pfet_01v8_lvt", ratio="1:2:2", w=1.0, l=0.5, fingers=1, ring="ntap", name="mp")
    lines = cell.spice().splitlines()
    assert lines[1] == ".subckt mp ref out1 out2 vdd"
    assert lines[-1] == ".ends"
    devices = [line for line in lines if line.startswith("X")]
    assert len(devices) == 10
    assert devices[0].split()[1:] == ["out1", "ref", "vdd", "vdd", "sky130_fd_pr__pfet_01v8_lvt", "w=1", "l=0.5"]
    assert not any(" m=" in line for line in lines)


def test_mirror_pins_and_intent(sky130, tmp_path):
    cell = mirror(sky130, "nfet_01v8", ratio="1:4:4", w=1.0, l=1.0, fingers=1, ring="ptap", name="mn")
    cell.write(tmp_path / "mn")
    intent = json.loads((tmp_path / "mn.json").read_text())
    assert intent["ports"] == ["ref", "out1", "out2", "vss"]
    assert {pin["name"] for pin in intent["pins"]} == {"ref", "out1", "out2", "vss"}
    for pin in intent["pins"]:
        assert pin["net"] == pin["name"] and pin["layer"] == "metal2"
        left, bottom, right, top = pin["box"]
        assert right > left and top > bottom
    assert intent["centroids"] == [["ref", "out1", "out2"]]
    assert intent["rings"][0]["kind"] == "ptap" and intent["rings"][0]["net"] == "vss"
    assert intent["rings"][0]["encloses"] == ["ref", "out1", "out2"]
    assert {group["name"]: group["fingers"] for group in intent["groups"]} == {"ref": 2, "out1": 8, "out2": 8}

    # The label of each pin lies on its pin box in the GDS
    layout = db.Layout()
    layout.read(str(tmp_path / "mn.gds"))
    texts = {shape.text.string: shape.text for shape in layout.top_cell().shapes(layout.layer(69, 5)).each()}
    for pin in intent["pins"]:
        box = db.DBox(*pin["box"])
        assert box.contains(texts[pin["name"]].to_dtype(0.001).position())


def test_every_shape_is_on_the_grid(sky130):
    cell = mirror(sky130, "pfet_01v8_lvt", ratio="1:2:2", w=0.42, l=0.35, fingers=3, ring="ntap")
    for layer in cell.layout.layer_indexes():
        for shape in cell.top.shapes(layer).each():
            box = shape.bbox()
            assert all(value % 5 == 0 for value in (box.left, box.bottom, box.right, box.top))


def test_mirror_dummies_are_shorted_for_odd_fingers(sky130):
    cell = mirror(sky130, "nfet_01v8", ratio="1:4:4", w=1.0, l=1.0, fingers=3, ring="ptap")
    assert len(cell.instances) == 2 * 9 * 3
    assert len(gates(cell)) == 2 * (9 * 3 + 2)


# ----------------------------------------------------------------------------
# Bad arguments: one line naming the argument, and no file
# ----------------------------------------------------------------------------

BAD = [
    ("dev", dict(dev="sg13_lv_nmos")),
    ("w", dict(w=0.41)),
    ("w", dict(w="wide")),
    ("l", dict(l=0.14)),
    ("l", dict(l=1.002)),
    ("w", dict(w=2.0001)),
    ("ratio", dict(ratio="1:2.5")),
    ("ratio", dict(ratio="1:x")),
    ("ring", dict(ring="ntap")),
    ("fingers", dict(fingers=0)),
    ("rows", dict(rows=3)),
    ("dummies", dict(dummies=-1)),
]


@pytest.mark.parametrize("argument, change", BAD, ids=[f"{name}-{index}" for index, (name, _) in enumerate(BAD)])
def test_bad_mirror_argument(sky130, tmp_path, argument, change):
    arguments = dict(dev="nfet_01v8", ratio="1:4:4", w=1.0, l=1.0, ring="ptap") | change
    with pytest.raises(OnagerError) as error:
        mirror(sky130, **arguments).write(tmp_path / "bad")
    message = str(error.value)
    assert message.startswith(f"{argument}: ")
    assert "\n" not in message
    assert "give" in message
    assert list(tmp_path.iterdir()) == []


def test_pfet_lvt_length_limit(sky130):
    with pytest.raises(OnagerError, match=r"^l: 0.3 um is below the minimum gate length of pfet_01v8_lvt, 0.35 um \(poly.1b\)"):
        mirror(sky130, "pfet_01v8_lvt", ring="ntap", l=0.3)
    assert mirror(sky130, "pfet_01v8_lvt", ring="ntap", l=0.35, w=0.42).instances


def test_width_just_at_and_below_minimum(sky130):
    assert mirror(sky130, "nfet_01v8", w=0.42, l=0.15).instances
    with pytest.raises(OnagerError, match=r"^w: 0.415 um is below"):
        mirror(sky130, "nfet_01v8", w=0.415, l=0.15)


def test_pattern_letters_must_match_the_devices(sky130, tmp_path):
    nets = {"A": ("da", "ga", "s"), "B": ("db", "gb", "s")}
    with pytest.raises(OnagerError, match=r"^pattern: 'ABCA' does not match the devices AB"):
        transistors(sky130, "nfet_01v8", 1.0, 0.5, "ABCA", nets).write(tmp_path / "bad")
    assert list(tmp_path.iterdir()) == []


def test_write_into_missing_folder(sky130, tmp_path):
    cell = mirror(sky130, "nfet_01v8", w=1.0, l=1.0)
    with pytest.raises(FileNotFoundError):
        cell.write(tmp_path / "absent" / "mirror")
    assert list(tmp_path.iterdir()) == []


# ----------------------------------------------------------------------------
# Transistor row and guard ring
# ----------------------------------------------------------------------------

def test_row_abab_breaks_the_diffusion(sky130):
    nets = {"A": ("da", "ga", "s"), "B": ("db", "gb", "s")}
    cell = transistors(sky130, "nfet_01v8", 1.0, 0.5, "ABAB", nets, dummies=1)
    active = db.Region(cell.top.begin_shapes_rec(cell.index("active"))).merged()
    assert active.count() == 4
    drains = {(item.drain, item.gate) for item in cell.instances}
    assert drains == {("da", "ga"), ("db", "gb")}


def test_guard_ring_is_one_closed_loop(sky130):
    cell = guard_ring(sky130, (0, 0, 5.0, 3.0), kind="ptap", net="vss")
    tap = db.Region(cell.top.begin_shapes_rec(cell.index("tap"))).merged()
    assert tap.count() == 1
    assert tap.holes().count() == 1 if hasattr(tap, "holes") else True
    (loop,) = list(tap.each())
    assert loop.holes() == 1
    assert loop.bbox() == db.Box(-410, -410, 5410, 3410)


@pytest.mark.parametrize("change, argument", [(dict(kind="nwell"), "kind"), (dict(box=(0, 0, 1)), "box"),
                                              (dict(box=(1, 1, 0, 2)), "box"), (dict(box=(0, 0, 1.001, 1)), "box"),
                                              (dict(net="1x"), "net")])
def test_bad_guard_ring_argument(sky130, change, argument):
    arguments = dict(box=(0, 0, 2, 2), kind="ptap", net="vss") | change
    with pytest.raises(OnagerError, match=rf"^{argument}: "):
        guard_ring(sky130, **arguments)


@pytest.mark.parametrize("w", [0.42, 0.425, 1.005, 3.0])
@pytest.mark.parametrize("l", [0.15, 0.155, 0.345, 0.505, 2.005])
def test_odd_sizes_stay_on_the_grid(sky130, w, l):
    cell = mirror(sky130, "nfet_01v8", ratio="1:2", w=w, l=l, fingers=2)
    assert len(gates(cell)) == 2 * (3 * 2 + 2)
    for layer in cell.layout.layer_indexes():
        for shape in cell.top.shapes(layer).each():
            box = shape.bbox()
            assert all(value % 5 == 0 for value in (box.left, box.bottom, box.right, box.top))
