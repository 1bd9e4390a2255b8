#!/usr/bin/env python3
import pathlib
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import tia_pair  # noqa: E402

# LAYERS DRAWN, BOTTOM FIRST
STYLE = [
    ("nwell", "#c8e6c9", 0.5), ("diff", "#66bb6a", 0.8), ("tap", "#2e7d32", 0.8), ("poly", "#e53935", 0.7),
    ("polyres", "#ff8a65", 0.6), ("li", "#8e24aa", 0.35), ("met1", "#1e88e5", 0.35), ("met2", "#ec407a", 0.35),
    ("met3", "#26c6da", 0.3), ("capm", "#ffb300", 0.35), ("met4", "#5d4037", 0.25),
]


def plot(cell, path, width_in=10.0):
    (x0, y0), (x1, y1) = cell.bounding_box()
    figure, axes = plt.subplots(figsize=(width_in, width_in * (y1 - y0) / (x1 - x0)))
    polygons = cell.get_polygons()
    for name, colour, alpha in STYLE:
        layer, datatype = tia_pair.LAYER[name]
        shapes = [p.points for p in polygons if p.layer == layer and p.datatype == datatype]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha))
    for label in cell.get_labels():
        axes.annotate(label.text, label.origin, fontsize=6, ha="center", va="center", weight="bold")
    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title("tia_pair", fontsize=9)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    plt.close(figure)


if __name__ == "__main__":
    gds = gdstk.read_gds(tia_pair.GDS)
    plot(gds.top_level()[0], ROOT / "doc" / "tia_pair_layout.png")
