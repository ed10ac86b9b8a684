# ----------------------------------------------------------------------------
# test_pseudo.py  pseudo-resistor elements, narrow fingers and the bench
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from onager import OnagerError, pseudo_resistor

ROOT = Path(__file__).resolve().parent.parent


def region(cell, layer):
    return db.Region(cell.top.begin_shapes_rec(cell.index(layer))).merged()


# ----------------------------------------------------------------------------
# Elements
# ----------------------------------------------------------------------------

def test_sky130_pair_nets_and_wells(sky130):
    cell = pseudo_resistor(sky130, "pfet_01v8", pair=True)
    nets = {item.name: (item.drain, item.gate, item.source, item.body) for item in cell.instances}
    assert nets == {"A1_1": ("a1", "mid1", "mid1", "mid1"), "B1_1": ("b1", "mid1", "mid1", "mid1"),
                    "A2_1": ("a2", "mid2", "mid2", "mid2"), "B2_1": ("b2", "mid2", "mid2", "mid2")}
    assert cell.ports == ["a1", "b1", "mid1", "a2", "b2", "mid2", "vss"]
    assert {(item.w, item.l) for item in cell.instances} == {(0.42, 0.15)}
    assert region(cell, "nwell").count() == 2
    assert [(ring["kind"], ring["net"]) for ring in cell.rings] == [("ptap", "vss")]


def test_sg13g2_replica_pair_nets_and_wells(sg13g2):
    cell = pseudo_resistor(sg13g2, "sg13_lv_pmos", gate="separate", pair=True, replica=True)
    nets = {item.name: (item.drain, item.gate, item.source, item.body) for item in cell.instances}
    assert nets["A1_1"] == ("a1", "gate1", "mid1", "mid1")
    assert nets["B2_1"] == ("b2", "gate2", "mid2", "mid2")
    assert nets["R1_1"] == ("gate1", "gate1", "copy1", "copy1")
    assert nets["R2_1"] == ("gate2", "gate2", "copy2", "copy2")
    # Wells on mid1, copy1, copy2 and mid2
    assert region(cell, "nwell").count() == 4
    assert all(line.endswith("w=0.15u l=0.13u") for line in cell.spice().splitlines() if line.startswith("X"))


def test_sides_mirror_each_other(sg13g2):
    cell = pseudo_resistor(sg13g2, "sg13_lv_pmos", gate="separate", pair=True, replica=True)
    places = {group: (x, y) for group, x, y in cell.placed}
    middle = (places["R1"][0] + places["R2"][0]) / 2
    for first, second in (("A1", "A2"), ("B1", "B2"), ("R1", "R2")):
        assert places[first][0] + places[second][0] == pytest.approx(2 * middle, abs=5)
        assert places[first][1] == places[second][1]


@pytest.mark.parametrize("kit, dev, options", [("sky130", "pfet_01v8", {}),
                                               ("sg13g2", "sg13_lv_pmos", {"gate": "separate", "replica": True})])
def test_each_middle_bus_lies_between_its_own_ends(kit, dev, options, request):
    for pair in (False, True):
        cell = pseudo_resistor(request.getfixturevalue(kit), dev, pair=pair, **options)
        buses = [pin["name"] for pin in sorted(cell.pins, key=lambda pin: pin["box"][1]) if pin["layer"] == "metal2"]
        for side in ("1", "2") if pair else ("",):
            middle = buses.index(f"mid{side}")
            assert {buses[middle - 1], buses[middle + 1]} == {f"a{side}", f"b{side}"}, buses


def test_narrow_fingers_get_contact_pads(sg13g2):
    # A 0.15 um finger is narrower than a contact with its Cnt.c enclosure, 0.30 um, so each diffusion column
    # gets a pad of that size, and the gate keeps Gat.d from the pads
    cell = pseudo_resistor(sg13g2, "sg13_lv_pmos", gate="separate")
    active, poly = region(cell, "active"), region(cell, "poly")
    gates = (active & poly).merged()
    assert {(box.bbox().width(), box.bbox().height()) for box in gates.each()} == {(130, 150)}
    contacts = region(cell, "contact") & active
    enclosure = sg13g2.rule("contact.active_enclosure")
    assert not contacts.is_empty() and (contacts.sized(enclosure) - active).is_empty()

    # The pads stand out of the finger's band, and keep the poly-to-diffusion space from every gate
    band = gates.bbox()
    pads = active - db.Region(db.Box(active.bbox().left, band.bottom, active.bbox().right, band.top))
    assert not pads.is_empty()
    assert pads.separation_check(poly, sg13g2.rule("poly.active_space")).count() == 0


