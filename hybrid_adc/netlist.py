"""SPICE netlist of a kit-cell netlist, from Yosys JSON or gate-level Verilog."""

import argparse
import json
import re
import subprocess
import sys
import tempfile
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
    names, taken = {}, set()
    for name, entry in sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0)):
        bits = entry["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in names:
                readable = clean(name) if len(bits) == 1 else f"{clean(name)}_{index}"
                # Keep two nets apart whose names clean to the same text (a[1] and a_1)
                names[bit] = readable if readable not in taken else f"n{bit}"
                taken.add(names[bit])
    return names


def run_yosys(script, output):
    """Run a Yosys script that writes output, and return its JSON."""
    done = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
    if done.returncode != 0:
        lines = [line for line in (done.stderr + done.stdout).splitlines() if line.strip()]
        raise NetlistError(f"yosys failed: {lines[-1] if lines else f'exit {done.returncode}'}")
    try:
        return json.loads(Path(output).read_text())
    except (OSError, ValueError) as error:
        raise NetlistError(f"yosys wrote no netlist: {error}") from error


def read_verilog(verilog, liberty, top):
    """A gate-level Verilog netlist as Yosys JSON, with the kit's cells as blackboxes from Liberty."""
    with tempfile.TemporaryDirectory() as folder:
        output = Path(folder) / "netlist.json"
        return run_yosys(f"read_liberty -lib {liberty}; read_verilog {verilog}; "
                         f"hierarchy -check -top {top}; write_json {output}", output)


def rtl_ports(sources, top):
    """Port names of the RTL top in their declared order."""
    with tempfile.TemporaryDirectory() as folder:
        output = Path(folder) / "ports.json"
        design = run_yosys(f"read_slang {' '.join(map(str, sources))} --top {top}; proc; write_json {output}", output)
    if top not in design.get("modules", {}):
        raise NetlistError(f"module {top} is not in the RTL")
    return list(design["modules"][top]["ports"])


def to_spice(design, top, ports, power="VDD", ground="VSS", order=None):
    """The text of one .subckt TOP with the kit cells as X instances, its pins in the order of the
    port names order if given."""
    if top not in design.get("modules", {}):
        raise NetlistError(f"module {top} is not in the netlist")
    module = design["modules"][top]
    if order is not None:
        if sorted(order) != sorted(module["ports"]):
            raise NetlistError(f"the ports of {top} differ from the order given: "
                               f"{sorted(set(order) ^ set(module['ports']))}")
        module = dict(module, ports={name: module["ports"][name] for name in order})
    names = net_names(module)
    constant = {"0": ground, "1": power}

    def node(bit):
        if isinstance(bit, str):
            if bit not in constant:
                raise NetlistError(f"undriven bit {bit!r} in {top}")
            return constant[bit]
        return names.get(bit, f"n{bit}")

    def direction(kind, pin):
        cell_ports = design["modules"].get(kind, {}).get("ports", {})
        return cell_ports.get(pin, {}).get("direction")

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
            elif cell["connections"].get(pin):
                nodes.append(node(cell["connections"][pin][0]))
            elif direction(kind, pin) == "output":
                # An open output, such as a clock tree's dummy load, gets a node of its own
                nodes.append(f"open_{number}_{clean(pin)}")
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
    parser.add_argument("netlist", help="Yosys JSON, or gate-level Verilog (.v) with --liberty")
    parser.add_argument("kit_spice")
    parser.add_argument("output")
    parser.add_argument("--top", required=True)
    parser.add_argument("--liberty", help="the kit's cell Liberty, to read a Verilog netlist")
    parser.add_argument("--rtl", nargs="+", help="RTL whose top gives the order of the pins")
    parser.add_argument("--power", default="VDD")
    parser.add_argument("--ground", default="VSS")
    args = parser.parse_args(argv)
    try:
        if args.netlist.endswith(".v"):
            if not args.liberty:
                raise NetlistError("a Verilog netlist needs --liberty")
            design, source = read_verilog(args.netlist, args.liberty, args.top), "gate-level Verilog"
        else:
            design, source = json.loads(Path(args.netlist).read_text()), "Yosys netlist"
        order = rtl_ports(args.rtl, args.top) if args.rtl else None
        text = to_spice(design, args.top, cell_ports(args.kit_spice), args.power, args.ground, order)
    except (OSError, ValueError, NetlistError) as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    header = f"* {args.top} in kit cells, written by hybrid_adc.netlist from the {source} {args.netlist}\n"
    Path(args.output).write_text(header + text)
    print(f"netlist: {args.output}: {text.count(chr(10)) - 2} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
