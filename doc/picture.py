"""Draws a PNG of a built layout with KLayout, in the kit's layer colours.

    python doc/picture.py build/sky130/gds/peakdet.gds doc/peakdet_sky130.png --kit sky130
"""
import argparse
import os
import sys

import klayout.lay as lay

COLOURS = {"sky130": "sky130A/libs.tech/klayout/tech/sky130A.lyp",
           "sg13g2": "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python doc/picture.py")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--kit", required=True, choices=sorted(COLOURS))
    parser.add_argument("--width", type=int, default=1600)
    args = parser.parse_args(argv)
    if not os.path.isfile(args.gds):
        print(f"picture: no layout {args.gds}", file=sys.stderr)
        return 2
    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    colours = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), COLOURS[args.kit])
    if not os.path.isfile(colours):
        print(f"picture: no layer colours at {colours}", file=sys.stderr)
        return 2
    view.load_layer_props(colours)
    view.max_hier()
    box = view.cellview(0).cell.dbbox()
    box = box.enlarged(box.width() / 100, box.width() / 100)
    height = max(1, round(args.width * box.height() / box.width()))
    view.resize(args.width, height)
    view.zoom_box(box)
    view.save_image(args.png, args.width, height)
    print(f"picture: {args.png}, {os.path.getsize(args.png)} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
