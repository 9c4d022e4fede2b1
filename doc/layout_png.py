"""Screenshots of the drawn blocks for the datasheet.

Run by KLayout: klayout -zz -r doc/layout_png.py, from the project root, after make layout.
Writes doc/layout_<cell>.png for every build/layout/<cell>.gds.
"""

import os
import sys
from pathlib import Path

import pya

ROOT = Path.cwd()
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
WIDTH = 800

layouts = sorted((ROOT / "build" / "layout").glob("*.gds"))
if not layouts:
    sys.exit("layout_png: no build/layout/*.gds; run make layout first")
if not LAYERS.is_file():
    sys.exit(f"layout_png: no layer properties at {LAYERS}")

for gds in layouts:
    view = pya.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYERS))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    box = view.cellview(0).cell.dbbox().enlarged(2.0, 2.0)
    view.zoom_box(box)
    height = max(1, round(WIDTH * box.height() / box.width()))
    target = ROOT / "doc" / f"layout_{gds.stem}.png"
    view.save_image(str(target), WIDTH, height)
    print(f"{target.relative_to(ROOT)}: {WIDTH} x {height}")
