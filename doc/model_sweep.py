"""Level sweeps and compression on the behavioural core at every corner"""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "doc"))

from analysis.recorded_run import RunError, bench_body, run_name, substitute  # noqa: E402
from compression import compression_deck  # noqa: E402
from core_model import model_core  # noqa: E402
from measure.compression import fundamental_dbm, input_p1db  # noqa: E402
from measure.twotone import two_tone  # noqa: E402
from measure.wrdata import MeasureError, read_table  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")
TWO_TONE_LEVELS = (-45, -40, -35, -30, -27, -25, -22, -20, -17, -15)
COMPRESSION_LEVELS = tuple(range(-40, 1, 2))
FREQUENCY = 2.1e9
WINDOW = 10e-9
WORKERS = 3
RUN_FOLDER = ROOT / "build/model_sweep"


def fit(corner):
    """Fit the model at a corner through signoff; return its card, header and start-up folder."""
    out = RUN_FOLDER / f"fit_{corner}"
    done = subprocess.run(["signoff", "sim", "signoff/apd_lna.toml", "model_fit", "--corner", corner,
                           "--out", str(out)], cwd=ROOT, capture_output=True, text=True, timeout=1800)
    folder = out / "spec" / "model_fit" / corner
    card = folder / "lna_core_fit.model"
    if done.returncode != 0 or not card.exists():
        raise RunError(f"the model fit at {corner} failed: {done.stdout[-400:]} {done.stderr[-400:]}")
    print(f"model sweep: fitted at {corner}", file=sys.stderr)
    parameters = card.read_text().split("\n", 1)[1]
    header = (folder / "header.spice").read_text().splitlines()
    return model_core(parameters), header, out / "spice"


