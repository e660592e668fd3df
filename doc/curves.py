"""S21, S11 and noise figure against frequency for the datasheet"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from analysis.ngspice_run import run_deck  # noqa: E402
from analysis.recorded_run import (  # noqa: E402
    RunError,
    bench_body,
    extracted_core,
    run_name,
    substitute,
    typical_header,
)
from measure.noise import noise_figure  # noqa: E402
from measure.wrdata import MeasureError  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")
TOUCHSTONE = ROOT / "build/touchstone"
NOISE_FOLDER = ROOT / "build/curves/noise"
NOISE_POINTS = 25
NOISE_START = 1.6e9
NOISE_STOP = 2.6e9


def read_touchstone(path):
    """Frequencies and the 4 x 4 matrices of a version 1 file in RI format."""
    numbers = []
    for line in path.read_text().splitlines():
        line = line.split("!", 1)[0].strip()
        if not line:
            continue
        if line.startswith("#"):
            if line.split()[1:4] != ["Hz", "S", "RI"]:
                raise RunError(f"{path}: expected '# Hz S RI R 50', found '{line}'")
            continue
        numbers += [float(field) for field in line.split()]
    width = 1 + 2 * 16
    if not numbers or len(numbers) % width:
        raise RunError(f"{path}: {len(numbers)} numbers do not make rows of {width}")
    rows = np.array(numbers).reshape(-1, width)
    matrices = (rows[:, 1::2] + 1j * rows[:, 2::2]).reshape(-1, 4, 4)
    return rows[:, 0], matrices


def differential(matrices):
    """Sdd11 and Sdd21 with ports 1, 2 at the input and 3, 4 at the output."""
    s = matrices
    sdd11 = 0.5 * (s[:, 0, 0] - s[:, 0, 1] - s[:, 1, 0] + s[:, 1, 1])
    sdd21 = 0.5 * (s[:, 2, 0] - s[:, 2, 1] - s[:, 3, 0] + s[:, 3, 1])
    return sdd11, sdd21


def noise_curve():
    """Noise figure at tt on the extracted core and main bias over a wider band than the noise bench."""
    body = bench_body("noise.sp")
    band = f"lin {NOISE_POINTS} {NOISE_START:g} {NOISE_STOP:g}"
    body = substitute(body, "noise v(outp,outn) vemf lin 5 2.0e9 2.2e9", f"noise v(outp,outn) vemf {band}", "noise")
    body = substitute(body, "ac lin 5 2.0e9 2.2e9", f"ac {band}", "noise")
    NOISE_FOLDER.mkdir(parents=True, exist_ok=True)
    lines = ["noise figure against frequency", *typical_header(), extracted_core(), body]
    (NOISE_FOLDER / "run.sp").write_text("\n".join(lines) + "\n")
    if run_deck(NOISE_FOLDER, timeout=900) != 0:
        raise RunError(f"ngspice failed, see {NOISE_FOLDER}/run.log")
    frequencies = np.linspace(NOISE_START, NOISE_STOP, NOISE_POINTS)
    return frequencies, [noise_figure(NOISE_FOLDER / "noise.dat", NOISE_FOLDER / "noise_ac.dat", f)
                         for f in frequencies]


def main():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plot

    # read the corners' files and run the noise
    try:
        curves = {corner: read_touchstone(TOUCHSTONE / f"apd_lna_{corner}.s4p") for corner in CORNERS}
        noise = noise_curve()
    except (RunError, MeasureError, OSError) as error:
        sys.exit(f"curves: {error}")
    name = run_name("curves", Path(__file__).relative_to(ROOT))

    # plot
    figure, (gain_axis, match_axis, noise_axis) = plot.subplots(1, 3, figsize=(11, 3.6), dpi=100)
    for corner, (frequencies, matrices) in curves.items():
        sdd11, sdd21 = differential(matrices)
        band = (frequencies >= 1e9) & (frequencies <= 4e9)
        gain_axis.plot(frequencies[band] / 1e9, 20 * np.log10(np.abs(sdd21[band])), label=corner)
        match_axis.plot(frequencies[band] / 1e9, 20 * np.log10(np.abs(sdd11[band])), label=corner)
    noise_axis.plot(noise[0] / 1e9, noise[1], "k", marker=".", label="tt")
    for axis, label in ((gain_axis, "Sdd21 (dB)"), (match_axis, "Sdd11 (dB)"), (noise_axis, "noise figure (dB)")):
        axis.set_xlabel("frequency (GHz)")
        axis.set_ylabel(label)
        axis.axvspan(2.0, 2.2, color="0.9")
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7)
    figure.suptitle("apd_lna, extracted core and constant-gm cell: S-parameters at the five corners, noise at tt",
                    fontsize=10)
    figure.text(0.01, 0.01, f"{name}; S-parameters from make touchstone", fontsize=6)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/curves.png")
    print("curves: wrote doc/curves.png", file=sys.stderr)


if __name__ == "__main__":
    main()
