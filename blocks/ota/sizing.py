# ----------------------------------------------------------------------------
# sizing.py  OTA equations beside the schematic's simulations
# ----------------------------------------------------------------------------

import argparse
import math
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[2]
KITS    = {"sky130": "sky130", "ihp-sg13g2": "sg13g2"}
CONFIG  = "signoff/ota_{suffix}.toml"
LIMITS  = "signoff/ota_{suffix}.limits.toml"
OUTPUT  = str(ROOT / "build/{suffix}/ota/sizing")
BENCHES = ("operating", "loop", "step", "transconductance")

# Conditions of the benches and their rows
LOAD        = 20e-12
LOAD_MARGIN = 2
# Bias unit IB of each schematic, set by the width of MB1 against the
# 5 uA at ibias
BIAS        = {"sky130": 5e-6, "sg13g2": 6e-6}

# The 0.5 um class AB OTA of "Enhanced Single-Stage Folded Cascode OTA
# Suitable for Large Capacitive Loads", for comparison only
REFERENCE = {
    "battery":      0.7e-12,   # Section IV, poly-poly C_BAT
    "alpha":        0.8,       # Section IV, estimated
    "gm_boost":     12.2,      # Section IV, GBW increase expected from (2)
    "gbw":          4.75e6,    # Table II
    "phase_margin": 60.0,      # Table II, simulated by the authors
    "slew_boost":   36.0,      # Section IV, SR increase expected from (5)
    "slew_rise":    9.8e6,     # Table II, SR+
    "slew_fall":    7.6e6,     # Table II, SR-, as a magnitude
}
REFERENCE_CONDITIONS = "supplies of ±1 V, IB 10 uA, C_L about 70 pF (Section IV)"

# Two-pole model of the step reading
MODEL_TIME_STEP = 50e-12
MODEL_STEPS     = 200_000


class SizingError(ValueError):
    """A missing or unreadable figure, or a failed simulation."""


# ----------------------------------------------------------------------------
# Bench output
# ----------------------------------------------------------------------------

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
MISSED_ROW  = re.compile(r"^row \w+, missed on the schematic: [-+0-9.eE]+ ")
FAULT_WORDS = re.compile(r"ERROR|no value|void|crash|time-out|timed out", re.IGNORECASE)
NUMBER      = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
MEASURE_AT  = re.compile(r"^(\S+)\s+(at|from)=.*$")


class Figures:
    """The name = number lines of one bench output."""

    def __init__(self, path):
        self.path = Path(path)
        if not self.path.is_file():
            raise SizingError(f"{self.path}: no such file")
        self.values = {}
        with open(self.path, encoding="utf-8", errors="replace") as file:
            for number, line in enumerate(file, start=1):
                match = FIGURE_LINE.match(line)
                if not match:
                    continue
                name, text = match.groups()

                # A max, min or average measure prints where it was taken after its value
                measured = MEASURE_AT.match(text)
                if measured:
                    text = measured.group(1)
                if not NUMBER.fullmatch(text):
                    raise SizingError(f"{self.path}:{number}: figure {name} reads {text!r}, not a number")
                self.values.setdefault(name, []).append(float(text))

    def __getitem__(self, name):
        if name not in self.values:
            raise SizingError(f"{self.path}: figure {name} is missing")
        first, *others = self.values[name]
        if any(not math.isclose(value, first, rel_tol=1e-5, abs_tol=1e-30) for value in others):
            raise SizingError(f"{self.path}: figure {name} is printed with different values")
        return first


def output_path(folder, corner, bench):
    return Path(folder) / f"{corner}_{bench}.txt"


def read_corner(folder, corner):
    return {bench: Figures(output_path(folder, corner, bench)) for bench in BENCHES}


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

def kit_suffix(kit):
    if kit not in KITS:
        raise SizingError(f"unknown kit {kit!r}; give one of {', '.join(KITS)}")
    return KITS[kit]


def limits(suffix):
    with open(ROOT / LIMITS.format(suffix=suffix), "rb") as file:
        return tomllib.load(file)


