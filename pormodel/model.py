"""The model of perrail_reset: release threshold, brown-out level, jitter.

Each figure is one function of parameters that block simulations at the
corner give (pormodel.characterise); the source of each parameter stands
beside it. Nothing is fitted to the block's own ramp.

Release (design review R27): while the rail rises, det_en and det_out are
low, and the replica MR over RR sets the current that M1 mirrors into the
lower leg, R2 over the NMOS diode MD. The replica's current flows into
det_en, which the latch's INV10 holds a few mV above ground (e). MR, RR,
M1 and MP's gate see the rail less e, so the leaves taken with det_en at
0 V are read at V - e (and M1's drain at d1 - e):

    e(V)        = V_en(V, I_R)                        [det_en_level]
    I_R(V)      = (V - e - Vsg_MR) / RR               [replica, at V - e]
    I1(V, d1)   = M1's current, about I_R / 4         [replica, d1 forced]
    d1(V)       = Vgs_MD(I1) + I1 * R2                [lower_leg, I1 at d1]
    Vtrip1(V)   = Vgs_MN at MP's current, o1 = V/2    [inv1_trip, at V - e]
                  + d1's further rise before det_out   [inv1_fold, at V - e]
                    rises and the keeper lets go
    V0          : d1(V0) = Vtrip1(V0)                 (static release threshold)
    Vrel(tr)    = V0 + t_det * Vdd / tr               [detection_delay]

The same d1 reads as the divider of M1's on-resistance against the lower leg,

    d1 = V * R_low / (R_low + Rds1)    Rds1 = (V - d1) / I1,  R_low = d1 / I1

and, at the root, with the mirror ratio m = I1 / I_R, as the ratio form

    V0 = e + Vsg_MR + (RR / R2) * (Vtrip1 - Vgs_MD(I1)) / m

Brown-out level: from the level C1 holds when the fall starts, C1 droops as
the rail falls,

    C1 * dVc/dt = -I_out(VDD(t), Vc)             (por_bod and the latch's M9)

and reset asserts at the first VDD where the sense PMOS M5 has lifted bo to
the level at which MB pulls por_out_b to VDD/2:

    bo(VDD, Vc) >= bo_reset(VDD)

Jitter (an estimate): the rms noise at d1 over the band that acts within a
ramp, divided by the slope difference at V0,

    sigma_Vrel = v_n(d1) / (d d1/dV - d Vtrip1/dV)
"""
from dataclasses import dataclass, field

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq

V_LOW = 0.45     # V: below this the replica carries too little current to release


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


def det_en(det, v, steps=4):
    """e, det_en's level with INV10 sinking the replica's current. The
    replica's current hardly moves with e, so a few passes settle it."""
    v = np.asarray(v, float)
    e = np.zeros_like(v)
    for _ in range(steps):
        i_r = np.interp(v - e, det.vdd, det.i_rep)
        e = _bilinear(det.en_vdd, det.en_i, det.en_v, v, i_r)
    return e


def i_replica(det, v):
    return np.interp(v - det_en(det, v), det.vdd, det.i_rep)


def vsg_mr(det, v):
    return np.interp(v - det_en(det, v), det.vdd, det.vsg_mr)


def i_m1(det, v, d):
    """M1's current at VDD v with its drain at d."""
    e = det_en(det, v)
    return _bilinear(det.vdd, det.d1_grid, det.i1, v - e, d - e)


def vgs_md(det, i):
    return np.interp(i, det.leg_i, det.vgs_md)


def lower_leg(det, i):
    """d1 when the lower leg carries i: Vgs_MD(i) + i R2."""
    return vgs_md(det, i) + i * np.interp(i, det.leg_i, det.r2)


def d1(det, v, steps=40):
    """The divider node with M1 on: the d1 at which the lower leg carries
    M1's current. Bisection on d1, since M1's current falls as d1 rises and
    the leg's voltage rises with its current."""
    v = np.asarray(v, float)
    lo = np.full_like(v, det.d1_grid[0])
    hi = np.minimum(v, det.d1_grid[-1])
    for _ in range(steps):
        mid = 0.5 * (lo + hi)
        above = lower_leg(det, i_m1(det, v, mid)) > mid
        lo = np.where(above, mid, lo)
        hi = np.where(above, hi, mid)
    return 0.5 * (lo + hi)


def vtrip1(det, v):
    v = v - det_en(det, v)
    return np.interp(v, det.trip_vdd, det.trip) + np.interp(v, det.fold_vdd, det.fold)


