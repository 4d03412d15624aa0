"""The model bench: model against transistors at one corner.

    python3 -m pormodel.bench        (signoff's command bench `model`)

At the corner that signoff gives ($SIGNOFF_HEADER, $SIGNOFF_NETLIST,
$SIGNOFF_DIR, $SIGNOFF_VDD, $SIGNOFF_TEMP), it simulates the leaf blocks
alone for the model's parameters (pormodel.characterise), computes the
model's release threshold at a 1 ms ramp, then runs the transistor 1 ms ramp
of the whole block (benches/ramp_1ms.sp on the same netlist) and prints

    model_vrel, vrel, error_mv = |model_vrel - vrel| in mV

and the model's other figures as diagnostics: the static root, the
detector's lag, the slope difference, the jitter estimate, the release's
parts at the root, the brown-out levels. It writes model.json (parameters and the sweeps of ramp and fall
times, 10 us to 25 ms) beside them for `make model-sweeps`. Any failed
simulation exits 2 with no figure printed.
"""
import json
import os
import sys

import numpy as np

from pormeas import figures as fg
from pormeas.post import MeasureError, figures_of, load
from pormeas.rawfile import RawError, flat_name
from pormeas.schedules import BENCHES

from . import characterise as ch
from . import model as m
from .sim import Setup, SimError, run_deck

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
T_RAMP = 1e-3                                  # s, the row's ramp (model_agreement)
SWEEP_TIMES = np.logspace(np.log10(10e-6), np.log10(25e-3), 25)   # s, 10 us to 25 ms
JITTER_F_LOW = 1 / T_RAMP                      # Hz: slower noise is an offset within one ramp
FOLD_BELOW, FOLD_SPAN = 0.02, 0.08            # V, VDD window of the fold sweep
EARLY_TIMES = [20e-6, 50e-6, 100e-6, 200e-6, 500e-6, 1e-3, 2e-3]   # s after the power-up ramp


def top_is_flat(netlist):
    """True if the netlist's perrail_reset is the extracted top, whose inner
    nets are flat (xdut.xlat_pl3), as signoff renames a deck's probes."""
    inside, leaves = False, 0
    with open(netlist) as fh:
        for ln in fh:
            words = ln.split()
            if words[:2] == [".subckt", "perrail_reset"]:
                inside = True
            elif inside and words[:1] == [".ends"]:
                break
            elif inside and words and words[0].lower().startswith("x") and \
                    words[-1].startswith("por_"):
                leaves += 1
    return leaves == 0


def _flatten_probes(line):
    """v(xdut.xlat.pl3) -> v(xdut.xlat_pl3) on save and write lines."""
    words = line.split()
    if not words or words[0] not in ("save", "write"):
        return line
    return " ".join(flat_name(w) if w.startswith("v(") else w for w in words)


def transistor_ramp(s, vdd):
    """The 1 ms ramp of the whole block: benches/ramp_1ms.sp on this netlist."""
    with open(os.path.join(ROOT, "benches", "ramp_1ms.sp")) as fh:
        lines = fh.read().splitlines()
    body = [ln for ln in lines[1:] if not ln.lower().startswith(".include ../spice/")]
    if top_is_flat(s.netlist):
        body = [_flatten_probes(ln) for ln in body]
    body = [ln.replace(".include harness.inc",
                       '.include "%s"' % os.path.join(ROOT, "benches", "harness.inc"))
            for ln in body]
    deck = ["* model bench: the transistor 1 ms ramp", '.include "%s"' % s.header,
            '.include "%s"' % s.netlist] + body
    folder = os.path.join(s.folder, "ramp_1ms")
    run_deck(folder, "run", "\n".join(deck) + "\n")
    runs = BENCHES["ramp_1ms"]
    try:
        waves = {key: load(run, folder, vdd) for key, run in runs.items()}
        figs = figures_of("ramp_1ms", waves, runs)
    except (RawError, MeasureError, fg.WindowError) as exc:
        raise SimError("ramp_1ms: %s" % exc)
    return figs["vrel"]


def characterise_detector(s):
    vdd, d1_grid, i_rep, vsg, i1 = ch.replica(s)
    leg_i, vgs_md, r2 = ch.lower_leg(s)
    trip_vdd, trip = ch.inv1_trip(s)
    en_vdd, en_i, en_v = ch.det_en_level(s)
    det = m.Detector(vdd=vdd, i_rep=i_rep, vsg_mr=vsg, d1_grid=d1_grid, i1=i1,
                     leg_i=leg_i, vgs_md=vgs_md, r2=r2, trip_vdd=trip_vdd, trip=trip,
                     en_vdd=en_vdd, en_i=en_i, en_v=en_v)
    v0 = m.release_static(det)
    if v0 is not None:
        # sweep the fold from just below the bare trip's root, where the root will lie
        v_from = v0 - float(m.det_en(det, v0)) - FOLD_BELOW
        det.fold_vdd, det.fold = ch.inv1_fold(s, trip_vdd, trip, v_from, v_from + FOLD_SPAN)
        v0 = m.release_static(det)
    if v0 is not None:
        e0 = float(m.det_en(det, v0))
        det.t_det = ch.detection_delay(s, v0, e0)
        det.noise_d1 = ch.d1_noise(s, v0, JITTER_F_LOW, e0)
    return det, v0


