"""Block simulations at one corner: the parameters of the model.

One function a parameter, each simulating one leaf block alone (the netlist
that signoff gives: extracted, or the schematic under --schematic). Inner
nets are forced or read under their hierarchical names (xdet.d1), which
ngspice resolves in the flattened circuit. Nothing here sees the whole
block's ramp; the model fits nothing to the transistor answer.
"""
import numpy as np

from . import sim

DC_STEP = 0.002          # V, VDD grid of the divider sweep
TRIP_STEP = 0.001        # V, d1 grid of the trip sweep
TRIP_LO, TRIP_HI = 0.1, 0.7   # V, d1 range of the trip sweep (INV1 trips at 0.3 to 0.45 V)
GRID_STEP = 0.01         # V, outer VDD grid of the nested sweeps
BOD_STEP = 0.01          # V, cap_vdd grid of the brown-out detector sweeps
V_HIGH = 1.2             # V, the rail before a fall (brownout benches' vdd)
T_HOLD = 2e-3            # s, held before a fall (specification, section 4)


def _nested(plot, n_inner):
    """Reshape a nested dc sweep's vectors to (outer, inner) arrays."""
    out = {}
    for name, vec in plot.items():
        if len(vec) % n_inner:
            raise sim.SimError("nested sweep: %d points is not a multiple of %d" % (len(vec), n_inner))
        out[name] = vec.reshape(-1, n_inner)
    return out


def _input_at_half(x, out, v):
    """The input x at which out first falls through v/2 along the sweep
    (linear between points); None if out starts at or below v/2 or never
    falls through it."""
    g = out - v / 2
    idx = np.nonzero((g[:-1] > 0) & (g[1:] <= 0))[0]
    if g[0] <= 0 or len(idx) == 0:
        return None
    k = idx[0]
    return x[k] + (x[k + 1] - x[k]) * g[k] / (g[k] - g[k + 1])


def divider(s):
    """d1(VDD), r0(VDD) with M1 on (det_en low) and det_out held low, so MH
    stays off: the string and M1 alone, the branch below the trip."""
    sim.run(s, "divider", "divider: M1 on, det_out held low", f"""
vsup vdd 0 0
ven en 0 0
vdo dout 0 0
xdet vdd 0 en dout por_detector
.control
set num_threads=1
dc vsup 0 1.32 {DC_STEP}
write divider.raw v(vdd) v(xdet.d1) v(xdet.r0)
.endc""")
    p = sim.raw(s, "divider.raw")[0]
    return p["v(vdd)"], p["v(xdet.d1)"], p["v(xdet.r0)"]


def string_resistance(s):
    """R1 + R2 against the voltage across it: M1 off (det_en at VDD), r0
    forced. Returns (V across the string, R)."""
    sim.run(s, "string", "string: M1 off, r0 forced", f"""
vsup vdd 0 1.32
ven en 0 1.32
vdo dout 0 0
xdet vdd 0 en dout por_detector
vr0 xdet.r0 0 0
.control
set num_threads=1
dc vr0 0.05 1.32 {DC_STEP}
write string.raw v(xdet.r0) i(vr0)
.endc""")
    p = sim.raw(s, "string.raw")[0]
    v, i = p["v(xdet.r0)"], -p["i(vr0)"]
    if np.any(i <= 0):
        raise sim.SimError("string: current into the string not positive")
    return v, v / i


def inv1_trip(s):
    """INV1's trip against its own supply: d1 forced, o1 = VDD/2. Returns
    (VDD grid, trip)."""
    n = int(round((TRIP_HI - TRIP_LO) / TRIP_STEP)) + 1
    sim.run(s, "trip", "INV1 trip: d1 forced, swept at each VDD", f"""
vsup vdd 0 1.2
ven en 0 0
xdet vdd 0 en dout por_detector
vd1 xdet.d1 0 0
.control
set num_threads=1
dc vd1 {TRIP_LO} {TRIP_HI} {TRIP_STEP} vsup 0.45 1.32 {GRID_STEP}
write trip.raw v(vdd) v(xdet.d1) v(xdet.o1)
.endc""")
    p = _nested(sim.raw(s, "trip.raw")[0], n)
    vdd, trip = [], []
    for row_v, row_d1, row_o1 in zip(p["v(vdd)"], p["v(xdet.d1)"], p["v(xdet.o1)"]):
        x = _input_at_half(row_d1, row_o1, row_v[0])
        if x is not None:
            trip.append(x)
            vdd.append(row_v[0])
    if len(vdd) < 10:
        raise sim.SimError("trip: INV1 trips at fewer than ten supplies")
    return np.array(vdd), np.array(trip)


def detection_delay(s, v_root, vdd=1.32, t_ramp=10e-6):
    """The detector's lag behind the static root: on a ramp from 0 V to vdd
    in t_ramp (1.32 V, the top of the supply range, so that a root above the
    corner's supply is still reached), the time from VDD passing v_root to
    det_out rising through VDD/2 (with VDD at or above 0.4 V), det_out
    unloaded. Returns seconds."""
    t0 = 1e-6
    sim.run(s, "delay", "detection delay: detector alone on a ramp", f"""
vsup vdd 0 pwl(0 0 {t0} 0 {t0 + t_ramp} {vdd} {t0 + 1.2 * t_ramp} {vdd})
ven en 0 0
xdet vdd 0 en dout por_detector
.control
set num_threads=1
tran {t_ramp / 5000} {t0 + 1.2 * t_ramp} 0 {t_ramp / 5000} uic
write delay.raw v(vdd) v(dout)
.endc""")
    p = sim.raw(s, "delay.raw")[0]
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


