"""Write a PNG of a GDS cell with the kit's layer colours (KLayout).

    $PYTHON_EXE tools/layout_png.py build/gds/perrail_reset.gds doc/layout.png

Used for the datasheet's picture of the layout; exits 2 when the GDS cannot
be read.
"""
import os
import sys

import klayout.lay as lay


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    gds, png = argv[1], argv[2]
    if not os.path.exists(gds):
        print("layout_png: no file %s" % gds, file=sys.stderr)
        return 2
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 800, 640)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