def known_corners(suffix):
    return {corner["name"]: corner for corner in limits(suffix)["corner"]}


def slew_step(suffix):
    """Step size of the slew rows, so that the step bench runs once."""
    for row in limits(suffix).get("spec", []):
        if row.get("name") == "slew_rise" and "vstep" in row.get("at", {}):
            return row["at"]["vstep"]
    raise SizingError(f"{LIMITS.format(suffix=suffix)}: no slew_rise row with a vstep")


def simulate(suffix, corner, bench, folder):
    """Run one bench at one corner and keep its log as CORNER_BENCH.txt."""
    target = output_path(folder, corner, bench)
    target.unlink(missing_ok=True)
    scratch = Path(folder).resolve() / "signoff"
    config = CONFIG.format(suffix=suffix)
    command = ["signoff", "sim", config, bench, "--schematic", "--corner", corner, "--out", str(scratch)]
    if bench == "step":
        command += ["--at", f"vstep={slew_step(suffix)}"]

    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise SizingError("signoff is not on PATH") from None

    # signoff sim exits with 1 when a row misses its limit. Such a run is a
    # result and is kept; any other cause of a non-zero exit is a failure.
    if result.returncode != 0:
        lines = [line for line in (result.stdout + result.stderr).splitlines() if line.strip()]
        misses = [line for line in lines if MISSED_ROW.match(line)]
        faults = [line for line in lines if FAULT_WORDS.search(line)]
        if result.returncode != 1 or not misses or faults:
            cause = "; ".join(faults or misses or lines[-1:]) or "no output"
            raise SizingError(f"signoff sim {bench} at {corner} exited with {result.returncode}: {cause}")

    # signoff sim prints a shortened list of figures, so the full output is
    # taken from the run's ngspice log. The range rows run the loop bench at
    # the step's end levels too, and those runs are left out.
    logs = sorted(log for log in (scratch / "spec" / bench).glob("*/run.log") if "_vin_" not in log.parent.name)
    if len(logs) != 1:
        raise SizingError(f"signoff sim {bench} at {corner} left {len(logs)} run logs in {scratch}, not one")
    shutil.copyfile(logs[0], target)


# ----------------------------------------------------------------------------
# Equations
# ----------------------------------------------------------------------------

def battery_ratio(battery, cgs9):
    return battery / (battery + cgs9)


def transconductance(gm1, gm6, gm9, alpha):
    return 2 * gm1 * (1 + alpha * gm9 / gm6)


def swing_transconductance(g6_gain, gm6, gm9, alpha):
    """Equation (2) with the simulated swing of g6 in place of gm1/gm6."""
    return 2 * g6_gain * (gm6 + alpha * gm9)


def strong_inversion_beta(gm, current):
    return gm ** 2 / (2 * current)


def slew_boost(alpha, beta6, beta9):
    return (1 + alpha * math.sqrt(beta9 / beta6)) ** 2


def reference_slew(bias, load, alpha, beta6, beta9):
    return 2 * bias / load * slew_boost(alpha, beta6, beta9)


def release_swing(i6, i1, gm6):
    """Fall of V_SG6 when M6 drops from I6 to I6 - I1, in square law."""
    if not 0 < i1 < i6:
        raise SizingError(f"M6 carries {i6:.3e} A, not more than the pair current {i1:.3e} A")
    overdrive = 2 * i6 / gm6
    return overdrive * (1 - math.sqrt((i6 - i1) / i6))


def peak_current(i9, gm9, alpha, swing):
    return i9 * (1 + alpha * swing * gm9 / (2 * i9)) ** 2


def load_bound(gm1, gm5, gm6, gm9, alpha, cgs5, bottom_plate, battery, cgs10):
    series = battery * cgs10 / (battery + cgs10)
    return 6 * gm1 / gm5 * (1 + alpha * gm9 / gm6) * (cgs5 + bottom_plate + series)


def high_pass(conductance, battery, cgg9):
    return conductance / (2 * math.pi * (battery + cgg9))


