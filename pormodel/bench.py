"""Model bench."""
import json
import os
import sys

import numpy as np

from pormeas.figures import WindowError
from pormeas.post import MeasureError, figures_of, load
from pormeas.rawfile import RawError, flat_name
from pormeas.schedules import BENCHES

from . import characterise
from . import model
from .sim import Setup, SimError, run_deck

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
T_RAMP = 1e-3                                  # s, the row's ramp (model_agreement)
SWEEP_TIMES = np.logspace(np.log10(10e-6), np.log10(25e-3), 25)   # s, 10 us to 25 ms
JITTER_F_LOW = 1 / T_RAMP                      # Hz, slower noise is an offset within one ramp
FOLD_BELOW, FOLD_SPAN = 0.02, 0.08            # V, VDD window of the fold sweep
EARLY_TIMES = [20e-6, 50e-6, 100e-6, 200e-6, 500e-6, 1e-3, 2e-3]   # s after the power-up ramp


def top_is_flat(netlist):
    """True if the netlist's perrail_reset is the extracted top, whose inner
    nets are flat (xdut.xlat_pl3)."""
    inside, leaves = False, 0
    with open(netlist) as fh:
        for line in fh:
            words = line.split()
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
    return " ".join(flat_name(word) if word.startswith("v(") else word for word in words)


def transistor_ramp(setup, vdd):
    """The whole block's 1 ms ramp: benches/ramp_1ms.sp on this netlist."""
    with open(os.path.join(ROOT, "benches", "ramp_1ms.sp")) as fh:
        lines = fh.read().splitlines()

    # Put the deck on the corner's header and netlist
    body = [line for line in lines[1:] if not line.lower().startswith(".include ../spice/")]
    if top_is_flat(setup.netlist):
        body = [_flatten_probes(line) for line in body]
    body = [line.replace(".include harness.inc",
                         '.include "%s"' % os.path.join(ROOT, "benches", "harness.inc"))
            for line in body]
    deck = ["* model bench: the transistor 1 ms ramp", '.include "%s"' % setup.header,
            '.include "%s"' % setup.netlist] + body

    # Run and measure it
    folder = os.path.join(setup.folder, "ramp_1ms")
    run_deck(folder, "run", "\n".join(deck) + "\n")
    runs = BENCHES["ramp_1ms"]
    try:
        waves = {key: load(run, folder, vdd) for key, run in runs.items()}
        found = figures_of("ramp_1ms", waves, runs)
    except (RawError, MeasureError, WindowError) as exc:
        raise SimError("ramp_1ms: %s" % exc)
    return found["vrel"]


def characterise_detector(setup):
    vdd, d1_grid, i_rep, vsg, i1 = characterise.replica(setup)
    leg_i, vgs_md, r2 = characterise.lower_leg(setup)
    trip_vdd, trip = characterise.inv1_trip(setup)
    en_vdd, en_i, en_v = characterise.det_en_level(setup)
    detector = model.Detector(vdd=vdd, i_rep=i_rep, vsg_mr=vsg, d1_grid=d1_grid, i1=i1,
                              leg_i=leg_i, vgs_md=vgs_md, r2=r2, trip_vdd=trip_vdd, trip=trip,
                              en_vdd=en_vdd, en_i=en_i, en_v=en_v)
    v0 = model.release_static(detector)
    if v0 is not None:
        # Sweep the fold from just below the bare trip's root, where the root will lie
        v_from = v0 - float(model.det_en(detector, v0)) - FOLD_BELOW
        detector.fold_vdd, detector.fold = characterise.inv1_fold(setup, trip_vdd, trip, v_from,
                                                                  v_from + FOLD_SPAN)
        v0 = model.release_static(detector)
    if v0 is not None:
        e0 = float(model.det_en(detector, v0))
        detector.t_det = characterise.detection_delay(setup, v0, e0)
        detector.noise_d1 = characterise.d1_noise(setup, v0, JITTER_F_LOW, e0)
    return detector, v0


def characterise_brownout(setup):
    vdd, vc, bo, i_bod = characterise.bod_static(setup)
    i_m9 = characterise.latch_load(setup)
    reset_vdd, reset_bo = characterise.reset_level(setup)
    t_charge, v_charge = characterise.stored_level(setup)
    brownout = model.BrownOut(vdd=vdd, vc=vc, bo=bo, i_out=i_bod + i_m9, c1=characterise.c1(setup),
                              vc0=float(v_charge[-1]), reset_vdd=reset_vdd, reset_bo=reset_bo)
    return brownout, t_charge, v_charge


