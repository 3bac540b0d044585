#!/usr/bin/env python3
"""Draw the built row leaf into a small PNG: the whole leaf above, the controller's thick NMOS row, the
well wall and the first two cells below.

usage: python3 scripts/plot_layout.py ROW.gds CELL OUTPUT.png
"""

import sys
import tempfile
from pathlib import Path

import klayout.db as db
import klayout.lay as lay
import matplotlib

matplotlib.use("Agg")
import matplotlib.image as mpimg  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402

# (GDS layer, datatype, name, fill colour, dither pattern) from the bottom up
LAYERS = [
    (64, 18, "deep n-well", 0xC0C0C0, 1),
    (64, 20, "n-well", 0x9FC5E8, 1),
    (65, 20, "diffusion", 0x38A838, 0),
    (65, 44, "tap", 0x1E6B1E, 0),
    (66, 20, "poly", 0xD03030, 0),
    (67, 20, "li", 0x8E44AD, 2),
    (68, 20, "metal 1", 0x2E86C1, 3),
    (69, 20, "metal 2", 0xE67E22, 5),
    (70, 20, "metal 3", 0x7F8C8D, 9),
]

# detail view in um: the thick NMOS row, the well wall and cells 0 and 1
ZOOMS = [(-29.2, -2.6, 4.6, 4.9)]


def render(gds, cell, box, width, height, target):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.clear_layers()
    for layer, datatype, name, colour, dither in LAYERS:
        props = lay.LayerProperties()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = dither
        view.insert_layer(view.end_layers(), props)
    view.active_cellview().cell_name = cell
    view.max_hier()
    view.zoom_box(db.DBox(*box))
    view.save_image(str(target), width, height)


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__)
    gds, cell, output = Path(argv[0]), argv[1], Path(argv[2])
    layout = db.Layout()
    layout.read(str(gds))
    if not layout.has_cell(cell):
        raise SystemExit(f"plot_layout: {gds} has no cell {cell}")
    whole = layout.cell(cell).dbbox().enlarged(0.5, 0.5)
    with tempfile.TemporaryDirectory() as folder:
        top, detail = Path(folder, "whole.png"), Path(folder, "detail.png")
        render(gds, cell, (whole.left, whole.bottom, whole.right, whole.top), 1600, 160, top)
        render(gds, cell, ZOOMS[0], 1600, 420, detail)
        figure, axes = plt.subplots(2, 1, figsize=(8, 3.2), gridspec_kw={"height_ratios": [160, 420]})
        for axis, image, title in zip(axes, (top, detail), ("whole leaf", "thick NMOS in the VRBB well, the well wall and cells 0 and 1")):
            axis.imshow(mpimg.imread(image))
            axis.set_title(title, fontsize=7)
            axis.axis("off")
        figure.tight_layout()
        figure.savefig(output, dpi=110)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
