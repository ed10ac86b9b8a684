# ----------------------------------------------------------------------------
# test_check.py  centroid and ring checkers on drawn layouts
# ----------------------------------------------------------------------------

import json
import re

import klayout.db as db
import pytest

import onager.check
from onager import Kit, diff_pair, mirror, transistors
from onager.check import CheckError, check_centroid, check_rings, worst_offset
from onager.cli import main

NETS = {"A": ("da", "ga", "s"), "B": ("db", "gb", "s"), "C": ("dc", "gc", "s"), "D": ("dd", "gd", "s")}


def write(cell, folder):
    cell.write(folder / cell.name)
    return folder / f"{cell.name}.gds", folder / f"{cell.name}.json"


def figures(lines, kind):
    """Group name to (x, y) in um, or matched set to (dx, dy), from the checker's lines."""
    found = {}
    for line in lines:
        words = line.split()
        if words[0] == kind == "centroid":
            found[words[2]] = (float(words[4]), float(words[6]))
        elif words[0] == kind == "matched":
            found[words[2]] = (float(words[4]), float(words[6]))
    return found


def probe(kit, folder, places, centroids, name="probe"):
    """A layout of single fingers, each a drawn one-finger row moved to (x, y) nm, with its intent.

    places lists (letter, x, y); fingers of one letter share their net names.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    letters = []
    for letter, x, y in places:
        finger = transistors(kit, "nfet_01v8", 1.0, 0.5, letter, {letter: NETS[letter]}, dummies=0, ring=None,
                             name=f"finger_{letter}")
        copy = layout.create_cell(f"{finger.name}_{len(letters)}")
        copy.copy_tree(finger.top)
        top.insert(db.CellInstArray(copy.cell_index(), db.Trans(x, y)))
        letters.append(letter)
    top.flatten(True)
    layout.write(str(folder / f"{name}.gds"))
    groups = [{"name": letter, "device": "nfet_01v8", "fingers": letters.count(letter), "w": 1.0, "l": 0.5,
               "drain": NETS[letter][0], "gate": NETS[letter][1], "source": NETS[letter][2]}
              for letter in dict.fromkeys(letters)]
    intent = {"cell": name, "kit": kit.name, "ports": [], "pins": [], "groups": groups, "centroids": centroids,
              "rings": [], "dummies": 0}
    (folder / f"{name}.json").write_text(json.dumps(intent))
    return folder / f"{name}.gds", folder / f"{name}.json"


# ----------------------------------------------------------------------------
# Centroids
# ----------------------------------------------------------------------------

def test_centroid_by_hand(sky130, tmp_path):
    # Row AB on one source, no dummies. A's island runs from x = 0: an end of max(poly.7 0.25,
    # licon.11 0.055 + licon.1 0.17 + licon.5c 0.06) = 0.285 um, then the 0.5 um gate, so A's centre is at
    # 0.285 + 0.25 = 0.535 um. The island ends at 1.07 um, B's starts 0.27 um later (difftap.3), and B's
    # centre is at 1.34 + 0.535 = 1.875 um. Both sit on one row, so their y agree.
    cell = transistors(sky130, "nfet_01v8", 1.0, 0.5, "AB", {"A": NETS["A"], "B": NETS["B"]}, dummies=0)
    found = figures(check_centroid(*write(cell, tmp_path)), "centroid")
    assert found["A"][0] == pytest.approx(0.535, abs=1e-4)
    assert found["B"][0] == pytest.approx(1.875, abs=1e-4)
    assert found["A"][1] == found["B"][1]


@pytest.mark.parametrize("cell", ["pair", "quad", "mirror"])
def test_drawn_matched_cells_pass(sky130, sg13g2, tmp_path, cell):
    for kit, device in ((sky130, "pfet_01v8_lvt"), (sg13g2, "sg13_lv_pmos")):
        if cell == "pair":
            drawn = diff_pair(kit, device, w=2.0, fingers=8)
        elif cell == "quad":
            drawn = diff_pair(kit, device, w=2.0, fingers=8, split=True, followers=2, bulk="source")
        else:
            drawn = mirror(kit, device, ratio="1:2:2", w=1.0, l=0.5, fingers=2)
        lines = check_centroid(*write(drawn, tmp_path))
        assert all(dx == 0 and dy == 0 for dx, dy in figures(lines, "matched").values())
        assert any(line.startswith("dummies") for line in lines)


def test_long_gates_are_read(sky130, sg13g2, tmp_path):
    # Gates longer than wide, as in the OTA's bias chains, lie wider than tall
    for kit, device in ((sky130, "nfet_01v8"), (sg13g2, "sg13_lv_nmos")):
        drawn = mirror(kit, device, ratio="1:2", w=1.0, l=4.0, fingers=1)
        lines = check_centroid(*write(drawn, tmp_path))
        assert figures(lines, "matched") and all(dx == 0 and dy == 0 for dx, dy in figures(lines, "matched").values())
        rings = check_rings(*write(drawn, tmp_path))
        assert rings


@pytest.mark.parametrize("shift, passes", [(20, True), (22, False)])
@pytest.mark.parametrize("axis", ["x", "y"])
def test_centroid_just_past_the_limit(sky130, tmp_path, axis, shift, passes):
    # A at x = -D and +D, B at y = -D and +D: both centroids at the origin. Moving one B finger by
    # 2 d moves B's centroid by d, so 20 nm gives 10 nm (at the limit) and 22 nm gives 11 nm.
    far = 12000
    moved = (shift, far) if axis == "x" else (0, far + shift)
    places = [("A", -far, 0), ("A", far, 0), ("B", 0, -far), ("B", *moved)]
    files = probe(sky130, tmp_path, places, [["A", "B"]])
    if passes:
        (offset,) = figures(check_centroid(*files), "matched").values()
        assert max(offset) == pytest.approx(0.010, abs=1e-6)
    else:
        with pytest.raises(CheckError, match=rf"centroids of A and B differ by 0.0110 um in {axis}, more than"):
            check_centroid(*files)


@pytest.mark.parametrize("order", [[["A", "B"], ["C", "D"]], [["C", "D"], ["A", "B"]]])
def test_worst_matched_set_is_reported(sky130, tmp_path, order):
    # A/B differ by 15 nm and C/D by 25 nm in x; either order reports C and D
    far = 12000
    places = [("A", -far, 0), ("A", far, 0), ("B", 0, -far), ("B", 30, far),
              ("C", -far, 3 * far), ("C", far, 3 * far), ("D", 0, 2 * far), ("D", 50, 4 * far)]
    files = probe(sky130, tmp_path, places, order)
    with pytest.raises(CheckError, match=r"centroids of C and D differ by 0.0250 um in x") as error:
        check_centroid(*files)
    assert len(error.value.lines) == 4 + 2


@pytest.mark.parametrize("names", [["A", "B", "C"], ["C", "B", "A"]])
def test_worst_pair_within_a_set(names):
    places = {"A": (0.0, 0.0), "B": (4.0, 0.0), "C": (0.0, -9.0)}
    dx, dy, first, second = worst_offset({name: places[name] for name in names})
    assert (dx, dy) == (4.0, 9.0)
    assert {first, second} == {"B", "C"}


def test_missing_row_end_dummy(sky130, tmp_path):
    cell = transistors(sky130, "nfet_01v8", 1.0, 0.5, "ABBA", {"A": NETS["A"], "B": NETS["B"]}, dummies=0)
    gds, intent = write(cell, tmp_path)
    data = json.loads(intent.read_text())
    data["dummies"] = 1
    intent.write_text(json.dumps(data))
    with pytest.raises(CheckError, match=r"row 1 ends on the left with a finger of A, not a dummy"):
        check_centroid(gds, intent)


def test_group_the_layout_lacks(sky130, tmp_path):
    gds, intent = write(mirror(sky130, "nfet_01v8", ratio="1:2", w=1.0), tmp_path)
    data = json.loads(intent.read_text())
    data["groups"].append(dict(data["groups"][0], name="out9", drain="out9"))
    data["rings"][0]["encloses"].append("out9")
    intent.write_text(json.dumps(data))
    for checker in (check_centroid, check_rings):
        with pytest.raises(CheckError, match=r"out9"):
            checker(gds, intent)


def test_finger_count_against_the_intent(sky130, tmp_path):
    gds, intent = write(mirror(sky130, "nfet_01v8", ratio="1:2", w=1.0), tmp_path)
    data = json.loads(intent.read_text())
    data["groups"][0]["fingers"] += 1
    intent.write_text(json.dumps(data))
    with pytest.raises(CheckError, match=r"group ref has 2 fingers in the layout, 3 in the intent"):
        check_centroid(gds, intent)


# ----------------------------------------------------------------------------
# Rings
# ----------------------------------------------------------------------------

def replace_layer(gds, layer, region):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    index = layout.layer(*layer)
    top.shapes(index).clear()
    top.shapes(index).insert(region)
    layout.write(str(gds))


def test_ring_passes_and_reports(sky130, tmp_path):
    lines = check_rings(*write(mirror(sky130, "nfet_01v8", ratio="1:2", w=1.0), tmp_path))
    (line,) = lines
    assert re.match(r"ring +mirror_\S+ ptap vss loop 1 hole 1 outer [\d.]+ x [\d.]+ um hole .* gates 6 of 6 inside",
                    line)


@pytest.mark.parametrize("side", ["bottom", "left"])
def test_ring_with_a_one_grid_gap(sky130, tmp_path, side):
    cell = mirror(sky130, "nfet_01v8", ratio="1:2", w=1.0)
    gds, intent = write(cell, tmp_path)
    left, bottom, right, top = (round(value * 1000) for value in cell.rings[0]["box"])
    middle_x, middle_y = (left + right) // 2, (bottom + top) // 2
    slot = db.Box(middle_x, bottom - 100, middle_x + 5, bottom + 1000) if side == "bottom" else \
        db.Box(left - 100, middle_y, left + 1000, middle_y + 5)
    tap = cell.region("tap") - db.Region(slot)
    replace_layer(gds, sky130.layer("tap"), tap)
    with pytest.raises(CheckError, match=r"ptap ring on vss is no closed loop of ptap diffusion"):
        check_rings(gds, intent)


def test_ring_hole_misses_a_gate(sky130, tmp_path):
    # A second reference finger drawn outside the ring, on the same nets
    cell = mirror(sky130, "nfet_01v8", ratio="1:2", w=1.0, name="outside")
    extra = transistors(sky130, "nfet_01v8", 1.0, 1.0, "A", {"A": ("ref", "ref", "vss")}, dummies=0)
    box = cell.top.bbox()
    for layer in extra.layout.layer_indexes():
        info = extra.layout.get_info(layer)
        target = cell.layout.layer(info.layer, info.datatype)
        for shape in extra.top.shapes(layer).each():
            cell.top.shapes(target).insert(shape, db.Trans(box.right + 2000, 0))
    gds, intent = write(cell, tmp_path)
    with pytest.raises(CheckError, match=r"leaves 1 of 7 gates of ref, out1 outside its hole"):
        check_rings(gds, intent)


def test_ring_of_the_intent_not_drawn(sky130, tmp_path):
    cell = mirror(sky130, "nfet_01v8", ratio="1:2", w=1.0)
    gds, intent = write(cell, tmp_path)
    replace_layer(gds, sky130.layer("tap"), db.Region())
    with pytest.raises(CheckError, match=r"no closed loop"):
        check_rings(gds, intent)


def test_cell_without_rings(sky130, tmp_path):
    cell = mirror(sky130, "nfet_01v8", ratio="1:2", w=1.0, ring=None)
    assert check_rings(*write(cell, tmp_path)) == [f"rings    {cell.name} none in the intent"]


# ----------------------------------------------------------------------------
# Inputs that can't be measured
# ----------------------------------------------------------------------------

@pytest.fixture
def drawn(sky130, tmp_path):
    return write(mirror(sky130, "nfet_01v8", ratio="1:2", w=1.0), tmp_path)


def garble(path, text):
    if isinstance(text, bytes):
        path.write_bytes(text)
    else:
        path.write_text(text)


BAD = [
    ("gds", None, r"is missing"),
    ("gds", b"", r"is empty"),
    ("gds", b"\x00\x06\x00\x02garbage that is no stream", r"is not a readable layout"),
    ("intent", None, r"is missing"),
    ("intent", "", r"is empty"),
    ("intent", "{ not json", r"is not JSON"),
    ("intent", "[1, 2]", r"holds no cell intent"),
    ("intent", '{"cell": "x"}', r"has no kit of type str"),
]


@pytest.mark.parametrize("which, content, said", BAD, ids=[f"{which}-{index}" for index, (which, _, _) in
                                                           enumerate(BAD)])
@pytest.mark.parametrize("checker", [check_centroid, check_rings])
def test_bad_input_fails(drawn, checker, which, content, said):
    gds, intent = drawn
    path = gds if which == "gds" else intent
    if content is None:
        path.unlink()
    else:
        garble(path, content)
    with pytest.raises(CheckError, match=said):
        checker(gds, intent)


@pytest.mark.parametrize("change, said", [
    (dict(kit="nokit"), r"kit: unknown kit 'nokit'"),
    (dict(cell="other"), r"holds cell mirror_\S+, but .* is the intent of other"),
    (dict(groups=[{"name": "ref"}]), r"a group without name, drain, gate and source"),
    (dict(centroids=[["ref", "nothing"]]), r"names nothing, which is no group"),
])
def test_bad_intent_fails(drawn, change, said):
    gds, intent = drawn
    data = json.loads(intent.read_text()) | change
    intent.write_text(json.dumps(data))
    with pytest.raises(CheckError, match=said):
        check_centroid(gds, intent)


def test_kit_without_a_device_layer(drawn, monkeypatch):
    class Trimmed(Kit):
        def has(self, layer):
            return layer != "poly" and super().has(layer)

    monkeypatch.setattr(onager.check, "Kit", Trimmed)
    with pytest.raises(CheckError, match=r"kit sky130 has no poly layer"):
        check_centroid(*drawn)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_check_command(drawn, capsys):
    gds, intent = drawn
    assert main(["check", "centroid", str(gds), str(intent)]) == 0
    out, err = capsys.readouterr()
    assert err == "" and out.startswith("centroid ")
    assert main(["check", "rings", str(gds), str(intent)]) == 0
    capsys.readouterr()

    gds.unlink()
    assert main(["check", "rings", str(gds), str(intent)]) == 1
    out, err = capsys.readouterr()
    assert out == "" and err.count("\n") == 1 and err.startswith("onager: rings: ") and "is missing" in err
