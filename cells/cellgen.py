#!/usr/bin/env python3
"""Type out an xschem schematic and symbol from a leaf cell's device list (cells/NAME.cell)."""
import re
import sys
from pathlib import Path

KIT = {
    "nmos": ("sg13g2_pr/sg13_lv_nmos.sym", ["d", "g", "s", "b"], [(20, -30), (-20, 0), (20, 30), (20, 0)]),
    "pmos": ("sg13g2_pr/sg13_lv_pmos.sym", ["d", "g", "s", "b"], [(20, 30), (-20, 0), (20, -30), (20, 0)]),
    "rppd": ("sg13g2_pr/rppd.sym", ["p", "m"], [(0, -30), (0, 30)]),
    "cmim": ("sg13g2_pr/cap_cmim.sym", ["p", "m"], [(0, -30), (0, 30)]),
    "cap": ("capa.sym", ["p", "m"], [(0, -30), (0, 30)]),
    "iso": ("sg13g2_pr/isolbox.sym", ["well", "ring", "sub"], [(0, -60), (0, 0), (0, 60)]),
}

# Drawn source/drain lengths of sg13_lv devices: 0.34 um at an outer edge, 0.38 um between fingers
OUTER_UM = 0.34
INNER_UM = 0.38

HEADER = "v {xschem version=3.4.5 file_version=1.2}\n"


def um(text):
    """Value in um from a SPICE size such as 2u or 0.5e-6."""
    match = re.fullmatch(r"([0-9.eE+-]+)(u|n)?", text)
    if not match:
        raise ValueError(f"bad size {text!r}")
    value = float(match.group(1))
    if match.group(2) == "u":
        return value
    if match.group(2) == "n":
        return value * 1e-3
    return value * 1e6


