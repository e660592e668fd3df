"""Test-level twotone deck and the tolerance record's comparisons"""

import re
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
    assert len(re.findall(r"^[ \t]*tran \S+ 30n 0 \S+$", body, flags=re.M)) == 2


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


def test_comparisons_pair_each_setting_with_its_neighbours():
    print("tolerance: reltol / 10 and half-step neighbours on the ladder")
    settings = ((1e-3, 2e-12), (1e-4, 2e-12), (1e-4, 1e-12))
    runs = {("tt", 1e-3, 2e-12): figures(high_dbm=-61.9), ("tt", 1e-4, 2e-12): figures(),
            ("tt", 1e-4, 1e-12): figures(low_dbm=-60.04),
            ("ff_cold", 1e-3, 2e-12): figures(), ("ff_cold", 1e-4, 2e-12): None,
            ("ff_cold", 1e-4, 1e-12): figures()}
    tighter, halved = twotone_tolerance.comparisons(runs, settings)
    assert tighter[("tt", (1e-3, 2e-12))] == (pytest.approx(1.9), "high_dbm")
    assert halved[("tt", (1e-4, 2e-12))] == (pytest.approx(0.04), "low_dbm")
    assert ("ff_cold", (1e-3, 2e-12)) not in tighter
    assert ("tt", (1e-3, 2e-12)) not in halved
    assert ("tt", (1e-4, 1e-12)) not in tighter and ("tt", (1e-4, 1e-12)) not in halved


def test_cheapest_converged_needs_both_corners_and_both_neighbours():
    print("tolerance: the cheapest setting converged at both corners")
    loose, tight, fine = (1e-4, 2e-12), (1e-5, 2e-12), (1e-4, 1e-12)
    settings = (loose, tight, fine)
    cost = {loose: 100.0, tight: 300.0, fine: 200.0}
    tighter = {(corner, setting): (0.05, "iip3_dbm") for corner in ("tt", "ff_cold") for setting in settings}
    halved = dict(tighter)
    assert twotone_tolerance.cheapest_converged(settings, tighter, halved, cost) == loose
    tighter[("ff_cold", loose)] = (0.2, "high_dbm")
    assert twotone_tolerance.cheapest_converged(settings, tighter, halved, cost) == fine
    del halved[("tt", fine)]
    assert twotone_tolerance.cheapest_converged(settings, tighter, halved, cost) == tight
    assert twotone_tolerance.cheapest_converged(settings, {}, halved, cost) is None


def test_two_tone_benches_share_their_tolerance():
    print("recorded runs: twotone and linearizer carry one reltol and one step")
    reltols = {bench: recorded_run.bench_reltol(bench) for bench in twotone_tolerance.BENCHES}
    steps = {bench: recorded_run.bench_step(bench) for bench in twotone_tolerance.BENCHES}
    assert len(set(reltols.values())) == 1, reltols
    assert len(set(steps.values())) == 1, steps


def test_linear_fixture_runs_the_bench_settings():
    print("recorded runs: the linear fixture runs the twotone bench's reltol and step")
    fixture = (ROOT / "tests/cases/linear_fixture.sp").read_text()
    reltol = re.findall(r"^\.options?\b.*\breltol\s*=\s*([0-9.eE+-]+)", fixture, flags=re.M)
    steps = re.findall(r"^tran (\S+) 30n 0 (\S+)$", fixture, flags=re.M)
    assert [float(value) for value in reltol] == [pytest.approx(recorded_run.bench_reltol("twotone.sp"))]
    assert len(steps) == 1 and steps[0][0] == steps[0][1]
    assert recorded_run.spice_number(steps[0][0]) == pytest.approx(recorded_run.bench_step("twotone.sp"))


def test_bench_step(tmp_path, monkeypatch):
    print("recorded runs: the step of a bench's transients")
    (tmp_path / "benches").mkdir()
    (tmp_path / "benches/one.sp").write_text("title\n.control\ntran 1p 30n 0 1p\n  tran 1p 30n 0 1p\n.endc\n")
    (tmp_path / "benches/two.sp").write_text("title\n.control\ntran 1p 30n 0 1p\ntran 2p 30n 0 2p\n.endc\n")
    (tmp_path / "benches/loose.sp").write_text("title\n.control\ntran 1p 30n\n.endc\n")
    monkeypatch.setattr(recorded_run, "ROOT", tmp_path)
    assert recorded_run.bench_step("one.sp") == pytest.approx(1e-12)
    with pytest.raises(recorded_run.RunError, match="one step"):
        recorded_run.bench_step("two.sp")
    with pytest.raises(recorded_run.RunError, match="not of the form"):
        recorded_run.bench_step("loose.sp")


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
