"""Two-tone tolerance ladder at tt and ff_cold, extracted core"""

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from analysis.ngspice_run import run_deck_timed  # noqa: E402
from analysis.recorded_run import (  # noqa: E402
    RunError,
    bench_body,
    corner_header,
    extracted_core,
    run_name,
    substitute,
)
from measure.twotone import im3_slopes, two_tone  # noqa: E402
from measure.wrdata import MeasureError  # noqa: E402

CORNERS = ("tt", "ff_cold")
PIN, SLOPE_PIN = -25, -35
F1, F2 = 2.05e9, 2.15e9
BENCH_STEP = 2e-12
SETTINGS = (
    (1e-3, 2e-12),
    (1e-4, 2e-12),
    (1e-5, 2e-12),
    (1e-6, 2e-12),
    (1e-4, 1e-12),
    (1e-5, 1e-12),
)
LIMIT_DB = 0.1
WORKERS = 2
RUN_FOLDER = ROOT / "build/twotone_tolerance"

# figures compared between settings, all in dB or dBm
COMPARED = (
    ("iip3_dbm", "IIP3 at -25 dBm"),
    ("low_dbm", "lower IM3 at -25 dBm"),
    ("high_dbm", "upper IM3 at -25 dBm"),
    ("slope_iip3_dbm", "IIP3 at -35 dBm"),
    ("slope_low_dbm", "lower IM3 at -35 dBm"),
    ("slope_high_dbm", "upper IM3 at -35 dBm"),
)


def deck(corner, reltol, step):
    """The twotone bench at a corner, with its own tolerance and step replaced."""
    body = bench_body("twotone.sp")
    body = re.sub(r"^\.options? .*\n", "", body, flags=re.M | re.I)
    body = substitute(body, ".control\n", f".options reltol={reltol:g}\n.control\nset num_threads=1\n", "deck")
    transients = re.findall(r"^[ \t]*tran .*$", body, flags=re.M)
    if len(transients) != 2:
        raise RunError(f"deck: expected the two transients of the twotone bench, found {len(transients)}")
    for line in set(transients):
        match = re.fullmatch(r"([ \t]*)tran (\S+) (\S+) 0 (\S+)", line)
        if not match or match.group(2) != match.group(4):
            raise RunError(f"deck: the transient '{line.strip()}' is not of the form 'tran STEP STOP 0 STEP'")
        body = body.replace(line, f"{match.group(1)}tran {step:.6g} {match.group(3)} 0 {step:.6g}")
    return "\n".join([f"two-tone tolerance ladder, reltol {reltol:g}, step {step * 1e12:g} ps",
                      *corner_header(corner), extracted_core(), body])


def figures_of(folder):
    """Figures at both levels; IM3 products as output power in dBm."""
    ac = folder / "twotone_ac.dat"
    high_level, levels = two_tone(folder / "twotone_tran.dat", ac, pin=PIN, f1=F1, f2=F2)
    low_level, slope_levels = two_tone(folder / "twotone_low.dat", ac, pin=SLOPE_PIN, f1=F1, f2=F2)
    slopes = im3_slopes(levels, PIN, slope_levels, SLOPE_PIN)
    return {
        "iip3_dbm": high_level["iip3_dbm"],
        "low_dbm": levels["low"],
        "high_dbm": levels["high"],
        "slope_iip3_dbm": low_level["iip3_dbm"],
        "slope_low_dbm": slope_levels["low"],
        "slope_high_dbm": slope_levels["high"],
        "im3_slope": slopes["im3_slope"],
        "tone_gain_db": high_level["tone_gain_db"],
    }


def largest_change(first, second):
    """Largest absolute difference over the compared figures, with its figure's name."""
    changes = {key: abs(first[key] - second[key]) for key, _ in COMPARED}
    key = max(changes, key=changes.get)
    return changes[key], key


def loosest_converged(changes, settings):
    """Loosest reltol whose tenfold tighter neighbour moves no figure by more than LIMIT_DB at any corner.

    changes maps (corner, reltol) to the largest change against reltol / 10;
    a pair that is missing (failed or not run) rules that reltol out.
    """
    reltols = sorted({reltol for reltol, step in settings if step == BENCH_STEP}, reverse=True)
    for reltol in reltols:
        found = [changes.get((corner, reltol)) for corner in CORNERS]
        if all(change is not None and change <= LIMIT_DB for change in found):
            return reltol
    return None


def simulate(job):
    corner, reltol, step = job
    label = f"{corner} reltol {reltol:g} step {step * 1e12:g} ps"
    folder = RUN_FOLDER / corner / f"reltol_{reltol:g}_step_{step * 1e12:g}ps"
    try:
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.sp").write_text(deck(corner, reltol, step))
        # Allow about ten times the slowest run seen.
        code, cpu = run_deck_timed(folder, timeout=6000)
        if code != 0 or re.search(r"^Error", (folder / "run.log").read_text(), re.M):
            raise RunError(f"ngspice failed (exit {code}), see {folder}/run.log")
        figures = figures_of(folder)
    except (RunError, MeasureError, OSError, subprocess.TimeoutExpired) as error:
        print(f"tolerance: {label} FAILED: {error}", file=sys.stderr)
        return {"error": f"{type(error).__name__}: {error}"}
    print(f"tolerance: {label} done in {cpu:.0f} CPU-s, IIP3 {figures['iip3_dbm']:+.3f} dBm", file=sys.stderr)
    return {"figures": figures, "cpu": cpu}


