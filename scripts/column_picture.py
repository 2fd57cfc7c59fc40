#!/usr/bin/env python3
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# drawn bottom up
LAYERS = [
    ((64, 20), "nwell", "#c8e6c9", 0.6),
    ((65, 20), "diff", "#2e7d32", 0.8),
    ((65, 44), "tap", "#1b5e20", 0.8),
    ((66, 20), "poly", "#d32f2f", 0.8),
    ((67, 20), "li1", "#7b1fa2", 0.45),
    ((68, 20), "met1", "#1565c0", 0.4),
    ((69, 20), "met2", "#ef6c00", 0.45),
    ((70, 20), "met3", "#00838f", 0.5),
    ((89, 44), "capm", "#4e342e", 0.6),
    ((71, 20), "met4", "#9e9d24", 0.4),
]


def main(source, target):
    top = gdstk.read_gds(source).top_level()[0]
    (x0, y0), (x1, y1) = top.bounding_box()
    height = 9.0
    figure, axes = plt.subplots(figsize=(height * (x1 - x0) / (y1 - y0) + 1.2, height))
    for (layer, datatype), name, colour, alpha in LAYERS:
        shapes = [polygon.points for polygon in top.get_polygons(layer=layer, datatype=datatype)]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha,
                                               label=name))
    axes.set_xlim(x0 - 0.5, x1 + 0.5)
    axes.set_ylim(y0 - 0.5, y1 + 0.5)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(f"column, {x1 - x0:.2f} x {y1 - y0:.2f} um", fontsize=9)
    axes.legend(loc="upper right", fontsize=6, framealpha=0.9)
    axes.tick_params(labelsize=7)
    figure.tight_layout()
    figure.savefig(target, dpi=110)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
