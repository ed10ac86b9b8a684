# ----------------------------------------------------------------------------
# test_kit.py  kit tables, rule names and the grid
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from onager import Kit, OnagerError
from onager.kit import known_kits


def test_unknown_kit_names_the_known_ones():
    with pytest.raises(OnagerError) as error:
        Kit("nokit")
    message = str(error.value)
    assert message.startswith("kit: unknown kit 'nokit'")
    assert all(name in message for name in known_kits())
    assert "\n" not in message


def test_rules_carry_manual_names(sky130):
    assert sky130.rule("active.space") == 270
    assert sky130.rule_name("active.space") == "difftap.3"
    assert sky130.rule("contact.size") == 170
    assert sky130.rule_name("contact.gate_space") == "licon.11"
    assert all(rule.name for rule in sky130.rules.values())


def test_every_rule_is_on_the_grid(sky130):
    for key, rule in sky130.rules.items():
        if key.endswith(".area"):
            continue
        assert sky130.on_grid(rule.value), key


def test_grid_snapping(sky130):
    assert sky130.grid == 5
    assert sky130.up(271) == 275
    assert sky130.up(270) == 270
    assert sky130.down(274) == 270
    assert sky130.snap(272) == 270
    assert sky130.snap(273) == 275
    assert sky130.on_grid(0.505)
    assert not sky130.on_grid(0.502)


def test_devices_and_models(sky130):
    device = sky130.device("pfet_01v8_lvt")
    assert device.type == "p"
    assert device.model == "sky130_fd_pr__pfet_01v8_lvt"
    assert device.l_min.value == 0.35 and device.l_min.name == "poly.1b"
    assert device.vt == "vt_low"

    device = sky130.device("pfet_01v8_hvt")
    assert (device.type, device.vt, device.model) == ("p", "vt_high", "sky130_fd_pr__pfet_01v8_hvt")
    assert sky130.layer("vt_high") == (78, 44)
    assert sky130.rule("vt_high.gate_enclosure") == 180 and sky130.rule_name("vt_high.gate_enclosure") == "hvtp.3"
    assert sky130.device("cap_mim_m3_1").type == "mim"


def test_latchup_distances(sky130):
    assert sky130.rule("latchup.n_active") == 15000 and sky130.rule_name("latchup.n_active") == "LU.2"
    assert sky130.rule("latchup.p_active") == 15000 and sky130.rule_name("latchup.p_active") == "LU.3"


def test_other_kits_device_is_refused(sky130):
    with pytest.raises(OnagerError, match=r"^dev: 'sg13_lv_nmos' is not a device of kit sky130; give one of "):
        sky130.device("sg13_lv_nmos")


# ----------------------------------------------------------------------------
# The OTA's devices
# ----------------------------------------------------------------------------

ROOT = Path(__file__).resolve().parent.parent
OTA_KITS = {"sky130": "sky130", "sg13g2": "ihp-sg13g2"}


def models(netlist):
    """Model names of the netlist's X lines: the last word before the first parameter."""
    found = set()
    for line in netlist.read_text().splitlines():
        if not line.startswith("X"):
            continue
        words = line.split()
        named = [index for index, word in enumerate(words) if "=" in word]
        if not named or named[0] < 3:
            raise AssertionError(f"{netlist.name}: no model name in {line!r}")
        found.add(words[named[0] - 1])
    return found


@pytest.mark.parametrize("folder", ["sky130", "sg13g2"])
def test_ota_devices_are_in_the_kit(folder):
    kit = Kit(OTA_KITS[folder])
    netlist = ROOT / "blocks" / "ota" / folder / "ota_classab.spice"
    used = models(netlist)
    assert used
    known = {device.model for device in kit.devices.values()}
    assert used <= known, f"{sorted(used - known)} of {netlist.name} are not in kit {kit.name}"


def test_every_ota_folder_names_its_kit():
    folders = {path.parent.name for path in (ROOT / "blocks" / "ota").glob("*/ota_classab.spice")}
    assert folders == set(OTA_KITS)


@pytest.mark.parametrize("line", ["XM1 d g s b", "XC1 a W=20 L=20"])
def test_model_reader_refuses_a_line_without_a_model(tmp_path, line):
    netlist = tmp_path / "bad.spice"
    netlist.write_text(f"* bad\n{line}\n")
    with pytest.raises(AssertionError, match="no model name"):
        models(netlist)
