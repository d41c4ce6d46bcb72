#!/usr/bin/env python3
"""Converts a hand-written leaf cell (cells/NAME.spice) into an xschem schematic and symbol.

Usage: spice2sch.py CELLS_DIR NAME [NAME ...]

For each NAME, reads CELLS_DIR/NAME.spice (one .subckt) and writes CELLS_DIR/NAME.sch and
CELLS_DIR/NAME.sym. The schematic places one kit symbol a device (sg13g2_pr/sg13_*_mos,
rppd, rhigh, rsil, cap_cmim; devices/capa for a wire load estimate), connected by net
labels at its pins; the comment above a group of devices becomes a text object above
them, and the comment above the .subckt line becomes the sheet's header text. MOS keep
their junction areas and perimeters through an instance format that adds as, ad, ps, pd
to the kit symbol's own. The symbol carries the port order (its pins in the order of the
.subckt line) and the subcircuit's parameters with their defaults (its template), which
xschem writes on the .subckt line when it netlists the cell as a block.

Port directions: those in OUTPUTS are outputs, a port that only reaches MOS gates is an
input (unless listed in INOUTS), the rest are inout.
"""

import re
import sys
from pathlib import Path

MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
RES = {"rppd", "rhigh", "rsil"}
MOS_PARAMS = ["w", "l", "ng", "m", "as", "ad", "ps", "pd"]
MOS_FORMAT = ("@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m "
              "as=@as ad=@ad ps=@ps pd=@pd")

# outputs of each cell (the rest: inputs if they only reach gates, else inout)
OUTPUTS = {
    "ls_buf": {"OUT", "OUTB", "X"},
    "maxsel": {"VH", "VDDA"},
    "vdiv": {"VDIV"},
    "tracker": {"ZD", "ACT"},
    "tracker_vsh": {"VHS"},
    "hcmp": {"OUT", "OUTB"},
    "pncmp": {"PN"},
    "zcd_cmp": {"ZC"},
    "htgen": {"HALF"},
}

# ports that reach only gates but are not inputs (a MOS capacitor's plate)
INOUTS = {"decap": {"P"}}

TEXT_SIZE = 0.3
LINE_H = 50 * TEXT_SIZE      # generous line height of xschem's text, in schematic units
DEV_DX = 320                 # device pitch in a row
DEV_DY = 240                 # row pitch
PER_ROW = 6


def esc(text):
    """Escapes a string for a brace-delimited xschem field."""
    return text.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}")


def uncomment(line):
    """A comment line's text: the '*' and one space after it go, the rest keeps its layout."""
    text = line[1:]
    return text[1:] if text.startswith(" ") else text


def parse(path):
    header, groups, ports, params, name = [], [], [], {}, None
    group = {"text": [], "devices": []}
    state = "head"
    for raw in path.read_text().splitlines():
        line = raw.rstrip()
        if state == "head":
            if line.lower().startswith(".subckt"):
                tok = line.split()
                name = tok[1]
                for t in tok[2:]:
                    if "=" in t:
                        k, v = t.split("=", 1)
                        params[k] = v
                    else:
                        ports.append(t)
                state = "body"
            elif line.startswith("*"):
                header.append(uncomment(line))
            continue
        if line.lower().startswith(".ends"):
            break
        if not line.strip():
            if group["text"] or group["devices"]:
                groups.append(group)
            group = {"text": [], "devices": []}
            continue
        if line.startswith("*"):
            if group["devices"]:
                groups.append(group)
                group = {"text": [], "devices": []}
            group["text"].append(uncomment(line))
            continue
        if line.startswith("+"):
            raise SystemExit(f"{path}: continuation lines are not handled")
        group["devices"].append(parse_device(path, line))
    if group["text"] or group["devices"]:
        groups.append(group)
    return name, ports, params, header, groups


def parse_device(path, line):
    tok = line.split()
    inst = tok[0]
    kind = inst[0].upper()
    if kind == "C":
        return {"inst": inst, "kind": "C", "nodes": tok[1:3], "value": tok[3]}
    if kind != "X":
        raise SystemExit(f"{path}: element {inst} is not handled")
    first_param = next((i for i, t in enumerate(tok) if "=" in t), len(tok))
    model = tok[first_param - 1]
    nodes = tok[1:first_param - 1]
    prm = dict(t.split("=", 1) for t in tok[first_param:])
    if model in MOS:
        unknown = set(prm) - set(MOS_PARAMS)
        if len(nodes) != 4 or unknown:
            raise SystemExit(f"{path}: {inst}: 4 nodes and {MOS_PARAMS} expected")
        kindname = "MOS"
    elif model in RES:
        if len(nodes) != 3 or set(prm) - {"w", "l", "b", "m"}:
            raise SystemExit(f"{path}: {inst}: nodes 1 2 bn and w l [b m] expected")
        kindname = "RES"
    elif model == "cap_cmim":
        if len(nodes) != 2 or set(prm) - {"w", "l", "m"}:
            raise SystemExit(f"{path}: {inst}: nodes PLUS MINUS and w l [m] expected")
        kindname = "CMIM"
    else:
        raise SystemExit(f"{path}: {inst}: model {model} is not handled")
    return {"inst": inst, "kind": kindname, "model": model, "nodes": nodes, "params": prm}


