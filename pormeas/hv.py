"""Figures of the second rail's benches."""
import argparse
import os
import sys

import numpy as np

from . import devices, figures
from .rawfile import RawError, read_plots

US, MS, NS = 1e-6, 1e-3, 1e-9
RAILS = (1.8, 2.5, 3.0, 3.3)       # rail of each code, sel1 sel0 = 0 0 to 1 1
NOMINAL = 3.3                       # the corners' vdd2 is given for this rail
SCHEDULE_TOL_V = 0.015              # a pin against its PWL: 10 ohm drop and edges
FLOOR_V = 0.4                       # a release is read once vdd2 has reached this
ABSENT_V = 0.5                      # vdd2 counts as absent below this
LOW_SHARE = 0.1                     # por2_out_b below this share of vdd is asserted
FOLLOW_SHARE = 0.5                  # an edge of por_in_b or por2_out_b: half of vdd
BASIC = ["v(vdd)", "v(vdd2)", "v(por2_out_b)"]


class MeasureError(Exception):
    """The run cannot give figures."""


def rail(code, vdd2):
    """The code's rail at the corner: vdd2 x rail / 3.3 V."""
    return vdd2 * RAILS[code] / NOMINAL


class Run:
    """One transient: PWL breakpoints of vdd and vdd2 and the vectors read.

    A level is a number, "vdd" (the corner's), "top" (the code's rail at the
    corner) or a number times the code's nominal rail, given as ("rail", k).
    """

    def __init__(self, raw, code, vdd_points, vdd2_points, extra=()):
        self.raw, self.code = raw, code
        self.vdd_points, self.vdd2_points = vdd_points, vdd2_points
        self.vectors = BASIC + list(extra)
        self.stop = max(vdd_points[-1][0], vdd2_points[-1][0])

    def level(self, value, vdd, vdd2):
        if value == "vdd":
            return vdd
        if value == "top":
            return rail(self.code, vdd2)
        if isinstance(value, tuple):
            return value[1] * RAILS[self.code]
        return float(value)

    def points(self, which, vdd, vdd2):
        source = self.vdd_points if which == "vdd" else self.vdd2_points
        return [(t, self.level(v, vdd, vdd2)) for t, v in source]


def _ramp2(t_start, t_ramp, t_hold):
    """vdd2 from 0 V at t_start to the top in t_ramp, then held."""
    return [(0, 0), (t_start, 0), (t_start + t_ramp, "top"), (t_start + t_ramp + t_hold, "top")]


VDD_FIRST = [(0, 0), (1 * US, 0), (11 * US, "vdd")]
T2 = 21 * US                        # vdd2 starts here when vdd is up first


def _vdd_held(stop):
    return VDD_FIRST + [(stop, "vdd")]


def _fall2(t_fall, bottom, t_bottom, t_recover=10 * US, t_end=20 * US, t_hold=2 * MS):
    """Ramp, hold, fall, hold at the bottom, recovery, end hold."""
    t = [T2, T2 + 10 * US]
    t.append(t[-1] + t_hold)
    t.append(t[-1] + t_fall)
    t.append(t[-1] + t_bottom)
    levels = [0, "top", "top", bottom, bottom]
    if t_recover:
        t += [t[-1] + t_recover, t[-1] + t_recover + t_end]
        levels += ["top", "top"]
    return [(0, 0)] + list(zip(t, levels))


def _ramps():
    runs = {}
    for code in range(4):
        runs["10us_c%d" % code] = ("ramps_hv_10us_c%d.raw" % code, code, 10 * US, 20 * US)
        runs["25ms_c%d" % code] = ("ramps_hv_25ms_c%d.raw" % code, code, 25 * MS, 1 * MS)
    out = {}
    for key, (raw, code, t_ramp, t_hold) in runs.items():
        v2 = _ramp2(T2, t_ramp, t_hold)
        out[key] = Run(raw, code, _vdd_held(v2[-1][0]), v2)
    return out


def _droop():
    t = [T2, T2 + 10 * US, 10.031 * MS, 10.041 * MS, 11.041 * MS]
    v2 = [(0, 0)] + list(zip(t, [0, ("rail", 1.1), ("rail", 1.1), ("rail", 0.9), ("rail", 0.9)]))
    for dt, k in ((2 * NS, 0.73), (20 * NS, 0.73), (2 * NS, 0.9), (300 * NS, 0.9)):
        v2.append((v2[-1][0] + dt, ("rail", k)))
    return Run("droop_hv.raw", 3, _vdd_held(v2[-1][0]), v2, ["v(xdut.bo)", "v(xdut.cap_vdd)"])


