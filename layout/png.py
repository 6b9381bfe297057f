import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
WIDTH = 1600


def main(gds, png):
    layout = db.Layout()
    layout.read(str(gds))
    box = layout.top_cell().dbbox()
    height = max(100, round(WIDTH * box.height() / box.width()))
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds))
    if not LAYERS.exists():
        raise SystemExit(f"png: no layer properties at {LAYERS}")
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.resize(WIDTH, height)
    view.zoom_box(box.enlarged(box.width() * 0.01, box.width() * 0.01))
    view.save_image(str(png), WIDTH, height)


if __name__ == "__main__":
    main(Path(sys.argv[1]), Path(sys.argv[2]))
