"""Bench post-processing."""
import argparse
import os
import sys

import numpy as np

from . import figures
from .rawfile import RawError, read_one
from .schedules import BENCHES, DROOP_WINDOW, IDLE_AFTER_RELEASE, IDLE_WINDOW

SCHEDULE_TOL_V = 0.010   # v(vdd) against the PWL: 10 ohm drop and edges
BO_SENSE_V = 0.35        # about Vtn of M7 and M8


class MeasureError(Exception):
    """The run cannot give figures."""


def load(run, folder, vdd):
    path = os.path.join(folder, run.raw)
    w = read_one(path, run.vectors)
    t = w["time"]
    if t[-1] < run.stop * (1 - 1e-9):
        raise MeasureError("%s: time axis ends at %.6g s, before the scheduled stop %.6g s"
                           % (run.raw, t[-1], run.stop))
    check_schedule(run, w, vdd)
    return w


def check_schedule(run, w, vdd):
    """Check v(vdd) against the PWL at every breakpoint."""
    t, v = w["time"], w["v(vdd)"]
    for tk, vk in run.points(vdd)[1:]:
        got = float(np.interp(tk, t, v))
        if abs(got - vk) > SCHEDULE_TOL_V:
            raise MeasureError("%s: v(vdd) = %.4f V at %.6g s, schedule says %.4f V: deck and "
                               "pormeas.schedules disagree" % (run.raw, got, tk, vk))


def _say(name, value, unit_scale=1.0, fmt="%.4f"):
    print(("%s = " + fmt) % (name, value * unit_scale))


def _release(w, t0, t1):
    return figures.release(w["time"], w["v(vdd)"], w["v(por_out_b)"], t0, t1)


def fall_figures(run, w, suffix):
    """Figures of a fall run."""
    out = {}
    t_fall, t_rec = run.edge(3), run.edge(5)
    t_end = run.stop
    t, vdd, por = w["time"], w["v(vdd)"], w["v(por_out_b)"]
    up, _, why = _release(w, run.edge(1), t_fall)
    out["vrel_up" + suffix] = (up, why)
    a, why = figures.assertion(t, vdd, por, t_fall, t_rec)
    out["assert" + suffix] = (a, why)
    r, n, why = _release(w, t_rec, t_end)
    out["rearm" + suffix] = (r, why)
    out["reasserts" + suffix] = (n, "")
    out["cap_vdd" + suffix] = (float(np.interp(t_fall, t, w["v(xdut.cap_vdd)"])), "")
    out["bo_level" + suffix] = (figures.crossing_v(t, vdd, w["v(xdut.bo)"], BO_SENSE_V, t_fall, t_rec),
                                "bo never rises through %.2f V" % BO_SENSE_V)
    out["bo_off" + suffix] = (figures.crossing_v(t, vdd, w["v(xdut.bo)"], BO_SENSE_V, t_rec, t_end,
                                            rising=False), "bo does not fall through %.2f V" % BO_SENSE_V)
    return out


