#!/usr/bin/env python3
# =============================================================================
# netlist2spice.py   synthesised sequencer as kit cells on transistors
# =============================================================================
"""Usage: netlist2spice.py NETLIST.json SOURCE.sv CELLS.spice OUT.spice

The subcircuit's ports follow the module header of SOURCE.sv, bus bits low
first, then VDD and VSS. Each cell's pin order is read from CELLS.spice.
"""

import json
import re
import sys


def pin_orders(path):
    orders = {}
    for line in open(path, encoding="utf-8", errors="replace"):
        match = re.match(r"\s*\.subckt\s+(\S+)\s+(.*)", line, re.I)
        if match:
            orders[match[1]] = match[2].split()
    return orders


def source_ports(path):
    """(name, width) of each port, in the order of the module's header."""
    text = re.sub(r"//.*", "", open(path, encoding="utf-8").read())
    header = re.search(r"module\s+\w+\s*\((.*?)\);", text, re.S)[1]
    return [(match[3], int(match[2] or 0) + 1)
            for match in re.finditer(r"(input|output)\s+logic\s*(?:\[(\d+):0\])?\s*(\w+)", header)]


def clean(text):
    return re.sub(r"[^A-Za-z0-9_]", "_", text.strip("\\").replace("[", "_").replace("]", ""))


class Netlist:
    """The top module of a Yosys JSON netlist, with SPICE-safe net names."""

    def __init__(self, netlist_path, source_path):
        modules = json.load(open(netlist_path))["modules"]
        tops = [name for name, module in modules.items() if module.get("attributes", {}).get("top")]
        if len(tops) != 1:
            raise SystemExit(f"{netlist_path}: expected one top module, found {tops}")
        self.name = tops[0]
        self.module = modules[self.name]
        self.names = {}
        netnames = sorted(self.module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0))
        for net, info in netnames:
            for index, bit in enumerate(info["bits"]):
                if isinstance(bit, int) and bit not in self.names:
                    self.names[bit] = clean(net if len(info["bits"]) == 1 else f"{net}[{index}]")
        self.ports = []
        for port, width in source_ports(source_path):
            info = self.module["ports"].get(port)
            if info is None or len(info["bits"]) != width:
                raise SystemExit(f"{netlist_path}: port {port} differs from the source's")
            for index, bit in enumerate(info["bits"]):
                own = port if width == 1 else f"{port}_{index}"
                if self.net(bit) != own:
                    raise SystemExit(f"{netlist_path}: port {own} is net {self.net(bit)}; it needs a port cell of its own")
                self.ports.append((own, info["direction"]))
        if len(self.ports) != sum(len(info["bits"]) for info in self.module["ports"].values()):
            raise SystemExit(f"{netlist_path}: the netlist has ports that the source lacks")

    def net(self, bit):
        if isinstance(bit, str):
            return {"0": "VSS", "1": "VDD"}[bit]
        return self.names[bit]

    def cells(self):
        """(instance name, cell type, {pin: net}) in a stable order."""
        for name, cell in sorted(self.module["cells"].items()):
            yield name, cell["type"], {pin: self.net(bits[0]) for pin, bits in cell["connections"].items()}


def instance(label, kind, connections, order, supplies=True):
    pins = []
    for pin in order:
        if pin in ("VDD", "VSS"):
            if supplies:
                pins.append(pin)
        elif pin in connections:
            pins.append(connections[pin])
        else:
            raise SystemExit(f"pin {pin} of {label} ({kind}) is unconnected")
    return pins


def main(netlist_path, source_path, cells_path, out_path):
    netlist = Netlist(netlist_path, source_path)
    orders = pin_orders(cells_path)
    ports = " ".join(port for port, _ in netlist.ports)
    lines = [f"* {netlist.name}: written by tools/netlist2spice.py from the Yosys netlist of {source_path}",
             f".subckt {netlist.name} {ports} VDD VSS"]
    for index, (label, kind, connections) in enumerate(netlist.cells()):
        if kind not in orders:
            raise SystemExit(f"netlist2spice: cell {kind} is not in {cells_path}")
        lines.append(f"x{index} {' '.join(instance(label, kind, connections, orders[kind]))} {kind}")
    lines.append(f".ends {netlist.name}")
    open(out_path, "w").write("\n".join(lines) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 5:
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
