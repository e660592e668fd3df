"""Settled two-tone IIP3 at tt, extracted core"""

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from analysis.ngspice_run import run_deck  # noqa: E402
from analysis.recorded_run import (  # noqa: E402
    RunError,
    bench_body,
    bench_reltol,
    bench_step,
    extracted_bias,
    extracted_core,
    run_name,
    substitute,
    typical_header,
)
from measure.twotone import dbm, products, tone_amplitudes, transducer_gains, two_tone  # noqa: E402
from measure.wrdata import MeasureError, read_table  # noqa: E402

PIN = -25
F1, F2 = 2.05e9, 2.15e9
WINDOW = 20e-9
BENCH_RELTOL = bench_reltol("twotone.sp")
BENCH_STEP = bench_step("twotone.sp")
TIGHT_RELTOL = BENCH_RELTOL / 10
RUNS = (
    ("standard", 30e-9, BENCH_STEP, BENCH_RELTOL),
    ("settled", 200e-9, BENCH_STEP, BENCH_RELTOL),
    ("half step", 200e-9, BENCH_STEP / 2, BENCH_RELTOL),
    ("standard tight", 30e-9, BENCH_STEP, TIGHT_RELTOL),
    ("settled tight", 200e-9, BENCH_STEP, TIGHT_RELTOL),
)
WORKERS = 2
WINDOW_ENDS = (30e-9, 40e-9, 50e-9, 60e-9, 80e-9, 100e-9, 150e-9, 200e-9)
RUN_FOLDER = ROOT / "build/settled_iip3"


def deck(stop, step, reltol):
    """The twotone bench at PIN alone, stopped at stop."""
    body = bench_body("twotone.sp")
    body = re.sub(r"^\.param pin = .*$", f".param pin = {PIN}", body, flags=re.M)
    body = substitute(body, ".param slope_run = 1\n", ".param slope_run = 0\n", "deck")
    body = re.sub(r"^(\*.*\n)*\.options? .*\n", "", body, flags=re.M | re.I)
    body = substitute(body, ".control\n", f".options reltol={reltol:g}\n.control\nset num_threads=1\n", "deck")

    # Replace the test-level transient; the -35 dBm one is indented under its switch.
    body, count = re.subn(r"^tran \S+ 30n 0 \S+\n", f"tran {step:.6g} {stop:.6g} 0 {step:.6g}\n", body, flags=re.M)
    if count != 1:
        raise RunError(f"deck: expected one test-level transient at the line start, found {count}")
    body = substitute(body, "wrdata twotone_tran.dat vout\n",
                      "let vcas_offset = v(xdut.vcas) - v(vdd)\nwrdata twotone_tran.dat vout vcas_offset\n", "deck")
    return "\n".join([f"settled two-tone IIP3, {stop * 1e9:g} ns", *typical_header(), extracted_core(), body])


def figures_at(tran, ac_path, end):
    """IIP3, tone gain and IM3 of the WINDOW that ends at end, as measure.twotone reads them."""
    time = tran.scale
    kept = time <= end * (1 + 1e-9)
    low, high = products(F1, F2)
    amplitudes = tone_amplitudes(time[kept], tran.real_column("vout")[kept], (F1, F2, low, high), WINDOW)
    levels = {frequency: dbm(amplitude**2 / 200.0) for frequency, amplitude in amplitudes.items()}
    gains = transducer_gains(ac_path, (low, high), 100.0, 100.0)
    iip3 = min(PIN + (PIN - (levels[frequency] - gains[frequency])) / 2.0 for frequency in (low, high))
    return {"iip3_dbm": iip3, "tone_gain_db": levels[F1] - PIN}


def simulate(job):
    label, stop, step, reltol = job
    folder = RUN_FOLDER / label.replace(" ", "_")
    try:
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.sp").write_text(deck(stop, step, reltol))
        # Allow ten times the longest run seen; the step count fixes the work.
        code = run_deck(folder, timeout=6000)
        if code != 0:
            raise RunError(f"ngspice exited with {code}, see {folder}/run.log")
        figures, _ = two_tone(folder / "twotone_tran.dat", folder / "twotone_ac.dat", pin=PIN, f1=F1, f2=F2, window=WINDOW)
        tran = read_table(folder / "twotone_tran.dat")
        if abs(tran.scale[-1] - stop) > step:
            raise RunError(f"the record ends at {tran.scale[-1] * 1e9:.4g} ns, not {stop * 1e9:g} ns")
        ends = [end for end in WINDOW_ENDS if end <= stop * (1 + 1e-9)]
        history = {end: figures_at(tran, folder / "twotone_ac.dat", end) for end in ends}
        inside = tran.scale >= tran.scale[-1] - WINDOW
        vcas_mv = 1e3 * float(tran.real_column("vcas_offset")[inside].mean())
    except (RunError, MeasureError, OSError) as error:
        print(f"settled: {label} FAILED: {error}", file=sys.stderr)
        return {"error": f"{type(error).__name__}: {error}"}
    print(f"settled: {label} done, IIP3 {figures['iip3_dbm']:+.3f} dBm", file=sys.stderr)
    return {"figures": figures, "history": history, "vcas_mv": vcas_mv}


