# ----------------------------------------------------------------------------
# test_layout.py  OTA floorplan against its schematic netlist
# ----------------------------------------------------------------------------

import importlib.util
import os
import re
import shutil
import subprocess
from collections import Counter
from pathlib import Path

import pytest

from onager import OnagerError
from onager.extraction import name_devices

ROOT    = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "blocks/ota/sky130/ota_classab.spice"


@pytest.fixture(scope="module")
def layout():
    spec = importlib.util.spec_from_file_location("ota_layout", ROOT / "blocks/ota/layout.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def built(layout, sky130):
    return layout.build(sky130, NETLIST)


def test_netlist_sizes(layout, sky130, tmp_path):
    netlist = tmp_path / "ota.spice"
    netlist.write_text(
        ".subckt ota vdd vss\n"
        "XM1 f1 inp s4 vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=64 nf=16 ad='int((nf+1)/2) * W/nf * 0.29'\n"
        "+ sa=0 sb=0 sd=0 mult=1 m=1\n"
        "XMNT2 dt2 dt2 vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 mult=80 m=80\n"
        "XCBAT1 qfg9 g6 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1\n"
        ".ends\n")
    devices = layout.read_netlist(netlist, sky130)
    assert (devices["M1"].device, devices["M1"].finger, devices["M1"].fingers) == ("pfet_01v8_lvt", 4.0, 16)
    assert devices["M1"].nodes == ["f1", "inp", "s4", "vdd"]
    assert layout.units(devices["MNT2"]) == 80
    assert devices["CBAT1"].nodes == ["qfg9", "g6"]


def test_foreign_device_refused(layout, sky130, tmp_path):
    netlist = tmp_path / "ota.spice"
    netlist.write_text(".subckt ota vdd vss\nXU1 a b vdd vss own_cell m=2\n.ends\n")
    with pytest.raises(OnagerError, match="XU1 is no device of kit sky130"):
        layout.read_netlist(netlist, sky130)


def test_ports_on_top_cell(built):
    cell, _ = built
    assert sorted(pin["name"] for pin in cell.pins) == sorted(["vdd", "vss", "inp", "inn", "out", "ibias"])
    assert {pin["layer"] for pin in cell.pins} == {"metal4"}


def test_groups_apart_and_signal_path_on_axis(built):
    _, parts = built
    boxes = [group.box for group in parts.values()]
    for index, box in enumerate(boxes):
        assert not any(box.overlaps(other) for other in boxes[index + 1:])
    for name in ("quad", "shunt", "fold", "ncascode", "pcascode", "psource", "battery", "pseudo"):
        assert abs(parts[name].box.center().x) <= 5


def drawn(cell):
    sizes = Counter()
    for item in cell.instances:
        if hasattr(item, "gate"):
            if item.drain == item.gate == item.source:
                continue
            sizes[(item.model, item.gate, frozenset((item.drain, item.source)), item.body)] += item.w
        else:
            sizes[(item.model, item.top, item.bottom)] += item.w * item.l
    return sizes


def test_every_device_drawn_at_its_size(layout, sky130, built):
    cell, _ = built
    wanted = Counter()
    for device in layout.read_netlist(NETLIST, sky130).values():
        model = f"sky130_fd_pr__{device.device}"
        if len(device.nodes) == 2:
            wanted[(model, *device.nodes)] += device.w * device.l * device.units
        else:
            drain, gate, source, body = device.nodes
            wanted[(model, gate, frozenset((drain, source)), body)] += device.w * device.units
    found = drawn(cell)
    assert found.keys() == wanted.keys()
    for key, value in wanted.items():
        assert found[key] == pytest.approx(value)


def test_unequal_pair_refused(layout, sky130, tmp_path):
    text = re.sub(r"^(XM2 .*?) W=\S+", r"\1 W=60", NETLIST.read_text(), count=1, flags=re.M)
    changed = tmp_path / "ota_classab.spice"
    changed.write_text(text)
    with pytest.raises(OnagerError, match="M2 differs from M1"):
        layout.build(sky130, changed)


# ----------------------------------------------------------------------------
# Extraction
# ----------------------------------------------------------------------------

def test_extraction_names_the_probed_devices_and_nets(built, tmp_path):
    assert shutil.which("magic"), "magic is not on PATH"
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the SKY130 tech file can't be found"
    cell, _ = built
    cell.write(tmp_path / "ota_classab")
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile",
                           str(Path(root) / "sky130A/libs.tech/magic/sky130A.magicrc"),
                           str(ROOT / "blocks/ota/extract.tcl"), str(tmp_path / "ota_classab.gds"), str(tmp_path)],
                          capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    text, named = name_devices((tmp_path / "ota_classab.magic.spice").read_text(), NETLIST.read_text())

    # currents.sp reads these by name, and the other testbenches probe these nets
    assert {"XM1", "XM2", "XM7", "XM8"} <= set(named)
    nets = {word for line in text.splitlines() if line[:1] in "XC" for word in line.split()[1:5]}
    assert {"f1", "f2", "g5", "g6", "g11", "qfg9", "qfg10", "por", "ramp", "s3"} <= nets
    assert sum(1 for line in text.splitlines() if line.startswith("X")) < 100

    # Fingers of one schematic instance fold into it, units keep the schematic's multiplier
    cards = {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}
    assert cards["XM1"].endswith("w=64 l=0.5 nf=16")
    assert cards["XMPT1"].endswith("w=1 l=2 mult=40 m=40")


# ----------------------------------------------------------------------------
# Written-out columns
# ----------------------------------------------------------------------------

def test_an_exit_without_a_column_is_refused(layout, sky130, monkeypatch):
    columns = {group: dict(ports) for group, ports in layout.COLUMNS.items()}
    del columns["shunt"]["g5"]
    monkeypatch.setattr(layout, "COLUMNS", columns)
    with pytest.raises(OnagerError, match="COLUMNS gives shunt.g5 no column"):
        layout.build(sky130, NETLIST)


def test_a_column_on_another_net_is_refused(layout, sky130, monkeypatch):
    columns = {group: dict(ports) for group, ports in layout.COLUMNS.items()}
    columns["shunt"]["g5"] = columns["shunt"]["s3"]
    monkeypatch.setattr(layout, "COLUMNS", columns)
    with pytest.raises(OnagerError, match="column of shunt.g5 .g5. at step 0 meets another wire"):
        layout.build(sky130, NETLIST)


def test_a_ring_without_a_column_is_refused(layout, sky130, monkeypatch):
    rings = {group: step for group, step in layout.RINGS.items() if group != "quad"}
    monkeypatch.setattr(layout, "RINGS", rings)
    with pytest.raises(OnagerError, match="RINGS gives the ring of quad no column"):
        layout.build(sky130, NETLIST)
