# ---------------------------------------------------------------------------
# plot_layout.py  PNG view of a drawn block
# ---------------------------------------------------------------------------

import argparse
import sys

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection
from matplotlib.patches import Patch

# ---------------------------------------------------------------------------
# Layers drawn, bottom first: name, (layer, datatype), colour, opacity
# ---------------------------------------------------------------------------

LAYERS = [
    ("NWell",     (31, 0),   "#c8b400", 0.20),
    ("Activ",     (1, 0),    "#2ca02c", 0.45),
    ("GatPoly",   (5, 0),    "#d62728", 0.55),
    ("Metal1",    (8, 0),    "#1f77b4", 0.35),
    ("Metal2",    (10, 0),   "#9467bd", 0.35),
    ("Metal3",    (30, 0),   "#ff7f0e", 0.40),
    ("Metal4",    (50, 0),   "#8c564b", 0.35),
    ("Metal5",    (67, 0),   "#e377c2", 0.30),
    ("MIM",       (36, 0),   "#7f7f7f", 0.35),
    ("TopMetal1", (126, 0),  "#17becf", 0.25),
]

# A block without these is no drawn block
REQUIRED = ("Activ", "Metal1")


def polygons(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return []
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    shapes = []
    for polygon in region.each():
        hull = polygon.to_simple_polygon()
        shapes.append([(point.x * layout.dbu, point.y * layout.dbu) for point in hull.each_point()])
    return shapes


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--top", required=True)
    arguments = parser.parse_args()

    layout = db.Layout()
    layout.read(arguments.gds)
    cell = layout.cell(arguments.top)
    if cell is None:
        print(f"plot_layout: no cell {arguments.top} in {arguments.gds}", file=sys.stderr)
        return 1

    box = cell.dbbox()
    figure, axes = plt.subplots(figsize=(5, 5 * box.height() / box.width() + 0.6))
    legend = []
    for name, layer, colour, alpha in LAYERS:
        shapes = polygons(layout, cell, layer)
        if not shapes:
            if name in REQUIRED:
                print(f"plot_layout: layer {name} {layer[0]}/{layer[1]} is empty", file=sys.stderr)
                return 1
            continue
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha))
        legend.append(Patch(facecolor=colour, alpha=alpha, label=name))

    axes.set_xlim(box.left - 1, box.right + 1)
    axes.set_ylim(box.bottom - 1, box.top + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{arguments.top}, {box.width():.1f} um x {box.height():.1f} um")
    axes.legend(handles=legend, loc="upper left", bbox_to_anchor=(1.02, 1.0), fontsize=8, frameon=False)
    figure.savefig(arguments.png, dpi=110, bbox_inches="tight")
    return 0


if __name__ == "__main__":
    sys.exit(main())
