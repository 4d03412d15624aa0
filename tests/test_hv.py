"""Tests of the second rail's measurements."""
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from pormeas import devices, hv  # noqa: E402
from pormeas.rawfile import RawError  # noqa: E402
from rawwrite import write_raw  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    with open(os.path.join(CASES, name)) as fh:
        return fh.read()


def ramp(t, t0, t1, top):
    return np.clip((t - t0) / (t1 - t0), 0, 1) * top


def step(t, t_edge, low, high):
    return np.where(t >= t_edge, high, low)


T = np.linspace(0, 40e-6, 40001)
VDD = np.full_like(T, 1.2)


# Release and assertion

def test_release_known_answer():
    vdd2 = ramp(T, 10e-6, 20e-6, 3.3)
    out = step(T, 10e-6 + 2.2 / 3.3 * 10e-6, 0.0, 1.2)
    value, reasserts, _ = hv.release(T, VDD, vdd2, out, 5e-6, 40e-6)
    assert value == pytest.approx(2.2, abs=2e-3)
    assert reasserts == 0


def test_release_reads_vdd2_not_vdd():
    vdd2 = ramp(T, 10e-6, 20e-6, 1.8)
    out = step(T, 15e-6, 0.0, 1.2)
    value, _, _ = hv.release(T, VDD, vdd2, out, 5e-6, 40e-6)
    assert value == pytest.approx(0.9, abs=2e-3)


def test_release_that_falls_back_has_no_value():
    vdd2 = ramp(T, 10e-6, 20e-6, 3.3)
    out = np.where((T > 15e-6) & (T < 17e-6), 1.2, 0.0)
    value, reasserts, why = hv.release(T, VDD, vdd2, out, 5e-6, 40e-6)
    assert value is None and reasserts == 1 and "falls back" in why


def test_release_already_high_has_no_value():
    vdd2 = ramp(T, 10e-6, 20e-6, 3.3)
    value, _, why = hv.release(T, VDD, vdd2, VDD.copy(), 5e-6, 40e-6)
    assert value is None and "already released" in why


def test_assertion_known_answer():
    vdd2 = 3.3 - ramp(T, 10e-6, 20e-6, 3.2)
    out = step(T, 18e-6, 1.2, 0.0)
    value, _ = hv.assertion(T, VDD, vdd2, out, 5e-6, 40e-6)
    assert value == pytest.approx(3.3 - 0.8 * 3.2, abs=2e-3)


def test_absent_time_known_answer():
    vdd2 = 3.3 - ramp(T, 10e-6, 20e-6, 3.3)
    t_half = 10e-6 + (3.3 - 0.5) / 3.3 * 10e-6
    out = step(T, t_half + 7e-6, 1.2, 0.0)
    assert hv.absent_time(T, VDD, vdd2, out, 5e-6, 40e-6) == pytest.approx(7e-6, abs=2e-9)


def test_edge_delay_sign_and_size():
    lead = step(T, 20e-6, 0.0, 1.2)
    late = step(T, 20.3e-6, 0.0, 1.2)
    early = step(T, 19.6e-6, 0.0, 1.2)
    assert hv.edge_delay(T, VDD, lead, late, 0, 40e-6, True) == pytest.approx(0.3e-6, abs=2e-9)
    assert hv.edge_delay(T, VDD, lead, early, 0, 40e-6, True) == pytest.approx(-0.4e-6, abs=2e-9)


# Largest shift over the codes, in both orders

@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0)])
def test_shift_is_the_largest(order):
    shifts_mv = [5.0, 20.0, 40.0, 10.0]
    waves, runs = {}, hv.BENCHES["ramps_hv"]
    for code in range(4):
        base = [1.2, 1.7, 2.1, 2.3][code]
        for ramp_key, shift in (("10us", 0.0), ("25ms", shifts_mv[order[code]] * 1e-3)):
            key = "%s_c%d" % (ramp_key, code)
            t = np.linspace(0, runs[key].stop, 20001)
            vdd2 = np.interp(t, *zip(*runs[key].points("vdd2", 1.2, 3.3)))
            out = np.where((t >= hv.T2) & (vdd2 >= base + shift), 1.2, 0.0)
            waves[key] = {"time": t, "v(vdd)": np.full_like(t, 1.2), "v(vdd2)": vdd2,
                          "v(por2_out_b)": out}
    found = hv.figures_of("ramps_hv", waves, runs, 1.2, 3.3)
    expected = max(shifts_mv[order[c]] * 1e-3 / hv.RAILS[c] * 100 for c in range(4))
    assert found["shift_pct"][0] == pytest.approx(expected, rel=0.02)
    assert found["codes_in_order"][0] == 1.0


# Device voltages

def test_devices_flatten_two_levels():
    subckts, top = devices.parse(case("hv_netlist_good.sp"))
    found = devices.devices(subckts, [w for w in top if w[0] == "xdut"])
    assert [(f, p) for f, p, _ in found] == [("lv", "xdut.xl1.xn"), ("hv", "xdut.xl1.xp"),
                                             ("lv", "xdut.xl2.xn"), ("hv", "xdut.xl2.xp")]
    assert found[0][2] == ["xdut.mid", "in", "0", "0"]
    assert found[3][2] == ["out", "xdut.mid", "rail", "rail"]


