# Fold extracted fingers
"""Fold the fingers of the extracted OTA back into one multi-finger device each.

Magic extracts every finger of a PCell as its own MOSFET, which more than doubles the devices
that every macro transient evaluates. Fingers on the same nets, model and length become one
device with the summed width and junction geometry and ng set to their count. Dummies, whose
terminals all sit on one net, are dropped, as LVS drops them. Every capacitor is kept."""

import re
import sys
from pathlib import Path

MOSFET = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_(?:lv|hv)_(?:n|p)mos)\s+(.*)$", re.I)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def number(text):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)([fpnum]?)", text.strip(), re.I)
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match[1]) * SCALE[match[2].lower()]


def parameters(text):
    found = {}
    for word in text.split():
        if "=" not in word:
            raise ValueError(f"unexpected word {word!r} among the parameters")
        name, value = word.split("=", 1)
        found[name.lower()] = value
    return found


def fold(lines):
    """The netlist lines with every group of parallel fingers folded into one device."""
    out, groups, order = [], {}, []
    for line in lines:
        match = MOSFET.match(line)
        if not match:
            out.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        if drain == gate == source == bulk:
            continue
        params = parameters(rest)
        for needed in ("w", "l", "ad", "as", "pd", "ps"):
            if needed not in params:
                raise ValueError(f"{name} has no {needed}")
        if int(params.get("m", "1")) != 1 or int(params.get("ng", "1")) != 1:
            raise ValueError(f"{name} is not a single finger")
        ends = tuple(sorted((drain, source)))
        key = (ends, gate, bulk, model.lower(), number(params["l"]), params.get("pre_layout", ""))
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "gate": gate, "bulk": bulk,
                           "model": model, "l": params["l"], "pre_layout": params.get("pre_layout"),
                           "w": 0.0, "ng": 0, "area": {}, "perimeter": {}}
            order.append(key)
            out.append(key)
        group = groups[key]
        group["w"] += number(params["w"])
        group["ng"] += 1
        for net, area, perimeter in ((drain, params["ad"], params["pd"]), (source, params["as"], params["ps"])):
            group["area"][net] = group["area"].get(net, 0.0) + number(area)
            group["perimeter"][net] = group["perimeter"].get(net, 0.0) + number(perimeter)
    text = []
    for item in out:
        if isinstance(item, tuple):
            group = groups[item]
            drain, source = group["drain"], group["source"]
            extra = f" pre_layout={group['pre_layout']}" if group["pre_layout"] is not None else ""
            text.append(f"{group['name']} {drain} {group['gate']} {source} {group['bulk']} {group['model']} "
                        f"w={group['w']:.6g} l={group['l']} ng={group['ng']} "
                        f"ad={group['area'].get(drain, 0.0):.6g} pd={group['perimeter'].get(drain, 0.0):.6g} "
                        f"as={group['area'].get(source, 0.0):.6g} ps={group['perimeter'].get(source, 0.0):.6g}{extra}")
        else:
            text.append(item)
    return text


def main(argv):
    if len(argv) != 2:
        print("usage: python3 layout/fold.py EXTRACTED.spice FOLDED.spice", file=sys.stderr)
        return 2
    source = Path(argv[0])
    if not source.is_file():
        print(f"fold: {source} is missing: run signoff extract first", file=sys.stderr)
        return 1
    lines = source.read_text().splitlines()
    try:
        folded = fold(lines)
    except ValueError as error:
        print(f"fold: {source}: {error}", file=sys.stderr)
        return 1
    before = sum(bool(MOSFET.match(line)) for line in lines)
    after = sum(bool(MOSFET.match(line)) for line in folded)
    Path(argv[1]).write_text("\n".join(folded) + "\n")
    print(f"fold: {before} extracted MOSFETs folded into {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