def slew_reading(gbw, phase_margin, slew, step):
    """Predicted 10% to 90% slew reading of a step on the unity-gain buffer."""
    if not 0 < phase_margin < 90:
        raise SizingError(f"phase margin {phase_margin:.1f} deg is outside the two-pole model")

    # The model is a buffer with two poles and slew limiting, read on y.
    #   x' = clip(w_u (v_in - y), -SR, SR)
    #   y' = p2 (x - y)
    # with w_u = 2 pi GBW and p2 = w_u tan(PM). It is integrated by Heun's
    # method from rest with v_in = step.
    unity = 2 * math.pi * gbw
    pole = unity * math.tan(math.radians(phase_margin))

    def slope(x, y):
        return min(max(unity * (step - y), -slew), slew), pole * (x - y)

    low, high = 0.1 * step, 0.9 * step
    x = y = time = 0.0
    time_low = None
    dt = MODEL_TIME_STEP
    for _ in range(MODEL_STEPS):
        dx1, dy1 = slope(x, y)
        dx2, dy2 = slope(x + dx1 * dt, y + dy1 * dt)
        x_next = x + (dx1 + dx2) * dt / 2
        y_next = y + (dy1 + dy2) * dt / 2

        if time_low is None and y_next >= low:
            time_low = time + dt * (low - y) / (y_next - y)
        if y_next >= high:
            time_high = time + dt * (high - y) / (y_next - y)
            return 0.8 * step / (time_high - time_low)
        x, y, time = x_next, y_next, time + dt

    raise SizingError(f"the two-pole model never reaches 90% of the step in {MODEL_STEPS * dt * 1e6:g} us "
                      f"(GBW {gbw / 1e6:.3g} MHz, SR {slew / 1e6:.3g} V/us)")


def window(vdd, vsg3, vsg5, vsd3_sat, vsd5_sat):
    """Ceiling and floor of the input for which M5 and M3 stay saturated."""
    ceiling = vdd - vsg3 - vsd5_sat
    floor = vdd - vsg5 - vsg3 + vsd3_sat
    return ceiling, floor


def common_window(windows):
    """Least ceiling and greatest floor over {corner: (ceiling, floor)}."""
    ceiling_corner = min(windows, key=lambda corner: windows[corner][0])
    floor_corner = max(windows, key=lambda corner: windows[corner][1])
    return windows[ceiling_corner][0], ceiling_corner, windows[floor_corner][1], floor_corner


def step_fits(ceiling, floor, stack_floor, low, high):
    return max(floor, stack_floor) <= low and high <= ceiling


def stack_floor(folding_node, cascode_vdsat):
    """Lowest output for which M10C stays saturated above the folding node f2."""
    return folding_node + cascode_vdsat


# ----------------------------------------------------------------------------
# One corner
# ----------------------------------------------------------------------------

@dataclass
class Corner:
    name: str
    temp: float
    vdd: float
    bias: float
    battery: float
    alpha: float
    gm_boost: float
    transconductance: float
    gbw: float
    gbw_simulated: float
    phase_margin: float
    slew_boost: float
    reference_slew: float
    release_swing: float
    peak_current: float
    release_slew: float
    reading: float
    slew_rise: float
    slew_fall: float
    load_bound: float
    pseudo_conductance: float | None
    high_pass: float | None
    ceiling: float
    floor: float
    ceiling_simulated: float
    floor_simulated: float
    output: float
    folding_node: float
    cascode_vdsat: float
    stack_floor: float
    step_low: float
    step_high: float
    follower_gain: float
    g6_predicted: float
    g6_gain: float
    transconductance_simulated: float
    transconductance_swing: float


