"""Recorded runs on the extracted core"""

import os
import re
import subprocess
import tomllib
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
COMBINED = LIBRARY.parent
LIMITS = ROOT / "signoff/apd_lna.limits.toml"
CROSSINGS = ROOT / "signoff/crossings.toml"
MODEL_FILES = ("global", "fet", "bjt", "diodes", "resistors", "capacitors")
EXTRACTED_CORE = ROOT / "build/extracted/lna_core.spice"
EXTRACTED_BIAS = ROOT / "build/extracted/bias_cgm.spice"
SCHEMATIC_CELLS = ("gate_bias", "bias_ptat")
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


def corners():
    """The locked corners, then the crossings, by name in the order of their files."""
    table = {}
    for source in (LIMITS, CROSSINGS):
        table |= {corner["name"]: corner for corner in tomllib.loads(source.read_text()).get("corner", [])}
    return table


def corner_entry(name):
    """One corner's entry from the limits or the crossings file."""
    table = corners()
    if name not in table:
        raise RunError(f"no corner {name} in {LIMITS.relative_to(ROOT)} or {CROSSINGS.relative_to(ROOT)}")
    return table[name]


def corner_conditions(name):
    """Process, passives, supply and temperature of a corner, as its file sets them."""
    entry = corner_entry(name)
    passives = f", {entry['res']} passives" if "res" in entry else ""
    return f"{entry['process']}{passives}, {entry['vdd']:g} V, {entry['temp']:g} C"


def corner_header(name):
    """Model includes, temperature and parameters of a locked corner or a crossing, as signoff writes them.

    The continuous model files are included one by one, which is much faster
    than the library's .lib sections.
    """
    corner = corner_entry(name)
    process = corner["process"]
    res = corner.get("res", "typical")
    cap = corner.get("cap", "typical")
    lines = [f".param {switch}=0" for switch in ("MC_MM_SWITCH", "MC_PR_SWITCH")]
    lines += [f".param {factor}=1" for factor in ("corner_factor", "process_mc_factor", "mismatch_factor")]
    lines += [
        f".include {COMBINED}/continuous/parameters_fet_{process}.spice",
        f".include {COMBINED}/continuous/parameters_res_{'nom' if res == 'typical' else res}.spice",
        f".include {COMBINED}/continuous/parameters_cap_{'nom' if cap == 'typical' else cap}.spice",
    ]
    lines += [f".include {COMBINED}/continuous/models_{part}.spice" for part in MODEL_FILES]
    lines += [
        f".include {COMBINED}/corners/{process}.spice",
        f".include {COMBINED}/corners/{process}/specialized_cells.spice",
        f".include {COMBINED}/rescap/res_{res}__cap_{cap}.spice",
        f".include {COMBINED}/rescap/res_{res}__cap_{cap}__lin.spice",
        f".temp {corner['temp']:g}",
        f".param vdd={corner['vdd']:g}",
    ]
    lines += [f".param {key}={value}" for key, value in corner.get("params", {}).items()]
    return lines


def extracted_core():
    """The .include line that defines lna_core from its extraction."""
    if not EXTRACTED_CORE.exists():
        raise RunError(f"{EXTRACTED_CORE} is missing; run make layout and signoff extract first")
    return f".include {EXTRACTED_CORE}"


def extracted_bias():
    """The .include line that defines bias_cgm from its extraction."""
    if not EXTRACTED_BIAS.exists():
        raise RunError(f"{EXTRACTED_BIAS} is missing; run make layout and signoff extract first")
    return f".include {EXTRACTED_BIAS}"


def project_includes():
    """The extracted main bias, the schematic cells and the levels above the core."""
    return [extracted_bias()] + [f".include {ROOT}/spice/{name}.spice" for name in SCHEMATIC_CELLS + PROJECT_PARTS]


def bench_body(bench):
    """A bench deck without its title line, its includes made absolute."""
    body = (ROOT / "benches" / bench).read_text().split("\n", 1)[1]
    for part in PROJECT_PARTS:
        body = body.replace(f".include spice/{part}.spice\n", "")
    return "\n".join(project_includes()) + "\n" + body


def bench_reltol(bench):
    """The relative tolerance that a bench sets in its own .options line."""
    text = (ROOT / "benches" / bench).read_text()
    found = re.findall(r"^\.options?\b.*\breltol\s*=\s*([0-9.eE+-]+)", text, flags=re.M | re.I)
    if len(found) != 1:
        raise RunError(f"{bench}: expected one .options line with reltol, found {len(found)}")
    return float(found[0])


def bench_step(bench):
    """The maximum time step of a bench's transients, each written 'tran STEP STOP 0 STEP'."""
    text = (ROOT / "benches" / bench).read_text()
    lines = re.findall(r"^[ \t]*tran .*$", text, flags=re.M)
    steps = set()
    for line in lines:
        match = re.fullmatch(r"[ \t]*tran (\S+) \S+ 0 (\S+)", line)
        if not match or match.group(1) != match.group(2):
            raise RunError(f"{bench}: the transient '{line.strip()}' is not of the form 'tran STEP STOP 0 STEP'")
        steps.add(match.group(1))
    if len(steps) != 1:
        raise RunError(f"{bench}: expected transients of one step, found {sorted(steps) or 'none'}")
    return spice_number(steps.pop())


def spice_number(text):
    """A number with an optional SPICE scale suffix (2p, 30n, 1.5meg)."""
    match = re.fullmatch(r"([0-9.]+(?:[eE][+-]?[0-9]+)?)(meg|[fpnumk])?", text.lower())
    if not match:
        raise RunError(f"'{text}' is not a number")
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, None: 1.0}
    return float(match.group(1)) * scales[match.group(2)]


def substitute(text, old, new, what):
    """Replace exactly one occurrence, so that a changed bench stops the run."""
    count = text.count(old)
    if count != 1:
        raise RunError(f"{what}: expected one '{old.strip()}' in the bench, found {count}")
    return text.replace(old, new)
