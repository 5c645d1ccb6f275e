#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LONG_SIDE_PX = 640


def main(argv=None):
    parser = argparse.ArgumentParser(description="picture of the routed sequencer")
    parser.add_argument("gds", help="the flow's 6_final.gds")
    parser.add_argument("png")
    args = parser.parse_args(argv)
    if not Path(args.gds).is_file():
        sys.exit(f"{args.gds}: not found, run flow/run_flow.sh first")

    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    properties = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("cell-box-visible", "false")
    view.load_layout(args.gds, True)
    view.load_layer_props(str(properties))
    view.max_hier()

    box = view.active_cellview().layout().top_cells()[0].dbbox().enlarged(1.0, 1.0)
    scale = LONG_SIDE_PX / max(box.width(), box.height())
    view.zoom_box(db.DBox(box))
    view.save_image(args.png, round(box.width() * scale), round(box.height() * scale))
    if not Path(args.png).is_file():
        sys.exit(f"{args.png}: not written")


if __name__ == "__main__":
    main()
