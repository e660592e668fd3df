"""Decks of the main bias tracking record"""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import bias_tracking  # noqa: E402
from analysis import recorded_run  # noqa: E402


def test_conditions_are_the_corners_and_crossings():
    print("tracking: five locked corners, then four crossings")
    names = bias_tracking.conditions()
    assert names[:5] == ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold"]
    assert names[5:] == ["ffhi_cold", "ffhi_hot", "sslo_cold", "sslo_cold_hv"]


def test_crossing_header():
    print("recorded runs: sslo_cold header from the crossings")
    lines = recorded_run.corner_header("sslo_cold")
    assert any(line.endswith("parameters_fet_ss.spice") for line in lines)
    assert any(line.endswith("rescap/res_low__cap_low.spice") for line in lines)
    assert ".temp -40" in lines and ".param vdd=1.62" in lines and ".param process_index=4" in lines


def test_top_level_with_the_cell():
    print("tracking: drawn cell sensed by a 0 V source")
    text = bias_tracking.top_level("cell", None)
    assert "XCGM cgm_out vdd vss bias_cgm\nVCGM cgm_out imain 0\n" in text
    assert "XCGM imain" not in text
    assert "ICGM" not in text


def test_top_level_with_the_ideal_source():
    print("tracking: ideal source from vdd into imain")
    text = bias_tracking.top_level("ideal", 122.6e-6)
    assert "ICGM vdd cgm_out dc 0.0001226\nVCGM cgm_out imain 0\n" in text
    assert not re.search(r"^XCGM", text, flags=re.M)


def test_top_level_without_its_bias_line(monkeypatch, tmp_path):
    print("tracking: a top level whose bias line changed must be refused")
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice/lna_top.spice").write_text("* top\nXCGM imain vdd vss bias_cgm_v2\n")
    monkeypatch.setattr(bias_tracking, "ROOT", tmp_path)
    with pytest.raises(recorded_run.RunError, match="found 0"):
        bias_tracking.top_level("cell", None)


def test_sparam_body():
    print("tracking: sparam bench prints the main bias current after its operating point")
    body = bias_tracking.sparam_body()
    assert "\nop\nlet imain_ua = v.xdut.vcgm#branch*1e6\n" in body
    assert "spice/lna_top.spice" not in body
    assert f".include {ROOT}/spice/lumped.spice\n" in body
    assert ".control\nset num_threads=1\n" in body


def test_twotone_body_keeps_the_deck_options():
    print("tracking: twotone bench at the test level with its own options")
    body = bias_tracking.twotone_body()
    bench = (ROOT / "benches/twotone.sp").read_text()
    for line in re.findall(r"^\.options?\b.*$", bench, flags=re.M | re.I):
        assert line in body
    assert ".param slope_run = 0\n" in body
    assert "spice/lna_top.spice" not in body


def test_deck_includes(monkeypatch, tmp_path):
    print("tracking: the ideal deck leaves the extracted cell out")
    core = tmp_path / "lna_core.spice"
    bias = tmp_path / "bias_cgm.spice"
    core.write_text("* core\n")
    bias.write_text("* bias\n")
    monkeypatch.setattr(recorded_run, "EXTRACTED_CORE", core)
    monkeypatch.setattr(recorded_run, "EXTRACTED_BIAS", bias)
    cell = bias_tracking.deck("ff_hot", "cell", "sparam", None)
    ideal = bias_tracking.deck("ff_hot", "ideal", "sparam", 1e-4)
    assert f".include {bias}" in cell and f".include {bias}" not in ideal
    assert f".include {core}" in cell and f".include {core}" in ideal
    assert f".include {ROOT}/spice/gate_bias.spice" in ideal
    assert "spice/bias_cgm.spice" not in cell + ideal


def test_difference():
    print("tracking: cell less ideal, missing when either failed")
    results = {("tt", "cell", "sparam"): {"s21_db": 11.0}, ("tt", "ideal", "sparam"): {"s21_db": 11.25},
               ("ss_hot", "cell", "sparam"): {"error": "RunError"}, ("ss_hot", "ideal", "sparam"): {"s21_db": 10.0}}
    assert bias_tracking.difference(results, "tt", "sparam", "s21_db") == pytest.approx(-0.25)
    assert bias_tracking.difference(results, "ss_hot", "sparam", "s21_db") is None


def test_spread_sentences():
    print("tracking: largest difference and range of each figure")
    names = ["tt", "ss_hot"]
    results = {
        ("tt", "cell", "sparam"): {"s21_db": 11.0}, ("tt", "ideal", "sparam"): {"s21_db": 11.25},
        ("ss_hot", "cell", "sparam"): {"s21_db": 10.5}, ("ss_hot", "ideal", "sparam"): {"s21_db": 10.0},
        ("tt", "cell", "twotone"): {"iip3_dbm": -1.0}, ("tt", "ideal", "twotone"): {"error": "RunError"},
    }
    sentences = bias_tracking.spread_sentences(results, names)
    assert sentences == ["The largest S21 difference is +0.50 dB, at ss_hot. S21 ranges from 10.50 to 11.00 dB "
                         "with the cell and from 10.00 to 11.25 dB with the ideal source."]
