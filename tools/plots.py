"""Datasheet plots."""
import argparse
import csv

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss", "ff", "fs_rbcs_hot_1v32", "ff_rwcs_cold_1v08"]
COLOURS = dict(zip(CORNERS, ["black", "tab:blue", "tab:red", "tab:orange", "tab:green"]))
RAMP_OF = {"vrel_10us": 10e-6, "vrel_25ms": 25e-3}
SIZE, DPI = (6.4, 3.6), 90


def read(path):
    """A CSV's rows and its first line, which names the run that made it."""
    with open(path) as fh:
        head = fh.readline().lstrip("# ").strip()
        rows = list(csv.DictReader(fh))
    return head, rows


def num(text):
    return float(text) if text not in ("", None) else None


def footnote(fig, text):
    fig.text(0.01, 0.01, text, fontsize=5.5, color="0.35", wrap=True)


def model_plots():
    head, sweeps = read("doc/model_sweeps.csv")
    _, points = read("doc/model_points.csv")
    for kind, out, ylabel, title in (
            ("ramp", "doc/release_vs_ramp.png", "release threshold (V)",
             "Release threshold against ramp time (0 V to the corner's vdd)"),
            ("fall", "doc/brownout_vs_fall.png", "VDD at assertion (V)",
             "Brown-out level against fall time (1.2 V to 0.10 V)")):
        fig, ax = plt.subplots(figsize=SIZE, dpi=DPI)
        for c in CORNERS:
            curve = [(num(r["time_s"]), num(r["model_v"])) for r in sweeps
                     if r["corner"] == c and r["kind"] == kind and num(r["model_v"]) is not None]
            if curve:
                ax.plot([p[0] for p in curve], [p[1] for p in curve], "-", color=COLOURS[c],
                        lw=1.2, label=c + " model")
            for r in points:
                if r["corner"] != c or not r["kind"].startswith(kind) or num(r["transistor_v"]) is None:
                    continue
                marker = "s" if r["kind"] == "fall_to_0.25V" else "o"
                ax.plot(num(r["time_s"]), num(r["transistor_v"]), marker, mfc="none",
                        color=COLOURS[c], ms=6)
        if kind == "ramp":
            # Add every crossing's ramps beside the model's corners
            _, crossings = read("doc/crossings.csv")
            dots = [(RAMP_OF[r["figure"]], num(r["value"])) for r in crossings
                    if r["figure"] in RAMP_OF and num(r["value"]) is not None]
            ax.plot([p[0] for p in dots], [p[1] for p in dots], ".", color="0.6", ms=3,
                    label="60 crossings")
            for limit in (0.65, 1.02):
                ax.axhline(limit, color="0.5", ls="--", lw=0.8)
        else:
            ax.axhline(0.10, color="0.5", ls="--", lw=0.8)
            # Shade the fast falls, where the model reads high because it takes
            # bo at its DC level
            ax.axvspan(5e-7, 1e-4, color="0.92", zorder=0)
            ax.text(1.2e-6, 0.52, "model reads high here", fontsize=6, color="0.4")
        ax.set_xscale("log")
        ax.set_xlabel("%s time (s)" % ("ramp" if kind == "ramp" else "fall"))
        ax.set_ylabel(ylabel)
        ax.set_title(title, fontsize=9)
        ax.grid(True, which="both", lw=0.3)
        ax.legend(fontsize=6, ncol=2, loc="best")
        note = "lines: model; circles: transistors (extracted)"
        if kind == "ramp":
            note += "; dots: every crossing (make crossings, doc/crossings.csv)"
        if kind == "fall":
            note += "; squares: 25 ms fall to 0.25 V (brownout_slow)"
        footnote(fig, note + ". " + head)
        fig.tight_layout(rect=(0, 0.06, 1, 1))
        fig.savefig(out)
        print("wrote", out)


def corner_plots():
    head, rows = read("doc/release_corners.csv")
    mismatch_head, samples = read("doc/mismatch_tt.csv")
    fig, (ax, bx) = plt.subplots(1, 2, figsize=(SIZE[0], SIZE[1]), dpi=DPI,
                                 gridspec_kw={"width_ratios": [1.4, 1]})
    xs = range(len(rows))
    for key, marker, label in (("vrel_10us", "o", "10 us ramp"), ("vrel_1ms", "s", "1 ms ramp"),
                               ("vrel_25ms", "^", "25 ms ramp")):
        ax.plot(list(xs), [num(r[key]) for r in rows], marker, mfc="none", label=label)
    for limit in (0.65, 1.02):
        ax.axhline(limit, color="0.5", ls="--", lw=0.8)
    ax.set_xticks(list(xs))
    ax.set_xticklabels([r["corner"] for r in rows], fontsize=7, rotation=30)
    ax.set_ylabel("release threshold (V)")
    ax.set_title("Release at the seven corners", fontsize=9)
    ax.legend(fontsize=6)
    ax.grid(True, lw=0.3)
    values = [num(r["vrel"]) for r in samples if num(r["vrel"]) is not None]
    bx.hist(values, bins=20, color="0.6")
    bx.set_xlabel("release threshold (V)")
    bx.set_title("1 ms ramp, %d mismatch samples, tt" % len(values), fontsize=9)
    footnote(fig, head + " | " + mismatch_head)
    fig.tight_layout(rect=(0, 0.08, 1, 1))
    fig.savefig("doc/release_corners.png")
    print("wrote doc/release_corners.png")


