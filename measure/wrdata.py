"""ngspice wrdata tables"""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

FREQUENCY_TOLERANCE = 1e3


class MeasureError(Exception):
    """A figure that cannot be computed from the files given."""


class Table:
    """One wrdata file: a real scale and named real or complex columns."""

    def __init__(self, path, scale_name, scale, columns):
        self.path = path
        self.scale_name = scale_name
        self.scale = scale
        self._columns = columns

    def __len__(self):
        return len(self.scale)

    @property
    def names(self):
        return [name for name, _ in self._columns.values()]

    def column(self, name):
        try:
            return self._columns[name.lower()][1]
        except KeyError:
            found = " ".join(self.names) or "none"
            raise MeasureError(
                f"{self.path}: no column '{name}' (columns: {found})"
            ) from None

    def real_column(self, name):
        values = self.column(name)
        if np.iscomplexobj(values):
            raise MeasureError(
                f"{self.path}: column '{name}' is complex, a real vector was expected"
            )
        return values

    def index_at(self, frequency):
        """Row whose scale lies within 1 kHz of frequency."""
        index = int(np.argmin(np.abs(self.scale - frequency)))
        if abs(self.scale[index] - frequency) > FREQUENCY_TOLERANCE:
            raise MeasureError(
                f"{self.path}: no point within 1 kHz of {frequency:.9g} Hz "
                f"(nearest {self.scale[index]:.9g} Hz)"
            )
        return index

    def value_at(self, name, frequency):
        return self.column(name)[self.index_at(frequency)]


def _parse_row(path, number, fields, width):
    if len(fields) != width:
        raise MeasureError(
            f"{path}:{number}: {len(fields)} fields, the header names {width}"
        )
    values = []
    for field in fields:
        try:
            value = float(field)
        except ValueError:
            raise MeasureError(f"{path}:{number}: '{field}' is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: '{field}' is not a finite number")
        values.append(value)
    return values


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_table(path):
    """Read a file written by wrdata with wr_singlescale and wr_vecnames set.

    A complex vector is written as two columns under one name (real, then
    imaginary), so two equal neighbouring names are joined into one complex
    column. Any other repeated name means the deck left wr_singlescale unset.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None

    # Split into header and rows
    lines = [
        (number, line.split())
        for number, line in enumerate(text.splitlines(), start=1)
        if line.strip()
    ]
    if not lines:
        raise MeasureError(f"{path}: empty file")
    header_number, names = lines[0]
    if any(_is_number(name) for name in names):
        raise MeasureError(
            f"{path}:{header_number}: no header of vector names (set wr_vecnames)"
        )
    rows = [_parse_row(path, number, fields, len(names)) for number, fields in lines[1:]]
    if not rows:
        raise MeasureError(f"{path}: header but no data rows")
    data = np.array(rows, dtype=float)

    # Join complex pairs
    columns = {}
    index = 0
    while index < len(names):
        name = names[index]
        if index + 1 < len(names) and names[index + 1] == name:
            values = data[:, index] + 1j * data[:, index + 1]
            index += 2
        else:
            values = data[:, index]
            index += 1
        key = name.lower()
        if key in columns:
            raise MeasureError(
                f"{path}: column '{name}' appears twice (set wr_singlescale)"
            )
        columns[key] = (name, values)

    # Check the scale
    scale_key = names[0].lower()
    scale_name, scale = columns.pop(scale_key)
    if np.iscomplexobj(scale):
        raise MeasureError(f"{path}: the scale '{scale_name}' is complex")
    steps = np.diff(scale)
    if np.any(steps <= 0):
        number = lines[int(np.argmax(steps <= 0)) + 2][0]
        raise MeasureError(f"{path}:{number}: the scale '{scale_name}' does not increase")
    if not columns:
        raise MeasureError(f"{path}: no vector beside the scale '{scale_name}'")
    return Table(path, scale_name, scale, columns)


def db_power(ratio, what):
    if not ratio > 0:
        raise MeasureError(f"{what} is zero, so its level in dB is unbounded")
    return 10.0 * math.log10(ratio)


def db_voltage(magnitude, what):
    if not magnitude > 0:
        raise MeasureError(f"{what} is zero, so its level in dB is unbounded")
    return 20.0 * math.log10(magnitude)


def parser(program, description):
    result = argparse.ArgumentParser(prog=f"python3 -m measure.{program}", description=description)
    result.add_argument(
        "--dir",
        default=os.environ.get("SIGNOFF_DIR") or ".",
        help="folder that relative file names resolve against (default $SIGNOFF_DIR, else .)",
    )
    return result


def resolve(name, folder):
    path = Path(name)
    return path if path.is_absolute() else Path(folder) / path


def note(program, message):
    print(f"{program}: {message}", file=sys.stderr)


def report(program, compute, options):
    """Print the figures of compute(options), or the reason there are none.

    Every figure is computed before the first is printed, so a failure part
    way leaves stdout empty. Returns the exit status.
    """
    try:
        figures = compute(options)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise MeasureError(f"{name} came out as {value}")
    except MeasureError as error:
        print(f"{program}: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.7g}")
    return 0
