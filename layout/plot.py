#!/usr/bin/env python3
# Comparator layout picture

import argparse
import pathlib

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.patches
import matplotlib.pyplot as plt

# Layers drawn, from the bottom up: name, colour, opacity
LAYERS = {
    (64, 20): ("nwell", "#c8b400", 0.15),
    (65, 20): ("diff", "#2e9e3e", 0.55),
    (65, 44): ("tap", "#7fbf7f", 0.55),
    (66, 20): ("poly", "#d62728", 0.6),
    (67, 20): ("li1", "#9467bd", 0.35),
    (68, 20): ("met1", "#1f77b4", 0.35),
    (69, 20): ("met2", "#e377c2", 0.35),
    (70, 20): ("met3", "#17becf", 0.35),
    (89, 44): ("capm", "#8c564b", 0.35),
    (71, 20): ("met4", "#ff7f0e", 0.3),
}


def main():
    parser = argparse.ArgumentParser(description="Plot a GDS cell to a PNG.")
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("png", type=pathlib.Path)
    parser.add_argument("--cell", default="comparator")
    parser.add_argument("--dpi", type=int, default=110)
    parser.add_argument("--labels", action="store_true", help="print the net labels")
    args = parser.parse_args()

    library = gdstk.read_gds(str(args.gds))
    cell = next(one for one in library.cells if one.name == args.cell)
    (x0, y0), (x1, y1) = cell.bounding_box()

    # one patch collection a layer
    figure, axes = plt.subplots(figsize=(6.4, 6.4 * (y1 - y0) / (x1 - x0) + 0.6))
    for (layer, datatype), (name, colour, alpha) in LAYERS.items():
        for polygon in cell.get_polygons(layer=layer, datatype=datatype):
            axes.add_patch(matplotlib.patches.Polygon(polygon.points, closed=True, facecolor=colour,
                                                      edgecolor="none", alpha=alpha))
        axes.plot([], [], color=colour, linewidth=6, alpha=min(1, alpha + 0.3), label=name)
    if args.labels:
        for label in cell.labels:
            axes.text(*label.origin, label.text, fontsize=4, ha="center", va="center")
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1), fontsize=7, frameon=False)
    axes.set_title(f"{args.cell}, {x1 - x0:.1f} um x {y1 - y0:.1f} um", fontsize=9)
    figure.text(0.01, 0.005, f"drawn by layout/comparator.py, plotted by layout/plot.py from {args.gds.name}",
                fontsize=6, color="#555555")
    figure.tight_layout()
    args.png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.png, dpi=args.dpi)
    print(f"wrote {args.png} ({args.png.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
