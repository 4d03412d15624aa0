"""Characterisation runs."""
import os
import re
import subprocess

import numpy as np

from pormeas.rawfile import RawError, read_plots

OPTIONS = ".options method=gear reltol=1e-3 trtol=1 chgtol=1e-17 vntol=5e-5 abstol=1e-11 rshunt=1e11"
ERROR_LINE = re.compile(r"^\s*(error|fatal|.*timestep too small|.*singular matrix|.*no convergence)",
                        re.IGNORECASE)


class SimError(Exception):
    """A characterisation run failed; no model figure can be given."""


class Setup:
    """Header, netlist and run folder of the decks."""

    def __init__(self, header, netlist, folder, temp=27.0):
        self.temp = float(temp)
        self.header = os.path.abspath(header)
        self.netlist = os.path.abspath(netlist)
        self.folder = os.path.abspath(folder)
        os.makedirs(self.folder, exist_ok=True)

    def deck(self, title, body):
        """A deck on the corner's header and the netlist that the transistor benches simulate."""
        return "\n".join(["* " + title,
                          '.include "%s"' % self.header,
                          '.include "%s"' % self.netlist,
                          OPTIONS, body, ".end", ""])


def run(setup, name, title, body):
    """Run a deck body in the setup's folder; return the log text."""
    return run_deck(setup.folder, name, setup.deck(title, body))


def run_deck(folder, name, deck):
    """Run FOLDER/NAME.sp in FOLDER; return the log text (NAME.log).

    An exit status other than 0 or an error line in the log raises SimError."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, name + ".sp"), "w") as fh:
        fh.write(deck)
    log = os.path.join(folder, name + ".log")
    with open(log, "w") as out:
        process = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder,
                                 stdout=out, stderr=subprocess.STDOUT)
    with open(log) as fh:
        text = fh.read()
    errors = [line for line in text.splitlines() if ERROR_LINE.match(line)]
    if process.returncode != 0 or errors:
        raise SimError("%s: ngspice exit %d%s (%s)" % (name, process.returncode,
                       ": " + errors[0].strip() if errors else "", log))
    return text


def raw(setup, filename, plots=1):
    """The plots of a raw file that the deck wrote; a NaN raises SimError."""
    try:
        got = read_plots(os.path.join(setup.folder, filename))
    except RawError as exc:
        raise SimError(str(exc))
    if len(got) != plots:
        raise SimError("%s: %d plots, expected %d" % (filename, len(got), plots))
    for plot in got:
        for name, vec in plot.items():
            if not np.all(np.isfinite(vec)):
                raise SimError("%s: vector %s holds a NaN" % (filename, name))
    return got


def printed(text, name):
    """A value that the deck printed once as 'name = value'."""
    found = re.findall(r"^%s\s*=\s*([-+0-9.eE]+)\s*$" % re.escape(name), text, re.MULTILINE)
    if len(found) != 1:
        raise SimError("the log prints %s %d times, expected once" % (name, len(found)))
    return float(found[0])
