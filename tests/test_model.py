"""Model equations."""
import numpy as np
import pytest

from pormodel import bench
from pormodel import model
from pormodel.sim import SimError

RR, R2, MIRROR = 300e3, 400e3, 0.25      # unequal, so that a swap shows
VSG, VGS_MD = 0.35, 0.2


def ratio_detector(trip0=0.35, trip_slope=0.0, r_en=0.0, lam=0.0, fold=0.0, t_det=0.0):
    """A detector whose parts are linear: I_R = (V - e - Vsg)/RR, I1 = m I_R
    (1 - lam (d1 - 0.3)), Vgs_MD flat, R2 fixed, det_en = r_en I_R, trip =
    trip0 + trip_slope V plus a fixed fold. Linear parts interpolate exactly."""
    v = np.linspace(0.0, 1.4, 141)
    d = np.linspace(0.0, 0.8, 41)
    i_rep = (v - VSG) / RR
    i1 = MIRROR * i_rep[:, None] * (1 - lam * (d[None, :] - 0.3))
    leg_i = np.linspace(-1e-6, 4e-6, 51)
    en_i = np.linspace(-1e-6, 4e-6, 6)
    return model.Detector(vdd=v, i_rep=i_rep, vsg_mr=np.full_like(v, VSG), d1_grid=d, i1=i1,
                          leg_i=leg_i, vgs_md=np.full_like(leg_i, VGS_MD), r2=np.full_like(leg_i, R2),
                          trip_vdd=v, trip=trip0 + trip_slope * v,
                          en_vdd=v, en_i=en_i, en_v=np.tile(r_en * en_i, (len(v), 1)),
                          fold_vdd=v, fold=np.full_like(v, fold), t_det=t_det)


def test_release_is_the_ratio_root():
    # I1 R2 = trip - Vgs_MD: I_R = 0.15 V / (m R2) = 1.5 uA, V0 = Vsg + RR I_R
    detector = ratio_detector()
    assert model.release_static(detector) == pytest.approx(VSG + RR * 0.15 / (MIRROR * R2), abs=1e-5)
    assert model.release_static(detector) == pytest.approx(0.80, abs=1e-5)


def test_no_release_when_d1_stays_below_the_trip():
    # The trip at 0.8 V needs I_R of 6 uA: VDD 2.15 V
    assert model.release_static(ratio_detector(trip0=0.8)) is None


def test_det_en_level_adds_to_the_release():
    # I_R at the root is fixed by the trip, so det_en adds r_en I_R = 9 mV
    detector = ratio_detector(r_en=6e3)
    assert float(model.det_en(detector, 0.809)) == pytest.approx(6e3 * 1.5e-6, rel=1e-3)
    assert model.release_static(detector) == pytest.approx(VSG + (RR + 6e3) * 1.5e-6, abs=1e-5)


def test_fold_raises_the_trip():
    detector = ratio_detector(fold=0.003)
    assert model.release_static(detector) == pytest.approx(VSG + RR * 0.153 / (MIRROR * R2), abs=1e-5)


def test_d1_takes_m1_current_at_its_own_drain():
    # d1 = Vgs_MD + R2 m I_R (1 - lam (d1 - 0.3)), solved for d1
    lam, v = 0.5, 1.0
    detector = ratio_detector(lam=lam)
    k = R2 * MIRROR * (v - VSG) / RR
    assert float(model.d1(detector, v)) == pytest.approx((VGS_MD + k * (1 + 0.3 * lam)) / (1 + k * lam),
                                                abs=1e-6)


def test_operating_point_reads_the_parts():
    detector = ratio_detector(r_en=6e3)
    v0 = model.release_static(detector)
    point = model.operating_point(detector, v0)
    assert point["rr"] == pytest.approx(RR, rel=1e-4)
    assert point["r2"] == pytest.approx(R2, rel=1e-6)
    assert point["mirror"] == pytest.approx(MIRROR, rel=1e-6)
    assert point["vgs_md"] == pytest.approx(VGS_MD)
    assert point["ratio_form"] == pytest.approx(v0, abs=1e-5)
    assert point["d1"] == pytest.approx(v0 * point["r_low"] / (point["r_low"] + point["rds1"]))