def junctions(w_um, ng):
    """Source and drain area (pm2) and perimeter (um) of a straight multi-finger device."""
    wf = w_um / ng
    if ng % 2:
        drain_strips = [OUTER_UM] + [INNER_UM] * ((ng - 1) // 2)
        source_strips = [OUTER_UM] + [INNER_UM] * ((ng - 1) // 2)
    else:
        drain_strips = [INNER_UM] * (ng // 2)
        source_strips = [OUTER_UM, OUTER_UM] + [INNER_UM] * (ng // 2 - 1)

    def area(strips):
        return sum(length * wf for length in strips)

    def perimeter(strips):
        # gate-facing edges are left out, outer strips keep their far edge
        return sum(2 * length + (wf if length == OUTER_UM else 0) for length in strips)

    return area(source_strips), area(drain_strips), perimeter(source_strips), perimeter(drain_strips)


def parse(path):
    ports, devices, notes, title = [], [], [], ""
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line, _, comment = raw.partition(";")
        line, comment = line.strip(), comment.strip()
        if not line:
            continue
        if line.startswith("#"):
            if not title:
                title = line.lstrip("# ")
            else:
                notes.append(line.lstrip("# "))
            continue
        fields = line.split()
        if fields[0] == "port":
            if len(fields) != 3 or fields[2] not in ("in", "out", "inout"):
                raise SystemExit(f"{path}:{number}: port NAME in|out|inout")
            ports.append((fields[1], fields[2]))
            continue
        kind, name = fields[0], fields[1]
        if kind not in KIT:
            raise SystemExit(f"{path}:{number}: unknown device kind {kind}")
        attrs = dict(item.split("=", 1) for item in fields[2:])
        for pin in KIT[kind][1]:
            if pin not in attrs:
                raise SystemExit(f"{path}:{number}: {name} has no pin {pin}")
        devices.append((kind, name, attrs, comment))
    if not ports:
        raise SystemExit(f"{path}: no ports")
    return title, ports, devices, notes


def instance(kind, name, attrs):
    pins = KIT[kind][1]
    if kind in ("nmos", "pmos"):
        w, ng = um(attrs["w"]), int(attrs.get("ng", "1"))
        as_, ad, ps, pd = junctions(w, ng)
        model = "sg13_lv_nmos" if kind == "nmos" else "sg13_lv_pmos"
        fmt = "@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
        return (f"name={name} model={model} spiceprefix=X w={attrs['w']} l={attrs['l']} ng={ng} m=1 "
                f"as={as_:.4g}p ad={ad:.4g}p ps={ps:.4g}u pd={pd:.4g}u format=\"{fmt}\"")
    if kind == "rppd":
        return (f"name={name} model=rppd spiceprefix=X w={attrs['w']} l={attrs['l']} "
                f"b={attrs.get('bends', '0')} m=1 body={attrs['b']}")
    if kind == "iso":
        return f"name={name} model=isolbox spiceprefix=X w={attrs['w']} l={attrs['l']}"
    if kind == "cmim":
        return f"name={name} model=cap_cmim spiceprefix=X w={attrs['w']} l={attrs['l']} m=1"
    return f"name={name} value={attrs['value']} m=1"


def schematic(name, title, ports, devices, notes, source):
    lines = [HEADER, "G {}\nK {}\nV {}\nS {}\nE {}\n"]
    lines.append(f"T {{{title}}} 0 -220 0 0 0.5 0.5 {{}}\n")
    lines.append(f"T {{typed out by cells/cellgen.py from cells/{source}}} 0 -180 0 0 0.3 0.3 {{}}\n")
    for index, (port, direction) in enumerate(ports):
        sym = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}[direction]
        lines.append(f"C {{{sym}}} -200 {index * 20} 0 0 {{name=p{index} lab={port}}}\n")
    for index, note in enumerate(notes):
        lines.append(f"T {{{note}}} -200 {len(ports) * 20 + 40 + index * 20} 0 0 0.25 0.25 {{}}\n")
    label = 0
    for index, (kind, device, attrs, comment) in enumerate(devices):
        sym, pins, offsets = KIT[kind]
        x, y = 200 + (index % 6) * 400, (index // 6) * 200
        lines.append(f"C {{{sym}}} {x} {y} 0 0 {{{instance(kind, device, attrs)}}}\n")
        for pin, (dx, dy) in zip(pins, offsets):
            lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 0 {{name=l{label} lab={attrs[pin]}}}\n")
            label += 1
        if comment:
            lines.append(f"T {{{comment}}} {x + 60} {y + 40} 0 0 0.2 0.2 {{}}\n")
    return "".join(lines)


def symbol(name, ports):
    left = [p for p in ports if p[1] == "in"]
    right = [p for p in ports if p[1] != "in"]
    rows = max(len(left), len(right))
    height = 20 * rows + 20
    lines = [HEADER, "G {}\n",
             f"K {{type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}}\n",
             "V {}\nS {}\nE {}\n",
             f"L 4 -100 -20 100 -20 {{}}\nL 4 -100 {height - 20} 100 {height - 20} {{}}\n",
             f"L 4 -100 -20 -100 {height - 20} {{}}\nL 4 100 -20 100 {height - 20} {{}}\n",
             f"T {{@symname}} -60 {height - 15} 0 0 0.3 0.3 {{}}\nT {{@name}} -60 -40 0 0 0.3 0.3 {{}}\n"]
    # pins are written in port order, which is the subcircuit's pin order
    slots = {}
    for index, port in enumerate(left):
        slots[port[0]] = (-120, index * 20)
    for index, port in enumerate(right):
        slots[port[0]] = (120, index * 20)
    for port, direction in ports:
        x, y = slots[port]
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={port} dir={direction}}}\n")
        lines.append(f"L 7 {x} {y} {x + (20 if x < 0 else -20)} {y} {{}}\n")
        anchor = (x + 25, y - 5, 0) if x < 0 else (x - 25, y - 5, 1)
        lines.append(f"T {{{port}}} {anchor[0]} {anchor[1]} 0 {anchor[2]} 0.2 0.2 {{}}\n")
    return "".join(lines)


def main(argv):
    for arg in argv:
        path = Path(arg)
        title, ports, devices, notes = parse(path)
        name = path.stem
        path.with_suffix(".sch").write_text(schematic(name, title, ports, devices, notes, path.name))
        path.with_suffix(".sym").write_text(symbol(name, ports))


if __name__ == "__main__":
    main(sys.argv[1:])
