"""Thick-oxide lengths and thin-oxide placement in perrail_reset_hv."""
import glob
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from pormeas import devices  # noqa: E402

LEAST_UM = {"sg13_hv_nmos": 0.6, "sg13_hv_pmos": 0.5}


def length_um(words):
    for w in words:
        match = re.fullmatch(r"l=([0-9.]+)u", w)
        if match:
            return float(match.group(1))
    raise AssertionError("no l= in %s" % " ".join(words))


def test_no_short_thick_oxide_device():
    short, count = [], 0
    for path in sorted(glob.glob(os.path.join(ROOT, "spice", "*_hv.sp"))):
        with open(path) as fh:
            subckts, _ = devices.parse(fh.read())
        for name, (_, body) in subckts.items():
            for words in body:
                cell = devices._split(words)[2]
                if cell in LEAST_UM:
                    count += 1
                    if length_um(words) < LEAST_UM[cell]:
                        short.append("%s.%s" % (name, words[0]))
    print("hv lengths: %d sg13_hv devices read, %d short" % (count, len(short)))
    assert count > 100
    assert short == []


def test_thin_oxide_only_in_the_level_shifter():
    for path in sorted(glob.glob(os.path.join(ROOT, "spice", "*_hv.sp"))):
        with open(path) as fh:
            text = fh.read()
        if os.path.basename(path) != "por_shift_hv.sp":
            assert "sg13_lv_" not in text, path
