import os
import sys

import klayout.db as db
import klayout.lay as lay

LONG_SIDE_PX = 1000


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py GDS PNG")
    gds, png = sys.argv[1:]
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    properties = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("cell-box-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    view.max_hier()

    top = view.active_cellview().layout().top_cells()[0]
    box = top.dbbox().enlarged(1.0, 1.0)
    scale = LONG_SIDE_PX / max(box.width(), box.height())
    width, height = round(box.width() * scale), round(box.height() * scale)
    view.zoom_box(db.DBox(box))
    view.save_image(png, width, height)


if __name__ == "__main__":
    main()
