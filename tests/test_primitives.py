# ----------------------------------------------------------------------------
# test_primitives.py  drawer, mirror and guard ring
# ----------------------------------------------------------------------------

import json

import klayout.db as db
import pytest

from onager import OnagerError, guard_ring, mirror, transistors
from onager.cell import Cell
from onager.device import LATCHUP_MARGIN, Array, Finger, Placed, far_from_taps, instances, walk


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


def test_walk_puts_the_source_outward_at_both_ends():
    # ABBAABBA on one source: the last A can't share the B's diffusion, so it starts on its drain
    nets = {"A": ("da", "ga", "s"), "B": ("db", "gb", "s")}
    dummy = [Finger("dummy", "s", "s", dummy=True)] * 2
    row = dummy + [Finger(letter, nets[letter][1], "s", nets[letter][0]) for letter in "ABBAABBA"] + dummy
    islands = walk(row)
    sides = [item for island in islands for item in island]
    assert [item[1:] for item in sides[:3]] == [("s", "s"), ("s", "s"), ("s", "da")]
    assert [item[1:] for item in sides[-3:]] == [("da", "s"), ("s", "s"), ("s", "s")]
    for finger, left, right in sides:
        assert {left, right} == ({finger.source, finger.drain} if not finger.dummy else {"s"})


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


@pytest.mark.parametrize("pattern", ["ABBA", "ABAB", "ABBAABBA", "AABB"])
@pytest.mark.parametrize("dummies", [1, 2])
def test_row_end_dummies_load_both_devices_alike(sky130, pattern, dummies):
    nets = {"A": ("da", "ga", "s"), "B": ("db", "gb", "s")}
    cell = transistors(sky130, "nfet_01v8", 1.0, 0.5, pattern, nets, dummies=dummies, ring="body")
    assert not [item for item in cell.instances if item.name.startswith("dummy")]
    records = cell.intent()["dummy_fingers"]
    assert len(records) == 2 * dummies
    assert all(record["instance"] is None and record["drain"] == record["gate"] == record["source"] == "s"
               for record in records)


def test_a_dummy_on_a_drain_stays_a_device(sky130):
    array = Array()
    array.placed = [Placed(Finger("A", "g", "s", "d"), "d", "s", 0, 0),
                    Placed(Finger("dummy", "s", "s", dummy=True), "d", "s", 500, 0),
                    Placed(Finger("dummy", "s", "s", dummy=True), "s", "s", 1000, 0)]
    device = sky130.device("nfet_01v8")
    kept = instances(array, sky130, device, 1.0, 0.5, "vss")
    assert [(item.name, item.drain, item.gate, item.source) for item in kept] == \
        [("A_1", "d", "g", "s"), ("dummy_1", "d", "s", "s")]
    assert [item.instance for item in array.placed] == ["A_1", "dummy_1", None]


def test_intent_lists_every_dummy_finger(sky130):
    cell = mirror(sky130, "nfet_01v8", ratio="1:2", w=1.0, l=0.5, fingers=2, dummies=2)
    records = cell.intent()["dummy_fingers"]
    assert len(records) == 2 * 2 * 2
    assert {record["instance"] for record in records} == {None}
    xs = sorted({record["x"] for record in records})
    assert len(xs) == 4


# ----------------------------------------------------------------------------
# Latch-up taps
# ----------------------------------------------------------------------------

def test_far_from_taps_by_hand(sky130):
    # One tap contact at the origin, 170 nm square; diffusion that reaches it ends 15 um less the margin away
    reach = 15000 - LATCHUP_MARGIN
    for offset, far in ((reach - 5, False), (reach + 5, True)):
        cell = Cell(sky130, "probe")
        cell.box("tap", -205, -205, 205, 205)
        cell.box("implant_p", -330, -330, 330, 330)
        cell.box("contact", -85, -85, 85, 85)
        cell.box("active", 85 + offset - 500, 0, 85 + offset, 500)
        cell.box("active", 0, 85 + 100, 500, 85 + 600)
        cell.box("implant_n", 0, 0, 85 + offset, 85 + 600)
        assert (not far_from_taps(cell, sky130.device("nfet_01v8")).is_empty()) == far


