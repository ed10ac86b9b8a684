# ----------------------------------------------------------------------------
# test_extraction.py  merged fingers with schematic names
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from onager.cell import OnagerError
from onager.extraction import cards, main, name_devices

CASES     = Path(__file__).resolve().parent / "cases"
SCHEMATIC = (CASES / "extraction_schematic.spice").read_text()
FINGERS   = (CASES / "extraction_merged.spice").read_text()


def card(text, name):
    return next(line for line in cards(text) if line.split()[:1] == [name])


def words(text, name):
    return dict(word.split("=") for word in card(text, name).split() if "=" in word)


# ----------------------------------------------------------------------------
# Merging and naming
# ----------------------------------------------------------------------------

def test_unique_matches_take_the_schematic_names():
    text, named = name_devices(FINGERS, SCHEMATIC)
    assert named == ["XM1", "XM2", "XMA", "XMB", "XMT"]
    assert card(text, "XM2").startswith("XM2 f2 inn tail vdd ")


def test_fingers_merge_into_the_schematic_form_with_their_areas():
    text, _ = name_devices(FINGERS, SCHEMATIC)
    assert card(text, "XM1").split()[1:5] == ["f1", "inp", "tail", "vdd"]
    assert words(text, "XM1") == {"ad": "4.56", "as": "2.24", "pd": "34.28", "ps": "17.12", "w": "16",
                                  "l": "0.5", "nf": "4"}
    assert words(text, "XMT")["w"] == "4" and words(text, "XMT")["nf"] == "2"
    assert "nf" not in words(text, "XM2") and "m" not in words(text, "XM2")


def test_drain_and_source_follow_the_schematic():
    text, _ = name_devices(FINGERS, SCHEMATIC)
    assert card(text, "XMT").split()[1:5] == ["tail", "bias", "vdd", "vdd"]
    assert card(text, "XMB").split()[1:5] == ["f2", "f1", "vss", "vss"]


def test_a_set_that_two_schematic_devices_share_keeps_an_extracted_name():
    text, named = name_devices(FINGERS, SCHEMATIC)
    assert "XMC" not in named and "XMD" not in named
    merged = [line for line in cards(text) if line.startswith("X") and line.split()[1:5] == ["out", "f1", "vss", "vss"]]
    assert len(merged) == 1 and "nf=2" in merged[0] and "w=4 " in merged[0]


def test_unmatched_fingers_merge_with_nf_and_summed_areas():
    text, _ = name_devices(FINGERS, SCHEMATIC)
    merged = [line for line in cards(text) if line.startswith("X") and "unit" in line.split()[1:5]]
    assert len(merged) == 1
    fields = dict(word.split("=") for word in merged[0].split() if "=" in word)
    assert (fields["w"], fields["nf"], fields["ad"], fields["as"]) == ("3", "3", "0.88", "0.8")


def test_shorted_fingers_are_dropped_and_other_cards_kept():
    text, _ = name_devices(FINGERS, SCHEMATIC)
    assert not any(line.split()[1:5] == ["vdd"] * 4 for line in cards(text) if line.startswith("X"))
    assert card(text, "X15").startswith("X15 out vss ")
    assert card(text, "X10").split()[1:5] == ["out", "f1", "vss", "vss"]
    assert "C0 out vss 1.5f" in text
    assert not any(" m=" in line.lower() for line in cards(text))


def with_capacitors(*lines):
    return FINGERS.replace("C0 out vss 1.5f", "\n".join(lines))


def test_capacitors_come_out_the_same_in_any_order():
    first, _ = name_devices(with_capacitors("C0 vss out 1.5f", "C1 tail f1 0.2f", "C2 f1 bias 0"), SCHEMATIC)
    second, _ = name_devices(with_capacitors("C7 bias f1 0", "C8 out vss 1.5f", "C9 f1 tail 0.2f"), SCHEMATIC)
    assert first == second
    assert [line for line in cards(first) if line.startswith("C")] == ["C0 bias f1 0", "C1 f1 tail 0.2f",
                                                                      "C2 out vss 1.5f"]


def test_capacitors_of_the_same_nets_order_by_value():
    text, _ = name_devices(with_capacitors("C0 out vss 2f", "C1 vss out 1.5f"), SCHEMATIC)
    assert [line for line in cards(text) if line.startswith("C")] == ["C0 out vss 1.5f", "C1 out vss 2f"]


# ----------------------------------------------------------------------------
# Broken inputs
# ----------------------------------------------------------------------------

def test_a_capacitor_without_a_value_fails():
    with pytest.raises(OnagerError, match="not a capacitor"):
        name_devices(with_capacitors("C0 out vss"), SCHEMATIC)


def test_a_garbled_capacitance_fails():
    with pytest.raises(OnagerError, match="not a number"):
        name_devices(with_capacitors("C0 out vss 1.5ff"), SCHEMATIC)


def test_a_schematic_without_transistors_fails():
    with pytest.raises(OnagerError, match="no transistor"):
        name_devices(FINGERS, ".subckt empty a b\n.ends\n")


def test_an_extraction_without_a_subcircuit_fails():
    body = "\n".join(line for line in FINGERS.splitlines() if not line.startswith((".subckt", ".ends")))
    with pytest.raises(OnagerError, match="no .subckt"):
        name_devices(body, SCHEMATIC)


def test_a_garbled_length_fails():
    with pytest.raises(OnagerError, match="not a number"):
        name_devices(FINGERS.replace("w=2 l=2", "w=2 l=two"), SCHEMATIC)


def test_a_garbled_area_fails():
    with pytest.raises(OnagerError, match="not a plain number"):
        name_devices(FINGERS.replace("ad=0.28 pd=2.28 as=0.28 ps=2.28 w=2 l=1", "ad=0.28u pd=2.28 as=0.28 ps=2.28 w=2 l=1", 1), SCHEMATIC)


def test_a_leading_continuation_fails():
    with pytest.raises(OnagerError, match="continuation"):
        name_devices("+ w=1\n" + FINGERS, SCHEMATIC)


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