@pytest.mark.parametrize("first, second", [(0.9, 1.4), (1.4, 0.9)])
def test_max_across_picks_the_worst_device(first, second):
    subckts, top = devices.parse(case("hv_netlist_good.sp"))
    found = devices.devices(subckts, [w for w in top if w[0] == "xdut"])
    t = np.linspace(0, 1, 11)
    plot = {"time": t, "v(in)": np.zeros_like(t), "v(xdut.mid)": np.full_like(t, first),
            "v(out)": np.full_like(t, second), "v(rail)": np.full_like(t, 3.3)}
    plot["v(xdut.mid)"][5] = first + 0.05
    worst = devices.max_across(plot, found)
    assert worst["lv"][0] == pytest.approx(max(first + 0.05, second))
    assert worst["lv"][1] == ("xdut.xl1.xn" if first + 0.05 > second else "xdut.xl2.xn")
    assert worst["hv"][0] == pytest.approx(3.3)


def test_max_across_missing_net_fails():
    subckts, top = devices.parse(case("hv_netlist_good.sp"))
    found = devices.devices(subckts, [w for w in top if w[0] == "xdut"])
    t = np.linspace(0, 1, 11)
    with pytest.raises(devices.NetlistError):
        devices.max_across({"time": t, "v(in)": t}, found)


@pytest.mark.parametrize("name", ["hv_netlist_no_ends.sp", "hv_netlist_ports.sp"])
def test_garbled_netlist_fails(name):
    with pytest.raises(devices.NetlistError):
        subckts, top = devices.parse(case(name))
        devices.devices(subckts, top)


# The post script on raw files

def test_post_refuses_a_short_raw(tmp_path):
    run = hv.BENCHES["ramp_100us_hv"]["100us"]
    t = np.linspace(0, run.stop / 2, 101)
    write_raw(str(tmp_path / run.raw), [{"time": t, "v(vdd)": t, "v(vdd2)": t, "v(por2_out_b)": t}])
    with pytest.raises(hv.MeasureError):
        hv.load(run, str(tmp_path), 1.2, 3.3)


def test_post_refuses_a_missing_vector(tmp_path):
    run = hv.BENCHES["ramp_100us_hv"]["100us"]
    t = np.linspace(0, run.stop, 101)
    write_raw(str(tmp_path / run.raw), [{"time": t, "v(vdd)": t, "v(vdd2)": t}])
    with pytest.raises(RawError):
        hv.load(run, str(tmp_path), 1.2, 3.3)


def test_post_refuses_a_wrong_schedule(tmp_path):
    run = hv.BENCHES["ramp_100us_hv"]["100us"]
    t = np.linspace(0, run.stop, 2001)
    vdd = np.interp(t, *zip(*run.points("vdd", 1.2, 3.3)))
    vdd2 = np.interp(t, *zip(*run.points("vdd2", 1.2, 3.0)))
    write_raw(str(tmp_path / run.raw), [{"time": t, "v(vdd)": vdd, "v(vdd2)": vdd2,
                                         "v(por2_out_b)": vdd}])
    with pytest.raises(hv.MeasureError):
        hv.load(run, str(tmp_path), 1.2, 3.3)


def test_saved_nets_are_current():
    sys.path.insert(0, os.path.join(ROOT, "tools"))
    import hv_nets
    with open(hv_nets.OUT) as fh:
        assert fh.read() == hv_nets.text()[0], "benches/hv_nets.inc is stale: run tools/hv_nets.py"


def test_held_from_known_answer():
    vdd = ramp(T, 1e-6, 11e-6, 1.2)
    out = np.where(vdd < 0.3, vdd / 2, 0.05 * vdd)
    assert hv.held_from(vdd, out) == pytest.approx(0.3, abs=1e-3)
    out[(vdd > 0.6) & (vdd < 0.61)] = 0.3
    assert hv.held_from(vdd, out) == pytest.approx(0.61, abs=1e-3)
    assert hv.held_from(vdd, np.zeros_like(vdd)) == pytest.approx(0.0, abs=1e-9)
    out[-1] = 1.0
    assert hv.held_from(vdd, out) is None


def test_edge_delay_ignores_the_bottom_of_the_ramp():
    vdd = ramp(T, 1e-6, 11e-6, 1.2)
    lead = np.where(T > 8e-6, vdd, 0.0)
    follow = np.where(T > 8.2e-6, vdd, 0.0)
    follow[(T > 1.01e-6) & (T < 1.05e-6)] = 0.01
    assert hv.edge_delay(T, vdd, lead, follow, 0, 40e-6, True) == pytest.approx(0.2e-6, abs=2e-9)


def test_post_refuses_a_code_out_of_range():
    assert hv.main(["ramp_100us_hv", "--dir", CASES, "--vdd", "1.2", "--vdd2", "3.3",
                    "--code", "5"]) == 2
