# ----------------------------------------------------------------------------
# test_macro.py  behavioural OTA model against transistor figures
# ----------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parent.parent
CASES   = ROOT / "tests/cases"
SOURCE  = ROOT / "blocks/ota/ota_classab_macro.va"
LEVELS  = {"sky130": {"vdd": 1.8, "vstep": 0.5},
           "sg13g2": {"vdd": 1.2, "vstep": 0.4}}

def targets():
    rows = []
    for line in (CASES / "ota_macro_tt.txt").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            kit, figure, value, tolerance = line.split()
            rows.append((kit, figure, float(value), tolerance))
    return rows


def within(simulated, transistor, tolerance):
    if tolerance.endswith("%"):
        return abs(simulated - transistor) <= abs(transistor) * float(tolerance[:-1]) / 100
    return abs(simulated - transistor) <= float(tolerance)


def figures(output):
    found = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.M):
        found[name] = float(value)
    return found


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    folder = tmp_path_factory.mktemp("macro")
    model = folder / "ota_classab_macro.osdi"
    done = subprocess.run(["openvaf", str(SOURCE), "-o", str(model)], capture_output=True, text=True, timeout=120)
    assert done.returncode == 0 and model.exists(), done.stdout + done.stderr
    return model


def simulate(folder, model, kit, bench):
    levels = LEVELS[kit]
    (folder / ".spiceinit").write_text(f"osdi {model}\nset num_threads = 1\n")
    header = [f"* {bench.name} on the {kit} behavioural model",
              f".param vdd = {levels['vdd']} cload = 20p vstep = {levels['vstep']}",
              f'.include "{ROOT}/benches/{kit}/levels.sp"',
              f'.include "{ROOT}/blocks/ota/{kit}/ota_classab_macro.spice"']
    deck = folder / f"{bench.stem}.sp"
    deck.write_text("\n".join(header) + "\n" + bench.read_text())
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr[-2000:]
    return figures(done.stdout)


@pytest.mark.parametrize("kit", sorted(LEVELS))
def test_model_holds_the_transistor_figures(tmp_path, compiled, kit):
    found = {**simulate(tmp_path, compiled, kit, ROOT / "benches/loop.sp"),
             **simulate(tmp_path, compiled, kit, CASES / "ota_macro_step.sp")}
    misses = [f"{figure}: model {found.get(figure)}, transistor {value} +- {tolerance}"
              for row_kit, figure, value, tolerance in targets() if row_kit == kit
              if figure not in found or not within(found[figure], value, tolerance)]
    assert not misses, "\n".join(misses)


def test_tolerance_reads_both_forms():
    assert within(7.2, 7.0, "3%") and not within(7.3, 7.0, "3%")
    assert within(61.0, 62.9, "2") and not within(60.8, 62.9, "2")
    assert not within(7.3, 7.0, "3%") and not within(6.7, 7.0, "3%")


def test_every_kit_has_every_figure():
    kinds = {(kit, figure) for kit, figure, _, _ in targets()}
    names = {"dc_gain_db", "gbw_mhz", "phase_margin_deg", "slew_rise", "slew_fall", "supply_ua"}
    assert kinds == {(kit, name) for kit in LEVELS for name in names}
