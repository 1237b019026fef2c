#!/usr/bin/env python3
"""Draw a built GDS cell as a small PNG with the kit's layer colours."""

import os
import sys

import klayout.lay as lay


def main(gds, png, width=640, height=520):
    if not os.path.isfile(gds):
        print(f"plot_layout: {gds} not found", file=sys.stderr)
        return 1
    layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    print(f"plot_layout: drawing {gds}")
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)
    print(f"plot_layout: wrote {png}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: plot_layout.py CELL.gds OUT.png", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1], sys.argv[2]))
