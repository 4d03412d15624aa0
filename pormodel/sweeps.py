"""Model sweeps against the transistors."""
import csv
import glob
import json
import os
import sys

from pormeas.runs import netlist as netlist_of, printed

RUN_CMD = ("make model-sweeps: signoff sim signoff/perrail_reset.toml model ramps brownout "
           "brownout_slow (every corner of the configuration)")
USAGE = "usage: python3 -m pormodel.sweeps RUN_DIR DOC_DIR (RUN_DIR: the --out folder of make model-sweeps)"


def run_folder(run_dir, bench, corner, vdd=None):
    base = os.path.join(run_dir, "spec", bench)
    names = [corner] + ([corner + "_vdd_%g" % vdd] if vdd is not None else [])
    for name in reversed(names):
        if os.path.isdir(os.path.join(base, name)):
            return os.path.join(base, name)
    return None


def fmt(value, form="%.4f"):
    return "" if value is None else form % value


def main(argv):
    if len(argv) != 3:
        print(USAGE, file=sys.stderr)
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
    for corner in corners:
        folder = os.path.join(run_dir, "spec", "model", corner)
        path = os.path.join(folder, "model.json")
        if not os.path.exists(path):
            sweeps.append([corner, "ramp", "", "", "model bench gave no model.json (see its command.log)"])
            print("pormodel.sweeps: %s gave no model.json" % corner, flush=True)
            continue
        netlists.add(netlist_of(folder))
        with open(path) as fh:
            result = json.load(fh)

        # Sweeps of the model
        for t, v in result.get("ramp_sweep", []):
            sweeps.append([corner, "ramp", "%.4g" % t, fmt(v),
                           "" if v is not None else "no release below 1.32 V"])
        for t, vc, level in result.get("early", []):
            early.append([corner, "%.4g" % t, fmt(vc), fmt(level),
                          "" if level is not None else "reset does not assert"])
        for t, v in result.get("fall_sweep", []):
            sweeps.append([corner, "fall", "%.4g" % t, fmt(v),
                           "" if v is not None else "reset does not assert"])

        # Parameters and figures
        at = result.get("at_v0", {})

        def part(name, scale=1.0, form="%.4f"):
            return fmt(None if name not in at else at[name] * scale, form)

        params.append([corner, fmt(result.get("v0")), fmt(result.get("t_det", 0) * 1e9, "%.1f"),
                       fmt(result.get("slope_diff"), "%.3f"), part("det_en", 1e3, "%.2f"),
                       part("vsg_mr"), part("i_rep", 1e6, "%.4f"), part("mirror"),
                       part("rr", 1e-3, "%.0f"), part("r2", 1e-3, "%.0f"),
                       part("rds1", 1e-3, "%.0f"), part("vgs_md"), part("vtrip1"),
                       part("fold", 1e3, "%.2f"),
                       fmt(result.get("noise_d1", 0) * 1e3, "%.3f"),
                       fmt(result.get("jitter", 0) * 1e3, "%.3f"),
                       fmt(result.get("model_vrel")), fmt(result.get("vrel")),
                       fmt(None if result.get("model_vrel") is None or result.get("vrel") is None
                           else abs(result["model_vrel"] - result["vrel"]) * 1e3, "%.2f"),
                       fmt(result.get("vc0")), fmt(result.get("c1", 0) * 1e12, "%.3f")])

        # Transistor points beside the model
        def point(kind, t, model_v, bench, name, vdd_at=None):
            run = run_folder(run_dir, bench, corner, vdd_at)
            if run is None or not os.path.exists(os.path.join(run, "post.log")):
                transistor_v, source = None, "%s.%s: no run" % (bench, name)
            else:
                netlists.add(netlist_of(run))
                got = printed(os.path.join(run, "post.log")).get(name)
                transistor_v = None if got is None else float(got)
                source = "%s.%s" % (bench, name) + ("" if transistor_v is not None else ": no value")
            error = None if transistor_v is None or model_v is None else abs(model_v - transistor_v) * 1e3
            points.append([corner, kind, "%.4g" % t, fmt(model_v), fmt(transistor_v), fmt(error, "%.1f"),
                           source])

        v0, t_det = result.get("v0"), result.get("t_det", 0.0)
        vdd = result.get("vdd")
        for t, name in ((10e-6, "vrel_10us"), (25e-3, "vrel_25ms")):
            model_v = None if v0 is None else v0 + t_det * vdd / t   # pormodel.model.release_threshold
            point("ramp", t, model_v, "ramps", name)
        points.append([corner, "ramp", "%.4g" % 1e-3, fmt(result.get("model_vrel")), fmt(result.get("vrel")),
                       fmt(None if result.get("model_vrel") is None or result.get("vrel") is None
                           else abs(result["model_vrel"] - result["vrel"]) * 1e3, "%.1f"),
                       "model.vrel (the model bench's own 1 ms ramp)"])
        levels = result.get("assert_levels", {})
        point("fall", 1e-6, levels.get("1us"), "brownout", "assert_1us", 1.2)
        point("fall", 1e-3, levels.get("1ms"), "brownout", "assert_1ms", 1.2)
        point("fall_to_0.25V", 25e-3, levels.get("25ms"), "brownout_slow", "assert", 1.2)
        print("pormodel.sweeps: read %s" % corner, flush=True)

    # Write the four tables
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
            writer = csv.writer(fh)
            writer.writerow(cols)
            writer.writerows(rows)
        print("wrote %s (%d rows)" % (os.path.join(doc, name), len(rows)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
