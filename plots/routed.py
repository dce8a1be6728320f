#!/usr/bin/env python3
# ======================================================================
# routed.py : PNG of the routed logic from its final GDS
# ======================================================================
# Generates doc/img/routed_logic.png from the 6_final.gds of a finished
# flow (make flow), drawn with the platform's KLayout layer properties.
# Run it with $PYTHON_EXE, which has the klayout module.

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

RUN    = "build/flow/make/flow/results/asap7/huadq_logic/base/6_final.gds"
LAYERS = os.path.join(os.environ.get("FLOW_HOME", ""), "platforms/asap7/KLayout/asap7.lyp")

# Drawn routing layers M2 to M7 and their vias (GDS numbers). Cell
# internals below them hide the routing at this size.
SHOWN = {20, 21, 25, 30, 35, 40, 45, 50, 55, 60, 65, 70}


def main():
    parser = argparse.ArgumentParser(description="PNG of the routed logic")
    parser.add_argument("--gds", default=RUN)
    parser.add_argument("--layers", default=LAYERS)
    parser.add_argument("--out", default="doc/img/routed_logic.png")
    parser.add_argument("--size", type=int, default=720)
    options = parser.parse_args()

    for path in (options.gds, options.layers):
        if not os.path.exists(path):
            print(f"error: no {path}", file=sys.stderr)
            return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.load_layout(options.gds, True)
    view.load_layer_props(options.layers)
    view.max_hier()

    for layer in view.each_layer():
        layer.visible = layer.source_layer in SHOWN and layer.source_datatype == 0

    view.zoom_fit()
    view.save_image(options.out, options.size, options.size)
    print(f"wrote {options.out} ({os.path.getsize(options.out) // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
