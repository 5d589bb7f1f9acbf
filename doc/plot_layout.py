import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech",
                                "sg13g2.lyp")


def plot(gds, png, pixels=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(png, pixels, pixels, 0, 0, 0, db.DBox(), False)


if __name__ == "__main__":
    plot(sys.argv[1] if len(sys.argv) > 1 else "build/bipolar_core.gds",
         sys.argv[2] if len(sys.argv) > 2 else "doc/bipolar_core_layout.png")
