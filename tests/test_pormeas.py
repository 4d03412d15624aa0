"""Measurement tests."""
import glob
import json
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from pormeas import figures  # noqa: E402
from pormeas.rawfile import RawError, read_one  # noqa: E402
from rawwrite import plot_bytes, write_raw  # noqa: E402

CASES = sorted(glob.glob(os.path.join(ROOT, "tests", "cases", "*.json")))


def load(path):
    with open(path) as fh:
        return json.load(fh)


def arr(x):
    return np.asarray(x, dtype=float)


def by_kind(kind):
    return [pytest.param(c, id=os.path.basename(c)[:-5]) for c in CASES if load(c)["kind"] == kind]


def test_cases_exist():
    kinds = {load(c)["kind"] for c in CASES}
    assert kinds == {"release", "assertion", "ratio", "mean", "raw", "post", "edge", "margin",
                     "valid"}


@pytest.mark.parametrize("path", by_kind("release"))
def test_release(path):
    c = load(path)
    value, reasserts, _ = figures.release(arr(c["t"]), arr(c["vdd"]), arr(c["out"]), *c["window"])
    want = c["expect"]
    if want["value"] is None:
        assert value is None
    else:
        assert value == pytest.approx(want["value"], abs=1e-9)
    assert reasserts == want["reasserts"]


@pytest.mark.parametrize("path", by_kind("assertion"))
def test_assertion(path):
    c = load(path)
    value, _ = figures.assertion(arr(c["t"]), arr(c["vdd"]), arr(c["out"]), *c["window"])
    if c["expect"]["value"] is None:
        assert value is None
    else:
        assert value == pytest.approx(c["expect"]["value"], abs=1e-9)


@pytest.mark.parametrize("path", by_kind("ratio"))
def test_ratio(path):
    c = load(path)
    value = figures.min_ratio(arr(c["t"]), arr(c["vdd"]), arr(c["out"]), *c["window"])
    assert value == pytest.approx(c["expect"]["value"], abs=1e-9)


@pytest.mark.parametrize("path", by_kind("mean"))
def test_mean_current(path):
    c = load(path)
    value = figures.mean_current(arr(c["t"]), arr(c["i"]), *c["window"])
    assert value == pytest.approx(c["expect"]["value"], rel=1e-6)


def _write(path, plots, truncate_short=None):
    size = len(b"".join(plot_bytes(p) for p in plots))
    write_raw(path, [{k: arr(v) for k, v in p.items()} for p in plots],
              truncate=None if truncate_short is None else size - truncate_short)


@pytest.mark.parametrize("path", by_kind("raw"))
def test_raw(path, tmp_path):
    c = load(path)
    raw = tmp_path / "case.raw"
    _write(raw, c["plots"], c.get("truncate_short"))
    if c["expect"] == "ok":
        w = read_one(str(raw), c["vectors"])
        assert len(w["time"]) == len(c["plots"][0]["time"])
    else:
        with pytest.raises(RawError):
            read_one(str(raw), c["vectors"])


@pytest.mark.parametrize("path", by_kind("edge"))
def test_edge_time(path):
    c = load(path)
    value = figures.edge_time(arr(c["t"]), arr(c["vdd"]), arr(c["x"]), *c["window"])
    assert value == pytest.approx(c["expect"]["value"], abs=1e-12)


@pytest.mark.parametrize("path", by_kind("margin"))
def test_set_margin(path):
    c = load(path)
    value = figures.set_margin(arr(c["t"]), arr(c["vdd"]), arr(c["pl3"]), arr(c["pl4"]), arr(c["pl5"]),
                          *c["window"])
    if c["expect"]["value"] is None:
        assert value is None
    else:
        assert value == pytest.approx(c["expect"]["value"], abs=1e-9)


@pytest.mark.parametrize("path", by_kind("valid"))
def test_valid_from(path):
    c = load(path)
    value = figures.valid_from(arr(c["t"]), arr(c["vdd"]), arr(c["out"]), *c["window"])
    if c["expect"]["value"] is None:
        assert value is None
    else:
        assert value == pytest.approx(c["expect"]["value"], abs=1e-9)


def test_window_not_covered():
    t = np.linspace(0, 1e-3, 11)
    with pytest.raises(figures.WindowError):
        figures.release(t, t, t, 0, 2e-3)


@pytest.mark.parametrize("path", by_kind("post"))
def test_post(path, tmp_path):
    """Post on a run folder of raw files, as signoff runs it."""
    c = load(path)
    for name, plots in c["files"].items():
        _write(tmp_path / name, plots)
    proc = subprocess.run([sys.executable, "-m", "pormeas.post", c["bench"], "--dir",
                           str(tmp_path), "--vdd", str(c["vdd"])],
                          cwd=ROOT, capture_output=True, text=True)
    found = {}
    for line in proc.stdout.splitlines():
        if " = " in line:
            k, _, v = line.partition(" = ")
            found[k.strip()] = float(v)
    if c["expect"] == "error":
        assert proc.returncode != 0
        assert found == {}, "a failed measurement printed figures"
    else:
        assert proc.returncode == 0, proc.stderr
        for k, v in c["expect"].items():
            assert found[k] == pytest.approx(v, abs=c["tolerance"]), k
        for k in c.get("absent", []):
            assert k not in found, k


def test_post_real_truncation(tmp_path):
    """A raw file cut short mid-record stops post."""
    c = load(os.path.join(ROOT, "tests", "cases", "post_brownout_good.json"))
    for name, plots in c["files"].items():
        _write(tmp_path / name, plots, truncate_short=13)
    proc = subprocess.run([sys.executable, "-m", "pormeas.post", "brownout", "--dir",
                           str(tmp_path), "--vdd", "1.2"], cwd=ROOT, capture_output=True, text=True)
    assert proc.returncode == 2
    assert " = " not in proc.stdout
