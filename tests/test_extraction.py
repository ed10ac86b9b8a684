# ----------------------------------------------------------------------------
# test_extraction.py  schematic names on a merged extraction
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from onager.cell import OnagerError
from onager.extraction import cards, main, name_devices

CASES     = Path(__file__).resolve().parent / "cases"
SCHEMATIC = (CASES / "extraction_schematic.spice").read_text()
MERGED    = (CASES / "extraction_merged.spice").read_text()


def card(text, name):
    return next(line for line in cards(text) if line.split()[:1] == [name])


# ----------------------------------------------------------------------------
# Naming
# ----------------------------------------------------------------------------

def test_unique_matches_take_the_schematic_names():
    text, named = name_devices(MERGED, SCHEMATIC)
    assert named == ["XM1", "XM2", "XMA", "XMB", "XMT"]
    assert card(text, "XM2").startswith("XM2 f2 inn tail vdd ")


def test_drain_and_source_follow_the_schematic_with_their_areas():
    text, _ = name_devices(MERGED, SCHEMATIC)
    words = card(text, "XM1").split()
    assert words[1:5] == ["f1", "inp", "tail", "vdd"]
    assert "as=0.56" in words and "ad=1.14" in words and "ps=4.28" in words and "pd=8.57" in words
    assert card(text, "XMB").split()[1:5] == ["f2", "f1", "vss", "vss"]


def test_two_schematic_devices_on_the_same_nets_keep_the_extracted_name():
    text, named = name_devices(MERGED, SCHEMATIC)
    assert "XMC" not in named and "XMD" not in named
    assert card(text, "X6").startswith("X6 out f1 vss vss ")


def test_dummies_and_capacitors_keep_their_names():
    text, _ = name_devices(MERGED, SCHEMATIC)
    assert card(text, "X0").split()[1:5] == ["vdd"] * 4
    assert card(text, "X7").startswith("X7 out vss ")
    assert "C0 out vss 1.5f" in text


def test_every_multiplier_gets_mult():
    text, _ = name_devices(MERGED, SCHEMATIC)
    assert card(text, "XM1").endswith("M=4 mult=4")
    assert card(text, "X6").endswith("M=2 mult=2")
    assert "mult" not in card(text, "XMA")


def test_two_merged_groups_of_one_device_keep_their_names():
    card2 = "X2 f2 inn tail vdd sky130_fd_pr__pfet_01v8_lvt ad=0.56 pd=4.28 as=1.14 ps=8.57 w=4 l=0.5"
    split = MERGED.replace(card2 + " M=4", card2 + " M=2\n" + card2.replace("X2 f2 inn tail", "X9 tail inn f2") + " M=2")
    text, named = name_devices(split, SCHEMATIC)
    assert "XM2" not in named
    assert card(text, "X2") and card(text, "X9")


# ----------------------------------------------------------------------------
# Broken inputs
# ----------------------------------------------------------------------------

def test_a_schematic_without_transistors_fails():
    with pytest.raises(OnagerError, match="no transistor"):
        name_devices(MERGED, ".subckt empty a b\n.ends\n")


def test_an_extraction_without_a_subcircuit_fails():
    body = "\n".join(line for line in MERGED.splitlines() if not line.startswith((".subckt", ".ends")))
    with pytest.raises(OnagerError, match="no .subckt"):
        name_devices(body, SCHEMATIC)


def test_a_garbled_length_fails():
    with pytest.raises(OnagerError, match="not a number"):
        name_devices(MERGED.replace("w=2 l=2 M=2", "w=2 l=two M=2"), SCHEMATIC)


def test_a_leading_continuation_fails():
    with pytest.raises(OnagerError, match="continuation"):
        name_devices("+ w=1\n" + MERGED, SCHEMATIC)


def test_the_command_fails_on_a_missing_file(tmp_path, capsys):
    status = main([str(tmp_path / "none.spice"), str(CASES / "extraction_schematic.spice"),
                   "-o", str(tmp_path / "out.spice")])
    assert status == 1
    assert "error" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


def test_the_command_writes_its_title(tmp_path):
    out = tmp_path / "out.spice"
    status = main([str(CASES / "extraction_merged.spice"), str(CASES / "extraction_schematic.spice"),
                   "-o", str(out), "--title", "named by the test"])
    assert status == 0
    assert out.read_text().startswith("* named by the test\n")
