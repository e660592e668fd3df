"""Mixed-mode S-parameter tests"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import sparam

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
WIDE = np.logspace(8, 10, 21)
BAND = 2.0e9 + np.arange(21) * 10e6
FIGURE_LINE = re.compile(r"^[a-z0-9_]+ = -?[0-9.]+(e[-+][0-9]+)?$")

# Mixed-mode waves from single-ended ones, in the order d1, d2, c1, c2, with
# d = (p - n) / sqrt(2) and c = (p + n) / sqrt(2) on the pairs (inp, inn)
# and (outp, outn).
MODES = np.array(
    [
        [1, -1, 0, 0],
        [0, 0, 1, -1],
        [1, 1, 0, 0],
        [0, 0, 1, 1],
    ]
) / math.sqrt(2)


def single_ended(sdd, scc, sdc=None, scd=None):
    """Single-ended 4-port S matrix from its mixed-mode blocks."""
    zero = np.zeros((2, 2))
    mixed = np.block([[sdd, zero if sdc is None else sdc], [zero if scd is None else scd, scc]])
    return MODES.T @ mixed @ MODES


def write_network(write_table, name, frequency, matrices):
    s = np.broadcast_to(np.asarray(matrices, dtype=complex), (len(frequency), 4, 4))
    columns = {f"S_{row + 1}_{column + 1}": s[:, row, column] for row in range(4) for column in range(4)}
    return write_table(name, "frequency", frequency, columns)


def through(crossed):
    s = np.zeros((4, 4))
    outputs = (3, 2) if crossed else (2, 3)
    for port, output in zip((0, 1), outputs):
        s[port, output] = s[output, port] = 1.0
    return s


def run_main(arguments, capsys):
    capsys.readouterr()
    status = sparam.main([str(argument) for argument in arguments])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def figures_of(tmp_path, capsys, wide="wide.txt", band="band.txt"):
    status, out, err = run_main(["--wide", wide, "--band", band, "--dir", tmp_path], capsys)
    assert status == 0, err
    lines = out.strip().splitlines()
    assert all(FIGURE_LINE.match(line) for line in lines), out
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


@pytest.mark.parametrize("crossed, sign", [(False, 1.0), (True, -1.0)])
def test_through(write_table, tmp_path, capsys, crossed, sign):
    print(f"sparam: {'crossed' if crossed else 'straight'} through")
    modes = sparam.mixed_mode(BAND, np.broadcast_to(through(crossed), (len(BAND), 4, 4)))
    assert modes["dd"][:, 1, 0] == pytest.approx(np.full(len(BAND), sign))
    assert modes["cc"][:, 1, 0] == pytest.approx(np.ones(len(BAND)))

    write_network(write_table, "wide.txt", WIDE, through(crossed))
    write_network(write_table, "band.txt", BAND, through(crossed))
    figures = figures_of(tmp_path, capsys)
    assert figures["s21_db"] == pytest.approx(0.0, abs=1e-6)
    assert figures["s11_db"] == -300
    assert figures["k_min"] == pytest.approx(1.0, abs=1e-6)
    assert figures["delta_max"] == pytest.approx(1.0, abs=1e-6)
    assert figures["mu_min"] == pytest.approx(1.0, abs=1e-6)
    assert figures["sdc21_db"] == -300


def test_resistive_network_by_hand(write_table, tmp_path, capsys):
    print("sparam: 50 ohm in each line, 100 ohm across the outputs")
    # Build S from the nodal admittance of the four port nodes
    conductance = np.zeros((4, 4))
    for first, second, ohm in ((0, 2, 50.0), (1, 3, 50.0), (2, 3, 100.0)):
        conductance[[first, second], [first, second]] += 1 / ohm
        conductance[first, second] -= 1 / ohm
        conductance[second, first] -= 1 / ohm
    identity = np.eye(4)
    s = (identity - 50 * conductance) @ np.linalg.inv(identity + 50 * conductance)

    # Half circuits: 50 ohm series then 50 ohm shunt (differential), 50 ohm series (common)
    modes = sparam.mixed_mode(BAND[:1], s[np.newaxis])
    assert modes["dd"][0] == pytest.approx(np.array([[0.2, 0.4], [0.4, -0.2]]))
    assert modes["cc"][0] == pytest.approx(np.array([[1, 2], [2, 1]]) / 3)
    assert abs(modes["dc"][0]).max() < 1e-12
    assert abs(modes["cd"][0]).max() < 1e-12

    write_network(write_table, "wide.txt", WIDE, s)
    write_network(write_table, "band.txt", BAND, s)
    figures = figures_of(tmp_path, capsys)
    assert figures["s21_db"] == pytest.approx(20 * math.log10(0.4), abs=1e-5)
    assert figures["s11_db"] == pytest.approx(20 * math.log10(0.2), abs=1e-5)
    assert figures["k_min"] == pytest.approx(3.0, abs=1e-5)
    assert figures["delta_max"] == pytest.approx(0.2, abs=1e-6)
    assert figures["mu_min"] == pytest.approx(3.0, abs=1e-5)
    assert figures["cm_mu_min"] == pytest.approx(1.0, abs=1e-5)
    assert figures["cm_rin_min_ohm"] == pytest.approx(50.0, abs=1e-4)
    assert figures["cm_rin_open_min_ohm"] == sparam.OPEN_RESISTANCE


def test_pairing_and_conversion_terms():
    print("sparam: port pairing and the place of Sdc and Scd")
    # inp reaches outp with 0.6 and inn with 0.2, nothing else couples
    s = np.zeros((1, 4, 4), dtype=complex)
    s[0, 2, 0] = 0.6
    s[0, 2, 1] = 0.2
    modes = sparam.mixed_mode(BAND[:1], s)
    assert modes["dd"][0, 1, 0] == pytest.approx(0.2)
    assert modes["dc"][0, 1, 0] == pytest.approx(0.4)
    assert modes["cd"][0, 1, 0] == pytest.approx(0.2)
    assert modes["cc"][0, 1, 0] == pytest.approx(0.4)

    # Compare with the transformation written out, on a random 4-port
    random = np.random.default_rng(3)
    s = random.normal(size=(4, 4)) + 1j * random.normal(size=(4, 4))
    mixed = MODES @ s @ MODES.T
    modes = sparam.mixed_mode(BAND[:1], s[np.newaxis])
    assert modes["dd"][0] == pytest.approx(mixed[:2, :2])
    assert modes["dc"][0] == pytest.approx(mixed[:2, 2:])
    assert modes["cd"][0] == pytest.approx(mixed[2:, :2])
    assert modes["cc"][0] == pytest.approx(mixed[2:, 2:])


def two_port(s11, s21, s12, s22):
    return np.array([[s11, s12], [s21, s22]], dtype=complex)


def test_complex_stability_factors():
    print("sparam: K and mu of a complex two-port")
    # Delta = -0.2 + 0.15j, S22 - Delta conj(S11) = 0.225 - 0.1j
    s = np.array([[[0.5j, 0.1], [2.0, 0.3]]])
    assert sparam.rollett_k(s)[0] == pytest.approx(0.7225 / 0.4)
    assert sparam.edwards_mu(s)[0] == pytest.approx(0.75 / (math.sqrt(0.060625) + 0.2))


# Sdd with K by hand: an exactly unilateral point (K infinite, mu 2), and
# S21 = 2 with S12 = x, so K = (1 + 4 x^2) / (4 x) and mu = 1 / (2 x). x is
# 0.2 (K 1.45), 0.3 (K 1.1333) or the root of K = 1.05.
UNILATERAL = two_port(0.5, 2.0, 0.0, 0.5)
K_145 = two_port(0.0, 2.0, 0.2, 0.0)
K_113 = two_port(0.0, 2.0, 0.3, 0.0)
K_105 = two_port(0.0, 2.0, (4.2 - math.sqrt(4.2**2 - 16)) / 8, 0.0)
COMMON = two_port(0.0, 0.5, 0.5, 0.0)


@pytest.mark.parametrize(
    "wide_points, band_point, expected_k, expected_mu, expected_delta",
    [
        ((UNILATERAL, K_145, K_113), K_145, 1.1333, 1.6667, 0.6),
        ((K_113, UNILATERAL, K_145), K_145, 1.1333, 1.6667, 0.6),
        ((UNILATERAL, K_145, K_145), K_113, 1.1333, 1.6667, 0.6),
        ((K_113, UNILATERAL, K_145), K_105, 1.05, 1.3701, 0.7299),
    ],
)
def test_least_k_over_both_files(
    write_table, tmp_path, capsys, wide_points, band_point, expected_k, expected_mu, expected_delta
):
    print(f"sparam: least K {expected_k}")
    conversion = np.array([[0.0, 0.0], [0.1, 0.0]])
    wide = [single_ended(sdd, COMMON, sdc=conversion) for sdd in wide_points]
    write_network(write_table, "wide.txt", np.array([1e8, 1e9, 1e10]), wide)
    write_network(write_table, "band.txt", BAND, single_ended(band_point, COMMON, sdc=conversion))
    figures = figures_of(tmp_path, capsys)
    assert figures["k_min"] == pytest.approx(expected_k, abs=1e-4)
    assert figures["mu_min"] == pytest.approx(expected_mu, abs=1e-4)
    assert figures["cm_mu_min"] == pytest.approx(4.0, abs=1e-6)
    assert figures["delta_max"] == pytest.approx(expected_delta, abs=1e-4)
    assert figures["sdc21_db"] == pytest.approx(-20.0, abs=1e-6)


def test_every_point_unilateral_fails(write_table, tmp_path, capsys):
    print("sparam: K unbounded everywhere")
    write_network(write_table, "wide.txt", WIDE, single_ended(UNILATERAL, COMMON))
    write_network(write_table, "band.txt", BAND, single_ended(UNILATERAL, COMMON))
    status, out, err = run_main(["--wide", "wide.txt", "--band", "band.txt", "--dir", tmp_path], capsys)
    assert status != 0 and out == ""
    assert "unbounded at every point" in err


def test_unilateral_gain_above_one_fails(write_table, tmp_path, capsys):
    print("sparam: unilateral point with |S11| above 1")
    wide = [single_ended(sdd, COMMON) for sdd in (K_145, two_port(1.2, 2.0, 0.0, 0.5), K_145)]
    write_network(write_table, "wide.txt", np.array([1e8, 1e9, 1e10]), wide)
    write_network(write_table, "band.txt", BAND, single_ended(K_145, COMMON))
    status, out, err = run_main(["--wide", "wide.txt", "--band", "band.txt", "--dir", tmp_path], capsys)
    assert status != 0 and out == ""
    assert "minus infinity at 1e+09 Hz" in err


@pytest.mark.parametrize("worst_index", [0, 20])
def test_match_band_includes_both_edges(write_table, tmp_path, capsys, worst_index):
    print(f"sparam: worst Sdd11 at {BAND[worst_index] / 1e9:.1f} GHz")
    frequency = np.concatenate([[1.99e9], BAND, [2.21e9]])
    reflection = np.full(len(frequency), 0.1)
    reflection[[0, -1]] = 0.9
    reflection[worst_index + 1] = 0.5
    matrices = [single_ended(two_port(value, 2.0, 0.1, 0.0), COMMON) for value in reflection]
    write_network(write_table, "wide.txt", WIDE, single_ended(K_145, COMMON))
    write_network(write_table, "band.txt", frequency, matrices)
    figures = figures_of(tmp_path, capsys)
    assert figures["s11_db"] == pytest.approx(20 * math.log10(0.5), abs=1e-6)
    assert figures["s21_db"] == pytest.approx(20 * math.log10(2.0), abs=1e-6)


@pytest.mark.parametrize(
    "wide, band, message",
    [
        ("missing.txt", "band.txt", "file not found"),
        (CASES / "sparam_no_s44.txt", "band.txt", "no column 'S_4_4'"),
        ("wide.txt", CASES / "sparam_garbled.txt", "'-1.#IND0000e+00' is not a number"),
        ("short_wide.txt", "band.txt", "does not cover 0.1 to 10 GHz"),
        ("wide.txt", "off_band.txt", "no point within 1 kHz of 2.1e+09"),
        ("wide.txt", "narrow_band.txt", "does not cover 2 to 2.2 GHz"),
    ],
)
def test_bad_input_fails(write_table, tmp_path, capsys, wide, band, message):
    print(f"sparam: expecting '{message}'")
    network = single_ended(K_145, COMMON)
    write_network(write_table, "wide.txt", WIDE, network)
    write_network(write_table, "band.txt", BAND, network)
    write_network(write_table, "short_wide.txt", WIDE[:-1], network)
    write_network(write_table, "off_band.txt", np.where(BAND == BAND[10], BAND[10] + 5e6, BAND), network)
    write_network(write_table, "narrow_band.txt", BAND[1:], network)
    status, out, err = run_main(["--wide", wide, "--band", band, "--dir", tmp_path], capsys)
    assert status != 0
    assert out == ""
    assert message in err


def test_module_entry_point(write_table, tmp_path):
    print("sparam: python3 -m measure.sparam")
    write_network(write_table, "wide.txt", WIDE, through(True))
    write_network(write_table, "band.txt", BAND, through(True))
    run = subprocess.run(
        [sys.executable, "-m", "measure.sparam", "--wide", "wide.txt", "--band", "band.txt"],
        cwd=ROOT, capture_output=True, text=True, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
    )
    assert run.returncode == 0, run.stderr
    names = [line.split(" = ")[0] for line in run.stdout.strip().splitlines()]
    assert names == ["s21_db", "s11_db", "k_min", "delta_max", "mu_min", "cm_mu_min", "cm_rin_min_ohm", "cm_rin_open_min_ohm", "sdc21_db"]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_common_mode_input_resistance_picks_least(order):
    print("sparam: common-mode input resistance, negative point in either place")
    impedances = np.array([30 + 20j, -10 + 50j])[list(order)]
    scc = np.zeros((2, 2, 2), dtype=complex)
    scc[:, 0, 0] = (impedances - 25) / (impedances + 25)
    resistance = sparam.common_mode_input_resistance(scc)
    assert resistance == pytest.approx(impedances.real)
    assert float(np.min(resistance)) == pytest.approx(-10.0)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_open_output_resistance_of_a_tee(order):
    print("sparam: common-mode input resistance with the output open, resistive tee")
    # A tee of series 10 ohm, shunt r to ground, series 40 ohm: with the output
    # open the input sees 10 + r, with the output at 25 ohm 10 + r || 65.
    shunts = np.array([-30.0, 20.0])[list(order)]
    scc = np.empty((2, 2, 2), dtype=complex)
    for point, shunt in enumerate(shunts):
        z = np.array([[10 + shunt, shunt], [shunt, 40 + shunt]])
        identity = np.eye(2)
        scc[point] = (z - 25 * identity) @ np.linalg.inv(z + 25 * identity)
    open_resistance = sparam.common_mode_input_resistance_open(scc)
    assert open_resistance == pytest.approx(10 + shunts)
    loaded = sparam.common_mode_input_resistance(scc)
    assert loaded == pytest.approx(10 + shunts * 65 / (shunts + 65))
    assert float(np.min(open_resistance)) == pytest.approx(-20.0)
