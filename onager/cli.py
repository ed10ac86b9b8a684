# ----------------------------------------------------------------------------
# cli.py  command line front end, onager cell
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

import onager

from .check import CheckError, check_centroid, check_rings
from .kit import Kit, OnagerError, known_kits

# Keywords that each kind hands to its primitive
KINDS = {
    "mirror":    ("ratio", "l", "w", "fingers", "rows", "dummies", "ring", "name"),
    "diff_pair": ("w", "l", "fingers", "pattern", "dummies", "ring", "split", "followers", "bulk", "name"),
}
RINGS = ("body", "ptap", "ntap", "none")

# Primitive options: (metavar, type, meaning, values it may take)
OPTIONS = {
    "w":         ("W",    float, "finger width in um",                   "a number in um, such as 1.0"),
    "l":         ("L",    float, "gate length in um",                    "a number in um, such as 0.5"),
    "fingers":   ("N",    int,   "fingers per unit or device",           "a whole number, such as 2"),
    "ratio":     ("R",    str,   "reference and output units",           "whole numbers joined by ':', such as 1:4:4"),
    "pattern":   ("P",    str,   "order of the fingers",                 "device letters, such as ABBA"),
    "dummies":   ("N",    int,   "dummy fingers at each row end",        "a whole number, such as 1"),
    "rows":      ("N",    int,   "rows of units",                        "1 or 2"),
    "ring":      ("RING", str,   "guard ring, body, ptap, ntap or none", "body, ptap, ntap or none"),
    "split":     (None,   None,  "split-source form",                    "the flag alone, without a value"),
    "followers": ("N",    int,   "fingers of each follower",             "a whole number, such as 2"),
    "bulk":      ("BULK", str,   "bulk tie, rail or source",             "rail or source"),
    "name":      ("NAME", str,   "cell name",                            "letters, digits and '_', led by a letter"),
}

# Values of every argument, for the error lines
VALUES = {
    "command": "cell or check",
    "checker": "centroid or rings",
    "kind":    "mirror or diff_pair",
    "kit":     "one of " + ", ".join(known_kits()),
    "dev":     "a MOS device of the kit, such as nfet_01v8",
    "out":     "a path such as build/mirror.gds in an existing folder",
} | {name: values for name, (_, _, _, values) in OPTIONS.items()}


# ----------------------------------------------------------------------------
# Arguments
# ----------------------------------------------------------------------------

class Parser(argparse.ArgumentParser):
    """An argument parser whose usage errors are bad arguments of one line."""

    def error(self, message):
        raise OnagerError(one_line(message))


def one_line(message):
    """argparse's usage error as 'argument: detail; give values'."""
    found = re.fullmatch(r"argument (\S+): (.*)", message)
    missing = re.fullmatch(r"the following arguments are required: (.*)", message)
    extra = re.fullmatch(r"unrecognized arguments: (.*)", message)
    if found:
        spelling, detail = found.groups()
    elif missing:
        spelling = missing.group(1).split(", ")[0]
        detail = f"{spelling} is required"
    elif extra:
        spelling = extra.group(1).split()[0]
        return (f"{spelling.lstrip('-')}: {extra.group(1)} is not an argument of onager cell; "
                f"give only the arguments that onager cell --help lists")
    else:
        spelling, detail = "arguments", message

    name = spelling.split("/")[-1].lstrip("-").lower()
    if name in VALUES and "choose from" not in detail:
        detail += f"; give {VALUES[name]}"
    return f"{name}: {detail}"


def parser():
    top = Parser(prog="onager", description="Kit-aware analog layout primitives drawn with klayout.db.",
                 allow_abbrev=False)
    commands = top.add_subparsers(dest="command", metavar="COMMAND", required=True)

    # Options left out stay out of the namespace, so that the library's defaults stand
    cell = commands.add_parser("cell", help="draw one primitive and write its three views",
                               description="Draw one primitive and write PATH.gds, PATH.spice and PATH.json. "
                                           "Options left out take the library's defaults.",
                               allow_abbrev=False, argument_default=argparse.SUPPRESS)
    cell.add_argument("kind", metavar="KIND", choices=tuple(KINDS), help=VALUES["kind"])
    cell.add_argument("--kit", required=True, help=f"kit table, {VALUES['kit']}")
    cell.add_argument("--dev", required=True, help="MOS device of the kit")
    for name, (metavar, kind, meaning, _) in OPTIONS.items():
        users = [primitive for primitive, names in KINDS.items() if name in names]
        if len(users) == 1:
            meaning += f" ({users[0]})"
        if kind is None:
            cell.add_argument(f"--{name}", action="store_true", help=meaning)
        else:
            cell.add_argument(f"--{name}", metavar=metavar, type=kind, choices=RINGS if name == "ring" else None,
                              help=meaning)
    cell.add_argument("-o", "--out", required=True, metavar="PATH.gds",
                      help="layout file, with PATH.spice and PATH.json beside it")

    check = commands.add_parser("check", help="measure a cell's centroids or rings on its GDS",
                                description="Measure a drawn cell on its GDS against the intent of its JSON. "
                                            "A miss or an input that can't be measured exits with 1.",
                                allow_abbrev=False)
    check.add_argument("checker", metavar="CHECKER", choices=("centroid", "rings"), help=VALUES["checker"])
    check.add_argument("gds", metavar="CELL.gds", help="the cell's layout")
    check.add_argument("intent", metavar="CELL.json", help="the cell's intent, written beside its layout")
    return top


def stem(out):
    if not out.endswith(".gds") or Path(out).name == ".gds":
        raise OnagerError(f"out: {out!r} is not a file name ending in .gds; give {VALUES['out']}")
    return out[:-len(".gds")]


# ----------------------------------------------------------------------------
# Drawing and writing
# ----------------------------------------------------------------------------

def draw(options):
    kind = options["kind"]
    for name in OPTIONS:
        if name in options and name not in KINDS[kind]:
            users = " or ".join(primitive for primitive, names in KINDS.items() if name in names)
            raise OnagerError(f"{name}: --{name} is not an option of {kind}; give it with {users} only")
    given = {name: options[name] for name in KINDS[kind] if name in options}
    if given.get("ring") == "none":
        given["ring"] = None

    kit = Kit(options["kit"])
    return getattr(onager, kind)(kit, dev=options["dev"], **given)


def write(cell, path):
    try:
        cell.write(path)
    except OnagerError as error:
        message = str(error)
        if message.startswith("stem: "):
            message = "out: " + message[len("stem: "):]
        raise OnagerError(message) from None


def measure(options):
    checker = check_centroid if options["checker"] == "centroid" else check_rings
    try:
        lines = checker(options["gds"], options["intent"])
    except CheckError as error:
        if error.lines:
            print("\n".join(error.lines))
        print(f"onager: {options['checker']}: " + " ".join(str(error).splitlines()), file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


def main(argv=None):
    try:
        options = vars(parser().parse_args(argv))
        if options["command"] == "check":
            return measure(options)
        path = stem(options["out"])
        cell = draw(options)
        write(cell, path)
    except OnagerError as error:
        # A folder name may hold a newline, and the error must still be one line
        print("onager: " + " ".join(str(error).splitlines()), file=sys.stderr)
        return 2
    print(f"{cell.name}: {path}.gds, {path}.spice, {path}.json")
    return 0


if __name__ == "__main__":
    sys.exit(main())