def test_far_from_taps_sees_only_tap_contacts_of_the_other_type(sky130):
    cell = Cell(sky130, "probe")
    cell.box("active", 0, 0, 10000, 500)
    cell.box("implant_n", -500, -500, 10500, 1500)
    cell.box("contact", 100, 100, 270, 270)
    cell.box("tap", 0, 800, 10000, 1210)
    cell.box("contact", 100, 920, 270, 1090)
    assert not far_from_taps(cell, sky130.device("nfet_01v8")).is_empty()
    cell.box("implant_p", -500, 700, 10500, 1400)
    assert far_from_taps(cell, sky130.device("nfet_01v8")).is_empty()


@pytest.mark.parametrize("dev", ["nfet_01v8", "pfet_01v8"])
@pytest.mark.parametrize("w, ring, strips", [(10.0, None, 2), (14.0, None, 3), (14.0, "body", 2), (2.0, None, 1)])
def test_wide_mirror_reaches_a_tap_everywhere(sky130, dev, w, ring, strips):
    cell = mirror(sky130, dev, ratio="3:5", w=w, l=1.0, fingers=4, rows=2, ring=ring)
    assert far_from_taps(cell, sky130.device(dev)).is_empty()
    assert cell.region("tap").merged().count() == strips


def test_finger_too_wide_for_any_tap(sky130, tmp_path):
    with pytest.raises(OnagerError) as error:
        mirror(sky130, "nfet_01v8", ratio="1:2", w=40.0, l=0.5, ring=None).write(tmp_path / "wide")
    message = str(error.value)
    assert message.startswith("w: 40.0 um puts diffusion of nfet_01v8 more than 15 um (LU.2)")
    assert list(tmp_path.iterdir()) == []
    widest = float(message.split("w <= ")[1].split()[0])
    for ring in (None, "body"):
        for rows in (1, 2):
            cell = mirror(sky130, "nfet_01v8", ratio="1:2", w=widest, l=0.5, rows=rows, ring=ring)
            assert far_from_taps(cell, sky130.device("nfet_01v8")).is_empty()
    with pytest.raises(OnagerError, match=r"^w: .* \(LU\.3\)"):
        mirror(sky130, "pfet_01v8", ratio="1:2", w=round(widest + 0.3, 3), l=0.5, ring=None)


# ----------------------------------------------------------------------------
# Device defaults
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("dev, kind, net", [("nfet_01v8", "ptap", "vss"), ("pfet_01v8", "ntap", "vdd"),
                                            ("pfet_01v8_hvt", "ntap", "vdd"), ("pfet_01v8_lvt", "ntap", "vdd")])
def test_default_ring_is_the_body_ring(sky130, dev, kind, net):
    cell = mirror(sky130, dev, w=1.0, l=0.5)
    assert [(ring["kind"], ring["net"]) for ring in cell.rings] == [(kind, net)]


def test_hvt_gates_lie_inside_the_threshold_layer(sky130):
    cell = mirror(sky130, "pfet_01v8_hvt", ratio="1:2", w=1.0, l=0.5, fingers=2)
    marker = cell.region("vt_high")
    assert not marker.is_empty() and cell.region("vt_low").is_empty()
    enclosure = sky130.rule("vt_high.gate_enclosure")
    for gate in gates(cell):
        assert marker.merged().covering(db.Region(gate.bbox().enlarged(enclosure, enclosure))).count() == 1
    assert {item.model for item in cell.instances} == {"sky130_fd_pr__pfet_01v8_hvt"}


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
    ("rows", dict(rows=2.0)),
    ("rows", dict(rows=True)),
    ("dummies", dict(dummies=-1)),
    ("dev", dict(dev="cap_mim_m3_1")),
    ("ring", dict(ring="nwell")),
    ("w", dict(w=float("nan"))),
    ("w", dict(w=float("inf"))),
    ("l", dict(l=100.005)),
    ("name", dict(name=3)),
    ("name", dict(name="bad name")),
    ("name", dict(name="")),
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


def test_length_just_at_and_above_the_largest_bin(sky130):
    assert mirror(sky130, "nfet_01v8", ratio="1:1", w=0.42, l=100.0, rows=1).instances
    with pytest.raises(OnagerError, match=r"^l: 100.005 um is above the largest gate length of nfet_01v8, 100 um"):
        mirror(sky130, "nfet_01v8", ratio="1:1", w=0.42, l=100.005, rows=1)


