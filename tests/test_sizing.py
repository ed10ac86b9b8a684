# ----------------------------------------------------------------------------
# test_sizing.py  OTA sizing equations against hand calculations
# ----------------------------------------------------------------------------

import importlib.util
import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"

specification = importlib.util.spec_from_file_location("sizing", ROOT / "blocks/ota/sizing.py")
sizing = importlib.util.module_from_spec(specification)
sys.modules["sizing"] = sizing
specification.loader.exec_module(sizing)


def approx(expected, rel):
    """pytest.approx without its absolute tolerance of 1e-12, which would swallow picofarads."""
    return pytest.approx(expected, rel=rel, abs=0)


@pytest.fixture(scope="module")
def tt():
    figures = {bench: sizing.Figures(CASES / f"ota_{bench}_tt.txt") for bench in sizing.BENCHES}
    return sizing.evaluate("tt", figures, temp=27, vdd=1.8)


@pytest.fixture
def outputs(tmp_path):
    """The tt cases under the names that --from reads."""
    for bench in sizing.BENCHES:
        shutil.copyfile(CASES / f"ota_{bench}_tt.txt", tmp_path / f"tt_{bench}.txt")
    return tmp_path


# ----------------------------------------------------------------------------
# Equations at the tt operating point
# ----------------------------------------------------------------------------

# Figures of tests/cases/ota_operating_tt.txt
GM1    = 73.9358e-6
ID1    = 4.90495e-6
GM5    = 26.8184e-6
CGS5   = 22.3063e-15
GM6    = 26.832e-6
ID6    = 6.1056e-6
GM9    = 199.822e-6
ID9    = 9.89365e-6
CGS9   = 31.3634e-15
CGS10  = 31.3621e-15
CBAT   = 0.812045e-12
ALPHA  = CBAT / (CBAT + CGS9)
V_F1   = 0.26892155845
V_F2   = 0.26679690908
SAT9C  = 0.0556938
SAT10C = 0.0561481

# Figures of tests/cases/ota_transconductance_tt.txt
GM_OPEN  = 872.17770007e-6
FOLLOWER = 0.7389476576
SWING_G6 = 2.077105738


def test_alpha_and_gbw(tt):
    gm = 2 * GM1 * (1 + ALPHA * GM9 / GM6)

    assert ALPHA == approx(0.9628, rel=1e-3)
    assert tt.alpha == approx(ALPHA, rel=0.01)
    assert tt.gm_boost == approx(2 * (1 + ALPHA * GM9 / GM6), rel=0.01)
    assert tt.transconductance == approx(gm, rel=0.01)
    assert tt.gbw == approx(gm / (2 * math.pi * 20e-12), rel=0.01)
    assert tt.gbw == approx(9.61e6, rel=0.01)
    assert tt.gbw_simulated == approx(6.341127e6, rel=1e-6)


def test_reference_slew(tt):
    beta9 = GM9 ** 2 / (2 * ID9)
    beta6 = GM6 ** 2 / (2 * ID6)
    slew = 2 * 5e-6 / 20e-12 * (1 + ALPHA * math.sqrt(beta9 / beta6)) ** 2

    assert tt.slew_boost == approx((1 + ALPHA * math.sqrt(beta9 / beta6)) ** 2, rel=0.01)
    assert tt.reference_slew == approx(slew, rel=0.01)
    assert tt.reference_slew == approx(22.0e6, rel=0.01)


def test_release_swing_slew(tt):
    overdrive = 2 * ID6 / GM6
    swing = overdrive * (1 - math.sqrt((ID6 - ID1) / ID6))
    peak = ID9 * (1 + ALPHA * swing * GM9 / (2 * ID9)) ** 2

    assert tt.release_swing == approx(swing, rel=0.01)
    assert tt.release_swing == approx(0.2533, rel=0.01)
    assert tt.peak_current == approx(peak, rel=0.01)
    assert tt.release_slew == approx(peak / 20e-12, rel=0.01)
    assert tt.release_slew == approx(5.93e6, rel=0.01)
    assert tt.slew_rise == approx(5.5299794008e6, rel=1e-6)
    assert tt.slew_fall == approx(6.3282127545e6, rel=1e-6)


def test_load_bound(tt):
    series = CBAT * CGS10 / (CBAT + CGS10)
    bound = 6 * (GM1 / GM5) * (1 + ALPHA * GM9 / GM6) * (CGS5 + 0 + series)

    assert tt.load_bound == approx(bound, rel=0.01)
    assert tt.load_bound == approx(7.10e-12, rel=0.01)


def test_high_pass_corner(outputs):
    # The element's conductance at tt on the SKY130 schematic with two devices in anti-series
    path = outputs / "tt_operating.txt"
    path.write_text(path.read_text() + "pseudo_g = 3.1259086652e-11\n")
    figures = sizing.read_corner(outputs, "tt")
    corner = sizing.evaluate("tt", figures, temp=27, vdd=1.8)

    assert corner.high_pass == approx(3.1259086652e-11 / (2 * math.pi * (CBAT + 37.2145e-15)), rel=1e-6)
    assert corner.high_pass == approx(5.86, rel=0.01)
    assert sizing.number(corner.high_pass, 1, None) == "5.86"


