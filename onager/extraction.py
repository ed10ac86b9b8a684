# ----------------------------------------------------------------------------
# extraction.py  merged fingers with schematic names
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
# Merging and naming
# ----------------------------------------------------------------------------

AREAS = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


def plain(parameters, key):
    value = parameters.get(key, "0")
    if not re.fullmatch(r"[-+0-9.eE]+", value):
        raise OnagerError(f"extracted: {key}={value} is not a plain number")
    return float(value)


def merge(cards_, named, forms):
    """One card for each set of parallel fingers: those of one model and length on the same four nets. The
    set takes the schematic's name and form where it matches one schematic device alone, with the drain that
    the schematic gives it. Fingers with all four terminals on one net carry nothing and are left out."""
    sets, order = {}, []
    for card in cards_:
        found = transistor(card)
        if found is None:
            order.append(card)
            continue
        name, model, nodes, parameters = found
        if len(set(nodes)) == 1:
            continue
        key = signature(model, nodes, parameters)
        if key not in sets:
            sets[key] = []
            order.append(key)
        sets[key].append((nodes, parameters, name))

    result = []
    for item in order:
        if isinstance(item, str):
            result.append(item)
            continue
        fingers = sets[item]
        name, drain = named.get(item, (None, fingers[0][0][0]))
        widths = {plain(parameters, "w") for _, parameters, _ in fingers}
        total = {key: 0.0 for key in AREAS}
        for nodes, parameters, _ in fingers:
            for key in AREAS:
                # A finger turned the other way has its source where the set has its drain
                total[key if nodes[0] == drain else AREAS[key]] += plain(parameters, key)
        nodes = fingers[0][0]
        if nodes[0] != drain:
            nodes = [nodes[2], nodes[1], nodes[0], nodes[3]]
        count, width = len(fingers), sum(plain(parameters, "w") for _, parameters, _ in fingers)

        # A set that no schematic device claims keeps its first finger's name, which no other card has
        label = name or fingers[0][2]
        card = f"{label} {' '.join(nodes)} {item[0]}"
        units = forms.get(name, 1)
        if count > 1 and units == count and len(widths) == 1:
            # Units of the schematic, each its own instance there, keep their multiplier and its mult
            each = {key: value / count for key, value in total.items()}
            card += (f" ad={each['ad']:.6g} as={each['as']:.6g} pd={each['pd']:.6g} ps={each['ps']:.6g}"
                     f" w={width / count:.6g} l={fingers[0][1]['l']} mult={count} m={count}")
        else:
            card += (f" ad={total['ad']:.6g} as={total['as']:.6g} pd={total['pd']:.6g} ps={total['ps']:.6g}"
                     f" w={width:.6g} l={fingers[0][1]['l']}" + (f" nf={count}" if count > 1 else ""))
        result.append(card)
    return result


def capacitors(cards_):
    """The cards with the parasitic capacitors in order of their nets and renumbered. Magic writes them in
    an order that changes from build to build, and ngspice's start-up in the slew train depends on it."""
    found = [index for index, card in enumerate(cards_) if card[:1].upper() == "C"]
    parts = []
    for index in found:
        words = bare(cards_[index]).split()
        if len(words) != 4:
            raise OnagerError(f"extracted: {cards_[index]!r} is not a capacitor of two nets and a value")
        parts.append((*sorted(words[1:3]), number(words[3]), words[3]))
    result = list(cards_)
    for serial, (index, (first, second, _, value)) in enumerate(zip(found, sorted(parts))):
        result[index] = f"C{serial} {first} {second} {value}"
    return result


def name_devices(extracted, schematic):
    """The extracted netlist of one card per finger with each set of parallel fingers merged into one device.
    A set that matches one schematic device alone, by model, length and nets, takes that device's name and
    form, of nf fingers or of mult units. Other sets keep a name of the extractor's kind, and nf."""
    index, forms = {}, {}
    for card in cards(schematic):
        found = transistor(card)
        if found:
            name, model, nodes, parameters = found
            index.setdefault(signature(model, nodes, parameters), []).append((name, nodes[0]))
            forms[name] = round(number(parameters.get("mult", parameters.get("m", "1"))))
    if not index:
        raise OnagerError("schematic: no transistor found")

    lines = cards(extracted)
    if not any(line.lstrip().lower().startswith(".subckt") for line in lines):
        raise OnagerError("extracted: no .subckt line")
    named = {key: names[0] for key, names in index.items() if len(names) == 1}
    result = capacitors(merge(lines, named, forms))
    taken = [card.split()[0] for card in result if transistor(card)]
    return "\n".join(result) + "\n", sorted(name for name in taken if name in forms)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m onager.extraction",
                                     description="Merged fingers with schematic names on an extraction.")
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
