"""Leaf block characterisation."""
import numpy as np

from . import sim

# Sweep grids
D1_STEP = 0.04           # V, d1 grid of the replica sweep
D1_LO, D1_HI = 0.0, 0.8  # V, d1 range of the replica sweep
REP_LO = 0.44            # V, lowest VDD of the replica sweep
REP_STEP = 0.04          # V, VDD grid of the replica sweep
LEG_STEP = 5e-9          # A, current grid of the lower leg
LEG_HI = 3e-6            # A, top of the lower leg's sweep (I1 at 1.32 V and bcs rhigh)
EN_STEP = 1e-7           # A, current grid of the det_en sweep
EN_HI = 4e-6             # A, top of the det_en sweep
TRIP_STEP = 0.005        # V, d1 grid of the trip sweep
TRIP_LO, TRIP_HI = 0.15, 0.65  # V, d1 range of the trip sweep
TRIP_VDD_LO = 0.44       # V, lowest VDD of the trip sweep
TRIP_VDD_STEP = 0.04     # V, VDD grid of the trip sweep
FOLD_STEP = 0.00025      # V, d1 offset grid of the fold sweep
FOLD_LO, FOLD_HI = -0.03, 0.02   # V, d1 offset range, from well below the trip
FOLD_VDD_STEP = 0.02     # V, VDD grid of the fold sweep
DELAY_PAST = 0.15        # V, VDD past the root at which the lag run stops
GRID_STEP = 0.01         # V, outer VDD grid of the brown-out sweeps
BOD_STEP = 0.01          # V, cap_vdd grid of the brown-out detector sweeps
V_HIGH = 1.2             # V, the rail before a fall (brownout benches' vdd)
T_HOLD = 2e-3            # s, held before a fall


def _nested(plot, n_inner):
    """A nested dc sweep's vectors as (outer, inner) arrays."""
    out = {}
    for name, vec in plot.items():
        if len(vec) % n_inner:
            raise sim.SimError("nested sweep: %d points is not a multiple of %d" % (len(vec), n_inner))
        out[name] = vec.reshape(-1, n_inner)
    return out


def _input_at_half(x, out, v):
    """The input x at which out first falls through v/2, linear between
    points; None if out never falls through it from above."""
    g = out - v / 2
    idx = np.nonzero((g[:-1] > 0) & (g[1:] <= 0))[0]
    if g[0] <= 0 or len(idx) == 0:
        return None
    k = idx[0]
    return x[k] + (x[k + 1] - x[k]) * g[k] / (g[k] - g[k + 1])


def replica(setup):
    """The replica and M1's mirror, det_en and det_out low, d1 swept at each VDD.

    md is tied to d1 by a 0 V source, so R2 carries nothing and MD takes its
    current from that source. Inner nets are forced by their hierarchical
    names (xdet.d1), which ngspice resolves in the flattened circuit. Returns
    (VDD grid, d1 grid, I_R[vdd], Vsg(MR)[vdd], I1[vdd, d1])."""
    n = int(round((D1_HI - D1_LO) / D1_STEP)) + 1
    sim.run(setup, "replica", "replica and mirror: d1 forced, R2 shorted", f"""
vsup vdd 0 1.2
ven en 0 0
vdo dout 0 0
xdet vdd 0 en dout por_detector
vd1 xdet.d1 0 0
vmd xdet.d1 xdet.md 0
.control
set num_threads=1
dc vd1 {D1_LO} {D1_HI} {D1_STEP} vsup {REP_LO} 1.32 {REP_STEP}
write replica.raw v(vdd) v(xdet.d1) v(xdet.rep) i(ven) i(vd1) i(vmd)
.endc""")
    p = _nested(sim.raw(setup, "replica.raw")[0], n)
    vdd = p["v(vdd)"][:, 0]
    i_rep = p["i(ven)"][:, 0]
    vsg_mr = vdd - p["v(xdet.rep)"][:, 0]

    # Add MD's draw to the d1 source's current
    i1 = p["i(vd1)"] + p["i(vmd)"]
    if np.any(i_rep[vdd >= 0.6] <= 0):
        raise sim.SimError("replica: no current into det_en above 0.6 V")

    # Check the forced nets are the detector's
    k = np.argmin(np.abs(p["v(xdet.d1)"][0] - 0.3))
    if not 0.1 < i1[-1, k] / i_rep[-1] < 0.5 or p["i(vmd)"][-1, k] <= 0:
        raise sim.SimError("replica: M1 or MD carries no current (are xdet.d1 and xdet.md "
                           "in the netlist?)")
    return vdd, p["v(xdet.d1)"][0], i_rep, vsg_mr, i1


