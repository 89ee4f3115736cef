# ----------------------------------------------------------------------------
# picture.py    PNG of a drawn cell in the kit's colours
# ----------------------------------------------------------------------------

import os
import sys

import klayout.lay as lay

WIDTH = 420
HEIGHT = 800
HIDDEN = ("npc", "nsdm", "psdm", "lvtn", "licon", "mcon")


def layer_properties():
    return os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech",
                        "klayout", "tech", "sky130A.lyp")


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m layout.picture IN.gds OUT.png", file=sys.stderr)
        return 2
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(argv[1], True)
    properties = layer_properties()
    if not os.path.exists(properties):
        print(f"{properties} is missing", file=sys.stderr)
        return 1
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(argv[2], WIDTH, HEIGHT)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
