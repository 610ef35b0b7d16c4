"""Plot of the kp_gain_core layout from its GDS."""

import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

ROOT = Path(__file__).resolve().parents[2]
GDS = ROOT / "build" / "gds" / "kp_gain_core.gds"
OUTPUT = ROOT / "doc" / "img" / "kp_gain_core_layout.png"

# drawing order, bottom first
LAYERS = [
    ("dnwell", (64, 18), "#9e9e9e"),
    ("nwell", (64, 20), "#c8e6c9"),
    ("diff", (65, 20), "#66bb6a"),
    ("tap", (65, 44), "#2e7d32"),
    ("poly", (66, 20), "#e53935"),
    ("li", (67, 20), "#8e24aa"),
    ("met1", (68, 20), "#1e88e5"),
    ("met2", (69, 20), "#f9a825"),
    ("met3", (70, 20), "#00acc1"),
    ("capm", (89, 44), "#6d4c41"),
    ("met4", (71, 20), "#5e35b1"),
]


def main():
    gds = Path(sys.argv[1]) if len(sys.argv) > 1 else GDS
    output = Path(sys.argv[2]) if len(sys.argv) > 2 else OUTPUT
    library = gdstk.read_gds(str(gds))
    cell = library.top_level()[0]
    (x0, y0), (x1, y1) = cell.bounding_box()

    fig, axes = plt.subplots(figsize=(7.5, 4.2), dpi=110)
    for name, (layer, datatype), color in LAYERS:
        shapes = [p.points for p in cell.get_polygons(layer=layer, datatype=datatype)]
        alpha = 0.35 if name in ("met3", "met4", "capm", "dnwell", "nwell") else 0.8
        axes.add_collection(PolyCollection(shapes, facecolors=color, edgecolors="none", alpha=alpha, label=name))
    for label in cell.labels:
        axes.annotate(label.text, label.origin, fontsize=6, color="black", rotation=90, va="top")
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    width, height = x1 - x0, y1 - y0
    axes.set_title(f"kp_gain_core, {width:.1f} um x {height:.1f} um ({width * height / 1e6:.4f} mm2)")
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7, frameon=False)
    fig.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(output)


if __name__ == "__main__":
    main()
