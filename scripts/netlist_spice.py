#!/usr/bin/env python3
"""Gate netlist to SPICE."""

import argparse
import json
import os
import sys

SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}


def cell_ports(spice_path):
    """Read each kit cell's port order from its SPICE library."""
    ports = {}
    with open(spice_path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) > 1 and fields[0].lower() == ".subckt":
                ports[fields[1]] = fields[2:]
    return ports


def net_names(module):
    """Name every bit: ports and named wires first, then the rest by number."""
    names = {}
    for name, info in sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0)):
        for index, bit in enumerate(info["bits"]):
            if isinstance(bit, str) or bit in names:
                continue
            if info.get("hide_name", 0):
                names[bit] = f"n{bit}"
            else:
                names[bit] = name if len(info["bits"]) == 1 else f"{name}_{index}"
    return names


def subckt_ports(spice_path):
    """Read the port order of the first subcircuit in a SPICE file."""
    with open(spice_path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) > 1 and fields[0].lower() == ".subckt":
                return fields[2:]
    sys.exit(f"netlist_spice: no subcircuit in {spice_path}")


def write_subckt(design, top, name, ports, out):
    module = design["modules"][top]
    names = net_names(module)
    port_names = list(module["ports"])
    lines = [f"* {top} gate netlist, written by scripts/netlist_spice.py from the Yosys netlist; do not edit",
             f".subckt {name} {' '.join(port_names)} vdd vss"]
    for number, (instance, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in ports:
            sys.exit(f"netlist_spice: cell {kind} of {instance} is not in the kit's SPICE library")
        nodes = []
        for pin in ports[kind]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
                continue
            bits = cell["connections"].get(pin)
            if bits is None or len(bits) != 1:
                sys.exit(f"netlist_spice: pin {pin} of {instance} ({kind}) is unconnected or a bus")
            bit = bits[0]
            if isinstance(bit, str):
                sys.exit(f"netlist_spice: pin {pin} of {instance} is tied to constant {bit}; map constants to cells")
            nodes.append(names[bit])
        lines.append(f"Xg{number} {' '.join(nodes)} {kind}")
    lines.append(".ends")
    out.write("\n".join(lines) + "\n")
    return len(module["cells"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json")
    parser.add_argument("spice")
    parser.add_argument("--top", default="rx_seq")
    parser.add_argument("--name", help="subcircuit name, the top module's by default")
    parser.add_argument("--match", help="SPICE file whose subcircuit must have the same port order")
    args = parser.parse_args()

    # Read the kit's port orders and the design
    library = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    ports = cell_ports(library)
    with open(args.json) as handle:
        design = json.load(handle)

    # Refuse a port order that differs from the cell this netlist stands in for
    if args.match:
        expected = subckt_ports(args.match)
        own = list(design["modules"][args.top]["ports"]) + ["vdd", "vss"]
        if own != expected:
            sys.exit(f"netlist_spice: ports {' '.join(own)} differ from {' '.join(expected)} in {args.match}")

    # Write one subcircuit with the supplies as ports
    with open(args.spice, "w") as out:
        count = write_subckt(design, args.top, args.name or args.top, ports, out)
    print(f"netlist_spice: {count} cells of {args.top} written to {args.spice}")


if __name__ == "__main__":
    main()