def _order():
    """vdd2 first, then vdd; vdd falls and recovers; then vdd2 falls and recovers."""
    t = [101 * US, 111 * US, 611 * US, 612 * US, 622 * US, 632 * US, 703 * US]
    vdd = [(0, 0)] + list(zip(t, [0, "vdd", "vdd", 0.1, 0.1, "vdd", "vdd"]))
    t = [1 * US, 11 * US, 662 * US, 663 * US, 673 * US, 683 * US, 703 * US]
    v2 = [(0, 0)] + list(zip(t, [0, "top", "top", 0.1, 0.1, "top", "top"]))
    return Run("order_hv.raw", 3, vdd, v2, ["v(por_in_b)"])


T_DROOP = 11.041 * MS

BENCHES = {
    "ramps_hv": _ramps(),
    "ramp_100us_hv": {"100us": Run("ramp_100us_hv.raw", 3, _vdd_held(T2 + 120 * US),
                                   _ramp2(T2, 100 * US, 20 * US))},
    "brownout_hv": {
        "1us": Run("brownout_hv_1us.raw", 3, _vdd_held(_fall2(1 * US, 0.1, 10 * US)[-1][0]),
                   _fall2(1 * US, 0.1, 10 * US), ["v(xdut.bo)", "v(xdut.cap_vdd)"]),
        "1ms": Run("brownout_hv_1ms.raw", 3, _vdd_held(_fall2(1 * MS, 0.1, 10 * US)[-1][0]),
                   _fall2(1 * MS, 0.1, 10 * US), ["v(xdut.bo)", "v(xdut.cap_vdd)"]),
    },
    "absent_hv": {
        "held": Run("absent_hv_held.raw", 3, _vdd_held(111 * US), [(0, 0), (111 * US, 0)]),
        "fall": Run("absent_hv_fall.raw", 3, _vdd_held(_fall2(25 * MS, 0, 200 * US, None)[-1][0]),
                    _fall2(25 * MS, 0, 200 * US, None)),
        "slow": Run("absent_hv_slow.raw", 3, _vdd_held(_fall2(25 * MS, 0.4, 1 * MS)[-1][0]),
                    _fall2(25 * MS, 0.4, 1 * MS), ["v(xdut.bo)"]),
    },
    "order_hv": {"order": _order()},
    "idle_hv": {"idle": Run("idle_hv.raw", 3, _vdd_held(5.031 * MS), _ramp2(T2, 10 * US, 5 * MS),
                            ["i(vs)", "i(vs2)"])},
    "droop_hv": {"droop": _droop()},
}

IDLE_WINDOW = (4.031 * MS, 5.031 * MS)


def check_schedule(run, w, vdd, vdd2):
    """Each pin against its PWL at every breakpoint."""
    t = w["time"]
    for which in ("vdd", "vdd2"):
        for tk, vk in run.points(which, vdd, vdd2)[1:]:
            if tk > t[-1]:
                continue
            got = float(np.interp(tk, t, w["v(%s)" % which]))
            if abs(got - vk) > SCHEDULE_TOL_V:
                raise MeasureError("%s: v(%s) = %.4f V at %.6g s, schedule says %.4f V: deck and "
                                   "pormeas.hv disagree" % (run.raw, which, got, tk, vk))


def load(run, folder, vdd, vdd2):
    path = os.path.join(folder, run.raw)
    plots = read_plots(path)
    if len(plots) != 1:
        raise RawError("%s: %d plots, expected 1" % (path, len(plots)))
    plot = plots[0]
    for name in ["time"] + run.vectors:
        if name not in plot:
            raise RawError("%s: vector %s missing" % (path, name))
    for name, vector in plot.items():
        if not np.all(np.isfinite(vector)):
            raise RawError("%s: vector %s holds a NaN or an infinity" % (path, name))
    t = plot["time"]
    if len(t) < 2 or np.any(np.diff(t) < 0):
        raise RawError("%s: time axis too short or going backwards" % path)
    if t[-1] < run.stop * (1 - 1e-9):
        raise MeasureError("%s: time axis ends at %.6g s, before the scheduled stop %.6g s"
                           % (run.raw, t[-1], run.stop))
    check_schedule(run, plot, vdd, vdd2)
    return plot


