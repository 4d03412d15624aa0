"""The figures of "perrail_reset specification", section 4.

Every function takes the sampled waveforms (time t, VDD at the block's pin,
por_out_b) and a window [t0, t1] given by the bench's schedule. Crossings are
interpolated linearly between time points. A figure with no value is None,
with the reason beside it.
"""
import numpy as np

RELEASE_FLOOR_V = 0.4     # the release figure starts where VDD first reaches this
RELEASED_SHARE = 0.9      # released at a fall's start: por_out_b >= 0.9 VDD
RATIO_TAIL_S = 200e-9     # the ratio window runs to 200 ns after a disturbance


class WindowError(Exception):
    """The waveform does not cover a window of the schedule."""


def clip(t, ys, t0, t1):
    """Samples of t and each y in ys on [t0, t1], with interpolated ends."""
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
    """Indices i where g crosses from below zero (g[i] < 0) to g[i+1] >= 0."""
    return np.nonzero((g[:-1] < 0) & (g[1:] >= 0))[0]


def _falling(g):
    """Indices i where g crosses from g[i] >= 0 to below zero (g[i+1] < 0)."""
    return np.nonzero((g[:-1] >= 0) & (g[1:] < 0))[0]


def _at_crossing(i, g, v):
    """v interpolated where g crosses zero between samples i and i+1."""
    frac = -g[i] / (g[i + 1] - g[i])
    return v[i] + frac * (v[i + 1] - v[i])


def release(t, vdd, out, t0, t1):
    """Release threshold in the rising window [t0, t1].

    Returns (value, reasserts, reason). value is the VDD at which por_out_b
    first rises through VDD/2 with VDD at or above 0.4 V. If por_out_b is
    already at or above VDD/2 where VDD first reaches 0.4 V (or at t0, if VDD
    is higher there), reset was never asserted and the value is that VDD. If
    it never rises, or falls back below VDD/2 after rising, value is None;
    reasserts counts those falls.
    """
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
        # from the floor crossing on; sample i+1 is the first at or above it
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


def assertion(t, vdd, out, t_fall, t_recover):
    """Assertion level of a fall that starts at t_fall; recovery starts at t_recover.

    The block must be released (por_out_b >= 0.9 VDD) at t_fall. The value is
    the VDD at the first time in [t_fall, t_recover] that por_out_b falls below
    VDD/2, provided it stays below VDD/2 until t_recover. Returns (value, reason).
    """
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
    """VDD where sig first crosses level in [t0, t1] (diagnostics); None if never."""
    tc, vc, sc = clip(t, [vdd, sig], t0, t1)
    g = sc - level
    idx = _rising(g) if rising else _falling(g)
    if len(idx) == 0:
        return None
    return float(_at_crossing(idx[0], g, vc))


def crossing_t(t, vdd, out, t0, t1):
    """Time of the release crossing in [t0, t1] (for windows that start after it)."""
    tc, vc, oc = clip(t, [vdd, out], t0, t1)
    g = oc - vc / 2
    ok = vc >= RELEASE_FLOOR_V
    rises = [i for i in _rising(g) if ok[i + 1]]
    if not rises:
        return None
    return float(_at_crossing(rises[0], g, tc))


def mean_current(t, i, t0, t1):
    """Mean of i over [t0, t1] by the trapezoid rule."""
    tc, ic = clip(t, [i], t0, t1)
    return float(np.trapezoid(ic, tc) / (t1 - t0)) if hasattr(np, "trapezoid") \
        else float(np.trapz(ic, tc) / (t1 - t0))


def _first_time(t, g, rising=True, after=None):
    """Time of the first crossing of g through zero (after `after`); None if never."""
    idx = _rising(g) if rising else _falling(g)
    for i in idx:
        tx = float(_at_crossing(i, g, t))
        if after is None or tx >= after:
            return tx
    return None


RESOLVED_STEP_S = 2e-9   # a step this short always resolves a diagnostic's crossing
RESOLVED_SHARE = 0.25    # else the step must be at most this share of the interval read


def _resolved(tc, t_a, t_b):
    """True if the crossings at t_a and t_b each lie in a simulator step of at
    most RESOLVED_STEP_S or RESOLVED_SHARE of the interval between them.

    The integrator can step over a whole trip in one step of tens of ns
    (design notes); a crossing read inside such a step is an interpolation,
    not a figure."""
    limit = max(RESOLVED_STEP_S, RESOLVED_SHARE * abs(t_b - t_a))
    for tx in (t_a, t_b):
        i = int(np.searchsorted(tc, tx))
        lo, hi = tc[max(i - 1, 0)], tc[min(i, len(tc) - 1)]
        if hi - lo > limit:
            return False
    return True


def _above_floor(tc, vc):
    """Start of the part of a rising window where VDD has reached RELEASE_FLOOR_V."""
    up = np.nonzero(vc >= RELEASE_FLOOR_V)[0]
    return None if len(up) == 0 else tc[up[0]]


def edge_time(t, vdd, x, t0, t1):
    """Diagnostic: the 10 % to 90 % rise of x (fractions of VDD) at its first
    reach of 90 % of VDD in [t0, t1] with VDD at or above 0.4 V, in s: from the
    last rise through 10 % before that (design review R13). None if x never
    reaches 90 % of VDD there, or if a crossing is not resolved (_resolved)."""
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
    """Diagnostic: the latch's set margin in [t0, t1], in V (design review R12, R23).

    M2 closes where pl3 first rises through VDD/2 with VDD at or above 0.4 V.
    INV3's trip is read where it switched before that: pl4 at the last fall
    of pl5 through VDD/2. The margin is pl4 when M2 closes, less the trip.
    None if either crossing is missing or not resolved (_resolved)."""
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