def say(name, value, fmt="%.4f"):
    print(("%s = " + fmt) % (name, value))


def main():
    env = os.environ
    try:
        setup = Setup(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_DIR"],
                      env.get("SIGNOFF_TEMP", "27"))
        vdd = float(env["SIGNOFF_VDD"])
    except KeyError as exc:
        print("error: %s not set: run as signoff's command bench" % exc, file=sys.stderr)
        return 2
    result = {"corner": env.get("SIGNOFF_CORNER", ""), "vdd": vdd, "temp": setup.temp}

    # Simulate the leaves and the whole block's ramp
    try:
        detector, v0 = characterise_detector(setup)
        brownout, t_charge, v_charge = characterise_brownout(setup)
        floor, floor_4ktr = characterise.rhigh_noise(setup)
        vrel, why = transistor_ramp(setup, vdd)
    except SimError as exc:
        print("error: model: %s; no figure printed" % exc, file=sys.stderr)
        return 2

    # Print the release
    model_vrel = model.release_threshold(detector, T_RAMP, vdd, v0)
    result["rhigh_noise_floor"] = [floor, floor_4ktr]
    if model_vrel is None:
        print("model_vrel: no value (d1 never reaches INV1's trip below 1.32 V)")
    else:
        point = model.operating_point(detector, v0)
        slope = model.slope_difference(detector, v0)
        say("model_vrel", model_vrel)
        say("model_v0", v0)
        say("t_det_ns", detector.t_det * 1e9, "%.2f")
        say("slope_diff", slope, "%.3f")
        say("jitter_mv_estimate", model.jitter(detector, v0) * 1e3, "%.3f")
        say("i_rep_ua", point["i_rep"] * 1e6, "%.4f")
        say("det_en_mv", point["det_en"] * 1e3, "%.2f")
        say("vsg_mr", point["vsg_mr"])
        say("mirror", point["mirror"], "%.4f")
        say("rds1_kohm", point["rds1"] / 1e3, "%.1f")
        say("r2_kohm", point["r2"] / 1e3, "%.1f")
        say("vgs_md", point["vgs_md"])
        say("vtrip1", point["vtrip1"])
        say("fold_mv", point["fold"] * 1e3, "%.2f")
        result.update(model_vrel=model_vrel, v0=v0, t_det=detector.t_det, noise_d1=detector.noise_d1,
                      slope_diff=slope, jitter=model.jitter(detector, v0), at_v0=point,
                      ramp_sweep=[[t, model.release_threshold(detector, t, vdd, v0)] for t in SWEEP_TIMES])
    if vrel is None:
        print("vrel: no value (%s)" % why)
    else:
        say("vrel", vrel)
    if model_vrel is not None and vrel is not None:
        say("error_mv", abs(model_vrel - vrel) * 1e3, "%.2f")
    result["vrel"] = vrel

    # Print the brown-out levels
    levels = {}
    for name, t_fall, v_bottom in (("1us", 1e-6, 0.10), ("1ms", 1e-3, 0.10), ("25ms", 25e-3, 0.25)):
        level = model.brownout_level(brownout, t_fall, v_bottom=v_bottom)
        levels[name] = level
        if level is None:
            print("model_assert_%s: no value (bo never reaches the reset level)" % name)
        else:
            say("model_assert_" + name, level)
    say("model_cap_vdd", brownout.vc0)
    say("model_c1_pf", brownout.c1 * 1e12, "%.3f")

    # Fall 1 ms from C1's level some time after power-up
    early = []
    for t_after in EARLY_TIMES:
        vc = float(np.interp(t_after, t_charge, v_charge))
        early.append([t_after, vc, model.brownout_level(brownout, 1e-3, vc_start=vc)])

    # Write the sweeps for make model-sweeps
    result.update(assert_levels=levels, vc0=brownout.vc0, c1=brownout.c1, early=early,
                  fall_sweep=[[t, model.brownout_level(brownout, t)] for t in SWEEP_TIMES])
    with open(os.path.join(setup.folder, "model.json"), "w") as fh:
        json.dump(result, fh, indent=1)
    return 0


if __name__ == "__main__":
    sys.exit(main())
