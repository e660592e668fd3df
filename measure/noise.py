"""Noise figure from .noise"""

import sys

from measure.wrdata import MeasureError, db_power, note, parser, read_table, report, resolve

PROGRAM = "noise"
BOLTZMANN = 1.380649e-23
T0 = 290.0


def noise_figure(noise_path, ac_path, frequency, rs=100.0):
    """Noise figure in dB from the circuit's own output noise and the gain vout/EMF.

    The deck's source and load resistors are noiseless (noisy=0), so onoise
    holds the circuit's noise alone. The source's noise at 290 K is added here,
    because ngspice can hold no resistor at 290 K across corner temperatures:

        F = 1 + onoise^2 / (4 k T0 rs |gain|^2)
    """
    noise = read_table(noise_path)
    ac = read_table(ac_path)
    density = noise.real_column("onoise_spectrum")[noise.index_at(frequency)]
    gain = abs(ac.value_at("gain", frequency))
    note(PROGRAM, f"at {frequency / 1e9:.6g} GHz: onoise {density:.6g} V/rtHz, |gain| {gain:.6g}")

    # Check for a silent circuit
    source_density = 4.0 * BOLTZMANN * T0 * rs * gain**2
    if not source_density > 0:
        raise MeasureError(f"{ac_path}: the gain at {frequency:.9g} Hz is zero")
    if not density > 0:
        raise MeasureError(f"{noise_path}: the output noise at {frequency:.9g} Hz is zero, so the run made no noise")
    return db_power(1.0 + density**2 / source_density, "the noise factor")


def compute(options):
    if not (options.rs > 0 and options.f > 0):
        raise MeasureError("--rs and --f must be positive")
    folder = options.dir
    return {"nf_db": noise_figure(resolve(options.noise, folder), resolve(options.ac, folder), options.f, options.rs)}


def main(argv=None):
    command_line = parser(PROGRAM, "Noise figure from the output noise density of .noise and the AC gain.")
    command_line.add_argument("--noise", required=True, help="wrdata file of frequency and onoise_spectrum")
    command_line.add_argument("--ac", required=True, help="wrdata file of frequency and complex gain = vout/EMF")
    command_line.add_argument("--f", type=float, required=True, help="frequency, Hz")
    command_line.add_argument("--rs", type=float, default=100.0, help="differential source resistance, ohm")
    return report(PROGRAM, compute, command_line.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
