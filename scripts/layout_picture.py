"""A small PNG of one cell of a GDS: python3 scripts/layout_picture.py GDS CELL OUT.png [WIDTH]

The kit's layer properties give the colours, and every level of the hierarchy is drawn.
"""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


class PictureError(RuntimeError):
    """A GDS, cell or colour table that cannot be read."""


def picture(gds, cell, out, width=800):
    gds = Path(gds)
    if not gds.is_file():
        raise PictureError(f"no GDS at {gds}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as err:
        raise PictureError(f"{gds} is not a readable GDS: {err}") from None
    if not layout.has_cell(cell):
        raise PictureError(f"{gds} holds no cell {cell}")
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / LAYER_PROPERTIES).is_file():
        raise PictureError(f"no layer properties at $PDK_ROOT/{LAYER_PROPERTIES}")
    if not isinstance(width, int) or width < 100:
        raise PictureError(f"the width must be a whole number of pixels, 100 or more, got {width!r}")

    box = layout.cell(cell).bbox()
    if box.empty():
        raise PictureError(f"cell {cell} in {gds} is empty")
    height = max(100, round(width * box.height() / box.width()))
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), False)
    view.cellview(index).set_cell_name(cell)
    view.load_layer_props(str(Path(root) / LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(out), width, height)
    return box.width() / 1000, box.height() / 1000


def main(argv):
    if len(argv) not in (4, 5):
        print(__doc__.splitlines()[0], file=sys.stderr)
        return 2
    try:
        width = int(argv[4]) if len(argv) == 5 else 800
    except ValueError:
        print(f"layout_picture: the width must be a whole number, got {argv[4]!r}", file=sys.stderr)
        return 2
    try:
        w, h = picture(argv[1], argv[2], argv[3], width)
    except PictureError as err:
        print(f"layout_picture: {err}", file=sys.stderr)
        return 1
    print(f"{argv[3]}: {argv[2]}, {w:g} x {h:g} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
