import os
import sys
from pathlib import Path

import klayout.lay as lay

PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def render(gds, png, width=900):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    if not PROPERTIES.is_file():
        raise SystemExit(f"no layer properties at {PROPERTIES}")
    view.load_layer_props(str(PROPERTIES))
    view.max_hier()
    box = view.cellview(0).cell.dbbox()
    height = max(100, round(width * box.height() / box.width()))
    view.resize(width, height)
    view.zoom_fit()
    view.save_image(str(png), width, height)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        raise SystemExit("usage: render.py LAYOUT.gds IMAGE.png [WIDTH]")
    render(sys.argv[1], sys.argv[2], *map(int, sys.argv[3:]))
