# ----------------------------------------------------------------------------
# test_capacitor.py  MIM arrays, their centroids and their capacitance
# ----------------------------------------------------------------------------

import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

import onager.capacitor
from onager import Kit, OnagerError, mim_array
from onager.capacitor import Plan, Stack, enclosure, grid_order, metal_space
from onager.check import CheckError, check_centroid, check_rings
from onager.testcells import MIMS

ROOT = Path(__file__).resolve().parent.parent
DEVICES = {"sky130": "cap_mim_m3_1", "sg13g2": "cap_cmim"}


@pytest.fixture(params=["sky130", "sg13g2"])
def kit(request):
    return request.getfixturevalue(request.param), DEVICES[request.param]


def region(cell, layer):
    return db.Region(cell.top.begin_shapes_rec(cell.index(layer))).merged()


def centroids(lines):
    """Group name to (x, y) in um from the centroid checker's lines."""
    return {words[2]: (float(words[4]), float(words[6])) for words in map(str.split, lines)
            if words[0] == "centroid"}


# ----------------------------------------------------------------------------
# Common-centroid order
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("counts", [[2, 2], [4, 4], [2, 4], [2, 8], [1, 2], [4, 8], [2, 2, 4], [3, 6], [6, 10]])
def test_grid_pairs_every_unit_about_the_centre(counts):
    grid = grid_order(counts)
    rows, columns = len(grid), len(grid[0])
    assert rows <= columns and rows * columns == sum(counts)
    for row in range(rows):
        for column in range(columns):
            assert grid[row][column] == grid[rows - 1 - row][columns - 1 - column]
    assert [sum(row.count(index) for row in grid) for index in range(len(counts))] == counts


def test_pair_of_four_is_a_checkerboard():
    assert grid_order([4, 4]) == [[0, 1, 0, 1], [1, 0, 1, 0]]


# ----------------------------------------------------------------------------
# Drawn arrays
# ----------------------------------------------------------------------------

SIZES = {"sky130": 5.0, "sg13g2": 16.0}
ARRAYS = [("1:1", 4, 1), ("1:2", 2, 1), ("1:4", 2, 1), ("1:2", 1, 1), ("1:1:2", 2, 1), ("1:1", 2, 0)]


@pytest.mark.parametrize("ratio, units, dummies", ARRAYS)
def test_drawn_units_share_one_centroid(kit, tmp_path, ratio, units, dummies):
    k, dev = kit
    side = SIZES["sky130" if k.name == "sky130" else "sg13g2"]
    cell = mim_array(k, dev, side, side, ratio=ratio, units=units, dummies=dummies, name="array")
    cell.write(tmp_path / "array")
    lines = check_centroid(tmp_path / "array.gds", tmp_path / "array.json")
    found = centroids(lines)
    assert sorted(found) == [group["name"] for group in cell.groups]
    assert len(set(found.values())) == 1
    counts = [int(part) * units for part in ratio.split(":")]
    assert [group["units"] for group in cell.groups] == counts
    assert check_rings(tmp_path / "array.gds", tmp_path / "array.json") == ["rings    array none in the intent"]


def test_checker_finds_an_array_off_its_centre(kit, tmp_path, monkeypatch):
    k, dev = kit
    # Units in row order AABB/AABB: each capacitor's pairs no longer turn onto each other
    monkeypatch.setattr(onager.capacitor, "grid_order", lambda counts: [[0, 0, 1, 1], [0, 0, 1, 1]])
    cell = mim_array(k, dev, 12.0, 12.0, units=4, name="skewed")
    cell.write(tmp_path / "skewed")
    with pytest.raises(CheckError, match=r"^skewed: centroids of A and B differ by .* in x"):
        check_centroid(tmp_path / "skewed.gds", tmp_path / "skewed.json")


def test_checker_finds_a_capacitor_unit_in_the_dummy_ring(kit, tmp_path):
    k, dev = kit
    cell = mim_array(k, dev, 12.0, 12.0, units=2, name="ring")
    cell.write(tmp_path / "ring")
    intent = json.loads((tmp_path / "ring.json").read_text())
    # A takes the dummy net's plates, so the twelve units of the ring count as A's
    intent["groups"][0] |= {"top": intent["ports"][-1], "bottom": intent["ports"][-1], "units": 12}
    (tmp_path / "ring.json").write_text(json.dumps(intent))
    with pytest.raises(CheckError, match=r"^ring: the bottom row holds a unit of A, not only dummies"):
        check_centroid(tmp_path / "ring.gds", tmp_path / "ring.json")


def test_every_shape_is_on_the_grid(kit):
    k, dev = kit
    cell = mim_array(k, dev, 12.005, 11.5, ratio="1:2", units=2)
    for layer in cell.layout.layer_indexes():
        for shape in cell.top.shapes(layer).each():
            box = shape.bbox()
            assert all(value % k.grid == 0 for value in (box.left, box.bottom, box.right, box.top))


