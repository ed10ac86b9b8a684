# ----------------------------------------------------------------------------
# testcells.py  fixed list of primitive test cells per kit
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from .capacitor import mim_array
from .kit import Kit, OnagerError, known_kits
from .primitives import diff_pair, mirror, pseudo_resistor, transistors

# Sizes that sign-off judges: (cell, device, ratio, w um, l um, fingers per unit, ring)
CELLS = {
    "sky130": [
        ("mirror_n_w2_f2", "nfet_01v8",     "1:4:4", 2.0, 1.0, 2, "ptap"),
        ("mirror_n_w1_f1", "nfet_01v8",     "1:4:4", 1.0, 1.0, 1, "ptap"),
        ("mirror_n_w4_f3", "nfet_01v8",     "1:4:4", 4.0, 1.0, 3, "ptap"),
        ("mirror_p_w2_f2", "pfet_01v8_lvt", "1:2:2", 2.0, 0.5, 2, "ntap"),
        ("mirror_p_w1_f1", "pfet_01v8_lvt", "1:2:2", 1.0, 0.5, 1, "ntap"),
        ("mirror_p_w4_f3", "pfet_01v8_lvt", "1:2:2", 4.0, 0.5, 3, "ntap"),
        ("mirror_n_min",   "nfet_01v8",     "1:2",   0.42, 0.15, 1, "ptap"),
        ("mirror_p_min",   "pfet_01v8_lvt", "1:2",   0.42, 0.35, 1, None),
        ("mirror_n_odd",   "nfet_01v8",     "1:3",   0.635, 0.155, 2, "ptap"),
        ("mirror_p_odd",   "pfet_01v8_lvt", "2:3",   0.755, 0.505, 1, "ntap"),
        ("mirror_n_w10_open",  "nfet_01v8", "3:5", 10.0, 1.0, 4, None),
        ("mirror_p_w10_open",  "pfet_01v8", "3:5", 10.0, 1.0, 4, None),
        ("mirror_n_w14_ring",  "nfet_01v8", "3:5", 14.0, 1.0, 4, "body"),
        ("mirror_p_w14_open",  "pfet_01v8", "3:5", 14.0, 1.0, 4, None),
        ("mirror_p_hvt",       "pfet_01v8_hvt", "1:2:2", 2.0, 0.5, 2, "body"),
    ],
    "ihp-sg13g2": [
        ("mirror_n_w2_f2",     "sg13_lv_nmos", "1:4:4", 2.0,   1.0,   2, "ptap"),
        ("mirror_n_w1_f1",     "sg13_lv_nmos", "1:4:4", 1.0,   1.0,   1, "ptap"),
        ("mirror_n_w4_f3",     "sg13_lv_nmos", "1:4:4", 4.0,   1.0,   3, "ptap"),
        ("mirror_p_w2_f2",     "sg13_lv_pmos", "1:2:2", 2.0,   0.5,   2, "ntap"),
        ("mirror_p_w1_f1",     "sg13_lv_pmos", "1:2:2", 1.0,   0.5,   1, "ntap"),
        ("mirror_p_w4_f3",     "sg13_lv_pmos", "1:2:2", 4.0,   0.5,   3, "ntap"),
        ("mirror_n_min",       "sg13_lv_nmos", "1:2",   0.3,   0.13,  1, "ptap"),
        ("mirror_p_min",       "sg13_lv_pmos", "1:2",   0.3,   0.13,  1, None),
        ("mirror_n_odd",       "sg13_lv_nmos", "1:3",   0.635, 0.155, 2, "ptap"),
        ("mirror_p_odd",       "sg13_lv_pmos", "2:3",   0.755, 0.505, 1, "ntap"),
        ("mirror_n_w10_open",  "sg13_lv_nmos", "3:5",   10.0,  1.0,   4, None),
        ("mirror_p_w10_open",  "sg13_lv_pmos", "3:5",   10.0,  1.0,   4, None),
        ("mirror_n_hv",        "sg13_hv_nmos", "1:2:2", 2.0,   1.0,   2, "body"),
        ("mirror_p_hv",        "sg13_hv_pmos", "1:2:2", 2.0,   0.5,   2, "body"),
    ],
}

