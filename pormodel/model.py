"""Release and brown-out model."""
from dataclasses import dataclass, field

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq

V_LOW = 0.45     # V, below this the replica carries too little current to release


@dataclass
class Detector:
    vdd: np.ndarray          # V, VDD grid of the replica sweep       [characterise.replica]
    i_rep: np.ndarray        # A, I_R: MR and RR into det_en          [characterise.replica]
    vsg_mr: np.ndarray       # V, MR's Vsg at I_R                     [characterise.replica]
    d1_grid: np.ndarray      # V, forced d1 of the replica sweep      [characterise.replica]
    i1: np.ndarray           # A, M1's current [vdd, d1]              [characterise.replica]
    leg_i: np.ndarray        # A, current grid of the lower leg       [characterise.lower_leg]
    vgs_md: np.ndarray       # V, MD's gate voltage at leg_i          [characterise.lower_leg]
    r2: np.ndarray           # ohm, R2 at leg_i                       [characterise.lower_leg]
    trip_vdd: np.ndarray     # V, VDD grid of INV1's trip             [characterise.inv1_trip]
    trip: np.ndarray         # V, INV1's trip (o1 = VDD/2)            [characterise.inv1_trip]
    en_vdd: np.ndarray       # V, VDD grid of det_en's level          [characterise.det_en_level]
    en_i: np.ndarray         # A, current into det_en                 [characterise.det_en_level]
    en_v: np.ndarray         # V, det_en [vdd, i]                     [characterise.det_en_level]
    fold_vdd: np.ndarray = field(default_factory=lambda: np.array([0.0, 2.0]))
                             # V, VDD grid of the fold                [characterise.inv1_fold]
    fold: np.ndarray = field(default_factory=lambda: np.zeros(2))
                             # V, d1 past the trip for det_out        [characterise.inv1_fold]
    t_det: float = 0.0       # s, detector's lag on a 10 us ramp      [characterise.detection_delay]
    noise_d1: float = float("nan")   # V rms at d1                    [characterise.d1_noise]


def _bilinear(xs, ys, table, x, y):
    """table[x, y] on the grids xs, ys, linear in each, clamped at the edges."""
    x, y = np.broadcast_arrays(np.asarray(x, float), np.asarray(y, float))
    fx = np.clip(np.interp(x, xs, np.arange(len(xs))), 0, len(xs) - 1.000001)
    fy = np.clip(np.interp(y, ys, np.arange(len(ys))), 0, len(ys) - 1.000001)
    i, j = fx.astype(int), fy.astype(int)
    u, w = fx - i, fy - j
    return ((1 - u) * ((1 - w) * table[i, j] + w * table[i, j + 1])
            + u * ((1 - w) * table[i + 1, j] + w * table[i + 1, j + 1]))


# Release
#
# The replica's current flows into det_en, which INV10 holds a few mV (e)
# above ground. MR, RR, M1 and MP's gate therefore see V - e, so every table
# taken with det_en at 0 V is read at V - e (and M1's drain at d1 - e).

def det_en(detector, v, steps=4):
    """e(V) = V_en(V, I_R). I_R hardly moves with e, so a few passes settle it."""
    v = np.asarray(v, float)
    e = np.zeros_like(v)
    for _ in range(steps):
        i_r = np.interp(v - e, detector.vdd, detector.i_rep)
        e = _bilinear(detector.en_vdd, detector.en_i, detector.en_v, v, i_r)
    return e


def i_replica(detector, v):
    """I_R(V) = (V - e - Vsg_MR) / RR."""
    return np.interp(v - det_en(detector, v), detector.vdd, detector.i_rep)


def vsg_mr(detector, v):
    return np.interp(v - det_en(detector, v), detector.vdd, detector.vsg_mr)


def i_m1(detector, v, d):
    """I1(V, d1), M1's current with its drain at d1 (about I_R / 4)."""
    e = det_en(detector, v)
    return _bilinear(detector.vdd, detector.d1_grid, detector.i1, v - e, d - e)


def vgs_md(detector, i):
    return np.interp(i, detector.leg_i, detector.vgs_md)


def lower_leg(detector, i):
    """Vgs_MD(I) + I R2."""
    return vgs_md(detector, i) + i * np.interp(i, detector.leg_i, detector.r2)


