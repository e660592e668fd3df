"""Recorded runs on the extracted core"""

import os
import subprocess
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
EXTRACTED_CORE = ROOT / "build/extracted/lna_core.spice"
SCHEMATIC_CELLS = ("gate_bias", "bias_cgm", "bias_ptat")
PROJECT_PARTS = ("lna_top", "lumped", "trim_table")
WATCHED = ("spice", "benches", "layout", "measure", "analysis")


class RunError(Exception):
    """A recorded run that could not simulate or measure."""


def run_name(target, script):
    """Make target, commit and time of a run, as the documents quote it.

    A run made with uncommitted changes to the circuit, the benches, the
    measurement code or the script itself says so.
    """
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip() or "uncommitted"
    dirty = subprocess.run(["git", "status", "--porcelain", *WATCHED, str(script)], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    stamp = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return f"make {target} at {commit}{' with uncommitted changes' if dirty else ''}, {stamp}"


def typical_header():
    return [f".lib {LIBRARY} tt", ".temp 27", ".param vdd=1.8 process_index=0"]


def extracted_core():
    """The .include line that defines lna_core from its extraction."""
    if not EXTRACTED_CORE.exists():
        raise RunError(f"{EXTRACTED_CORE} is missing; run make layout and signoff extract first")
    return f".include {EXTRACTED_CORE}"


def project_includes():
    """Schematic bias cells and the levels above the core."""
    return [f".include {ROOT}/spice/{name}.spice" for name in SCHEMATIC_CELLS + PROJECT_PARTS]


def bench_body(bench):
    """A bench deck without its title line, its includes made absolute."""
    body = (ROOT / "benches" / bench).read_text().split("\n", 1)[1]
    for part in PROJECT_PARTS:
        body = body.replace(f".include spice/{part}.spice\n", "")
    return "\n".join(project_includes()) + "\n" + body


def substitute(text, old, new, what):
    """Replace exactly one occurrence, so that a changed bench stops the run."""
    count = text.count(old)
    if count != 1:
        raise RunError(f"{what}: expected one '{old.strip()}' in the bench, found {count}")
    return text.replace(old, new)
