# ----------------------------------------------------------------------------
# layout_png.py      Layout pictures of the drawn core
# ----------------------------------------------------------------------------
"""Render build/gds/CELL.gds to doc/layout_CELL.png with the kit's colours."""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
WIDTH = 700


def render(cell, gds_dir=Path("build/gds"), out_dir=Path("doc")):
    gds = gds_dir / f"{cell}.gds"
    if not gds.exists():
        raise FileNotFoundError(f"no layout {gds}; run make layout first")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(PROPERTIES))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(200, int(WIDTH * box.height() / max(box.width(), 1e-3)))
    out = out_dir / f"layout_{cell}.png"
    view.save_image(str(out), WIDTH, min(height, 1400))
    return out


def main(argv):
    cells = argv[1:] or ["mixer", "dac", "sense", "comparator", "bias", "preamp", "caeltone"]
    for cell in cells:
        print(render(cell))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