class Sheet:
    def __init__(self):
        self.lines = []
        self.nlab = 0

    def text(self, text, x, y, size=TEXT_SIZE, layer=None):
        props = f"layer={layer}" if layer is not None else ""
        self.lines.append(f"T {{{esc(text)}}} {x:g} {y:g} 0 0 {size} {size} {{{props}}}")

    def wire(self, x1, y1, x2, y2, lab):
        self.lines.append(f"N {x1:g} {y1:g} {x2:g} {y2:g} {{lab={esc(lab)}}}")

    def label(self, x, y, lab, right):
        self.nlab += 1
        flip = 1 if right else 0
        self.lines.append(f"C {{lab_pin.sym}} {x:g} {y:g} 0 {flip} "
                          f"{{name=l{self.nlab} lab={esc(lab)}}}")

    def pin_to(self, px, py, qx, qy, lab, right):
        """A short wire from a device pin (px, py) to a net label at (qx, qy)."""
        self.wire(px, py, qx, qy, lab)
        self.label(qx, qy, lab, right)

    def inst(self, sym, x, y, props):
        self.lines.append(f"C {{{sym}}} {x:g} {y:g} 0 0 {{{props}}}")


def place_device(sheet, dev, x, y):
    kind = dev["kind"]
    n = dev["nodes"]
    base = dev["inst"][1:] if dev["inst"][0].upper() == "X" else dev["inst"]
    if kind == "MOS":
        p = dev["params"]
        vals = {"ng": "1", "m": "1"}
        vals.update(p)
        props = [f"name={base}", f"model={dev['model']}", "spiceprefix=X"]
        props += [f"{k}={esc(vals[k])}" for k in MOS_PARAMS]
        props.append(f'format="{MOS_FORMAT}"')
        sheet.inst(f"sg13g2_pr/{dev['model']}.sym", x, y, "\n".join(props))
        d, g, s, b = n
        pmos = dev["model"].endswith("pmos")
        top, bot = (s, d) if pmos else (d, s)
        sheet.pin_to(x + 20, y - 30, x + 20, y - 70, top, True)
        sheet.pin_to(x + 20, y + 30, x + 20, y + 70, bot, True)
        sheet.pin_to(x - 20, y, x - 60, y, g, False)
        sheet.pin_to(x + 20, y, x + 120, y, b, True)
    elif kind == "RES":
        p = {"b": "0", "m": "1"}
        p.update(dev["params"])
        props = (f"name={base}\nmodel={dev['model']}\nspiceprefix=X\nw={p['w']}\nl={p['l']}\n"
                 f"b={p['b']}\nm={p['m']}\nbody={esc(n[2])}")
        sheet.inst(f"sg13g2_pr/{dev['model']}.sym", x, y, props)
        sheet.pin_to(x, y - 30, x, y - 70, n[0], True)
        sheet.pin_to(x, y + 30, x, y + 70, n[1], True)
    elif kind == "CMIM":
        p = {"m": "1"}
        p.update(dev["params"])
        props = f"name={base}\nmodel=cap_cmim\nspiceprefix=X\nw={p['w']}\nl={p['l']}\nm={p['m']}"
        sheet.inst("sg13g2_pr/cap_cmim.sym", x, y, props)
        sheet.pin_to(x, y - 30, x, y - 70, n[0], True)
        sheet.pin_to(x, y + 30, x, y + 70, n[1], True)
    elif kind == "C":
        sheet.inst("capa.sym", x, y, f"name={base}\nvalue={dev['value']}\nm=1")
        sheet.pin_to(x, y - 30, x, y - 70, n[0], True)
        sheet.pin_to(x, y + 30, x, y + 70, n[1], True)


def directions(name, ports, groups):
    """ipin for ports that reach only MOS gates, opin for the listed outputs, else iopin."""
    use = {p: set() for p in ports}
    for grp in groups:
        for dev in grp["devices"]:
            for i, node in enumerate(dev["nodes"]):
                if node in use:
                    role = "gate" if dev["kind"] == "MOS" and i == 1 else "other"
                    use[node].add(role)
            if dev["kind"] == "RES" and dev["nodes"][2] in use:
                use[dev["nodes"][2]].add("other")
    out = {}
    for p in ports:
        if p in OUTPUTS.get(name, set()):
            out[p] = "opin"
        elif use[p] == {"gate"} and p not in INOUTS.get(name, set()):
            out[p] = "ipin"
        else:
            out[p] = "iopin"
    return out