def test_no_corner_without_the_conductance(tt):
    assert tt.pseudo_conductance is None and tt.high_pass is None
    assert sizing.number(None, 1, None) == "-"


def test_window(tt):
    ceiling = 1.8 - 0.542402 - 0.376478
    floor = 1.8 - 1.4976 - 0.542402 + 0.0765362

    assert tt.ceiling == approx(ceiling, rel=0.01)
    assert tt.ceiling == approx(0.8811, rel=0.01)
    assert tt.floor == approx(floor, rel=0.01)
    assert tt.floor == approx(-0.1635, rel=0.01)
    assert tt.ceiling_simulated == approx(0.9426169, rel=1e-6)
    assert tt.floor_simulated == approx(-0.1133593, rel=1e-6)


def test_stack_floor_on_the_output_side(tt):
    # f1 and M9C differ from f2 and M10C in the case, so the wrong side shows
    assert sizing.stack_floor(0.267, 0.056) == approx(0.323, rel=1e-9)
    assert tt.stack_floor == approx(V_F2 + SAT10C, rel=1e-6)
    assert tt.stack_floor != approx(V_F1 + SAT9C, rel=1e-3)
    assert tt.stack_floor == approx(0.3229, rel=1e-3)


def test_follower_factors(tt):
    assert tt.follower_gain == approx(FOLLOWER, rel=1e-6)
    assert tt.g6_gain == approx(SWING_G6, rel=1e-6)
    assert tt.g6_predicted == approx(GM1 / GM6, rel=0.01)
    assert tt.g6_predicted == approx(2.76, rel=0.01)
    assert tt.transconductance_simulated == approx(GM_OPEN, rel=1e-6)
    assert tt.transconductance / tt.transconductance_simulated == approx(1.39, rel=0.01)
    assert tt.transconductance_swing == approx(2 * SWING_G6 * (GM6 + ALPHA * GM9), rel=0.01)
    assert tt.transconductance_swing / tt.transconductance_simulated == approx(1.04, rel=0.01)


# ----------------------------------------------------------------------------
# Step reading
# ----------------------------------------------------------------------------

def test_reading_without_slew_limit_is_second_order():
    # With no slew limit the buffer is 1/(s^2/wn^2 + 2 zeta s/wn + 1), with
    # wn^2 = w_u p2 and 2 zeta wn = p2. Finding R6 quotes 3.96 V/us.
    unity = 2 * math.pi * 3e6
    pole = unity * math.tan(math.radians(60))
    natural = math.sqrt(unity * pole)
    zeta = pole / (2 * natural)
    damped = natural * math.sqrt(1 - zeta ** 2)

    def response(time):
        decay = math.exp(-zeta * natural * time)
        return 1 - decay * (math.cos(damped * time) + zeta / math.sqrt(1 - zeta ** 2) * math.sin(damped * time))

    def crossing(level):
        low, high = 0.0, math.pi / damped
        for _ in range(100):
            middle = (low + high) / 2
            low, high = (middle, high) if response(middle) < level else (low, middle)
        return low

    reading = 0.8 * 0.4 / (crossing(0.9) - crossing(0.1))
    assert reading == approx(3.99e6, rel=0.01)
    assert sizing.slew_reading(3e6, 60, 1e12, 0.4) == approx(reading, rel=0.01)


def test_reading_of_a_slewing_buffer_is_its_slew():
    # At 1 V/us the first stage stays clipped past 90% of a 0.5 V step and the
    # output trails the ramp by 1/p2, so the reading is the slew itself.
    assert sizing.slew_reading(5e6, 60, 1e6, 0.5) == approx(1e6, rel=0.01)


# ----------------------------------------------------------------------------
# Window over corners
# ----------------------------------------------------------------------------

def test_common_window_in_either_order():
    windows = {"ss_cold": (0.70, 0.10), "tt": (0.80, 0.20), "ff_hot": (0.90, 0.35)}
    expected = (0.70, "ss_cold", 0.35, "ff_hot")

    assert sizing.common_window(windows) == expected
    assert sizing.common_window(dict(reversed(windows.items()))) == expected


def test_step_fits_window_and_stack():
    assert sizing.step_fits(0.85, 0.25, 0.12, 0.3, 0.8)
    assert not sizing.step_fits(0.78, 0.25, 0.12, 0.3, 0.8)
    assert not sizing.step_fits(0.85, 0.31, 0.12, 0.3, 0.8)
    assert not sizing.step_fits(0.85, 0.25, 0.32, 0.3, 0.8)


# ----------------------------------------------------------------------------
# Command line and strict reading
# ----------------------------------------------------------------------------

def test_tables_from_outputs(outputs, capsys):
    assert sizing.main(["--corners", "tt", "--from", str(outputs)]) == 0
    printed = capsys.readouterr().out
    assert printed.startswith("Corner tt at 27 °C")
    assert "GBW = Gm/(2 pi C_L)" in printed
    assert "stack floor V_f2 + V_DS,sat10C" in printed
    assert "The 0.3 V to 0.8 V step does not fit." in printed