def d1(detector, v, steps=40):
    """d1(V) = Vgs_MD(I1) + I1 R2, with I1 taken at d1 itself.

    Bisect on d1, since M1's current falls as d1 rises and the leg's voltage
    rises with its current."""
    v = np.asarray(v, float)
    lo = np.full_like(v, detector.d1_grid[0])
    hi = np.minimum(v, detector.d1_grid[-1])
    for _ in range(steps):
        mid = 0.5 * (lo + hi)
        above = lower_leg(detector, i_m1(detector, v, mid)) > mid
        lo = np.where(above, mid, lo)
        hi = np.where(above, hi, mid)
    return 0.5 * (lo + hi)


def vtrip1(detector, v):
    """Vtrip1(V) = Vgs_MN at MP's current with o1 = V/2, plus d1's further rise
    (the fold) before det_out rises and the keeper lets go."""
    v = v - det_en(detector, v)
    return np.interp(v, detector.trip_vdd, detector.trip) + np.interp(v, detector.fold_vdd, detector.fold)


def release_static(detector, v_max=1.32):
    """V0, the root of d1(V) = Vtrip1(V) on [V_LOW, v_max]; None if d1 never
    reaches the trip below v_max."""
    lo = max(V_LOW, detector.trip_vdd[0], detector.vdd[0])
    hi = min(v_max, detector.trip_vdd[-1], detector.vdd[-1])
    grid = np.linspace(lo, hi, 2000)
    g = d1(detector, grid) - vtrip1(detector, grid)
    up = np.nonzero((g[:-1] < 0) & (g[1:] >= 0))[0]
    if g[0] >= 0 or len(up) == 0:
        return None
    i = up[0]
    return brentq(lambda v: float(d1(detector, v) - vtrip1(detector, v)), grid[i], grid[i + 1], xtol=1e-6)


def release_threshold(detector, t_ramp, v_final, v0=None):
    """Vrel(tr) = V0 + t_det Vdd / tr, for a linear ramp from 0 V to v_final in t_ramp."""
    v0 = release_static(detector) if v0 is None else v0
    if v0 is None:
        return None
    return v0 + detector.t_det * v_final / t_ramp


def operating_point(detector, v):
    """The release's parts at V, with d1 as a divider and V0 in its ratio form:

    d1 = V R_low / (R_low + Rds1),  Rds1 = (V - d1) / I1,  R_low = d1 / I1
    V0 = e + Vsg_MR + (RR / R2) (Vtrip1 - Vgs_MD(I1)) / m,  m = I1 / I_R
    """
    e = float(det_en(detector, v))
    d = float(d1(detector, v))
    i1 = float(i_m1(detector, v, d))
    i_r = float(i_replica(detector, v))
    vsg = float(vsg_mr(detector, v))
    r2 = float(np.interp(i1, detector.leg_i, detector.r2))
    rr = (v - e - vsg) / i_r
    mirror = i1 / i_r
    trip = float(vtrip1(detector, v))
    vgs = float(vgs_md(detector, i1))
    fold = float(np.interp(v - e, detector.fold_vdd, detector.fold))
    return {"det_en": e, "fold": fold, "d1": d, "i1": i1, "i_rep": i_r, "vsg_mr": vsg,
            "rr": rr, "r2": r2, "mirror": mirror, "vgs_md": vgs, "vtrip1": trip,
            "rds1": (v - d) / i1, "r_low": d / i1, "divider": d / v,
            "ratio_form": e + vsg + (rr / r2) * (trip - vgs) / mirror}


def slope_difference(detector, v, dv=0.01):
    """d d1/dV - d Vtrip1/dV at V."""
    s_d1 = (d1(detector, v + dv) - d1(detector, v - dv)) / (2 * dv)
    s_trip = (vtrip1(detector, v + dv) - vtrip1(detector, v - dv)) / (2 * dv)
    return float(s_d1 - s_trip)


def jitter(detector, v0):
    """sigma_Vrel = v_n(d1) / (d d1/dV - d Vtrip1/dV), an estimate in V rms."""
    return detector.noise_d1 / slope_difference(detector, v0)


# Brown-out

