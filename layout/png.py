# Layout pictures for the datasheet

import os
import sys

import klayout.lay as lay

LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
WIDTH = 640

for gds, png in zip(sys.argv[1::2], sys.argv[2::2]):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(LYP)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    view.save_image(png, WIDTH, round(WIDTH * box.height() / box.width()))
    print(f"wrote {png} ({os.path.getsize(png) // 1024} kB)")