def release_static(det, v_max=1.32):
    """V0, the root of d1(V) = Vtrip1(V) on [V_LOW, v_max]; None if d1 never
    reaches the trip (no release below v_max)."""
    lo = max(V_LOW, det.trip_vdd[0], det.vdd[0])
    hi = min(v_max, det.trip_vdd[-1], det.vdd[-1])
    grid = np.linspace(lo, hi, 2000)
    g = d1(det, grid) - vtrip1(det, grid)
    up = np.nonzero((g[:-1] < 0) & (g[1:] >= 0))[0]
    if g[0] >= 0 or len(up) == 0:
        return None
    i = up[0]
    return brentq(lambda v: float(d1(det, v) - vtrip1(det, v)), grid[i], grid[i + 1], xtol=1e-6)


def release_threshold(det, t_ramp, v_final, v0=None):
    """Vrel for a linear ramp from 0 V to v_final in t_ramp: V0 plus the
    detector's lag times the ramp rate."""
    v0 = release_static(det) if v0 is None else v0
    if v0 is None:
        return None
    return v0 + det.t_det * v_final / t_ramp


def operating_point(det, v):
    """The release's parts at VDD v, in the specification's terms (divider
    ratio, M1's on-resistance, INV1's trip) and the ratio form's."""
    e = float(det_en(det, v))
    d = float(d1(det, v))
    i1 = float(i_m1(det, v, d))
    i_r = float(i_replica(det, v))
    vsg = float(vsg_mr(det, v))
    r2 = float(np.interp(i1, det.leg_i, det.r2))
    rr = (v - e - vsg) / i_r
    mirror = i1 / i_r
    trip = float(vtrip1(det, v))
    vgs = float(vgs_md(det, i1))
    fold = float(np.interp(v - e, det.fold_vdd, det.fold))
    return {"det_en": e, "fold": fold, "d1": d, "i1": i1, "i_rep": i_r, "vsg_mr": vsg,
            "rr": rr, "r2": r2, "mirror": mirror, "vgs_md": vgs, "vtrip1": trip,
            "rds1": (v - d) / i1, "r_low": d / i1, "divider": d / v,
            "ratio_form": e + vsg + (rr / r2) * (trip - vgs) / mirror}


def slope_difference(det, v, dv=0.01):
    """d d1/dV - d Vtrip1/dV at v (design review R1: at least 0.3)."""
    s_d1 = (d1(det, v + dv) - d1(det, v - dv)) / (2 * dv)
    s_trip = (vtrip1(det, v + dv) - vtrip1(det, v - dv)) / (2 * dv)
    return float(s_d1 - s_trip)


def jitter(det, v0):
    """sigma of the release threshold (V rms), an estimate from d1's noise."""
    return det.noise_d1 / slope_difference(det, v0)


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


def brownout_level(b, t_fall, v_top=1.2, v_bottom=0.10, t_hold=10e-6, vc_start=None):
    """VDD at which reset asserts on a linear fall from v_top to v_bottom in
    t_fall, then t_hold at the bottom, C1 starting at vc_start (default: its
    level 2 ms after power-up); None if it does not assert."""
    vc_start = b.vc0 if vc_start is None else vc_start

    def rail(t):
        return _rail(t, t_fall, v_top, v_bottom)

    def margin(t, y):
        v = rail(t)
        return b.bo_at(v, y[0]) - b.reset_at(v)

    if margin(0.0, [vc_start]) >= 0:
        return None
    margin.terminal, margin.direction = True, 1
    t_end = t_fall + t_hold
    sol = solve_ivp(lambda t, y: [-b.i_at(rail(t), y[0]) / b.c1], (0.0, t_end), [vc_start],
                    events=margin, max_step=t_end / 500, rtol=1e-6, atol=1e-6)
    if sol.status < 0:
        raise RuntimeError("brown-out integration failed: %s" % sol.message)
    if len(sol.t_events[0]) == 0:
        return None
    return rail(sol.t_events[0][0])


def droop_at(b, t_fall, v_top=1.2, v_bottom=0.10):
    """cap_vdd at the end of the fall (diagnostic of C1's droop)."""
    sol = solve_ivp(lambda t, y: [-b.i_at(_rail(t, t_fall, v_top, v_bottom), y[0]) / b.c1],
                    (0.0, t_fall), [b.vc0],
                    max_step=t_fall / 500, rtol=1e-6, atol=1e-6)
    return float(sol.y[0][-1])
