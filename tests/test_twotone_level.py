"""Test-level twotone deck and the tolerance record's comparisons"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "doc"))

import twotone_level  # noqa: E402
import twotone_tolerance  # noqa: E402
from analysis import recorded_run  # noqa: E402


def test_bench_switches_off_the_slope_run():
    print("twotone_level: the bench deck with slope_run at 0")
    bench = (ROOT / "benches/twotone.sp").read_text()
    assert ".param slope_run = 1\n" in bench
    assert ".csparam slope_run = {slope_run}" in bench
    body = twotone_level.test_level_body()
    assert ".param slope_run = 0\n" in body
    assert ".param slope_run = 1" not in body
    assert ".control\nset num_threads=1\n" in body
    assert body.count("tran 2p 30n 0 2p") == 2


def test_deck_without_the_switch_fails():
    print("twotone_level: a deck with no slope_run parameter must be refused")
    deck = "title\n.param pin = -25\n.control\ntran 2p 30n 0 2p\n.endc\n.end\n"
    with pytest.raises(twotone_level.DeckError, match="not one"):
        twotone_level.test_level_body(deck)


def test_absolute_includes():
    print("twotone_level: includes made absolute")
    body = twotone_level.absolute_includes(".include spice/lna_top.spice\n.include spice/lumped.spice\n", ("lna_top",))
    assert f".include {ROOT}/spice/lna_top.spice" in body
    assert ".include spice/lumped.spice" in body


def figures(**changes):
    base = {key: -60.0 for key, _ in twotone_tolerance.COMPARED}
    base["iip3_dbm"] = 3.0
    return base | changes


def test_largest_change_names_its_figure():
    print("tolerance: largest change and its figure")
    change, key = twotone_tolerance.largest_change(figures(high_dbm=-61.9), figures(low_dbm=-60.05))
    assert change == pytest.approx(1.9)
    assert key == "high_dbm"


def test_loosest_converged_needs_both_corners():
    print("tolerance: the loosest reltol that holds at both corners")
    settings = twotone_tolerance.SETTINGS
    changes = {("tt", 1e-3): 0.05, ("ff_cold", 1e-3): 1.9,
               ("tt", 1e-4): 0.02, ("ff_cold", 1e-4): 0.08,
               ("tt", 1e-5): 0.01, ("ff_cold", 1e-5): 0.01}
    assert twotone_tolerance.loosest_converged(changes, settings) == 1e-4
    del changes[("ff_cold", 1e-4)]
    assert twotone_tolerance.loosest_converged(changes, settings) == 1e-5
    assert twotone_tolerance.loosest_converged({}, settings) is None


def test_bench_reltol(tmp_path, monkeypatch):
    print("recorded runs: the reltol of a bench's own .options line")
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches/one.sp").write_text("title\n.options reltol=1e-4\n.end\n")
    (tmp_path / "benches/none.sp").write_text("title\n.end\n")
    monkeypatch.setattr(recorded_run, "ROOT", tmp_path)
    assert recorded_run.bench_reltol("one.sp") == pytest.approx(1e-4)
    with pytest.raises(recorded_run.RunError, match="found 0"):
        recorded_run.bench_reltol("none.sp")


def test_corner_header():
    print("recorded runs: ff_cold header")
    lines = recorded_run.corner_header("ff_cold")
    assert any(line.endswith("parameters_fet_ff.spice") for line in lines)
    assert any(line.endswith("rescap/res_low__cap_low.spice") for line in lines)
    assert ".temp -40" in lines and ".param vdd=1.98" in lines and ".param process_index=2" in lines
    with pytest.raises(recorded_run.RunError, match="no corner"):
        recorded_run.corner_header("nowhere")
