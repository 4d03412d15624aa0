"""Collect the model's sweeps and the transistor points beside them.

    python3 -m pormodel.sweeps RUN_DIR DOC_DIR

RUN_DIR is the --out folder of
    signoff sim signoff/perrail_reset.toml model ramps brownout brownout_slow
(`make model-sweeps`). At every corner it reads the model bench's
model.json (parameters, the release threshold for ramps and the brown-out
level for falls from 10 us to 25 ms) and the transistor figures that the
other benches printed (post.log): vrel_10us and vrel_25ms (ramps), vrel at
1 ms (the model bench's own ramp), assert_1us and assert_1ms (brownout at
1.2 V), assert at 25 ms to 0.25 V (brownout_slow). It writes, each file
opening with the run that made it:

    DOC_DIR/model_sweeps.csv    corner, kind, time_s, model_v, note
    DOC_DIR/model_points.csv    corner, kind, time_s, model_v, transistor_v, error_mv, source
    DOC_DIR/model_corners.csv   the model's parameters and figures at each corner
    DOC_DIR/model_early.csv     C1's level some time after the power-up ramp, and
                                the model's assertion level of a 1 ms fall from there

A value that the model or a bench could not give is left empty, with the
reason in note or source; nothing is dropped.
"""
import csv
import glob
import json
import os
import sys

from pormeas.runs import netlist as netlist_of, printed

RUN_CMD = ("make model-sweeps: signoff sim signoff/perrail_reset.toml model ramps brownout "
           "brownout_slow (every corner of the configuration)")


def run_folder(run_dir, bench, corner, vdd=None):
    base = os.path.join(run_dir, "spec", bench)
    names = [corner] + ([corner + "_vdd_%g" % vdd] if vdd is not None else [])
    for name in reversed(names):
        if os.path.isdir(os.path.join(base, name)):
            return os.path.join(base, name)
    return None


def fmt(v, f="%.4f"):
    return "" if v is None else f % v