def failure(arguments, capsys):
    assert sizing.main(arguments) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("sizing: ") and captured.err.count("\n") == 1
    return captured.err


def test_missing_file_fails(outputs, capsys):
    (outputs / "tt_step.txt").unlink()
    message = failure(["--corners", "tt", "--from", str(outputs)], capsys)
    assert "tt_step.txt: no such file" in message


def test_garbled_line_fails(outputs, capsys):
    path = outputs / "tt_operating.txt"
    path.write_text(path.read_text().replace("m9_gm = 0.000199822", "m9_gm = 0.0001998.22"))
    message = failure(["--corners", "tt", "--from", str(outputs)], capsys)
    assert "figure m9_gm reads '0.0001998.22', not a number" in message


def test_measure_with_its_place_is_read(tmp_path):
    path = tmp_path / "tt_step.txt"
    path.write_text("g11_high_max        =  6.327501e-01 at=  3.000250e-06\n"
                    "ripple_mean = 1.5e-03 from=  3.000000e-06 to=  3.999000e-06\n")
    figures = sizing.Figures(path)
    assert figures["g11_high_max"] == approx(0.6327501, rel=1e-9)
    assert figures["ripple_mean"] == approx(1.5e-3, rel=1e-9)


def test_missing_figure_fails(outputs, capsys):
    path = outputs / "tt_loop.txt"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(line for line in lines if not line.startswith("gbw_mhz")))
    message = failure(["--corners", "tt", "--from", str(outputs)], capsys)
    assert "figure gbw_mhz is missing" in message


def test_failed_simulation_fails_and_drops_the_old_output(tmp_path, monkeypatch, capsys):
    def run(command, **options):
        return subprocess.CompletedProcess(command, 1, "operating tt: ngspice: ERROR: fatal error in ngspice\n", "")

    monkeypatch.setattr(sizing.subprocess, "run", run)
    monkeypatch.setattr(sizing, "OUTPUT", str(tmp_path))
    (tmp_path / "tt_operating.txt").write_text("m1_gm = 1e-4\n")

    assert sizing.main(["--corners", "tt"]) == 1
    message = capsys.readouterr().err.splitlines()[-1]
    assert message == ("sizing: signoff sim operating at tt exited with 1: "
                       "operating tt: ngspice: ERROR: fatal error in ngspice")
    assert not (tmp_path / "tt_operating.txt").exists()


def test_unknown_kit_fails(capsys):
    message = failure(["--kit", "nokit", "--corners", "tt"], capsys)
    assert message == "sizing: unknown kit 'nokit'; give one of sky130, ihp-sg13g2\n"


def test_step_size_of_the_slew_rows():
    assert sizing.slew_step("sky130") == 0.5
    assert sizing.slew_step("sg13g2") == 0.4


def test_limits_without_a_slew_row_fail(tmp_path, monkeypatch):
    (tmp_path / "ota_nokit.limits.toml").write_text('[[spec]]\nname = "gbw"\nat = {cload = "20p"}\n')
    monkeypatch.setattr(sizing, "LIMITS", str(tmp_path / "ota_{suffix}.limits.toml"))
    with pytest.raises(sizing.SizingError, match="no slew_rise row with a vstep"):
        sizing.slew_step("nokit")


def fake_signoff(tmp_path, monkeypatch, code, output, log=True):
    """signoff sim that prints OUTPUT, exits with CODE and may leave a run log."""
    def run(command, **options):
        if log:
            folder = Path(command[command.index("--out") + 1]) / "spec" / command[3] / "tt"
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "run.log").write_text("gbw_mhz = 5.0\n")
        return subprocess.CompletedProcess(command, code, output, "")

    monkeypatch.setattr(sizing.subprocess, "run", run)
    return tmp_path / "tt_loop.txt"


def test_run_with_a_missed_row_is_kept(tmp_path, monkeypatch):
    target = fake_signoff(tmp_path, monkeypatch, 1,
                          "row gbw, missed on the schematic: 2.5 MHz (at least 3) at tt\n")
    sizing.simulate("sky130", "tt", "loop", tmp_path)
    assert target.read_text() == "gbw_mhz = 5.0\n"


def test_missed_row_beside_a_voided_run_fails(tmp_path, monkeypatch):
    fake_signoff(tmp_path, monkeypatch, 1,
                 "row gbw, missed on the schematic: 2.5 MHz (at least 3) at tt\n"
                 "row phase_margin: 1 of 7 runs gave no value\n")
    with pytest.raises(sizing.SizingError, match="gave no value"):
        sizing.simulate("sky130", "tt", "loop", tmp_path)


def test_exit_without_a_missed_row_fails(tmp_path, monkeypatch):
    fake_signoff(tmp_path, monkeypatch, 1, "something else went wrong\n")
    with pytest.raises(sizing.SizingError, match="exited with 1: something else went wrong"):
        sizing.simulate("sky130", "tt", "loop", tmp_path)
