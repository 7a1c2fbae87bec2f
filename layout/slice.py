"""Comparator slice layout: the kit's PCells placed in four device rows, routed on fixed tracks."""

import os
import sys

PDK_PYTHON = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path += [PDK_PYTHON, PDK_PYTHON + "/pycell4klayout-api/source/python"]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers SG13_dev)

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout/slice.gds"

# Device sizes (w, l, fingers) in um, from cells/*.sch. Every device is drawn with the
# schematic's finger width: in the kit's model a single 8 um finger at l = 4 um carries 46% more
# current per um than 1 um fingers near 0.5 uA, which would break the tail and DAC ratios.
# Matched devices are split into two mirrored halves of half the fingers each.
SIZES = {
    # tgmux
    "MNP": (8, 0.13, 2), "MPP": (16, 0.13, 4), "MNN": (8, 0.13, 2), "MPN": (16, 0.13, 4),
    "MRNP": (1, 0.13, 1), "MRPP": (2, 0.13, 1), "MRNN": (1, 0.13, 1), "MRPN": (2, 0.13, 1),
    "MINT": (0.5, 0.13, 1), "MIPT": (1, 0.13, 1),
    # preamp
    "MA1": (6, 0.5, 2), "MA2": (6, 0.5, 2), "MB1": (6, 0.5, 2), "MB2": (6, 0.5, 2),
    "MTA": (24, 1, 4), "MTB": (24, 1, 4), "MD": (6, 1, 1),
    "MEQ": (2, 0.13, 1), "MINE": (0.5, 0.13, 1), "MIPE": (1, 0.13, 1),
    # trimdac
    "MU": (1, 4, 1), "MC0": (1, 4, 1), "MC1": (2, 4, 2), "MC2": (4, 4, 4), "MC3": (8, 4, 8),
    "MC4": (16, 4, 16), "MCT": (1, 4, 1),
    "MSP": (0.5, 0.13, 1), "MSN": (0.5, 0.13, 1), "MIN": (0.5, 0.13, 1), "MIP": (1, 0.13, 1),
    "MST": (0.5, 0.13, 1), "MSD": (0.5, 0.13, 1),
    # strongarm
    "M0": (2, 0.13, 1), "M1": (1.5, 0.13, 1), "M2": (1.5, 0.13, 1), "M3": (2, 0.13, 1),
    "M4": (2, 0.13, 1), "M5": (2, 0.13, 1), "M6": (2, 0.13, 1), "M7": (1, 0.13, 1),
    "M8": (1, 0.13, 1), "M9": (1, 0.13, 1), "M10": (1, 0.13, 1),
    # srlatch
    "MNS": (0.5, 0.13, 1), "MPS": (1, 0.13, 1), "MNR": (0.5, 0.13, 1), "MPR": (1, 0.13, 1),
    "MN1": (2, 0.13, 1), "MN2": (2, 0.13, 1), "MN3": (0.5, 0.13, 1), "MP3": (0.5, 0.13, 1),
    "MN4": (0.5, 0.13, 1), "MP4": (2, 0.13, 1), "MN5": (1, 0.13, 1), "MP5": (2, 0.13, 1),
    # DAC dummies, one unit finger with every terminal on VSSA
    "DUMMY": (1, 4, 1),
}
SPLIT = {"MA1", "MA2", "MB1", "MB2", "MC1", "MC2", "MC3", "MC4"}
LOAD = (1.0, 24.0)  # RLP and RLN, w and l

# Each load is two rppd segments in series. Every segment adds two heads of 35 ohm um, so
# 11.865 um would keep the schematic's 6.27 kohm; LVS wants the sum within 1% of 24 um, and
# 11.9 um leaves the load 0.3% high.
LOAD_SEGMENT = 11.9

# layers
ly = db.Layout()
ly.dbu = 0.001
LAYER = {name: ly.layer(*spec) for name, spec in {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "m1.text": (8, 25), "m2.text": (10, 25), "m3.text": (30, 25), "m4.text": (50, 25),
    "m5.text": (67, 25),
}.items()}
top = ly.create_cell("slice")

PITCH = 0.5        # M2 tracks and M3 columns
GAP = 0.6          # active to active inside a row
METALS = ["m1", "m2", "m3", "m4", "m5"]

DRAWN = {}      # (metal, net) -> shapes, for the spacing check
PINS = {}       # device -> strip and gate x
LANDINGS = {}   # (net, track y) -> x of the vias already there


