import os
import sys
from pathlib import Path

import klayout.lay as lay

SIZE = 900                          # pixels a side
SHOWN_LAYERS = ("met1", "met2", "met3", "met4", "met5")


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: plot_layout.py 6_final.gds OUT.png")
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

    # Routing layers only, because the cells' own layers turn the whole core grey at this scale.
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        node.visible = any(node.name.startswith(name) for name in SHOWN_LAYERS)
        layer.next()

    view.max_hier()
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), SIZE, SIZE)


if __name__ == "__main__":
    main(sys.argv)