def main(argv):
    if len(argv) != 3:
        print(__doc__)
        return 2
    run_dir, doc = argv[1], argv[2]
    corners = sorted(os.path.basename(p) for p in glob.glob(os.path.join(run_dir, "spec", "model", "*")))
    if not corners:
        print("error: no model runs under %s" % run_dir, file=sys.stderr)
        return 2
    order = ["tt", "ss", "ff", "fs_rbcs_hot_1v32", "ff_rwcs_cold_1v08"]
    corners.sort(key=lambda c: order.index(c) if c in order else len(order))
    sweeps, points, params, early = [], [], [], []
    netlists = set()
    for c in corners:
        mdir = os.path.join(run_dir, "spec", "model", c)
        path = os.path.join(mdir, "model.json")
        if not os.path.exists(path):
            sweeps.append([c, "ramp", "", "", "model bench gave no model.json (see its command.log)"])
            continue
        netlists.add(netlist_of(mdir))
        with open(path) as fh:
            m = json.load(fh)
        for t, v in m.get("ramp_sweep", []):
            sweeps.append([c, "ramp", "%.4g" % t, fmt(v), "" if v is not None else "no release below 1.32 V"])
        for t, vc, lvl in m.get("early", []):
            early.append([c, "%.4g" % t, fmt(vc), fmt(lvl),
                          "" if lvl is not None else "reset does not assert"])
        for t, v in m.get("fall_sweep", []):
            sweeps.append([c, "fall", "%.4g" % t, fmt(v), "" if v is not None else "reset does not assert"])
        at = m.get("at_v0", {})

        def part(name, scale=1.0, f="%.4f"):
            return fmt(None if name not in at else at[name] * scale, f)

        params.append([c, fmt(m.get("v0")), fmt(m.get("t_det", 0) * 1e9, "%.1f"),
                       fmt(m.get("slope_diff"), "%.3f"), part("det_en", 1e3, "%.2f"),
                       part("vsg_mr"), part("i_rep", 1e6, "%.4f"), part("mirror"),
                       part("rr", 1e-3, "%.0f"), part("r2", 1e-3, "%.0f"),
                       part("rds1", 1e-3, "%.0f"), part("vgs_md"), part("vtrip1"),
                       part("fold", 1e3, "%.2f"),
                       fmt(m.get("noise_d1", 0) * 1e3, "%.3f"), fmt(m.get("jitter", 0) * 1e3, "%.3f"),
                       fmt(m.get("model_vrel")), fmt(m.get("vrel")),
                       fmt(None if m.get("model_vrel") is None or m.get("vrel") is None
                           else abs(m["model_vrel"] - m["vrel"]) * 1e3, "%.2f"),
                       fmt(m.get("vc0")), fmt(m.get("c1", 0) * 1e12, "%.3f")])

        def point(kind, t, model_v, bench, name, vdd_at=None):
            f = run_folder(run_dir, bench, c, vdd_at)
            if f is None or not os.path.exists(os.path.join(f, "post.log")):
                tv, src = None, "%s.%s: no run" % (bench, name)
            else:
                netlists.add(netlist_of(f))
                got = printed(os.path.join(f, "post.log")).get(name)
                tv = None if got is None else float(got)
                src = "%s.%s" % (bench, name) + ("" if tv is not None else ": no value")
            err = None if tv is None or model_v is None else abs(model_v - tv) * 1e3
            points.append([c, kind, "%.4g" % t, fmt(model_v), fmt(tv), fmt(err, "%.1f"), src])

        v0, tdet = m.get("v0"), m.get("t_det", 0.0)
        vdd = m.get("vdd")
        for t, name in ((10e-6, "vrel_10us"), (25e-3, "vrel_25ms")):
            mv = None if v0 is None else v0 + tdet * vdd / t   # pormodel.model.release_threshold
            point("ramp", t, mv, "ramps", name)
        points.append([c, "ramp", "%.4g" % 1e-3, fmt(m.get("model_vrel")), fmt(m.get("vrel")),
                       fmt(None if m.get("model_vrel") is None or m.get("vrel") is None
                           else abs(m["model_vrel"] - m["vrel"]) * 1e3, "%.1f"),
                       "model.vrel (the model bench's own 1 ms ramp)"])
        lv = m.get("assert_levels", {})
        point("fall", 1e-6, lv.get("1us"), "brownout", "assert_1us", 1.2)
        point("fall", 1e-3, lv.get("1ms"), "brownout", "assert_1ms", 1.2)
        point("fall_to_0.25V", 25e-3, lv.get("25ms"), "brownout_slow", "assert", 1.2)

    head = "# %s; netlist: %s. Generated by pormodel.sweeps; do not edit.\n" % (
        RUN_CMD, " and ".join(sorted(netlists)) or "unknown")
    os.makedirs(doc, exist_ok=True)
    for name, cols, rows in (
            ("model_sweeps.csv", ["corner", "kind", "time_s", "model_v", "note"], sweeps),
            ("model_points.csv", ["corner", "kind", "time_s", "model_v", "transistor_v",
                                  "error_mv", "source"], points),
            ("model_corners.csv", ["corner", "v0", "t_det_ns", "slope_diff", "det_en_mv", "vsg_mr",
                                   "i_rep_ua", "mirror", "rr_kohm", "r2_kohm", "rds1_kohm",
                                   "vgs_md", "vtrip1", "fold_mv", "noise_d1_mv",
                                   "jitter_mv_estimate", "model_vrel_1ms", "vrel_1ms", "error_mv",
                                   "cap_vdd_stored", "c1_pf"], params),
            ("model_early.csv", ["corner", "time_after_ramp_s", "cap_vdd", "model_assert_1ms",
                                 "note"], early)):
        with open(os.path.join(doc, name), "w", newline="") as fh:
            fh.write(head)
            w = csv.writer(fh)
            w.writerow(cols)
            w.writerows(rows)
        print("wrote %s (%d rows)" % (os.path.join(doc, name), len(rows)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