def lower_leg(setup):
    """R2 over MD, fed by a current source into d1.

    VDD follows d1 and det_en sits at VDD, so M1 has no drain-source voltage
    and no leakage. Returns (current, Vgs(MD), R2 at that current)."""
    sim.run(setup, "leg", "lower leg: R2 over MD, current into d1", f"""
evdd vdd 0 xdet.d1 0 1
iin 0 xdet.d1 dc 0
vdo dout 0 0
xdet vdd 0 vdd dout por_detector
.control
set num_threads=1
dc iin {LEG_STEP} {LEG_HI} {LEG_STEP}
write leg.raw v(xdet.d1) v(xdet.md)
.endc""")
    p = sim.raw(setup, "leg.raw")[0]
    d1, md = p["v(xdet.d1)"], p["v(xdet.md)"]
    current = LEG_STEP * np.arange(1, len(d1) + 1)
    if len(d1) != int(round(LEG_HI / LEG_STEP)):
        raise sim.SimError("leg: %d points, expected %d" % (len(d1), int(round(LEG_HI / LEG_STEP))))
    if np.any(np.diff(d1) <= 0):
        raise sim.SimError("leg: d1 does not rise with the current")
    return current, md, (d1 - md) / current


def det_en_level(setup):
    """det_en as the reset latch holds it low against a current swept into it.

    pl3 is held low, so INV10's NMOS is on. Returns (VDD grid, current grid,
    det_en[vdd, i])."""
    n = int(round(EN_HI / EN_STEP)) + 1
    sim.run(setup, "det_en", "det_en level: latch alone, INV10 sinking", f"""
vsup vdd 0 1.2
vdo dout 0 0
vbo bo 0 0
xlat vdd 0 dout bo vdd lout den por_latch
vpl3 xlat.pl3 0 0
ien 0 den dc 0
.control
set num_threads=1
dc ien 0 {EN_HI} {EN_STEP} vsup {REP_LO} 1.32 {REP_STEP}
write det_en.raw v(vdd) v(den)
.endc""")
    p = _nested(sim.raw(setup, "det_en.raw")[0], n)
    vdd, den = p["v(vdd)"][:, 0], p["v(den)"]
    if np.any(np.abs(den[:, 0]) > 1e-3) or np.any(den[:, -1] <= den[:, 0]):
        raise sim.SimError("det_en: the latch does not hold det_en low (is xlat.pl3 in the netlist?)")
    return vdd, EN_STEP * np.arange(n), den


def inv1_trip(setup):
    """INV1's trip, MN's gate voltage where its current equals MP's and the
    keeper's at o1 = VDD/2.

    det_out is held low (MH off, keeper on), as below the release. Returns
    (VDD grid, trip)."""
    n = int(round((TRIP_HI - TRIP_LO) / TRIP_STEP)) + 1
    sim.run(setup, "trip", "INV1 trip: d1 forced, o1 held at VDD/2", f"""
vsup vdd 0 1.2
ven en 0 0
vdo dout 0 0
xdet vdd 0 en dout por_detector
vd1 xdet.d1 0 0
eo1 half 0 vdd 0 0.5
vo1 xdet.o1 half 0
.control
set num_threads=1
dc vd1 {TRIP_LO} {TRIP_HI} {TRIP_STEP} vsup {TRIP_VDD_LO} 1.32 {TRIP_VDD_STEP}
write trip.raw v(vdd) v(xdet.d1) i(vo1)
.endc""")
    p = _nested(sim.raw(setup, "trip.raw")[0], n)
    vdd, trip = [], []
    for row_v, row_d1, row_i in zip(p["v(vdd)"], p["v(xdet.d1)"], p["i(vo1)"]):
        # Find where MN overtakes MP
        idx = np.nonzero((row_i[:-1] > 0) & (row_i[1:] <= 0))[0]
        if len(idx) == 0 or row_i[0] <= 0:
            continue
        k = idx[0]
        trip.append(row_d1[k] + (row_d1[k + 1] - row_d1[k]) * row_i[k] / (row_i[k] - row_i[k + 1]))
        vdd.append(row_v[0])
    if len(vdd) < 10:
        raise sim.SimError("trip: INV1 trips at fewer than ten supplies")
    return np.array(vdd), np.array(trip)


