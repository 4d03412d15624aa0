"""The model of perrail_reset: release threshold, brown-out level, jitter.

Each figure is one function of parameters that block simulations at the
corner give (pormodel.characterise); the source of each parameter stands
beside it. Nothing is fitted to the block's own ramp.

Release (design review R1): while the rail rises, M1 is on and

    d1(V)     = k * V * R / (R + Rds1(V))        k = R2 / (R1 + R2)
    V0        : d1(V0) = Vtrip1(V0)              (static release threshold)
    Vrel(tr)  = V0 + t_det * Vdd / tr            (ramp term: the detector's lag)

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
from dataclasses import dataclass

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq

V_LOW = 0.45     # V: below this the skewed INV1 has no trip to speak of


@dataclass
class Detector:
    vdd: np.ndarray          # V, grid of the divider sweep          [characterise.divider]
    k: np.ndarray            # R2/(R1+R2) = d1/r0                     [characterise.divider]
    r_string: np.ndarray     # ohm, R1+R2 at the voltage across it    [characterise.string_resistance]
    rds1: np.ndarray         # ohm, M1: (VDD - r0) / (r0 / R)         [divider, string_resistance]
    trip_vdd: np.ndarray     # V, grid of INV1's trip                 [characterise.inv1_trip]
    trip: np.ndarray         # V, INV1's trip (o1 = VDD/2)            [characterise.inv1_trip]
    t_det: float = 0.0       # s, detector's lag on a 10 us ramp      [characterise.detection_delay]
    noise_d1: float = float("nan")   # V rms at d1                    [characterise.d1_noise]


def detector_from(vdd, d1, r0, string_v, string_r, trip_vdd, trip):
    """Detector parameters from the divider and string sweeps."""
    keep = (vdd >= V_LOW) & (r0 > 0)
    vdd, d1, r0 = vdd[keep], d1[keep], r0[keep]
    r = np.interp(r0, string_v, string_r)
    k = d1 / r0
    rds1 = (vdd - r0) * r / r0
    return Detector(vdd=vdd, k=k, r_string=r, rds1=rds1, trip_vdd=trip_vdd, trip=trip)


def d1(det, v):
    """The divider node with M1 on: d1 = k V R / (R + Rds1)."""
    k = np.interp(v, det.vdd, det.k)
    r = np.interp(v, det.vdd, det.r_string)
    rds1 = np.interp(v, det.vdd, det.rds1)
    return k * v * r / (r + rds1)


def vtrip1(det, v):
    return np.interp(v, det.trip_vdd, det.trip)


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
    return brentq(lambda v: d1(det, v) - vtrip1(det, v), grid[i], grid[i + 1], xtol=1e-6)


def release_threshold(det, t_ramp, v_final, v0=None):
    """Vrel for a linear ramp from 0 V to v_final in t_ramp: V0 plus the
    detector's lag times the ramp rate."""
    v0 = release_static(det) if v0 is None else v0
    if v0 is None:
        return None
    return v0 + det.t_det * v_final / t_ramp


def slope_difference(det, v, dv=0.01):
    """d d1/dV - d Vtrip1/dV at v (design review R1: at least 0.3)."""
    s_d1 = (d1(det, v + dv) - d1(det, v - dv)) / (2 * dv)
    s_trip = (vtrip1(det, v + dv) - vtrip1(det, v - dv)) / (2 * dv)
    return s_d1 - s_trip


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
