"""Render a drawn cell's GDS to a small PNG with the kit's layer colours, for the datasheet."""

import os
import sys
from pathlib import Path

try:
    import klayout.db as db
    import klayout.lay as lay
except ImportError:
    sys.exit("layout_png: the klayout module is missing; run with the Python in $PYTHON_EXE")

WIDTH = 800


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: layout_png.py CELL.gds OUT.png")
    gds, png = Path(argv[1]), Path(argv[2])
    if not gds.is_file():
        sys.exit(f"layout_png: {gds}: no such layout")
    layers = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not layers.is_file():
        sys.exit(f"layout_png: {layers}: no layer properties")

    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(layers))
    view.max_hier()
    cell = view.cellview(0).layout().top_cell()
    bbox = cell.dbbox().enlarged(1.0, 1.0)
    height = max(200, round(WIDTH * bbox.height() / max(bbox.width(), 1e-9)))
    height = min(height, 2 * WIDTH)
    view.resize(WIDTH, height)
    view.zoom_box(bbox)
    view.save_image(str(png), WIDTH, height)
    size = cell.dbbox()
    print(f"{png}: {cell.name}, {size.width():.1f} x {size.height():.1f} um")


if __name__ == "__main__":
    main(sys.argv)
