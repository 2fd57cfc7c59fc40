#!/usr/bin/env python3
"""Write Yosys's mapped seq as a SPICE subcircuit of sky130_fd_sc_hd cells.

Usage: python3 scripts/seq_spice.py build/seq/seq.json build/seq/seq.sp
"""

import json
import os
import re
import sys
from pathlib import Path

PORTS = ["CLK2", "PD", "RST_N", "READY", "RDYS", "STOP", "ISO", "SLEEP", "RDY"]
SUPPLIES = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
PREFIX = "sky130_fd_sc_hd__"
OUTPUTS = ("X", "Y", "Q")


def kit_spice():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
    return root / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"


def cell_ports(path):
    ports = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt":
            ports[fields[1]] = fields[2:]
    return ports


def net_names(module):
    names = {}
    for name, net in sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0)):
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, str) or bit in names:
                continue
            if net.get("hide_name"):
                names[bit] = f"n{bit}"
            elif len(net["bits"]) == 1:
                names[bit] = name
            else:
                names[bit] = f"{name}_{index}"
    return {bit: re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_") or f"n{bit}" for bit, name in names.items()}


def node(bit, names):
    if bit == "1":
        return "VDD"
    if bit == "0":
        return "VSS"
    if isinstance(bit, str):
        raise ValueError(f"undriven or unknown bit {bit!r} in the mapped netlist")
    return names[bit]


def convert(netlist, kit):
    modules = netlist["modules"]
    if "seq" not in modules:
        raise ValueError("no module seq in the mapped netlist")
    module = modules["seq"]
    names = net_names(module)

    for port in PORTS:
        if port not in module["ports"]:
            raise ValueError(f"port {port} missing from the mapped seq")
        if names[module["ports"][port]["bits"][0]] != port:
            raise ValueError(f"port {port} shares its net with {names[module['ports'][port]['bits'][0]]}")
    if set(module["ports"]) != set(PORTS):
        raise ValueError(f"unexpected ports {sorted(set(module['ports']) - set(PORTS))}")

    lines = [".subckt seq " + " ".join(PORTS) + " VDD VSS"]
    for name, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        if not kind.startswith(PREFIX):
            raise ValueError(f"cell {name} is {kind}, not an hd cell")
        if kind not in kit:
            raise ValueError(f"{kind} has no subcircuit in the kit's SPICE")
        connections = []
        for pin in kit[kind]:
            if pin in SUPPLIES:
                connections.append(SUPPLIES[pin])
            elif pin in cell["connections"]:
                connections.append(node(cell["connections"][pin][0], names))
            else:
                raise ValueError(f"{name} ({kind}) leaves pin {pin} unconnected")
        # instances are named after the net they drive, so benches can reach a flip-flop's nodes
        outputs = [pin for pin in OUTPUTS if pin in cell["connections"]]
        if len(outputs) != 1:
            raise ValueError(f"{name} ({kind}) has no single output pin")
        driven = node(cell["connections"][outputs[0]][0], names)
        lines.append(f"x_{driven} " + " ".join(connections) + f" {kind}")
    lines.append(".ends seq")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__.strip())
    netlist = json.loads(Path(argv[1]).read_text())
    text = convert(netlist, cell_ports(kit_spice()))
    Path(argv[2]).write_text(text)


if __name__ == "__main__":
    main(sys.argv)