def evaluate(name, figures, temp, vdd, bias=BIAS["sky130"]):
    operating, loop, step = figures["operating"], figures["loop"], figures["step"]
    opened = figures["transconductance"]
    gm1, gm5, gm6, gm9 = (operating[f"{device}_gm"] for device in ("m1", "m5", "m6", "m9"))
    i1, i6, i9 = (operating[f"{device}_id"] for device in ("m1", "m6", "m9"))

    # M9 takes its gate from g6 through CBAT1, M10 from g5 through CBAT2
    alpha = battery_ratio(operating["cbat1"], operating["m9_cgs"])
    gm = transconductance(gm1, gm6, gm9, alpha)

    # Strong-inversion estimate of beta from the operating point
    beta6 = strong_inversion_beta(gm6, i6)
    beta9 = strong_inversion_beta(gm9, i9)

    swing = release_swing(i6, i1, gm6)
    peak = peak_current(i9, gm9, alpha, swing)
    gbw_simulated = loop["gbw_mhz"] * 1e6
    phase_margin = loop["phase_margin_deg"]
    release_slew = peak / LOAD

    # End points as the step deck wrote them
    step_low = step["vlow_v"]
    step_high = step_low + step["step_size"]

    # C_b is 0 on the schematic because the kit's MIM model has no bottom
    # plate. The extracted layout brings it.
    bound = load_bound(gm1, gm5, gm6, gm9, alpha, operating["m5_cgs"], 0.0,
                       operating["cbat2"], operating["m10_cgs"])

    # Only a bench that prints the pseudo-resistor's conductance gives a corner
    conductance = operating.values["pseudo_g"][0] if "pseudo_g" in operating.values else None
    frequency = None if conductance is None else high_pass(conductance, operating["cbat1"], operating["m9_cgg"])

    ceiling, floor = window(vdd, operating["m3_vgs"], operating["m5_vgs"],
                            operating["m3_vdsat"], operating["m5_vdsat"])

    # The cascode bias vcn sets f2, so the floor of the output is f2 plus
    # the saturation voltage of M10C, not the two saturation voltages.
    folding_node = operating["v_f2"]
    cascode_vdsat = operating["m10c_vdsat"]

    return Corner(
        name=name, temp=temp, vdd=vdd, bias=bias,
        battery=operating["cbat1"],
        alpha=alpha,
        gm_boost=2 * (1 + alpha * gm9 / gm6),
        transconductance=gm,
        gbw=gm / (2 * math.pi * LOAD),
        gbw_simulated=gbw_simulated,
        phase_margin=phase_margin,
        slew_boost=slew_boost(alpha, beta6, beta9),
        reference_slew=reference_slew(bias, LOAD, alpha, beta6, beta9),
        release_swing=swing,
        peak_current=peak,
        release_slew=release_slew,
        reading=slew_reading(gbw_simulated, phase_margin, release_slew, step_high - step_low),
        slew_rise=step["slew_rise"] * 1e6,
        slew_fall=step["slew_fall"] * 1e6,
        load_bound=bound,
        pseudo_conductance=conductance,
        high_pass=frequency,
        ceiling=ceiling,
        floor=floor,
        ceiling_simulated=operating["window_ceiling_v"],
        floor_simulated=operating["window_floor_v"],
        output=operating["v_out"],
        folding_node=folding_node,
        cascode_vdsat=cascode_vdsat,
        stack_floor=stack_floor(folding_node, cascode_vdsat),
        step_low=step_low,
        step_high=step_high,
        follower_gain=opened["fvf_gain"],
        g6_predicted=gm1 / gm6,
        g6_gain=opened["g6_gain"],
        transconductance_simulated=opened["gm_open"],
        transconductance_swing=swing_transconductance(opened["g6_gain"], gm6, gm9, alpha),
    )


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def number(value, scale, decimals):
    """Fixed decimals, or three significant digits where decimals is None."""
    if value is None:
        return "-"
    return f"{value * scale:.3g}" if decimals is None else f"{value * scale:.{decimals}f}"


def table(rows, align):
    """Rows of strings in columns, each aligned "l" or "r"."""
    widths = [max(len(row[column]) for row in rows) for column in range(len(align))]
    lines = []
    for row in rows:
        cells = [cell.ljust(width) if side == "l" else cell.rjust(width)
                 for cell, width, side in zip(row, widths, align)]
        lines.append("  ".join(cells).rstrip())
    return "\n".join(lines)