@dataclass
class BrownOut:
    vdd: np.ndarray          # V, grid of the rail                    [characterise.bod_static]
    vc: np.ndarray           # V, grid of cap_vdd                     [characterise.bod_static]
    bo: np.ndarray           # V, bo[vdd, vc]                         [characterise.bod_static]
    i_out: np.ndarray        # A, out of C1 [vdd, vc]: por_bod + M9   [bod_static, latch_load]
    c1: float                # F                                      [characterise.c1]
    vc0: float               # V, cap_vdd when a fall starts          [characterise.stored_level]
    reset_vdd: np.ndarray    # V                                      [characterise.reset_level]
    reset_bo: np.ndarray     # V, bo that pulls por_out_b to VDD/2    [characterise.reset_level]

    def _bilinear(self, table, v, vc):
        """Bilinear interpolation on the sweeps' uniform grids, clamped at the edges."""
        x = np.clip((v - self.vdd[0]) / (self.vdd[1] - self.vdd[0]), 0, len(self.vdd) - 1.000001)
        y = np.clip((vc - self.vc[0]) / (self.vc[1] - self.vc[0]), 0, len(self.vc) - 1.000001)
        i, j = int(x), int(y)
        fx, fy = x - i, y - j
        return float((1 - fx) * ((1 - fy) * table[i, j] + fy * table[i, j + 1])
                     + fx * ((1 - fy) * table[i + 1, j] + fy * table[i + 1, j + 1]))

    def bo_at(self, v, vc):
        return self._bilinear(self.bo, v, vc)

    def i_at(self, v, vc):
        return self._bilinear(self.i_out, v, vc)

    def reset_at(self, v):
        """bo_reset(VDD): 0 where the buffer cannot hold por_out_b above VDD/2,
        infinite where MB alone cannot pull it down."""
        i = int(np.searchsorted(self.reset_vdd, v))
        if i >= len(self.reset_vdd) or (i > 0 and not np.isfinite(self.reset_bo[i - 1])) \
                or not np.isfinite(self.reset_bo[min(i, len(self.reset_vdd) - 1)]):
            return float("inf")
        return float(np.interp(v, self.reset_vdd, self.reset_bo))


def _rail(t, t_fall, v_top, v_bottom):
    """VDD on a linear fall from v_top to v_bottom in t_fall, then held."""
    return v_top - (v_top - v_bottom) * min(t, t_fall) / t_fall


def brownout_level(brownout, t_fall, v_top=1.2, v_bottom=0.10, t_hold=10e-6, vc_start=None):
    """VDD at which reset asserts on a linear fall, then t_hold at the bottom;
    None if it does not assert.

    C1 droops as the rail falls, C1 dVc/dt = -I_out(VDD(t), Vc), from vc_start
    (its level 2 ms after power-up by default), and reset asserts at the first
    VDD where bo(VDD, Vc) >= bo_reset(VDD)."""
    vc_start = brownout.vc0 if vc_start is None else vc_start

    def rail(t):
        return _rail(t, t_fall, v_top, v_bottom)

    def margin(t, y):
        v = rail(t)
        return brownout.bo_at(v, y[0]) - brownout.reset_at(v)

    if margin(0.0, [vc_start]) >= 0:
        return None
    margin.terminal, margin.direction = True, 1
    t_end = t_fall + t_hold
    sol = solve_ivp(lambda t, y: [-brownout.i_at(rail(t), y[0]) / brownout.c1], (0.0, t_end), [vc_start],
                    events=margin, max_step=t_end / 500, rtol=1e-6, atol=1e-6)
    if sol.status < 0:
        raise RuntimeError("brown-out integration failed: %s" % sol.message)
    if len(sol.t_events[0]) == 0:
        return None
    return rail(sol.t_events[0][0])


def droop_at(brownout, t_fall, v_top=1.2, v_bottom=0.10):
    """cap_vdd at the end of the fall."""
    sol = solve_ivp(lambda t, y: [-brownout.i_at(_rail(t, t_fall, v_top, v_bottom), y[0]) / brownout.c1],
                    (0.0, t_fall), [brownout.vc0],
                    max_step=t_fall / 500, rtol=1e-6, atol=1e-6)
    return float(sol.y[0][-1])
