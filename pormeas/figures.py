"""Bench figures."""
import numpy as np

RELEASE_FLOOR_V = 0.4     # the release figure starts where VDD first reaches this
RELEASED_SHARE = 0.9      # released at a fall's start: por_out_b >= 0.9 VDD
RATIO_TAIL_S = 200e-9     # the ratio window runs to 200 ns after a disturbance
VALID_SHARE = 0.2         # a valid reset holds por_out_b below 0.2 VDD


class WindowError(Exception):
    """The waveform does not cover a window of the schedule."""


def clip(t, ys, t0, t1):
    """t and each y on [t0, t1], with interpolated ends."""
    if t0 < t[0] - 1e-15 or t1 > t[-1] * (1 + 1e-12) + 1e-15 or t1 < t0:
        raise WindowError("window %.6g..%.6g s not covered by time %.6g..%.6g s"
                          % (t0, t1, t[0], t[-1]))
    t1 = min(t1, t[-1])
    inside = (t > t0) & (t < t1)
    tc = np.concatenate(([t0], t[inside], [t1]))
    out = [tc]
    for y in ys:
        out.append(np.concatenate(([np.interp(t0, t, y)], y[inside], [np.interp(t1, t, y)])))
    return out


def _rising(g):
    """Indices i with g[i] < 0 <= g[i+1]."""
    return np.nonzero((g[:-1] < 0) & (g[1:] >= 0))[0]


def _falling(g):
    """Indices i with g[i] >= 0 > g[i+1]."""
    return np.nonzero((g[:-1] >= 0) & (g[1:] < 0))[0]


def _at_crossing(i, g, v):
    """v where g crosses zero between samples i and i+1."""
    frac = -g[i] / (g[i + 1] - g[i])
    return v[i] + frac * (v[i + 1] - v[i])


def release(t, vdd, out, t0, t1):
    """Release threshold in a rising window, as (value, reasserts, reason)."""
    tc, vc, oc = clip(t, [vdd, out], t0, t1)
    g = oc - vc / 2
    if vc[0] >= RELEASE_FLOOR_V:
        if g[0] >= 0:
            return float(vc[0]), 0, "never asserted: released at the window's start"
    else:
        up = np.nonzero((vc[:-1] < RELEASE_FLOOR_V) & (vc[1:] >= RELEASE_FLOOR_V))[0]
        if len(up) == 0:
            return None, 0, "VDD never reaches %.2f V in the window" % RELEASE_FLOOR_V
        i = up[0]
        frac = (RELEASE_FLOOR_V - vc[i]) / (vc[i + 1] - vc[i])
        g_floor = g[i] + frac * (g[i + 1] - g[i])
        if g_floor >= 0:
            return RELEASE_FLOOR_V, 0, "never asserted: released when VDD reached %.2f V" % RELEASE_FLOOR_V
        # Keep the part from the floor crossing on
        g = np.concatenate(([g_floor], g[i + 1:]))
        vc = np.concatenate(([RELEASE_FLOOR_V], vc[i + 1:]))
    rises = _rising(g)
    if len(rises) == 0:
        return None, 0, "por_out_b never rises through VDD/2"
    first = rises[0]
    value = float(_at_crossing(first, g, vc))
    falls = _falling(g[first + 1:])
    if len(falls):
        return None, int(len(falls)), "por_out_b falls back below VDD/2 after rising"
    return value, 0, "released"


def valid_from(t, vdd, out, t0, t1):
    """Lowest VDD from which por_out_b stays below 0.2 VDD until release."""
    t_release = crossing_t(t, vdd, out, t0, t1)
    if t_release is None:
        return None
    tc, vc, oc = clip(t, [vdd, out], t0, t_release)
    g = oc - VALID_SHARE * vc

    # Step back over the release edge
    k = len(g) - 1
    while k >= 0 and g[k] >= 0:
        k -= 1
    if k < 0:
        return None

    # Step back over the valid stretch
    j = k
    while j >= 0 and g[j] < 0:
        j -= 1
    if j < 0:
        return float(vc[0])
    return float(_at_crossing(j, g, vc))


def assertion(t, vdd, out, t_fall, t_recover):
    """Assertion level of a fall, as (value, reason)."""
    tc, vc, oc = clip(t, [vdd, out], t_fall, t_recover)
    if oc[0] < RELEASED_SHARE * vc[0]:
        return None, "not released when the fall starts (por_out_b %.3f V, VDD %.3f V)" % (oc[0], vc[0])
    g = oc - vc / 2
    falls = _falling(g)
    if len(falls) == 0:
        return None, "por_out_b never falls below VDD/2 during the fall and hold"
    first = falls[0]
    value = float(_at_crossing(first, g, vc))
    if len(_rising(g[first + 1:])):
        return None, "por_out_b rises again before the recovery starts"
    return value, "asserted"


