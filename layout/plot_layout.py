import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WINDOW = (-19.8, -8.2, 28.0, 8.2)   # head pair and the first pair, um
SIZE = (1800, 560)


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: plot_layout.py IN.gds OUT.png")
    gds, png = Path(argv[1]), Path(argv[2])
    if not gds.is_file():
        raise SystemExit(f"plot_layout.py: no layout at {gds}")
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not properties.is_file():
        raise SystemExit(f"plot_layout.py: no layer properties at {properties}")

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_box(db.DBox(*WINDOW))
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), *SIZE)


if __name__ == "__main__":
    main(sys.argv)
