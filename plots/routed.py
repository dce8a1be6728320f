#!/usr/bin/env python3
# ======================================================================
# routed.py : metal layers of the routed logic from its final GDS
# ======================================================================

import argparse
import io
import os
import re
import sys

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt            # noqa: E402
from matplotlib.patches import Patch       # noqa: E402
from matplotlib.patches import Rectangle   # noqa: E402
import numpy as np                         # noqa: E402
from PIL import Image                      # noqa: E402

GDS  = "build/flow/make/flow/results/asap7/huadq_logic/base/6_final.gds"
TECH = os.path.join(os.environ.get("FLOW_HOME", ""), "platforms/asap7/KLayout/asap7.lyt")

# ----------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------

COLOURS = {
    "M1": "#7f7f7f",
    "M2": "#1f77b4",
    "M3": "#2ca02c",
    "M4": "#d62728",
    "M5": "#ff7f0e",
    "M6": "#9467bd",
    "M7": "#17becf",
    "M8": "#8c564b",
    "M9": "#e377c2",
}

# M1 holds the cells' own wiring and rails and covers most of the core,
# so it is drawn at a quarter strength to leave the routing readable.
FAINT    = {"M1": 0.25}
OPACITY  = 0.85

# A pixel spans a few routing tracks, so one wire covers only part of it.
# The covered share is multiplied by GAIN to keep single wires visible.
GAIN     = 2.5
PIXELS   = 900
WIDTH_IN = 8.0
DPI      = 150
TINTS    = 5
GREYS    = 24


# ----------------------------------------------------------------------
# Layer map and outlines
# ----------------------------------------------------------------------

def metal_layers(tech):
    """Metal names and their GDS layer and datatype from the LEF/DEF layer map of the .lyt."""
    with open(tech) as handle:
        text = handle.read()
    lefdef = re.search(r"<lefdef>.*?<layer-map>(.*?)</layer-map>", text, re.S)
    if not lefdef:
        sys.exit(f"routed: no LEF/DEF layer map in {tech}")
    metals = {}
    for name, layer, datatype in re.findall(r"'(\w+) : (\d+)/(\d+)'", lefdef.group(1)):
        if re.fullmatch(r"M\d+", name):
            metals[name] = (int(layer), int(datatype))
    if not metals:
        sys.exit(f"routed: no metal layer in the layer map of {tech}")
    return dict(sorted(metals.items(), key=lambda item: int(item[0][1:])))


def outlines(path):
    """Die box and core box in µm from the DEF's DIEAREA and its rows."""
    with open(path) as handle:
        text = handle.read()
    units = re.search(r"UNITS DISTANCE MICRONS (\d+)", text)
    die = re.search(r"DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)", text)
    rows = re.findall(r"^\s*ROW \S+ \S+ (-?\d+) (-?\d+) \S+ DO (\d+) BY (\d+) STEP (\d+) (\d+)",
                      text, re.M)
    if not units or not die or len(rows) < 2:
        sys.exit(f"routed: no units, die area or rows in {path}")
    scale = 1.0 / int(units.group(1))
    die_box = [int(value) * scale for value in die.groups()]

    # Rows are stacked at one pitch, which is also the height of the top row.
    heights = sorted({int(row[1]) for row in rows})
    pitch = min(upper - lower for lower, upper in zip(heights, heights[1:]))
    left = min(int(row[0]) for row in rows)
    right = max(int(row[0]) + int(row[2]) * int(row[4]) for row in rows)
    core_box = [left * scale, heights[0] * scale, right * scale, (heights[-1] + pitch) * scale]
    return die_box, core_box


# ----------------------------------------------------------------------
# Raster of each layer
# ----------------------------------------------------------------------

def coverage(layout, cell, layer, origin, step, columns, rows):
    """Share of each pixel covered by the layer, row 0 at the bottom."""
    index = layout.find_layer(*layer)
    if index is None:
        return None
    region = db.Region(cell.begin_shapes_rec(index))
    if region.is_empty():
        return None
    area = region.merged().rasterize(origin, db.Vector(step, step), columns, rows)
    return np.array(area) / float(step * step)


def composite(layers, columns, rows):
    image = np.ones((rows, columns, 3))
    for name, share in layers.items():
        colour = np.array(matplotlib.colors.to_rgb(COLOURS.get(name, "black")))
        alpha = np.clip(share * GAIN, 0.0, 1.0) * OPACITY * FAINT.get(name, 1.0)
        image = image * (1.0 - alpha[..., None]) + colour * alpha[..., None]
    return image


def palette(names):
    """Greys, and tints of each layer over white and over full M1, for a small PNG."""
    white = np.ones(3)
    under = [white]
    if "M1" in names:
        strength = OPACITY * FAINT["M1"]
        grey = np.array(matplotlib.colors.to_rgb(COLOURS["M1"]))
        under.append(white * (1 - strength) + grey * strength)
    entries = [np.full(3, level) for level in np.linspace(0.0, 1.0, GREYS)]
    for name in names:
        colour = np.array(matplotlib.colors.to_rgb(COLOURS.get(name, "black")))
        strongest = OPACITY * FAINT.get(name, 1.0)
        for base in under:
            entries += [base * (1 - strength) + colour * strength
                        for strength in np.linspace(strongest / TINTS, strongest, TINTS)]
    if len(entries) > 256:
        sys.exit(f"routed: {len(entries)} colours do not fit a PNG palette")
    return np.rint(np.array(entries) * 255).astype(np.uint8)


