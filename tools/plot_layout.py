#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_layout.py : routed logic layout to a PNG
# ---------------------------------------------------------------------------
"""Draws the flow's final GDS of gert_logic with the platform's layer
properties, routing layers only. Run it with $PYTHON_EXE, which has klayout."""
import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "flow" / "results" / "asap7" / "gert_logic" / "base" / "6_final.gds"
OUTPUT = ROOT / "doc" / "img" / "layout.png"
WIDTH, HEIGHT = 800, 800    # pixels

# metal M2 to M7 and vias V1 to V6, drawing only
SHOWN = re.compile(r"^\s*\d+\s*/\s*0\s+(M[2-7]|V[1-6])\s+drawing")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default=str(GDS))
    parser.add_argument("--output", default=str(OUTPUT))
    args = parser.parse_args(argv)

    import klayout.lay as lay

    gds = Path(args.gds)
    properties = Path(os.environ["FLOW_HOME"]) / "platforms" / "asap7" / "KLayout" / "asap7.lyp"
    for path in (gds, properties):
        if not path.is_file():
            print(f"plot_layout: {path} is missing", file=sys.stderr)
            return 1

    # The platform's layer colours are pale, so they are drawn on black.
    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()

    # layers
    shown = 0
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        node.visible = bool(SHOWN.match(node.name or ""))
        shown += node.visible
        layer.next()
    if shown == 0:
        print("plot_layout: no routing layer matched the layer properties", file=sys.stderr)
        return 1

    # image
    view.zoom_fit()
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(args.output, WIDTH, HEIGHT)
    print(f"plot_layout: {shown} layers drawn to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
