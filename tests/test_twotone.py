"""Two-tone IIP3 tests"""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import linearizer, twotone

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
F1, F2 = 2.05e9, 2.15e9
LOW, HIGH = 1.95e9, 2.25e9
AC_FREQUENCIES = np.arange(39, 46) * 50e6
FIGURE_LINE = re.compile(r"^[a-z0-9_]+ = -?[0-9.]+(e[-+][0-9]+)?$")


def tone_emf(pin_dbm, rs=100.0):
    return math.sqrt(8.0 * rs * 1e-3 * 10 ** (pin_dbm / 10))


def uniform_time(step=2e-12, stop=30e-9):
    return np.arange(int(round(stop / step)) + 1) * step


def ngspice_like_time(seed=7):
    """Steps of 1 to 2 ps in random order, starting as ngspice does."""
    steps = np.random.default_rng(seed).uniform(1e-12, 2e-12, 20000)
    time = np.concatenate([[0.0, 2e-14, 4e-14, 8e-14], 8e-14 + np.cumsum(steps)])
    time = time[time < 30e-9]
    return np.append(time, 30e-9)


def cubic_record(time, pin, a1, a3):
    """vout = a1 e + a3 e^3 for two equal tones of EMF e, with a start-up burst.

    The burst sits on the lower product before 9 ns, so a window taken from
    the start of the record would not see the cubic's own IM3.
    """
    amplitude = tone_emf(pin)
    emf = amplitude * (np.cos(2 * np.pi * F1 * time) + np.cos(2 * np.pi * F2 * time))
    burst = np.where(time < 9e-9, 0.02 * np.cos(2 * np.pi * LOW * time), 0.0)
    return a1 * emf + a3 * emf**3 + burst


def cubic_for_iip3(iip3_dbm, a1):
    """a3 that puts the textbook IIP3, A^2 = (4/3) a1 / |a3|, at iip3_dbm."""
    return -(4.0 / 3.0) * a1 / tone_emf(iip3_dbm) ** 2


def good_record(time):
    return cubic_record(time, -25, 2.0, cubic_for_iip3(0.0, 2.0))


def tone_record(time, components):
    return sum(amplitude * np.cos(2 * np.pi * frequency * time + 0.3) for frequency, amplitude in components.items())


def flat_ac(write_table, name, gain):
    return write_table(name, "frequency", AC_FREQUENCIES, {"gain": np.full(len(AC_FREQUENCIES), gain, dtype=complex)})


def shaped_ac(write_table, name, gains):
    values = np.array([gains.get(frequency, 1.5) for frequency in AC_FREQUENCIES], dtype=complex)
    return write_table(name, "frequency", AC_FREQUENCIES, {"gain": values * np.exp(0.4j)})


def run_main(module, arguments, capsys):
    capsys.readouterr()
    status = module.main([str(argument) for argument in arguments])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def parse_figures(text):
    lines = text.strip().splitlines()
    assert all(FIGURE_LINE.match(line) for line in lines), text
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def test_cubic_gives_textbook_iip3(write_table):
    print("twotone: cubic with IIP3 +3 dBm on a uniform grid")
    a1 = 2.0
    a3 = cubic_for_iip3(3.0, a1)
    time = uniform_time()
    tran = write_table("tran.txt", "time", time, {"vout": cubic_record(time, -25, a1, a3)})
    ac = flat_ac(write_table, "ac.txt", a1 * np.exp(0.3j))
    figures, _ = twotone.two_tone(tran, ac, -25, F1, F2)

    # Compare with the cubic's own tone and IM3 amplitudes
    amplitude = tone_emf(-25)
    tone = a1 * amplitude + 2.25 * a3 * amplitude**3
    im3 = 0.75 * abs(a3) * amplitude**3
    assert figures["iip3_low_dbm"] == pytest.approx(3.0, abs=0.01)
    assert figures["iip3_high_dbm"] == pytest.approx(3.0, abs=0.01)
    assert figures["im3_low_dbc"] == pytest.approx(20 * math.log10(im3 / tone), abs=0.01)
    assert figures["tone_gain_db"] == pytest.approx(20 * math.log10(2 * tone / amplitude), abs=0.01)


def test_nonuniform_grid_matches(write_table):
    print("twotone: cubic on an uneven ngspice-like grid")
    a1 = 2.0
    a3 = cubic_for_iip3(-4.0, a1)
    time = ngspice_like_time()
    tran = write_table("tran.txt", "time", time, {"vout": cubic_record(time, -25, a1, a3)})
    ac = flat_ac(write_table, "ac.txt", a1)
    figures, _ = twotone.two_tone(tran, ac, -25, F1, F2)
    assert figures["iip3_low_dbm"] == pytest.approx(-4.0, abs=0.01)
    assert figures["iip3_high_dbm"] == pytest.approx(-4.0, abs=0.01)


