"""Write the small GDS cases of tools/gds_rules.py into a folder.

    $PYTHON_EXE tests/cases/make_gds_cases.py DIR

Run by tests/test_gds_rules.py at test time (no GDS is committed). Layer
numbers are the kit's (sg13g2.lyp): Activ 1/0, pSD 14/0, Metal1 8/0,
Metal2 10/0. Each case's answer follows from how it is drawn here:
- near.gds: an N+ area 1 x 1 um whose far corner is 5 um from a tie:
  LU.b met;
- far.gds: the same N+ area 30 um from the tie: LU.b not met;
- wide_m2.gds: two 2 um wide Metal2 lines side by side over 5 um, 0.22 um
  apart (Mn.e asks 0.24 um beside lines wider than 0.39 um): not met;
- garbage.gds: not a GDS file.
"""
import os
import sys

import klayout.db as db

ACTIV, PSD, M2 = (1, 0), (14, 0), (10, 0)


def write(path, shapes):
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("case")
    for layer, (x1, y1, x2, y2) in shapes:
        top.shapes(ly.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    ly.write(path)


def main(folder):
    os.makedirs(folder, exist_ok=True)
    tie = [(ACTIV, (0, 0, 1, 1)), (PSD, (-0.1, -0.1, 1.1, 1.1))]
    write(os.path.join(folder, "near.gds"), tie + [(ACTIV, (3, 0, 4, 1))])
    write(os.path.join(folder, "far.gds"), tie + [(ACTIV, (30, 0, 31, 1))])
    write(os.path.join(folder, "wide_m2.gds"), [(M2, (0, 0, 2, 5)), (M2, (2.22, 0, 4.22, 5))])
    with open(os.path.join(folder, "garbage.gds"), "w") as fh:
        fh.write("not a stream file\n")


if __name__ == "__main__":
    main(sys.argv[1])
