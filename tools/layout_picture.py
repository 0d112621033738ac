#!/usr/bin/env python3
# ============================================================================
# layout_picture.py  PNG of a layout for the documents
# ============================================================================
"""Usage: layout_picture.py GDS LYP PNG WIDTH HEIGHT"""

import sys

import klayout.lay as lay


def main(argv):
    if len(argv) != 6:
        print(__doc__, file=sys.stderr)
        return 2
    gds, lyp, png, width, height = argv[1:]
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, int(width), int(height))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