def main():
    try:
        extracted_core()
        extracted_bias()
    except RunError as error:
        sys.exit(f"settled: {error}")

    # run the lengths, steps and tolerances, two at a time
    RUN_FOLDER.mkdir(parents=True, exist_ok=True)
    name = run_name("settled", Path(__file__).relative_to(ROOT))
    print(f"settled: {len(RUNS)} runs in {RUN_FOLDER}", file=sys.stderr)
    with ThreadPoolExecutor(WORKERS) as pool:
        results = dict(zip((label for label, *_ in RUNS), pool.map(simulate, RUNS)))
    failed = {label: result["error"] for label, result in results.items() if "error" in result}

    # write the tables
    lines = [
        ".. Generated by doc/settled_iip3.py (make settled); do not edit by hand.",
        "",
        "Settled two-tone IIP3",
        "=====================",
        "",
        f"The specification reads IIP3 from a two-tone transient of 30 ns with tones of {PIN} dBm",
        f"at {F1 / 1e9:g} and {F2 / 1e9:g} GHz. Rectification of the tones moves the bias nodes for",
        "longer than that, so the 30 ns figure is not the steady-state one. The table",
        "gives the twotone bench run for 30 ns and for 200 ns, each analysed over its",
        f"last {WINDOW * 1e9:g} ns as the twotone measurement does. The run at half the step",
        f"and the runs at reltol {TIGHT_RELTOL:g} (ten times tighter than the bench's {BENCH_RELTOL:g}) check the numerics.",
        "The core and the constant-gm cell are their extracted layouts (C only), as",
        "signoff simulates them, the gate bias, the PTAT cell and the lumped parts are",
        "schematics, and the corner is tt at 27 C and 1.8 V with the trim code from",
        "the table.",
        "",
        f"Run: {name}.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Stop time (ns)",
        "     - Step (ps)",
        "     - reltol",
        "     - IIP3 (dBm)",
        "     - Tone gain (dB)",
        "     - Low IM3 (dBc)",
        "     - High IM3 (dBc)",
        "     - vcas less vdd (mV)",
    ]
    for label, stop, step, reltol in RUNS:
        result = results[label]
        lines += [f"   * - {stop * 1e9:g}", f"     - {step * 1e12:g}", f"     - {reltol:g}"]
        if "error" in result:
            lines += ["     - failed"] * 5
            continue
        figures = result["figures"]
        lines += [
            f"     - {figures['iip3_dbm']:+.2f}",
            f"     - {figures['tone_gain_db']:.2f}",
            f"     - {figures['im3_low_dbc']:.1f}",
            f"     - {figures['im3_high_dbc']:.1f}",
            f"     - {result['vcas_mv']:+.2f}",
        ]

    # state the differences
    if not failed:
        iip3 = {label: results[label]["figures"]["iip3_dbm"] for label, *_ in RUNS}

        def compare(first, second):
            difference = iip3[first] - iip3[second]
            return f"{abs(difference):.2f} dB {'above' if difference > 0 else 'below'}"

        lines += [
            "",
            f"At the bench's reltol the 200 ns IIP3 is {compare('settled', 'standard')} the 30 ns figure, and",
            f"halving the step changes it by {iip3['half step'] - iip3['settled']:+.3f} dB. At reltol {TIGHT_RELTOL:g} the 200 ns IIP3 is",
            f"{compare('settled tight', 'standard tight')} the 30 ns figure, and {compare('settled tight', 'settled')} the 200 ns figure at the",
            "bench's reltol. The cascode gate (vcas) has no DC path but its poly resistor",
            "from vdd, so its average must equal that of vdd. An offset in the last column",
            "shows integration error that the tolerance lets build up.",
        ]

    # settling of the long run, window by window
    history = results["settled"].get("history")
    if history:
        lines += [
            "",
            "Settling",
            "--------",
            "",
            f"This is the 200 ns run at {BENCH_STEP * 1e12:g} ps, analysed over the {WINDOW * 1e9:g} ns window that ends at each time.",
            "The window that ends at 30 ns is the standard run's.",
            "",
            ".. list-table::",
            "   :header-rows: 1",
            "",
            "   * - Window end (ns)",
            "     - IIP3 (dBm)",
            "     - Tone gain (dB)",
        ]
        for end, figures in history.items():
            lines += [f"   * - {end * 1e9:g}", f"     - {figures['iip3_dbm']:+.2f}", f"     - {figures['tone_gain_db']:.3f}"]
    if failed:
        lines += ["", "These runs failed to simulate or to measure:", ""]
        lines += [f"- {label}: {error}" for label, error in failed.items()]
    (ROOT / "doc/settled_iip3.rst").write_text("\n".join(lines) + "\n")
    print("settled: wrote doc/settled_iip3.rst", file=sys.stderr)
    if failed:
        sys.exit(f"settled: {len(failed)} of {len(RUNS)} runs failed")


if __name__ == "__main__":
    main()
