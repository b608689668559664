#!/usr/bin/env python3
# Generates doc/lna_core_layout.png, a plot of the lna_core GDS
import argparse
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# Drawing layers, bottom to top: name, (layer, datatype), colour, opacity
LAYERS = [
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
parser.add_argument("gds", nargs="?", default="build/gds/lna_core.gds")
parser.add_argument("png", nargs="?", default="doc/lna_core_layout.png")
args = parser.parse_args()

# Read the top cell and sort its polygons by layer
print(f"reading {args.gds}")
library = gdstk.read_gds(args.gds)
top = library.top_level()[0]
by_layer = {}
for polygon in top.get_polygons():
    by_layer.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)

# Draw every layer, then the port and net labels
figure, axes = plt.subplots(figsize=(12, 3.2), dpi=110)
for name, key, colour, alpha in LAYERS:
    shapes = by_layer.get(key, [])
    axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none",
                                       alpha=alpha, label=name))
for text in top.labels:
    axes.text(*text.origin, text.text, fontsize=5, ha="center", va="center")
(x0, y0), (x1, y1) = top.bounding_box()
axes.set_xlim(x0 - 1, x1 + 1)
axes.set_ylim(y0 - 1, y1 + 1)
axes.set_aspect("equal")
axes.set_xlabel("x (um)")
axes.set_ylabel("y (um)")
axes.set_title(f"lna_core, {x1 - x0:.1f} x {y1 - y0:.1f} um")
axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=6, frameon=False)
figure.tight_layout()

# Write the PNG
Path(args.png).parent.mkdir(parents=True, exist_ok=True)
figure.savefig(args.png)
print(f"wrote {args.png} ({Path(args.png).stat().st_size // 1024} kB)")
