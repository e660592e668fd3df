"""Two-tone IIP3"""

import math
import sys

import numpy as np
from scipy.interpolate import CubicSpline

from measure.wrdata import (
    MeasureError,
    db_power,
    note,
    parser,
    read_table,
    report,
    resolve,
)

PROGRAM = "twotone"
SAMPLES_PER_PERIOD = 20


def dbm(watts):
    return 10.0 * math.log10(watts / 1e-3)


def tone_amplitudes(time, voltage, frequencies, window):
    """Peak amplitude at each frequency over the last window seconds."""
    return {frequency: abs(phasor) for frequency, phasor in tone_phasors(time, voltage, frequencies, window).items()}


def tone_phasors(time, voltage, frequencies, window):
    """Complex peak amplitude at each frequency over the last window seconds.

    The phase is referred to the start of the window.

    The window is resampled onto a uniform grid by a cubic spline, which
    returns the samples themselves wherever the two grids meet. Linear
    interpolation (what ngspice linearize does) is avoided because on uneven
    steps its error lands on the IM3 bins some 60 dB above the spline's.
    Every frequency must fall on a bin of the window, so no taper is applied.
    """
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    end = time[-1]
    start = end - window
    highest = max(frequencies)

    # Check length and density
    inside = time >= start
    if np.count_nonzero(inside) < 2:
        raise MeasureError("the record has fewer than two points in the window")
    typical_step = float(np.median(np.diff(time[inside])))
    if time[0] > start + 1e-3 * typical_step:
        raise MeasureError(
            f"the record spans {(end - time[0]) * 1e9:.6g} ns, "
            f"shorter than the {window * 1e9:.6g} ns window"
        )
    largest_step = float(np.max(np.diff(time[max(np.argmax(inside) - 1, 0):])))
    if largest_step > 1.0 / (SAMPLES_PER_PERIOD * highest):
        raise MeasureError(
            f"a step of {largest_step * 1e12:.4g} ps in the window is too coarse "
            f"for {highest / 1e9:.6g} GHz (at most 1/{SAMPLES_PER_PERIOD} of its period)"
        )

    # Resample the window
    first = max(int(np.searchsorted(time, start, side="right")) - 4, 0)
    spline = CubicSpline(time[first:], voltage[first:])
    count = int(math.ceil(window / typical_step - 1e-6))
    samples = spline(start + np.arange(count) * (window / count))

    # Read the bins
    spectrum = np.fft.rfft(samples)
    phasors = {}
    for frequency in frequencies:
        position = frequency * window
        bin_index = int(round(position))
        if abs(position - bin_index) > 1e-6:
            raise MeasureError(
                f"{frequency:.9g} Hz is not on a bin of the {window * 1e9:.6g} ns window "
                f"(bins every {1e-6 / window:.6g} MHz)"
            )
        phasors[frequency] = 2.0 * spectrum[bin_index] / count
    return phasors


def products(f1, f2):
    """Lower and upper third-order products of tones f1 < f2."""
    if not 0 < f1 < f2:
        raise MeasureError(f"the tones must satisfy 0 < f1 < f2 (f1 {f1:.9g}, f2 {f2:.9g})")
    if 2 * f1 - f2 <= 0:
        raise MeasureError("2 f1 - f2 must be above zero")
    return 2 * f1 - f2, 2 * f2 - f1


def output_levels(tran_path, f1, f2, rl, window):
    """Output power in dBm of the two tones and the two IM3 products."""
    tran = read_table(tran_path)
    time = tran.scale
    vout = tran.real_column("vout")
    note(PROGRAM, f"{tran_path}: {len(tran)} points, {time[0] * 1e9:.4g} to {time[-1] * 1e9:.4g} ns")
    low, high = products(f1, f2)
    try:
        amplitudes = tone_amplitudes(time, vout, (f1, f2, low, high), window)
    except MeasureError as error:
        raise MeasureError(f"{tran_path}: {error}") from None
    levels = {}
    for key, frequency in (("tone1", f1), ("tone2", f2), ("low", low), ("high", high)):
        amplitude = amplitudes[frequency]
        if not amplitude > 0:
            raise MeasureError(f"{tran_path}: no output at {frequency:.9g} Hz")
        levels[key] = dbm(amplitude**2 / (2.0 * rl))
    return levels


def transducer_gains(ac_path, frequencies, rs, rl):
    """Transducer gain in dB at each frequency from the AC gain vout/EMF."""
    ac = read_table(ac_path)
    gain = ac.column("gain")
    result = {}
    for frequency in frequencies:
        magnitude = abs(gain[ac.index_at(frequency)])
        result[frequency] = db_power(
            4.0 * rs * magnitude**2 / rl, f"{ac_path}: the gain at {frequency:.9g} Hz"
        )
    return result


