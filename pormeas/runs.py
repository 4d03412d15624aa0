"""What a finished run left in its folder: the figures it printed and the
netlist it simulated. Used by the tools and the model's sweeps that read
sign-off runs after the fact (a figure's own check is pormeas.post's)."""
import os
import re

FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$", re.M)
EXTRACTED_TOP = "* perrail_reset, extracted by Magic"


def printed(path):
    """name -> value as printed, of every 'name = number' line of a log; {}
    if the file is missing."""
    try:
        with open(path, errors="replace") as fh:
            return dict(FIGURE.findall(fh.read()))
    except OSError:
        return {}


def netlist(folder):
    """'extracted' if the run's cells.spice holds the Magic-extracted top,
    else 'schematic'."""
    with open(os.path.join(folder, "cells.spice")) as fh:
        return "extracted" if EXTRACTED_TOP in fh.read() else "schematic"
