#!/usr/bin/env python3
"""Type out cells/trimdac.sch: the trim DAC's five bit cells and its test-mode unit, drawn as a row."""
from pathlib import Path

NMOS = "sg13g2_pr/sg13_lv_nmos.sym"
PMOS = "sg13g2_pr/sg13_lv_pmos.sym"
FORMAT = "@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"

# drawn source/drain strips of sg13_lv devices: 0.34 um at an outer edge, 0.38 um between fingers
OUTER_UM = 0.34
INNER_UM = 0.38

PITCH = 600
TEST_X = 5 * PITCH
OUTN_Y, OUTP_Y, TRIM_Y, IUN_Y = -20, 20, 460, 520


def junctions(w_um, ng):
    """Source and drain area (pm2) and perimeter (um) of a straight multi-finger device."""
    wf = w_um / ng
    if ng % 2:
        drain = source = [OUTER_UM] + [INNER_UM] * ((ng - 1) // 2)
    else:
        drain = [INNER_UM] * (ng // 2)
        source = [OUTER_UM, OUTER_UM] + [INNER_UM] * (ng // 2 - 1)

    def perimeter(strips):
        # gate-facing edges are left out, outer strips keep their far edge
        return sum(2 * s + (wf if s == OUTER_UM else 0) for s in strips)

    return sum(s * wf for s in source), sum(s * wf for s in drain), perimeter(source), perimeter(drain)


class Sheet:
    def __init__(self):
        self.wires, self.symbols, self.texts = [], [], []
        self.labels = 0

    def mos(self, kind, name, x, y, w, l, ng=1, flip=0):
        as_, ad, ps, pd = junctions(w, ng)
        model = f"sg13_lv_{kind}"
        attrs = (f"name={name} model={model} spiceprefix=X w={w:g}u l={l:g}u ng={ng} m=1 "
                 f"as={as_:.4g}p ad={ad:.4g}p ps={ps:.4g}u pd={pd:.4g}u format=\"{FORMAT}\" hide_texts=true")
        self.symbols.append((NMOS if kind == "nmos" else PMOS, x, y, flip, attrs))
        side = -1 if flip else 1
        drain, source = (-30, 30) if kind == "nmos" else (30, -30)
        return {"d": (x + 20 * side, y + drain), "g": (x - 20 * side, y),
                "s": (x + 20 * side, y + source), "b": (x + 20 * side, y)}

    def wire(self, *points):
        for a, b in zip(points, points[1:]):
            self.wires.append((a, b))

    def label(self, symbol, point, attrs, flip=0):
        self.labels += 1
        self.symbols.append((symbol, point[0], point[1], flip, f"name=l{self.labels} {attrs}"))

    def vdd(self, point):
        self.label("vdd.sym", point, "lab=VDDA global=false")

    def gnd(self, point):
        self.label("gnd.sym", point, "lab=VSSA global=false")

    def text(self, text, x, y, size=0.2, flip=0):
        self.texts.append((text, x, y, size, flip))

    def tie(self, pins):
        self.wire(pins["b"], pins["s"])

    def write(self, path, ports):
        out = ["v {xschem version=3.4.5 file_version=1.2}\n", "G {}\nK {}\nV {}\nS {}\nE {}\n"]
        out += [f"N {a[0]} {a[1]} {b[0]} {b[1]} {{}}\n" for a, b in self.wires]
        for index, (symbol, x, y, flip, name) in enumerate(ports):
            out.append(f"C {{{symbol}}} {x} {y} 0 {flip} {{name=p{index} lab={name}}}\n")
        out += [f"C {{{s}}} {x} {y} 0 {flip} {{{attrs}}}\n" for s, x, y, flip, attrs in self.symbols]
        out += [f"T {{{t}}} {x} {y} 0 {flip} {size} {size} {{}}\n" for t, x, y, size, flip in self.texts]
        Path(path).write_text("".join(out))


def steering(sheet, x, left, right, tail):
    """Pair steering a sink to OUTP (left device) or OUTN (right device); returns the tail node."""
    a = sheet.mos("nmos", left, x, 200, 0.5, 0.13)
    b = sheet.mos("nmos", right, x + 200, 200, 0.5, 0.13, flip=1)
    sheet.wire(a["d"], (x + 20, OUTP_Y))
    sheet.wire(b["d"], (x + 180, OUTN_Y))
    sheet.wire(a["b"], (x + 50, 200))
    sheet.gnd((x + 50, 200))
    sheet.wire(b["b"], (x + 140, 200))
    sheet.gnd((x + 140, 200))
    sheet.wire(a["s"], (x + 20, 260), (x + 100, 260), (x + 180, 260), b["s"])
    sheet.text(left, x + 28, 150)
    sheet.text(right, x + 172, 150, flip=1)
    sheet.label("lab_wire.sym", (x + 60, 260), f"lab={tail}")
    return a["g"], b["g"], (x + 100, 260)


def sink(sheet, name, x, w, ng, tail):
    pins = sheet.mos("nmos", name, x + 80, 330, w, 4, ng)
    sheet.tie(pins)
    sheet.gnd(pins["s"])
    sheet.wire(tail, pins["d"])
    sheet.wire(pins["g"], (x + 40, 330), (x + 40, IUN_Y))
    sheet.text(name, x + 108, 302)


sheet = Sheet()
ports = []

# unit diode and the IUN line
unit = sheet.mos("nmos", "MU", -300, 470, 1, 4, flip=1)
sheet.tie(unit)
sheet.gnd(unit["s"])
sheet.wire((-400, 410), (-320, 410), unit["d"])
sheet.wire((-320, 410), (-240, 410), (-240, 470), (-240, IUN_Y))
sheet.wire(unit["g"], (-240, 470))
ports.append(("iopin.sym", -400, 410, 1, "IUN"))
sheet.text("MU 1u/4u\nunit diode, takes the\n0.54 uA unit from trimref", -450, 520)
drops = [-240]

# bit cells
for bit in range(5):
    x = bit * PITCH
    gate_p, gate_n, tail = steering(sheet, x, f"MSP{bit}", f"MSN{bit}", f"N{bit}")
    sink(sheet, f"MC{bit}", x, 2 ** bit, 2 ** bit, tail)
    drops.append(x + 40)

    # bit inverter, TRIMB to the OUTN side
    up = sheet.mos("pmos", f"MIP{bit}", x + 340, 150, 1, 0.13, flip=1)
    down = sheet.mos("nmos", f"MIN{bit}", x + 340, 250, 0.5, 0.13, flip=1)
    sheet.tie(up)
    sheet.vdd(up["s"])
    sheet.tie(down)
    sheet.gnd(down["s"])
    sheet.wire(up["d"], (x + 320, 200), down["d"])
    sheet.wire((x + 320, 200), gate_n)
    sheet.wire(up["g"], (x + 380, 150), (x + 380, 250), down["g"])
    sheet.label("lab_wire.sym", (x + 280, 200), f"lab=TRIMB{bit}")
    sheet.text(f"MIP{bit}", x + 312, 140, flip=1)
    sheet.text(f"MIN{bit}", x + 312, 258, flip=1)

    # TRIM input to both sides
    sheet.wire((x - 100, TRIM_Y), (x - 60, TRIM_Y), (x - 60, 200), gate_p)
    sheet.wire((x - 60, TRIM_Y), (x + 380, TRIM_Y), (x + 380, 250))
    ports.append(("ipin.sym", x - 100, TRIM_Y, 0, f"TRIM{bit}"))

    size = "unit sink, long L for matching at 0.54 uA" if bit == 0 else f"{2 ** bit} unit fingers"
    sheet.text(f"MC{bit} {2 ** bit}u/4u" + (f" ng={2 ** bit}" if bit else "") + f", {size}\n"
               f"MSP{bit}, MSN{bit} 0.5u/0.13u, bit {bit} to OUTP raises the threshold\n"
               f"MIP{bit} 1u/0.13u, MIN{bit} 0.5u/0.13u, bit inverter", x - 100, 600)

# test-mode half-code unit
x = TEST_X
test = sheet.mos("nmos", "MST", x, 200, 0.5, 0.13)
dump = sheet.mos("pmos", "MSD", x + 200, 200, 0.5, 0.13, flip=1)
sheet.wire(test["d"], (x + 20, OUTN_Y))
sheet.wire(test["b"], (x + 50, 200))
sheet.gnd((x + 50, 200))
sheet.tie(dump)
sheet.vdd(dump["s"])
sheet.wire(test["s"], (x + 20, 260), (x + 100, 260), (x + 180, 260), dump["d"])
sheet.label("lab_wire.sym", (x + 60, 260), "lab=NT")
sheet.text("MST", x + 28, 150)
sheet.text("MSD", x + 172, 230, flip=1)
sink(sheet, "MCT", x, 1, 1, (x + 100, 260))
drops.append(x + 40)
sheet.wire((x - 100, TRIM_Y), (x - 60, TRIM_Y), (x - 60, 200), test["g"])
sheet.wire((x - 60, TRIM_Y), (x + 260, TRIM_Y), (x + 260, 200), dump["g"])
ports.append(("ipin.sym", x - 100, TRIM_Y, 0, "TEST"))
sheet.text("MCT 1u/4u, test-mode unit, half a code\n"
           "MST 0.5u/0.13u, test mode: lowers the threshold by half a code so the search rounds\n"
           "MSD 0.5u/0.13u, mission mode: unit dumped to VDDA, no differential current", x - 100, 600)

# OUTP, OUTN and IUN lines across the row
end = TEST_X + 420
taps_p = [bit * PITCH + 20 for bit in range(5)]
taps_n = [bit * PITCH + 180 for bit in range(5)] + [TEST_X + 20]
sheet.wire((taps_p[0], OUTP_Y), *[(t, OUTP_Y) for t in taps_p[1:]], (end, OUTP_Y))
sheet.wire((taps_n[0], OUTN_Y), *[(t, OUTN_Y) for t in taps_n[1:]], (end, OUTN_Y))
sheet.wire(*[(d, IUN_Y) for d in drops])
ports.append(("iopin.sym", end, OUTP_Y, 0, "OUTP"))
ports.append(("iopin.sym", end, OUTN_Y, 0, "OUTN"))

# supplies
ports.append(("iopin.sym", -400, -160, 1, "VDDA"))
ports.append(("iopin.sym", -400, -80, 1, "VSSA"))
sheet.wire((-400, -160), (-340, -160))
sheet.vdd((-340, -160))
sheet.wire((-400, -80), (-340, -80))
sheet.gnd((-340, -80))

sheet.text("trimdac: 5-bit steered current trim, offset binary, plus the test-mode half-code unit",
           -540, -300, 0.4)
sheet.text("typed out by cells/trimdac.py", -540, -260, 0.25)
order = ["VDDA", "VSSA", "OUTP", "OUTN", "TEST"] + [f"TRIM{bit}" for bit in range(5)] + ["IUN"]
ports.sort(key=lambda port: order.index(port[4]))
sheet.write(Path(__file__).with_name("trimdac.sch"), ports)
