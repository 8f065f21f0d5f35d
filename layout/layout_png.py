# ============================================================================
# layout_png.py   picture of the drawn array for its document
# ============================================================================
"""Render the array's GDS to a PNG with KLayout's Python module.

Run with the Python that has the klayout module ($PYTHON_EXE here):
    $PYTHON_EXE layout/layout_png.py build/layout/mac_array.gds doc/mac_array_layout.png
"""

import argparse
import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# nwell, diff, poly, li, metal1 to metal4 and the MIM layer
SHOWN = {"64/20", "65/20", "66/20", "67/20", "68/20", "69/20", "70/20", "71/20", "89/44"}
WIDTH = 440


def render(gds, png, width=WIDTH):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    layer = view.begin_layers()
    while not layer.at_end():
        props = layer.current()
        props.visible = props.source.split("@")[0] in SHOWN
        view.set_layer_properties(layer, props)
        layer.next()
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(0.5, 0.5)
    view.zoom_box(box)
    view.save_image(str(png), width, round(width * box.height() / box.width()))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=WIDTH)
    args = parser.parse_args(argv)
    render(args.gds, args.png, args.width)


if __name__ == "__main__":
    main()