def characterise_brownout(s):
    vdd, vc, bo, i_bod = ch.bod_static(s)
    i_m9 = ch.latch_load(s)
    rv, rbo = ch.reset_level(s)
    t_chg, v_chg = ch.stored_level(s)
    b = m.BrownOut(vdd=vdd, vc=vc, bo=bo, i_out=i_bod + i_m9, c1=ch.c1(s),
                   vc0=float(v_chg[-1]), reset_vdd=rv, reset_bo=rbo)
    return b, t_chg, v_chg


def say(name, value, fmt="%.4f"):
    print(("%s = " + fmt) % (name, value))


def main():
    env = os.environ
    try:
        s = Setup(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_DIR"],
                  env.get("SIGNOFF_TEMP", "27"))
        vdd = float(env["SIGNOFF_VDD"])
    except KeyError as exc:
        print("error: %s not set: run as signoff's command bench" % exc, file=sys.stderr)
        return 2
    out = {"corner": env.get("SIGNOFF_CORNER", ""), "vdd": vdd, "temp": s.temp}
    try:
        det, v0 = characterise_detector(s)
        bod, t_chg, v_chg = characterise_brownout(s)
        floor, floor_4ktr = ch.rhigh_noise(s)
        vrel, why = transistor_ramp(s, vdd)
    except SimError as exc:
        print("error: model: %s; no figure printed" % exc, file=sys.stderr)
        return 2

    model_vrel = m.release_threshold(det, T_RAMP, vdd, v0)
    out["rhigh_noise_floor"] = [floor, floor_4ktr]
    if model_vrel is None:
        print("model_vrel: no value (d1 never reaches INV1's trip below 1.32 V)")
    else:
        point = m.operating_point(det, v0)
        slope = m.slope_difference(det, v0)
        say("model_vrel", model_vrel)
        say("model_v0", v0)
        say("t_det_ns", det.t_det * 1e9, "%.2f")
        say("slope_diff", slope, "%.3f")
        say("jitter_mv_estimate", m.jitter(det, v0) * 1e3, "%.3f")
        say("i_rep_ua", point["i_rep"] * 1e6, "%.4f")
        say("det_en_mv", point["det_en"] * 1e3, "%.2f")
        say("vsg_mr", point["vsg_mr"])
        say("mirror", point["mirror"], "%.4f")
        say("rds1_kohm", point["rds1"] / 1e3, "%.1f")
        say("r2_kohm", point["r2"] / 1e3, "%.1f")
        say("vgs_md", point["vgs_md"])
        say("vtrip1", point["vtrip1"])
        say("fold_mv", point["fold"] * 1e3, "%.2f")
        out.update(model_vrel=model_vrel, v0=v0, t_det=det.t_det, noise_d1=det.noise_d1,
                   slope_diff=slope, jitter=m.jitter(det, v0), at_v0=point,
                   ramp_sweep=[[t, m.release_threshold(det, t, vdd, v0)] for t in SWEEP_TIMES])
    if vrel is None:
        print("vrel: no value (%s)" % why)
    else:
        say("vrel", vrel)
    if model_vrel is not None and vrel is not None:
        say("error_mv", abs(model_vrel - vrel) * 1e3, "%.2f")
    out["vrel"] = vrel

    levels = {}
    for name, tf, vb in (("1us", 1e-6, 0.10), ("1ms", 1e-3, 0.10), ("25ms", 25e-3, 0.25)):
        lvl = m.brownout_level(bod, tf, v_bottom=vb)
        levels[name] = lvl
        if lvl is None:
            print("model_assert_%s: no value (bo never reaches the reset level)" % name)
        else:
            say("model_assert_" + name, lvl)
    say("model_cap_vdd", bod.vc0)
    say("model_c1_pf", bod.c1 * 1e12, "%.3f")
    # how soon after power-up the detector can fire: C1's level some time
    # after the 10 us ramp, and the model's level of a 1 ms fall from there
    early = []
    for t_after in EARLY_TIMES:
        vc_t = float(np.interp(t_after, t_chg, v_chg))
        early.append([t_after, vc_t, m.brownout_level(bod, 1e-3, vc_start=vc_t)])
    out.update(assert_levels=levels, vc0=bod.vc0, c1=bod.c1, early=early,
               fall_sweep=[[t, m.brownout_level(bod, t)] for t in SWEEP_TIMES])
    with open(os.path.join(s.folder, "model.json"), "w") as fh:
        json.dump(out, fh, indent=1)
    return 0


if __name__ == "__main__":
    sys.exit(main())
