#!/usr/bin/env python3
"""Add to a GDS written by Magic the layers its rhigh and rppd cells lack.

Magic's cifout writes the rhigh resistor without EXTBlock (111/0) and nSD
(7/0), and rppd without EXTBlock. The kit's own PCell (rhigh_code.py) draws
both over the whole resistor, heads included, as large as its pSD. Magic's
pSD for a resistor is its poly (GatPoly heads and PolyRes body) grown by
0.18 um, so that is what is added (replacing any earlier copy) in each cell
named after the generator (rhigh_*, rppd_*). Layer numbers: the kit's
KLayout layer properties sg13g2.lyp (GatPoly.drawing 5/0, PolyRes.drawing
128/0, nSD.drawing 7/0, EXTBlock.drawing 111/0).

Usage: gds_fix.py IN.gds [OUT.gds]   (OUT defaults to IN, rewritten in place)
"""
import sys
import klayout.db as db

GATPOLY, POLYRES, NSD, EXTBLOCK = (5, 0), (128, 0), (7, 0), (111, 0)
GROW_UM = 0.18


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    src, dst = argv[1], argv[-1]
    ly = db.Layout()
    ly.read(src)
    heads, body = ly.layer(*GATPOLY), ly.layer(*POLYRES)
    grow = int(round(GROW_UM / ly.dbu))
    fixed = 0
    for cell in ly.each_cell():
        kind = cell.name.split("_")[0]
        if kind not in ("rhigh", "rppd"):
            continue
        mark = (db.Region(cell.shapes(heads)) + db.Region(cell.shapes(body))).merged().sized(grow)
        cell.shapes(ly.layer(*EXTBLOCK)).clear()
        if kind == "rhigh":
            cell.shapes(ly.layer(*NSD)).clear()
        adds = [EXTBLOCK, NSD] if kind == "rhigh" else [EXTBLOCK]
        for ln in adds:
            cell.shapes(ly.layer(*ln)).insert(mark)
        fixed += 1
    ly.write(dst)
    print(f"gds_fix: {fixed} resistor cell(s) given EXTBlock (and nSD for rhigh) in {dst}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