def inv1_fold(setup, trip_vdd, trip, v_from, v_to):
    """How far d1 must rise past INV1's trip before det_out rises.

    d1 is forced at the trip plus a rising offset with det_out free, so the
    keeper lets go and INV2 switches as in the block. Returns (VDD grid,
    offset at which det_out rises through VDD/2)."""
    n = int(round((FOLD_HI - FOLD_LO) / FOLD_STEP)) + 1
    table = ", ".join("%.4f, %.5f" % (v, x) for v, x in zip(trip_vdd, trip))
    sim.run(setup, "fold", "INV1 and INV2 with det_out free: d1 forced past the trip", f"""
vsup vdd 0 1.2
ven en 0 0
vx x 0 0
xdet vdd 0 en dout por_detector
bd1 xdet.d1 0 v = pwl(v(vdd), {table}) + v(x)
.control
set num_threads=1
dc vx {FOLD_LO} {FOLD_HI} {FOLD_STEP} vsup {v_from:.3f} {v_to:.3f} {FOLD_VDD_STEP}
write fold.raw v(vdd) v(x) v(dout)
.endc""")
    p = _nested(sim.raw(setup, "fold.raw")[0], n)
    vdd, offset = [], []
    for row_v, row_x, row_out in zip(p["v(vdd)"], p["v(x)"], p["v(dout)"]):
        g = row_out - row_v[0] / 2
        idx = np.nonzero((g[:-1] < 0) & (g[1:] >= 0))[0]
        if g[0] >= 0 or len(idx) == 0:
            raise sim.SimError("fold: det_out does not rise through VDD/2 at %.3f V" % row_v[0])
        k = idx[0]
        offset.append(row_x[k] + (row_x[k + 1] - row_x[k]) * (-g[k]) / (g[k + 1] - g[k]))
        vdd.append(row_v[0])
    return np.array(vdd), np.array(offset)


def detection_delay(setup, v_root, en_level=0.0, vdd=1.32, t_ramp=10e-6):
    """The detector's lag, from VDD passing v_root to det_out rising through
    VDD/2 (VDD at 0.4 V or more), in seconds.

    The ramp goes to 1.32 V, so that a root above the corner's supply is
    still reached. det_en is held at en_level, its level in the block at
    v_root, and the run stops DELAY_PAST above v_root."""
    t0 = 1e-6
    t_stop = t0 + t_ramp * min(1.2, (v_root + DELAY_PAST) / vdd)
    sim.run(setup, "delay", "detection delay: detector alone on a ramp", f"""
vsup vdd 0 pwl(0 0 {t0} 0 {t0 + t_ramp} {vdd} {t0 + 1.2 * t_ramp} {vdd})
ven en 0 {en_level}
xdet vdd 0 en dout por_detector
.control
set num_threads=1
tran {t_ramp / 2000} {t_stop} 0 {t_ramp / 2000} uic
write delay.raw v(vdd) v(dout)
.endc""")
    p = sim.raw(setup, "delay.raw")[0]
    t, v, out = p["time"], p["v(vdd)"], p["v(dout)"]
    g = out - v / 2
    ok = (v[1:] >= 0.4) & (g[:-1] < 0) & (g[1:] >= 0)
    idx = np.nonzero(ok)[0]
    if len(idx) == 0:
        raise sim.SimError("delay: det_out never rises through VDD/2")
    k = idx[0]
    t_det = t[k] + (t[k + 1] - t[k]) * (-g[k]) / (g[k + 1] - g[k])
    t_root = t0 + t_ramp * v_root / vdd
    return t_det - t_root


def d1_noise(setup, v_root, f_low, en_level=0.0, f_high=10e9):
    """Noise at d1 in V rms from f_low to f_high, VDD at the release threshold.

    KLU is turned off (.options sparse) because it breaks .noise."""
    text = sim.run(setup, "noise", "noise at d1 at the release threshold", f"""
vsup vdd 0 dc {v_root} ac 1
ven en 0 {en_level}
vdo dout 0 0
xdet vdd 0 en dout por_detector
.options sparse
.control
set num_threads=1
noise v(xdet.d1) vsup dec 20 {f_low} {f_high}
setplot noise2
print onoise_total
.endc""")
    return sim.printed(text, "onoise_total")


def rhigh_noise(setup):
    """Check that rhigh makes noise in .noise.

    One 0.5 x 20 um unit feeds a noiseless 59 kohm at 0.5 V. Returns the
    simulated floor at 1 GHz and the 4kTR floor of the unit's simulated
    resistance, in V/sqrt(Hz)."""
    text = sim.run(setup, "rhigh_noise", "rhigh noise check", """
vs a 0 dc 0.5 ac 1
xr a b 0 rhigh w=0.5u l=20u b=0
rb b 0 59k noisy=0
.options sparse
.control
set num_threads=1
op
print v(b)
noise v(b) vs dec 1 1G 10G
setplot noise1
let floor = onoise_spectrum[0]
print floor
.endc""")
    vb = sim.printed(text, "v(b)")
    floor = sim.printed(text, "floor")
    temp = setup.temp
    r = 59e3 * (0.5 - vb) / vb
    kt = 1.380649e-23 * (temp + 273.15)
    return floor, np.sqrt(4 * kt * r) * 59e3 / (r + 59e3)


