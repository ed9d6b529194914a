#!/usr/bin/env python3
"""DAC array centroid map"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402
from matplotlib.patches import Patch, Rectangle  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

from dac_place import PACKAGE, half_counts, place  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Generates doc/dac_array_layout.png from the placement of layout/dac_array.tcl.")
    parser.add_argument("--package", default=str(PACKAGE))
    parser.add_argument("--columns", type=int, default=25)
    parser.add_argument("--rows", type=int, default=41)
    parser.add_argument("--output", default=str(ROOT / "doc" / "dac_array_layout.png"))
    arguments = parser.parse_args()

    # place the halves as the layout does
    counts = half_counts(arguments.package)
    grid = place(counts, arguments.columns, arguments.rows)
    half_x, half_y = arguments.columns // 2, arguments.rows // 2
    print(f"placed {len(grid)} units on {arguments.columns} x {arguments.rows}")

    # give every half its own colour
    palette = [colour for index, colour in enumerate(plt.get_cmap("tab20").colors) if index not in (14, 15)]
    palette += list(plt.get_cmap("tab20b").colors)
    colours = {net: palette[index % len(palette)] for index, (net, _) in enumerate(counts)}

    # draw the units, the dummy ring one step out and the centroids
    figure, axes = plt.subplots(figsize=(7.2, 8.0), dpi=90)
    for x in range(-half_x - 1, half_x + 2):
        for y in range(-half_y - 1, half_y + 2):
            net = grid.get((x, y))
            ring = max(abs(x) - half_x, abs(y) - half_y) == 1
            if net or ring:
                colour = colours[net] if net else "0.55"
                axes.add_patch(Rectangle((x - 0.42, y - 0.42), 0.84, 0.84, color=colour, linewidth=0))

    # mark the bar that joins the strips over the top dummy row
    axes.plot([-half_x - 0.5, half_x + 0.5], [half_y + 1, half_y + 1], color="k", linewidth=0.8)
    for net, units in counts:
        spots = [spot for spot, owner in grid.items() if owner == net]
        axes.plot(sum(x for x, _ in spots) / units, sum(y for _, y in spots) / units, "k+", markersize=5)
    axes.set_xlim(-half_x - 1.8, half_x + 1.8)
    axes.set_ylim(-half_y - 1.8, half_y + 1.8)
    axes.set_aspect(3.0 / 3.3)
    axes.set_xticks([])
    axes.set_yticks([])
    axes.set_title("DAC array, one side (unit grid, gaps not to scale): halves by colour, + centroids", fontsize=9)
    handles = [Patch(color=colours[net], label=f"{net} ({units})") for net, units in counts]
    handles.append(Patch(color="0.55", label="dummy ring (shorted, vss)"))
    handles.append(Line2D([], [], color="k", linewidth=0.8, label="top-plate bar"))
    axes.legend(handles=handles, loc="center left", bbox_to_anchor=(1.01, 0.5), fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(arguments.output, dpi=90, bbox_inches="tight")
    print(f"wrote {arguments.output}")


if __name__ == "__main__":
    main()
