"""Single-tone compression tests"""

import math

import numpy as np
import pytest

from measure.compression import fundamental_dbm, input_p1db
from measure.wrdata import MeasureError


def test_p1db_between_points():
    levels = [-30, -20, -10, 0]
    gains = [12.0, 11.8, 10.5, 6.0]
    # 11 dB lies 0.8 of the way from 11.8 to 10.5 dB
    assert input_p1db(levels, gains, 12.0) == pytest.approx(-20 + 10 * 0.8 / 1.3)


def test_p1db_after_expansion():
    assert input_p1db([-30, -20, -10, 0], [12.0, 12.4, 11.5, 10.0], 12.0) == pytest.approx(-10 + 10 / 3)


def test_p1db_not_reached():
    with pytest.raises(MeasureError, match="stays within"):
        input_p1db([-30, -20], [12.0, 11.5], 12.0)


def test_p1db_compressed_at_the_lowest_level():
    with pytest.raises(MeasureError, match="lowest level"):
        input_p1db([-30, -20], [10.0, 9.0], 12.0)


def test_fundamental_of_a_sine():
    time = np.arange(0, 30e-9, 2e-12)
    amplitude = 0.2
    voltage = amplitude * np.sin(2 * math.pi * 2.1e9 * time) + 0.05 * np.sin(2 * math.pi * 4.2e9 * time)
    expected = 10 * math.log10(amplitude**2 / 200 / 1e-3)
    assert fundamental_dbm(time, voltage, 2.1e9, 10e-9) == pytest.approx(expected, abs=1e-6)
    assert fundamental_dbm(time, voltage, 2.1e9, 10e-9, end=20e-9) == pytest.approx(expected, abs=1e-6)