def stored_level(setup):
    """C1's charge after a 10 us ramp to V_HIGH, as (time after the ramp,
    cap_vdd) up to T_HOLD; the last value is C1's level when a fall starts."""
    t1 = 1e-6 + 10e-6
    t2 = t1 + T_HOLD
    sim.run(setup, "stored", "C1 stored level: por_bod alone", f"""
vsup vdd 0 pwl(0 0 1u 0 {t1} {V_HIGH} {t2} {V_HIGH})
xbod vdd 0 cvdd bo por_bod
.control
set num_threads=1
tran 100n {t2} 0 1u uic
write stored.raw v(cvdd)
.endc""")
    p = sim.raw(setup, "stored.raw")[0]
    t, vc = p["time"], p["v(cvdd)"]
    if t[-1] < t2 * (1 - 1e-9):
        raise sim.SimError("stored: run ends at %g s, before %g s" % (t[-1], t2))
    after = t >= t1
    return t[after] - t1, vc[after]


def c1(setup):
    """C1 in farads, from the charge into cap_vdd over a 0.8 to 1.0 V ramp.

    VDD stays at V_HIGH, so M4 is off by 0.2 V of Vsg."""
    text = sim.run(setup, "c1", "C1: charge over a ramp", f"""
vsup vdd 0 {V_HIGH}
vc cvdd 0 pwl(0 0.8 1u 0.8 2u 1.0 3u 1.0)
xbod vdd 0 cvdd bo por_bod
.control
set num_threads=1
tran 5n 3u 0 5n uic
meas tran q integ i(vc) from=1u to=2u
print q
.endc""")
    return -sim.printed(text, "q") / 0.2


def bod_static(setup):
    """bo and the current out of C1 with cap_vdd forced, as (vdd grid, vc grid,
    bo[vdd, vc], i_out[vdd, vc])."""
    n = int(round(1.32 / BOD_STEP)) + 1
    sim.run(setup, "bod", "brown-out detector: cap_vdd forced", f"""
vsup vdd 0 1.2
vc cvdd 0 1.0
xbod vdd 0 cvdd bo por_bod
.control
set num_threads=1
dc vc 0 1.32 {BOD_STEP} vsup 0 {V_HIGH} {GRID_STEP}
write bod.raw v(vdd) v(cvdd) v(bo) i(vc)
.endc""")
    p = _nested(sim.raw(setup, "bod.raw")[0], n)
    return p["v(vdd)"][:, 0], p["v(cvdd)"][0], p["v(bo)"], -p["i(vc)"]


def latch_load(setup):
    """The latch's draw on C1 through M9 during a fall, i_out[vdd, vc] on
    bod_static's grid.

    pl5 is taken at VDD, because it feeds the fallen rail through INV3's and
    INV5's PMOS."""
    n = int(round(1.32 / BOD_STEP)) + 1
    sim.run(setup, "m9", "latch's draw on cap_vdd: pl5 at VDD", f"""
vsup vdd 0 1.2
vc cvdd 0 1.0
vdo dout 0 0
vbo bo 0 0
xlat vdd 0 dout bo cvdd lout den por_latch
epl5 xlat.pl5 0 vdd 0 1
.control
set num_threads=1
dc vc 0 1.32 {BOD_STEP} vsup 0 {V_HIGH} {GRID_STEP}
write m9.raw i(vc)
.endc""")
    p = _nested(sim.raw(setup, "m9.raw")[0], n)
    return -p["i(vc)"]


def reset_level(setup):
    """bo at which MB pulls por_out_b to VDD/2 against INV13, as (vdd grid, bo).

    The level is 0 where por_out_b is below VDD/2 even with bo at 0, and
    infinite where bo up to 1.2 V cannot pull it down (there the latch's M8
    must reset first)."""
    step = 0.005
    n = int(round(1.2 / step)) + 1
    sim.run(setup, "reset", "reset level: buffer alone", f"""
vsup vdd 0 1.2
vbo bo 0 0
elo lout 0 vdd 0 1
xbuf vdd 0 lout bo out por_buffer
.control
set num_threads=1
dc vbo 0 1.2 {step} vsup 0.05 {V_HIGH} {GRID_STEP}
write reset.raw v(vdd) v(bo) v(out)
.endc""")
    p = _nested(sim.raw(setup, "reset.raw")[0], n)
    vdd, level = [], []
    for row_v, row_bo, row_out in zip(p["v(vdd)"], p["v(bo)"], p["v(out)"]):
        v = row_v[0]
        vdd.append(v)
        if row_out[0] <= v / 2:
            level.append(0.0)
        else:
            x = _input_at_half(row_bo, row_out, v)
            level.append(np.inf if x is None else x)
    return np.array(vdd), np.array(level)
