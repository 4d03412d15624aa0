"""Tests of the integrator sweep's decks and collector (tools/integrator.py)."""
import importlib.util
import os
import re
import shutil

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


@pytest.fixture(scope="module")
def integrator():
    spec = importlib.util.spec_from_file_location("integrator", os.path.join(ROOT, "tools", "integrator.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def tran_lines(deck):
    return re.findall(r"^\s*tran .*$", deck, re.M)


@pytest.mark.parametrize("bench", ["ramp_1ms", "ramps"])
def test_gear2_keeps_the_harness_options_without_order_and_cap(integrator, at_root, bench):
    deck = integrator.variant_deck(bench, "gear2")
    assert ".options maxord" not in deck
    assert re.search(r"^\.options method=gear .*chgtol=1e-17", deck, re.M)
    assert ".include harness.inc" not in deck
    for line in tran_lines(deck):
        assert len(line.split()) == 5, line  # tran TSTEP TSTOP TSTART uic


@pytest.mark.parametrize("bench", ["ramp_1ms", "ramps"])
def test_defaults_drop_every_option(integrator, at_root, bench):
    deck = integrator.variant_deck(bench, "defaults")
    code = [line for line in deck.splitlines() if not line.startswith("*")]
    assert not [line for line in code if line.lower().startswith(".option")]
    assert tran_lines(deck)
    for line in tran_lines(deck):
        assert len(line.split()) == 5, line


def test_stop_message_gives_time_and_node(integrator, tmp_path):
    shutil.copy(os.path.join(CASES, "stop_run.log"), tmp_path / "run.log")
    message, at, node = integrator.stop_of(str(tmp_path))
    assert message.startswith("Timestep too small")
    assert (at, node) == ("7.98575e-06", "vdd")


def test_clean_log_has_no_stop(integrator, tmp_path):
    (tmp_path / "run.log").write_text("No. of Data Rows : 5110\n")
    assert integrator.stop_of(str(tmp_path)) == ("", "", "")


def test_run_folder_takes_the_exact_temperature(integrator, tmp_path, monkeypatch):
    # 5 C must not take the 55 C folder, nor ff the ff_rwcs_cold_1v08 one
    monkeypatch.setattr(integrator, "BUILD", str(tmp_path))
    spec = tmp_path / "ramp_1ms" / "spec" / "ramp_1ms_gear2"
    for name in ["tt_temp_5.0", "tt_temp_55.0"]:
        (spec / name).mkdir(parents=True)
    spec = tmp_path / "ramps" / "spec" / "ramps_gear2"
    for name in ["ff", "ff_rwcs_cold_1v08"]:
        (spec / name).mkdir(parents=True)
    assert integrator.run_folder("ramp_1ms", "ramp_1ms_gear2", "tt", 5).endswith("tt_temp_5.0")
    assert integrator.run_folder("ramp_1ms", "ramp_1ms_gear2", "tt", 55).endswith("tt_temp_55.0")
    assert integrator.run_folder("ramp_1ms", "ramp_1ms_gear2", "tt", 10) is None
    assert integrator.run_folder("ramps", "ramps_gear2", "ff", None).endswith(os.sep + "ff")
