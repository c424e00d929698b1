"""Renders the drawn row to a PNG with the kit's layer colours."""

import argparse
import os
from pathlib import Path

import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# Layers left out so the devices and the lower wiring stay readable
HIDDEN = {"Substrate.drawing", "HeatTrans.drawing", "TEXT.drawing", "TopMetal1.drawing", "MIM.drawing",
          "Vmim.drawing", "TopVia1.drawing"}


def render(gds, png, width, height):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    for layer in view.each_layer():
        if layer.source_name in HIDDEN or not layer.visible:
            layer.visible = False
    view.zoom_fit()
    view.save_image(str(png), width, height)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/layout/match_core.gds")
    parser.add_argument("--out", default="doc/match_core_layout.png")
    parser.add_argument("--width", type=int, default=1800)
    parser.add_argument("--height", type=int, default=240)
    args = parser.parse_args()
    render(args.gds, args.out, args.width, args.height)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
