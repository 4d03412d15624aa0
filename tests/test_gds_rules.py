"""Layout rule figure tests."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PYTHON = sys.executable


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    subprocess.run([PYTHON, os.path.join(ROOT, "tests", "cases", "make_gds_cases.py"), str(folder)],
                   check=True)
    return folder


def rules(path):
    return subprocess.run([PYTHON, os.path.join(ROOT, "tools", "gds_rules.py"), str(path)],
                          capture_output=True, text=True)


def figure(out, name):
    return float(out.stdout.split(f"{name} = ")[1].split()[0])


@pytest.mark.parametrize("name, text", [
    ("near.gds", "LU.b: met"),
    ("tm2_short_run.gds", "tm2_wide_space_um = none within"),
    ("tm2_narrow.gds", "tm2_wide_space_um: no line wider than 5 um on TopMetal2"),
])
def test_met(cases, name, text):
    out = rules(cases / name)
    assert out.returncode == 0, out.stdout + out.stderr
    assert text in out.stdout


def test_tie_far_is_not_met(cases):
    out = rules(cases / "far.gds")
    assert out.returncode == 1
    assert "LU.b: not met" in out.stdout
    assert 29.0 < figure(out, "lu_b_max_um") < 31.5


def test_two_wide_lines_too_close(cases):
    out = rules(cases / "wide_m2.gds")
    assert out.returncode == 1
    assert "m2_wide_space_um = 0.220" in out.stdout
    assert "M2.e: not met" in out.stdout


@pytest.mark.parametrize("name, status, space, verdict", [
    ("tm2_close.gds", 1, 4.8, "TM2.bR: not met"),
    ("tm2_apart.gds", 0, 5.2, "TM2.bR: met"),
])
def test_topmetal2_space(cases, name, status, space, verdict):
    out = rules(cases / name)
    assert out.returncode == status, out.stdout + out.stderr
    assert figure(out, "tm2_wide_space_um") == pytest.approx(space, abs=1e-3)
    assert verdict in out.stdout


@pytest.mark.parametrize("name", ["tm2_gaps_up.gds", "tm2_gaps_down.gds"])
def test_topmetal2_smallest_gap(cases, name):
    out = rules(cases / name)
    assert out.returncode == 1
    assert figure(out, "tm2_wide_space_um") == pytest.approx(4.9, abs=1e-3)


def test_unreadable_file_stops(cases):
    assert rules(cases / "garbage.gds").returncode == 2
    assert rules(cases / "missing.gds").returncode == 2