def corner_table(corner):
    limit = LOAD / LOAD_MARGIN
    verdict = "met" if corner.load_bound <= limit else "missed"
    reference = REFERENCE.get

    # figure, unit, scale, decimals, equation, simulated, reference, note
    rows = [
        ("C_BAT1", "pF", 1e12, 3, None, corner.battery, reference("battery"), ""),
        ("alpha = C_BAT/(C_BAT + C_gs9)", "", 1, 3, corner.alpha, None, reference("alpha"), ""),
        ("Gm boost 2(1 + alpha gm9/gm6)", "", 1, 2, corner.gm_boost, None, reference("gm_boost"), ""),
        ("Gm, equation (2)", "uS", 1e6, 1, corner.transconductance, corner.transconductance_simulated, None,
         f"open loop at 100 kHz, equation over simulation "
         f"{corner.transconductance / corner.transconductance_simulated:.2f}"),
        ("follower gain v(s3)/v(inp)", "V/V", 1, 3, 1.0, corner.follower_gain, None,
         "equation (2) takes the follower as ideal"),
        ("g6 swing v(g6)/v(inp) = gm1/gm6", "V/V", 1, 2, corner.g6_predicted, corner.g6_gain, None,
         f"simulation over equation {corner.g6_gain / corner.g6_predicted:.2f}"),
        ("Gm from the g6 swing, 2 (g6 swing)(gm6 + alpha gm9)", "uS", 1e6, 1, corner.transconductance_swing,
         corner.transconductance_simulated, None,
         f"equation over simulation {corner.transconductance_swing / corner.transconductance_simulated:.2f}"),
        ("GBW = Gm/(2 pi C_L)", "MHz", 1e-6, 2, corner.gbw, corner.gbw_simulated, reference("gbw"), ""),
        ("phase margin", "deg", 1, 1, None, corner.phase_margin, reference("phase_margin"), ""),
        ("SR boost (1 + alpha sqrt(b9/b6))^2", "", 1, 2, corner.slew_boost, None, reference("slew_boost"),
         "beta = gm^2/(2 id), strong inversion"),
        ("SR, equation (5)", "V/us", 1e-6, 2, corner.reference_slew, None, None,
         "beta = gm^2/(2 id), strong inversion"),
        ("M6 release swing", "mV", 1e3, 1, corner.release_swing, None, None, ""),
        ("M9 peak current", "uA", 1e6, 1, corner.peak_current, None, None, ""),
        ("SR rising, release swing", "V/us", 1e-6, 2, corner.release_slew, corner.slew_rise, None,
         "simulated as a 10% to 90% reading"),
        ("SR falling, release swing", "V/us", 1e-6, 2, corner.release_slew, corner.slew_fall, None,
         "simulated as a 10% to 90% reading"),
        ("reading rising, 10% to 90%", "V/us", 1e-6, 2, corner.reading, corner.slew_rise,
         reference("slew_rise"), "two-pole model"),
        ("reading falling, 10% to 90%", "V/us", 1e-6, 2, corner.reading, corner.slew_fall,
         reference("slew_fall"), "two-pole model"),
        ("output at the operating point", "V", 1, 3, None, corner.output, None, ""),
        ("folding node V_f2", "V", 1, 3, None, corner.folding_node, None, "set by vcn"),
        ("V_DS,sat10C", "V", 1, 3, None, corner.cascode_vdsat, None, ""),
        ("stack floor V_f2 + V_DS,sat10C", "V", 1, 3, corner.stack_floor, None, None,
         f"{'below' if corner.stack_floor <= corner.step_low else 'above'} the step's "
         f"low end at {corner.step_low:g} V"),
        ("C_L bound, equation (3)", "pF", 1e12, 2, corner.load_bound, None, None,
         f"{verdict}, limit {limit * 1e12:g} pF for 2x margin on {LOAD * 1e12:g} pF, C_b = 0"),
        ("pseudo-resistor conductance", "S", 1, None, None, corner.pseudo_conductance, None,
         "at the operating point"),
        ("high-pass corner 1/(2 pi R (C_BAT + C_gg9))", "Hz", 1, None, corner.high_pass, None, None,
         "spans decades over the corners"),
    ]
    header = ("figure", "unit", "equation", "simulated", "reference", "note")
    body = [(label, unit, number(equation, scale, decimals), number(simulated, scale, decimals),
             number(value, scale, decimals), note)
            for label, unit, scale, decimals, equation, simulated, value, note in rows]

    title = (f"Corner {corner.name} at {corner.temp:g} °C and VDD {corner.vdd:g} V, "
             f"C_L {LOAD * 1e12:g} pF, IB {corner.bias * 1e6:g} uA. "
             f"The reference column is the 0.5 um OTA at {REFERENCE_CONDITIONS}.")
    return title + "\n\n" + table([header, *body], "llrrrl")


