"""Print the README's table of results from a sign-off run.

    python3 tools/results_table.py [build/signoff/perrail_reset/spec/values.csv]

Reads the values that `signoff run signoff/perrail_reset.toml` leaves in
spec/values.csv and the limits from signoff/perrail_reset.limits.toml and
signoff/perrail_reset.toml; prints one markdown row a specification row:
limit, value at tt, worst value and where, and the status that signoff
wrote for the row in spec/table.md beside it.
"""
import csv
import sys
import tomllib
from collections import defaultdict

CSV = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/perrail_reset/spec/values.csv"
ROWS = []
for path in ("signoff/perrail_reset.limits.toml", "signoff/perrail_reset.toml"):
    with open(path, "rb") as fh:
        ROWS += tomllib.load(fh).get("spec", [])

values = defaultdict(list)
with open(CSV) as fh:
    for rec in csv.DictReader(fh):
        try:
            values[rec["row"]].append((rec["where"], float(rec["value"])))
        except ValueError:
            values[rec["row"]].append((rec["where"], None))


def limit(row):
    lo, hi = row.get("min"), row.get("max")
    unit = row.get("unit", "")
    if lo is not None and hi is not None:
        return "%g to %g %s" % (lo, hi, unit)
    return ("at least %g %s" % (lo, unit)) if lo is not None else ("at most %g %s" % (hi, unit))


def margin(row, v):
    lo, hi = row.get("min"), row.get("max")
    m = []
    if lo is not None:
        m.append(v - lo)
    if hi is not None:
        m.append(hi - v)
    return min(m)


TABLE = CSV.replace("values.csv", "table.md")
status = {}
with open(TABLE) as fh:
    for line in fh:
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) == 8 and cells[0] not in ("Row", "---"):
            status[cells[0]] = cells[7]

print("| row | limit | value at tt | worst (where) | status (signoff) |")
print("|---|---|---|---|---|")
for row in ROWS:
    name = row["name"]
    kind = " (stretch)" if row.get("stretch") else ""
    got = [(w, v) for w, v in values.get(name, []) if v is not None]
    tt = [v for w, v in got if w.split()[0] == "tt"]
    worst = min(got, key=lambda wv: margin(row, wv[1])) if got else None
    print("| %s%s | %s | %s | %s | %s |" % (
        name, kind, limit(row).strip(), "%.4g" % tt[0] if tt else "-",
        "%.4g (%s)" % (worst[1], worst[0]) if worst else "-",
        status.get(row.get("about", ""), "not in the run's table")))
