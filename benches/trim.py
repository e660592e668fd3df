"""Trim code search for the auxiliary tail."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.twotone import two_tone  # noqa: E402
from twotone_level import DeckError, absolute_includes, test_level_body  # noqa: E402

SEARCH_TEMP = 27
SEARCH_VDD = 1.8
ENDS_TEMPS = (-40, 85)
CODES = range(8)
WORKERS = 2


def fail(message):
    print(f"trim: {message}", file=sys.stderr)
    sys.exit(1)


def environment(name):
    value = os.environ.get(name)
    if not value:
        fail(f"{name} is not set; run this bench through signoff")
    return value


def table_code(process_index):
    text = (ROOT / "spice/trim_table.spice").read_text()
    key = f"trim_code_{process_index}"
    match = re.search(rf"^\.param {key} = (\d+)\s*$", text, re.M)
    if not match:
        fail(f"no {key} in spice/trim_table.spice")
    return int(match.group(1))


def write_deck(folder, header, netlist, code, temp):
    # Override the corner's temperature and supply, and force the code.
    lines = [line for line in header.splitlines()
             if not line.startswith(".temp") and not line.startswith(".param vdd=")]
    lines += [f".temp {temp}", f".param vdd={SEARCH_VDD}", netlist]
    try:
        body = test_level_body()
    except DeckError as error:
        fail(str(error))
    table = (ROOT / "spice/trim_table.spice").read_text()
    table = re.sub(r"^\.param trim_code = .*$", f".param trim_code = {code}", table, flags=re.M)
    body = body.replace(".include spice/trim_table.spice\n", table + "\n")
    body = absolute_includes(body, ("lna_top", "lumped"))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(f"trim search, code {code} at {temp} C\n"
                                   + "\n".join(lines) + "\n" + body)


def run(folder):
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, timeout=900)
    text = (folder / "run.log").read_text()
    if result.returncode != 0 or re.search(r"^Error", text, re.M):
        fail(f"ngspice failed in {folder}")
    figures, _ = two_tone(folder / "twotone_tran.dat", folder / "twotone_ac.dat",
                          pin=-25, f1=2.05e9, f2=2.15e9)
    return figures["iip3_dbm"]


def main():
    run_dir = Path(environment("SIGNOFF_DIR"))
    header = Path(environment("SIGNOFF_HEADER")).read_text()
    netlist = f".include {environment('SIGNOFF_NETLIST')}"
    process_index = int(float(environment("SIGNOFF_PROCESS_INDEX")))
    table = table_code(process_index)

    # search at 27 C and 1.8 V
    jobs = []
    for code in CODES:
        folder = run_dir / f"code{code}"
        write_deck(folder, header, netlist, code, SEARCH_TEMP)
        jobs.append(folder)
    for temp in ENDS_TEMPS:
        folder = run_dir / f"table_{temp}C"
        write_deck(folder, header, netlist, table, temp)
        jobs.append(folder)
    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(run, jobs))
    search = dict(zip(CODES, results[:len(CODES)]))
    for code, iip3 in search.items():
        print(f"trim: code {code} gives {iip3:.2f} dBm", file=sys.stderr)

    best = max(search, key=search.get)
    print(f"best_code = {best}")
    print(f"table_code = {table}")
    print(f"table_loss_db = {search[best] - search[table]:.3f}")
    print(f"iip3_table_dbm = {search[table]:.3f}")
    print(f"iip3_cold_dbm = {results[len(CODES)]:.3f}")
    print(f"iip3_hot_dbm = {results[len(CODES) + 1]:.3f}")


if __name__ == "__main__":
    main()
