"""tools/gds_rules.py on small GDS cases made at test time.

The layout's own rule figures (LU.b, wide-line spacing) must say "not met"
where a case breaks a rule, and stop with status 2 on a file it cannot read.
It runs under $PYTHON_EXE, the Python with KLayout's module (.ci/run sets
it); without that module the test fails, never skips.
"""
import os
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PY = os.environ.get("PYTHON_EXE", "python3")


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    subprocess.run([PY, os.path.join(ROOT, "tests", "cases", "make_gds_cases.py"), str(folder)],
                   check=True)
    return folder


def rules(path):
    return subprocess.run([PY, os.path.join(ROOT, "tools", "gds_rules.py"), str(path)],
                          capture_output=True, text=True)


def test_tie_near_is_met(cases):
    out = rules(cases / "near.gds")
    assert out.returncode == 0, out.stdout + out.stderr
    assert "LU.b: met" in out.stdout


def test_tie_far_is_not_met(cases):
    out = rules(cases / "far.gds")
    assert out.returncode == 1
    assert "LU.b: not met" in out.stdout
    lu = float(out.stdout.split("lu_b_max_um = ")[1].split()[0])
    assert 29.0 < lu < 31.5


def test_two_wide_lines_too_close(cases):
    out = rules(cases / "wide_m2.gds")
    assert out.returncode == 1
    assert "m2_wide_space_um = 0.220" in out.stdout
    assert "M2.e: not met" in out.stdout


def test_unreadable_file_stops(cases):
    assert rules(cases / "garbage.gds").returncode == 2
    assert rules(cases / "missing.gds").returncode == 2
