#!/usr/bin/env python3
# Generates doc/CELL_layout.png, a plot of each drawn block's GDS
import argparse
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# Drawing layers, bottom to top: name, (layer, datatype), colour, opacity
LAYERS = [
    ("nwell", (64, 20), "#bcbd22", 0.25),
    ("diff", (65, 20), "#2ca02c", 0.6),
    ("tap", (65, 44), "#8c564b", 0.6),
    ("poly", (66, 20), "#d62728", 0.6),
    ("li1", (67, 20), "#9467bd", 0.3),
    ("met1", (68, 20), "#1f77b4", 0.35),
    ("met2", (69, 20), "#ff7f0e", 0.35),
    ("met3", (70, 20), "#17becf", 0.35),
    ("capm", (89, 44), "#e377c2", 0.5),
    ("met4", (71, 20), "#7f7f7f", 0.3),
]

parser = argparse.ArgumentParser()
parser.add_argument("gds", nargs="+", help="drawn blocks, build/gds/CELL.gds")
parser.add_argument("--out", default="doc", help="folder of the pictures, doc/CELL_layout.png")
args = parser.parse_args()


def picture(gds, png):
    # Read the top cell and sort its polygons by layer
    print(f"reading {gds}")
    library = gdstk.read_gds(gds)
    tops = library.top_level()
    if len(tops) != 1:
        raise SystemExit(f"{gds}: {len(tops)} top cells, expected one")
    top = tops[0]
    by_layer = {}
    for polygon in top.get_polygons():
        by_layer.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)
    if not by_layer:
        raise SystemExit(f"{gds}: empty top cell")

    # Size the figure to the cell, at most 12 by 7 inches
    (x0, y0), (x1, y1) = top.bounding_box()
    width, height = x1 - x0, y1 - y0
    scale = min(10 / width, 6 / height)
    figure, axes = plt.subplots(figsize=(width * scale + 2, height * scale + 1), dpi=110)

    # Draw every layer, then the port and net labels
    for name, key, colour, alpha in LAYERS:
        shapes = by_layer.get(key, [])
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none",
                                           alpha=alpha, label=name))
    for text in top.labels:
        axes.text(*text.origin, text.text, fontsize=5, ha="center", va="center")
    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{top.name}, {width:.1f} x {height:.1f} um")
    axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=6, frameon=False)
    figure.tight_layout()

    # Write the PNG
    png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(png)
    plt.close(figure)
    print(f"wrote {png} ({png.stat().st_size // 1024} kB)")


for gds in args.gds:
    picture(gds, Path(args.out) / f"{Path(gds).stem}_layout.png")
