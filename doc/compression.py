"""Single-tone compression at tt, extracted core"""

import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from analysis.ngspice_run import run_deck  # noqa: E402
from analysis.recorded_run import (  # noqa: E402
    RunError,
    extracted_bias,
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
# Tighten reltol from the default 1e-3 to 1e-5. At 1e-3 the cascode gate, which
# has no DC path but its 30 um poly resistor, collects integration error near
# compression and sits 21 mV above vdd, and the gain at -10 dBm reads 0.08 dB high.
RELTOL = 1e-5
CHECKS = (
    ("short", "20 ns settle", 20e-9, STEP, RELTOL),
    ("long", "190 ns settle", 190e-9, STEP, RELTOL),
    ("halfstep", "half step", SETTLE, STEP / 2, RELTOL),
    ("tight", "reltol 1e-6", SETTLE, STEP, 1e-6),
    ("default", "reltol 1e-3 (ngspice default)", SETTLE, STEP, 1e-3),
)
WORKERS = 2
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

.options reltol={reltol}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn vdd xdut.vcas

* small-signal gain at the tone
ac lin 1 {frequency} {frequency}
let gain = v(outp) - v(outn)
wrdata compression_ac.dat gain

* settle, then the analysed window
tran {step} {stop} 0 {step}
let vout = v(outp) - v(outn)
let vcas_offset = v(xdut.vcas) - v(vdd)
wrdata compression_tran.dat vout vcas_offset
.endc
.end
"""


def compression_deck(core, header, pin, settle=SETTLE, window=WINDOW, step=STEP, reltol=RELTOL):
    """Deck of one input level.

    core is the text that defines lna_core (an .include of the extraction or
    of a model), header the lines that set the library, corner, temperature,
    supply and process_index. The main bias is its extraction, and the gate
    bias and PTAT cell are schematics.
    """
    body = BODY.format(pin=pin, frequency=f"{FREQUENCY:.6g}", step=f"{step:.6g}",
                       stop=f"{settle + window:.6g}", reltol=f"{reltol:g}")
    lines = [f"single-tone compression at {pin} dBm", *header, core, *project_includes(), "", body]
    return "\n".join(lines)


def simulate(job):
    """Output power, gain and settling of one level, or the reason there are none."""
    pin, folder, settle, step, reltol = job
    try:
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.sp").write_text(
            compression_deck(extracted_core(), typical_header(), pin, settle, WINDOW, step, reltol))
        # Allow ten times the longest run seen; the step count fixes the work.
        code = run_deck(folder, timeout=6000)
        if code != 0:
            raise RunError(f"ngspice exited with {code}, see {folder}/run.log")
        tran = read_table(folder / "compression_tran.dat")
        time, vout = tran.scale, tran.real_column("vout")
        pout = fundamental_dbm(time, vout, FREQUENCY, WINDOW)
        earlier = fundamental_dbm(time, vout, FREQUENCY, WINDOW, end=time[-1] - WINDOW)
        inside = time >= time[-1] - WINDOW
        vcas_offset = float(np.mean(tran.real_column("vcas_offset")[inside]))
        small_signal = transducer_gains(folder / "compression_ac.dat", (FREQUENCY,), 100.0, 100.0)[FREQUENCY]
    except (RunError, MeasureError, OSError, subprocess.TimeoutExpired) as error:
        print(f"compression: {pin} dBm FAILED: {error}", file=sys.stderr)
        return {"pin": pin, "error": f"{type(error).__name__}: {error}"}
    print(f"compression: {pin} dBm, gain {pout - pin:.3f} dB ({folder.name})", file=sys.stderr)
    return {"pin": pin, "pout": pout, "gain": pout - pin, "drift": pout - earlier,
            "vcas_mv": 1e3 * vcas_offset, "ac_gain": small_signal}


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
        extracted_bias()
    except RunError as error:
        sys.exit(f"compression: {error}")
    RUN_FOLDER.mkdir(parents=True, exist_ok=True)
    name = run_name("compression", Path(__file__).relative_to(ROOT))
    print(f"compression: runs in {RUN_FOLDER}", file=sys.stderr)

    with ThreadPoolExecutor(WORKERS) as pool:
        def sweep(levels, tag, settle=SETTLE, step=STEP, reltol=RELTOL):
            jobs = [(pin, RUN_FOLDER / f"{tag}_{pin:+g}", settle, step, reltol) for pin in levels]
            return list(pool.map(simulate, jobs))

        # coarse sweep, then finer steps around compression
        results = sweep(COARSE_LEVELS, "sweep")
        failed = [result for result in results if "error" in result]
        if failed:
            sys.exit(f"compression: {len(failed)} coarse levels failed, first {failed[0]['pin']} dBm: {failed[0]['error']}")
        results = sorted(results + sweep(fine_levels(results), "sweep"), key=lambda result: result["pin"])
        failed = [result for result in results if "error" in result]
        measured = [result for result in results if "error" not in result]

        # compression point
        levels = [result["pin"] for result in measured]
        gains = [result["gain"] for result in measured]
        reference = gains[0]
        try:
            p1db = input_p1db(levels, gains, reference)
        except MeasureError as error:
            p1db = None
            failed.append({"pin": "P1dB", "error": str(error)})

        # settling, step and tolerance checks near compression and at the top
        nearest = min(levels, key=lambda level: abs(level - p1db)) if p1db is not None else levels[-1]
        check_levels = sorted({nearest, levels[-1]})
        checks = [(label, sweep(check_levels, tag, settle, step, reltol)) for tag, label, settle, step, reltol in CHECKS]
    failed += [result for _, check in checks for result in check if "error" in result]

    # summary
    standard = {result["pin"]: result for result in measured}
    lines = [
        ".. Generated by doc/compression.py (make compression); do not edit by hand.",
        "",
        "Single-tone compression",
        "=======================",
        "",
        f"One tone at {FREQUENCY / 1e9:g} GHz drives the 100 ohm differential input, and the output is",
        "the fundamental in a 100 ohm differential load. The core and the constant-gm",
        "cell are their extracted layouts (C only), as signoff simulates them, the gate",
        "bias, the PTAT cell and the lumped parts are schematics, and the corner is tt",
        "at 27 C and 1.8 V with the trim code from the table. Each level is a transient",
        f"of {SETTLE * 1e9:g} ns to settle and {WINDOW * 1e9:g} ns to analyse, at a step of {STEP * 1e12:g} ps with reltol {RELTOL:g}.",
        "The gain is the output power over the available input power.",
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
        f"     - {measured[0]['ac_gain']:.2f} dB",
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

    # checks
    lines += [
        "",
        "Checks",
        "------",
        "",
        "The level nearest the input P1dB and the highest level were run again with one",
        "setting changed at a time. The difference is the gain less that of the",
        "standard run. The cascode gate (vcas) has no DC path but its poly resistor",
        "from vdd, so its average must equal that of vdd. An offset shows integration",
        "error, which the default reltol lets build up near compression.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Input (dBm)",
        "     - Setting",
        "     - Gain (dB)",
        "     - Difference (dB)",
        "     - vcas less vdd (mV)",
    ]
    for index, level in enumerate(check_levels):
        base = standard[level]
        lines += [f"   * - {level:g}", "     - standard", f"     - {base['gain']:.3f}", "     -", f"     - {base['vcas_mv']:+.2f}"]
        for label, check in checks:
            result = check[index]
            lines += [f"   * - {level:g}", f"     - {label}"]
            if "error" in result:
                lines += ["     - failed"] * 3
                continue
            lines += [f"     - {result['gain']:.3f}", f"     - {result['gain'] - base['gain']:+.3f}", f"     - {result['vcas_mv']:+.2f}"]
    if failed:
        lines += ["", "These runs failed to simulate or to measure:", ""]
        lines += [f"- {result['pin']}: {result['error']}" for result in failed]
    (ROOT / "doc/compression.rst").write_text("\n".join(lines) + "\n")

    # plot gain and output power against input power
    figure, gain_axis = plot.subplots(figsize=(6, 4.2), dpi=100)
    power_axis = gain_axis.twinx()
    gain_axis.plot(levels, gains, "k-", marker="o", markersize=3)
    power_axis.plot(levels, [result["pout"] for result in measured], "b--")
    if p1db is not None:
        gain_axis.axhline(reference - 1.0, color="r", linewidth=0.8)
        gain_axis.axvline(p1db, color="r", linewidth=0.8)
        gain_axis.annotate(f"input P1dB {p1db:+.2f} dBm", (p1db, reference - 1.0),
                           xytext=(-110, -30), textcoords="offset points", fontsize=8, color="r")
    gain_axis.set_xlabel("input power (dBm)")
    gain_axis.set_ylabel("gain (dB), solid")
    power_axis.set_ylabel("output power (dBm), dashed", color="b")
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
