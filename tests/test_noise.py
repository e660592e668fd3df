"""Noise figure tests"""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import noise

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
FREQUENCY = np.array([2.0e9, 2.1e9, 2.2e9])


def write_case(write_table, factors, gains, rs=100.0):
    """Noise and ac files whose noise factor at each frequency is given, the source noiseless."""
    gains = np.asarray(gains, dtype=complex)
    density = np.sqrt((np.asarray(factors) - 1) * 4 * 1.380649e-23 * 290.0 * rs) * abs(gains)
    write_table("noise.txt", "frequency", FREQUENCY, {"onoise_spectrum": density, "inoise_spectrum": density / 3})
    write_table("ac.txt", "frequency", FREQUENCY, {"gain": gains})


def run_main(arguments, capsys):
    capsys.readouterr()
    status = noise.main([str(argument) for argument in arguments])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def nf_of(tmp_path, capsys, *extra, ac="ac.txt"):
    status, out, err = run_main(["--noise", "noise.txt", "--ac", ac, "--f", 2.1e9, "--dir", tmp_path, *extra], capsys)
    assert status == 0, err
    name, value = out.strip().split(" = ")
    assert name == "nf_db"
    return float(value)


def test_known_noise_figure(write_table, tmp_path, capsys):
    print("noise: factor 8 at 2.1 GHz, other values beside it")
    write_case(write_table, [2.0, 8.0, 4.0], [3 + 4j, 3 + 4j, 1.0])
    assert nf_of(tmp_path, capsys) == pytest.approx(9.0309, abs=1e-4)

    # Same files, half the source resistance: the circuit noise counts twice
    assert nf_of(tmp_path, capsys, "--rs", 50) == pytest.approx(10 * math.log10(15.0), abs=1e-4)


def test_doubled_gain_quarters_the_excess_noise(write_table, tmp_path, capsys):
    print("noise: the same density with twice the gain")
    write_case(write_table, [2.0, 8.0, 4.0], [3 + 4j, 3 + 4j, 1.0])
    write_table("ac_doubled.txt", "frequency", FREQUENCY, {"gain": np.array([6 + 8j, 6 + 8j, 2.0])})
    assert nf_of(tmp_path, capsys, ac="ac_doubled.txt") == pytest.approx(10 * math.log10(1 + 7 / 4), abs=1e-4)


def test_silent_circuit_fails(write_table, tmp_path, capsys):
    print("noise: zero output noise")
    write_case(write_table, [2.0, 1.0, 2.0], [1.0, 1.0, 1.0])
    status, out, err = run_main(["--noise", "noise.txt", "--ac", "ac.txt", "--f", 2.1e9, "--dir", tmp_path], capsys)
    assert status != 0 and out == ""
    assert "output noise" in err and "is zero" in err


@pytest.mark.parametrize("temperature", [-40, 85])
def test_matched_pad(tmp_path, temperature):
    print(f"noise: ngspice run of a 6 dB matched pad at {temperature} C")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the pad cannot be simulated")
    deck = (CASES / "noise_pad.sp").read_text().replace(".temp 27", f".temp {temperature}")
    (tmp_path / "noise_pad.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "noise_pad.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    loss = 10 ** (6.0 / 10)
    expected = 10 * math.log10(1 + (loss - 1) * (temperature + 273.15) / 290.0)
    measured = noise.noise_figure(tmp_path / "noise.dat", tmp_path / "noise_ac.dat", 2.1e9)
    print(f"noise: pad NF {measured:.3f} dB, expected {expected:.3f} dB")
    assert measured == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize(
    "noise_file, ac_file, frequency, message",
    [
        ("missing.txt", "ac.txt", 2.1e9, "file not found"),
        (CASES / "noise_no_onoise.txt", "ac.txt", 2.1e9, "no column 'onoise_spectrum'"),
        (CASES / "noise_extra_field.txt", "ac.txt", 2.1e9, "4 fields, the header names 3"),
        (CASES / "noise_header_only.txt", "ac.txt", 2.1e9, "header but no data rows"),
        ("noise.txt", CASES / "ac_nan.txt", 2.1e9, "not a finite number"),
        ("noise.txt", "ac.txt", 2.15e9, "no point within 1 kHz of 2.15e+09"),
        ("noise.txt", "ac.txt", 2.1e9 + 1.5e3, "no point within 1 kHz"),
    ],
)
def test_bad_input_fails(write_table, tmp_path, capsys, noise_file, ac_file, frequency, message):
    print(f"noise: expecting '{message}'")
    write_case(write_table, [2.0, 2.0, 2.0], [1.0, 1.0, 1.0])
    arguments = ["--noise", noise_file, "--ac", ac_file, "--f", frequency, "--dir", tmp_path]
    status, out, err = run_main(arguments, capsys)
    assert status != 0
    assert out == ""
    assert message in err


def test_module_entry_point(write_table, tmp_path):
    print("noise: python3 -m measure.noise")
    write_case(write_table, [2.0, 2.0, 2.0], [1.0, 1.0, 1.0])
    run = subprocess.run(
        [sys.executable, "-m", "measure.noise", "--noise", "noise.txt", "--ac", "ac.txt", "--f", "2.1e9"],
        cwd=ROOT, capture_output=True, text=True, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
    )
    assert run.returncode == 0, run.stderr
    name, value = run.stdout.strip().split(" = ")
    assert name == "nf_db"
    assert float(value) == pytest.approx(10 * math.log10(2.0), abs=1e-4)
