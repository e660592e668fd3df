"""Mixed-mode S-parameters"""

import sys

import numpy as np
import skrf

from measure.wrdata import (
    FREQUENCY_TOLERANCE,
    MeasureError,
    db_voltage,
    note,
    parser,
    read_table,
    report,
    resolve,
)

PROGRAM = "sparam"
CENTER = 2.1e9
MATCH_BAND = (2.0e9, 2.2e9)
STABILITY_BAND = (0.1e9, 10e9)
PORT_IMPEDANCE = 50.0
COMMON_MODE_IMPEDANCE = PORT_IMPEDANCE / 2
NUMERICAL_ZERO = 1e-15
OPEN_RESISTANCE = 1e15
# wrdata keeps eight digits, so an exact open reads within about 1e-8 of 1.
OPEN_TOLERANCE = 1e-6


def read_network(path):
    """Frequency and the single-ended 4-port S matrix, ports inp, inn, outp, outn."""
    table = read_table(path)
    s = np.empty((len(table), 4, 4), dtype=complex)
    for row in range(4):
        for column in range(4):
            s[:, row, column] = table.column(f"S_{row + 1}_{column + 1}")
    note(PROGRAM, f"{path}: {len(table)} points, {table.scale[0] / 1e9:.6g} to {table.scale[-1] / 1e9:.6g} GHz")
    return table, s


def mixed_mode(frequency, s):
    """Sdd, Scc, Sdc and Scd, each an (n, 2, 2) array.

    skrf's se2gmm pairs neighbouring ports, (0, 1) into mixed-mode port 1 and
    (2, 3) into port 2, and orders the result d1, d2, c1, c2. The file's port
    order (inp, inn, outp, outn) already matches, so no renumbering is done.
    The differential references are 100 ohm and the common-mode references
    25 ohm.
    """
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=PORT_IMPEDANCE)
    network.se2gmm(p=2)
    mixed = network.s
    return {
        "dd": mixed[:, 0:2, 0:2],
        "cc": mixed[:, 2:4, 2:4],
        "dc": mixed[:, 0:2, 2:4],
        "cd": mixed[:, 2:4, 0:2],
    }


def _ratio(numerator, denominator):
    """numerator / denominator with a signed infinity where the denominator is zero."""
    result = np.full(numerator.shape, np.nan)
    finite = denominator > 0
    result[finite] = numerator[finite] / denominator[finite]
    result[~finite & (numerator > 0)] = np.inf
    result[~finite & (numerator < 0)] = -np.inf
    return result


def common_mode_input_resistance(scc):
    """Real part of the common-mode input impedance, the output held at its 25 ohm reference.

    A negative value is the common-mode input loop's negative resistance, which
    a grounded source on each input side can turn into an oscillation.
    """
    reflection = scc[:, 0, 0]
    if np.any(reflection == 1):
        raise MeasureError("the common-mode input reflection is exactly 1 (an open port)")
    return (COMMON_MODE_IMPEDANCE * (1 + reflection) / (1 - reflection)).real


def common_mode_input_resistance_open(scc):
    """Real part of the common-mode input impedance with the output common mode open.

    The output's common-mode port sees a reflection of 1, so the input sees
    S11 + S12 S21 / (1 - S22). A mixer or balun may leave the common mode of
    the output unloaded, which the 25 ohm figure does not show. An input that
    is then an exact open (a lossless through, say) has no negative resistance;
    it is printed as 1e15 ohm, the counterpart of the -300 dB floor.
    """
    s22 = scc[:, 1, 1]
    if np.any(s22 == 1):
        raise MeasureError("the common-mode output reflection is exactly 1, so an open output is undefined")
    reflection = scc[:, 0, 0] + scc[:, 0, 1] * scc[:, 1, 0] / (1 - s22)
    opened = abs(1 - reflection) < OPEN_TOLERANCE
    if np.any(opened):
        note(PROGRAM, f"{np.count_nonzero(opened)} points are an exact common-mode open, printed as {OPEN_RESISTANCE:g} ohm")
    resistance = np.full(len(reflection), OPEN_RESISTANCE)
    kept = ~opened
    resistance[kept] = (COMMON_MODE_IMPEDANCE * (1 + reflection[kept]) / (1 - reflection[kept])).real
    return resistance


def rollett_k(s):
    determinant = s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]
    numerator = 1 - abs(s[:, 0, 0]) ** 2 - abs(s[:, 1, 1]) ** 2 + abs(determinant) ** 2
    return _ratio(numerator, 2 * abs(s[:, 0, 1] * s[:, 1, 0]))


