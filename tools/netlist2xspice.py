#!/usr/bin/env python3
# =============================================================================
# netlist2xspice.py   synthesised sequencer as XSPICE gates, port cells on transistors
# =============================================================================
"""Usage: netlist2xspice.py NETLIST.json SOURCE.sv CELLS.spice VIEWS.spice OUT.spice [dense=PORT,...] [DIGITAL_PORT ...]

Writes the same subcircuit as netlist2spice.py, with the same ports. The kit
cell on each port stays transistors, joined to the gates by a bridge; every
other cell is its event-driven view from VIEWS.spice (cell name + "_xspice").
A DIGITAL_PORT is left digital, its port cell a gate too.

After each edge of an output, idle bridges driven by delayed copies of it put
analog breakpoints MARKS after the edge. They drive nothing of the circuit.
Without them the solver can take one step of ~100 ns across the driven block's
whole response, and a step across a latch's regeneration makes the kit's MOS
model diverge with no way back (ngspice restarts a failed step from the failed
iterate). An output named in dense= (those into the power stage's level
shifters and drivers, whose chains switch over ~8 ns) gets DENSE_MARKS instead:
every 0.5 ns for 10 ns, then sparser to 32 ns.
"""

import sys

from netlist2spice import Netlist, instance, pin_orders

SUFFIX = "_xspice"
MARKS = ("0.3n", "1n", "2n", "4n", "8n", "16n")
DENSE_MARKS = tuple(f"{0.5 * k:g}n" for k in range(1, 21)) + ("12n", "16n", "24n", "32n")


def port_cells(netlist, digital):
    """{instance name: (port, direction)} for the cell that faces each analog port."""
    found = {}
    for port, direction in netlist.ports:
        if port in digital:
            continue
        facing = [(label, kind, connections) for label, kind, connections in netlist.cells()
                  if port in connections.values()]
        if len(facing) != 1 or not facing[0][1].startswith("sg13g2_buf_"):
            raise SystemExit(f"netlist2xspice: port {port} must meet exactly one kit buffer, found "
                             f"{[kind for _, kind, _ in facing]}")
        found[facing[0][0]] = (port, direction)
    return found


def main(netlist_path, source_path, cells_path, views_path, out_path, *args):
    dense = {port for arg in args if arg.startswith("dense=") for port in arg[6:].split(",") if port}
    digital = [arg for arg in args if not arg.startswith("dense=")]
    netlist = Netlist(netlist_path, source_path)
    kit = pin_orders(cells_path)
    views = pin_orders(views_path)
    names = [port for port, _ in netlist.ports]
    unknown = (set(digital) | dense) - set(names)
    if unknown:
        raise SystemExit(f"netlist2xspice: no port {sorted(unknown)}")
    boundary = port_cells(netlist, set(digital))

    lines = [f"* {netlist.name}: written by tools/netlist2xspice.py from the Yosys netlist of {source_path}",
             f".subckt {netlist.name} {' '.join(names)} VDD VSS",
             ".model port_in  adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)",
             ".model port_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f "
             "t_rise=100p t_fall=100p)",
             ".model mark_out dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise=50p t_fall=50p)"]
    lines += [f".model mark_{k} d_buffer(rise_delay={delay} fall_delay={delay} input_load=1f)"
              for k, delay in enumerate(MARKS)]
    lines += [f".model dmark_{k} d_buffer(rise_delay={delay} fall_delay={delay} input_load=1f)"
              for k, delay in enumerate(DENSE_MARKS)]
    constants = set()
    for index, (label, kind, connections) in enumerate(netlist.cells()):
        if label in boundary:
            port, direction = boundary[label]
            bridge = f"{port}_bridge"
            inner = next(net for net in connections.values() if net != port)
            if direction == "input":
                lines.append(f"x{index} {' '.join(instance(label, kind, {'A': port, 'X': bridge}, kit[kind]))} {kind}")
                lines.append(f"a{index} [{bridge}] [{inner}] port_in")
            else:
                lines.append(f"a{index} [{inner}] [{bridge}] port_out")
                lines.append(f"x{index} {' '.join(instance(label, kind, {'A': bridge, 'X': port}, kit[kind]))} {kind}")
                kind_mark, count = ("dmark", len(DENSE_MARKS)) if port in dense else ("mark", len(MARKS))
                for k in range(count):
                    lines.append(f"a{index}_m{k} {inner} {port}_m{k} {kind_mark}_{k}")
                    lines.append(f"a{index}_b{k} [{port}_m{k}] [{port}_mark{k}] mark_out")
                    lines.append(f"r{index}_m{k} {port}_mark{k} VSS 1meg")
            continue
        if kind + SUFFIX not in views:
            raise SystemExit(f"netlist2xspice: cell {kind} has no view in {views_path}")
        if views[kind + SUFFIX] != [pin for pin in kit[kind] if pin not in ("VDD", "VSS")]:
            raise SystemExit(f"netlist2xspice: the view of {kind} has pins {views[kind + SUFFIX]}, the kit {kit[kind]}")
        renamed = {pin: {"VDD": "logic_high", "VSS": "logic_low"}.get(net, net) for pin, net in connections.items()}
        constants |= {net for net in renamed.values() if net.startswith("logic_")}
        pins = instance(label, kind, renamed, kit[kind], supplies=False)
        lines.append(f"x{index} {' '.join(pins)} {kind}{SUFFIX}")

    # constants that synthesis left on cell pins
    for net in sorted(constants):
        lines.append(f"a_{net} {net} {net}_source")
        lines.append(f".model {net}_source d_{'pullup' if net == 'logic_high' else 'pulldown'}(load=1f)")
    lines.append(f".ends {netlist.name}")
    open(out_path, "w").write("\n".join(lines) + "\n")


if __name__ == "__main__":
    if len(sys.argv) < 6:
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
