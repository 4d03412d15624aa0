"""Run folders."""
import glob
import os
import re
import subprocess
import sys
import time

FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$", re.M)
EXTRACTED_TOP = "* perrail_reset, extracted by Magic"
VOLT_FIGURES = ("vrel", "rearm", "assert", "model_vrel", "model_assert", "model_v0", "cap_vdd")


def printed(path):
    """Every 'name = number' line of a log, as name -> value text; {} if there is no log."""
    try:
        with open(path, errors="replace") as fh:
            return dict(FIGURE.findall(fh.read()))
    except OSError:
        return {}


def netlist(folder):
    """'extracted' if the run simulated the Magic-extracted top, else 'schematic'."""
    with open(os.path.join(folder, "cells.spice")) as fh:
        return "extracted" if EXTRACTED_TOP in fh.read() else "schematic"


def _written_since(path, since, empty=False):
    try:
        status = os.stat(path)
    except OSError:
        return False
    return (empty or status.st_size > 0) and status.st_mtime >= since


def _shown(folder, log, show):
    figures = printed(os.path.join(folder, log))
    if not figures:
        return "no figure (%s)" % os.path.join(folder, log if os.path.exists(os.path.join(folder, log))
                                               else "run.log")
    parts = ["%s=%s%s" % (name, figures[name], " V" if name.startswith(VOLT_FIGURES) else "")
             for name in show if name in figures]
    return ", ".join(parts) or "%d figures" % len(figures)


def watch(command, spec, label, log=None, total=None, show=(), poll=2.0):
    """Run a signoff sim command, print a line as each of its runs starts and
    finishes, and return the command's exit code.

    signoff sim prints nothing until every run has ended, so the run folders
    are watched instead. A measurement writes its log as it exits, so a log
    with text marks a finished run."""
    since = time.time()
    out = open(log, "w") if log else None
    try:
        process = subprocess.Popen(command, stdout=out, stderr=subprocess.STDOUT if out else None)
        started, finished = [], set()
        while True:
            ended = process.poll() is not None
            for folder in sorted(glob.glob(os.path.join(spec, "*", "*"))):
                run = "%s %s" % (os.path.basename(os.path.dirname(folder)), os.path.basename(folder))

                # Report a new run once its simulator has a log
                deck = os.path.exists(os.path.join(folder, "run.log"))
                result = "post.log" if deck else "command.log"
                simulation = "run.log" if deck else "command.log"
                if run not in started and _written_since(os.path.join(folder, simulation), since, True):
                    started.append(run)
                    count = "%d of %d" % (len(started), total) if total else "run %d" % len(started)
                    print("%s: start %s (%s)" % (label, run, count), file=sys.stderr, flush=True)

                # Report a finished run. A failed simulation leaves no post.log,
                # so its run is reported when the command ends.
                if run in started and run not in finished and (
                        ended or _written_since(os.path.join(folder, result), since)):
                    finished.add(run)
                    print("%s: done %s %s" % (label, run, _shown(folder, result, show)),
                          file=sys.stderr, flush=True)
            if ended:
                return process.returncode
            time.sleep(poll)
    finally:
        if out:
            out.close()
