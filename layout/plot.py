"""Draws the layout of the first integrator from its GDS into a small PNG for the documents."""

import argparse
import sys

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# sky130 GDS layer, colour, opacity; drawn in this order
LAYERS = (
    ("nwell", (64, 20), "#c8c8c8", 0.5),
    ("diffusion", (65, 20), "#3a9d3a", 0.8),
    ("poly", (66, 20), "#c0392b", 0.8),
    ("metal1", (68, 20), "#2e6fbf", 0.35),
    ("metal2", (69, 20), "#d98c1f", 0.35),
    ("metal3", (70, 20), "#8e44ad", 0.35),
    ("mim", (89, 44), "#16a085", 0.6),
    ("metal4", (71, 20), "#7f8c8d", 0.3),
)


def polygons(layout, cell, layer):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*layer)))
    region.merge()
    scale = layout.dbu
    for polygon in region.each():
        yield [(point.x * scale, point.y * scale) for point in polygon.to_simple_polygon().each_point()]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)

    layout = db.Layout()
    layout.read(args.gds)
    top = layout.top_cell()
    if top is None:
        sys.exit(f"{args.gds}: no top cell")
    box = top.dbbox()

    figure, axes = plt.subplots(figsize=(4.2, 4.2 * box.height() / box.width()), dpi=150)
    for name, layer, colour, alpha in LAYERS:
        shapes = list(polygons(layout, top, layer))
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha, label=name))
    axes.set_xlim(box.left, box.right)
    axes.set_ylim(box.bottom, box.top)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_ylabel("um")
    axes.set_title(args.title or f"{top.name}, {box.width():.0f} x {box.height():.0f} um", fontsize=8)
    axes.tick_params(labelsize=7)
    axes.legend(loc="upper center", bbox_to_anchor=(0.5, -0.08), ncol=4, fontsize=6, frameon=False)
    figure.tight_layout()
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
