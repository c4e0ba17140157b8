"""Render a drawn cell's GDS to a PNG with KLayout's layer colours.

Usage: python -m ravagc.layout_plot CELL.gds OUT.png (a Python with the klayout module)
"""

import os
import sys
from pathlib import Path

LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
SIZE = (1000, 1300)


def render(gds, png):
    import klayout.lay as lay

    gds = Path(gds)
    if not gds.is_file():
        raise SystemExit(f"layout_plot: {gds}: no such file")
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / LAYER_PROPERTIES
    if not properties.is_file():
        raise SystemExit(f"layout_plot: {properties}: no such file")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds))
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), *SIZE)


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    render(argv[1], argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