def d1_noise(s, v_root, f_low, f_high=10e9):
    """Integrated noise at d1 (V rms) from f_low to f_high, VDD held at the
    release threshold, M1 on, det_out held low."""
    text = sim.run(s, "noise", "noise at d1 at the release threshold", f"""
vsup vdd 0 dc {v_root} ac 1
ven en 0 0
vdo dout 0 0
xdet vdd 0 en dout por_detector
.control
set num_threads=1
noise v(xdet.d1) vsup dec 20 {f_low} {f_high}
setplot noise2
print onoise_total
.endc""")
    return sim.printed(text, "onoise_total")


def rhigh_noise(s):
    """Check that rhigh makes noise in .noise: one 0.5 x 20 um unit into an
    ideal noiseless 59 kohm at 0.5 V; returns (simulated white floor at
    1 GHz, 4kTR floor from the unit's simulated resistance), V/sqrt(Hz)."""
    text = sim.run(s, "rhigh_noise", "rhigh noise check", """
vs a 0 dc 0.5 ac 1
xr a b 0 rhigh w=0.5u l=20u b=0
rb b 0 59k noisy=0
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
    temp = s.temp
    r = 59e3 * (0.5 - vb) / vb
    kt = 1.380649e-23 * (temp + 273.15)
    return floor, np.sqrt(4 * kt * r) * 59e3 / (r + 59e3)


def stored_level(s):
    """C1's charge after a 10 us ramp to V_HIGH (por_bod alone): returns
    (time after the ramp's end, cap_vdd), up to T_HOLD, whose last value is
    C1's level at the start of the benches' falls."""
    t1 = 1e-6 + 10e-6
    t2 = t1 + T_HOLD
    sim.run(s, "stored", "C1 stored level: por_bod alone", f"""
vsup vdd 0 pwl(0 0 1u 0 {t1} {V_HIGH} {t2} {V_HIGH})
xbod vdd 0 cvdd bo por_bod
.control
set num_threads=1
tran 100n {t2} 0 1u uic
write stored.raw v(cvdd)
.endc""")
    p = sim.raw(s, "stored.raw")[0]
    t, vc = p["time"], p["v(cvdd)"]
    if t[-1] < t2 * (1 - 1e-9):
        raise sim.SimError("stored: run ends at %g s, before %g s" % (t[-1], t2))
    after = t >= t1
    return t[after] - t1, vc[after]


def c1(s):
    """C1 as a capacitance: the charge into cap_vdd over a 0.8 to 1.0 V ramp
    in 1 us, VDD at V_HIGH (M4 off by 0.2 V of Vsg). Returns farads."""
    text = sim.run(s, "c1", "C1: charge over a ramp", f"""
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


def bod_static(s):
    """por_bod with cap_vdd forced: bo and the current out of C1 against
    (VDD, cap_vdd). Returns (vdd grid, vc grid, bo[vdd, vc], i_out[vdd, vc])."""
    n = int(round(1.32 / BOD_STEP)) + 1
    sim.run(s, "bod", "brown-out detector: cap_vdd forced", f"""
vsup vdd 0 1.2
vc cvdd 0 1.0
xbod vdd 0 cvdd bo por_bod
.control
set num_threads=1
dc vc 0 1.32 {BOD_STEP} vsup 0 {V_HIGH} {GRID_STEP}
write bod.raw v(vdd) v(cvdd) v(bo) i(vc)
.endc""")
    p = _nested(sim.raw(s, "bod.raw")[0], n)
    return p["v(vdd)"][:, 0], p["v(cvdd)"][0], p["v(bo)"], -p["i(vc)"]


def latch_load(s):
    """The latch's draw on C1 through M9 during a fall: pl5 taken at VDD (it
    feeds the fallen rail through INV3's and INV5's PMOS), cap_vdd forced.
    Returns i_out[vdd, vc] on bod_static's grid."""
    n = int(round(1.32 / BOD_STEP)) + 1
    sim.run(s, "m9", "latch's draw on cap_vdd: pl5 at VDD", f"""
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
    p = _nested(sim.raw(s, "m9.raw")[0], n)
    return -p["i(vc)"]


def reset_level(s):
    """bo at which the buffer's MB pulls por_out_b to VDD/2 against INV13,
    latch_out at VDD. Returns (vdd grid, bo level): 0 where por_out_b is not
    above VDD/2 even with bo at 0, infinity where bo up to 1.2 V cannot pull
    it down (there the latch's M8 must reset first)."""
    step = 0.005
    n = int(round(1.2 / step)) + 1
    sim.run(s, "reset", "reset level: buffer alone", f"""
vsup vdd 0 1.2
vbo bo 0 0
elo lout 0 vdd 0 1
xbuf vdd 0 lout bo out por_buffer
.control
set num_threads=1
dc vbo 0 1.2 {step} vsup 0.05 {V_HIGH} {GRID_STEP}
write reset.raw v(vdd) v(bo) v(out)
.endc""")
    p = _nested(sim.raw(s, "reset.raw")[0], n)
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
