"""GDS cases for the layout rule figures."""
import os
import sys

import klayout.db as db

# Kit layer numbers (sg13g2.lyp)
ACTIV, PSD, M2, TM2 = (1, 0), (14, 0), (10, 0), (134, 0)


def write(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for layer, (x1, y1, x2, y2) in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(path)


def lines(layer, width, length, gaps):
    """Parallel lines of one width and length, with the gaps given in order."""
    shapes, x = [], 0.0
    for gap in [None] + list(gaps):
        if gap is not None:
            x += gap
        shapes.append((layer, (x, 0, x + width, length)))
        x += width
    return shapes


def main(folder):
    os.makedirs(folder, exist_ok=True)

    # LU.b: an N+ area 1 x 1 um, 5 um or 30 um from a tie
    tie = [(ACTIV, (0, 0, 1, 1)), (PSD, (-0.1, -0.1, 1.1, 1.1))]
    write(os.path.join(folder, "near.gds"), tie + [(ACTIV, (3, 0, 4, 1))])
    write(os.path.join(folder, "far.gds"), tie + [(ACTIV, (30, 0, 31, 1))])

    # Mn.e: two 2 um Metal2 lines 0.22 um apart over 5 um (rule 0.24 um)
    write(os.path.join(folder, "wide_m2.gds"), lines(M2, 2, 5, [0.22]))

    # TM2.bR: 6 um TopMetal2 lines over 60 um (rule 5 um beside lines
    # wider than 5 um over a run above 50 um)
    write(os.path.join(folder, "tm2_close.gds"), lines(TM2, 6, 60, [4.8]))
    write(os.path.join(folder, "tm2_apart.gds"), lines(TM2, 6, 60, [5.2]))
    write(os.path.join(folder, "tm2_short_run.gds"), lines(TM2, 6, 40, [4.8]))
    write(os.path.join(folder, "tm2_narrow.gds"), lines(TM2, 4, 60, [4.0]))
    write(os.path.join(folder, "tm2_gaps_up.gds"), lines(TM2, 6, 60, [4.9, 5.5]))
    write(os.path.join(folder, "tm2_gaps_down.gds"), lines(TM2, 6, 60, [5.5, 4.9]))

    # Not a stream file
    with open(os.path.join(folder, "garbage.gds"), "w") as handle:
        handle.write("not a stream file\n")


if __name__ == "__main__":
    main(sys.argv[1])
