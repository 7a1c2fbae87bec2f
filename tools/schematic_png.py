#!/usr/bin/env python3
"""Small PNGs of the leaf-cell schematics for doc/, from xschem's SVG export."""

import argparse
import ctypes
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from PIL import Image, ImageDraw, ImageFont

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["th_switch", "clkgen", "preamp", "trimdac", "strongarm", "srlatch", "trimref"]
FONT = "/usr/share/fonts/truetype/dejavu/DejaVuSans.ttf"
MAX_BYTES = 60_000

# The trim DAC is a row of six cells, too long to read at this width, so we show the unit
# diode with bits 0 and 1, and the test-mode unit, in schematic units (x1, y1, x2, y2).
VIEWS = {"trimdac": [(-560, -340, 1020, 700), (2820, -120, 3700, 700)]}
VIEW_NOTES = {"trimdac": "bits 2 to 4 left out"}


class Rectangle(ctypes.Structure):
    _fields_ = [("x", ctypes.c_double), ("y", ctypes.c_double),
                ("width", ctypes.c_double), ("height", ctypes.c_double)]


def sheet_box(cell):
    """Extent of wires, symbols and texts in schematic units, with room for text to the right."""
    text = (ROOT / "cells" / f"{cell}.sch").read_text()
    xs, ys = [], []
    for match in re.finditer(r"^N (\S+) (\S+) (\S+) (\S+)", text, re.M):
        x1, y1, x2, y2 = map(float, match.groups())
        xs += [x1, x2]
        ys += [y1, y2]
    for match in re.finditer(r"^[CT] \{.*?\} (-?[\d.]+) (-?[\d.]+)", text, re.M | re.S):
        xs.append(float(match.group(1)))
        ys.append(float(match.group(2)))
    if not xs:
        sys.exit(f"schematic_png: nothing drawn in cells/{cell}.sch")
    return min(xs) - 80, min(ys) - 80, max(xs) + 600, max(ys) + 200


def export_svg(cell, box, svg, home):
    """Light colours and a font that fontconfig has here. xschem needs no display for SVG, but it
    leaves out any text outside the view, so the view is given as a box rather than zoomed."""
    rcfile = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/xschem/xschemrc"
    env = dict(os.environ, HOME=str(home), PDK="ihp-sg13g2")
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    x1, y1, x2, y2 = box
    width, height = round(x2 - x1), round(y2 - y1)
    command = f"xschem print svg {{{svg}}} {width} {height} {x1:g} {y1:g} {x2:g} {y2:g}; exit"
    subprocess.run(
        ["xschem", "--rcfile", str(rcfile), "-x", "-q",
         "--tcl", "set dark_colorscheme 0; set svg_font_name {DejaVu Sans}",
         "--command", command, str(ROOT / "cells" / f"{cell}.sch")],
        env=env, check=True, stdout=subprocess.DEVNULL)
    if not svg.exists() or svg.stat().st_size == 0:
        sys.exit(f"schematic_png: xschem wrote no SVG for {cell}")
    return width, height