# ----------------------------------------------------------------------------
# Bad arguments
# ----------------------------------------------------------------------------

BAD = [
    ("dev", dict(dev="pfet_01v8", ), "sg13g2"),
    ("dev", dict(dev="nfet_01v8"), "sky130"),
    ("gate", dict(gate="vss"), "sky130"),
    ("replica", dict(replica=True), "sky130"),
    ("pair", dict(pair="yes"), "sky130"),
    ("ring", dict(ring="ntap"), "sky130"),
    ("w", dict(w=0.41), "sky130"),
    ("dummies", dict(dummies=5), "sky130"),
]


@pytest.mark.parametrize("argument, change, kit", BAD, ids=[f"{name}-{index}" for index, (name, _, _) in
                                                             enumerate(BAD)])
def test_bad_pseudo_argument(sky130, sg13g2, tmp_path, argument, change, kit):
    k = sky130 if kit == "sky130" else sg13g2
    arguments = dict(dev="pfet_01v8" if kit == "sky130" else "sg13_lv_pmos") | change
    with pytest.raises(OnagerError) as error:
        pseudo_resistor(k, **arguments).write(tmp_path / "bad")
    message = str(error.value)
    assert message.startswith(f"{argument}: ") and "give" in message and "\n" not in message
    assert list(tmp_path.iterdir()) == []


# ----------------------------------------------------------------------------
# The drawn element against its schematic devices
# ----------------------------------------------------------------------------
# signoff extracts the drawn pair and runs the kit's pseudo bench on it at tt.
# The bench prints each element's current over that of the same devices drawn
# as the schematic draws them, so a well or terminal joined wrongly shows as a
# factor.

CONFIGS = {"sky130": ("primitives_sky130", "pfet_01v8", "mid", False, 0.42, 0.15),
           "sg13g2": ("primitives_sg13g2", "sg13_lv_pmos", "separate", True, 0.15, 0.13)}


@pytest.mark.parametrize("name", ["sky130", "sg13g2"])
def test_drawn_element_carries_the_schematic_current(name, sky130, sg13g2, tmp_path):
    assert shutil.which("signoff"), "signoff is not on PATH"
    config, dev, gate, replica, w, l = CONFIGS[name]
    k = sky130 if name == "sky130" else sg13g2
    cell = pseudo_resistor(k, dev, w=w, l=l, gate=gate, pair=True, replica=replica, name="pseudo_pair")
    cell.write(tmp_path / cell.name)
    (tmp_path / "probe.toml").write_text(
        f'include = "{ROOT}/signoff/{config}.limits.toml"\n'
        f'[library]\ncells = ["pseudo_pair"]\nlayout = "{tmp_path}/{{cell}}.gds"\n'
        f'schematic = "{tmp_path}/{{cell}}.spice"\nparasitics = "rc"\n'
        f'[[bench]]\nname = "pseudo"\ndeck = "{ROOT}/benches/{name}/pseudo.sp"\n')
    done = subprocess.run(["signoff", "sim", "probe.toml", "pseudo", "--corner", "tt"], cwd=tmp_path,
                          capture_output=True, text=True, timeout=900)
    number = r"(-?[\d.]+?(?:[eE][+-]?\d+)?)"
    found = re.search(rf"pseudo_match={number}(?:\.\.{number})?(?:[,\s]|$)", done.stdout)
    assert done.returncode == 0 and found, done.stdout + done.stderr
    least, most = float(found.group(1)), float(found.group(2) or found.group(1))
    assert 0.9 < least <= most < 1.1
