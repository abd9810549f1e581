"""Render the residue amplifier GDS to a small PNG with KLayout's Python module."""

import sys

import klayout.lay as lay


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: residue_amp_png.py LAYOUT.gds OUT.png")
    gds, png = sys.argv[1], sys.argv[2]
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 1600, 300)


if __name__ == "__main__":
    main()
