"""Shared helpers of the measurement tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

# Put the repository first on the path so that a bare pytest finds measure.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))


def write_wrdata(path, scale_name, scale, columns):
    """Write a table as ngspice wrdata does with wr_singlescale and wr_vecnames."""
    names = [scale_name]
    data = [np.asarray(scale, dtype=float)]
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values.astype(float))
    lines = [" " + "".join(f"{name:<16s}" for name in names)]
    lines += [" " + " ".join(f"{value: .8e}" for value in row) for row in zip(*data)]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def write_table(tmp_path):
    def write(name, scale_name, scale, columns):
        return write_wrdata(tmp_path / name, scale_name, scale, columns)

    return write
