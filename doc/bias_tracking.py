"""Main bias tracking against an ideal source"""

import re
import subprocess
import sys
import textwrap
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from analysis.ngspice_run import run_deck  # noqa: E402
from analysis.recorded_run import (  # noqa: E402
    RunError,
    corner_header,
    corners,
    extracted_bias,
    extracted_core,
    run_name,
    substitute,
)
from measure.sparam import measure as measure_sparam  # noqa: E402
from measure.twotone import two_tone  # noqa: E402
from measure.wrdata import MeasureError  # noqa: E402
from twotone_level import F1, F2, PIN, DeckError, test_level_body  # noqa: E402

NOMINAL = "tt"
VARIANTS = ("cell", "ideal")
BENCHES = ("twotone", "sparam")
WORKERS = 2
RUN_FOLDER = ROOT / "build/bias_tracking"
SCHEMATIC_CELLS = ("gate_bias", "bias_ptat")
PARTS = ("lumped", "trim_table")
BIAS_LINE = "XCGM imain vdd vss bias_cgm\n"
# A current that the ideal source misses by more than this voids the comparison.
IDEAL_TOLERANCE = 1e-4


def conditions():
    """Locked corners, then the crossings, in the order of their files."""
    names = list(corners())
    if NOMINAL not in names:
        raise RunError(f"no corner {NOMINAL} among {', '.join(names)}")
    return names


def top_level(variant, current):
    """The top level with its main bias as drawn or as an ideal source, sensed by a 0 V source."""
    text = (ROOT / "spice/lna_top.spice").read_text()
    if variant == "cell":
        bias = "XCGM cgm_out vdd vss bias_cgm\n"
    else:
        bias = f"ICGM vdd cgm_out dc {current:.9g}\n"
    return substitute(text, BIAS_LINE, bias + "VCGM cgm_out imain 0\n", "spice/lna_top.spice")


def project_body(body, what):
    """A bench body with the top level taken out and the other includes made absolute."""
    body = substitute(body, ".include spice/lna_top.spice\n", "", what)
    for part in PARTS:
        body = substitute(body, f".include spice/{part}.spice\n", f".include {ROOT}/spice/{part}.spice\n", what)
    return body


def sparam_body():
    """The sparam bench, with the main bias current printed after its operating point."""
    body = (ROOT / "benches/sparam.sp").read_text().split("\n", 1)[1]
    body = substitute(body, ".control\n", ".control\nset num_threads=1\n", "benches/sparam.sp")
    body = substitute(body, "\nop\n", '\nop\nlet imain_ua = v.xdut.vcgm#branch*1e6\necho "imain_ua = $&imain_ua"\n',
                      "benches/sparam.sp")
    return project_body(body, "benches/sparam.sp")


def twotone_body():
    """The twotone bench at the test level alone, with its own options as the deck stands."""
    try:
        body = test_level_body()
    except DeckError as error:
        raise RunError(str(error)) from error
    return project_body(body, "benches/twotone.sp")


def twotone_options():
    """The deck's own .options lines, as the record quotes them."""
    found = re.findall(r"^\.options?\b.*$", (ROOT / "benches/twotone.sp").read_text(), flags=re.M | re.I)
    return "; ".join(line.strip() for line in found) or "no .options line, so the ngspice defaults"


def deck(condition, variant, bench, current):
    body = sparam_body() if bench == "sparam" else twotone_body()
    includes = [extracted_core()]
    if variant == "cell":
        includes.append(extracted_bias())
    includes += [f".include {ROOT}/spice/{cell}.spice" for cell in SCHEMATIC_CELLS]
    return "\n".join([f"main bias tracking, {bench} at {condition}, {variant} bias", *corner_header(condition),
                      *includes, top_level(variant, current), body])


def printed_current(folder):
    found = re.findall(r"^imain_ua = (\S+)$", (folder / "run.log").read_text(), flags=re.M)
    if len(found) != 1:
        raise RunError(f"expected one imain_ua line in {folder}/run.log, found {len(found)}")
    return float(found[0])


