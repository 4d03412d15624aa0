"""Table of results."""
import argparse
import csv
import glob
import os
import statistics
import sys
import tomllib
from collections import defaultdict

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from pormeas.runs import netlist as run_netlist, printed  # noqa: E402

PARSER = argparse.ArgumentParser(
    description="Print the table of results, a markdown row a specification row, from the "
                "values.csv and table.md of a sign-off run. A row without a value is read from "
                "the post.log of each run that finished.")
PARSER.add_argument("--datasheet", action="store_true", help="name each source in the datasheet's words")
PARSER.add_argument("--config", default="signoff/perrail_reset.toml",
                    help="configuration whose rows, and whose included limits' rows, are listed "
                         "(default %(default)s)")
PARSER.add_argument("csv", nargs="?", default=None,
                    help="values.csv of the run (default build/signoff/NAME/spec/values.csv)")
ARGS = PARSER.parse_args()
DATASHEET = ARGS.datasheet
CSV = ARGS.csv or "build/signoff/%s/spec/values.csv" % os.path.basename(ARGS.config)[:-5]

# Read the rows, values and statuses
ROWS = []
with open(ARGS.config, "rb") as fh:
    CONFIG = tomllib.load(fh)
for path in ([CONFIG["include"]] if "include" in CONFIG else []) + [ARGS.config]:
    with open(path, "rb") as fh:
        ROWS += tomllib.load(fh).get("spec", [])

values = defaultdict(list)
with open(CSV) as fh:
    for record in csv.DictReader(fh):
        try:
            values[record["row"]].append((record["where"], float(record["value"])))
        except ValueError:
            values[record["row"]].append((record["where"], None))


def limit(row):
    lo, hi = row.get("min"), row.get("max")
    unit = row.get("unit", "")
    if lo is not None and hi is not None:
        return "%g to %g %s" % (lo, hi, unit)
    return ("at least %g %s" % (lo, unit)) if lo is not None else ("at most %g %s" % (hi, unit))


def margin(row, v):
    lo, hi = row.get("min"), row.get("max")
    margins = []
    if lo is not None:
        margins.append(v - lo)
    if hi is not None:
        margins.append(hi - v)
    return min(margins)


TABLE = CSV.replace("values.csv", "table.md")
status = {}
with open(TABLE) as fh:
    for line in fh:
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) == 8 and cells[0] not in ("Row", "---"):
            status[cells[0]] = cells[7]


def samples(row):
    """Mean and 3 sigma of a mismatch row's samples that printed a value."""
    bench, name = row["figure"].split(".")
    runs = glob.glob(os.path.join(os.path.dirname(CSV), bench, "*_sample_*", "post.log"))
    got = [float(printed(path)[name]) for path in runs if name in printed(path)]
    if len(got) < 2:
        return None
    mu, sd = statistics.mean(got), statistics.stdev(got)
    return "%d of %d samples: mean %.4g, 3 sigma %.3g (%.4g to %.4g)" % (
        len(got), row["samples"], mu, 3 * sd, mu - 3 * sd, mu + 3 * sd)


def from_logs(row):
    """A row's figure from each corner run's post.log, where values.csv has none."""
    bench, name = row["figure"].split(".")
    runs = [p for p in glob.glob(os.path.join(os.path.dirname(CSV), bench, "*"))
            if os.path.isdir(p) and "_sample_" not in p]
    at = row.get("at", {})
    if "vdd" in at:
        runs = [p for p in runs if "vdd_%g" % at["vdd"] in os.path.basename(p)]
    got = []
    for path in sorted(runs):
        figures = printed(os.path.join(path, "post.log"))
        if name in figures:
            got.append((os.path.basename(path).replace("_", " "), float(figures[name])))
    return got, len(runs)


def netlist(row):
    """The netlist a row's runs simulated, from the head of their cells.spice.

    signoff's own table calls every figure of this configuration schematic,
    so its label is not used."""
    bench = row["figure"].split(".")[0]
    heads = {run_netlist(os.path.dirname(path))
             for path in glob.glob(os.path.join(os.path.dirname(CSV), bench, "*", "cells.spice"))}
    if heads == {"extracted"} and "perrail_reset_hv" in CONFIG.get("library", {}).get("cells", []):
        return "schematic, perrail_reset extracted"
    return " and ".join(sorted(heads)) if heads else "-"


def source(row):
    """The datasheet's source of a figure: the model or the extracted layout."""
    simulated = netlist(row)
    layout = {"extracted": "extracted layout", "schematic": "schematic"}.get(simulated, simulated)
    if row["figure"].startswith("model."):
        return "model against the transistors, " + layout
    return layout


# Print a row a specification row
print("| row | limit | value at tt | worst (where) | %s | status (signoff) |"
      % ("source" if DATASHEET else "netlist simulated"))
print("|---|---|---|---|---|---|")
for row in ROWS:
    name = row["name"]
    kind = " (stretch)" if row.get("stretch") else ""
    got = [(w, v) for w, v in values.get(name, []) if v is not None]
    tt = [v for w, v in got if w.split()[0] == "tt"]
    worst = min(got, key=lambda wv: margin(row, wv[1])) if got else None
    if row.get("samples") and not tt:
        tt = [samples(row)]
    elif not got:
        got, n_runs = from_logs(row)
        tt = [v for w, v in got if w.startswith("tt")]
        worst = min(got, key=lambda wv: margin(row, wv[1])) if got else None
        if got:
            worst = ("%s; %d of %d runs printed it" % (worst[0], len(got), n_runs), worst[1])
    print("| %s%s | %s | %s | %s | %s | %s |" % (
        name, kind, limit(row).strip(),
        (tt[0] if isinstance(tt[0], str) else "%.5g" % tt[0]) if tt and tt[0] is not None else "-",
        "%.5g (%s)" % (worst[1], worst[0]) if worst else "-",
        (source(row) if DATASHEET else netlist(row)) if "." in row["figure"] else "-",
        status.get(row.get("about", ""), "not in the run's table")))