def indexed(picture, colours):
    """The picture with each pixel set to the nearest colour of the palette."""
    pixels = np.asarray(picture.convert("RGB")).astype(np.int32)
    codes = (pixels[..., 0] << 16) | (pixels[..., 1] << 8) | pixels[..., 2]
    unique, inverse = np.unique(codes.ravel(), return_inverse=True)
    shades = np.stack([unique >> 16, (unique >> 8) & 255, unique & 255], axis=1)
    distance = ((shades[:, None, :] - colours[None, :, :].astype(np.int32)) ** 2).sum(axis=2)
    nearest = distance.argmin(axis=1).astype(np.uint8)
    result = Image.fromarray(nearest[inverse].reshape(codes.shape), mode="P")
    result.putpalette(colours.ravel().tolist())
    return result


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="PNG of the metal layers of the routed logic")
    parser.add_argument("--gds", default=GDS)
    parser.add_argument("--def", dest="def_file",
                        help="DEF of the same run for the outlines (6_final.def beside the GDS)")
    parser.add_argument("--tech", default=TECH, help="KLayout technology file of the platform")
    parser.add_argument("--run", required=True, help="label of the run, printed under the plot")
    parser.add_argument("--out", default="doc/img/routed_logic.png")
    options = parser.parse_args()

    def_file = options.def_file or os.path.join(os.path.dirname(options.gds), "6_final.def")
    for path in (options.gds, def_file, options.tech):
        if not os.path.isfile(path):
            sys.exit(f"routed: no {path}")

    metals = metal_layers(options.tech)
    die, core = outlines(def_file)

    layout = db.Layout()
    layout.read(options.gds)
    top = layout.top_cell()
    dbu = layout.dbu

    # One square pixel grid over the die
    width, height = die[2] - die[0], die[3] - die[1]
    step = max(1, int(round(max(width, height) / PIXELS / dbu)))
    columns = int(np.ceil(width / dbu / step))
    rows = int(np.ceil(height / dbu / step))
    origin = db.Point(int(round(die[0] / dbu)), int(round(die[1] / dbu)))

    layers = {}
    for name, layer in metals.items():
        share = coverage(layout, top, layer, origin, step, columns, rows)
        if share is not None:
            layers[name] = share
            print(f"{name} ({layer[0]}/{layer[1]}): {share.mean() * 100:.1f} % of the die")
    if not layers:
        sys.exit(f"routed: no metal shapes in {options.gds}")

    image = composite(layers, columns, rows)
    extent = (die[0], die[0] + columns * step * dbu, die[1], die[1] + rows * step * dbu)

    figure, axes = plt.subplots(figsize=(WIDTH_IN, WIDTH_IN * 0.78), dpi=DPI)
    axes.imshow(image, origin="lower", extent=extent, interpolation="antialiased")
    axes.add_patch(Rectangle((die[0], die[1]), die[2] - die[0], die[3] - die[1],
                             fill=False, edgecolor="black", linewidth=1.0))
    axes.add_patch(Rectangle((core[0], core[1]), core[2] - core[0], core[3] - core[1],
                             fill=False, edgecolor="black", linewidth=0.8, linestyle="--"))
    margin = 0.02 * max(width, height)
    axes.set_xlim(die[0] - margin, die[2] + margin)
    axes.set_ylim(die[1] - margin, die[3] + margin)
    axes.set_aspect("equal")
    axes.set_xlabel("x (µm)")
    axes.set_ylabel("y (µm)")
    axes.set_title(f"Routed logic {top.name}, die {width:.1f} µm by {height:.1f} µm", fontsize=10)

    handles = [Patch(facecolor=COLOURS.get(name, "black"),
                     alpha=OPACITY * FAINT.get(name, 1.0),
                     label=f"{name} (faint)" if name in FAINT else name) for name in layers]
    handles += [Patch(fill=False, edgecolor="black", linewidth=1.0, label="die"),
                Patch(fill=False, edgecolor="black", linewidth=0.8, linestyle="--", label="core")]
    axes.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.02, 1.0), fontsize=8,
                frameon=False)

    figure.text(0.01, 0.01, f"{options.run}. Colour strength is the share of each pixel "
                "covered by the layer.", fontsize=7, color="dimgray")
    figure.tight_layout(rect=(0, 0.03, 1, 1))

    # Each pixel is mapped to the nearest colour of a fixed palette, which
    # keeps the PNG small and the legend's colours those of the picture.
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    picture = indexed(Image.open(buffer), palette(list(layers)))
    picture.save(options.out, optimize=True)
    print(f"wrote {options.out} ({picture.width} by {picture.height} px, "
          f"{os.path.getsize(options.out) // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