# Rows of two devices on one source: (cell, device, pattern, w um, l um, dummies per end, ring)
ROWS = {
    "sky130": [
        ("row_n_abba",    "nfet_01v8",     "ABBA",     1.0, 0.5, 1, "ptap"),
        ("row_n_abab",    "nfet_01v8",     "ABAB",     1.0, 0.5, 1, "ptap"),
        ("row_p_abab",    "pfet_01v8_lvt", "ABAB",     1.0, 0.5, 1, None),
        ("row_n_abba_d2", "nfet_01v8",     "ABBAABBA", 1.0, 0.5, 2, "body"),
    ],
    "ihp-sg13g2": [
        ("row_n_abba",    "sg13_lv_nmos",  "ABBA",     1.0, 0.5, 1, "ptap"),
        ("row_n_abab",    "sg13_lv_nmos",  "ABAB",     1.0, 0.5, 1, "ptap"),
        ("row_p_abab",    "sg13_lv_pmos",  "ABAB",     1.0, 0.5, 1, None),
        ("row_n_abba_d2", "sg13_lv_nmos",  "ABBAABBA", 1.0, 0.5, 2, "body"),
    ],
}
PAIR_NETS = {"A": ("da", "ga", "s"), "B": ("db", "gb", "s")}

# Differential pairs and the input quad: (cell, device, w um, l um, fingers, pattern, split, followers, bulk)
PAIRS = {
    "sky130": [
        ("pair_p_abba",        "pfet_01v8_lvt", 2.0, 0.5, 8, "ABBA",      False, 0, "rail"),
        ("pair_p_abab",        "pfet_01v8_lvt", 1.0, 0.5, 4, "ABAB",      False, 0, "rail"),
        ("pair_p_cross",       "pfet_01v8_lvt", 1.0, 0.5, 8, "ABBA/BAAB", False, 0, "rail"),
        ("pair_p_split_abba",  "pfet_01v8_lvt", 1.0, 0.5, 8, "ABBA",      True,  0, "rail"),
        ("pair_p_split_abab",  "pfet_01v8_lvt", 1.0, 0.5, 4, "ABAB",      True,  0, "rail"),
        ("pair_p_split_cross", "pfet_01v8_lvt", 1.0, 0.5, 8, "ABBA/BAAB", True,  0, "rail"),
        ("pair_n_abba",        "nfet_01v8",     1.0, 0.5, 4, "ABBA",      False, 0, "rail"),
        ("quad_p",             "pfet_01v8_lvt", 2.0, 0.5, 8, "ABBA",      True,  2, "rail"),
        ("quad_p_wells",       "pfet_01v8_lvt", 2.0, 0.5, 8, "ABBA",      True,  2, "source"),
    ],
    "ihp-sg13g2": [
        ("pair_p_abba",        "sg13_lv_pmos",  2.0,  0.5, 8, "ABBA",      False, 0, "rail"),
        ("pair_p_abab",        "sg13_lv_pmos",  1.0,  0.5, 4, "ABAB",      False, 0, "rail"),
        ("pair_p_cross",       "sg13_lv_pmos",  1.0,  0.5, 8, "ABBA/BAAB", False, 0, "rail"),
        ("pair_p_split_abba",  "sg13_lv_pmos",  1.0,  0.5, 8, "ABBA",      True,  0, "rail"),
        ("pair_p_split_abab",  "sg13_lv_pmos",  1.0,  0.5, 4, "ABAB",      True,  0, "rail"),
        ("pair_p_split_cross", "sg13_lv_pmos",  1.0,  0.5, 8, "ABBA/BAAB", True,  0, "rail"),
        ("pair_n_abba",        "sg13_lv_nmos",  1.0,  0.5, 4, "ABBA",      False, 0, "rail"),
        ("quad_p",             "sg13_lv_pmos",  1.65, 0.5, 6, "ABBA",      True,  2, "rail"),
        ("quad_p_wells",       "sg13_lv_pmos",  1.65, 0.5, 6, "ABBA",      True,  2, "source"),
    ],
}