def figures_of(bench, waves, runs):
    """Figures of a bench, as name to (value or None, reason)."""
    result = {}
    if bench == "ramps":
        for key in ("10us", "25ms"):
            v, n, why = _release(waves[key], runs[key].edge(1), runs[key].stop)
            result["vrel_" + key] = (v, why)
            result["reasserts_" + key] = (n, "")
            w = waves[key]
            result["vvalid_" + key] = (figures.valid_from(w["time"], w["v(vdd)"], w["v(por_out_b)"],
                                                runs[key].edge(1), runs[key].stop),
                                  "no release, or por_out_b never below 0.2 VDD before it")
        a, b = result["vrel_10us"][0], result["vrel_25ms"][0]
        result["shift_mv"] = (abs(b - a) * 1e3 if a is not None and b is not None else None,
                         "a release threshold has no value")
    elif bench == "ramp_1ms":
        w, t0, t1 = waves["1ms"], runs["1ms"].edge(1), runs["1ms"].stop
        v, n, why = _release(w, t0, t1)
        result["vrel"] = (v, why)
        result["reasserts"] = (n, "")
        edge = figures.edge_time(w["time"], w["v(vdd)"], w["v(xdut.det_out)"], t0, t1)
        result["edge_ns"] = (None if edge is None else edge * 1e9,
                        "det_out never rises from 10 % to 90 % of VDD, or a simulator "
                        "step too long to resolve it spans a crossing")
        m = figures.set_margin(w["time"], w["v(vdd)"], w["v(xdut.xlat.pl3)"], w["v(xdut.xlat.pl4)"],
                          w["v(xdut.xlat.pl5)"], t0, t1)
        result["set_margin_mv"] = (None if m is None else m * 1e3,
                              "pl5 never falls or pl3 never rises through VDD/2, or a "
                              "simulator step too long to resolve it spans a crossing")
    elif bench == "brownout":
        for key in ("1us", "1ms"):
            result.update(fall_figures(runs[key], waves[key], "_" + key))
    elif bench == "recovery_slow":
        for key in ("1ms", "25ms"):
            result.update(fall_figures(runs[key], waves[key], "_" + key))
        counts = [result.pop("reasserts_" + key)[0] for key in ("1ms", "25ms")]
        result["reasserts"] = (sum(counts), "")
    elif bench in ("brownout_slow", "stress", "early_brownout"):
        (key,) = runs
        result.update(fall_figures(runs[key], waves[key], ""))
    elif bench in ("droop", "ripple"):
        run, w = runs[bench], waves[bench]
        t0, t1 = DROOP_WINDOW if bench == "droop" else run.ripple
        result["min_ratio"] = (figures.min_ratio(w["time"], w["v(vdd)"], w["v(por_out_b)"], t0, t1), "")
        result["cap_vdd"] = (float(np.interp(t0, w["time"], w["v(xdut.cap_vdd)"])), "")
        result["bo_max"] = (float(np.max(figures.clip(w["time"], [w["v(xdut.bo)"]], t0,
                                            t1 + figures.RATIO_TAIL_S)[1])), "")
    elif bench == "idle":
        w, ramp0 = waves["idle"], runs["idle"].edge(1)
        t0, t1 = IDLE_WINDOW
        v, n, why = _release(w, ramp0, t1)
        tr = figures.crossing_t(w["time"], w["v(vdd)"], w["v(por_out_b)"], ramp0, t1)
        if v is None or tr is None:
            result["i_na"] = (None, "not released and held released: " + why)
        elif tr + IDLE_AFTER_RELEASE > t0:
            raise MeasureError("release at %.6g s is less than 4 ms before the idle window" % tr)
        else:
            result["i_na"] = (-figures.mean_current(w["time"], w["i(vs)"], t0, t1) * 1e9, "")
        result["vrel"] = (v, why)
    else:
        raise MeasureError("unknown bench %s" % bench)
    return result


UNITS = {"shift_mv": "%.2f", "i_na": "%.3f", "min_ratio": "%.4f", "edge_ns": "%.2f",
         "set_margin_mv": "%.1f"}


def _fmt(name):
    return "%d" if name.startswith("reasserts") else UNITS.get(name, "%.4f")


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Print the figures of one bench from the raw files of its run. A raw file "
                    "that is cut short, lacks a vector, holds a NaN or more than one plot, or "
                    "leaves the schedule uncovered exits 2 with no figure printed.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, default=None,
                        help="the corner's supply (default $SIGNOFF_VDD)")
    args = parser.parse_args(argv)
    vdd = args.vdd
    if vdd is None:
        if "SIGNOFF_VDD" not in os.environ:
            print("error: no --vdd and no SIGNOFF_VDD", file=sys.stderr)
            return 2
        vdd = float(os.environ["SIGNOFF_VDD"])
    runs = BENCHES[args.bench]
    try:
        waves = {key: load(run, args.dir, vdd) for key, run in runs.items()}
        found = figures_of(args.bench, waves, runs)
    except (RawError, MeasureError, figures.WindowError) as exc:
        print("error: %s: %s; no figure printed" % (args.bench, exc), file=sys.stderr)
        return 2
    for name, (value, why) in found.items():
        if value is None:
            print("%s: no value (%s)" % (name, why))
        else:
            _say(name, value, fmt=_fmt(name))
    return 0


if __name__ == "__main__":
    sys.exit(main())