def simulate(job):
    condition, variant, bench, current = job
    label = f"{condition} {variant} {bench}"
    folder = RUN_FOLDER / condition / f"{variant}_{bench}"
    try:
        folder.mkdir(parents=True, exist_ok=True)
        for stale in folder.glob("*.dat"):
            stale.unlink()
        (folder / "run.sp").write_text(deck(condition, variant, bench, current))
        # Allow for a twotone deck whose tolerance is much tighter than the default.
        code = run_deck(folder, timeout=6000)
        if code != 0 or re.search(r"^(Error|.*fatal)", (folder / "run.log").read_text(), re.M | re.I):
            raise RunError(f"ngspice failed (exit {code}), see {folder}/run.log")
        if bench == "sparam":
            figures = {"s21_db": measure_sparam(folder / "sparam_wide.dat", folder / "sparam_band.dat")["s21_db"],
                       "imain_ua": printed_current(folder)}
        else:
            if (folder / "twotone_low.dat").exists():
                raise RunError("the deck ran its -35 dBm point although slope_run was 0")
            level, _ = two_tone(folder / "twotone_tran.dat", folder / "twotone_ac.dat", pin=PIN, f1=F1, f2=F2)
            figures = {"iip3_dbm": level["iip3_dbm"]}
    except (RunError, MeasureError, OSError, subprocess.TimeoutExpired) as error:
        print(f"tracking: {label} FAILED: {error}", file=sys.stderr)
        return {"error": f"{type(error).__name__}: {error}"}
    shown = ", ".join(f"{key} {value:.4g}" for key, value in figures.items())
    print(f"tracking: {label} done, {shown}", file=sys.stderr)
    return figures


def difference(results, condition, bench, key):
    """Figure with the cell less the figure with the ideal source, or None if either is missing."""
    cell = results.get((condition, "cell", bench), {}).get(key)
    ideal = results.get((condition, "ideal", bench), {}).get(key)
    return None if cell is None or ideal is None else cell - ideal


def spread_sentences(results, names):
    """The largest difference of each figure and its range over the conditions with each bias."""
    sentences = []
    for bench, key, label, form in (("sparam", "s21_db", "S21", ".2f"), ("twotone", "iip3_dbm", "IIP3", "+.2f")):
        found = {condition: difference(results, condition, bench, key) for condition in names}
        found = {condition: value for condition, value in found.items() if value is not None}
        if len(found) != len(names):
            continue
        worst = max(found, key=lambda condition: abs(found[condition]))
        cell, ideal = ([results[(condition, variant, bench)][key] for condition in names] for variant in VARIANTS)
        unit = "dB" if key == "s21_db" else "dBm"
        sentences.append(
            f"The largest {label} difference is {found[worst]:+.2f} dB, at {worst}. {label} ranges from "
            f"{min(cell):{form}} to {max(cell):{form}} {unit} with the cell and from "
            f"{min(ideal):{form}} to {max(ideal):{form}} {unit} with the ideal source.")
    return sentences


def cell_text(value, form):
    return "failed" if value is None else format(value, form)


