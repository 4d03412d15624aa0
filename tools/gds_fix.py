#!/usr/bin/env python3
"""Resistor layers for Magic's GDS."""
import sys
import klayout.db as db

# Layer numbers of the kit's sg13g2.lyp
GATPOLY, POLYRES, NSD, EXTBLOCK = (5, 0), (128, 0), (7, 0), (111, 0)
GROW_UM = 0.18
USAGE = "Usage: gds_fix.py IN.gds [OUT.gds]   (OUT defaults to IN, rewritten in place)"


def main(argv):
    if len(argv) not in (2, 3):
        print(USAGE, file=sys.stderr)
        return 2
    source, target = argv[1], argv[-1]
    layout = db.Layout()
    layout.read(source)
    heads, body = layout.layer(*GATPOLY), layout.layer(*POLYRES)
    grow = int(round(GROW_UM / layout.dbu))

    # Magic's cifout leaves out EXTBlock on rhigh and rppd, and nSD on rhigh.
    # Draw them as the kit's PCell does, over the whole resistor as large as
    # its pSD, which Magic makes the poly grown by 0.18 um. Earlier copies
    # are replaced, so a second pass changes nothing.
    fixed = 0
    for cell in layout.each_cell():
        kind = cell.name.split("_")[0]
        if kind not in ("rhigh", "rppd"):
            continue
        mark = (db.Region(cell.shapes(heads)) + db.Region(cell.shapes(body))).merged().sized(grow)
        cell.shapes(layout.layer(*EXTBLOCK)).clear()
        if kind == "rhigh":
            cell.shapes(layout.layer(*NSD)).clear()
        layers = [EXTBLOCK, NSD] if kind == "rhigh" else [EXTBLOCK]
        for layer in layers:
            cell.shapes(layout.layer(*layer)).insert(mark)
        fixed += 1

    layout.write(target)
    print(f"gds_fix: {fixed} resistor cell(s) given EXTBlock (and nSD for rhigh) in {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
