"""Picture of a GDS layout for the documentation, drawn by KLayout in batch mode.

This script generates doc/comparator_bank_layout.png (make layout runs it on the bank's GDS).

    python3 layout/plot_layout.py build/gds/comparator_bank.gds doc/comparator_bank_layout.png

Uses the kit's KLayout layer properties, so the colours are the ones a designer sees.
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LYP = os.path.join(PDK_ROOT, "sky130A/libs.tech/klayout/tech/sky130A.lyp")


def main(gds, png, width=1600):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    if os.path.exists(LYP):
        view.load_layer_props(LYP)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(200, int(width * box.height() / box.width()) + 40)
    view.save_image_with_options(png, width, height, 0, 0, 0, db.DBox(), False)
    print(f"wrote {png} ({os.path.getsize(png) // 1024} kB)")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
