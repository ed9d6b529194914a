#!/usr/bin/env python3
"""Drawn leaf picture"""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402
from matplotlib.patches import Patch, Rectangle  # noqa: E402

# GDS layer, purpose, colour and name, bottom to top
LAYERS = [
    (31, 0, "#f2e6a0", "NWell"),
    (1, 0, "#7cc47c", "Activ"),
    (5, 0, "#d9534f", "GatPoly"),
    (8, 0, "#5b8def", "Metal1"),
    (10, 0, "#b07cd8", "Metal2"),
    (30, 0, "#e39b3b", "Metal3"),
    (50, 0, "#3bb3b3", "Metal4"),
    (67, 0, "#8a8a8a", "Metal5"),
    (36, 0, "#c0392b", "MIM"),
]
GROUP_COLOURS = ["#000000", "#1f3b99", "#8b1a1a", "#1d6b2f", "#6b3a8b"]


def read_layout(path, cell_name):
    """Return the flattened polygons per layer and the top cell's instance boxes by name."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(path)
    cell = layout.cell(cell_name)
    if cell is None:
        raise SystemExit(f"no cell {cell_name} in {path}")
    unit = layout.dbu

    # name every instance by its property 61, which Magic writes from identify
    instances = {}
    for instance in cell.each_inst():
        name = instance.property(61)
        if name is not None:
            box = instance.bbox()
            instances[str(name)] = (box.left * unit, box.bottom * unit, box.right * unit, box.top * unit)

    # flatten each layer into polygons in um
    polygons = {}
    for layer, purpose, _, label in LAYERS:
        index = layout.find_layer(layer, purpose)
        if index is None:
            continue
        region = db.Region(cell.begin_shapes_rec(index)).merged()
        shapes = []
        for polygon in region.each():
            shapes.append([(point.x * unit, point.y * unit) for point in polygon.to_simple_polygon().each_point()])
        polygons[label] = shapes
    box = cell.bbox()
    return polygons, instances, (box.left * unit, box.bottom * unit, box.right * unit, box.top * unit)


def main():
    parser = argparse.ArgumentParser(description="Renders a drawn leaf from its GDS with its matched devices outlined.")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("output")
    parser.add_argument("--mark", action="append", default=[], help="comma-separated instance names drawn as one matched group")
    parser.add_argument("--title", default="")
    parser.add_argument("--width", type=float, default=7.0)
    arguments = parser.parse_args()

    # read the layout
    polygons, instances, (left, bottom, right, top) = read_layout(arguments.gds, arguments.cell)
    if not any(polygons.values()):
        raise SystemExit(f"{arguments.gds}: no shapes on the drawn layers")
    print(f"{arguments.cell}: {sum(len(shapes) for shapes in polygons.values())} polygons, {len(instances)} named instances")

    # draw the layers
    height = arguments.width * (top - bottom) / max(right - left, 1e-9)
    figure, axes = plt.subplots(figsize=(arguments.width, max(2.5, min(height, 9.0)) + 0.8), dpi=90)
    handles = []
    for _, _, colour, label in LAYERS:
        shapes = polygons.get(label, [])
        if not shapes:
            continue
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=0.55))
        handles.append(Patch(color=colour, alpha=0.55, label=label))

    # outline the matched groups
    for group_index, group in enumerate(arguments.mark):
        colour = GROUP_COLOURS[group_index % len(GROUP_COLOURS)]
        for name in group.split(","):
            if name not in instances:
                raise SystemExit(f"{arguments.cell}: no instance {name} to mark (named: {', '.join(sorted(instances))})")
            x1, y1, x2, y2 = instances[name]
            axes.add_patch(Rectangle((x1, y1), x2 - x1, y2 - y1, fill=False, edgecolor=colour, linewidth=1.4))
            axes.text((x1 + x2) / 2, y2, name, color=colour, fontsize=7, ha="center", va="bottom")

    # finish the frame
    axes.set_xlim(left - 0.5, right + 0.5)
    axes.set_ylim(bottom - 0.5, top + 0.5)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(arguments.title or f"{arguments.cell}, {right - left:.1f} x {top - bottom:.1f} um", fontsize=9)
    axes.legend(handles=handles, loc="center left", bbox_to_anchor=(1.01, 0.5), fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(arguments.output, dpi=90, bbox_inches="tight")
    print(f"wrote {arguments.output}")


if __name__ == "__main__":
    sys.exit(main())
