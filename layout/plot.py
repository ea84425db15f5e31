import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# Cuts are left out: at this scale they only darken the picture.
SHOWN = [((64, 18), "dnwell", "#c8a2c8"), ((64, 20), "nwell", "#9bbb59"), ((65, 20), "diff", "#2e8b57"),
         ((66, 20), "poly", "#d62728"), ((68, 20), "met1", "#1f77b4"), ((69, 20), "met2", "#ff7f0e"),
         ((70, 20), "met3", "#17becf"), ((89, 44), "capm", "#7f7f7f"), ((71, 20), "met4", "#9467bd")]

source = sys.argv[1] if len(sys.argv) > 1 else "build/layout/pump.gds"
target = sys.argv[2] if len(sys.argv) > 2 else "doc/pump_layout.png"
cell = gdstk.read_gds(source).top_level()[0]
polygons = cell.get_polygons()

figure, (whole, strip) = plt.subplots(1, 2, figsize=(9, 6.5), dpi=100, gridspec_kw={"width_ratios": [2, 3]})
for axes in (whole, strip):
    for (layer, datatype), name, colour in SHOWN:
        shapes = [shape.points for shape in polygons if shape.layer == layer and shape.datatype == datatype]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=0.35, label=name))
    axes.set_aspect("equal")
    axes.set_xlabel("um")

(x0, y0), (x1, y1) = cell.bounding_box()
whole.set_xlim(x0, x1)
whole.set_ylim(y0, y1)
whole.set_title(f"pump core, {x1 - x0:.0f} x {y1 - y0:.0f} um", fontsize=9)

# first stage's switches, deep n-well in the middle
first = min((shape for shape in polygons if (shape.layer, shape.datatype) == (64, 18)), key=lambda shape: shape.bounding_box()[0][1])
(dx0, dy0), (dx1, dy1) = first.bounding_box()
strip.set_xlim(dx0 - 16, dx1 + 16)
strip.set_ylim(dy0 - 5, dy1 + 5)
strip.set_title("stage 1 switches: xpa, xna | xnb, xpb", fontsize=9)
strip.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7, frameon=False)
figure.tight_layout()
figure.savefig(target, dpi=100)
