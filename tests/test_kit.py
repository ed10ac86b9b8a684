# ----------------------------------------------------------------------------
# test_kit.py  kit tables, rule names and the grid
# ----------------------------------------------------------------------------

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


def test_other_kits_device_is_refused(sky130):
    with pytest.raises(OnagerError, match=r"^dev: 'sg13_lv_nmos' is not a device of kit sky130; give one of "):
        sky130.device("sg13_lv_nmos")
