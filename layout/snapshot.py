# -----------------------------------------------------------------------------
# snapshot.py : PNG of the drawn array with the kit's colours
# -----------------------------------------------------------------------------

import os
import sys

import klayout.lay as lay

PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "sky130A/libs.tech/klayout/tech/sky130A.lyp")
WIDTH, HEIGHT = 460, 1000


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/stages.gds"
    png = sys.argv[2] if len(sys.argv) > 2 else "doc/stages_layout.png"
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(PROPERTIES)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)
    print(f"wrote {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
