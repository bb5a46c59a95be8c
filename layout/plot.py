#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection
from matplotlib.patches import Patch

from layers import LAYERS

# LAYERS DRAWN, BOTTOM FIRST
DRAWN = [
    ("Activ", LAYERS["Activ"], "#2e8b57", 0.6),
    ("GatPoly", LAYERS["GatPoly"], "#d62728", 0.7),
    ("rhigh and rppd", LAYERS["PolyRes"], "#ff7f0e", 0.8),
    ("Metal1", LAYERS["Metal1"], "#1f77b4", 0.35),
    ("Metal2", LAYERS["Metal2"], "#9467bd", 0.35),
    ("Metal3", LAYERS["Metal3"], "#17becf", 0.3),
    ("Metal4", LAYERS["Metal4"], "#bcbd22", 0.25),
    ("Metal5", LAYERS["Metal5"], "#8c564b", 0.25),
    ("MIM", LAYERS["MIM"], "#e377c2", 0.35),
    ("TopMetal1", LAYERS["TopMetal1"], "#7f7f7f", 0.25),
]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot a drawn leaf.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    args = parser.parse_args(argv)
    if not args.gds.is_file():
        raise SystemExit(f"plot.py: {args.gds} is missing; run make layout")

    library = gdstk.read_gds(str(args.gds))
    top = library.top_level()
    if len(top) != 1:
        raise SystemExit(f"plot.py: {args.gds} has {len(top)} top cells")
    cell = top[0]

    figure, axes = plt.subplots(figsize=(9, 6))
    handles = []
    for name, (layer, datatype), colour, alpha in DRAWN:
        polygons = cell.get_polygons(layer=layer, datatype=datatype)
        if not polygons:
            continue
        axes.add_collection(PolyCollection([p.points for p in polygons], facecolor=colour, edgecolor=colour,
                                           linewidth=0.2, alpha=alpha))
        handles.append(Patch(facecolor=colour, alpha=alpha, label=name))
    for label in cell.labels:
        if label.texttype == 25:
            axes.annotate(label.text, label.origin, fontsize=7, ha="center", va="center",
                          bbox={"boxstyle": "round,pad=0.15", "facecolor": "white", "alpha": 0.8, "linewidth": 0})

    (left, bottom), (right, top_edge) = cell.bounding_box()
    axes.set_xlim(left - 2, right + 2)
    axes.set_ylim(bottom - 2, top_edge + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{cell.name}, {right - left:.1f} um x {top_edge - bottom:.1f} um, vias not shown")
    axes.legend(handles=handles, loc="upper left", fontsize=7, ncol=2)
    figure.text(0.99, 0.01, f"layout/plot.py from {args.gds.name}", ha="right", va="bottom", fontsize=7, color="#555555")
    figure.tight_layout()
    args.png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.png, dpi=110)
    return 0


if __name__ == "__main__":
    sys.exit(main())