def min_ratio(t, vdd, out, t0, t1):
    """Lowest por_out_b / VDD from t0 to 200 ns after t1."""
    tc, vc, oc = clip(t, [vdd, out], t0, t1 + RATIO_TAIL_S)
    if np.any(vc <= 0):
        raise WindowError("VDD not positive in the ratio window")
    return float(np.min(oc / vc))


def crossing_v(t, vdd, sig, level, t0, t1, rising=True):
    """VDD where sig first crosses level."""
    tc, vc, sc = clip(t, [vdd, sig], t0, t1)
    g = sc - level
    idx = _rising(g) if rising else _falling(g)
    if len(idx) == 0:
        return None
    return float(_at_crossing(idx[0], g, vc))


def crossing_t(t, vdd, out, t0, t1):
    """Time of the release crossing."""
    tc, vc, oc = clip(t, [vdd, out], t0, t1)
    g = oc - vc / 2
    ok = vc >= RELEASE_FLOOR_V
    rises = [i for i in _rising(g) if ok[i + 1]]
    if not rises:
        return None
    return float(_at_crossing(rises[0], g, tc))


def mean_current(t, i, t0, t1):
    """Mean of i by the trapezoid rule."""
    tc, ic = clip(t, [i], t0, t1)
    return float(np.trapezoid(ic, tc) / (t1 - t0)) if hasattr(np, "trapezoid") \
        else float(np.trapz(ic, tc) / (t1 - t0))


def _first_time(t, g, rising=True, after=None):
    """Time of the first zero crossing of g after `after`."""
    idx = _rising(g) if rising else _falling(g)
    for i in idx:
        tx = float(_at_crossing(i, g, t))
        if after is None or tx >= after:
            return tx
    return None


RESOLVED_STEP_S = 2e-9   # a step this short always resolves a crossing
RESOLVED_SHARE = 0.25    # else at most this share of the interval read


def _resolved(tc, t_a, t_b):
    """Whether both crossings lie in short simulator steps.

    The integrator can step over a whole trip in one step of tens of ns, and
    a crossing read inside such a step is an interpolation, not a figure.
    """
    limit = max(RESOLVED_STEP_S, RESOLVED_SHARE * abs(t_b - t_a))
    for tx in (t_a, t_b):
        i = int(np.searchsorted(tc, tx))
        lo, hi = tc[max(i - 1, 0)], tc[min(i, len(tc) - 1)]
        if hi - lo > limit:
            return False
    return True


def _above_floor(tc, vc):
    """Time at which VDD first reaches the release floor."""
    up = np.nonzero(vc >= RELEASE_FLOOR_V)[0]
    return None if len(up) == 0 else tc[up[0]]


def edge_time(t, vdd, x, t0, t1):
    """10 % to 90 % rise time of x at its first reach of 0.9 VDD, in s."""
    tc, vc, xc = clip(t, [vdd, x], t0, t1)
    tf = _above_floor(tc, vc)
    if tf is None:
        return None
    t90 = _first_time(tc, xc - 0.9 * vc, after=tf)
    if t90 is None:
        return None
    g10 = xc - 0.1 * vc
    ups = [float(_at_crossing(i, g10, tc)) for i in _rising(g10)]
    ups = [u for u in ups if u <= t90]
    if not ups or not _resolved(tc, ups[-1], t90):
        return None
    return t90 - ups[-1]


def set_margin(t, vdd, pl3, pl4, pl5, t0, t1):
    """Latch set margin in V: pl4 when pl3 closes M2, less INV3's trip.

    INV3's trip is pl4 at the last fall of pl5 through VDD/2 before M2
    closes.
    """
    tc, vc, p3, p4, p5 = clip(t, [vdd, pl3, pl4, pl5], t0, t1)
    tf = _above_floor(tc, vc)
    if tf is None:
        return None
    tm = _first_time(tc, p3 - vc / 2, after=tf)
    if tm is None:
        return None
    g5 = p5 - vc / 2
    falls = [float(_at_crossing(i, g5, tc)) for i in _falling(g5)]
    falls = [f for f in falls if f <= tm]
    if not falls:
        return None
    ts = falls[-1]
    if not _resolved(tc, ts, tm):
        return None
    return float(np.interp(tm, tc, p4) - np.interp(ts, tc, p4))
