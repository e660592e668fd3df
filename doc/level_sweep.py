"""Two-tone level sweep, extracted core and main bias"""

import cmath
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from analysis.ngspice_run import run_deck  # noqa: E402
from analysis.recorded_run import (  # noqa: E402
    RunError,
    bench_body,
    corner_conditions,
    corner_header,
    extracted_bias,
    extracted_core,
    run_name,
    substitute,
)
from measure.twotone import dbm, im3_slopes, products, tone_phasors, two_tone  # noqa: E402
from measure.wrdata import MeasureError, read_table  # noqa: E402

CORNERS = ("tt", "ff_cold")
LEVELS = (-45, -40, -35, -30, -25, -20, -15)
SLOPE_LEVELS = (-35, -25)
F1, F2 = 2.05e9, 2.15e9
WINDOW = 20e-9
WORKERS = 2
RUN_FOLDER = ROOT / "build/level_sweep"
PRODUCTS = (("low", "lower"), ("high", "upper"))


def deck(corner, pin):
    body = substitute(bench_body("linearizer.sp"), ".param pin = -25\n", f".param pin = {pin}\n", "linearizer")
    body = substitute(body, ".control\n", ".control\nset num_threads=1\n", "linearizer")
    return "\n".join([f"level sweep at {pin} dBm a tone, {corner}", *corner_header(corner), extracted_core(), body])


def part_dbm(phasor):
    """Output power of a peak phasor in the 100 ohm differential load."""
    return dbm(abs(phasor) ** 2 / 200.0)


def simulate(corner, pin, folder):
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.dat"):
        stale.unlink()
    (folder / "run.sp").write_text(deck(corner, pin))
    # Allow ten times the longest run seen; the step count fixes the work.
    code = run_deck(folder, timeout=6000)
    if code != 0 or re.search(r"^(Error|.*fatal)", (folder / "run.log").read_text(), re.M | re.I):
        raise RunError(f"ngspice failed (exit {code}), see {folder}/run.log")
    result = {}
    phasors = {}
    for state in ("on", "off"):
        result[state] = two_tone(folder / f"linearizer_{state}_tran.dat", folder / f"linearizer_{state}_ac.dat",
                                 pin=pin, f1=F1, f2=F2, window=WINDOW)
        tran = read_table(folder / f"linearizer_{state}_tran.dat")
        phasors[state] = tone_phasors(tran.scale, tran.real_column("vout"), products(F1, F2), WINDOW)

    # split each product into the main pair's part (tail off) and the auxiliary part
    result["split"] = {}
    for key, frequency in zip(("low", "high"), products(F1, F2)):
        main = phasors["off"][frequency]
        auxiliary = phasors["on"][frequency] - main
        result["split"][key] = {
            "ratio": abs(auxiliary) / abs(main),
            "angle": math.degrees(cmath.phase(auxiliary / main)),
            "main_dbm": part_dbm(main),
            "auxiliary_dbm": part_dbm(auxiliary),
        }
    return result


def run(job):
    corner, pin = job
    try:
        result = simulate(corner, pin, RUN_FOLDER / corner / f"pin{pin:+d}")
    except (RunError, MeasureError, OSError, subprocess.TimeoutExpired) as error:
        print(f"sweep: {corner} {pin} dBm FAILED: {error}", file=sys.stderr)
        return {"error": f"{type(error).__name__}: {error}"}
    print(f"sweep: {corner} {pin} dBm done, IIP3 {result['on'][0]['iip3_dbm']:+.2f} dBm", file=sys.stderr)
    return result


def slopes(results):
    """IM3 slope of each product between SLOPE_LEVELS: tail on, main part and auxiliary part."""
    low_pin, high_pin = SLOPE_LEVELS
    low, high = results[low_pin], results[high_pin]
    if "error" in low or "error" in high:
        return None
    found = {}
    for state in ("on", "off"):
        found[state] = im3_slopes(high[state][1], high_pin, low[state][1], low_pin)
    for key, _ in PRODUCTS:
        change = high["split"][key]["auxiliary_dbm"] - low["split"][key]["auxiliary_dbm"]
        found[f"auxiliary_{key}"] = change / (high_pin - low_pin)
    return found


