"""Render a GDS to PNG with the kit's layer colours: render.py GDS PNG [WIDTH HEIGHT]."""

import sys

import klayout.lay as lay

from klomp.kit import KlompError, layer_props


def main(argv):
    if len(argv) not in (3, 5):
        print("usage: render.py GDS PNG [WIDTH HEIGHT]", file=sys.stderr)
        return 2
    width, height = (int(argv[3]), int(argv[4])) if len(argv) == 5 else (900, 1100)
    try:
        props = layer_props()
    except KlompError as error:
        print(f"render.py: {error}", file=sys.stderr)
        return 2
    view = lay.LayoutView()
    view.load_layout(argv[1], 0)
    view.load_layer_props(str(props))
    view.max_hier()
    view.zoom_fit()
    view.save_image(argv[2], width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
