"""Single-tone compression at tt, extracted core"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from analysis.ngspice_run import run_deck  # noqa: E402
from analysis.recorded_run import (  # noqa: E402
    RunError,
    extracted_core,
    project_includes,
    run_name,
    typical_header,
)
from measure.compression import fundamental_dbm, input_p1db  # noqa: E402
from measure.twotone import transducer_gains  # noqa: E402
from measure.wrdata import MeasureError, read_table  # noqa: E402

FREQUENCY = 2.1e9
COARSE_LEVELS = tuple(range(-40, 1, 2))
FINE_STEP = 0.5
SETTLE = 90e-9
WINDOW = 10e-9
STEP = 2e-12
SHORT_SETTLE = 20e-9
LONG_SETTLE = 190e-9
WORKERS = 3
RUN_FOLDER = ROOT / "build/compression"

BODY = """\
.param pin = {pin}
.param amp = {{sqrt(8*100*10**((pin-30)/10))}}

* supply through bond wires
Vsup vsupply 0 {{vdd}}
Lbondd vsupply vdd 1n
Lbonds vss 0 1n

* static pins
Vtrim0 trim0 0 {{trim0_level}}
Vtrim1 trim1 0 {{trim1_level}}
Vtrim2 trim2 0 {{trim2_level}}
Vauxen aux_en 0 {{vdd}}

* 100 ohm differential source, one tone
Vp ep 0 0 ac 0.5 sin(0 {{amp/2}} {frequency})
Vn en 0 0 ac 0.5 180 sin(0 {{-amp/2}} {frequency})
Rsp ep inp 50
Rsn en inn 50

Xdut inp inn outp outn vdd vss trim0 trim1 trim2 aux_en lna_top
Rload outp outn 100

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn

* small-signal gain at the tone
ac lin 1 {frequency} {frequency}
let gain = v(outp) - v(outn)
wrdata compression_ac.dat gain

