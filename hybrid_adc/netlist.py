"""SPICE netlist of a synthesized kit-cell netlist, from Yosys JSON."""

import argparse
import json
import re
import sys
from pathlib import Path


class NetlistError(Exception):
    pass


def cell_ports(kit_spice):
    """Port order of each subcircuit in the kit's cell netlist."""
    ports = {}
    text = Path(kit_spice).read_text().replace("\n+", " ")
    for match in re.finditer(r"(?im)^\.subckt\s+(\S+)\s+([^\n]*)", text):
        ports[match[1]] = [word for word in match[2].split() if "=" not in word]
    if not ports:
        raise NetlistError(f"{kit_spice} holds no .subckt")
    return ports


def clean(name):
    """A SPICE node name: dout[3] becomes dout_3."""
    return re.sub(r"_+$", "", re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\$")))


def net_names(module):
    """A readable name for every bit: port and register names where Yosys kept them."""
    names = {}
    for name, entry in sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0)):
        bits = entry["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in names:
                names[bit] = clean(name) if len(bits) == 1 else f"{clean(name)}_{index}"
    return names


def to_spice(design, top, ports, power="VDD", ground="VSS"):
    """The text of one .subckt TOP with the kit cells as X instances."""
    if top not in design.get("modules", {}):
        raise NetlistError(f"module {top} is not in the netlist")
    module = design["modules"][top]
    names = net_names(module)
    constant = {"0": ground, "1": power}

    def node(bit):
        if isinstance(bit, str):
            if bit not in constant:
                raise NetlistError(f"undriven bit {bit!r} in {top}")
            return constant[bit]
        return names.get(bit, f"n{bit}")

    pins = []
    for name, entry in module["ports"].items():
        bits = entry["bits"]
        pins += [clean(name)] if len(bits) == 1 else [f"{clean(name)}_{index}" for index in range(len(bits))]
    lines = [f".subckt {top} {' '.join(pins)} {power} {ground}"]
    for number, (_, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in ports:
            raise NetlistError(f"cell {kind} is not in the kit's netlist")
        nodes = []
        for pin in ports[kind]:
            if pin.upper() in ("VDD", "VPWR"):
                nodes.append(power)
            elif pin.upper() in ("VSS", "VGND"):
                nodes.append(ground)
            elif pin in cell["connections"]:
                nodes.append(node(cell["connections"][pin][0]))
            else:
                raise NetlistError(f"pin {pin} of {kind} is unconnected")
        lines.append(f"x{number} {' '.join(nodes)} {kind}")
    # Tie port names to their nets where Yosys gave the net another name
    for name, entry in module["ports"].items():
        bits = entry["bits"]
        for index, bit in enumerate(bits):
            pin = clean(name) if len(bits) == 1 else f"{clean(name)}_{index}"
            if node(bit) != pin:
                raise NetlistError(f"port {pin} is on net {node(bit)}; run opt_clean before writing")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json")
    parser.add_argument("kit_spice")
    parser.add_argument("output")
    parser.add_argument("--top", required=True)
    parser.add_argument("--power", default="VDD")
    parser.add_argument("--ground", default="VSS")
    args = parser.parse_args(argv)
    try:
        design = json.loads(Path(args.json).read_text())
        text = to_spice(design, args.top, cell_ports(args.kit_spice), args.power, args.ground)
    except (OSError, ValueError, NetlistError) as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(f"* {args.top} in kit cells, written by hybrid_adc.netlist from the Yosys netlist\n" + text)
    print(f"netlist: {args.output}: {text.count(chr(10)) - 2} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