def release(t, vdd, vdd2, out, t0, t1):
    """vdd2 where por2_out_b first rises through vdd/2, as (value, reasserts, reason)."""
    tc, v1, v2, oc = figures.clip(t, [vdd, vdd2, out], t0, t1)
    g = oc - v1 / 2
    ok = v2 >= FLOOR_V
    if not np.any(ok):
        return None, 0, "vdd2 never reaches %.2f V in the window" % FLOOR_V
    first_ok = int(np.argmax(ok))
    if g[first_ok] >= 0:
        return None, 0, "por2_out_b already released when vdd2 reached %.2f V" % FLOOR_V
    rises = [i for i in figures._rising(g) if i >= first_ok]
    if not rises:
        return None, 0, "por2_out_b never rises through vdd/2"
    i = rises[0]
    value = float(figures._at_crossing(i, g, v2))
    falls = figures._falling(g[i + 1:])
    if len(falls):
        return None, int(len(falls)), "por2_out_b falls back below vdd/2 after rising"
    return value, 0, "released"


def assertion(t, vdd, vdd2, out, t0, t1):
    """vdd2 where por2_out_b first falls through vdd/2, as (value, reason)."""
    tc, v1, v2, oc = figures.clip(t, [vdd, vdd2, out], t0, t1)
    g = oc - v1 / 2
    if g[0] < 0:
        return None, "not released when the fall starts"
    falls = figures._falling(g)
    if len(falls) == 0:
        return None, "por2_out_b never falls below vdd/2"
    i = falls[0]
    if len(figures._rising(g[i + 1:])):
        return None, "por2_out_b rises again before the recovery"
    return float(figures._at_crossing(i, g, v2)), "asserted"


def absent_time(t, vdd, vdd2, out, t0, t1):
    """Time from vdd2 falling under 0.5 V to por2_out_b under 0.1 vdd, in s."""
    tc, v1, v2, oc = figures.clip(t, [vdd, vdd2, out], t0, t1)
    t_absent = figures._first_time(tc, v2 - ABSENT_V, rising=False)
    if t_absent is None:
        return None
    low = oc - LOW_SHARE * v1
    if low[0] < 0:
        return None
    t_low = figures._first_time(tc, low, rising=False)
    if t_low is None:
        return None
    return max(t_low - t_absent, 0.0)


def held_from(vdd, out):
    """Lowest vdd from which por2_out_b stays under 0.1 of vdd to the end."""
    bad = np.nonzero(out >= LOW_SHARE * vdd)[0]
    if len(bad) == 0:
        return float(vdd[0])
    k = bad[-1]
    if k == len(vdd) - 1:
        return None
    return float(np.max(vdd[:k + 2]))


def edge_delay(t, vdd, lead, follow, t0, t1, rising):
    """Delay of follow's first edge through vdd/2 after lead's, in s.

    A rising edge counts only once vdd has reached the release floor, because
    near 0 V every node of the vdd domain crosses vdd/2 by a few mV."""
    tc, v1, a, b = figures.clip(t, [vdd, lead, follow], t0, t1)
    after = None
    if rising:
        up = np.nonzero(v1 >= FLOOR_V)[0]
        if len(up) == 0:
            return None
        after = tc[up[0]]
    ta = figures._first_time(tc, a - FOLLOW_SHARE * v1, rising=rising, after=after)
    if ta is None:
        return None
    tb = figures._first_time(tc, b - FOLLOW_SHARE * v1, rising=rising, after=after)
    if tb is None:
        return None
    return tb - ta


def device_figures(folder, plots):
    """lv_max_v and hv_max_v over every run of a bench, for the block under test."""
    subckts, top = [], []
    text = ""
    for name in ("cells.spice", "run.sp"):
        path = os.path.join(folder, name)
        try:
            with open(path) as fh:
                text += fh.read() + "\n"
        except OSError as exc:
            raise MeasureError("cannot read %s: %s" % (path, exc))
    subckts, top = devices.parse(text)
    dut = [words for words in top if words[0] == "xdut"]
    if len(dut) != 1:
        raise MeasureError("the deck has %d instances named xdut" % len(dut))
    found = devices.devices(subckts, dut)
    for family in devices.FAMILIES:
        if not any(f == family for f, _, _ in found):
            raise MeasureError("no %s device under xdut" % family)
    worst = {}
    for plot in plots:
        for family, (volts, path) in devices.max_across(plot, found).items():
            if family not in worst or volts > worst[family][0]:
                worst[family] = (volts, path)
    for family in ("lv", "hv"):
        print("worst %s device: %s" % (family, worst[family][1]))
    return {"lv_max_v": (worst["lv"][0], ""), "hv_max_v": (worst["hv"][0], "")}


