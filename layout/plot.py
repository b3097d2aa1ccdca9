# Writes doc/core_layout.png, a picture of build/gds/core.gds (make gds first): $PYTHON_EXE layout/plot.py
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
gds = ROOT / (sys.argv[1] if len(sys.argv) > 1 else "build/gds/core.gds")
out = ROOT / (sys.argv[2] if len(sys.argv) > 2 else "doc/core_layout.png")
# layer, datatype, colour, fill pattern (0 solid, 5 sparse dots, 1 hollow)
STYLE = [(64, 20, 0xc8b400, 1), (65, 20, 0x00a000, 0), (65, 44, 0x006000, 0), (66, 20, 0xd02020, 0),
         (67, 20, 0x8080ff, 5), (68, 20, 0x2050c0, 5), (69, 20, 0xd070d0, 5)]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(str(gds), False)
view.clear_layers()
for layer, datatype, colour, pattern in STYLE:
    node = lay.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.fill_color = node.frame_color = colour
    node.dither_pattern = pattern
    view.insert_layer(view.end_layers(), node)
view.max_hier()
box = view.active_cellview().cell.dbbox()
width = 900
view.save_image_with_options(str(out), width, int(width * box.height() / box.width()), 0, 0, 0, box, False)
print(f"wrote {out} ({out.stat().st_size // 1024} kB)")
