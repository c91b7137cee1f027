# ----------------------------------------------------------------------------
# plot.py    datasheet picture of a drawn block
# ----------------------------------------------------------------------------
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout",
                      "tech", "sky130A.lyp")


def main():
    parser = argparse.ArgumentParser(description="PNG of a GDS with the kit's layer colours")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()
    if not os.path.isfile(args.gds):
        print(f"plot: no layout {args.gds}; run make layout first", file=sys.stderr)
        return 1

    # Port labels of the top cell, for the datasheet
    layout = db.Layout()
    layout.read(args.gds)
    top = layout.top_cell()
    for layer in layout.layer_indexes():
        info = layout.get_info(layer)
        for shape in top.shapes(layer).each(db.Shapes.STexts):
            point = shape.dtext.trans.disp
            print(f"port {shape.text.string}: {point.x:.2f}, {point.y:.2f} um on {info.layer}/{info.datatype}")
    if not os.path.isfile(LAYERS):
        print(f"plot: no layer properties {LAYERS}", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.load_layout(args.gds)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(1, round(args.width * box.height() / max(box.width(), 1e-9)))
    view.save_image(args.png, args.width, height)
    print(f"{args.png}: {box.width():.1f} x {box.height():.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
