# ----------------------------------------------------------------------------
# extraction.py  schematic device names on a merged extraction
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

from .cell import OnagerError

PARAMETER = re.compile(r"(\w+)\s*=\s*(\S+)")


# ----------------------------------------------------------------------------
# Netlist cards
# ----------------------------------------------------------------------------

def cards(text):
    """The subcircuit's device cards, continuation lines joined, with the lines around them."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise OnagerError("netlist: a continuation line opens the file")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def bare(card):
    """The card with quoted expressions emptied, so that it splits into words."""
    return re.sub(r"'[^']*'", "''", card)


def transistor(card):
    """Name, model, four nodes and parameters of a MOS card, or None for any other card. A MOS card calls a
    subcircuit with four nodes and gives w and l."""
    if card[:1].upper() != "X":
        return None
    words = [word for word in bare(card).split() if "=" not in word]
    parameters = {key.lower(): value for key, value in PARAMETER.findall(bare(card))}
    if len(words) != 6 or "l" not in parameters or "w" not in parameters:
        return None
    return words[0], words[5].lower(), words[1:5], parameters


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.strip("'\""))
    if match is None:
        raise OnagerError(f"netlist: {text!r} is not a number")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def signature(model, nodes, parameters):
    drain, gate, source, body = nodes
    return model, tuple(sorted((drain, source))), gate, body, round(number(parameters["l"]), 6)


# ----------------------------------------------------------------------------
# Naming
# ----------------------------------------------------------------------------

def name_devices(extracted, schematic):
    """The extracted netlist with each merged transistor that matches one schematic device alone, by model,
    length and nets, under that device's name, and mult beside every m. Dummies and devices on nets that the
    layout does not label keep the extractor's names."""
    index = {}
    for card in cards(schematic):
        found = transistor(card)
        if found:
            name, model, nodes, parameters = found
            index.setdefault(signature(model, nodes, parameters), []).append((name, tuple(nodes)))
    if not index:
        raise OnagerError("schematic: no transistor found")

    matches = {}
    lines = cards(extracted)
    for number_, card in enumerate(lines):
        found = transistor(card)
        if found:
            names = index.get(signature(*found[1:]), [])
            if len(names) == 1:
                matches.setdefault(names[0], []).append(number_)
    matches = {name: numbers + [nodes] for (name, nodes), numbers in matches.items()}
    if not any(line.lstrip().lower().startswith(".subckt") for line in lines):
        raise OnagerError("extracted: no .subckt line")

    taken = {card.split()[0] for card in lines if card[:1].upper() == "X"}
    result = list(lines)
    named = []
    for name, (*numbers, nodes) in matches.items():
        if len(numbers) != 1 or name in taken:
            continue
        words = result[numbers[0]].split()
        words[0] = name

        # Drain and source as the schematic has them, so that a probe of the drain current keeps its sign
        if words[1] != nodes[0]:
            words[1], words[3] = words[3], words[1]
            swap = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
            words[5:] = [re.sub(r"^(ad|as|pd|ps)=", lambda m: swap[m.group(1)] + "=", word) for word in words[5:]]
        result[numbers[0]] = " ".join(words)
        named.append(name)
    for number_, card in enumerate(result):
        multiplier = re.search(r"\s[mM]=(\d+)", card)
        if multiplier and not re.search(r"\smult=", card):
            result[number_] = card + f" mult={multiplier.group(1)}"
    return "\n".join(result) + "\n", sorted(named)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m onager.extraction",
                                     description="Schematic device names on a merged extraction.")
    parser.add_argument("extracted", type=Path)
    parser.add_argument("schematic", type=Path)
    parser.add_argument("-o", "--output", type=Path, required=True)
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)
    try:
        text, named = name_devices(args.extracted.read_text(), args.schematic.read_text())
    except (OSError, OnagerError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    head = f"* {args.title}\n" if args.title else ""
    args.output.write_text(head + text)
    print(f"{len(named)} devices named as in the schematic")
    return 0


if __name__ == "__main__":
    sys.exit(main())