# MIM arrays: (cell, device, ratio, w um, l um, units per ratio step). mim_cbat is the OTA's C_BAT pair, each
# capacitor 2 x 2 units of a quarter of the schematic's plate, 20 um square on SKY130 and 36 um on SG13G2.
MIMS = {
    "sky130": [
        ("mim_cbat",      "cap_mim_m3_1", "1:1", 10.0, 10.0, 4),
        ("mim_ratio_1_2", "cap_mim_m3_1", "1:2", 5.0,  5.0,  2),
    ],
    "ihp-sg13g2": [
        ("mim_cbat",      "cap_cmim",     "1:1", 18.0, 18.0, 4),
        ("mim_ratio_1_2", "cap_cmim",     "1:2", 12.0, 12.0, 2),
    ],
}

# Pseudo-resistors: (cell, device, w um, l um, gate, pair, replica). pseudo_pair is the OTA's set, MR1 and MR2 on
# SKY130, and MR1, MR2 with their replica diodes MRG1 and MRG2 on SG13G2.
PSEUDOS = {
    "sky130": [
        ("pseudo_pair",   "pfet_01v8",    0.42, 0.15, "mid",      True,  False),
    ],
    "ihp-sg13g2": [
        ("pseudo_pair",   "sg13_lv_pmos", 0.15, 0.13, "separate", True,  True),
    ],
}


def build(kit_name, folder):
    kit = Kit(kit_name)
    if kit_name not in CELLS:
        raise OnagerError(f"kit: {kit_name} has no test cells yet; kits with test cells are {', '.join(CELLS)}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, device, ratio, w, l, fingers, ring in CELLS[kit_name]:
        cell = mirror(kit, device, ratio=ratio, w=w, l=l, fingers=fingers, ring=ring, name=name)
        cell.write(folder / name)
        report(cell, device, ratio, w, l)
    for name, device, pattern, w, l, dummies, ring in ROWS.get(kit_name, []):
        cell = transistors(kit, device, w, l, pattern, PAIR_NETS, dummies=dummies, ring=ring, name=name)
        cell.write(folder / name)
        report(cell, device, pattern, w, l)
    for name, device, w, l, fingers, pattern, split, followers, bulk in PAIRS.get(kit_name, []):
        cell = diff_pair(kit, device, w=w, l=l, fingers=fingers, pattern=pattern, split=split, followers=followers,
                         bulk=bulk, name=name)
        cell.write(folder / name)
        report(cell, device, pattern, w, l)
    for name, device, ratio, w, l, units in MIMS.get(kit_name, []):
        cell = mim_array(kit, device, w, l, ratio=ratio, units=units, name=name)
        cell.write(folder / name)
        report(cell, device, ratio, w, l)
    for name, device, w, l, gate, pair, replica in PSEUDOS.get(kit_name, []):
        cell = pseudo_resistor(kit, device, w=w, l=l, gate=gate, pair=pair, replica=replica, name=name)
        cell.write(folder / name)
        report(cell, device, "pseudo", w, l)


def report(cell, device, arrangement, w, l):
    box = cell.top.bbox()
    print(f"{cell.name:18} {device:14} {arrangement:9} w={w:<5g} l={l:<5g} "
          f"{box.width() / 1000:6.2f} x {box.height() / 1000:5.2f} um")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m onager.testcells")
    parser.add_argument("--kit", required=True, help=f"one of {', '.join(known_kits())}")
    parser.add_argument("-o", "--out", required=True, help="output folder")
    options = parser.parse_args(argv)
    try:
        build(options.kit, options.out)
    except OnagerError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