def test_width_just_at_and_below_minimum(sky130):
    assert mirror(sky130, "nfet_01v8", w=0.42, l=0.15).instances
    with pytest.raises(OnagerError, match=r"^w: 0.415 um is below"):
        mirror(sky130, "nfet_01v8", w=0.415, l=0.15)


def test_pattern_letters_must_match_the_devices(sky130, tmp_path):
    nets = {"A": ("da", "ga", "s"), "B": ("db", "gb", "s")}
    with pytest.raises(OnagerError, match=r"^pattern: 'ABCA' does not match the devices AB"):
        transistors(sky130, "nfet_01v8", 1.0, 0.5, "ABCA", nets).write(tmp_path / "bad")
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("nets, said", [
    ({"A": ("da", "ga"), "B": ("db", "gb", "s")}, "A maps to ('da', 'ga')"),
    ({"A": ("da", "ga", "s"), "B": "db"}, "B maps to 'db'"),
    ({"A": ("da", "ga", "s"), "B": ("db", "gb", "2s")}, "B maps to"),
    ({"a": ("da", "ga", "s")}, "'a' is not a device letter"),
    (["da", "ga", "s"], "is not a map of device letters"),
    ({}, "is not a map of device letters"),
])
def test_bad_row_nets(sky130, tmp_path, nets, said):
    with pytest.raises(OnagerError) as error:
        transistors(sky130, "nfet_01v8", 1.0, 0.5, "ABBA", nets).write(tmp_path / "bad")
    message = str(error.value)
    assert message.startswith("nets: ") and said in message and "give" in message and "\n" not in message
    assert list(tmp_path.iterdir()) == []


def test_write_into_missing_folder(sky130, tmp_path):
    cell = mirror(sky130, "nfet_01v8", w=1.0, l=1.0)
    with pytest.raises(OnagerError, match=r"^stem: folder .*absent does not exist; give "):
        cell.write(tmp_path / "absent" / "mirror")
    assert list(tmp_path.iterdir()) == []


def test_write_under_a_plain_file(sky130, tmp_path):
    (tmp_path / "plain").write_text("")
    cell = mirror(sky130, "nfet_01v8", w=1.0, l=1.0)
    with pytest.raises(OnagerError, match=r"^stem: .*plain is a file, not a folder; give "):
        cell.write(tmp_path / "plain" / "mirror")
    assert [path.name for path in tmp_path.iterdir()] == ["plain"]


@pytest.mark.parametrize("stem", [None, "", 3])
def test_write_a_garbled_stem(sky130, tmp_path, stem):
    cell = mirror(sky130, "nfet_01v8", w=1.0, l=1.0)
    with pytest.raises(OnagerError, match=r"^stem: "):
        cell.write(stem)


def test_write_where_one_view_is_a_folder(sky130, tmp_path):
    (tmp_path / "mirror.spice").mkdir()
    cell = mirror(sky130, "nfet_01v8", w=1.0, l=1.0)
    with pytest.raises(OnagerError, match=r"^stem: .*mirror.spice is a folder; give "):
        cell.write(tmp_path / "mirror")
    assert [path.name for path in tmp_path.iterdir()] == ["mirror.spice"]


def test_write_all_views_or_none(sky130, tmp_path, monkeypatch):
    import onager.cell

    cell = mirror(sky130, "nfet_01v8", w=1.0, l=1.0)
    replace, calls = onager.cell.os.replace, []

    def failing(source, target):
        calls.append(target)
        if len(calls) == 2:
            raise OSError(28, "No space left on device", str(target))
        replace(source, target)

    monkeypatch.setattr(onager.cell.os, "replace", failing)
    with pytest.raises(OnagerError, match=r"^stem: .*mirror.spice can't be written \(No space left on device\)"):
        cell.write(tmp_path / "mirror")
    assert list(tmp_path.iterdir()) == []

    monkeypatch.setattr(onager.cell.os, "replace", replace)
    cell.write(tmp_path / "mirror")
    assert sorted(path.name for path in tmp_path.iterdir()) == ["mirror.gds", "mirror.json", "mirror.spice"]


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
                                              (dict(net="1x"), "net"), (dict(name="a-b"), "name")])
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