def box(layer, x0, y0, x1, y1, net=None):
    shape = db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
    top.shapes(LAYER[layer]).insert(shape)
    if net and layer in METALS:
        DRAWN.setdefault((layer, net), []).append(shape)



def pcell(name, params, x, y, rotation=0):
    cell = ly.create_cell(name, "SG13_dev", params)
    trans = db.DCplxTrans(1, rotation, False, x, y)
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    return cell, trans


def via(x, y, lower, upper, net=None):
    """Stacked vias from Metal`lower` to Metal`upper` at one point, each with its pads."""
    pads = {1: (0.105, 0.145), 2: (0.145, 0.1)}
    for level in range(lower, upper + 1):
        half_x, half_y = pads.get(level, (0.145, 0.145))
        if lower < level < upper:
            half_x = half_y = 0.19  # a lone pad needs 0.144 um2
        box(f"m{level}", x - half_x, y - half_y, x + half_x, y + half_y, net)
        if level < upper:
            box(f"via{level}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


class Channel:
    """Horizontal Metal2 tracks; each line of `tracks` holds nets whose spans never meet."""

    def __init__(self, name, tracks):
        self.name = name
        self.tracks = tracks
        self.y0 = None
        self.spans = {}

    @property
    def height(self):
        return (len(self.tracks) - 1) * PITCH

    def y(self, net):
        for index, line in enumerate(self.tracks):
            if net in line.split():
                return self.y0 + index * PITCH
        raise KeyError(f"{net} has no track in channel {self.name}")

    def touch(self, net, x):
        self.y(net)
        self.spans.setdefault(net, []).append(x)

    def draw(self):
        for index, line in enumerate(self.tracks):
            ends = []
            for net in line.split():
                if net not in self.spans:
                    raise ValueError(f"{net} in channel {self.name} connects nothing")
                x0, x1 = min(self.spans[net]) - 0.145, max(self.spans[net]) + 0.145
                if x1 - x0 < 0.75:
                    middle = round((x0 + x1) / 2 / 0.005) * 0.005
                    x0, x1 = middle - 0.375, middle + 0.375
                box("m2", x0, self.y(net) - 0.1, x1, self.y(net) + 0.1, net)
                ends.append((x0, x1, net))
            ends.sort()
            for (a0, a1, first), (b0, b1, second) in zip(ends, ends[1:]):
                if b0 - a1 < 0.3:
                    raise ValueError(f"{first} and {second} meet on a track of {self.name}")


def stub(net, x, y_from, channel, width=0.16):
    """Metal1 from a terminal at (x, y_from) to the net's track, with a via onto it."""
    y = channel.y(net)
    top_end = max(y_from, y + 0.145)
    bottom_end = min(y_from, y - 0.145)
    box("m1", x - width / 2, bottom_end, x + width / 2, top_end, net)
    # a stub from the other row may already have a via here: share it, vias need 0.22 um
    near = [other for other in LANDINGS.get((net, round(y, 3)), []) if abs(other - x) < 0.45]
    if near:
        box("m1", min(x, near[0]) - 0.105, y - 0.145, max(x, near[0]) + 0.105, y + 0.145, net)
        return
    LANDINGS.setdefault((net, round(y, 3)), []).append(x)
    via(x, y, 1, 2, net)
    channel.touch(net, x)


def column(net, x, channels):
    """Metal3 column joining the net's tracks in several channels."""
    ys = [channel.y(net) for channel in channels]
    box("m3", x - 0.1, min(ys) - 0.145, x + 0.1, max(ys) + 0.145, net)
    for channel, y in zip(channels, ys):
        via(x, y, 2, 3, net)
        channel.touch(net, x)


class Row:
    """Devices of one kind side by side, gates to one channel and drains to another."""

    def __init__(self, kind, gate_channel, sd_channel, height):
        self.kind = kind
        self.height = height
        self.gate_channel = gate_channel
        self.sd_channel = sd_channel
        self.y = None
        self.x = 0.0

    def mos(self, name, s, g, d, size=None):
        """One PCell, strips s, d, s ... from the left; `size` names its SIZES entry."""
        w, l, fingers = SIZES[size or name]
        if (size or name) in SPLIT:
            w, fingers = w / 2, fingers // 2
        finger_w = w / fingers
        if finger_w > self.height:
            raise ValueError(f"{name}: {finger_w:g} um fingers do not fit a {self.height:g} um row")
        x, y = self.x, self.y
        pcell("nmos" if self.kind == "n" else "pmos",
              {"w": f"{w:g}u", "l": f"{l:g}u", "ng": f"{fingers}"}, x, y)
        step = l + 0.38
        strips = [x + 0.15 + k * step for k in range(fingers + 1)]
        up = self.sd_channel.y0 > y
        for k, xs in enumerate(strips):
            stub(d if k % 2 else s, xs, y + finger_w - 0.2 if up else y + 0.2, self.sd_channel)

        # gate fingers joined by a poly bar outside the active, one contact in its middle
        first, last = x + 0.34, x + 0.34 + (fingers - 1) * step + l
        xg = (first + last) / 2
        yp = y - 0.48 if self.gate_channel.y0 < y else y + finger_w + 0.48
        for k in range(fingers):
            box("poly", first + k * step, yp, first + k * step + l, y if yp < y else y + finger_w)
        box("poly", first, yp - 0.15, last, yp + 0.15)
        box("poly", xg - 0.15, yp - 0.15, xg + 0.15, yp + 0.15)
        box("cont", xg - 0.08, yp - 0.08, xg + 0.08, yp + 0.08)
        box("m1", xg - 0.08, yp - 0.13, xg + 0.08, yp + 0.13, g)
        stub(g, xg, yp, self.gate_channel)
        PINS[name] = {"strips": strips, "g": xg, "x": x, "w": finger_w}

        right = x + 0.3 + fingers * step
        if self.kind == "p":
            # one pSD over the row, since the PCells' own pSD leave 0.24 um gaps
            box("psd", x - GAP / 2, y - 0.3, right + GAP / 2, y + finger_w + 0.3)
        self.x = right + GAP

    def tie(self, height):
        """Substrate tie column, strapped to the VSSA track of the drain channel."""
        x, y = self.x, self.y
        pcell("ptap1", {"w": "0.78u", "l": f"{height:g}u"}, x, y)
        up = self.sd_channel.y0 > y
        stub("VSSA", x + 0.39, y + height - 0.3 if up else y + 0.3, self.sd_channel, width=0.3)
        self.x = x + 0.78 + GAP

    def skip(self, space):
        self.x += space


def bus(net, x, width, metal, channels, label=True):
    """Through-column line from the bottom to the top edge, tied to the net's tracks."""
    level = int(metal[1])
    box(metal, x - width / 2, 0, x + width / 2, HEIGHT, net)
    for channel in channels:
        via(x, channel.y(net), 2, level, net)
        channel.touch(net, x)
    if label:
        top.shapes(LAYER[metal + ".text"]).insert(db.DText(net, x, HEIGHT - 0.5))
        top.shapes(LAYER[metal + ".text"]).insert(db.DText(net, x, 0.5))


def edge_port(net, channel, side):
    x = 0.0 if side == "left" else WIDTH
    channel.touch(net, x + (0.145 if side == "left" else -0.145))
    top.shapes(LAYER["m2.text"]).insert(db.DText(net, x + (0.3 if side == "left" else -0.3),
                                                 channel.y(net)))


def load_resistors(x, y, channel):
    """RLP and RLN as a cross-quad of two segments each: P1 N1 over N2 P2."""
    length = LOAD_SEGMENT
    left = x + 0.61 + length
    right = left + 0.43 + 2.0 + 0.43 + length
    bottom, top_row = y, y + 2.0
    for tx in (left, right):
        for ty in (bottom, top_row):
            pcell("rppd", {"w": f"{LOAD[0]:g}u", "l": f"{length:g}u", "b": "0"}, tx, ty, 90)
    outer = {"left": left - length - 0.28, "right": right + 0.28}
    inner = {"left": left + 0.28, "right": right - length - 0.28}
    low, high = bottom + 0.5, top_row + 0.5

    # P1 to P2 on Metal1 through the gap, N1 to N2 on Metal2 across it
    middle = left + 0.43 + 1.0
    box("m1", inner["left"] - 0.15, high - 0.15, middle + 0.15, high + 0.15)
    box("m1", middle - 0.15, low - 0.15, middle + 0.15, high + 0.15)
    box("m1", middle - 0.15, low - 0.15, inner["right"] + 0.15, low + 0.15)
    via(inner["right"], high, 1, 2)
    via(inner["left"], low, 1, 2)
    box("m2", inner["right"] - 0.1, low - 0.1, inner["right"] + 0.1, high + 0.1)
    box("m2", inner["left"] - 0.1, low - 0.1, inner["right"] + 0.1, low + 0.1)

    # top row ends go up to the n-tap rail, bottom row ends down to the drains
    for end in outer.values():
        box("m1", end - 0.15, high, end + 0.15, BAND_Y + 0.5, "VDDA")
    stub("OUTN", outer["left"], low, channel)
    stub("OUTP", outer["right"], low, channel)
    return right + 0.61 + GAP


def check_spacing():
    """Different nets on one metal must keep 0.21 um (0.18 on Metal1); names the pair."""
    problems = []
    for metal in METALS:
        nets = sorted({net for layer, net in DRAWN if layer == metal})
        regions = {}
        for net in nets:
            region = db.Region()
            for shape in DRAWN[(metal, net)]:
                region.insert(db.Box.from_dbox(shape.transformed(db.DCplxTrans(1 / ly.dbu))))
            regions[net] = region.merged()
        space = 180 if metal == "m1" else 210
        for i, first in enumerate(nets):
            for second in nets[i + 1:]:
                near = regions[first].separation_check(regions[second], space)
                touch = regions[first] & regions[second]
                if not near.is_empty() or not touch.is_empty():
                    where = (near.bbox() if not near.is_empty() else touch.bbox()).to_dtype(ly.dbu)
                    problems.append(f"{metal}: {first} and {second} at {where}")
    return problems


# channels, bottom to top
# QP takes the C2 track next to the NMOS gates and QN the fourth below it, while in C4 QN is
# next to the PMOS gates and QP four tracks up, so both nets carry equal stub and column
# lengths. LCK runs midway between them in both channels: on a track beside both in C4 it added
# 1.4 fF to each. The threshold moves by about 30 mV for each fF of difference between the LCK
# couplings of QN and QP, so compare them in the extraction after any change here.
C0 = Channel("dac gates", ["IUN", "VSSA"])
C1 = Channel("dac drains", ["VSSA", "IUN N1", "N4 NT", "N3", "N2"])
C1g = Channel("dac gates, upper row", ["IUN", "VSSA"])
C1b = Channel("dac drains, upper row", ["VSSA", "N1", "N0 N4", "N2", "N3"])
C2 = Channel("signal gates", [
    "IBN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 OUTP",
    "TESTB GP GN EQ TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4 OUTN",
    "TEST",
    "QN",
    "REFP RI",
    "LCK SI",
    "REFN QI",
    "QP QB"])
C3 = Channel("drains", [
    "VSSA",
    "REFP N0 N1 N2 N3 N4 TAIL QB",
    "INP GN IBN EQB XN XP D",
    "INN TA QN QP QI",
    "TESTB OUTN SI",
    "REFN TRIMB0 TRIMB1 TRIMB2 TRIMB3 TRIMB4 NT RI",
    "GP OUTP",
    "TB",
    "VDDA"])
C4 = Channel("pmos gates", [
    "TEST QN QB",
    "TRIM0 QI",
    "TRIM1 LCK",
    "TRIM2",
    "TRIM3 QP",
    "TRIM4",
    "TESTB EQB",
    "EQ"])

dac_low = Row("n", C0, C1, 1.0)
dac_high = Row("n", C1g, C1b, 1.0)
signal = Row("n", C2, C3, 6.0)
pmos = Row("p", C4, C3, 4.0)

C0.y0 = 1.6
dac_low.y = C0.y0 + C0.height + 0.9
C1.y0 = dac_low.y + dac_low.height + 0.6
C1g.y0 = C1.y0 + C1.height + 0.6
dac_high.y = C1g.y0 + C1g.height + 0.9
C1b.y0 = dac_high.y + dac_high.height + 0.6
C2.y0 = C1b.y0 + C1b.height + 0.6
signal.y = C2.y0 + C2.height + 0.9
C3.y0 = signal.y + signal.height + 0.6
pmos.y = C3.y0 + C3.height + 0.9
C4.y0 = pmos.y + pmos.height + 0.9
BAND_Y = C4.y0 + C4.height + 0.7
HEIGHT = round(BAND_Y + 1.6, 2)
RING = 0.3
START = RING + 0.78 + 1.0

# tgmux: each NMOS above its PMOS twin, so that strips at one x carry one net
signal.x = pmos.x = START
for nmos_args, pmos_args in (
        (("MNP", "INP", "TESTB", "GP"), ("MPP", "INP", "TEST", "GP")),
        (("MNN", "INN", "TESTB", "GN"), ("MPN", "INN", "TEST", "GN")),
        (("MRNP", "REFP", "TEST", "GP"), ("MRPP", "REFP", "TESTB", "GP")),
        (("MRNN", "REFN", "TEST", "GN"), ("MRPN", "REFN", "TESTB", "GN")),
        (("MINT", "VSSA", "TEST", "TESTB"), ("MIPT", "VDDA", "TEST", "TESTB"))):
    signal.x = pmos.x = max(signal.x, pmos.x)
    signal.mos(*nmos_args)
    pmos.mos(*pmos_args)
NWELLS = [(START - 0.6, pmos.x - GAP + 0.5)]

# preamp: input quads (ABBA), tails, equaliser; loads above the quads
signal.tie(3)
for first, second, tail, in1, in2, out1, out2 in (
        ("MA1", "MA2", "TA", "GP", "REFP", "OUTN", "OUTP"),
        ("MB1", "MB2", "TB", "GN", "REFN", "OUTP", "OUTN")):
    signal.mos(first + "a", tail, in1, out1, first)
    signal.mos(second + "a", tail, in2, out2, second)
    signal.mos(second + "b", out2, in2, tail, second)
    signal.mos(first + "b", out1, in1, tail, first)
    signal.tie(3)
    if first == "MA1":
        VSSA_X = signal.x - GAP - 0.39  # the VSSA line drops onto the tie between the quads
signal.mos("MTA", "VSSA", "IBN", "TA")
signal.mos("MD", "VSSA", "IBN", "IBN")
signal.mos("MTB", "VSSA", "IBN", "TB")
signal.mos("MINE", "VSSA", "EQ", "EQB")
signal.tie(3)

# the 1.6 um step keeps the OUTP end of the loads clear of MTB's TB strips below it
pmos.x = load_resistors(pmos.x + 1.6, pmos.y + 0.4, C3) + 1.0
pmos.x = max(pmos.x, PINS["MINE"]["x"])
p_start = pmos.x
pmos.mos("MEQ", "OUTP", "EQB", "OUTN")
pmos.mos("MIPE", "VDDA", "EQ", "EQB")

# trim DAC switches and bit inverters
signal.x = pmos.x = max(signal.x, pmos.x)
for bit in range(5):
    signal.mos(f"MSP{bit}", "OUTP", f"TRIM{bit}", f"N{bit}", "MSP")
    signal.mos(f"MSN{bit}", f"N{bit}", f"TRIMB{bit}", "OUTN", "MSN")
    pmos.x = signal.x
    signal.mos(f"MIN{bit}", "VSSA", f"TRIM{bit}", f"TRIMB{bit}", "MIN")
    pmos.mos(f"MIP{bit}", "VDDA", f"TRIM{bit}", f"TRIMB{bit}", "MIP")
pmos.x = signal.x
signal.mos("MST", "NT", "TEST", "OUTN")
pmos.mos("MSD", "NT", "TEST", "VDDA")
# the preamp outputs climb to the latch gates here, so that their tracks never run beside QP/QN
OUT_COLUMNS = (signal.x + 0.2, signal.x + 1.0)
signal.skip(1.4)
VDDA_X = signal.x + 0.39
signal.tie(3)

# StrongARM latch and the SR latch's input inverters, mirrored about the tail M0 (axis AXIS):
# QN, XN and the S inverter on the left, QP, XP and the R inverter on the right. A few fF of
# imbalance between QP and QN, or in their coupling to LCK, shifted the extracted threshold by
# more than 10 mV, so every track in this block carries mirror-image spans.
start = max(signal.x, pmos.x)
AXIS = start + 5.34
for name, s_net, g_net, d_net, x in (
        ("MNS", "SI", "QN", "VSSA", -4.635), ("M3", "QN", "QP", "XN", -3.225),
        ("M1", "XN", "OUTP", "TAIL", -1.815), ("M0", "TAIL", "LCK", "VSSA", -0.405),
        ("M2", "TAIL", "OUTN", "XP", 1.005), ("M4", "XP", "QN", "QP", 2.415),
        ("MNR", "VSSA", "QP", "RI", 3.825)):
    signal.x = AXIS + x
    signal.mos(name, s_net, g_net, d_net)
for name, s_net, g_net, d_net, x in (
        ("MPS", "SI", "QN", "VDDA", -5.34), ("M7", "VDDA", "LCK", "QN", -3.93),
        ("M5", "QN", "QP", "VDDA", -2.52), ("M9", "XN", "LCK", "VDDA", -1.11),
        ("M10", "VDDA", "LCK", "XP", 0.3), ("M6", "VDDA", "QN", "QP", 1.71),
        ("M8", "QP", "LCK", "VDDA", 3.12), ("MPR", "VDDA", "QP", "RI", 4.53)):
    pmos.x = AXIS + x
    pmos.mos(name, s_net, g_net, d_net)

# SR latch: reset and set pull-downs, then the two inverters and the D driver, each PMOS
# above its NMOS (S = QN, R = QP)
signal.x = pmos.x = max(signal.x, pmos.x)
signal.mos("MN1", "VSSA", "RI", "QI")
signal.mos("MN2", "VSSA", "SI", "QB")
for nmos_name, pmos_name, gate, drain in (("MN4", "MP4", "QI", "QB"), ("MN3", "MP3", "QB", "QI"),
                                          ("MN5", "MP5", "QB", "D")):
    signal.x = pmos.x = max(signal.x, pmos.x)
    signal.mos(nmos_name, "VSSA", gate, drain)
    pmos.mos(pmos_name, "VDDA", gate, drain)
signal.tie(3)
NWELLS.append((p_start - 0.8, pmos.x - GAP + 0.5))

# Trim DAC sinks in unit fingers, two rows: the upper row is the lower one turned by 180
# degrees, so every split bit has its centroid in the middle, where MU and MC0 sit. The small
# bits stay near the middle to keep their drain wiring short; MCT pairs with a dummy.
LOWER = [("DUMMY.1", "DUMMY", None), ("MC4a", "MC4", "N4"), ("MU", "MU", "IUN"),
         ("MC1a", "MC1", "N1"), ("MC2a", "MC2", "N2"), ("MC3a", "MC3", "N3"),
         ("MCT", "MCT", "NT"), ("DUMMY.2", "DUMMY", None)]
UPPER = [("DUMMY.3", "DUMMY", None), ("DUMMY.4", "DUMMY", None), ("MC3b", "MC3", "N3"),
         ("MC2b", "MC2", "N2"), ("MC1b", "MC1", "N1"), ("MC0", "MC0", "N0"),
         ("MC4b", "MC4", "N4"), ("DUMMY.5", "DUMMY", None)]


def dac_row(row, devices, start, mirrored):
    row.x = start
    row.tie(1)
    for name, size, drain in devices:
        if drain is None:
            row.mos(name, "VSSA", "VSSA", "VSSA", size)
        elif mirrored:
            row.mos(name, drain, "IUN", "VSSA", size)
        else:
            row.mos(name, "VSSA", "IUN", drain, size)
    row.tie(1)


def row_width(devices):
    total = 2 * (0.78 + GAP)
    for _, size, _ in devices:
        w, l, fingers = SIZES[size]
        fingers = fingers // 2 if size in SPLIT else fingers
        total += 0.3 + fingers * (l + 0.38) + GAP
    return total


dac_start = max(START, (max(signal.x, pmos.x) - row_width(LOWER)) / 2)
dac_row(dac_low, LOWER, dac_start, False)
dac_row(dac_high, UPPER, dac_start, True)

WIDTH = round(max(signal.x, pmos.x, dac_low.x) + 1.0 + 0.78 + RING, 2)
print(f"slice {WIDTH} x {HEIGHT} um")

# columns between channels
g = {name: pins["g"] for name, pins in PINS.items()}
column("IUN", g["MU"], [C0, C1, C1g])
column("TESTB", g["MRNP"], [C2, C3, C4])
column("GP", g["MA1a"], [C2, C3])
column("REFP", g["MA2a"], [C2, C3])
column("GN", g["MB1a"], [C2, C3])
column("REFN", g["MB2a"], [C2, C3])
column("IBN", g["MD"], [C2, C3])
column("EQB", PINS["MIPE"]["strips"][1], [C3, C4])
for bit in range(5):
    # N between its two switches, as far from OUTP as from OUTN
    middle = (PINS[f"MSP{bit}"]["strips"][1] + PINS[f"MSN{bit}"]["strips"][0]) / 2
    column(f"N{bit}", middle, [C1, C1b, C3] if bit else [C1b, C3])
    column(f"TRIMB{bit}", g[f"MSN{bit}"], [C2, C3])
    column(f"TRIM{bit}", g[f"MIN{bit}"], [C2, C4])
column("NT", g["MST"], [C1, C3])
column("OUTP", OUT_COLUMNS[0], [C2, C3])
column("OUTN", OUT_COLUMNS[1], [C2, C3])
# Both preamp outputs run on past the axis, so each passes under both QN/QP columns and the
# LCK line alike.
for net in ("OUTP", "OUTN"):
    C2.touch(net, AXIS + 2.9)
column("QN", AXIS - 2.37, [C2, C3, C4])
column("QP", AXIS + 2.37, [C2, C3, C4])
column("SI", g["MN2"], [C2, C3])
column("RI", g["MN1"], [C2, C3])
column("QI", g["MN4"], [C2, C3, C4])
column("QB", g["MN3"], [C2, C3, C4])

# Guard ring: substrate ties along the bottom and both sides, the n-well tie along the top.
# Seven slices stack at the pitch HEIGHT with every second one mirrored in y, so neighbours
# share the VSSA ring or the VDDA n-well band; the through-column lines (VDDA, VSSA on Metal5,
# INP, INN, TEST, EQ, LCK on Metal4) keep their x and reach both edges.
ring_top = pmos.y - 1.2
pcell("ptap1", {"w": "0.78u", "l": f"{WIDTH - 2 * RING:g}u"}, WIDTH - RING, RING, 90)
for x in (RING, WIDTH - RING - 0.78):
    pcell("ptap1", {"w": "0.78u", "l": f"{ring_top - RING - 0.78:g}u"}, x, RING + 0.78)
    box("m1", x + 0.14, RING + 0.3, x + 0.64, ring_top - 0.2, "VSSA")
    for channel in (C0, C1, C1g, C1b, C3):
        via(x + 0.39, channel.y("VSSA"), 1, 2, "VSSA")
        channel.touch("VSSA", x + 0.39)
box("m1", RING, RING + 0.14, WIDTH - RING, RING + 0.64, "VSSA")
pcell("ntap1", {"w": "1u", "l": f"{WIDTH - 2 * RING:g}u"}, WIDTH - RING, BAND_Y, 90)
box("m1", RING, BAND_Y + 0.08, WIDTH - RING, BAND_Y + 0.92, "VDDA")
for x0, x1 in NWELLS:
    box("nwell", x0, pmos.y - 0.6, x1, HEIGHT)
box("nwell", 0, BAND_Y - 0.5, WIDTH, HEIGHT)

# through-column lines
bus("INP", PINS["MNP"]["strips"][0], 0.3, "m4", [C3])
bus("INN", PINS["MNN"]["strips"][0], 0.3, "m4", [C3])
bus("TEST", g["MRNN"], 0.3, "m4", [C2, C4])
bus("EQ", g["MINE"], 0.3, "m4", [C2, C4])
bus("LCK", AXIS, 0.3, "m4", [C2, C4])
for net, x, channels, rail in (("VSSA", VSSA_X, [C0, C1, C1g, C1b, C3], RING + 0.39),
                               ("VDDA", VDDA_X, [C3], BAND_Y + 0.5)):
    bus(net, x, 2.0, "m5", channels)
    via(x, rail, 1, 5, net)

# per-slice ports
edge_port("REFP", C3, "left")
edge_port("REFN", C3, "left")
edge_port("IBN", C2, "left")
edge_port("IUN", C1, "left")
for bit in range(5):
    edge_port(f"TRIM{bit}", C4, "left")
edge_port("D", C3, "right")

CHANNELS = (C0, C1, C1g, C1b, C2, C3, C4)
if os.environ.get("SLICE_SPANS"):
    for channel in CHANNELS:
        for net, xs in sorted(channel.spans.items(), key=lambda item: min(item[1])):
            print(f"{channel.name:14} {net:7} {min(xs):7.2f} {max(xs):7.2f}")
for channel in CHANNELS:
    channel.draw()
problems = check_spacing()
for problem in problems:
    print(problem)
if problems:
    sys.exit(f"{len(problems)} spacing problems, no GDS written")

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
ly.write(OUT)
print(f"{OUT}: {len(PINS)} MOS PCells, no spacing problem")