def test_every_cut_lies_in_its_metals(kit):
    # The decks check an enclosure only where a cut lies inside the metal, so a cut that hangs over an edge
    # is measured here.
    k, dev = kit
    cell = mim_array(k, dev, 12.0, 12.0, ratio="1:2", units=2)
    s = Stack(**k.device(dev).stack)
    cap = region(cell, s.cap)
    pairs = [(region(cell, s.cap_via) & cap, [(s.top, enclosure(k, s.top, s.cap_via)),
                                              (s.cap, k.rule(f"{s.cap}.{s.cap_via}_enclosure"))]),
             (region(cell, s.bus_via) - cap, [(s.top, enclosure(k, s.top, s.bus_via)),
                                              (s.bus, enclosure(k, s.bus, s.bus_via))]),
             (region(cell, s.below_via), [(s.plate, enclosure(k, s.plate, s.below_via)),
                                          (s.below, enclosure(k, s.below, s.below_via))])]
    for cuts, metals in pairs:
        assert not cuts.is_empty()
        for metal, margin in metals:
            assert (cuts.sized(margin) - region(cell, metal)).is_empty(), f"cut outside {metal} by {margin} nm"


# Space between bottom plates, and from a plate to a bus: capm.2b and capm.2b_a, and M5.f for both
PLATE_SPACES = {"sky130": ("capm.plate_space", "capm.metal3_space"),
                "ihp-sg13g2": ("metal5.very_wide_space", "metal5.very_wide_space")}


def test_plates_keep_their_space_and_the_caps_their_enclosure(kit):
    k, dev = kit
    cell = mim_array(k, dev, 12.0, 12.0, units=4)
    s = Stack(**k.device(dev).stack)
    metal, cap = region(cell, s.plate), region(cell, s.cap)
    plates, buses = metal.interacting(cap), metal.not_interacting(cap)
    assert plates.count() == cap.count() == 6 * 4 and buses.count() == 8
    assert (cap.sized(k.rule(f"{s.cap}.{s.plate}_enclosure")) - plates).is_empty()
    between, beside = (k.rule(key) for key in PLATE_SPACES[k.name])
    assert plates.space_check(between).is_empty()
    assert plates.separation_check(buses, beside).is_empty()


def test_lines_keep_their_floor_width_and_spread_across_the_unit(kit):
    k, dev = kit
    cell = mim_array(k, dev, 12.0, 12.0, ratio="1:2", units=2)
    s = Stack(**k.device(dev).stack)
    plan = Plan(k, s, 12.0, 12.0)
    caps = region(cell, s.cap)
    middle = caps.bbox().center().y

    # Four lines over each of the three inner columns, one over each dummy column
    for metal, floor in ((s.top, plan.top_floor), (s.below, plan.below_floor)):
        band = region(cell, metal) & db.Region(db.Box(caps.bbox().left, middle, caps.bbox().right, middle + 1))
        edges = sorted((piece.bbox().left, piece.bbox().right) for piece in band.each())
        assert len(edges) == 3 * 4 + 2
        assert {right - left for left, right in edges} == {floor}
        gaps = [after[0] - before[1] for before, after in zip(edges, edges[1:])]
        assert min(gaps) >= metal_space(k, metal, floor, plan.l)
        inner = [gap for index, gap in enumerate(gaps[1:-1]) if index % 4 != 3]
        low, high = plan.span(metal)
        assert max(inner) == min(inner) and 4 * floor + 3 * min(inner) > high - low - 3 * k.grid


def test_subcircuit_has_one_instance_per_unit_top_plate_first(kit):
    k, dev = kit
    cell = mim_array(k, dev, 12.0, 10.0, ratio="1:2", units=2, name="mim")
    lines = cell.spice().splitlines()
    assert lines[1] == ".subckt mim ta tb ba bb vss"
    devices = [line.split() for line in lines if line.startswith("X")]
    unit = "u" if k.name == "ihp-sg13g2" else ""
    sizes = [k.device(dev).model, f"w=12{unit}", f"l=10{unit}"]
    assert sorted(words[1:] for words in devices) == sorted([["ta", "ba", *sizes]] * 2 + [["tb", "bb", *sizes]] * 4)
    assert not any(" m=" in line or "vss" in line.split()[1:3] for line in lines if line.startswith("X"))


