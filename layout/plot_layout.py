#!/usr/bin/env python3
"""Picture of a drawn cell for the documents, from its GDS."""

import argparse
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# drawn layers, bottom first: (layer, datatype), colour, opacity
LAYERS = [
    ((64, 20), "#d8d0a0", 0.35, "nwell"),
    ((65, 20), "#2e8b57", 0.8, "diff"),
    ((65, 44), "#6b8e23", 0.8, "tap"),
    ((125, 44), "#ffb6c1", 0.25, "lvtn"),
    ((66, 20), "#c0392b", 0.75, "poly"),
    ((67, 20), "#8e44ad", 0.35, "li1"),
    ((68, 20), "#2980b9", 0.45, "met1"),
    ((69, 20), "#e67e22", 0.5, "met2"),
    ((70, 20), "#16a085", 0.35, "met3"),
    ((89, 44), "#7f8c8d", 0.35, "capm"),
    ((71, 20), "#f1c40f", 0.3, "met4"),
]
LABELS = {(68, 5), (69, 5), (70, 5), (71, 5)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--dpi", type=int, default=110)
    arguments = parser.parse_args()

    library = gdstk.read_gds(arguments.gds)
    top = library.top_level()[0]
    shapes = {}
    for polygon in top.get_polygons():
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon.points)

    # wide blocks keep a strip, tall ones get a page of their own shape
    (x0, y0), (x1, y1) = top.bounding_box()
    aspect = (x1 - x0) / (y1 - y0)
    size = (10, 2.5) if aspect >= 3 else (min(10.0, 5.5 * aspect + 2.0), 5.5)
    figure, axes = plt.subplots(figsize=size)
    for key, colour, alpha, name in LAYERS:
        if key in shapes:
            axes.add_collection(PolyCollection(shapes[key], facecolors=colour, edgecolors="none",
                                               alpha=alpha, label=name))
    for text in top.get_labels():
        if (text.layer, text.texttype) in LABELS:
            axes.annotate(text.text, text.origin, fontsize=6, ha="right", va="center",
                          xytext=(-3, 0), textcoords="offset points")

    axes.set_xlim(x0 - 8, x1 + 2)
    axes.set_ylim(y0 - 2, y1 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(top.name, fontsize=9)
    axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=6, frameon=False)
    axes.tick_params(labelsize=7)
    figure.tight_layout()
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.out, dpi=arguments.dpi)


if __name__ == "__main__":
    main()