def figures_of(bench, waves, runs, vdd, vdd2):
    """Figures of a bench, as name to (value or None, reason)."""
    result = {}

    def pins(w):
        return w["time"], w["v(vdd)"], w["v(vdd2)"], w["v(por2_out_b)"]

    if bench == "ramps_hv":
        shifts = []
        for code in range(4):
            pair = []
            for ramp in ("10us", "25ms"):
                key = "%s_c%d" % (ramp, code)
                run, w = runs[key], waves[key]
                v, n, why = release(*pins(w), T2, run.stop)
                result["vrel_" + key] = (v, why)
                result["reasserts_" + key] = (n, "")
                pair.append(v)
            if None not in pair:
                shifts.append(abs(pair[1] - pair[0]) / RAILS[code] * 100)
        result["shift_pct"] = (max(shifts) if len(shifts) == 4 else None,
                               "a code's release has no value")
        ordered = [result["vrel_10us_c%d" % c][0] for c in range(4)]
        if None in ordered:
            result["codes_in_order"] = (None, "a code's release has no value")
        else:
            result["codes_in_order"] = (float(all(a < b for a, b in zip(ordered, ordered[1:]))), "")
    elif bench == "ramp_100us_hv":
        run, w = runs["100us"], waves["100us"]
        v, n, why = release(*pins(w), T2, run.stop)
        result["vrel"] = (v, why)
        result["reasserts"] = (n, "")
    elif bench == "brownout_hv":
        for key in ("1us", "1ms"):
            run, w = runs[key], waves[key]
            edges = [t for t, _ in run.vdd2_points]
            up, _, why = release(*pins(w), T2, edges[3])
            result["vrel_up_" + key] = (up, why)
            a, why = assertion(*pins(w), edges[3], edges[5])
            result["assert_" + key] = (a, why)
            r, n, why = release(*pins(w), edges[5], run.stop)
            result["rearm_" + key] = (r, why)
            result["reasserts_" + key] = (n, "")
            d = absent_time(*pins(w), edges[3], edges[5])
            result["absent_us_" + key] = (None if d is None else d / US,
                                          "por2_out_b never falls under 0.1 vdd")
            result["cap_vdd_" + key] = (float(np.interp(edges[3], w["time"], w["v(xdut.cap_vdd)"])), "")
    elif bench == "absent_hv":
        w = waves["held"]
        result["held_from_v"] = (held_from(w["v(vdd)"], w["v(por2_out_b)"]),
                                 "por2_out_b is not under 0.1 of vdd at the end")
        result["held_peak_v"] = (float(np.max(w["v(por2_out_b)"])), "")
        run, w = runs["fall"], waves["fall"]
        edges = [t for t, _ in run.vdd2_points]
        d = absent_time(*pins(w), edges[3], run.stop)
        result["absent_us"] = (None if d is None else d / US, "por2_out_b never falls under 0.1 vdd")
        run, w = runs["slow"], waves["slow"]
        edges = [t for t, _ in run.vdd2_points]
        d = absent_time(*pins(w), edges[3], edges[5])
        result["absent_us_slow"] = (None if d is None else d / US, "por2_out_b never falls under 0.1 vdd")
        r, n, why = release(*pins(w), edges[5], run.stop)
        result["rearm_slow"] = (r, why)
        result["reasserts_slow"] = (n, "")
        result["bo_held"] = (float(np.interp(edges[5], w["time"], w["v(xdut.bo)"])), "")
    elif bench == "order_hv":
        run, w = runs["order"], waves["order"]
        edges = [t for t, _ in run.vdd_points]
        t, v1, pin, out = w["time"], w["v(vdd)"], w["v(por_in_b)"], w["v(por2_out_b)"]
        d = edge_delay(t, v1, pin, out, edges[1], edges[3], rising=True)
        result["rel_after_por_us"] = (None if d is None else abs(d) / US,
                                      "por_in_b or por2_out_b never rises through vdd/2")
        fall = edge_delay(t, v1, pin, out, edges[3], edges[5], rising=False)
        rise = edge_delay(t, v1, pin, out, edges[5], run.stop, rising=True)
        if fall is None or rise is None:
            result["follows_por"] = (None, "an edge of por_in_b or por2_out_b is missing")
        else:
            result["follows_por"] = (max(abs(fall), abs(rise)) / US, "")
        t_event = run.vdd2_points[3][0]
        result["isolation_ratio"] = (figures.min_ratio(t, v1, pin, t_event, run.stop - figures.RATIO_TAIL_S), "")
        r, n, why = release(*pins(w), run.vdd2_points[5][0], run.stop)
        result["rearm"] = (r, why)
    elif bench == "idle_hv":
        run, w = runs["idle"], waves["idle"]
        t0, t1 = IDLE_WINDOW
        v, n, why = release(*pins(w), T2, t1)
        tr = figures._first_time(w["time"], w["v(por2_out_b)"] - w["v(vdd)"] / 2, after=T2)
        if v is None or tr is None:
            result["i2_na"] = result["i_na"] = (None, "not released and held released: " + why)
        elif tr + 4 * MS > t1:
            raise MeasureError("release at %.6g s is less than 4 ms before the idle window ends" % tr)
        else:
            result["i2_na"] = (-figures.mean_current(w["time"], w["i(vs2)"], t0, t1) * 1e9, "")
            result["i_na"] = (-figures.mean_current(w["time"], w["i(vs)"], t0, t1) * 1e9, "")
        result["vrel"] = (v, why)
    elif bench == "droop_hv":
        w = waves["droop"]
        result["min_ratio"] = (figures.min_ratio(w["time"], w["v(vdd)"], w["v(por2_out_b)"],
                                                 T_DROOP, T_DROOP + 24 * NS), "")
        result["cap_vdd"] = (float(np.interp(T_DROOP, w["time"], w["v(xdut.cap_vdd)"])), "")
        result["bo_max"] = (float(np.max(figures.clip(w["time"], [w["v(xdut.bo)"]], T_DROOP,
                                                      T_DROOP + 224 * NS)[1])), "")
    else:
        raise MeasureError("unknown bench %s" % bench)
    return result


