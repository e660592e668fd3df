"""Touchstone files from the sparam bench"""

import sys
from pathlib import Path

import numpy as np

from measure.sparam import PORT_IMPEDANCE, read_network
from measure.wrdata import MeasureError, note, parser, resolve

PROGRAM = "touchstone"
PORTS = ("inp", "inn", "outp", "outn")


def write_touchstone(path, frequency, s, comments=()):
    """Write a Touchstone version 1 file of real and imaginary parts.

    Every row of the matrix goes on its own line, four pairs at most, which
    is the layout of version 1 for three ports and more. The frequency
    starts the first row only.
    """
    frequency = np.asarray(frequency, dtype=float)
    s = np.asarray(s, dtype=complex)
    ports = s.shape[1] if s.ndim == 3 else 0
    if s.ndim != 3 or s.shape != (len(frequency), ports, ports) or ports > 4:
        raise MeasureError(f"the S matrices have the shape {s.shape}, not ({len(frequency)}, n, n) with n at most 4")
    if len(frequency) == 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("the frequencies must be at least one and increasing")
    if not np.all(np.isfinite(s)):
        raise MeasureError("an S-parameter is not finite")

    lines = [f"! {comment}" for comment in comments]
    lines.append(f"# Hz S RI R {PORT_IMPEDANCE:g}")
    for point, matrix in zip(frequency, s):
        for row, values in enumerate(matrix):
            pairs = " ".join(f"{value.real: .10e} {value.imag: .10e}" for value in values)
            lines.append(f"{point:.10e} {pairs}" if row == 0 else f"{'':16s} {pairs}")
    Path(path).write_text("\n".join(lines) + "\n")


def convert(wrdata_path, touchstone_path, comments=()):
    """sparam bench output (S_i_j columns) to a 4-port Touchstone file; returns the point count."""
    table, s = read_network(wrdata_path)
    port_names = ", ".join(f"{number} {name}" for number, name in enumerate(PORTS, start=1))
    write_touchstone(touchstone_path, table.scale, s, [*comments, f"ports {port_names}"])
    return len(table)


def main(argv=None):
    command_line = parser(PROGRAM, "Touchstone v1 file of the four single-ended ports from a sparam bench sweep.")
    command_line.add_argument("--wide", required=True, help="wrdata file of S_1_1 to S_4_4")
    command_line.add_argument("--out", required=True, help="Touchstone file to write, .s4p")
    command_line.add_argument("--comment", action="append", default=[], help="header comment line, repeatable")
    options = command_line.parse_args(argv)
    try:
        points = convert(resolve(options.wide, options.dir), options.out, options.comment)
    except MeasureError as error:
        print(f"{PROGRAM}: error: {error}", file=sys.stderr)
        return 1
    note(PROGRAM, f"wrote {options.out}, {points} points")
    return 0


if __name__ == "__main__":
    sys.exit(main())