def two_tone(tran_path, ac_path, pin, f1, f2, rs=100.0, rl=100.0, window=20e-9):
    """IIP3 of each product, referred to the input by the gain at its own frequency.

    Returns the figures in dBm and dB together with the output levels, which
    a slope between two input levels needs.
    """
    low, high = products(f1, f2)
    levels = output_levels(tran_path, f1, f2, rl, window)
    gains = transducer_gains(ac_path, (f1, f2, low, high), rs, rl)

    # Refer each product to the input
    iip3_low = pin + (pin - (levels["low"] - gains[low])) / 2.0
    iip3_high = pin + (pin - (levels["high"] - gains[high])) / 2.0
    figures = {
        "iip3_dbm": min(iip3_low, iip3_high),
        "iip3_low_dbm": iip3_low,
        "iip3_high_dbm": iip3_high,
        "im3_low_dbc": levels["low"] - levels["tone1"],
        "im3_high_dbc": levels["high"] - levels["tone2"],
        "tone_gain_db": levels["tone1"] - pin,
    }
    return figures, levels


def im3_slopes(levels, pin, other_levels, other_pin):
    """dB of output IM3 per dB of input between two input levels."""
    if pin == other_pin:
        raise MeasureError("the slope needs two different input levels")
    slope_low = (levels["low"] - other_levels["low"]) / (pin - other_pin)
    slope_high = (levels["high"] - other_levels["high"]) / (pin - other_pin)
    return {
        "im3_slope_low": slope_low,
        "im3_slope_high": slope_high,
        "im3_slope": max((slope_low, slope_high), key=lambda slope: abs(slope - 3.0)),
    }


def compare_linearizer(on_tran, on_ac, off_tran, off_ac, pin, f1, f2, rs=100.0, rl=100.0, window=20e-9):
    """IIP3 with the auxiliary tail on and off, worse product of each."""
    on, _ = two_tone(on_tran, on_ac, pin, f1, f2, rs, rl, window)
    off, _ = two_tone(off_tran, off_ac, pin, f1, f2, rs, rl, window)
    return {
        "iip3_on_dbm": on["iip3_dbm"],
        "iip3_off_dbm": off["iip3_dbm"],
        "iip3_gain_db": on["iip3_dbm"] - off["iip3_dbm"],
    }


def add_common_options(command_line):
    command_line.add_argument("--pin", type=float, required=True, help="available power per tone, dBm")
    command_line.add_argument("--f1", type=float, required=True, help="lower tone, Hz")
    command_line.add_argument("--f2", type=float, required=True, help="upper tone, Hz")
    command_line.add_argument("--rs", type=float, default=100.0, help="differential source resistance, ohm")
    command_line.add_argument("--rl", type=float, default=100.0, help="differential load resistance, ohm")
    command_line.add_argument("--window", type=float, default=20e-9, help="analysed end of the record, s")


def check_common_options(options):
    for name in ("rs", "rl", "window"):
        value = getattr(options, name)
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"--{name} must be a positive number, not {value}")
    for name in ("pin", "f1", "f2"):
        if not math.isfinite(getattr(options, name)):
            raise MeasureError(f"--{name} must be a finite number")


def compute(options):
    check_common_options(options)
    if (options.slope_tran is None) != (options.slope_pin is None):
        raise MeasureError("--slope-tran and --slope-pin go together")
    folder = options.dir
    figures, levels = two_tone(
        resolve(options.tran, folder),
        resolve(options.ac, folder),
        options.pin,
        options.f1,
        options.f2,
        options.rs,
        options.rl,
        options.window,
    )

    # Add the slope from the second level
    if options.slope_tran is not None:
        other_levels = output_levels(
            resolve(options.slope_tran, folder), options.f1, options.f2, options.rl, options.window
        )
        figures.update(im3_slopes(levels, options.pin, other_levels, options.slope_pin))
    return figures


def main(argv=None):
    command_line = parser(PROGRAM, "IIP3 of a two-tone transient, each IM3 product referred by the AC gain at its own frequency.")
    command_line.add_argument("--tran", required=True, help="wrdata file of time and vout")
    command_line.add_argument("--ac", required=True, help="wrdata file of frequency and complex gain = vout/EMF")
    add_common_options(command_line)
    command_line.add_argument("--slope-tran", help="tran file at a second input level")
    command_line.add_argument("--slope-pin", type=float, help="input level of --slope-tran, dBm")
    return report(PROGRAM, compute, command_line.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
