import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent


def main(gds, png, width=900):
    view = lay.LayoutView()
    view.load_layout(str(gds))
    layers = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    view.load_layer_props(str(layers))
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = round(width * box.height() / box.width())
    view.save_image_with_options(str(png), width, height, 0, 0, 0, db.DBox(), False)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "sa_core.gds",
         sys.argv[2] if len(sys.argv) > 2 else ROOT / "doc" / "sa_core_layout.png")
