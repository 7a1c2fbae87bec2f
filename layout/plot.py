"""PNG of the slice layout with a caption naming the run that drew it."""

import datetime
import os
import subprocess
import sys

import klayout.db as db
import klayout.lay as lay
from PIL import Image, ImageDraw

GDS, PNG = sys.argv[1], sys.argv[2]
LYP = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
SHOWN = {(1, 0), (5, 0), (31, 0), (128, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0)}
WIDTH = 1000

view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LYP)
layout = view.cellview(0).layout()
for layer in view.each_layer():
    info = layout.get_info(layer.layer_index()) if layer.layer_index() >= 0 else None
    layer.visible = info is not None and (info.layer, info.datatype) in SHOWN
view.max_hier()
view.zoom_fit()
box = layout.top_cell().dbbox()
height = round(WIDTH * box.height() / box.width())
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.save_image(PNG, WIDTH, height)

# caption: which command, which commit, which day
commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                        text=True).stdout.strip() or "unknown"
dirty = subprocess.run(["git", "status", "--porcelain", "--", "layout"], capture_output=True,
                       text=True).stdout.strip()
caption = (f"slice, {box.width():.1f} x {box.height():.1f} um: make slice-plot "
           f"(layout/slice.py at {commit}{' with local changes' if dirty else ''}), "
           f"{datetime.date.today().isoformat()}")
image = Image.open(PNG).convert("RGB")
framed = Image.new("RGB", (image.width, image.height + 24), "white")
framed.paste(image, (0, 0))
ImageDraw.Draw(framed).text((8, image.height + 6), caption, fill="black")
framed = framed.quantize(colors=64)
framed.save(PNG, optimize=True)
print(f"{PNG}: {os.path.getsize(PNG) // 1024} kB")