def rasterise(svg, png, size, scale):
    """librsvg and cairo through ctypes, since no SVG converter program is installed."""
    rsvg = ctypes.CDLL("librsvg-2.so.2")
    cairo = ctypes.CDLL("libcairo.so.2")
    rsvg.rsvg_handle_new_from_file.restype = ctypes.c_void_p
    rsvg.rsvg_handle_new_from_file.argtypes = [ctypes.c_char_p, ctypes.c_void_p]
    rsvg.rsvg_handle_render_document.restype = ctypes.c_int
    rsvg.rsvg_handle_render_document.argtypes = [ctypes.c_void_p, ctypes.c_void_p,
                                                 ctypes.POINTER(Rectangle), ctypes.c_void_p]
    cairo.cairo_image_surface_create.restype = ctypes.c_void_p
    cairo.cairo_image_surface_create.argtypes = [ctypes.c_int, ctypes.c_int, ctypes.c_int]
    cairo.cairo_create.restype = ctypes.c_void_p
    cairo.cairo_create.argtypes = [ctypes.c_void_p]
    cairo.cairo_set_source_rgb.argtypes = [ctypes.c_void_p] + [ctypes.c_double] * 3
    cairo.cairo_paint.argtypes = [ctypes.c_void_p]
    cairo.cairo_surface_write_to_png.restype = ctypes.c_int
    cairo.cairo_surface_write_to_png.argtypes = [ctypes.c_void_p, ctypes.c_char_p]

    handle = rsvg.rsvg_handle_new_from_file(str(svg).encode(), None)
    if not handle:
        sys.exit(f"schematic_png: librsvg cannot read {svg}")
    width, height = int(size[0] * scale), int(size[1] * scale)
    surface = cairo.cairo_image_surface_create(0, width, height)
    context = cairo.cairo_create(surface)
    cairo.cairo_set_source_rgb(context, 1.0, 1.0, 1.0)
    cairo.cairo_paint(context)
    if not rsvg.rsvg_handle_render_document(handle, context, ctypes.byref(Rectangle(0, 0, width, height)), None):
        sys.exit(f"schematic_png: librsvg failed on {svg}")
    if cairo.cairo_surface_write_to_png(surface, str(png).encode()) != 0:
        sys.exit(f"schematic_png: cairo could not write {png}")


def ink_crop(raw, cell):
    image = Image.open(raw).convert("RGB")
    ink = Image.eval(image.convert("L"), lambda v: 255 if v < 250 else 0).getbbox()
    if ink is None:
        sys.exit(f"schematic_png: {cell} rendered blank")
    pad = 12
    return image.crop((max(ink[0] - pad, 0), max(ink[1] - pad, 0),
                       min(ink[2] + pad, image.width), min(ink[3] + pad, image.height)))


def side_by_side(parts):
    gap = 30
    width = sum(part.width for part in parts) + gap * (len(parts) - 1)
    joined = Image.new("RGB", (width, max(part.height for part in parts)), "white")
    draw = ImageDraw.Draw(joined)
    x = 0
    for index, part in enumerate(parts):
        if index:
            draw.line((x - gap // 2, 0, x - gap // 2, joined.height), fill="#999999", width=2)
        joined.paste(part, (x, 0))
        x += part.width + gap
    return joined


def finish(image, png, caption, width):
    """Shrink, add the source line and keep the file small."""
    for attempt in range(6):
        target = min(int(width * 0.9 ** attempt), image.width)
        shrunk = image.resize((target, round(image.height * target / image.width)), Image.LANCZOS)
        sheet = Image.new("RGB", (shrunk.width, shrunk.height + 16), "white")
        sheet.paste(shrunk, (0, 0))
        ImageDraw.Draw(sheet).text((4, shrunk.height + 2), caption, fill="#555555",
                                   font=ImageFont.truetype(FONT, 10))
        sheet.quantize(colors=32, method=Image.Quantize.MEDIANCUT).save(png, optimize=True)
        if png.stat().st_size <= MAX_BYTES:
            return
    sys.exit(f"schematic_png: {png} stays over {MAX_BYTES} bytes")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", default=CELLS)
    parser.add_argument("--out", default=str(ROOT / "doc" / "sch"))
    parser.add_argument("--width", type=int, default=820)
    args = parser.parse_args()

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory() as work:
        work = Path(work)
        for cell in args.cells:
            boxes = VIEWS.get(cell, [sheet_box(cell)])
            parts = []
            for index, box in enumerate(boxes):
                svg = work / f"{cell}_{index}.svg"
                raw = work / f"{cell}_{index}.png"
                size = export_svg(cell, box, svg, work / "home")
                rasterise(svg, raw, size, 1.5)
                parts.append(ink_crop(raw, cell))
            caption = f"cells/{cell}.sch, exported by xschem, tools/schematic_png.py"
            if cell in VIEW_NOTES:
                caption += f" ({VIEW_NOTES[cell]})"
            png = out / f"{cell}.png"
            finish(side_by_side(parts), png, caption, args.width)
            width, height = Image.open(png).size
            print(f"{png}: {width} x {height}, {png.stat().st_size} bytes")


if __name__ == "__main__":
    main()