def test_ramp_term_is_delay_times_rate():
    detector = ratio_detector(t_det=100e-9)
    v0 = model.release_static(detector)
    assert model.release_threshold(detector, 10e-6, 1.2) == pytest.approx(v0 + 100e-9 * 1.2 / 10e-6)
    assert model.release_threshold(detector, 25e-3, 1.2) == pytest.approx(v0, abs=1e-5)


def test_jitter_is_noise_over_slope_difference():
    # d1 rises R2 m / RR = 1/3 V/V against the trip's 0.05 V/V
    detector = ratio_detector(trip0=0.3, trip_slope=0.05)
    detector.noise_d1 = 1e-3
    v0 = model.release_static(detector)
    assert v0 == pytest.approx((0.3 - VGS_MD + VSG / 3) / (1 / 3 - 0.05), abs=1e-5)
    assert model.slope_difference(detector, v0) == pytest.approx(1 / 3 - 0.05, abs=1e-6)
    assert model.jitter(detector, v0) == pytest.approx(1e-3 / (1 / 3 - 0.05), rel=1e-5)


def corner_env(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* no kit\n.temp 27\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    for name, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist),
                        ("SIGNOFF_DIR", tmp_path / "run"), ("SIGNOFF_VDD", "1.2"),
                        ("SIGNOFF_TEMP", "27")):
        monkeypatch.setenv(name, str(value))


def test_failed_simulation_exits_without_a_figure(monkeypatch, tmp_path, capsys):
    # The netlist holds no por_detector, so ngspice stops on the first deck
    corner_env(monkeypatch, tmp_path)
    assert bench.main() == 2
    out, err = capsys.readouterr()
    assert "model_vrel" not in out and "error_mv" not in out
    assert "replica" in err


def test_failed_ramp_exits_without_a_figure(monkeypatch, tmp_path, capsys):
    corner_env(monkeypatch, tmp_path)
    monkeypatch.setattr(bench, "characterise_detector", lambda setup: (ratio_detector(), 0.8))
    monkeypatch.setattr(bench, "characterise_brownout", lambda setup: (None, None, None))
    monkeypatch.setattr(bench.characterise, "rhigh_noise", lambda setup: (1.0, 1.0))

    def no_ramp(setup, vdd):
        raise SimError("ramp_1ms: ngspice exit 1")

    monkeypatch.setattr(bench, "transistor_ramp", no_ramp)
    assert bench.main() == 2
    out, _ = capsys.readouterr()
    assert out == ""


def brownout(i_out=0.0, vc0=1.0):
    """bo = max(0, Vc - VDD - 0.4) (M5 turns on 0.4 V below C1); reset at bo 0.1 V."""
    vdd = np.linspace(0, 1.2, 121)
    vc = np.linspace(0, 1.32, 133)
    bo = np.maximum(0.0, vc[None, :] - vdd[:, None] - 0.4)
    return model.BrownOut(vdd=vdd, vc=vc, bo=bo, i_out=np.full_like(bo, i_out), c1=10e-12,
                          vc0=vc0, reset_vdd=vdd, reset_bo=np.full_like(vdd, 0.1))


def test_brownout_without_droop_asserts_at_the_static_level():
    bod = brownout()
    # bo = 1.0 - V - 0.4 reaches 0.1 at V = 0.5
    assert model.brownout_level(bod, 1e-3) == pytest.approx(0.5, abs=2e-3)


def test_droop_lowers_the_brownout_level():
    bod = brownout(i_out=1e-9)            # 1 nA out of 10 pF: 0.1 V/ms
    slow = model.brownout_level(bod, 1e-3)
    assert slow < 0.5 - 0.02
    assert model.droop_at(bod, 1e-3) == pytest.approx(1.0 - 0.1, abs=2e-3)


def test_no_assertion_when_c1_follows_the_rail():
    bod = brownout(i_out=20e-9)           # 2 V/ms: C1 empties before M5 can turn on
    assert model.brownout_level(bod, 1e-3) is None
