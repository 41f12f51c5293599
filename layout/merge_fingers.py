"""Merge the parallel fingers of an extracted netlist into one device each.

Magic gives each finger of a finger array as its own transistor. Fingers that share gate, body, model, length
and finger width and join the same two nets become one finger repeated by m, with the array's diffusion areas
and perimeters shared out per finger. Every other line, the wiring capacitors among them, is kept as it is.

The kit's nfet cards hold fixed body resistors (rbodymod = 1) that its wrapper does not scale with nf, so one
device of nf fingers would carry nf times the array's body resistance. A finger repeated by m keeps each
finger's own body network, and mult = m keeps the mismatch of the whole array's area.

    python3 layout/merge_fingers.py EXTRACTED MERGED
"""
import re
import sys
from collections import OrderedDict
from pathlib import Path

SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def number(text):
    """A SPICE number with its scale suffix: Magic writes a long perimeter as 1.74298k."""
    found = re.fullmatch(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?", text.lower())
    if not found:
        raise ValueError(f"not a number: {text!r}")
    return float(found.group(1)) * SCALE.get(found.group(2) or "", 1.0)


def logical_lines(text):
    """Lines with SPICE continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_transistor(line):
    """(name, [d, g, s, b], model, {parameter: value}) of a MOSFET line, or None for any other line."""
    words = line.split()
    if len(words) < 6 or words[0][0] not in "Xx" or "fet" not in words[5]:
        return None
    parameters = OrderedDict()
    for word in words[6:]:
        key, _, value = word.partition("=")
        if not value:
            raise ValueError(f"unparsed word {word!r} in: {line}")
        parameters[key.lower()] = number(value)
    for key in ("w", "l"):
        if key not in parameters:
            raise ValueError(f"transistor without {key}: {line}")
    if parameters.pop("nf", 1.0) != 1.0 or parameters.pop("m", 1.0) != 1.0 or parameters.pop("mult", 1.0) != 1.0:
        raise ValueError(f"already a multi-finger device: {line}")
    return words[0], words[1:5], words[5], parameters


def merge(text):
    """Text of the netlist with parallel fingers merged."""
    groups, order, kept = {}, [], []
    for line in logical_lines(text):
        found = parse_transistor(line)
        if found is None:
            kept.append(line)
            continue
        name, (drain, gate, source, body), model, parameters = found
        key = (model, gate, body, frozenset((drain, source)), round(parameters["l"], 6), round(parameters["w"], 6))
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "gate": gate, "body": body,
                           "model": model, "l": parameters["l"], "fingers": 0,
                           "area": {drain: 0.0, source: 0.0}, "perimeter": {drain: 0.0, source: 0.0}, "w": 0.0}
            order.append(key)
            kept.append(key)
        group = groups[key]
        group["fingers"] += 1
        group["w"] += parameters["w"]
        group["area"][drain] += parameters.get("ad", 0.0)
        group["area"][source] += parameters.get("as", 0.0)
        group["perimeter"][drain] += parameters.get("pd", 0.0)
        group["perimeter"][source] += parameters.get("ps", 0.0)

    out = []
    for entry in kept:
        if isinstance(entry, str):
            out.append(entry)
            continue
        group = groups[entry]
        drain, source = group["drain"], group["source"]
        fingers = group["fingers"]
        out.append(f"{group['name']} {drain} {group['gate']} {source} {group['body']} {group['model']} "
                   f"ad={group['area'][drain] / fingers:.8g} pd={group['perimeter'][drain] / fingers:.8g} "
                   f"as={group['area'][source] / fingers:.8g} ps={group['perimeter'][source] / fingers:.8g} "
                   f"w={group['w'] / fingers:.8g} l={group['l']:.6g} mult={fingers} m={fingers}")
    return "\n".join(out) + "\n"


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED MERGED")
    source = Path(sys.argv[1])
    if not source.is_file():
        sys.exit(f"merge_fingers: {source} is missing")
    text = source.read_text()
    if not re.search(r"(?im)^\s*\.subckt\s", text):
        sys.exit(f"merge_fingers: {source} holds no subcircuit")
    merged = merge(text)
    Path(sys.argv[2]).write_text(f"* parallel fingers merged by layout/merge_fingers.py from {source.name}\n" + merged)


if __name__ == "__main__":
    main()