def edwards_mu(s):
    determinant = s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]
    numerator = 1 - abs(s[:, 0, 0]) ** 2
    denominator = abs(s[:, 1, 1] - determinant * np.conj(s[:, 0, 0])) + abs(s[:, 0, 1] * s[:, 1, 0])
    return _ratio(numerator, denominator)


def level_db(magnitude, name):
    """20 log10 of magnitude, with a numerical zero printed as -300 dB.

    A symmetric circuit can give an Sdc21 of exactly zero, and an ideal
    through an Sdd11 of zero. They are held at 1e-15 (-300 dB), the
    rounding floor of a unit-scale S matrix, and reported on stderr.
    """
    if magnitude < NUMERICAL_ZERO:
        note(PROGRAM, f"|{name}| is {magnitude:.3g}, below the numerical floor, printed as -300 dB")
        magnitude = NUMERICAL_ZERO
    return db_voltage(magnitude, name)


def least(values, frequency, name):
    """Smallest value. An exactly unilateral point gives +inf, which never hides a finite minimum."""
    undefined = np.isnan(values)
    if np.any(undefined):
        raise MeasureError(f"{name} is 0/0 at {frequency[np.argmax(undefined)]:.9g} Hz")
    if np.any(values == -np.inf):
        raise MeasureError(
            f"{name} is minus infinity at {frequency[np.argmax(values == -np.inf)]:.9g} Hz "
            "(unilateral with a reflection above 1)"
        )
    smallest = float(np.min(values))
    if smallest == np.inf:
        raise MeasureError(f"{name} is unbounded at every point (the two-port is exactly unilateral)")
    return smallest


def _check_reach(table, low, high):
    if table.scale[0] > low + FREQUENCY_TOLERANCE or table.scale[-1] < high - FREQUENCY_TOLERANCE:
        raise MeasureError(
            f"{table.path}: the sweep {table.scale[0] / 1e9:.9g} to {table.scale[-1] / 1e9:.9g} GHz "
            f"does not cover {low / 1e9:.6g} to {high / 1e9:.6g} GHz"
        )


def _within(frequency, low, high):
    return (frequency >= low - FREQUENCY_TOLERANCE) & (frequency <= high + FREQUENCY_TOLERANCE)


def measure(wide_path, band_path):
    wide, wide_s = read_network(wide_path)
    band, band_s = read_network(band_path)
    _check_reach(wide, *STABILITY_BAND)
    _check_reach(band, *MATCH_BAND)
    wide_modes = mixed_mode(wide.scale, wide_s)
    band_modes = mixed_mode(band.scale, band_s)

    # Gain at the centre
    center = band.index_at(CENTER)
    figures = {"s21_db": level_db(abs(band_modes["dd"][center, 1, 0]), "Sdd21 at the centre")}

    # Worst match in the band, edges included
    in_band = _within(band.scale, *MATCH_BAND)
    figures["s11_db"] = level_db(float(np.max(abs(band_modes["dd"][in_band, 0, 0]))), "largest Sdd11")

    # Stability over both sweeps
    wide_points = _within(wide.scale, *STABILITY_BAND)
    band_points = _within(band.scale, *STABILITY_BAND)
    frequency = np.concatenate([wide.scale[wide_points], band.scale[band_points]])
    sdd = np.concatenate([wide_modes["dd"][wide_points], band_modes["dd"][band_points]])
    scc = np.concatenate([wide_modes["cc"][wide_points], band_modes["cc"][band_points]])
    figures["k_min"] = least(rollett_k(sdd), frequency, "K of Sdd")
    determinant = sdd[:, 0, 0] * sdd[:, 1, 1] - sdd[:, 0, 1] * sdd[:, 1, 0]
    figures["delta_max"] = float(np.max(abs(determinant)))
    figures["mu_min"] = least(edwards_mu(sdd), frequency, "mu of Sdd")
    figures["cm_mu_min"] = least(edwards_mu(scc), frequency, "mu of Scc")
    figures["cm_rin_min_ohm"] = float(np.min(common_mode_input_resistance(scc)))
    figures["cm_rin_open_min_ohm"] = float(np.min(common_mode_input_resistance_open(scc)))

    # Mode conversion at the centre
    figures["sdc21_db"] = level_db(abs(band_modes["dc"][center, 1, 0]), "Sdc21 at the centre")
    return figures


def compute(options):
    return measure(resolve(options.wide, options.dir), resolve(options.band, options.dir))


def main(argv=None):
    command_line = parser(PROGRAM, "Mixed-mode gain, match and stability from two 4-port S-parameter sweeps.")
    command_line.add_argument("--wide", required=True, help="wrdata file of the 0.1 to 10 GHz sweep")
    command_line.add_argument("--band", required=True, help="wrdata file of the 2.0 to 2.2 GHz sweep")
    return report(PROGRAM, compute, command_line.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
