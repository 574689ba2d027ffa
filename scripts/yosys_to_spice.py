#!/usr/bin/env python3
# Yosys netlist to SPICE in kit port order

import json
import re
import sys

SUPPLIES = {"VGND": "VSS", "VNB": "VSS", "VPB": "VDD", "VPWR": "VDD"}
CONSTANTS = {"0": "VSS", "1": "VDD"}


def read_kit_ports(path):
    ports = {}
    with open(path) as kit:
        for line in kit:
            if line.lower().startswith(".subckt"):
                words = line.split()
                ports[words[1]] = words[2:]
    return ports


def bit_names(module):
    # Name port bits after the port, then named nets, then numbered nets
    names = {}
    for name, port in module["ports"].items():
        bits = port["bits"]
        for index, bit in enumerate(bits):
            label = name if len(bits) == 1 else f"{name}{index}"
            if bit in names:
                sys.exit(f"port bits {names[bit]} and {label} share one net")
            names[bit] = label
    for name, net in module["netnames"].items():
        if net["hide_name"]:
            continue
        clean = re.sub(r"[^A-Za-z0-9_]", "_", name)
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, int) and bit not in names:
                names[bit] = clean if len(net["bits"]) == 1 else f"{clean}_{index}"
    return names


def net(bit, names):
    if isinstance(bit, str):
        if bit not in CONSTANTS:
            sys.exit(f"undriven bit {bit!r} in the netlist")
        return CONSTANTS[bit]
    return names.setdefault(bit, f"n{bit}")


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: yosys_to_spice.py NETLIST.json KIT.spice OUT.sp")
    netlist_path, kit_path, out_path = sys.argv[1:]

    print(f"reading {netlist_path}")
    with open(netlist_path) as handle:
        design = json.load(handle)
    tops = [name for name, module in design["modules"].items()
            if module.get("attributes", {}).get("top")]
    if len(tops) != 1:
        sys.exit(f"expected one top module, found {tops}")
    top = tops[0]
    module = design["modules"][top]

    print(f"reading kit ports from {kit_path}")
    kit_ports = read_kit_ports(kit_path)
    names = bit_names(module)

    # List the subcircuit ports, vectors from their top bit
    ports = []
    for name, port in module["ports"].items():
        bits = port["bits"]
        indices = range(len(bits) - 1, -1, -1)
        ports += [name if len(bits) == 1 else f"{name}{index}" for index in indices]
    ports += ["VDD", "VSS"]

    lines = [f"* {top} synthesised to sky130_fd_sc_hd", ""]
    lines.append(f".subckt {top}")
    for start in range(0, len(ports), 12):
        lines.append("+ " + " ".join(ports[start:start + 12]))

    # Write each cell with the kit's port order
    counts = {}
    for index, cell in enumerate(module["cells"].values()):
        kind = cell["type"]
        if kind not in kit_ports:
            sys.exit(f"cell {kind} is not in the kit's SPICE")
        nodes = []
        for pin in kit_ports[kind]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pin in cell["connections"]:
                nodes.append(net(cell["connections"][pin][0], names))
            else:
                # Leave an unused output on its own node
                nodes.append(f"open{index}_{pin}")
        lines.append(f"x{index} " + " ".join(nodes) + f" {kind}")
        counts[kind] = counts.get(kind, 0) + 1
    lines.append(f".ends {top}")

    with open(out_path, "w") as out:
        out.write("\n".join(lines) + "\n")
    print(f"wrote {out_path}: {sum(counts.values())} cells, {len(ports)} ports")


if __name__ == "__main__":
    main()
