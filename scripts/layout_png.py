#!/usr/bin/env python3
# ==========================================================================
# layout_png.py     Small picture of the drawn core
# ==========================================================================

import argparse
import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH_PX  = 1400
KIT_STYLE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# Wells, diffusion, poly and metal only: cut and implant layers hide the
# devices at this scale.
SHOWN = {
    (64, 18), (64, 20), (65, 20), (65, 44), (66, 20), (67, 20),
    (68, 20), (69, 20), (70, 20), (71, 20), (72, 20), (89, 44),
}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds, True)
    if KIT_STYLE.exists():
        view.load_layer_props(str(KIT_STYLE))
    view.max_hier()

    # ---- keep the drawn layers ----
    layout = view.cellview(index).layout()
    for node in view.each_layer():
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        node.visible = info is not None and (info.layer, info.datatype) in SHOWN

    box = layout.top_cell().dbbox()
    height = max(1, round(WIDTH_PX * box.height() / box.width()))
    view.zoom_fit()
    Path(args.png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(args.png, WIDTH_PX, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    main()
