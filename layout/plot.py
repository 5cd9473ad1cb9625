"""Render the drawn core to a PNG.

Usage: $PYTHON_EXE layout/plot.py build/layout/integrator_iq.gds doc/integrator_iq_layout.png
"""

import os
import sys

import klayout.lay as lay


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    gds, png = sys.argv[1], sys.argv[2]
    if not os.path.isfile(gds):
        sys.exit(f"no layout at {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, 0)
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 1000)


if __name__ == "__main__":
    main()