def test_intent_names_each_capacitor_as_a_centroid_group(kit, tmp_path):
    k, dev = kit
    cell = mim_array(k, dev, 12.0, 12.0, ratio="1:4", units=2, dummy_net="vdum", name="mim")
    cell.write(tmp_path / "mim")
    intent = json.loads((tmp_path / "mim.json").read_text())
    assert intent["ports"] == ["ta", "tb", "ba", "bb", "vdum"]
    assert intent["groups"] == [
        {"name": "A", "device": dev, "units": 2, "w": 12.0, "l": 12.0, "top": "ta", "bottom": "ba"},
        {"name": "B", "device": dev, "units": 8, "w": 12.0, "l": 12.0, "top": "tb", "bottom": "bb"}]
    assert intent["centroids"] == [["A", "B"]]
    assert len(intent["dummy_units"]) == 4 * 7 - 2 * 5
    assert all(unit["top"] == unit["bottom"] == "vdum" and unit["instance"] is None for unit in intent["dummy_units"])
    s = Stack(**k.device(dev).stack)
    assert {(pin["name"], pin["layer"]) for pin in intent["pins"]} == {(port, s.bus) for port in intent["ports"]}


def test_no_dummies_no_dummy_port(kit):
    k, dev = kit
    cell = mim_array(k, dev, 12.0, 12.0, dummies=0)
    assert cell.ports == ["ta", "tb", "ba", "bb"]
    assert region(cell, Stack(**k.device(dev).stack).cap).count() == 4


def test_narrow_plate_names_the_least_width(kit):
    k, dev = kit
    with pytest.raises(OnagerError) as error:
        mim_array(k, dev, 2.0, 12.0, units=2)
    message = str(error.value)
    assert message.startswith("w: 2 um can't hold the 4 top-plate and bottom-plate lines of a column")
    least = float(message.split("w >= ")[1])
    assert mim_array(k, dev, least, 12.0, units=2).instances
    with pytest.raises(OnagerError, match=r"^w: "):
        mim_array(k, dev, round(least - k.grid / 1000, 3), 12.0, units=2)


# ----------------------------------------------------------------------------
# Bad arguments: one line naming the argument, and no file
# ----------------------------------------------------------------------------

BAD = [
    ("dev", dict(dev="nfet_01v8")),
    ("dev", dict(dev="cap_cmim")),
    ("w", dict(w=0.995)),
    ("w", dict(w="wide")),
    ("w", dict(w=float("nan"))),
    ("l", dict(l=10.002)),
    ("l", dict(l=True)),
    ("ratio", dict(ratio="1:2.5")),
    ("ratio", dict(ratio="3")),
    ("ratio", dict(ratio="1:1:1", units=1)),
    ("ratio", dict(ratio="1:3", units=1)),
    ("units", dict(units=0)),
    ("units", dict(units=2.0)),
    ("dummies", dict(dummies=2)),
    ("dummies", dict(dummies=True)),
    ("dummy_net", dict(dummy_net="ta")),
    ("dummy_net", dict(dummy_net="1x")),
    ("ring", dict(ring="ptap")),
    ("name", dict(name="bad name")),
    ("w", dict(w=2.5)),
]


@pytest.mark.parametrize("argument, change", BAD, ids=[f"{name}-{index}" for index, (name, _) in enumerate(BAD)])
def test_bad_mim_argument(sky130, tmp_path, argument, change):
    arguments = dict(dev="cap_mim_m3_1", w=10.0, l=10.0, ratio="1:1", units=2) | change
    with pytest.raises(OnagerError) as error:
        mim_array(sky130, **arguments).write(tmp_path / "bad")
    message = str(error.value)
    assert message.startswith(f"{argument}: ")
    assert "\n" not in message
    assert "give" in message
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("w, l, rule", [(80.0, 80.0, "MIM.g"), (1.14, 1.14, "MIM.f")])
def test_unit_area_bounds_on_sg13g2(sg13g2, w, l, rule):
    with pytest.raises(OnagerError, match=rf"^w: .*\({re.escape(rule)}\); give w and l"):
        mim_array(sg13g2, "cap_cmim", w, l)


def test_largest_unit_on_sg13g2_is_drawn(sg13g2):
    cell = mim_array(sg13g2, "cap_cmim", 75.0, 75.0, dummies=0)
    assert {(item.w, item.l) for item in cell.instances} == {(75.0, 75.0)}


# ----------------------------------------------------------------------------
# Capacitance held against the kit
# ----------------------------------------------------------------------------
# Magic extracts each C_BAT array through signoff, and ngspice runs the
# capacitor bench on that netlist with the kit's typical models. The hand
# calculation takes the kit's own area and perimeter values of the device.

PDK = Path(os.environ.get("PDK_ROOT", "/nonexistent"))
CONFIGS = {"sky130": "primitives_sky130", "sg13g2": "primitives_sg13g2"}


def number(path, pattern):
    found = re.search(pattern, path.read_text(), re.M)
    assert found, f"{path} has no match for {pattern}"
    return float(found.group(1))


