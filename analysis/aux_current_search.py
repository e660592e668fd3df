"""Ideal-current search for the best auxiliary tail current."""

import argparse
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from analysis.ngspice_run import run_deck  # noqa: E402
from measure.twotone import two_tone  # noqa: E402

LIBRARY = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"
PROCESSES = ("tt", "ss", "ff")
TEMPERATURES = (-40, 27, 85)
MAIN_REFERENCE = 100e-6

# Ideal currents stand in for the two bias cells in this design run only, so
# the auxiliary current can be swept freely.
STAND_INS = """
.subckt bias_cgm imain vdd vss
Imain vdd imain {main_reference}
.ends bias_cgm
.subckt bias_ptat iaux trim0 trim1 trim2 aux_en vdd vss
Iaux vdd iaux {aux_reference}
.ends bias_ptat
"""


def deck(process, temp, aux_reference):
    body = (ROOT / "benches/twotone.sp").read_text().split("\n", 1)[1]
    body = body.replace(".control\n", ".control\nset num_threads=1\n", 1)
    for part in ("lna_top", "lumped", "trim_table"):
        body = body.replace(f".include spice/{part}.spice", f".include {ROOT}/spice/{part}.spice")
    stand_ins = STAND_INS.format(main_reference=MAIN_REFERENCE, aux_reference=aux_reference)
    return (f"auxiliary current search, {process} {temp} C {aux_reference * 1e6:.0f} uA\n"
            f".lib {LIBRARY} {process}\n.temp {temp}\n.param vdd=1.8 process_index=0\n"
            f".include {ROOT}/spice/lna_core.spice\n.include {ROOT}/spice/gate_bias.spice\n{stand_ins}\n{body}")


def run(job):
    process, temp, aux_reference, folder = job
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck(process, temp, aux_reference))
    if run_deck(folder, timeout=600) != 0:
        raise RuntimeError(f"ngspice failed in {folder}")
    figures, _ = two_tone(folder / "twotone_tran.dat", folder / "twotone_ac.dat",
                          pin=-25, f1=2.05e9, f2=2.15e9)
    return figures["iip3_dbm"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--currents-ua", default="0,10,20,30,40,50,60,80")
    parser.add_argument("--workers", type=int, default=3)
    options = parser.parse_args()
    currents = [float(value) * 1e-6 for value in options.currents_ua.split(",")]

    # sweep every process, temperature and current
    work = Path(tempfile.mkdtemp(prefix="aux_search_"))
    jobs = [(process, temp, current, work / f"{process}_{temp}_{current * 1e6:.0f}")
            for process in PROCESSES for temp in TEMPERATURES for current in currents]
    print(f"search: {len(jobs)} two-tone runs in {work}", file=sys.stderr)
    with ThreadPoolExecutor(options.workers) as pool:
        results = list(pool.map(run, jobs))

    # report the best current of each process and temperature
    table = {}
    for (process, temp, current, _), iip3 in zip(jobs, results):
        table.setdefault((process, temp), []).append((current, iip3))
    print("| process | temperature (C) | off (dBm) | best iaux (uA) | best IIP3 (dBm) |")
    print("|---|---|---|---|---|")
    for (process, temp), points in table.items():
        off = dict(points).get(0.0)
        current, iip3 = max(points, key=lambda point: point[1])
        off_text = f"{off:.2f}" if off is not None else "-"
        print(f"| {process} | {temp} | {off_text} | {current * 1e6:.0f} | {iip3:.2f} |")


if __name__ == "__main__":
    main()
