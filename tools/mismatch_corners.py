"""Mismatch summary at each corner."""
import argparse
import glob
import os
import statistics
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from pormeas.runs import printed  # noqa: E402

RUNS = "build/signoff/perrail_reset.sim.ramp_1ms/spec/ramp_1ms"
HEAD = ("| corner | samples | clean releases | failed samples | mean (V) | 3 sigma (mV) | mean -+ 3 sigma (V) "
        "| lowest | highest | least set margin (mV) | slowest edge (ns) |\n"
        "|---|---|---|---|---|---|---|---|---|---|---|")


def figure(figures, name):
    return float(figures[name]) if name in figures else None


def why_failed(folder, figures):
    """Why a sample gave no release: the simulator's stop or the measurement's reason."""
    log = os.path.join(folder, "run.log")
    if os.path.exists(log) and "Timestep too small" in open(log, errors="replace").read():
        return "timestep too small"
    count = figure(figures, "reasserts")
    if count:
        return "re-asserted %d times" % count
    return "no release figure"


def summary(corner):
    folders = sorted(glob.glob(os.path.join(RUNS, "%s_sample_*" % corner)),
                     key=lambda folder: int(folder.rsplit("_", 1)[1]))
    if not folders:
        raise SystemExit("no samples of corner %s under %s" % (corner, RUNS))

    # Read every sample
    vrel, fails, margins, edges = [], [], [], []
    for folder in folders:
        sample = folder.rsplit("_", 1)[1]
        figures = printed(os.path.join(folder, "post.log"))
        v = figure(figures, "vrel")
        if v is None:
            fails.append("%s (%s)" % (sample, why_failed(folder, figures)))
            continue
        vrel.append((v, sample))
        for name, into in (("set_margin_mv", margins), ("edge_ns", edges)):
            value = figure(figures, name)
            if value is not None:
                into.append(value)
    print("mismatch_corners: %s, %d samples read, %d clean releases" % (corner, len(folders), len(vrel)),
          file=sys.stderr, flush=True)

    # Summarise the clean releases
    values = [v for v, _ in vrel]
    mean = statistics.mean(values)
    three_sigma = 3 * statistics.pstdev(values)
    lowest, highest = min(vrel), max(vrel)
    return ("| %s | %d | %d | %s | %.4f | %.1f | %.4f to %.4f | %.4f (sample %s) | %.4f (sample %s) "
            "| %s | %s |" % (corner, len(folders), len(values), ", ".join(fails) or "none", mean,
                            three_sigma * 1e3, mean - three_sigma, mean + three_sigma,
                            lowest[0], lowest[1], highest[0], highest[1],
                            "%.0f (%d printed)" % (min(margins), len(margins)) if margins else "none printed",
                            "%.1f (%d printed)" % (max(edges), len(edges)) if edges else "none printed"))


def main():
    parser = argparse.ArgumentParser(
        description="Print a markdown row a corner that summarises the mismatch samples of ramp_1ms "
                    "that signoff sim left under %s." % RUNS)
    parser.add_argument("--header", action="store_true", help="print the table's head")
    parser.add_argument("corners", nargs="*", metavar="CORNER", help="corner of a run with --samples")
    args = parser.parse_args()
    if args.header:
        print(HEAD)
    for corner in args.corners:
        print(summary(corner))


if __name__ == "__main__":
    main()