def kit_values(name):
    """Area capacitance in F/um2, perimeter capacitance in F/um and the model lines, for the typical corner."""
    if name == "sky130":
        card = PDK / "sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice"
        area = number(card, r"camimc\s*=\s*([\d.eE+-]+)")
        perimeter = number(card, r"cpmimc\s*=\s*([\d.eE+-]+)")
        models = f".lib {PDK}/sky130A/libs.tech/combined/sky130.lib.spice tt"
    else:
        # cap_cmim hands w and l to cmim_core in um, so CJ and CJSW act per um2 and per um
        folder = PDK / "ihp-sg13g2/libs.tech/ngspice/models"
        corner = (folder / "cornerCAP.lib").read_text()
        typical = corner[corner.index(".LIB cap_typ\n"):]
        area = float(re.search(r"\.param cap_carea = ([\d.eE+-]+)", typical).group(1))
        perimeter = number(folder / "capacitors_mod.lib", r"\.model cmim_core C \(.*CJSW=([\d.eE+-]+)")
        models = f".lib {folder}/cornerCAP.lib cap_typ"
    return area, perimeter, models


def extract(name, cell, tmp_path):
    """The Magic netlist of one test cell, extracted by signoff extract in a folder of its own."""
    assert shutil.which("signoff"), "signoff is not on PATH"
    config = tmp_path / "extract.toml"
    config.write_text(f'include = "{ROOT}/signoff/{CONFIGS[name]}.limits.toml"\n'
                      f'[library]\ncells = ["{cell.name}"]\nlayout = "{tmp_path}/{{cell}}.gds"\n'
                      f'schematic = "{tmp_path}/{{cell}}.spice"\nparasitics = "c"\n')
    cell.write(tmp_path / cell.name)
    done = subprocess.run(["signoff", "extract", str(config), cell.name], cwd=tmp_path, capture_output=True,
                          text=True, timeout=600)
    netlist = tmp_path / "build" / "extracted" / f"{cell.name}.spice"
    assert done.returncode == 0 and netlist.is_file(), done.stdout + done.stderr
    return netlist


def simulate(netlist, models, tmp_path):
    """c_a_ff and c_b_ff that the capacitor bench prints on the extracted netlist."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    bench = (ROOT / "benches" / "capacitor.sp").read_text().splitlines()
    deck = tmp_path / "capacitance.sp"
    deck.write_text("\n".join(["* capacitance of mim_cbat", models, f".include {netlist}"] + bench[1:]) + "\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    figures = dict(re.findall(r"^(c_[ab]_ff) = ([\d.eE+-]+)$", done.stdout, re.M))
    assert set(figures) == {"c_a_ff", "c_b_ff"}, done.stdout[-2000:] + done.stderr[-2000:]
    return {key: float(value) for key, value in figures.items()}


def parasitics(netlist):
    """Capacitance in fF from each plate port to the substrate and to the dummy net, from the C lines."""
    found = {}
    for line in netlist.read_text().splitlines():
        words = line.split()
        if line.startswith("C") and len(words) == 4:
            found[frozenset(words[1:3])] = float(words[3]) * 1e15
    return {(port, other): found.get(frozenset((port, other)), 0.0)
            for port in ("ta", "tb", "ba", "bb") for other in ("untied_substrate", "vss")}


@pytest.mark.parametrize("name", ["sky130", "sg13g2"])
def test_cbat_capacitance_against_the_kit(name, tmp_path, capsys):
    k = Kit("sky130" if name == "sky130" else "ihp-sg13g2")
    ((cell_name, dev, ratio, w, l, units),) = [entry for entry in MIMS[k.name] if entry[0] == "mim_cbat"]
    cell = mim_array(k, dev, w, l, ratio=ratio, units=units, name=cell_name)
    area, perimeter, models = kit_values(name)
    count = {group["name"]: group["units"] for group in cell.groups}
    hand = {group: units * (area * w * l + perimeter * 2 * (w + l)) * 1e15 for group, units in count.items()}

    netlist = extract(name, cell, tmp_path)
    simulated = simulate(netlist, models, tmp_path)
    stray = parasitics(netlist)
    with capsys.disabled():
        print(f"\n{k.name} {cell_name}: hand {hand['A']:.1f} fF per capacitor, extracted "
              f"A {simulated['c_a_ff']:.1f} fF, B {simulated['c_b_ff']:.1f} fF")
        for (port, other), value in stray.items():
            print(f"  {port} to {other:16} {value:7.2f} fF")
    for group in ("A", "B"):
        assert simulated[f"c_{group.lower()}_ff"] == pytest.approx(hand[group], rel=0.05)
    assert stray[("ta", "untied_substrate")] > 0 and stray[("ba", "untied_substrate")] > 0