* settle, then the analysed window
tran {step} {stop} 0 {step}
let vout = v(outp) - v(outn)
wrdata compression_tran.dat vout
.endc
.end
"""


def compression_deck(core, header, pin, settle=SETTLE, window=WINDOW, step=STEP):
    """Deck of one input level.

    core is the text that defines lna_core (an .include of the extraction or
    of a model), header the lines that set the library, corner, temperature,
    supply and process_index. The bias cells stay schematic.
    """
    body = BODY.format(pin=pin, frequency=f"{FREQUENCY:.6g}", step=f"{step:.6g}", stop=f"{settle + window:.6g}")
    lines = [f"single-tone compression at {pin} dBm", *header, core, *project_includes(), "", body]
    return "\n".join(lines)


def simulate(job):
    """Output power, gain and settling of one level, or the reason there are none."""
    pin, folder, settle, step = job
    try:
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.sp").write_text(compression_deck(extracted_core(), typical_header(), pin, settle, WINDOW, step))
        # Allow ten times the longest run seen; the step count fixes the work.
        code = run_deck(folder, timeout=3000)
        if code != 0:
            raise RunError(f"ngspice exited with {code}, see {folder}/run.log")
        tran = read_table(folder / "compression_tran.dat")
        time, vout = tran.scale, tran.real_column("vout")
        pout = fundamental_dbm(time, vout, FREQUENCY, WINDOW)
        earlier = fundamental_dbm(time, vout, FREQUENCY, WINDOW, end=time[-1] - WINDOW)
        small_signal = transducer_gains(folder / "compression_ac.dat", (FREQUENCY,), 100.0, 100.0)[FREQUENCY]
    except (RunError, MeasureError, OSError) as error:
        print(f"compression: {pin} dBm FAILED: {error}", file=sys.stderr)
        return {"pin": pin, "error": f"{type(error).__name__}: {error}"}
    print(f"compression: {pin} dBm, gain {pout - pin:.3f} dB ({folder.name})", file=sys.stderr)
    return {"pin": pin, "pout": pout, "gain": pout - pin, "drift": pout - earlier, "ac_gain": small_signal}


def fine_levels(results):
    """Levels FINE_STEP apart around the first coarse point compressed by 1 dB."""
    measured = [result for result in results if "error" not in result]
    reference = measured[0]["gain"]
    for index, result in enumerate(measured):
        if index > 0 and result["gain"] <= reference - 1.0:
            low, high = measured[index - 1]["pin"] - 1.0, result["pin"] + 1.0
            count = int(round((high - low) / FINE_STEP))
            known = {item["pin"] for item in results}
            return [level for level in (low + FINE_STEP * step for step in range(count + 1))
                    if level not in known and COARSE_LEVELS[0] < level < COARSE_LEVELS[-1]]
    return []


def main():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plot

    try:
        extracted_core()
    except RunError as error:
        sys.exit(f"compression: {error}")
    RUN_FOLDER.mkdir(parents=True, exist_ok=True)
    print(f"compression: runs in {RUN_FOLDER}", file=sys.stderr)

    # coarse sweep, then finer steps around compression
    with ThreadPoolExecutor(WORKERS) as pool:
        def sweep(levels, tag, settle=SETTLE, step=STEP):
            jobs = [(pin, RUN_FOLDER / f"{tag}_{pin:+g}", settle, step) for pin in levels]
            return list(pool.map(simulate, jobs))

        results = sweep(COARSE_LEVELS, "sweep")
        if any("error" in result for result in results):
            failed = [result for result in results if "error" in result]
            sys.exit(f"compression: {len(failed)} coarse levels failed, first {failed[0]['pin']} dBm: {failed[0]['error']}")
        results = sorted(results + sweep(fine_levels(results), "sweep"), key=lambda result: result["pin"])
        failed = [result for result in results if "error" in result]
        measured = [result for result in results if "error" not in result]

        # figures
        levels = [result["pin"] for result in measured]
        gains = [result["gain"] for result in measured]
        reference = gains[0]
        try:
            p1db = input_p1db(levels, gains, reference)
        except MeasureError as error:
            p1db = None
            failed.append({"pin": "P1dB", "error": str(error)})

        # settling and step checks around compression and at the top
        nearest = min(levels, key=lambda level: abs(level - p1db)) if p1db is not None else levels[-1]
        check_levels = sorted({nearest, levels[-1]})
        checks = [
            sweep(check_levels, "short", settle=SHORT_SETTLE),
            sweep(check_levels, "long", settle=LONG_SETTLE),
            sweep(check_levels, "halfstep", step=STEP / 2),
        ]
    name = run_name("compression", Path(__file__).relative_to(ROOT))
    failed += [result for check in checks for result in check if "error" in result]

    # write the tables
    ac_gain = measured[0]["ac_gain"]
    lines = [
        ".. Generated by doc/compression.py (make compression); do not edit by hand.",
        "",
        "Single-tone compression",
        "=======================",
        "",
        f"One tone at {FREQUENCY / 1e9:g} GHz drives the 100 ohm differential input, and the output is",
        "the fundamental in a 100 ohm differential load. The core is the extracted layout",
        "(C only), the bias cells and lumped parts are schematics, and the corner is tt",
        "at 27 C and 1.8 V with the trim code from the table.",
        f"Each level is a transient of {SETTLE * 1e9:g} ns to settle and {WINDOW * 1e9:g} ns to analyse at a",
        f"step of {STEP * 1e12:g} ps. The gain is the output power over the available input power.",
        "",
        f"Run: {name}.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Figure",
        "     - Value",
        f"   * - Small-signal gain at {levels[0]:g} dBm",
        f"     - {reference:.2f} dB",
        "   * - Small-signal gain from the AC analysis",
        f"     - {ac_gain:.2f} dB",
        "   * - Input P1dB",
        f"     - {p1db:+.2f} dBm" if p1db is not None else "     - not reached",
        "   * - Output P1dB",
        f"     - {p1db + reference - 1.0:+.2f} dBm" if p1db is not None else "     - not reached",
        "",
        "The input P1dB is interpolated in dB between the two levels that bracket a",
        "gain 1 dB below the small-signal gain. The last column is the change of the",
        "output over the window before the analysed one, which shows how far each",
        "level has settled.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Input (dBm)",
        "     - Output (dBm)",
        "     - Gain (dB)",
        "     - Change from the window before (dB)",
    ]
    for result in measured:
        lines += [
            f"   * - {result['pin']:g}",
            f"     - {result['pout']:.2f}",
            f"     - {result['gain']:.3f}",
            f"     - {result['drift']:+.3f}",
        ]
    lines += [
        "",
        "Checks",
        "------",
        "",
        "The level nearest the input P1dB and the highest level were run again with",
        f"{SHORT_SETTLE * 1e9:g} ns and {LONG_SETTLE * 1e9:g} ns to settle, and at half the step. The table gives",
        "each gain less that of the standard run.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Input (dBm)",
        f"     - Gain, {SETTLE * 1e9:g} ns settle (dB)",
        f"     - {SHORT_SETTLE * 1e9:g} ns settle (dB)",
        f"     - {LONG_SETTLE * 1e9:g} ns settle (dB)",
        f"     - {STEP / 2 * 1e12:g} ps step (dB)",
    ]
    standard = {result["pin"]: result for result in measured}
    for index, level in enumerate(check_levels):
        lines += [f"   * - {level:g}", f"     - {standard[level]['gain']:.3f}"]
        for check in checks:
            result = check[index]
            lines.append("     - failed" if "error" in result else f"     - {result['gain'] - standard[level]['gain']:+.3f}")
    if failed:
        lines += ["", "These runs failed to simulate or to measure:", ""]
        lines += [f"- {result['pin']}: {result['error']}" for result in failed]
    (ROOT / "doc/compression.rst").write_text("\n".join(lines) + "\n")

    # plot gain and output power against input power
    figure, gain_axis = plot.subplots(figsize=(6, 4.2), dpi=100)
    power_axis = gain_axis.twinx()
    gain_axis.plot(levels, gains, "k-", marker="o", markersize=3, label="gain")
    power_axis.plot(levels, [result["pout"] for result in measured], "b--", label="output power")
    if p1db is not None:
        gain_axis.axhline(reference - 1.0, color="r", linewidth=0.8)
        gain_axis.axvline(p1db, color="r", linewidth=0.8)
        gain_axis.annotate(f"input P1dB {p1db:+.1f} dBm", (p1db, reference - 1.0),
                           xytext=(-110, -30), textcoords="offset points", fontsize=8, color="r")
    gain_axis.set_xlabel("input power (dBm)")
    gain_axis.set_ylabel("gain (dB)")
    power_axis.set_ylabel("output power (dBm)", color="b")
    gain_axis.set_title(f"apd_lna single-tone compression at {FREQUENCY / 1e9:g} GHz, extracted core, tt", fontsize=10)
    gain_axis.grid(True, alpha=0.3)
    figure.text(0.01, 0.01, name, fontsize=6)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/compression.png")
    print("compression: wrote doc/compression.rst and doc/compression.png", file=sys.stderr)
    if failed:
        sys.exit(f"compression: {len(failed)} runs or figures failed")


if __name__ == "__main__":
    main()