def main():
    try:
        names = conditions()
        extracted_core()
        extracted_bias()
        twotone_body()
        sparam_body()
    except RunError as error:
        sys.exit(f"tracking: {error}")
    name = run_name("tracking", Path(__file__).relative_to(ROOT))

    # run every corner with the drawn cell, the typical sparam run first for the ideal current
    cell_jobs = [(NOMINAL, "cell", "sparam", None)]
    cell_jobs += [(condition, "cell", "twotone", None) for condition in names]
    cell_jobs += [(condition, "cell", "sparam", None) for condition in names if condition != NOMINAL]
    total = len(cell_jobs) * 2
    print(f"tracking: {total} runs in {RUN_FOLDER}, {WORKERS} at a time", file=sys.stderr)
    with ThreadPoolExecutor(WORKERS) as pool:
        cell_futures = {job[:3]: pool.submit(simulate, job) for job in cell_jobs}
        nominal = cell_futures[(NOMINAL, "cell", "sparam")].result()
        ideal_futures = {}
        if "imain_ua" in nominal:
            current = nominal["imain_ua"] * 1e-6
            print(f"tracking: ideal source of {current * 1e6:.2f} uA at every corner", file=sys.stderr)

            # run every corner again with the ideal source
            ideal_jobs = [(condition, "ideal", bench, current) for condition in names for bench in BENCHES]
            ideal_futures = {job[:3]: pool.submit(simulate, job) for job in ideal_jobs}
        results = {key: future.result() for key, future in (cell_futures | ideal_futures).items()}

    # check that the ideal source delivers its current
    for condition in names:
        ideal = results.get((condition, "ideal", "sparam"), {})
        if "imain_ua" in ideal and abs(ideal["imain_ua"] / nominal["imain_ua"] - 1) > IDEAL_TOLERANCE:
            results[(condition, "ideal", "sparam")] = {
                "error": f"RunError: the ideal source gave {ideal['imain_ua']:.3f} uA, not {nominal['imain_ua']:.3f} uA"}
    failed = {key: result["error"] for key, result in results.items() if "error" in result}
    missing = [(condition, variant, bench) for condition in names for variant in VARIANTS for bench in BENCHES
               if (condition, variant, bench) not in results]

    # write the record
    nominal_text = cell_text(nominal.get("imain_ua"), ".2f")
    lines = [
        ".. Generated by doc/bias_tracking.py (make tracking); do not edit by hand.",
        "",
        "Main bias tracking",
        "==================",
        "",
        "The constant-gm cell sets the main current into imain, and the core's tail",
        "mirror copies it. The cell's current moves with process, supply and",
        "temperature. This record compares the drawn cell with an ideal DC source",
        f"that gives the cell's own current at {NOMINAL} ({nominal_text} uA) at every corner.",
        "Each corner is simulated twice, once with each bias, on the sparam bench",
        f"(Sdd21 at 2.1 GHz) and on the twotone bench at {PIN} dBm a tone alone. The core",
        "and the constant-gm cell are their extracted layouts, as signoff simulates",
        "them, and the gate bias and PTAT cells are schematics. The twotone bench runs",
        f"with the options that its deck holds at run time ({twotone_options()}).",
        "",
        "The current into imain is that of the drawn cell at the operating point of",
        "the sparam run. Each difference is the figure with the cell less the figure",
        "with the ideal source.",
        "",
        f"Run: {name}.",
        "",
        f"Run folders: build/bias_tracking/CONDITION/VARIANT_BENCH, where VARIANT is cell",
        "or ideal and BENCH is sparam or twotone.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Condition",
        "     - imain (uA)",
        "     - S21, cell (dB)",
        "     - S21, ideal (dB)",
        "     - S21 difference (dB)",
        "     - IIP3, cell (dBm)",
        "     - IIP3, ideal (dBm)",
        "     - IIP3 difference (dB)",
    ]
    for condition in names:
        def value(variant, bench, key):
            return results.get((condition, variant, bench), {}).get(key)

        lines += [
            f"   * - {condition}",
            f"     - {cell_text(value('cell', 'sparam', 'imain_ua'), '.2f')}",
            f"     - {cell_text(value('cell', 'sparam', 's21_db'), '.2f')}",
            f"     - {cell_text(value('ideal', 'sparam', 's21_db'), '.2f')}",
            f"     - {cell_text(difference(results, condition, 'sparam', 's21_db'), '+.2f')}",
            f"     - {cell_text(value('cell', 'twotone', 'iip3_dbm'), '+.2f')}",
            f"     - {cell_text(value('ideal', 'twotone', 'iip3_dbm'), '+.2f')}",
            f"     - {cell_text(difference(results, condition, 'twotone', 'iip3_dbm'), '+.2f')}",
        ]
    sentences = spread_sentences(results, names)
    if sentences:
        lines += ["", *textwrap.wrap(" ".join(sentences), 80)]
    if failed or missing:
        lines += ["", "These runs failed to simulate or to measure, or were not run:", ""]
        lines += [f"- {condition}, {variant}, {bench}: {error}" for (condition, variant, bench), error in failed.items()]
        lines += [f"- {condition}, {variant}, {bench}: not run, for want of the {NOMINAL} current"
                  for condition, variant, bench in missing]
    (ROOT / "doc/bias_tracking.rst").write_text("\n".join(lines) + "\n")
    print("tracking: wrote doc/bias_tracking.rst", file=sys.stderr)
    if failed or missing:
        sys.exit(f"tracking: {len(failed) + len(missing)} of {total} runs failed or were not run")


if __name__ == "__main__":
    main()
