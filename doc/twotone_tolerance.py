"""Two-tone tolerance ladder at tt and ff_cold, extracted core"""

import hashlib
import json
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from analysis.ngspice_run import run_deck_timed  # noqa: E402
from analysis.recorded_run import (  # noqa: E402
    RunError,
    bench_body,
    bench_reltol,
    bench_step,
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
SETTINGS = (
    (1e-3, 16e-12),
    (1e-3, 8e-12),
    (1e-3, 4e-12),
    (1e-3, 2e-12),
    (1e-3, 1e-12),
    (1e-4, 16e-12),
    (1e-4, 8e-12),
    (1e-4, 4e-12),
    (1e-4, 2e-12),
    (1e-4, 1e-12),
    (1e-5, 2e-12),
    (1e-5, 1e-12),
    (1e-6, 2e-12),
)
LIMIT_DB = 0.1

# finest setting on the ladder, shown for scale only
REFERENCE = (1e-5, 1e-12)
WORKERS = 4
RUN_FOLDER = ROOT / "build/twotone_tolerance"
BENCHES = ("twotone.sp", "linearizer.sp")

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
    body = re.sub(r"^(\*.*\n)*\.options? .*\n", "", body, flags=re.M | re.I)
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


def find(settings, reltol, step):
    """The setting of the ladder at reltol and step, or None."""
    for setting in settings:
        if math.isclose(setting[0], reltol, rel_tol=1e-6) and math.isclose(setting[1], step, rel_tol=1e-6):
            return setting
    return None


def comparisons(figures, settings):
    """Largest changes of each corner's settings against ten times tighter reltol and against half the step.

    figures maps (corner, reltol, step) to a run's figures, or to None where
    the run failed. Each result maps (corner, setting) to (change, key) and
    lacks the pairs whose neighbour is not on the ladder or failed.
    """
    tighter, halved = {}, {}
    for corner in CORNERS:
        for setting in settings:
            here = figures.get((corner, *setting))
            if here is None:
                continue
            for found, neighbour in ((tighter, find(settings, setting[0] / 10, setting[1])),
                                     (halved, find(settings, setting[0], setting[1] / 2))):
                other = figures.get((corner, *neighbour)) if neighbour else None
                if other is not None:
                    found[(corner, setting)] = largest_change(here, other)
    return tighter, halved


def converged(setting, tighter, halved):
    """True where both changes are known and within LIMIT_DB at every corner."""
    changes = [found.get((corner, setting)) for corner in CORNERS for found in (tighter, halved)]
    return all(change is not None and change[0] <= LIMIT_DB for change in changes)


def cheapest_converged(settings, tighter, halved, cost):
    """The converged setting of least cost (CPU seconds over both corners), or None."""
    candidates = [setting for setting in settings if converged(setting, tighter, halved)]
    return min(candidates, key=lambda setting: cost[setting], default=None)


def deck_key(text):
    """Digest of a deck and of the project files it includes, the extraction among them."""
    digest = hashlib.sha256(text.encode())
    for path in re.findall(r"^\.include (\S+)$", text, flags=re.M):
        if Path(path).is_relative_to(ROOT):
            digest.update(Path(path).read_bytes())
    return digest.hexdigest()


def simulate(job):
    corner, reltol, step = job
    label = f"{corner} reltol {reltol:g} step {step * 1e12:g} ps"
    folder = folder_of(corner, (reltol, step))
    record = folder / "result.json"
    try:
        text = deck(corner, reltol, step)
        key = deck_key(text)

        # Reuse a finished run of the same deck, circuit and extraction.
        try:
            result = json.loads(record.read_text())
        except (OSError, ValueError):
            result = {}
        if result.get("key") == key:
            print(f"tolerance: {label} reused from {result['finished']}", file=sys.stderr)
            return result

        folder.mkdir(parents=True, exist_ok=True)
        record.unlink(missing_ok=True)
        (folder / "run.sp").write_text(text)
        print(f"tolerance: {label} started", file=sys.stderr)
        start = time.monotonic()
        code, cpu = run_deck_timed(folder)
        wall = time.monotonic() - start
        if code != 0 or re.search(r"^Error", (folder / "run.log").read_text(), re.M):
            raise RunError(f"ngspice failed (exit {code}), see {folder}/run.log")
        figures = figures_of(folder)
    except (RunError, MeasureError, OSError) as error:
        print(f"tolerance: {label} FAILED: {error}", file=sys.stderr)
        return {"error": f"{type(error).__name__}: {error}"}
    print(f"tolerance: {label} done in {wall:.0f} s ({cpu:.0f} CPU-s), IIP3 {figures['iip3_dbm']:+.3f} dBm",
          file=sys.stderr)
    result = {"figures": figures, "cpu": cpu, "wall": wall, "key": key,
              "finished": time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())}
    record.write_text(json.dumps(result, indent=1) + "\n")
    return result


