"""Layout plot, generates doc/core_layout.png from the drawn cells in build/gds"""

import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

CELLS = ("fujrel_pair", "fujrel_stack", "fujrel_bias")

# layer, colour, opacity, drawn from the bottom up
LAYERS = (
    ((31, 0), "#f2e6a0", 0.5),  # NWell
    ((1, 0), "#3aa655", 0.7),  # Activ
    ((28, 0), "#cccccc", 0.5),  # SalBlock
    ((5, 0), "#d23c3c", 0.8),  # GatPoly
    ((8, 0), "#3c5ad2", 0.45),  # Metal1
    ((10, 0), "#9b4fd0", 0.45),  # Metal2
    ((30, 0), "#e08a1e", 0.6),  # Metal3
    ((67, 0), "#1e9fa0", 0.4),  # Metal5
    ((126, 0), "#7a5230", 0.4),  # TopMetal1
)


def main(folder, target):
    tops = []
    for name in CELLS:
        path = f"{folder}/{name}.gds"
        print(f"plot: reading {path}")
        tops.append(gdstk.read_gds(path).top_level()[0])

    # panels as wide as their cells
    widths = [top.bounding_box()[1][0] - top.bounding_box()[0][0] for top in tops]
    figure, panels = plt.subplots(1, len(CELLS), figsize=(12.0, 5.0), dpi=100,
                                  gridspec_kw={"width_ratios": widths})
    for axes, name, top in zip(panels, CELLS, tops):
        for (layer, datatype), colour, alpha in LAYERS:
            polygons = top.get_polygons(layer=layer, datatype=datatype)
            axes.add_collection(PolyCollection([polygon.points for polygon in polygons], facecolors=colour,
                                               edgecolors="none", alpha=alpha))
        for label in top.labels:
            axes.annotate(label.text, label.origin, fontsize=6, color="black", ha="right",
                          xytext=(-3, 0), textcoords="offset points")
        (x0, y0), (x1, y1) = top.bounding_box()
        axes.set_xlim(x0 - 6, x1 + 1)
        axes.set_ylim(y0 - 1, y1 + 1)
        axes.set_aspect("equal")
        axes.set_title(f"{name} ({x1 - x0:.0f} x {y1 - y0:.0f} um)", fontsize=9)
        axes.tick_params(labelsize=7)
    figure.tight_layout()
    figure.savefig(target)
    print(f"plot: wrote {target}")


if __name__ == "__main__":
    main(*(sys.argv[1:] or ["build/gds", "doc/core_layout.png"]))
