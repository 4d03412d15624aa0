"""The model's equations on parameters with known answers (pormodel.model)."""
import numpy as np
import pytest

from pormodel import model as m


def linear_detector(k=0.6, trip0=0.1, trip_slope=0.3, rds_ratio=0.0, t_det=0.0):
    """d1 = k V / (1 + rds_ratio), trip = trip0 + trip_slope V: root known."""
    v = np.linspace(0.45, 1.32, 200)
    r = np.full_like(v, 1e6)
    return m.Detector(vdd=v, k=np.full_like(v, k), r_string=r, rds1=r * rds_ratio,
                      trip_vdd=v, trip=trip0 + trip_slope * v, t_det=t_det)


def test_release_is_the_root_of_d1_against_the_trip():
    # 0.6 V = 0.1 + 0.3 V at V = 1/3: below V_LOW, where the model looks for no root
    assert m.release_static(linear_detector(trip0=0.1)) is None
    det = linear_detector(trip0=0.2)            # 0.6 V = 0.2 + 0.3 V at V = 2/3
    assert m.release_static(det) == pytest.approx(0.2 / 0.3, abs=1e-5)


def test_m1_resistance_divides_d1():
    det = linear_detector(trip0=0.2, rds_ratio=1.0)   # d1 = 0.3 V: never meets 0.2 + 0.3 V
    assert m.release_static(det) is None
    det = linear_detector(k=0.9, trip0=0.2, rds_ratio=0.5)   # d1 = 0.6 V
    assert m.release_static(det) == pytest.approx(0.2 / 0.3, abs=1e-5)


def test_ramp_term_is_delay_times_rate():
    det = linear_detector(trip0=0.2, t_det=100e-9)
    v0 = m.release_static(det)
    assert m.release_threshold(det, 10e-6, 1.2) == pytest.approx(v0 + 100e-9 * 1.2 / 10e-6)
    assert m.release_threshold(det, 25e-3, 1.2) == pytest.approx(v0, abs=1e-5)


def test_jitter_is_noise_over_slope_difference():
    det = linear_detector(trip0=0.2)
    det.noise_d1 = 1e-3
    v0 = m.release_static(det)
    assert m.slope_difference(det, v0) == pytest.approx(0.3, abs=1e-6)
    assert m.jitter(det, v0) == pytest.approx(1e-3 / 0.3, rel=1e-6)


def brownout(i_out=0.0, vc0=1.0):
    """bo = max(0, Vc - VDD - 0.4) (M5 turns on 0.4 V below C1); reset at bo 0.1 V."""
    vdd = np.linspace(0, 1.2, 121)
    vc = np.linspace(0, 1.32, 133)
    bo = np.maximum(0.0, vc[None, :] - vdd[:, None] - 0.4)
    return m.BrownOut(vdd=vdd, vc=vc, bo=bo, i_out=np.full_like(bo, i_out), c1=10e-12,
                      vc0=vc0, reset_vdd=vdd, reset_bo=np.full_like(vdd, 0.1))


def test_brownout_without_droop_asserts_at_the_static_level():
    b = brownout()
    # bo = 1.0 - V - 0.4 reaches 0.1 at V = 0.5
    assert m.brownout_level(b, 1e-3) == pytest.approx(0.5, abs=2e-3)


def test_droop_lowers_the_brownout_level():
    b = brownout(i_out=1e-9)            # 1 nA out of 10 pF: 0.1 V/ms
    slow = m.brownout_level(b, 1e-3)
    assert slow < 0.5 - 0.02
    assert m.droop_at(b, 1e-3) == pytest.approx(1.0 - 0.1, abs=2e-3)


def test_no_assertion_when_c1_follows_the_rail():
    b = brownout(i_out=20e-9)           # 2 V/ms: C1 empties before M5 can turn on
    assert m.brownout_level(b, 1e-3) is None
