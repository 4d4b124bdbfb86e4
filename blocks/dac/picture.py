import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# the kit's layer colours
PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"

# drawn layers shown, by GDS layer number: wells, diffusion, poly, li1, met1 to met4
SHOWN = {64, 65, 66, 67, 68, 69, 70, 71}


def render(gds, output, width=700, properties=PROPERTIES):
    """A picture of a layout's top cell, in the kit's colours, for the documents."""
    if not Path(gds).is_file():
        raise FileNotFoundError(f"no layout at {gds}")
    if not Path(properties).is_file():
        raise FileNotFoundError(f"no layer properties at {properties}")
    view = lay.LayoutView()
    view.load_layout(str(gds), 0)
    view.load_layer_props(str(properties))
    view.max_hier()

    # datatypes 20 and 44 and the wells only: no implants, labels or pins
    layer = view.begin_layers()
    while not layer.at_end():
        node = layer.current()
        node.visible = node.source_layer in SHOWN and node.source_datatype in (20, 44)
        view.set_layer_properties(layer, node)
        layer.next()

    box = view.active_cellview().layout().top_cell().dbbox()
    view.zoom_box(box.enlarged(1, 1))
    view.save_image(str(output), width, round(width * (box.height() + 2) / (box.width() + 2)))
    return output


def main(argv=None):
    parser = argparse.ArgumentParser(prog="blocks/dac/picture.py")
    parser.add_argument("gds")
    parser.add_argument("output")
    parser.add_argument("--width", type=int, default=700)
    args = parser.parse_args(argv)
    render(args.gds, args.output, args.width)
    print(args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
