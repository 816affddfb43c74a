# refcore layout picture
import os
import sys

import klayout.lay as lay

GDS = "build/gds/refcore.gds"
PNG = "doc/refcore_layout.png"
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")


def main():
    # load the layout with the kit's colours
    view = lay.LayoutView()
    view.load_layout(GDS, True)
    if os.path.exists(LYP):
        view.load_layer_props(LYP)
    view.max_hier()
    view.zoom_fit()

    # draw on white so that the picture reads in a document
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")

    # save the whole cell at a fixed width
    extent = view.active_cellview().cell.dbbox().enlarged(2, 2)
    width = 1400
    height = int(width * extent.height() / extent.width())
    view.save_image_with_options(PNG, width, height, 0, 0, 0, extent, False)
    print(f"wrote {PNG} from {GDS}: {os.path.getsize(PNG) // 1024} kB")


if __name__ == "__main__":
    sys.exit(main())