def corner_section(corner, results):
    """The tables of one corner."""
    title = f"{corner} ({corner_conditions(corner)})"
    lines = [
        "",
        title,
        "-" * len(title),
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Tone (dBm)",
        "     - IIP3 on (dBm)",
        "     - IIP3 off (dBm)",
        "     - Gain (dB)",
        "     - Low IM3 on (dBc)",
        "     - High IM3 on (dBc)",
        "     - IIP3 gain (dB)",
        "     - Aux/main IM3, low",
        "     - Aux/main IM3, high",
    ]
    for pin in LEVELS:
        result = results[pin]
        if "error" in result:
            lines += [f"   * - {pin}"] + ["     - failed"] * 8
            continue
        on, off = result["on"][0], result["off"][0]
        lines += [
            f"   * - {pin}",
            f"     - {on['iip3_dbm']:+.2f}",
            f"     - {off['iip3_dbm']:+.2f}",
            f"     - {on['tone_gain_db']:.2f}",
            f"     - {on['im3_low_dbc']:.1f}",
            f"     - {on['im3_high_dbc']:.1f}",
            f"     - {on['iip3_dbm'] - off['iip3_dbm']:.2f}",
        ]
        lines += [f"     - {result['split'][key]['ratio']:.2f} at {result['split'][key]['angle']:.0f} deg"
                  for key, _ in PRODUCTS]

    # output power of each part
    lines += [
        "",
        "Output power of each part of the IM3 products:",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Tone (dBm)",
        "     - Low, main (dBm)",
        "     - Low, auxiliary (dBm)",
        "     - Low, tail on (dBm)",
        "     - High, main (dBm)",
        "     - High, auxiliary (dBm)",
        "     - High, tail on (dBm)",
    ]
    for pin in LEVELS:
        result = results[pin]
        if "error" in result:
            lines += [f"   * - {pin}"] + ["     - failed"] * 6
            continue
        lines += [f"   * - {pin}"]
        for key, _ in PRODUCTS:
            split = result["split"][key]
            lines += [f"     - {split['main_dbm']:.1f}", f"     - {split['auxiliary_dbm']:.1f}",
                      f"     - {result['on'][1][key]:.1f}"]

    # slopes over the range of the im3_slope row
    found = slopes(results)
    low_pin, high_pin = SLOPE_LEVELS
    if found is None:
        lines += ["", f"The slopes from {low_pin} to {high_pin} dBm are missing because a level failed."]
        return lines
    lines += [
        "",
        f"IM3 slope from {low_pin} to {high_pin} dBm a tone (dB of output per dB of input):",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Product",
        "     - Tail on",
        "     - Main part (tail off)",
        "     - Auxiliary part",
    ]
    for key, name in PRODUCTS:
        lines += [f"   * - {name}", f"     - {found['on'][f'im3_slope_{key}']:.2f}",
                  f"     - {found['off'][f'im3_slope_{key}']:.2f}", f"     - {found[f'auxiliary_{key}']:.2f}"]
    lines += ["", f"The product farther from 3 gives {found['on']['im3_slope']:.2f} with the tail on, "
              "which is the figure of the im3_slope row."]
    return lines


def plot_corners(results, name):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plot

    # output tone and the worse IM3 product against input level
    figure, axes = plot.subplots(1, len(CORNERS), figsize=(5.2 * len(CORNERS), 4.2), dpi=100, sharey=True)
    for axis, corner in zip(axes, CORNERS):
        measured = [(pin, results[(corner, pin)]) for pin in LEVELS if "error" not in results[(corner, pin)]]
        levels = [pin for pin, _ in measured]
        for state, style in (("on", "-"), ("off", "--")):
            tone = [result[state][1]["tone1"] for _, result in measured]
            im3 = [max(result[state][1]["low"], result[state][1]["high"]) for _, result in measured]
            axis.plot(levels, tone, "k" + style, marker="o", label=f"tone, auxiliary {state}")
            axis.plot(levels, im3, "r" + style, marker="s", label=f"worse IM3, auxiliary {state}")
        axis.set_xlabel("input power a tone (dBm)")
        axis.set_title(f"{corner}, {corner_conditions(corner)}", fontsize=9)
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7)
    axes[0].set_ylabel("output power (dBm)")
    figure.suptitle("apd_lna two-tone sweep, extracted core and main bias", fontsize=10)
    figure.text(0.01, 0.01, name, fontsize=6)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/level_sweep.png")


def main():
    try:
        extracted_core()
        extracted_bias()
        for corner in CORNERS:
            deck(corner, LEVELS[0])
    except RunError as error:
        sys.exit(f"sweep: {error}")
    name = run_name("sweep", Path(__file__).relative_to(ROOT))

    # simulate every corner and level, auxiliary tail on and off
    jobs = [(corner, pin) for corner in CORNERS for pin in LEVELS]
    print(f"sweep: {len(jobs)} runs in {RUN_FOLDER}, {WORKERS} at a time", file=sys.stderr)
    with ThreadPoolExecutor(WORKERS) as pool:
        results = dict(zip(jobs, pool.map(run, jobs)))
    failures = [f"{corner}, {pin} dBm: {result['error']}" for (corner, pin), result in results.items()
                if "error" in result]

    # write the record
    lines = [
        ".. Generated by doc/level_sweep.py (make sweep); do not edit by hand.",
        "",
        "Two-tone level sweep",
        "====================",
        "",
        f"The linearizer bench is run with two tones at {F1 / 1e9:g} and {F2 / 1e9:g} GHz from {LEVELS[0]} to",
        f"{LEVELS[-1]} dBm a tone, with the auxiliary tail on and off, at {' and '.join(CORNERS)}. The core",
        "and the constant-gm cell are their extracted layouts (C only), as signoff",
        "simulates them, and the gate bias, the PTAT cell and the lumped parts are",
        "schematics. Each corner takes the trim code of its process from the table, and",
        "the deck keeps its own tolerance and step.",
        "",
        "The last two columns of each first table split each output IM3 product into",
        "the main pair's part (auxiliary tail off) and the auxiliary part (on less",
        "off), and give their magnitude ratio and the angle between them. Cancellation",
        "needs 1 at 180 deg. The second table gives the output power of each part.",
        "",
        f"Run: {name}.",
    ]
    for corner in CORNERS:
        lines += corner_section(corner, {pin: results[(corner, pin)] for pin in LEVELS})
    if failures:
        lines += ["", "These levels failed to run or to measure:", ""]
        lines += [f"- {failure}" for failure in failures]
    (ROOT / "doc/level_sweep.rst").write_text("\n".join(lines) + "\n")
    plot_corners(results, name)
    print("sweep: wrote doc/level_sweep.rst and doc/level_sweep.png", file=sys.stderr)
    if failures:
        sys.exit(f"sweep: {len(failures)} of {len(jobs)} runs failed")


if __name__ == "__main__":
    main()