def test_uneven_grid_floor():
    print("twotone: clean tones on uneven 2 to 10 ps steps")
    steps = np.random.default_rng(11).uniform(2e-12, 10e-12, 6000)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time <= 30e-9]
    record = tone_record(time, {F1: 0.1, F2: 0.1})
    amplitudes = twotone.tone_amplitudes(time, record, (F1, F2, LOW, HIGH), 20e-9)
    assert amplitudes[F1] == pytest.approx(0.1, rel=1e-6)
    assert amplitudes[F2] == pytest.approx(0.1, rel=1e-6)
    assert 20 * math.log10(amplitudes[LOW] / 0.1) < -140
    assert 20 * math.log10(amplitudes[HIGH] / 0.1) < -140


# Output amplitudes (V) of the products and gains |vout/EMF| at their
# frequencies, with tones of 0.1 and 0.05 V and a gain of 1.5 at both tones.
# A product of C volts is 10 log10(5 C^2) dBm in 100 ohm and a gain g is a
# transducer gain of 20 log10(2 g) dB, so with 1e-4 V and g = 1 the lower
# product is -73.0103 dBm out, -79.0309 dBm in, and IIP3 = 2.0155 dBm.
PRODUCT_CASES = [
    ({LOW: 1e-4, HIGH: 1e-4}, {LOW: 1.0, HIGH: 2.0}, 2.0155, 5.0258, 2.0155),
    ({LOW: 1e-4, HIGH: 4e-4}, {LOW: 1.0, HIGH: 2.0}, 2.0155, -0.9948, -0.9948),
    ({LOW: 1e-4, HIGH: 1e-4}, {LOW: 2.0, HIGH: 1.0}, 5.0258, 2.0155, 2.0155),
]


@pytest.mark.parametrize("products, gains, expected_low, expected_high, expected_worst", PRODUCT_CASES)
def test_each_product_uses_its_own_gain(write_table, products, gains, expected_low, expected_high, expected_worst):
    print(f"twotone: products {products}, gains {gains}")
    time = uniform_time()
    record = tone_record(time, {F1: 0.1, F2: 0.05, **products})
    tran = write_table("tran.txt", "time", time, {"vout": record})
    ac = shaped_ac(write_table, "ac.txt", gains)
    figures, _ = twotone.two_tone(tran, ac, -25, F1, F2)
    assert figures["iip3_low_dbm"] == pytest.approx(expected_low, abs=0.001)
    assert figures["iip3_high_dbm"] == pytest.approx(expected_high, abs=0.001)
    assert figures["iip3_dbm"] == pytest.approx(expected_worst, abs=0.001)
    assert figures["im3_low_dbc"] == pytest.approx(20 * math.log10(products[LOW] / 0.1), abs=0.001)
    assert figures["im3_high_dbc"] == pytest.approx(20 * math.log10(products[HIGH] / 0.05), abs=0.001)
    assert figures["tone_gain_db"] == pytest.approx(11.9897, abs=0.001)


@pytest.mark.parametrize("slope_low, slope_high, expected", [(3.0, 2.0, 2.0), (2.0, 3.0, 2.0), (3.5, 2.8, 3.5), (2.8, 3.5, 3.5)])
def test_slope_picks_the_farther_from_three(write_table, tmp_path, capsys, slope_low, slope_high, expected):
    print(f"twotone: slopes {slope_low} and {slope_high}")
    time = uniform_time()
    tones = {F1: 0.1, F2: 0.1}
    strong = tone_record(time, {**tones, LOW: 1e-4, HIGH: 1e-4})
    # Drop each product by slope x 10 dB for the 10 dB lower input
    weak = tone_record(time, {**tones, LOW: 1e-4 * 10 ** (-slope_low / 2), HIGH: 1e-4 * 10 ** (-slope_high / 2)})
    write_table("strong.txt", "time", time, {"vout": strong})
    write_table("weak.txt", "time", time, {"vout": weak})
    flat_ac(write_table, "ac.txt", 1.5)
    status, out, err = run_main(
        twotone,
        ["--tran", "strong.txt", "--ac", "ac.txt", "--pin", -25, "--f1", F1, "--f2", F2,
         "--slope-tran", "weak.txt", "--slope-pin", -35, "--dir", tmp_path],
        capsys,
    )
    assert status == 0, err
    figures = parse_figures(out)
    assert figures["im3_slope_low"] == pytest.approx(slope_low, abs=1e-4)
    assert figures["im3_slope_high"] == pytest.approx(slope_high, abs=1e-4)
    assert figures["im3_slope"] == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("on_iip3, off_iip3", [(3.0, -5.0), (-5.0, 3.0)])
def test_linearizer_gain(write_table, tmp_path, capsys, on_iip3, off_iip3):
    print(f"linearizer: IIP3 {on_iip3} dBm on, {off_iip3} dBm off")
    time = uniform_time()
    for name, iip3 in (("on", on_iip3), ("off", off_iip3)):
        record = cubic_record(time, -25, 2.0, cubic_for_iip3(iip3, 2.0))
        write_table(f"{name}_tran.txt", "time", time, {"vout": record})
        flat_ac(write_table, f"{name}_ac.txt", 2.0)
    status, out, err = run_main(
        linearizer,
        ["--on-tran", "on_tran.txt", "--on-ac", "on_ac.txt", "--off-tran", "off_tran.txt",
         "--off-ac", "off_ac.txt", "--pin", -25, "--f1", F1, "--f2", F2, "--dir", tmp_path],
        capsys,
    )
    assert status == 0, err
    figures = parse_figures(out)
    assert list(figures) == ["iip3_on_dbm", "iip3_off_dbm", "iip3_gain_db"]
    assert figures["iip3_on_dbm"] == pytest.approx(on_iip3, abs=0.01)
    assert figures["iip3_off_dbm"] == pytest.approx(off_iip3, abs=0.01)
    assert figures["iip3_gain_db"] == pytest.approx(on_iip3 - off_iip3, abs=0.02)


