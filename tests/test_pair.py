# ----------------------------------------------------------------------------
# test_pair.py  differential pair and the FVF input quad
# ----------------------------------------------------------------------------

from collections import defaultdict

import klayout.db as db
import pytest

from onager import OnagerError, diff_pair, guard_ring

DEVICES = {"sky130": "pfet_01v8_lvt", "sg13g2": "sg13_lv_pmos"}


@pytest.fixture(params=["sky130", "sg13g2"])
def kit(request):
    return request.getfixturevalue(request.param), DEVICES[request.param]


def centroids(cell):
    """Mean gate centre of each device's fingers, in nm."""
    found = defaultdict(list)
    for group, x, y in cell.placed:
        found[group].append((x, y))
    return {group: (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))
            for group, points in found.items()}


def islands(cell):
    """Diffusion islands under gates. On SG13G2 the taps share the diffusion layer."""
    poly = db.Region(cell.top.begin_shapes_rec(cell.index("poly")))
    return db.Region(cell.top.begin_shapes_rec(cell.index("active"))).merged().interacting(poly)


# ----------------------------------------------------------------------------
# Forms and patterns
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("pattern, fingers", [("ABBA", 2), ("ABBA", 8), ("ABBA/BAAB", 4), ("ABBA/BAAB", 6)])
@pytest.mark.parametrize("split", [False, True])
def test_matched_patterns_share_a_centroid(kit, pattern, fingers, split):
    k, dev = kit
    cell = diff_pair(k, dev, w=1.0, l=0.5, fingers=fingers, pattern=pattern, split=split)
    found = centroids(cell)
    assert found["A"] == found["B"]
    assert cell.centroids == [["A", "B"]]
    assert sum(1 for item in cell.instances if item.name[0] == "A") == fingers


def test_abab_in_one_row_names_no_centroid(kit):
    k, dev = kit
    cell = diff_pair(k, dev, fingers=4, pattern="ABAB")
    found = centroids(cell)
    assert found["A"][0] != found["B"][0]
    assert cell.centroids == []


@pytest.mark.parametrize("pattern", ["ABBA", "ABAB", "ABBA/BAAB"])
def test_quad_shares_two_centroids(kit, pattern):
    k, dev = kit
    cell = diff_pair(k, dev, w=2.0, l=0.5, fingers=8, pattern=pattern, split=True, followers=2)
    found = centroids(cell)
    assert found["A"] == found["B"] and found["C"] == found["D"]
    assert cell.centroids == [["A", "B"], ["C", "D"]]
    nets = {item.name[0]: (item.drain, item.gate, item.source) for item in cell.instances if item.name[0] in "ABCD"}
    assert nets == {"A": ("da", "ga", "sa"), "B": ("db", "gb", "sb"), "C": ("dc", "ga", "sb"), "D": ("dd", "gb", "sa")}


def test_split_form_breaks_the_diffusion_between_sources(kit):
    # ABBA on two sources: A | B B | A A | B B | A, each island on one source net
    k, dev = kit
    common = diff_pair(k, dev, fingers=4, pattern="ABBA")
    split = diff_pair(k, dev, fingers=4, pattern="ABBA", split=True)
    assert islands(common).count() == 3
    assert islands(split).count() == 5
    assert split.ports[:6] == ["da", "db", "ga", "gb", "sa", "sb"]


def test_common_abab_shorts_no_drains(kit):
    # Second review, case 3: each A/B boundary of ABAB on one source breaks the diffusion
    k, dev = kit
    cell = diff_pair(k, dev, fingers=4, pattern="ABAB")
    assert {(item.drain, item.gate) for item in cell.instances} == {("da", "ga"), ("db", "gb")}
    assert islands(cell).count() == 8


# ----------------------------------------------------------------------------
# Wells on the source nets
# ----------------------------------------------------------------------------

def test_source_wells_are_separate_and_tied(kit):
    k, dev = kit
    cell = diff_pair(k, dev, w=2.0, l=0.5, fingers=8, pattern="ABBA", split=True, followers=2, bulk="source")
    wells = db.Region(cell.top.begin_shapes_rec(cell.index("nwell"))).merged()
    # Each row holds C | A | B B | A A | B B | A D as well segments on sb, sa, sb, sa, sb, sa
    assert wells.count() == 2 * 6
    assert {item.body for item in cell.instances} == {"sa", "sb"}
    assert all(item.body == item.source for item in cell.instances)
    assert [(ring["kind"], ring["net"]) for ring in cell.rings] == [("ptap", "vss")]
    assert cell.ports[-1] == "vss"


def test_common_source_well_on_the_source(kit):
    k, dev = kit
    cell = diff_pair(k, dev, fingers=2, bulk="source")
    assert {item.body for item in cell.instances} == {"s"}
    assert [(ring["kind"], ring["net"]) for ring in cell.rings] == [("ntap", "s")]


# ----------------------------------------------------------------------------
# Bad arguments
# ----------------------------------------------------------------------------

BAD = [
    ("pattern", dict(pattern="AABB")),
    ("pattern", dict(pattern=None)),
    ("fingers", dict(fingers=3)),
    ("fingers", dict(fingers=0)),
    ("fingers", dict(fingers=2.0)),
    ("fingers", dict(pattern="ABBA/BAAB", fingers=3)),
    ("followers", dict(followers=2)),
    ("followers", dict(split=True, followers=3)),
    ("followers", dict(split=True, followers=-1)),
    ("split", dict(split="yes")),
    ("bulk", dict(bulk="well")),
    ("ring", dict(split=True, bulk="source", ring="ntap")),
    ("dummies", dict(dummies=5)),
]


@pytest.mark.parametrize("argument, change", BAD, ids=[f"{name}-{index}" for index, (name, _) in enumerate(BAD)])
def test_bad_pair_argument(kit, tmp_path, argument, change):
    k, dev = kit
    with pytest.raises(OnagerError) as error:
        diff_pair(k, dev, **change).write(tmp_path / "bad")
    message = str(error.value)
    assert message.startswith(f"{argument}: ") and "give" in message and "\n" not in message
    assert list(tmp_path.iterdir()) == []


def test_source_bulk_of_an_nmos(sky130):
    with pytest.raises(OnagerError, match=r"^bulk: 'source' needs a well of its own"):
        diff_pair(sky130, "nfet_01v8", bulk="source")


# ----------------------------------------------------------------------------
# Both kits
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("kind", ["ptap", "ntap"])
def test_guard_ring_closes_on_both_kits(sky130, sg13g2, kind):
    for k in (sky130, sg13g2):
        cell = guard_ring(k, (0, 0, 5.0, 3.0), kind=kind, net="vdd" if kind == "ntap" else "vss")
        (loop,) = list(db.Region(cell.top.begin_shapes_rec(cell.index("tap"))).merged().each())
        assert loop.holes() == 1
        wells = db.Region(cell.top.begin_shapes_rec(cell.index("nwell"))) if kind == "ntap" else None
        assert kind == "ptap" or wells.merged().bbox().contains(loop.bbox().p1)


def test_sg13g2_views_carry_units_and_no_n_implant(sg13g2):
    cell = diff_pair(sg13g2, "sg13_lv_pmos", w=2.0, l=0.5, fingers=8)
    assert all(line.endswith("w=2u l=0.5u") for line in cell.spice().splitlines() if line.startswith("X"))
    assert not sg13g2.has("implant_n")
    assert {(layer.layer, layer.datatype) for layer in cell.layout.layer_infos()} >= {(1, 0), (5, 0), (14, 0)}
    assert (7, 0) not in {(layer.layer, layer.datatype) for layer in cell.layout.layer_infos()}
