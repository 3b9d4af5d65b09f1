# ============================================================================
# plot.py  picture of the drawn core for the documents
# ============================================================================

import os
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# ---------------------------------------------------------------- layers drawn
LAYERS = [
    ((31, 0), "NWell", "#d8e8d0"),
    ((1, 0), "Activ", "#3a9a3a"),
    ((5, 0), "GatPoly", "#c03030"),
    ((8, 0), "Metal1", "#3060c0"),
    ((10, 0), "Metal2", "#c0a020"),
    ((30, 0), "Metal3", "#30a0a0"),
    ((50, 0), "Metal4", "#a040a0"),
    ((67, 0), "Metal5", "#a06030"),
    ((36, 0), "MIM", "#606060"),
    ((126, 0), "TopMetal1", "#e07020"),
    ((134, 0), "TopMetal2", "#8080ff"),
]


def main(source, target):
    library = gdstk.read_gds(source)
    top = library.top_level()[0]
    flat = top.copy(top.name + "_flat").flatten()
    figure, axes = plt.subplots(figsize=(8.0, 6.0), dpi=110)
    for (layer, datatype), label, colour in LAYERS:
        shapes = [p.points for p in flat.polygons if p.layer == layer and p.datatype == datatype]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none",
                                               alpha=0.45, label=label))
    (x0, y0), (x1, y1) = flat.bounding_box()
    axes.set_xlim(x0 - 5, x1 + 5)
    axes.set_ylim(y0 - 5, y1 + 5)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{top.name}: {x1 - x0:.0f} um x {y1 - y0:.0f} um")
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "layout", "core.gds"),
         sys.argv[2] if len(sys.argv) > 2 else os.path.join(ROOT, "doc", "core_layout.png"))
