# ----------------------------------------------------------------------------
# benchmark.py  build time and memory of each test cell
# ----------------------------------------------------------------------------

import argparse
import json
import resource
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from .capacitor import mim_array
from .kit import Kit, OnagerError, known_kits
from .primitives import diff_pair, mirror, transistors
from .testcells import CELLS, MIMS, PAIR_NETS, PAIRS, ROWS

TIME_TARGET   = 0.01            # build time over the cell's drc and lvs time
MEMORY_TARGET = 200.0           # MB, peak resident memory of the child
CHECKS        = ("drc", "lvs")
REPORTS       = "build/signoff"

# The child stamps the clock before it imports onager, so that the imports are
# timed apart from the build. Under python -m the package would load first.
CHILD = "import sys, time; start = time.perf_counter(); from onager.benchmark import child; child(start, sys.argv[1:])"


class ReportError(Exception):
    """A sign-off report, or a part of one, that the benchmark can't use."""


@dataclass(frozen=True)
class Check:
    seconds: float
    items: tuple


# ----------------------------------------------------------------------------
# Sign-off report
# ----------------------------------------------------------------------------

def report_path(reports, suffix):
    return Path(reports) / f"primitives_{suffix}" / "report.json"


def read_report(path):
    """The drc and lvs checks of one report by name. A check that the report lacks is left out."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ReportError(f"no report {path}") from None
    except OSError as error:
        raise ReportError(f"report {path} can't be read ({error.strerror})") from None
    try:
        report = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"report {path} is not JSON ({error.msg} at line {error.lineno})") from None

    checks = report.get("checks") if isinstance(report, dict) else None
    if not isinstance(checks, dict):
        raise ReportError(f"report {path} has no table of checks")

    found = {}
    for name in CHECKS:
        if name not in checks:
            continue
        entry = checks[name]
        seconds = entry.get("seconds") if isinstance(entry, dict) else None
        items = entry.get("items") if isinstance(entry, dict) else None
        timed = isinstance(seconds, (int, float)) and not isinstance(seconds, bool)
        named = isinstance(items, list) and all(isinstance(item, dict) and isinstance(item.get("name"), str)
                                                for item in items)
        if not (timed and named):
            raise ReportError(f"report {path} has a {name} check without its seconds and named items")
        found[name] = Check(float(seconds), tuple(item["name"] for item in items))
    return found


def signoff_seconds(checks, cell):
    """The cell's drc and lvs time: each check's seconds shared evenly among its items."""
    total = 0.0
    for name in CHECKS:
        check = checks.get(name)
        if check is None:
            raise ReportError(f"report has no {name} check")
        if cell not in check.items:
            raise ReportError(f"report has no {name} item for {cell}")
        total += check.seconds / len(check.items)
    if total <= 0:
        raise ReportError("report gives its drc and lvs checks no time")
    return total


def judge(build_seconds, peak_mb, signoff):
    """The ratio of build time to sign-off time, and the targets that the cell misses."""
    ratio = build_seconds / signoff
    misses = []
    if ratio >= TIME_TARGET:
        misses.append(f"over {TIME_TARGET:.0%}")
    if peak_mb >= MEMORY_TARGET:
        misses.append(f"over {MEMORY_TARGET:g} MB")
    return ratio, misses


# ----------------------------------------------------------------------------
# Test cells
# ----------------------------------------------------------------------------

def kits():
    """Every kit with test cells, in the order that the tables first name them."""
    return list(dict.fromkeys([*CELLS, *ROWS, *PAIRS, *MIMS]))


def cell_names(kit_name):
    return [entry[0] for table in (CELLS, ROWS, PAIRS, MIMS) for entry in table.get(kit_name, [])]


def draw(kit, name):
    """One test cell, drawn with the arguments that testcells.build gives it."""
    for cell, device, ratio, w, l, fingers, ring in CELLS.get(kit.name, []):
        if cell == name:
            return mirror(kit, device, ratio=ratio, w=w, l=l, fingers=fingers, ring=ring, name=name)
    for cell, device, pattern, w, l, dummies, ring in ROWS.get(kit.name, []):
        if cell == name:
            return transistors(kit, device, w, l, pattern, PAIR_NETS, dummies=dummies, ring=ring, name=name)
    for cell, device, w, l, fingers, pattern, split, followers, bulk in PAIRS.get(kit.name, []):
        if cell == name:
            return diff_pair(kit, device, w=w, l=l, fingers=fingers, pattern=pattern, split=split,
                             followers=followers, bulk=bulk, name=name)
    for cell, device, ratio, w, l, units in MIMS.get(kit.name, []):
        if cell == name:
            return mim_array(kit, device, w, l, ratio=ratio, units=units, name=name)
    raise OnagerError(f"cell: {name} is no test cell of {kit.name}; give one of {', '.join(cell_names(kit.name))}")


# ----------------------------------------------------------------------------
# Child process, one cell
# ----------------------------------------------------------------------------

def child(start, argv):
    kit_name, name, folder = argv
    kit = Kit(kit_name)
    ready = time.perf_counter()

    cell = draw(kit, name)
    cell.write(Path(folder) / name)
    done = time.perf_counter()

    # ru_maxrss is in KiB on Linux
    peak = resource.getrusage(resource.RUSAGE_SELF).ru_maxrss * 1024 / 1e6
    print(json.dumps({"import_seconds": ready - start, "build_seconds": done - ready, "peak_mb": peak}))


def measure(kit_name, name, folder):
    """Import time, build time and peak memory of one cell, from a fresh interpreter."""
    run = subprocess.run([sys.executable, "-c", CHILD, kit_name, name, str(folder)], capture_output=True, text=True)
    if run.returncode != 0:
        lines = run.stderr.strip().splitlines() or [f"exit {run.returncode}"]
        raise RuntimeError(f"build failed: {lines[-1]}")
    try:
        return json.loads(run.stdout.strip().splitlines()[-1])
    except (IndexError, json.JSONDecodeError):
        raise RuntimeError("build gave no measurement") from None


# ----------------------------------------------------------------------------
# Printing
# ----------------------------------------------------------------------------

HEADER = """\
Build benchmark of the onager test cells, each drawn and written in a child process of its own.
Build is the draw and the write of the three views. Import covers onager, klayout.db and the kit table.
Peak is the child's ru_maxrss, so it includes the Python interpreter and the klayout module.
Sign-off is the cell's drc and lvs time. The report times whole checks, so each cell gets an even share.
Targets are a build under {time:.0%} of sign-off and a peak under {memory:g} MB.
"""

WIDTHS  = (9, 9, 8, 10, 8)
COLUMNS = ("import ms", "build ms", "peak MB", "sign-off s", "ratio")


def line(name, figures, result):
    return f"  {name:20}" + "".join(f"  {text:>{width}}" for text, width in zip(figures, WIDTHS)) + f"  {result}"


def plural(count, noun):
    return f"{count} {noun}" + ("" if count == 1 else "s")


def row(name, measured=None, signoff=None, ratio=None, result=""):
    figures = ["-"] * len(COLUMNS)
    if measured is not None:
        figures[:3] = [f"{measured['import_seconds'] * 1000:.1f}", f"{measured['build_seconds'] * 1000:.1f}",
                       f"{measured['peak_mb']:.1f}"]
    if signoff is not None:
        figures[3:] = [f"{signoff:.3f}", f"{ratio:.2%}"]
    return line(name, figures, result)


# ----------------------------------------------------------------------------
# One kit
# ----------------------------------------------------------------------------

def bench_kit(kit_name, suffix, reports, folder):
    """Measure and print every test cell of one kit. Returns the number of cells that can't be judged."""
    names = cell_names(kit_name)
    print(f"{kit_name}, {plural(len(names), 'test cell')}")

    checks, trouble = {}, None
    if suffix is None:
        print(f"  no report, as the Makefile gives {kit_name} no SUFFIX_{kit_name}")
        trouble = "no report"
    else:
        path = report_path(reports, suffix)
        try:
            checks = read_report(path)
            print(f"  report {path}")
            for name in CHECKS:
                if name in checks:
                    print(f"  {name} took {checks[name].seconds:.1f} s over {len(checks[name].items)} items")
        except ReportError as error:
            print(f"  {error}")
            trouble = "report unreadable" if path.exists() else "no report"

    if kit_name not in known_kits():
        print(f"  no kit table onager/kits/{kit_name}.toml, so no cell can be built")
        for name in names:
            print(row(name, result="no kit table"))
        print(f"{kit_name}: no cell judged, as the kit table is missing")
        return len(names)

    folder.mkdir(parents=True, exist_ok=True)
    print(line("cell", COLUMNS, "result"))
    met, missed, unjudged = [], [], []
    for name in names:
        try:
            measured = measure(kit_name, name, folder)
        except RuntimeError as error:
            print(row(name, result=str(error)))
            unjudged.append(name)
            continue

        problem = trouble
        if not problem:
            try:
                signoff = signoff_seconds(checks, name)
            except ReportError as error:
                problem = str(error)
        if problem:
            print(row(name, measured, result=problem))
            unjudged.append(name)
            continue

        ratio, misses = judge(measured["build_seconds"], measured["peak_mb"], signoff)
        print(row(name, measured, signoff, ratio, " and ".join(misses) or "meets both"))
        (missed if misses else met).append(name)

    summary = f"{kit_name}: {len(met)} of {len(names)} cells meet both targets."
    if missed:
        summary += f" Not met: {', '.join(missed)}."
    if unjudged:
        summary += f" Not judged: {', '.join(unjudged)}."
    print(summary)
    return len(unjudged)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def suffix_pair(text):
    kit_name, equals, suffix = text.partition("=")
    if not (kit_name and equals and suffix):
        raise argparse.ArgumentTypeError(f"{text!r} is not KIT=SUFFIX; give a pair such as ihp-sg13g2=sg13g2")
    return kit_name, suffix


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m onager.benchmark")
    parser.add_argument("-o", "--out", default="build/bench", help="output folder, one subfolder per kit")
    parser.add_argument("--suffix", type=suffix_pair, action="append", default=[], metavar="KIT=SUFFIX",
                        help="configuration suffix of a kit, as the Makefile maps it")
    parser.add_argument("--reports", default=REPORTS, help="folder of the sign-off runs")
    options = parser.parse_args(argv)
    suffixes = dict(options.suffix)

    print(HEADER.format(time=TIME_TARGET, memory=MEMORY_TARGET))
    if not kits():
        print("No kit has test cells, so nothing was judged.")
        return 1

    unjudged = 0
    for kit_name in kits():
        unjudged += bench_kit(kit_name, suffixes.get(kit_name), options.reports, Path(options.out) / kit_name)
        print()

    if unjudged:
        print(f"{plural(unjudged, 'cell')} could not be judged, so the benchmark fails.")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