FORMATS = {"i2_na": "%.3f", "i_na": "%.3f", "min_ratio": "%.4f", "shift_pct": "%.3f",
           "held_from_v": "%.4f", "held_peak_v": "%.4f", "codes_in_order": "%d",
           "isolation_ratio": "%.4f"}


def _fmt(name):
    if name.startswith("reasserts"):
        return "%d"
    if name.endswith("_us") or "_us_" in name or name in ("rel_after_por_us", "follows_por"):
        return "%.3f"
    return FORMATS.get(name, "%.4f")


def _env(name, given):
    if given is not None:
        return given
    key = "SIGNOFF_" + name.upper()
    if key not in os.environ:
        raise MeasureError("no --%s and no %s" % (name, key))
    return float(os.environ[key])


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Print the figures of one perrail_reset_hv bench from the raw files of its "
                    "run. A raw file that is cut short, lacks a vector, holds a NaN or more than "
                    "one plot, or leaves the schedule uncovered exits 2 with no figure printed.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=None, help="default $SIGNOFF_VDD")
    parser.add_argument("--vdd2", type=float, default=None, help="default $SIGNOFF_VDD2")
    parser.add_argument("--code", type=float, default=None,
                        help="the code of a one-code bench run with another code (default "
                             "$SIGNOFF_CODE if set; ramps_hv runs every code itself)")
    args = parser.parse_args(argv)
    runs = BENCHES[args.bench]
    code = args.code if args.code is not None else os.environ.get("SIGNOFF_CODE")
    if code is not None and args.bench != "ramps_hv":
        if float(code) not in (0, 1, 2, 3):
            print("error: code %s is not 0 to 3" % code, file=sys.stderr)
            return 2
        for run in runs.values():
            run.code = int(float(code))
    try:
        vdd, vdd2 = _env("vdd", args.vdd), _env("vdd2", args.vdd2)
        waves = {key: load(run, args.dir, vdd, vdd2) for key, run in runs.items()}
        found = figures_of(args.bench, waves, runs, vdd, vdd2)
        found.update(device_figures(args.dir, waves.values()))
    except (RawError, MeasureError, figures.WindowError, devices.NetlistError) as exc:
        print("error: %s: %s; no figure printed" % (args.bench, exc), file=sys.stderr)
        return 2
    for name, (value, why) in found.items():
        if value is None:
            print("%s: no value (%s)" % (name, why))
        else:
            print(("%s = " + _fmt(name)) % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