def run(folder, deck, startup):
    """Run a deck with signoff's start-up file, which loads the compiled model."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(startup))
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              timeout=1800, env=environment)
    if done.returncode != 0 or re.search(r"^Error", (folder / "run.log").read_text(), re.M):
        raise RunError(f"ngspice failed, see {folder}/run.log")


def two_tone_job(corner, core, header, startup, pin):
    folder = RUN_FOLDER / corner / f"twotone_{pin:+d}"
    body = substitute(bench_body("linearizer.sp"), ".param pin = -25\n", f".param pin = {pin}\n", "linearizer")
    body = body.replace(".control\n", ".control\nset num_threads=1\n", 1)
    run(folder, "\n".join([f"model two-tone at {pin} dBm", *header, core, body]), startup)
    result = {}
    for state in ("on", "off"):
        figures, _ = two_tone(folder / f"linearizer_{state}_tran.dat", folder / f"linearizer_{state}_ac.dat",
                              pin=pin, f1=2.05e9, f2=2.15e9)
        result[state] = figures["iip3_dbm"]
    result["gain"] = figures["tone_gain_db"]
    return result


def compression_job(corner, core, header, startup, pin):
    folder = RUN_FOLDER / corner / f"compression_{pin:+d}"
    run(folder, compression_deck(core, header, pin), startup)
    tran = read_table(folder / "compression_tran.dat")
    return fundamental_dbm(tran.scale, tran.real_column("vout"), FREQUENCY, WINDOW) - pin


def guarded(job, *arguments):
    try:
        return job(*arguments)
    except (RunError, MeasureError, OSError, subprocess.TimeoutExpired) as error:
        print(f"model sweep: {job.__name__} {arguments[0]} {arguments[-1]} FAILED: {error}", file=sys.stderr)
        return None


def main():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plot

    # fit at every corner, then sweep the model
    RUN_FOLDER.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(2) as pool:
        fits = dict(zip(CORNERS, pool.map(lambda corner: guarded(fit, corner), CORNERS)))
    if any(value is None for value in fits.values()):
        sys.exit("model sweep: a fit failed")
    with ThreadPoolExecutor(WORKERS) as pool:
        two_tone_runs = {(corner, pin): pool.submit(guarded, two_tone_job, corner, *fits[corner], pin)
                         for corner in CORNERS for pin in TWO_TONE_LEVELS}
        compression_runs = {(corner, pin): pool.submit(guarded, compression_job, corner, *fits[corner], pin)
                            for corner in CORNERS for pin in COMPRESSION_LEVELS}
        two_tones = {key: future.result() for key, future in two_tone_runs.items()}
        gains = {key: future.result() for key, future in compression_runs.items()}
    name = run_name("model-sweep", Path(__file__).relative_to(ROOT))

    # compression point of each corner
    failures = [f"two-tone {corner} {pin} dBm" for (corner, pin), value in two_tones.items() if value is None]
    failures += [f"compression {corner} {pin} dBm" for (corner, pin), value in gains.items() if value is None]
    p1db = {}
    for corner in CORNERS:
        measured = [(pin, gains[(corner, pin)]) for pin in COMPRESSION_LEVELS if gains[(corner, pin)] is not None]
        try:
            p1db[corner] = input_p1db([pin for pin, _ in measured], [gain for _, gain in measured], measured[0][1])
        except (MeasureError, IndexError) as error:
            p1db[corner] = None
            failures.append(f"P1dB at {corner}: {error}")

    # write the tables
    def cell(value, form):
        return "failed" if value is None else format(value, form)

    lines = [
        ".. Generated by doc/model_sweep.py (make model-sweep); do not edit by hand.",
        "",
        "Sweeps on the behavioural core",
        "==============================",
        "",
        "The Verilog-A core is fitted at each corner from runs of the extracted core (the model_fit",
        "bench), and the bias cells and lumped parts around it are schematics. Two tones at 2.05 and",
        "2.15 GHz give the IIP3 of the worse product with the auxiliary tail on and off (30 ns runs, as",
        "the two-tone bench). One tone at 2.1 GHz gives the compression (90 ns to settle, 10 ns",
        "analysed), and the input P1dB is taken against the gain at -40 dBm.",
        "",
        f"Run: {name}.",
        "",
        "IIP3 with the auxiliary tail on, and its gain over the tail off (dBm and dB)",
        "-----------------------------------------------------------------------------",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Tone (dBm)",
    ] + [f"     - {corner}" for corner in CORNERS]
    for pin in TWO_TONE_LEVELS:
        lines.append(f"   * - {pin}")
        for corner in CORNERS:
            result = two_tones[(corner, pin)]
            lines.append("     - failed" if result is None else
                         f"     - {result['on']:.2f} ({result['on'] - result['off']:+.2f})")
    lines += [
        "",
        "Compression",
        "-----------",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Gain at -40 dBm (dB)",
        "     - Input P1dB (dBm)",
    ]
    for corner in CORNERS:
        lines += [f"   * - {corner}", f"     - {cell(gains[(corner, COMPRESSION_LEVELS[0])], '.2f')}",
                  f"     - {cell(p1db[corner], '+.2f')}"]
    if failures:
        lines += ["", "These runs failed:", ""] + [f"- {failure}" for failure in failures]
    (ROOT / "doc/model_sweep.rst").write_text("\n".join(lines) + "\n")

    # plot IIP3 against level and the gain against input power
    figure, (left, right) = plot.subplots(1, 2, figsize=(9, 3.8), dpi=100)
    for corner in CORNERS:
        levels = [pin for pin in TWO_TONE_LEVELS if two_tones[(corner, pin)] is not None]
        left.plot(levels, [two_tones[(corner, pin)]["on"] for pin in levels], marker="o", label=corner)
        levels = [pin for pin in COMPRESSION_LEVELS if gains[(corner, pin)] is not None]
        right.plot(levels, [gains[(corner, pin)] for pin in levels], label=corner)
    left.set_xlabel("input power a tone (dBm)")
    left.set_ylabel("IIP3, auxiliary tail on (dBm)")
    right.set_xlabel("input power (dBm)")
    right.set_ylabel("transducer gain at 2.1 GHz (dB)")
    for axis in (left, right):
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7)
    figure.suptitle("apd_lna, behavioural core at each corner", fontsize=10)
    figure.text(0.01, 0.01, name, fontsize=6)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/model_sweep.png")
    print("model sweep: wrote doc/model_sweep.rst and doc/model_sweep.png", file=sys.stderr)
    if failures:
        sys.exit(f"model sweep: {len(failures)} runs failed")


if __name__ == "__main__":
    main()
