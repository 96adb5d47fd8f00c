#!/usr/bin/env python3
"""Merge parallel fingers of an extracted netlist"""

import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_(?:lv|hv)_[np]mos)\s+(.*)$", re.I)
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
SUMMED = ("w", "as", "ad", "ps", "pd")


class MergeError(Exception):
    pass


def value(text):
    found = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not found:
        raise MergeError(f"can't read the value {text!r}")
    return float(found.group(1)) * UNITS[found.group(2)]


def parameters(text):
    pairs = {}
    for item in text.split():
        if "=" not in item:
            raise MergeError(f"can't read the parameter {item!r}")
        key, raw = item.split("=", 1)
        pairs[key.lower()] = raw
    for key in ("w", "l"):
        if key not in pairs:
            raise MergeError(f"a transistor has no {key}")
    return pairs


def merge(lines):
    """Transistors that share model, gate, bulk, length and their two diffusion nets become one device,
    and those whose four terminals are one net are left out.

    Each finger's source and drain are ordered by name, so that a finger drawn the other way round joins
    its neighbours with its areas and perimeters exchanged. The merged device keeps the fingers' count as ng.
    """
    groups = OrderedDict()
    out = []
    for line in lines:
        found = MOS.match(line)
        if not found:
            out.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = found.groups()
        pairs = parameters(rest)
        # Drop the shorted dummies, which carry nothing and leave KLU with a singular operating point.
        if drain == gate == source == bulk:
            continue
        numbers = {key: value(pairs.get(key, "0")) for key in SUMMED}
        if drain > source:
            drain, source = source, drain
            numbers["as"], numbers["ad"] = numbers["ad"], numbers["as"]
            numbers["ps"], numbers["pd"] = numbers["pd"], numbers["ps"]
        extra = tuple(sorted((key, raw) for key, raw in pairs.items() if key not in SUMMED + ("l", "ng", "m")))
        key = (model.lower(), drain, gate, source, bulk, value(pairs["l"]), extra)
        fingers = int(pairs.get("ng", "1")) * int(pairs.get("m", "1"))
        if key not in groups:
            groups[key] = {"name": name, "fingers": 0, **{item: 0.0 for item in SUMMED}}
            out.append(key)
        group = groups[key]
        group["fingers"] += fingers
        for item in SUMMED:
            group[item] += numbers[item]

    text = []
    for entry in out:
        if isinstance(entry, str):
            text.append(entry)
            continue
        model, drain, gate, source, bulk, length, extra = entry
        group = groups[entry]
        sizes = (f"w={group['w'] * 1e6:.6g}u l={length * 1e6:.6g}u ng={group['fingers']} "
                 f"as={group['as'] * 1e12:.6g}p ad={group['ad'] * 1e12:.6g}p "
                 f"ps={group['ps'] * 1e6:.6g}u pd={group['pd'] * 1e6:.6g}u")
        others = "".join(f" {key}={raw}" for key, raw in extra)
        text.append(f"{group['name']} {drain} {gate} {source} {bulk} {model} {sizes}{others}")
    return text, len(groups)


def islands(lines):
    """Drop the nets that touch nothing but capacitors, with their capacitors and their tie to ground.

    Magic gives each resistor's body a net of its own, which the extraction holds to ground through
    1e15 ohm; such nets leave the operating point all but singular.
    """
    used = set()
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith(("*", "Cw", "Rfloat", ".ends")):
            continue
        if fields[0].lower() == ".subckt":
            used.update(fields[2:])
        elif fields[0][0] in "XxRrCc":
            nodes = [field for field in fields[1:] if "=" not in field]
            used.update(nodes[:-1])
    floating = {line.split()[1] for line in lines if line.startswith("Rfloat")} - used
    kept = [line for line in lines
            if not (line.startswith("Rfloat") and line.split()[1] in floating)
            and not (line.startswith("Cw") and set(line.split()[1:3]) & floating)]
    return kept, len(floating)


def main(source, target):
    lines = Path(source).read_text().splitlines()
    before = sum(1 for line in lines if MOS.match(line))
    lines, dropped = islands(lines)
    merged, after = merge(lines)
    merged.insert(1, f"* parallel fingers merged by layout/merge.py from {Path(source).name}")
    if before == 0:
        raise MergeError(f"{source} holds no transistor")
    Path(target).write_text("\n".join(merged) + "\n")
    print(f"merged {before} transistor fingers into {after} devices, dropped {dropped} floating nets: {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: merge.py EXTRACTED MERGED")
    try:
        main(sys.argv[1], sys.argv[2])
    except (MergeError, OSError) as error:
        sys.exit(f"merge failed: {error}")
