#!/usr/bin/env python3
"""Measure two of the kit's layout rules on a written GDS, as figures.

    gds_rules.py FILE.gds [CELL]

lu_b_max_um: the largest distance from any point of an N+ area outside a
well to the nearest substrate tie (kit rule LU.b, "Max. space from any
portion of N+Activ inside PWell to an pSD-PWell tie", 20 um). Derived layers
as the kit's deck (libs.tech/klayout/tech/drc/ihp-sg13g2.drc) derives them:
    pwell  = not NWell, not PWell.block
    N+     = Activ not (pSD or nSD.block), in pwell
    tie    = Activ and pSD, in pwell
The figure is the smallest d (to 0.005 um) for which every N+ area lies
within the ties grown by a disc of radius d (a 64-gon drawn inside the
circle, so the figure errs long by at most 0.12 %).

mN_wide_space_um: the smallest space from any Metal N shape to a wide part
of Metal N facing it over a parallel run of more than the rule's run
(M1.e: 0.22 um beside lines wider than 0.3 um, run above 1 um; Mn.e for
Metal2 to Metal5: 0.24 um beside lines wider than 0.39 um, run above 1 um).
mN_wide10_space_um: the same beside lines wider than 10 um over a run above
10 um (M1.f, Mn.f: 0.6 um). "Wide part" is built as the kit's deck builds it
(beol/5_16_metal1.drc, 5_17_metaln.drc): the metal shrunk by half the width
limit and grown back. Spaces are searched up to SEARCH_UM.

Sources: layer numbers from the kit's KLayout layer properties
(libs.tech/klayout/tech/sg13g2.lyp); rule values from the JSON files that
the kit's DRC deck reads (python/sg13g2_pycell_lib/sg13g2_tech_mod.json
overridden by tech/drc/rule_decks/sg13g2_tech_default.json, as the deck's
get_drc_values merges them).

Exit status: 0 every rule met, 1 a rule not met, 2 the GDS (or the kit's
files) cannot be read or the cell is not there.
"""
import json
import math
import os
import sys
import xml.etree.ElementTree as ET

import klayout.db as db

SEARCH_UM = 5.0
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")


def fail(msg):
    print(f"gds_rules: {msg}", file=sys.stderr)
    sys.exit(2)


def kit_layers():
    """Layer name ("Activ.drawing") -> (layer, datatype), from sg13g2.lyp."""
    out = {}
    for p in ET.parse(os.path.join(KIT, "tech", "sg13g2.lyp")).getroot().iter("properties"):
        name, src = p.findtext("name"), p.findtext("source")
        if name and src and "/" in src:
            ln, dt = src.split("@")[0].split("/")
            out[name] = (int(ln), int(dt))
    return out


def kit_rules():
    """Rule values as the kit's DRC deck merges them (default file wins)."""
    rules = {}
    for f in (os.path.join(KIT, "python", "sg13g2_pycell_lib", "sg13g2_tech_mod.json"),
              os.path.join(KIT, "tech", "drc", "rule_decks", "sg13g2_tech_default.json")):
        with open(f) as fh:
            rules.update(json.load(fh)["drc_rules"])
    return rules


def lu_b_max(nplus, ties, dbu):
    """Largest distance (um) from a point of nplus to ties; None if no N+."""
    if nplus.is_empty():
        return None
    if ties.is_empty():
        return math.inf
    def covered(d_um):
        r = d_um / dbu
        disc = db.Polygon([db.Point(round(r * math.cos(2 * math.pi * k / 64)),
                                    round(r * math.sin(2 * math.pi * k / 64))) for k in range(64)])
        return (nplus - ties.minkowski_sum(disc)).is_empty()
    box = (nplus + ties).bbox()
    lo, hi = 0.0, (box.width() + box.height()) * dbu
    if covered(0.0):
        return 0.0
    while hi - lo > 0.005:
        mid = (lo + hi) / 2
        lo, hi = (lo, mid) if covered(mid) else (mid, hi)
    return hi


def wide_space(metal, width_um, run_um, dbu):
    """(has a wide part, smallest facing space in um or None) beside lines
    wider than width_um over a parallel run of more than run_um."""
    half = round(width_um / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return False, None
    # Not shielded: the wide part lies on its own metal, whose coincident
    # edges shield the pair when both lines are wide (the kit's deck, whose
    # sep is shielded, reported nothing for two 2 um Metal1 lines 0.21 um
    # apart; it did report a 0.2 um line 0.2 um beside a 2 um one).
    pairs = metal.separation_check(wide, round(SEARCH_UM / dbu), False, db.Region.Euclidian,
                                   None, round(run_um / dbu) + 1, None, False)
    dists = [ep.distance() for ep in pairs.each()]
    return True, (min(dists) * dbu if dists else None)


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    try:
        layers, rules = kit_layers(), kit_rules()
    except (OSError, ValueError, KeyError, ET.ParseError) as e:
        fail(f"cannot read the kit's layer or rule files under {KIT}: {e}")
    ly = db.Layout()
    try:
        ly.read(argv[1])
    except Exception as e:  # klayout raises RuntimeError for any unreadable stream
        fail(f"cannot read {argv[1]}: {e}")
    if len(argv) == 3:
        if not ly.has_cell(argv[2]):
            fail(f"{argv[1]} has no cell {argv[2]}")
        top = ly.cell(argv[2])
    else:
        tops = list(ly.each_top_cell())
        if len(tops) != 1:
            fail(f"{argv[1]} has {len(tops)} top cells; name one")
        top = ly.cell(tops[0])
    dbu = ly.dbu

    def region(name):
        return db.Region(top.begin_shapes_rec(ly.layer(*layers[name]))).merged()

    # LU.b
    chip = db.Region(top.bbox()).sized(1)
    pwell = chip - region("NWell.drawing") - region("PWell.block")
    activ, psd = region("Activ.drawing"), region("pSD.drawing")
    nplus = (activ - psd - region("nSD.block")) & pwell
    ties = activ & psd & pwell
    lu_limit = float(rules["LU_b"])
    lu = lu_b_max(nplus, ties, dbu)
    verdicts = []
    if lu is None:
        print("lu_b_max_um = 0 (no N+ area outside a well)")
        verdicts.append(("LU.b", True, f"max {lu_limit:g} um"))
    else:
        print(f"lu_b_max_um = {lu:.2f}" if lu != math.inf else "lu_b_max_um = inf (no substrate tie)")
        verdicts.append(("LU.b", lu <= lu_limit, f"max {lu_limit:g} um"))

    # M1.e, M1.f, Mn.e, Mn.f
    for n in range(1, 6):
        key = "M1" if n == 1 else "Mn"
        metal = region(f"Metal{n}.drawing")
        for tag, rule in (("wide", "e"), ("wide10", "f")):
            limit = float(rules[f"{key}_{rule}"])
            width, run = float(rules[f"{key}_{rule}_w"]), float(rules[f"{key}_{rule}_cr"])
            has, space = wide_space(metal, width, run, dbu)
            name = f"M{n}.{rule}"
            if not has:
                print(f"m{n}_{tag}_space_um: no line wider than {width:g} um on Metal{n}")
            elif space is None:
                print(f"m{n}_{tag}_space_um = none within {SEARCH_UM:g} (no neighbour over a run above {run:g} um)")
            else:
                print(f"m{n}_{tag}_space_um = {space:.3f}")
            verdicts.append((name, space is None or space >= limit - 1e-9, f"min {limit:g} um"))

    bad = 0
    for name, ok, limit in verdicts:
        print(f"{name}: {'met' if ok else 'not met'} ({limit})")
        bad += not ok
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
