"""Generates doc/brodem_core_layout.png from build/gds/brodem_core.gds (run layout/brodem_core.py first)."""

import os

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "brodem_core.gds")
PNG = os.path.join(ROOT, "doc", "brodem_core_layout.png")

# layer, colour, opacity, legend
STYLE = [
    ((64, 20), "#f2e6a0", 0.6, "nwell"),
    ((65, 20), "#2e9e44", 0.9, "diff"),
    ((66, 20), "#d62728", 0.8, "poly"),
    ((68, 20), "#1f5fbf", 0.35, "met1"),
    ((69, 20), "#c03cc0", 0.35, "met2"),
    ((70, 20), "#e08a1e", 0.35, "met3"),
    ((89, 44), "#17becf", 0.5, "capm"),
]


def main():
    layout = db.Layout()
    layout.read(GDS)
    top = layout.top_cell()
    figure, axes = plt.subplots(figsize=(5.6, 8), dpi=100)
    for (number, datatype), colour, alpha, name in STYLE:
        region = db.Region(top.begin_shapes_rec(layout.layer(number, datatype))).merged()
        polygons = [[(point.x / 1000, point.y / 1000) for point in polygon.each_point_hull()] for polygon in region.each()]
        axes.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors="none", alpha=alpha, label=name))
    box = top.dbbox()
    axes.set_xlim(box.left, box.right)
    axes.set_ylim(box.bottom, box.top)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title("brodem_core")
    axes.legend(loc="upper center", bbox_to_anchor=(0.5, -0.07), fontsize=7, ncol=7, frameon=False)
    figure.tight_layout()
    figure.savefig(PNG)
    print(PNG)


if __name__ == "__main__":
    main()
