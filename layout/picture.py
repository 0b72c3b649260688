import pathlib
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# layer, colour, opacity
LAYERS = [
    ((64, 20), "#f5e6a8", 0.5),   # nwell
    ((65, 20), "#3c9a3c", 0.6),   # diff
    ((65, 44), "#6fbf6f", 0.6),   # tap
    ((66, 20), "#c0392b", 0.6),   # poly
    ((68, 20), "#2f5fb3", 0.35),  # met1
    ((69, 20), "#b36bd6", 0.35),  # met2
    ((70, 20), "#2aa198", 0.25),  # met3
    ((71, 20), "#d68a2f", 0.3),   # met4
]

source, target = sys.argv[1], sys.argv[2]
name = pathlib.Path(source).stem
top = next(c for c in gdstk.read_gds(source).top_level() if c.name == name)
(x0, y0), (x1, y1) = top.bounding_box()
figure, axes = plt.subplots(figsize=(6, max(1.6, min(6, 6 * (y1 - y0) / (x1 - x0)) + 0.8)), dpi=100)
for (layer, datatype), colour, alpha in LAYERS:
    polygons = [p.points for p in top.get_polygons(layer=layer, datatype=datatype)]
    axes.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors="none", alpha=alpha))
axes.set_xlim(x0, x1)
axes.set_ylim(y0, y1)
axes.set_aspect("equal")
axes.set_xlabel("um")
axes.set_title(f"{name}, {x1 - x0:.0f} x {y1 - y0:.0f} um (make layout)", fontsize=10)
figure.tight_layout()
figure.savefig(target)
