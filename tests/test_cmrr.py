"""CMRR bench test"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def test_cmrr_bench_on_a_known_conversion(tmp_path):
    print("cmrr: bench deck around a fixture of 40 dB")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the bench cannot be run")

    # Put the fixture in place of the LNA
    title, body = (ROOT / "benches" / "cmrr.sp").read_text().split("\n", 1)
    for part in ("lna_top", "lumped", "trim_table"):
        assert f".include spice/{part}.spice" in body, f"the bench no longer includes {part}"
    body = body.replace(".include spice/lna_top.spice", f".include {CASES / 'cmrr_fixture.spice'}")
    body = body.replace(".include spice/lumped.spice", "")
    body = body.replace(".include spice/trim_table.spice", f".include {ROOT / 'spice' / 'trim_table.spice'}")
    body = body.replace(".control\n", ".control\nset num_threads=1\n", 1)
    (tmp_path / "cmrr.sp").write_text(f"{title}\n.param vdd=1.8 process_index=0\n{body}")

    run = subprocess.run(["ngspice", "-b", "cmrr.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    found = re.findall(r"^cmrr_db = (\S+)$", run.stdout, re.M)
    assert len(found) == 1, run.stdout[-2000:]
    print(f"cmrr: fixture reads {float(found[0]):.3f} dB")
    assert float(found[0]) == pytest.approx(40.0, abs=0.01)