def setting_name(setting):
    return f"reltol {setting[0]:g}, {setting[1] * 1e12:g} ps"


def folder_of(corner, setting):
    reltol, step = setting
    return RUN_FOLDER / corner / f"reltol_{reltol:g}_step_{step * 1e12:g}ps"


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
    failed = {f"{job[0]}, {setting_name(job[1:])}": result["error"] for job, result in results.items() if "error" in result}
    figures = {job: result.get("figures") for job, result in results.items()}

    # compare each setting with ten times tighter reltol and with half the step
    tighter, halved = comparisons(figures, SETTINGS)
    cost = {setting: sum(results[(corner, *setting)].get("cpu", math.inf) for corner in CORNERS)
            for setting in SETTINGS}
    chosen = cheapest_converged(SETTINGS, tighter, halved, cost)
    try:
        carried = {bench: (bench_reltol(bench), bench_step(bench)) for bench in BENCHES}
    except RunError as error:
        carried = {}
        failed["benches"] = str(error)

    # write the record
    finished = sorted(result["finished"] for result in results.values() if "finished" in result)
    lines = [
        ".. Generated by doc/twotone_tolerance.py (make tolerance); do not edit by hand.",
        "",
        "Two-tone tolerance",
        "==================",
        "",
        "The IM3 products sit near a cancellation notch, so a small integration error",
        "moves them by much more than it moves the tones. This record runs the twotone",
        f"bench (tones of {PIN} and {SLOPE_PIN} dBm at {F1 / 1e9:g} and {F2 / 1e9:g} GHz, 30 ns, last 20 ns",
        "analysed) at a ladder of relative tolerances (reltol) and maximum time steps,",
        "at tt and at ff_cold. On an earlier circuit, ngspice's default reltol of 1e-3",
        "moved the upper product at ff_cold by 1.9 dB. The core and the constant-gm",
        "cell are their extracted layouts (C only), the PTAT cell, gate bias and lumped",
        "parts are schematics, and the trim code is the table's. IM3 products are",
        "output powers.",
        "Times are those of the whole run (the AC analysis and both transients) on one",
        f"thread, {WORKERS} runs at a time. Wall time depends on the load of the machine, so",
        "the CPU time ranks the settings.",
        "",
        f"Run: {name}. Each run is in its own folder under {RUN_FOLDER.relative_to(ROOT)}, named in the",
        "table, with its deck, log and result. A run whose deck, circuit and extraction",
        "are unchanged since it finished is reused, and the runs finished between",
        f"{finished[0] if finished else 'none'} and {finished[-1] if finished else 'none'}.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - reltol",
        "     - Max step (ps)",
        f"     - IIP3 at {PIN} dBm (dBm)",
        f"     - Lower IM3 at {PIN} dBm (dBm)",
        f"     - Upper IM3 at {PIN} dBm (dBm)",
        f"     - IIP3 at {SLOPE_PIN} dBm (dBm)",
        f"     - Lower IM3 at {SLOPE_PIN} dBm (dBm)",
        f"     - Upper IM3 at {SLOPE_PIN} dBm (dBm)",
        "     - IM3 slope",
        "     - Wall (s)",
        "     - CPU (s)",
        "     - Folder",
    ]
    for corner in CORNERS:
        for setting in SETTINGS:
            result = results[(corner, *setting)]
            folder = folder_of(corner, setting).relative_to(RUN_FOLDER)
            lines += [f"   * - {corner}", f"     - {setting[0]:g}", f"     - {setting[1] * 1e12:g}"]
            if "error" in result:
                lines += ["     - failed"] * 9 + [f"     - {folder}"]
                continue
            values = result["figures"]
            lines += [
                f"     - {values['iip3_dbm']:+.2f}",
                f"     - {values['low_dbm']:.2f}",
                f"     - {values['high_dbm']:.2f}",
                f"     - {values['slope_iip3_dbm']:+.2f}",
                f"     - {values['slope_low_dbm']:.2f}",
                f"     - {values['slope_high_dbm']:.2f}",
                f"     - {values['im3_slope']:.2f}",
                f"     - {result['wall']:.0f}",
                f"     - {result['cpu']:.0f}",
                f"     - {folder}",
            ]

    lines += [
        "",
        "Convergence",
        "-----------",
        "",
        "Each row gives the largest change of the IIP3 or of an IM3 product, at either",
        "level, when reltol is made ten times tighter at the same step, and when the",
        "step is halved at the same reltol. A setting is converged where both changes are",
        f"{LIMIT_DB:g} dB or less at both corners. A dash marks a neighbour that is not on the ladder.",
        f"The last column gives the largest change against the finest run ({setting_name(REFERENCE)}).",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Corner",
        "     - Setting",
        "     - Against reltol / 10 (dB)",
        "     - In",
        "     - Against half the step (dB)",
        "     - In",
        f"     - Against {setting_name(REFERENCE)} (dB)",
    ]
    labels = dict(COMPARED)
    for corner in CORNERS:
        for setting in SETTINGS:
            if figures[(corner, *setting)] is None:
                continue
            lines += [f"   * - {corner}", f"     - {setting_name(setting)}"]
            for found in (tighter, halved):
                change = found.get((corner, setting))
                lines += [f"     - {change[0]:.3f}", f"     - {labels[change[1]]}"] if change else ["     - \\-", "     -"]
            reference = figures.get((corner, *REFERENCE))
            lines += [f"     - {largest_change(figures[(corner, *setting)], reference)[0]:.3f}" if reference else "     - \\-"]

    lines += [""]
    if chosen is None:
        lines += [f"No setting on the ladder is converged to {LIMIT_DB:g} dB at both corners."]
    else:
        lines += [
            f"The converged setting of least CPU time is reltol {chosen[0]:g} with a maximum step of",
            f"{chosen[1] * 1e12:g} ps. The two-tone decks (twotone and linearizer) carry it in their own",
            ".options line and transient lines, so every bench and recorded sweep that runs",
            "them uses it, and no other bench is slowed. The linear fixture that tests the",
            "twotone measurement runs the same settings.",
        ]
        for bench, (reltol, step) in carried.items():
            if not (math.isclose(reltol, chosen[0], rel_tol=1e-6) and math.isclose(step, chosen[1], rel_tol=1e-6)):
                lines += ["", f"The {bench} bench carries reltol {reltol:g} and a {step * 1e12:g} ps step instead."]
                failed[bench] = f"carries reltol {reltol:g} and {step * 1e12:g} ps, not {setting_name(chosen)}"
    if failed:
        lines += ["", "These runs or checks failed:", ""]
        lines += [f"- {label}: {error}" for label, error in failed.items()]
    (ROOT / "doc/twotone_tolerance.rst").write_text("\n".join(lines) + "\n")
    print("tolerance: wrote doc/twotone_tolerance.rst", file=sys.stderr)
    if chosen is None or failed:
        sys.exit(f"tolerance: {len(failed)} runs or checks failed, chosen setting: {setting_name(chosen) if chosen else 'none'}")
    print(f"tolerance: chosen {setting_name(chosen)}", file=sys.stderr)


if __name__ == "__main__":
    main()
