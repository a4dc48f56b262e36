"""Draw a block's layout as a small PNG for the docs."""
import argparse

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# drawn layers, bottom to top, with their colours
LAYERS = [
    ((64, 20), "nwell", "#d8d8a0"),
    ((65, 20), "diff", "#5cb85c"),
    ((65, 44), "tap", "#2e7d32"),
    ((66, 20), "poly", "#d9534f"),
    ((67, 20), "li1", "#9c27b0"),
    ((68, 20), "met1", "#1e88e5"),
    ((69, 20), "met2", "#e91e63"),
    ((70, 20), "met3", "#00897b"),
    ((89, 44), "capm", "#ffb300"),
    ((71, 20), "met4", "#5d4037"),
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--out", required=True)
    parser.add_argument("--dpi", type=int, default=110)
    args = parser.parse_args()

    top = gdstk.read_gds(args.gds).top_level()[0]
    wanted = {key for key, _, _ in LAYERS}
    shapes = {}
    for polygon in top.get_polygons(include_paths=True):
        key = (polygon.layer, polygon.datatype)
        if key in wanted:
            shapes.setdefault(key, []).append(polygon.points)

    (x0, y0), (x1, y1) = top.bounding_box()
    figure, axes = plt.subplots(figsize=(7, 7 * (y1 - y0) / (x1 - x0) + 0.4))
    for key, name, colour in LAYERS:
        if key in shapes:
            axes.add_collection(PolyCollection(shapes[key], facecolors=colour, edgecolors="none",
                                               alpha=0.45, label=name))
    for label in top.labels:
        axes.annotate(label.text, label.origin, fontsize=5, ha="center", va="bottom")
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.legend(loc="upper left", fontsize=6, ncol=5, framealpha=0.8)
    figure.tight_layout()
    figure.savefig(args.out, dpi=args.dpi)


if __name__ == "__main__":
    main()
