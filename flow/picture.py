#!/usr/bin/env python3
"""Draw the routed controller from the flow's final GDS into doc/otp_ctrl.png."""

import os
import sys

import klayout.lay as lay

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
GDS = os.path.join(ROOT, "build", "flow", "results", "ihp-sg13g2", "otp_ctrl", "base", "6_final.gds")
PNG = os.path.join(ROOT, "doc", "otp_ctrl.png")


def main():
    layers = os.path.join(os.environ.get("FLOW_HOME", ""), "platforms", "ihp-sg13g2", "sg13g2.lyp")
    for path in (GDS, layers):
        if not os.path.isfile(path):
            sys.exit(f"picture: {path} is missing")

    view = lay.LayoutView()
    view.load_layout(GDS, True)
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(PNG, 700, 700)
    print(f"wrote {PNG}")


if __name__ == "__main__":
    main()
