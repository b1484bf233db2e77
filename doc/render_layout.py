"""Render the top cell of a GDS to a PNG with the kit's layer colours.

    python3 doc/render_layout.py build/strongarm_9t/strongarm.gds strongarm.png
"""

import argparse
import sys
from pathlib import Path

import klayout.lay as lay

# Import phalatch from this checkout when it is not installed
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from phalatch import kit as kits  # noqa: E402

WIDTH_PX = 1200


def render(gds, png, width_px=WIDTH_PX):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(kits.load().layer_properties))
    view.max_hier()

    box = view.active_cellview().cell.dbbox()
    box = box.enlarged(0.02 * max(box.width(), box.height()))
    height_px = max(1, round(width_px * box.height() / box.width()))
    view.save_image_with_options(str(png), width_px, height_px, 0, 2, 0, box, False)
    return width_px, height_px


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=WIDTH_PX, help="image width, pixels")
    arguments = parser.parse_args(argv)
    if not Path(arguments.gds).is_file():
        print(f"render_layout: no GDS at {arguments.gds}", file=sys.stderr)
        return 2
    try:
        width_px, height_px = render(arguments.gds, arguments.png, arguments.width)
    except kits.KitError as error:
        print(f"render_layout: {error}", file=sys.stderr)
        return 2
    print(f"wrote {arguments.png} ({width_px} x {height_px} px)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
