# ----------------------------------------------------------------------------
# test_magic_sg13g2.py  Magic loads SG13G2 and extracts a drawn transistor
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from onager import Kit, transistors

SCRIPT = """gds read {name}.gds
load {name}
select top cell
extract all
ext2spice lvs
ext2spice -o {name}.ext.spice
quit -noprompt
"""


def magicrc():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the SG13G2 tech file can't be found"
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    assert path.is_file(), f"{path} is missing"
    return path


def devices(netlist):
    """(model, w, l) of every X line that Magic wrote, sizes in um."""
    found = []
    for line in netlist.splitlines():
        if not line.startswith("X"):
            continue
        words = line.split()
        sizes = dict(word.split("=") for word in words if re.fullmatch(r"[wl]=[\d.]+u", word))
        sizes = {key: value.removesuffix("u") for key, value in sizes.items()}
        assert set(sizes) == {"w", "l"}, f"no w and l in {line!r}"
        found.append((words[5], float(sizes["w"]), float(sizes["l"])))
    return found


@pytest.mark.parametrize("dev, w, l", [("sg13_lv_nmos", 2.0, 0.5), ("sg13_hv_pmos", 1.5, 0.45)])
def test_magic_extracts_one_drawn_transistor(tmp_path, dev, w, l):
    assert shutil.which("magic"), "magic is not on PATH"
    name = "one_" + dev
    cell = transistors(Kit("ihp-sg13g2"), dev, w, l, "A", {"A": ("d", "g", "s")}, dummies=0, ring="body", name=name)
    cell.write(tmp_path / name)
    (tmp_path / "extract.tcl").write_text(SCRIPT.format(name=name))

    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), "extract.tcl"],
                          cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    netlist = tmp_path / f"{name}.ext.spice"
    assert netlist.is_file(), done.stdout + done.stderr
    assert devices(netlist.read_text()) == [(dev, w, l)]


def test_device_reader_refuses_a_line_without_sizes():
    with pytest.raises(AssertionError, match="no w and l"):
        devices("X0 d g s b sg13_lv_nmos ad=0.68p\n")
