"""Single-tone compression"""

import numpy as np

from measure.twotone import dbm, tone_amplitudes
from measure.wrdata import MeasureError

COMPRESSION_DB = 1.0


def fundamental_dbm(time, voltage, frequency, window, end=None, rl=100.0):
    """Output power at frequency over the window that ends at end (default the record's end)."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if end is not None:
        kept = time <= end * (1 + 1e-9)
        time, voltage = time[kept], voltage[kept]
    amplitude = tone_amplitudes(time, voltage, (frequency,), window)[frequency]
    if not amplitude > 0:
        raise MeasureError(f"no output at {frequency:.9g} Hz")
    return dbm(amplitude**2 / (2.0 * rl))


def input_p1db(levels, gains, reference):
    """Input power at which the gain first falls COMPRESSION_DB below reference.

    The two points that bracket the fall are joined by a straight line in
    dB. Gain expansion before the fall is allowed.
    """
    levels = np.asarray(levels, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if len(levels) < 2 or np.any(np.diff(levels) <= 0):
        raise MeasureError("the input levels must be at least two and increasing")
    target = reference - COMPRESSION_DB
    below = np.nonzero(gains <= target)[0]
    if len(below) == 0:
        raise MeasureError(
            f"the gain stays within {COMPRESSION_DB:g} dB of {reference:.3f} dB up to {levels[-1]:g} dBm"
        )
    index = int(below[0])
    if index == 0:
        raise MeasureError(f"the gain is already compressed at the lowest level, {levels[0]:g} dBm")
    low, high = levels[index - 1], levels[index]
    gain_low, gain_high = gains[index - 1], gains[index]
    return float(low + (gain_low - target) * (high - low) / (gain_low - gain_high))
