"""Layout picture."""
import os
import sys

import klayout.lay as lay

USAGE = "usage: build/venv/bin/python tools/layout_png.py build/gds/perrail_reset.gds doc/layout.png"


def main(argv):
    if len(argv) != 3:
        print(USAGE, file=sys.stderr)
        return 2
    gds, png = argv[1], argv[2]
    if not os.path.exists(gds):
        print("layout_png: no file %s" % gds, file=sys.stderr)
        return 2

    # Draw every level in the kit's layer colours
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 800, 640)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
