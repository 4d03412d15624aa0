#!/usr/bin/env python3
"""Layout rule figures."""
import argparse
import json
import math
import os
import sys
import xml.etree.ElementTree as ET

import klayout.db as db

SEARCH_UM = 5.0
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")

# Wide-line rules: figure prefix, layer, rule key in the kit's JSON
WIDE_RULES = [(f"m{n}", f"Metal{n}", "M1" if n == 1 else "Mn", rule)
              for n in range(1, 6) for rule in ("e", "f")] + [("tm2", "TopMetal2", "TM2", "bR")]
TAGS = {"e": "wide", "f": "wide10", "bR": "wide"}


def fail(message):
    print(f"gds_rules: {message}", file=sys.stderr)
    sys.exit(2)


def kit_layers():
    """Layer name to (layer, datatype), from sg13g2.lyp."""
    layers = {}
    for entry in ET.parse(os.path.join(KIT, "tech", "sg13g2.lyp")).getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source and "/" in source:
            layer, datatype = source.split("@")[0].split("/")
            layers[name] = (int(layer), int(datatype))
    return layers


def kit_rules():
    """Rule values merged as the kit's DRC deck merges them."""
    rules = {}
    for path in (os.path.join(KIT, "python", "sg13g2_pycell_lib", "sg13g2_tech_mod.json"),
                 os.path.join(KIT, "tech", "drc", "rule_decks", "sg13g2_tech_default.json")):
        with open(path) as handle:
            rules.update(json.load(handle)["drc_rules"])
    return rules


def lu_b_max(nplus, ties, dbu):
    """Largest distance in um from N+ to a tie; None without N+."""
    if nplus.is_empty():
        return None
    if ties.is_empty():
        return math.inf

    # Grow the ties by a 64-gon inside a circle of radius d
    def covered(d_um):
        r = d_um / dbu
        disc = db.Polygon([db.Point(round(r * math.cos(2 * math.pi * k / 64)),
                                    round(r * math.sin(2 * math.pi * k / 64))) for k in range(64)])
        return (nplus - ties.minkowski_sum(disc)).is_empty()

    # Bisect to 5 nm
    box = (nplus + ties).bbox()
    low, high = 0.0, (box.width() + box.height()) * dbu
    if covered(0.0):
        return 0.0
    while high - low > 0.005:
        middle = (low + high) / 2
        low, high = (low, middle) if covered(middle) else (middle, high)
    return high


def wide_space(metal, width_um, run_um, search_um, dbu):
    """Whether a wide part exists, and the smallest facing space in um."""
    half = round(width_um / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return False, None

    # Check unshielded. The wide part lies on its own metal, and the kit's
    # shielded check reported nothing for two wide lines 0.21 um apart.
    pairs = metal.separation_check(wide, round(search_um / dbu), False, db.Region.Euclidian,
                                   None, round(run_um / dbu) + 1, None, False)
    spaces = [pair.distance() for pair in pairs.each()]
    return True, (min(spaces) * dbu if spaces else None)


def main(argv):
    parser = argparse.ArgumentParser(
        description="Measure LU.b and the wide-line spacing of Metal1 to Metal5 and TopMetal2 "
                    "on a GDS. Exit 0 if every rule is met, 1 if one is not, 2 if the GDS or the "
                    "kit's files cannot be read.")
    parser.add_argument("gds")
    parser.add_argument("cell", nargs="?")
    args = parser.parse_args(argv[1:])

    # Read the kit and the layout
    try:
        layers, rules = kit_layers(), kit_rules()
    except (OSError, ValueError, KeyError, ET.ParseError) as error:
        fail(f"cannot read the kit's layer or rule files under {KIT}: {error}")
    layout = db.Layout()
    try:
        layout.read(args.gds)
    except Exception as error:  # klayout raises RuntimeError for any unreadable stream
        fail(f"cannot read {args.gds}: {error}")
    if args.cell is not None:
        if not layout.has_cell(args.cell):
            fail(f"{args.gds} has no cell {args.cell}")
        top = layout.cell(args.cell)
    else:
        tops = list(layout.each_top_cell())
        if len(tops) != 1:
            fail(f"{args.gds} has {len(tops)} top cells; name one")
        top = layout.cell(tops[0])
    dbu = layout.dbu

    def region(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*layers[name]))).merged()

    # Derive N+ and ties as the kit's deck does
    chip = db.Region(top.bbox()).sized(1)
    pwell = chip - region("NWell.drawing") - region("PWell.block")
    activ, psd = region("Activ.drawing"), region("pSD.drawing")
    nplus = (activ - psd - region("nSD.block")) & pwell
    ties = activ & psd & pwell

    # Measure LU.b
    lu_limit = float(rules["LU_b"])
    lu = lu_b_max(nplus, ties, dbu)
    verdicts = []
    if lu is None:
        print("lu_b_max_um = 0 (no N+ area outside a well)")
        verdicts.append(("LU.b", True, f"max {lu_limit:g} um"))
    else:
        print(f"lu_b_max_um = {lu:.2f}" if lu != math.inf else "lu_b_max_um = inf (no substrate tie)")
        verdicts.append(("LU.b", lu <= lu_limit, f"max {lu_limit:g} um"))

    # Measure wide-line spacing
    for prefix, layer, key, rule in WIDE_RULES:
        limit = float(rules[f"{key}_{rule}"])
        width, run = float(rules[f"{key}_{rule}_w"]), float(rules[f"{key}_{rule}_cr"])
        search = max(SEARCH_UM, 2 * limit)
        has_wide, space = wide_space(region(f"{layer}.drawing"), width, run, search, dbu)
        figure = f"{prefix}_{TAGS[rule]}_space_um"
        if not has_wide:
            print(f"{figure}: no line wider than {width:g} um on {layer}")
        elif space is None:
            print(f"{figure} = none within {search:g} (no neighbour over a run above {run:g} um)")
        else:
            print(f"{figure} = {space:.3f}")
        verdicts.append((f"{prefix.upper()}.{rule}", space is None or space >= limit - 1e-9,
                         f"min {limit:g} um"))

    # Report
    bad = 0
    for name, ok, limit in verdicts:
        print(f"{name}: {'met' if ok else 'not met'} ({limit})")
        bad += not ok
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
