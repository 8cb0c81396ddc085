"""Layout plot of a drawn cell"""
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main():
    parser = argparse.ArgumentParser(description="Draw a GDS cell to a PNG with the kit's layer colours")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("caption", help="the run that built the GDS, printed with the result")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    # read the layout
    if not os.path.isfile(args.gds):
        sys.exit(f"layout_plot: no GDS at {args.gds}")
    layout = db.Layout()
    layout.read(args.gds)
    top = layout.top_cell()
    box = top.dbbox()
    print(f"drawing {top.name}, {box.width():.1f} x {box.height():.1f} um")

    # draw it with the kit's colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(args.gds, True)
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), LAYER_PROPERTIES)
    if os.path.isfile(properties):
        view.load_layer_props(properties)
    view.max_hier()
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
    height = max(200, int(args.width * box.height() / max(box.width(), 1e-3)))
    view.save_image_with_options(args.png, args.width, height, 0, 0, 0, db.DBox(), False)
    del index
    print(f"wrote {args.png} ({args.width} x {height}), {args.caption}")


if __name__ == "__main__":
    main()
