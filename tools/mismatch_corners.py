"""Summarise the 1 ms ramp mismatch runs at each corner (make mismatch-corners).

    python3 tools/mismatch_corners.py CORNER [CORNER ...]   one row a corner
    python3 tools/mismatch_corners.py --header              the table's head

Reads the post.log of every sample that `signoff sim signoff/perrail_reset.toml
ramp_1ms --corner CORNER --samples 100` left in
build/signoff/perrail_reset.sim.ramp_1ms/spec/ramp_1ms/CORNER_sample_*/ and
prints a markdown row a corner: samples, clean releases (a release figure
and no re-assertion), failures (no figure: a stopped run or a release that
fell back), mean, 3 sigma, mean -+ 3 sigma, the lowest and highest sample,
and the smallest set margin and slowest det_out edge printed.
"""
import glob
import os
import statistics
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from pormeas.runs import printed  # noqa: E402

RUNS = "build/signoff/perrail_reset.sim.ramp_1ms/spec/ramp_1ms"


def figure(figs, name):
    return float(figs[name]) if name in figs else None


def why_failed(folder, post):
    """A word on a sample without a release figure: the simulator's stop or the
    measurement's reason."""
    log = os.path.join(folder, "run.log")
    if os.path.exists(log) and "Timestep too small" in open(log, errors="replace").read():
        return "timestep too small"
    n = figure(post, "reasserts")
    if n:
        return "re-asserted %d times" % n
    return "no release figure"


def summary(corner):
    logs = sorted(glob.glob(os.path.join(RUNS, "%s_sample_*" % corner)),
                  key=lambda d: int(d.rsplit("_", 1)[1]))
    if not logs:
        raise SystemExit("no samples of corner %s under %s" % (corner, RUNS))
    vrel, fails, margins, edges = [], [], [], []
    for d in logs:
        figs = printed(os.path.join(d, "post.log"))
        v = figure(figs, "vrel")
        if v is None:
            fails.append("%s (%s)" % (d.rsplit("_", 1)[1], why_failed(d, figs)))
            continue
        vrel.append((v, d.rsplit("_", 1)[1]))
        for name, into in (("set_margin_mv", margins), ("edge_ns", edges)):
            x = figure(figs, name)
            if x is not None:
                into.append(x)
    vals = [v for v, _ in vrel]
    mean = statistics.mean(vals)
    s3 = 3 * statistics.pstdev(vals)
    lo, hi = min(vrel), max(vrel)
    return ("| %s | %d | %d | %s | %.4f | %.1f | %.4f to %.4f | %.4f (sample %s) | %.4f (sample %s) "
            "| %s | %s |" % (corner, len(logs), len(vals), ", ".join(fails) or "none", mean, s3 * 1e3,
                            mean - s3, mean + s3, lo[0], lo[1], hi[0], hi[1],
                            "%.0f (%d printed)" % (min(margins), len(margins)) if margins else "none printed",
                            "%.1f (%d printed)" % (max(edges), len(edges)) if edges else "none printed"))


HEAD = ("| corner | samples | clean releases | failed samples | mean (V) | 3 sigma (mV) | mean -+ 3 sigma (V) "
          "| lowest | highest | least set margin (mV) | slowest edge (ns) |\n"
        "|---|---|---|---|---|---|---|---|---|---|---|")

if __name__ == "__main__":
    if sys.argv[1:] == ["--header"]:
        print(HEAD)
    else:
        for c in sys.argv[1:]:
            print(summary(c))
