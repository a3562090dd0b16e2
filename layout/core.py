#!/usr/bin/env python3
# Core layout: draws each leaf cell, places them in the core, writes GDS and a picture

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))

import bias  # noqa: E402
import divider  # noqa: E402
import error_amp  # noqa: E402
import gate_driver  # noqa: E402
import pass_device  # noqa: E402
from devices import LAYERS, generate, write  # noqa: E402

BUILD = Path("build/layout")
PICTURE = Path("doc/plots/core_layout.png")
BLOCKS = [divider, error_amp, bias, gate_driver, pass_device]
PLACEMENT = {"divider": (0.0, 0.0), "error_amp": (65.0, 0.0), "bias": (175.0, 0.0),
             "gate_driver": (350.5, 0.0), "pass_device": (652.5, 0.0)}

COLOURS = {
    "dnwell": "#c8c8c8",
    "nwell": "#9fc5e8",
    "tap": "#6aa84f",
    "diff": "#93c47d",
    "poly": "#e06666",
    "li1": "#b4a7d6",
    "met1": "#6fa8dc",
    "met2": "#f6b26b",
    "met3": "#c27ba0",
    "met4": "#76a5af",
}


def plot(cell, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    (x0, y0), (x1, y1) = cell.bounding_box()
    width = 10.0
    figure, axes = plt.subplots(figsize=(width, max(3.0, width * (y1 - y0) / (x1 - x0) + 1.2)))
    for name, colour in COLOURS.items():
        number, datatype = LAYERS[name]
        polygons = cell.get_polygons(layer=number, datatype=datatype)
        if polygons:
            outlines = [polygon.points for polygon in polygons]
            axes.add_collection(PolyCollection(outlines, facecolors=colour, edgecolors="none",
                                               alpha=0.55, label=name))
    for text in cell.get_labels():
        axes.text(*text.origin, text.text, fontsize=5, ha="center", va="center")
    axes.set_xlim(x0 - 2, x1 + 2)
    axes.set_ylim(y0 - 2, y1 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title("ebewellbias core")
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=8, frameon=False)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=90)
    plt.close(figure)


def main():
    devices = {}
    for block in BLOCKS:
        devices.update(block.DEVICES)
    cells = generate(devices, BUILD / "devices")

    core = gdstk.Cell("core")
    for block in BLOCKS:
        cell = block.draw(cells)
        write(BUILD / f"{cell.name}.gds", cell)
        core.add(gdstk.Reference(cell, PLACEMENT[cell.name]))
    write(BUILD / "core.gds", core)

    plot(core, PICTURE)
    (x0, y0), (x1, y1) = core.bounding_box()
    print(f"core {x1 - x0:.2f} x {y1 - y0:.2f} um")


if __name__ == "__main__":
    main()
