"""Touchstone converter tests"""

from pathlib import Path

import numpy as np
import pytest
import skrf

from measure import touchstone
from measure.wrdata import MeasureError

CASES = Path(__file__).resolve().parent / "cases"
FREQUENCY = np.array([1e9, 2.1e9, 1e10])


def known_matrix():
    """The matrix of tests/cases/sparam_known.txt, unequal to its transpose."""
    s = np.empty((3, 4, 4), dtype=complex)
    for point in range(3):
        for row in range(4):
            for column in range(4):
                s[point, row, column] = complex(
                    (row + 1) / 10 + (column + 1) / 100 + point / 1000,
                    (column + 1) / 10 - (row + 1) / 100 - point / 1000,
                )
    return s


def test_known_matrix_reads_back(tmp_path):
    path = tmp_path / "known.s4p"
    points = touchstone.convert(CASES / "sparam_known.txt", path, ["corner tt", "netlist extracted core"])
    assert points == 3

    # read with scikit-rf, which knows the version 1 row order
    network = skrf.Network(str(path))
    assert network.nports == 4
    assert np.allclose(network.f, FREQUENCY)
    assert np.allclose(network.z0, 50)
    assert np.allclose(network.s, known_matrix(), atol=1e-12)


def test_header(tmp_path):
    path = tmp_path / "known.s4p"
    touchstone.convert(CASES / "sparam_known.txt", path, ["corner tt"])
    lines = path.read_text().splitlines()
    assert lines[0] == "! corner tt"
    assert lines[1] == "! ports 1 inp, 2 inn, 3 outp, 4 outn"
    assert lines[2] == "# Hz S RI R 50"
    assert len(lines) == 3 + 3 * 4


def test_missing_column_fails(tmp_path):
    with pytest.raises(MeasureError, match="S_4_4"):
        touchstone.convert(CASES / "sparam_no_s44.txt", tmp_path / "missing.s4p")
    assert not (tmp_path / "missing.s4p").exists()


def test_command_line(tmp_path, capsys):
    path = tmp_path / "known.s4p"
    status = touchstone.main(["--wide", str(CASES / "sparam_known.txt"), "--out", str(path), "--comment", "run test"])
    assert status == 0
    assert path.read_text().startswith("! run test\n")
    status = touchstone.main(["--wide", str(CASES / "sparam_no_s44.txt"), "--out", str(tmp_path / "no.s4p")])
    assert status == 1
    assert "error" in capsys.readouterr().err