def idle_plot():
    head, rows = read("doc/idle_vs_temp.csv")
    fig, ax = plt.subplots(figsize=SIZE, dpi=DPI)
    for c in CORNERS:
        for vdd, style in (("1.2", "o-"), ("1.32", "s--")):
            curve = sorted((num(r["temp_c"]), num(r["i_na"])) for r in rows
                           if r["corner"] == c and r["vdd"] == vdd and num(r["i_na"]) is not None)
            if curve:
                ax.plot([p[0] for p in curve], [p[1] for p in curve], style, color=COLOURS[c], ms=3,
                        lw=1, label="%s, %s V" % (c, vdd))
    ax.axhline(20, color="0.5", ls="--", lw=0.8)
    ax.axhline(200, color="0.5", ls=":", lw=0.8)
    ax.set_yscale("log")
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("idle current (nA)")
    ax.set_title("Steady-state current after release", fontsize=9)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=6, ncol=2)
    footnote(fig, "dashed: 20 nA limit (tt, 1.2 V, 27 C); dotted: 200 nA stretch (ff, 1.32 V, 70 C). " + head)
    fig.tight_layout(rect=(0, 0.06, 1, 1))
    fig.savefig("doc/idle_vs_temp.png")
    print("wrote doc/idle_vs_temp.png")


def crossing_plot():
    head, rows = read("doc/crossings.csv")
    marks = {"vrel_10us": "o", "vrel_25ms": "s", "rearm": "^", "rearm_1ms": "v", "rearm_25ms": "D"}
    rows = [r for r in rows if r["figure"] in marks and r["value"] != ""]
    groups = []
    for r in rows:
        key = (r["mos"], r["passives"], r["crossing"].split("_")[2])
        if key not in groups:
            groups.append(key)
    fig, ax = plt.subplots(figsize=(SIZE[0], SIZE[1] + 0.4), dpi=DPI)
    ax.axhspan(0.73, 0.94, color="0.92", zorder=0)
    for limit in (0.65, 1.02):
        ax.axhline(limit, color="tab:red", lw=0.8)

    # Plot each figure, hot crossings filled
    for figure, mark in marks.items():
        marked = [(groups.index((r["mos"], r["passives"], r["crossing"].split("_")[2])), float(r["value"]),
                   r["crossing"].split("_")[2]) for r in rows if r["figure"] == figure]
        for temp, fill in (("cold", "none"), ("hot", None)):
            xs = [p[0] for p in marked if p[2] == temp]
            ys = [p[1] for p in marked if p[2] == temp]
            ax.scatter(xs, ys, marker=mark, s=14, facecolors=fill, edgecolors="black",
                       c=None if fill else "black", linewidths=0.6,
                       label="%s, %s" % (figure, temp))
    ax.set_xticks(range(len(groups)))
    ax.set_xticklabels(["%s %s %s" % g for g in groups], rotation=90, fontsize=5)
    ax.set_ylabel("release threshold (V)")
    ax.set_title("Release at every crossing (band: 0.73 to 0.94 V target)", fontsize=9)
    ax.legend(fontsize=5, ncol=5, loc="upper center")
    fig.subplots_adjust(bottom=0.32)
    footnote(fig, head)
    fig.savefig("doc/crossings.png")
    print("wrote doc/crossings.png")


if __name__ == "__main__":
    PLOTS = {"model": model_plots, "corners": corner_plots, "idle": idle_plot,
             "crossings": crossing_plot}
    parser = argparse.ArgumentParser(
        description="Draw the datasheet's plots from the CSV files under doc/, each with the "
                    "CSV's first line, which names the run, as its footnote.")
    parser.add_argument("plot", choices=PLOTS,
                        help="model: release_vs_ramp.png and brownout_vs_fall.png; "
                             "corners: release_corners.png; idle: idle_vs_temp.png; "
                             "crossings: crossings.png")
    PLOTS[parser.parse_args().plot]()
