# Pumps layout picture

import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SHOWN = {  # layer: (colour, alpha)
    (31, 0): ("#e8d8a0", 0.5),
    (1, 0): ("#3c9a3c", 0.7),
    (5, 0): ("#c03030", 0.7),
    (30, 0): ("#3060c0", 0.45),
    (50, 0): ("#8040a0", 0.6),
    (36, 0): ("#909090", 0.5),
}


def main():
    source = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/layout/pumps.gds"
    target = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc/pumps_layout.png"
    library = gdstk.read_gds(str(source))
    top = next(cell for cell in library.top_level() if cell.name == "pumps")

    # collect the shown layers, flattened
    print(f"reading {source}")
    shapes = {layer: [] for layer in SHOWN}
    for layer in SHOWN:
        for polygon in top.get_polygons(layer=layer[0], datatype=layer[1]):
            shapes[layer].append(polygon.points)
    (x0, y0), (x1, y1) = top.bounding_box()

    figure, axes = plt.subplots(figsize=(4.2, 4.2 * (y1 - y0) / (x1 - x0)), dpi=110)
    for layer, (colour, alpha) in SHOWN.items():
        axes.add_collection(PolyCollection(shapes[layer], facecolors=colour, edgecolors="none", alpha=alpha))
    for label in top.labels:
        axes.annotate(label.text, label.origin, fontsize=3, color="black")
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.tick_params(labelsize=6)
    figure.tight_layout()
    figure.savefig(target)
    print(f"wrote {target} ({target.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