def window_table(corners):
    header = ("corner", "ceiling", "ceiling", "floor", "floor", "stack")
    origin = ("", "equation", "sweep", "equation", "sweep", "floor")
    body = [(corner.name, f"{corner.ceiling:.3f}", f"{corner.ceiling_simulated:.3f}",
             f"{corner.floor:.3f}", f"{corner.floor_simulated:.3f}", f"{corner.stack_floor:.3f}")
            for corner in corners]

    equation = common_window({corner.name: (corner.ceiling, corner.floor) for corner in corners})
    sweep = common_window({corner.name: (corner.ceiling_simulated, corner.floor_simulated)
                           for corner in corners})
    stack = max(corners, key=lambda corner: corner.stack_floor)
    body.append(("common", f"{equation[0]:.3f}", f"{sweep[0]:.3f}",
                 f"{equation[2]:.3f}", f"{sweep[2]:.3f}", f"{stack.stack_floor:.3f}"))

    count = f"{len(corners)} corners" if len(corners) > 1 else "one corner"
    lines = [f"The input window of the FVF is listed below in V over {count}, from the operating point "
             f"(equation) and from the DC sweep of the operating bench. The stack floor is "
             f"V_f2 + V_DS,sat10C at the operating point, with the schematic's own cascode bias.", "",
             table([header, origin, *body], "lrrrrr"), ""]
    low = min(corner.step_low for corner in corners)
    high = max(corner.step_high for corner in corners)
    for source, (ceiling, ceiling_corner, floor, floor_corner) in (("equations", equation),
                                                                   ("DC sweep", sweep)):
        fits = step_fits(ceiling, floor, stack.stack_floor, low, high)
        lines.append(f"Common window from the {source}: {floor:.3f} V to {ceiling:.3f} V "
                     f"({ceiling - floor:.3f} V wide), ceiling at {ceiling_corner} and floor at {floor_corner}. "
                     f"The {low:g} V to {high:g} V step "
                     f"{'fits' if fits else 'does not fit'}.")
    lines.append(f"The output stack floor is {stack.stack_floor:.3f} V at {stack.name}.")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(prog="sizing.py",
                                     description="OTA sizing equations beside the schematic's simulations")
    parser.add_argument("--kit", default="sky130", help=f"one of {', '.join(KITS)} (default: sky130)")
    parser.add_argument("--corners", help="corners with commas between them (default: all seven)")
    parser.add_argument("--from", dest="source", type=Path,
                        help="read CORNER_BENCH.txt from this folder instead of simulating")
    options = parser.parse_args(arguments)

    try:
        suffix = kit_suffix(options.kit)
        known = known_corners(suffix)
        names = list(known) if options.corners is None else options.corners.split(",")
        unknown = [name for name in names if name not in known]
        if unknown:
            raise SizingError(f"unknown corner {', '.join(map(repr, unknown))}; give some of {', '.join(known)}")

        folder = options.source
        if folder is None:
            folder = Path(OUTPUT.format(suffix=suffix))
            folder.mkdir(parents=True, exist_ok=True)
            for name in names:
                for bench in BENCHES:
                    print(f"sizing: {bench} at {name}", file=sys.stderr, flush=True)
                    simulate(suffix, name, bench, folder)

        corners = [evaluate(name, read_corner(folder, name), known[name]["temp"], known[name]["vdd"],
                            BIAS[suffix])
                   for name in names]
    except SizingError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1

    print("\n\n".join([*(corner_table(corner) for corner in corners), window_table(corners)]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