def write_sch(path, name, ports, params, header, groups, dirs):
    sheet = Sheet()
    note = (f"{name}: converted from the hand-written netlist cells/{name}.spice by "
            "tools/spice2sch.py; this schematic is the source from now on.")
    body = [note, ""] + header
    sheet.text("\n".join(body), 0, -40 - LINE_H * len(body), 0.35)
    # ports, in the order of the .subckt line
    y = 40
    for p in ports:
        sheet.inst(f"{dirs[p]}.sym", 0, y, f"name=p_{p} lab={esc(p)}")
        y += 40
    if params:
        sheet.text("parameters (defaults in the symbol): "
                   + " ".join(f"{k}={v}" for k, v in params.items()), 0, y + 20)
    # device groups, each under its comment
    x0, y = 500, 40
    for grp in groups:
        if grp["text"]:
            sheet.text("\n".join(grp["text"]), x0, y)
            y += LINE_H * len(grp["text"]) + 110
        else:
            y += 80
        devs = grp["devices"]
        for i, dev in enumerate(devs):
            col, row = i % PER_ROW, i // PER_ROW
            place_device(sheet, dev, x0 + 80 + col * DEV_DX, y + row * DEV_DY)
        if devs:
            y += ((len(devs) - 1) // PER_ROW) * DEV_DY + 150
        y += 40
    head = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    path.write_text("\n".join(head + sheet.lines) + "\n")


def write_sym(path, name, ports, params, dirs):
    left = [p for p in ports if dirs[p] == "ipin"]
    right = [p for p in ports if dirs[p] != "ipin"]
    rows = max(len(left), len(right), 1)
    top, pitch = -10 * rows - 10, 20
    bottom = top + pitch * rows + 20
    fmt = "@name @pinlist @symname" + "".join(f" {k}=@{k}" for k in params)
    templ = "name=x1" + "".join(f" {k}={v}" for k, v in params.items())
    out = ["v {xschem version=3.4.7 file_version=1.2}", "G {}",
           f'K {{type=subcircuit\nformat="{fmt}"\ntemplate="{templ}"\n}}',
           "V {}", "S {}", "E {}",
           f"L 4 -120 {top} 120 {top} {{}}", f"L 4 120 {top} 120 {bottom} {{}}",
           f"L 4 120 {bottom} -120 {bottom} {{}}", f"L 4 -120 {bottom} -120 {top} {{}}"]
    dirname = {"ipin": "in", "opin": "out", "iopin": "inout"}
    for num, p in enumerate(ports, 1):
        side = left if dirs[p] == "ipin" else right
        y = top + 20 + pitch * side.index(p)
        x = -140 if side is left else 140
        out.append(f"B 5 {x - 2.5:g} {y - 2.5:g} {x + 2.5:g} {y + 2.5:g} "
                   f"{{name={p} dir={dirname[dirs[p]]} sim_pinnumber={num}}}")
        if side is left:
            out.append(f"L 4 -140 {y} -120 {y} {{}}")
            out.append(f"T {{{p}}} -115 {y - 6} 0 0 0.2 0.2 {{}}")
        else:
            out.append(f"L 4 120 {y} 140 {y} {{}}")
            out.append(f"T {{{p}}} 115 {y - 6} 0 1 0.2 0.2 {{}}")
    out.append(f"T {{@symname}} -120 {top - 30} 0 0 0.3 0.3 {{}}")
    out.append(f"T {{@name}} -120 {bottom + 5} 0 0 0.25 0.25 {{}}")
    if params:
        out.append(f"T {{{' '.join(f'{k}=@{k}' for k in params)}}} -120 {bottom + 25} "
                   "0 0 0.2 0.2 {layer=13}")
    path.write_text("\n".join(out) + "\n")


def main(argv):
    if len(argv) < 3:
        raise SystemExit(__doc__)
    cells = Path(argv[1])
    for cell in argv[2:]:
        name, ports, params, header, groups = parse(cells / f"{cell}.spice")
        if name != cell:
            raise SystemExit(f"{cell}.spice holds .subckt {name}")
        dirs = directions(name, ports, groups)
        write_sch(cells / f"{cell}.sch", name, ports, params, header, groups, dirs)
        write_sym(cells / f"{cell}.sym", name, ports, params, dirs)
        ndev = sum(len(g["devices"]) for g in groups)
        print(f"{cell}: {len(ports)} ports, {len(params)} parameters, {ndev} devices")


if __name__ == "__main__":
    main(sys.argv)
