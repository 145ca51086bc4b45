"""PNG of the routed snipe_ctrl from the flow's GDS (run with $PYTHON_EXE, which has klayout)."""

import argparse
import os
from pathlib import Path

import klayout.lay as lay

PLATFORM = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms/asap7/KLayout"
# routing layers of the asap7 GDS (M2 to M7), solid, in the platform's colours
SHOWN = {20, 30, 40, 50, 60, 70}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="the flow's 6_final.gds")
    parser.add_argument("png")
    parser.add_argument("--size", type=int, default=480, help="width and height in pixels")
    args = parser.parse_args()
    if not Path(args.gds).is_file():
        raise SystemExit(f"no layout: {args.gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(args.gds, True)
    view.load_layer_props(str(PLATFORM / "asap7.lyp"))
    layers = view.begin_layers()
    while not layers.at_end():
        props = layers.current().dup()
        props.visible = props.source_layer in SHOWN
        props.dither_pattern = 0
        props.transparent = False
        view.set_layer_properties(layers, props)
        layers.next()
    view.max_hier()
    view.zoom_fit()
    view.save_image(args.png, args.size, args.size)


if __name__ == "__main__":
    main()
