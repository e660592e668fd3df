"""Two-tone IIP3 at the test level alone"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.twotone import two_tone  # noqa: E402
from measure.wrdata import MeasureError  # noqa: E402

BENCH = ROOT / "benches/twotone.sp"
PIN = -25
F1, F2 = 2.05e9, 2.15e9
PRINTED = ("iip3_dbm", "iip3_low_dbm", "iip3_high_dbm", "im3_low_dbc", "im3_high_dbc", "tone_gain_db")


class DeckError(Exception):
    """The twotone bench no longer has what this script changes in it."""


def test_level_body(deck=None):
    """The twotone bench without its title line, with its -35 dBm run switched off and one thread."""
    text = BENCH.read_text() if deck is None else deck
    body = text.split("\n", 1)[1]
    body, count = re.subn(r"^\.param slope_run = 1[ \t]*$", ".param slope_run = 0", body, flags=re.M)
    if count != 1:
        raise DeckError(f"{BENCH.name} has {count} lines '.param slope_run = 1', not one")
    if ".control\n" not in body:
        raise DeckError(f"{BENCH.name} has no control block")
    return body.replace(".control\n", ".control\nset num_threads=1\n", 1)


def absolute_includes(body, parts=("lna_top", "lumped", "trim_table")):
    for part in parts:
        body = body.replace(f".include spice/{part}.spice", f".include {ROOT}/spice/{part}.spice")
    return body


def fail(message):
    print(f"twotone_level: {message}", file=sys.stderr)
    sys.exit(1)


def environment(name):
    value = os.environ.get(name)
    if not value:
        fail(f"{name} is not set; run this bench through signoff")
    return value


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    header = Path(environment("SIGNOFF_HEADER")).read_text()
    netlist = environment("SIGNOFF_NETLIST")

    # write the deck
    try:
        body = absolute_includes(test_level_body())
    except DeckError as error:
        fail(str(error))
    (folder / "run.sp").write_text(f"two-tone at {PIN} dBm alone\n{header}\n.include {netlist}\n{body}")

    # simulate
    print(f"twotone_level: running ngspice in {folder}", file=sys.stderr)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, timeout=1500)
    text = (folder / "run.log").read_text()
    if result.returncode != 0 or re.search(r"^(Error|.*fatal)", text, re.M | re.I):
        fail(f"ngspice failed, see {folder}/run.log")

    # measure
    try:
        figures, _ = two_tone(folder / "twotone_tran.dat", folder / "twotone_ac.dat", pin=PIN, f1=F1, f2=F2)
    except MeasureError as error:
        fail(str(error))
    if (folder / "twotone_low.dat").exists():
        fail("the deck ran its -35 dBm point although slope_run was 0")
    for name in PRINTED:
        print(f"{name} = {figures[name]:.4f}")


if __name__ == "__main__":
    main()
