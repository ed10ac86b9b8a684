# ----------------------------------------------------------------------------
# test_symbol.py  the OTA symbol against its schematic's ports
# ----------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parent.parent
KITS   = ("sky130", "sg13g2")
PINS   = {"inp": (-80, -40), "inn": (-80, 40), "out": (100, 0),
          "vdd": (0, -80), "vss": (0, 80), "ibias": (-80, 60)}

def netlist(tmp_path, kit):
    symbol = ROOT / "blocks/ota" / kit / "ota_classab.sym"
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"C {{{symbol}}} 0 0 0 0 {{name=x1}}"]
    for number, (pin, (x, y)) in enumerate(PINS.items()):
        lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{number} lab=net_{pin}}}")
    bench = tmp_path / "bench.sch"
    bench.write_text("\n".join(lines) + "\n")

    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    done = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(ROOT / "blocks/ota" / kit / "xschemrc"),
                           "-o", str(tmp_path), "-N", "bench.spice", str(bench)],
                          env={**os.environ, "HOME": str(home)}, capture_output=True, text=True, timeout=120)

    # xschem exits with a count of warnings rather than a status, so the
    # netlist itself is the evidence.
    written = tmp_path / "bench.spice"
    assert written.exists(), f"xschem wrote no netlist (exit {done.returncode}): {done.stderr}"
    return written.read_text()


@pytest.mark.parametrize("kit", KITS)
def test_symbol_pins_follow_the_subcircuit(tmp_path, kit):
    text = netlist(tmp_path, kit)
    (instance,) = [line.split() for line in text.splitlines() if line.lower().startswith("x1 ")]
    (subckt,) = [line.split() for line in (ROOT / "blocks/ota" / kit / "ota_classab.spice").read_text().splitlines()
                 if line.startswith(".subckt ota_classab")]
    assert instance[-1] == "ota_classab"
    assert instance[1:-1] == [f"net_{port}" for port in subckt[2:]]


def test_symbols_of_both_kits_agree():
    first, second = ((ROOT / "blocks/ota" / kit / "ota_classab.sym").read_text() for kit in KITS)
    assert first == second
    assert sorted(re.findall(r"name=(\w+) dir=", first)) == sorted(PINS)
