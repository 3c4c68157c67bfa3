#!/usr/bin/env python3
"""Writes a PNG of a drawn cell for the documents (run with the Python that has klayout)."""
import sys

import klayout.lay as lay


def main(gds, png, width=1200, height=330):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], *map(int, sys.argv[3:5]))