def test_module_entry_point(write_table, tmp_path):
    print("twotone: python3 -m measure.twotone with SIGNOFF_DIR")
    time = uniform_time()
    write_table("tran.txt", "time", time, {"vout": good_record(time)})
    flat_ac(write_table, "ac.txt", 2.0)
    run = subprocess.run(
        [sys.executable, "-m", "measure.twotone", "--tran", "tran.txt", "--ac", "ac.txt",
         "--pin", "-25", "--f1", "2.05e9", "--f2", "2.15e9"],
        cwd=ROOT, capture_output=True, text=True, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
    )
    assert run.returncode == 0, run.stderr
    figures = parse_figures(run.stdout)
    assert list(figures) == ["iip3_dbm", "iip3_low_dbm", "iip3_high_dbm", "im3_low_dbc", "im3_high_dbc", "tone_gain_db"]
    assert figures["iip3_dbm"] == pytest.approx(0.0, abs=0.01)


def error_cases():
    arguments = ["--pin", -25, "--f1", F1, "--f2", F2]
    return [
        ("missing.txt", "good_ac.txt", arguments, "file not found"),
        (CASES / "tran_no_vout.txt", "good_ac.txt", arguments, "no column 'vout'"),
        (CASES / "tran_garbled.txt", "good_ac.txt", arguments, "'1.2500000O-03' is not a number"),
        (CASES / "tran_repeated_time.txt", "good_ac.txt", arguments, "does not increase"),
        (CASES / "tran_no_header.txt", "good_ac.txt", arguments, "no header"),
        ("good_tran.txt", CASES / "ac_nan.txt", arguments, "not a finite number"),
        ("good_tran.txt", CASES / "ac_short_row.txt", arguments, "2 fields, the header names 3"),
        ("good_tran.txt", CASES / "ac_no_upper_product.txt", arguments, "no point within 1 kHz of 2.25e+09"),
        ("short_tran.txt", "good_ac.txt", arguments, "shorter than the 20 ns window"),
        ("coarse_tran.txt", "good_ac.txt", arguments, "too coarse"),
        ("good_tran.txt", "good_ac.txt", ["--pin", -25, "--f1", 2.06e9, "--f2", F2], "not on a bin"),
        ("good_tran.txt", "good_ac.txt", ["--pin", -25, "--f1", F2, "--f2", F1], "0 < f1 < f2"),
        ("good_tran.txt", "good_ac.txt", arguments + ["--slope-pin", -35], "go together"),
        ("good_tran.txt", "good_ac.txt", arguments + ["--slope-tran", "missing_low.txt", "--slope-pin", -35], "file not found"),
        ("good_tran.txt", "good_ac.txt", arguments + ["--slope-tran", "good_tran.txt", "--slope-pin", -25], "two different input levels"),
    ]


@pytest.mark.parametrize("tran, ac, arguments, message", error_cases())
def test_bad_input_fails(write_table, tmp_path, capsys, tran, ac, arguments, message):
    print(f"twotone: expecting '{message}'")
    for name, time in (
        ("good_tran.txt", uniform_time()),
        ("short_tran.txt", uniform_time(stop=15e-9)),
        ("coarse_tran.txt", uniform_time(step=25e-12)),
    ):
        write_table(name, "time", time, {"vout": good_record(time)})
    flat_ac(write_table, "good_ac.txt", 2.0)
    status, out, err = run_main(twotone, ["--tran", tran, "--ac", ac, *arguments, "--dir", tmp_path], capsys)
    assert status != 0
    assert out == ""
    assert message in err


def test_linear_fixture_floor(tmp_path):
    print("twotone: ngspice run of the linear fixture")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the simulator floor cannot be checked")
    shutil.copy(CASES / "linear_fixture.sp", tmp_path)
    run = subprocess.run(["ngspice", "-b", "linear_fixture.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    figures, _ = twotone.two_tone(tmp_path / "tran.txt", tmp_path / "ac.txt", -25, F1, F2)
    print(f"twotone: fixture IM3 {figures['im3_low_dbc']:.1f} and {figures['im3_high_dbc']:.1f} dBc")
    assert figures["im3_low_dbc"] < -90
    assert figures["im3_high_dbc"] < -90

    # Check the tone against the AC gain of the same network
    ac_gain = twotone.transducer_gains(tmp_path / "ac.txt", [F1], 100.0, 100.0)[F1]
    assert figures["tone_gain_db"] == pytest.approx(ac_gain, abs=0.01)