def main():
    try:
        extracted_core()
    except RunError as error:
        sys.exit(f"tolerance: {error}")

    # run the ladder, the slowest settings first
    jobs = [(corner, reltol, step) for reltol, step in SETTINGS for corner in CORNERS]
    order = sorted(jobs, key=lambda job: job[1] * job[2])
    name = run_name("tolerance", Path(__file__).relative_to(ROOT))
    print(f"tolerance: {len(jobs)} runs in {RUN_FOLDER}, {WORKERS} at a time", file=sys.stderr)
    with ThreadPoolExecutor(WORKERS) as pool:
        results = dict(zip(order, pool.map(simulate, order)))
    failed = {job: result["error"] for job, result in results.items() if "error" in result}

    def figures(corner, reltol, step):
        return results.get((corner, reltol, step), {}).get("figures")

    # compare each reltol with ten times tighter, and each step with its half
    changes = {}
    for corner in CORNERS:
        for reltol, step in SETTINGS:
            tighter = figures(corner, reltol / 10, step)
            here = figures(corner, reltol, step)
            if step == BENCH_STEP and here and tighter:
                changes[(corner, reltol)] = largest_change(here, tighter)
    chosen = loosest_converged({key: value[0] for key, value in changes.items()}, SETTINGS)

    # write the record
    lines = [
        ".. Generated by doc/twotone_tolerance.py (make tolerance); do not edit by hand.",
        "",
        "Two-tone tolerance",
        "==================",
        "",
        "The IM3 products sit near a cancellation notch, so a small integration error",
        "moves them by much more than it moves the tones. This record runs the twotone",
        f"bench (tones of {PIN} and {SLOPE_PIN} dBm at {F1 / 1e9:g} and {F2 / 1e9:g} GHz, 30 ns, last 20 ns",
        "analysed) at a ladder of relative tolerances and two time steps, at tt and at",
        "ff_cold, where the upper product is deepest in its notch. The core is the",
        "extracted layout (C only), the bias cells and lumped parts are schematics, and",
        "the trim code is the table's. IM3 products are output powers. CPU time is that",
        "of the whole run (the AC analysis and both transients) on one thread.",
        "",
        f"Run: {name}.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - reltol",
        "     - Step (ps)",
        f"     - IIP3 at {PIN} dBm (dBm)",
        f"     - Lower IM3 at {PIN} dBm (dBm)",
        f"     - Upper IM3 at {PIN} dBm (dBm)",
        f"     - Lower IM3 at {SLOPE_PIN} dBm (dBm)",
        f"     - Upper IM3 at {SLOPE_PIN} dBm (dBm)",
        "     - IM3 slope",
        "     - CPU (s)",
    ]
    for corner in CORNERS:
        for reltol, step in SETTINGS:
            result = results[(corner, reltol, step)]
            lines += [f"   * - {corner}", f"     - {reltol:g}", f"     - {step * 1e12:g}"]
            if "error" in result:
                lines += ["     - failed"] * 7
                continue
            values = result["figures"]
            lines += [
                f"     - {values['iip3_dbm']:+.2f}",
                f"     - {values['low_dbm']:.2f}",
                f"     - {values['high_dbm']:.2f}",
                f"     - {values['slope_low_dbm']:.2f}",
                f"     - {values['slope_high_dbm']:.2f}",
                f"     - {values['im3_slope']:.2f}",
                f"     - {result['cpu']:.0f}",
            ]

    lines += [
        "",
        "Convergence",
        "-----------",
        "",
        f"Each row gives the largest change of IIP3 or of an IM3 product, at either level, when the",
        f"tolerance is made ten times tighter at the bench's {BENCH_STEP * 1e12:g} ps step, and when the step is",
        "halved at the same tolerance.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Against",
        "     - Largest change (dB)",
        "     - In",
    ]
    labels = dict(COMPARED)
    for corner in CORNERS:
        for reltol, step in SETTINGS:
            if step != BENCH_STEP:
                continue
            if (corner, reltol) in changes:
                change, key = changes[(corner, reltol)]
                lines += [f"   * - {corner}", f"     - reltol {reltol:g} against {reltol / 10:g}",
                          f"     - {change:.3f}", f"     - {labels[key]}"]
        for reltol, step in SETTINGS:
            if step == BENCH_STEP:
                continue
            here, coarse = figures(corner, reltol, step), figures(corner, reltol, BENCH_STEP)
            if here and coarse:
                change, key = largest_change(coarse, here)
                lines += [f"   * - {corner}", f"     - {BENCH_STEP * 1e12:g} ps against {step * 1e12:g} ps at reltol {reltol:g}",
                          f"     - {change:.3f}", f"     - {labels[key]}"]

    lines += [""]
    if chosen is None:
        lines += [f"No tolerance on the ladder meets {LIMIT_DB:g} dB at both corners."]
    else:
        lines += [
            f"The loosest tolerance for which ten times tighter moves every compared figure by",
            f"{LIMIT_DB:g} dB or less at both corners is reltol {chosen:g}. The two-tone decks (twotone and",
            f"linearizer) carry it in their own .options line, so every bench and recorded",
            "sweep that runs them uses it, and no other bench is slowed.",
        ]
    if failed:
        lines += ["", "These runs failed to simulate or to measure:", ""]
        lines += [f"- {corner}, reltol {reltol:g}, step {step * 1e12:g} ps: {error}"
                  for (corner, reltol, step), error in failed.items()]
    (ROOT / "doc/twotone_tolerance.rst").write_text("\n".join(lines) + "\n")
    print("tolerance: wrote doc/twotone_tolerance.rst", file=sys.stderr)
    if failed:
        sys.exit(f"tolerance: {len(failed)} of {len(jobs)} runs failed")


if __name__ == "__main__":
    main()
