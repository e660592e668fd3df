"""Wiring resistance of the drawn core"""

import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "lna_core.py"
LINE = re.compile(r"^resistance (\w+) = (\S+) ohm$")

# per-side budgets (ohm), from the architecture's mismatch and wiring budgets
BUDGETS = {
    "m1_gate": 12.0,
    "m2_gate": 20.0,
    "m2_tap": 1.0,
    "m1_source": 2.0,
    "m1_drain": 5.0,
    "m2_drain": 5.0,
}
PORTS = ("port_gate", "port_source", "port_drain")


def parse(text):
    figures = {}
    for line in text.splitlines():
        if not line.startswith("resistance"):
            continue
        match = LINE.match(line.strip())
        if not match:
            raise ValueError(f"unparsable resistance line: {line!r}")
        value = float(match.group(2))
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"resistance out of range: {line!r}")
        figures[match.group(1)] = value
    names = [f"{name}_{side}" for name in list(BUDGETS) + list(PORTS) for side in "pn"]
    missing = [name for name in names if name not in figures]
    if missing:
        raise ValueError(f"missing resistance figures: {', '.join(missing)}")
    return figures


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    gds = tmp_path_factory.mktemp("layout") / "lna_core.gds"
    print(f"drawing {gds}")
    result = subprocess.run([sys.executable, str(SCRIPT), str(gds)], capture_output=True, text=True,
                            cwd=ROOT, timeout=300)
    assert result.returncode == 0, result.stderr
    assert gds.is_file()
    return parse(result.stdout)


@pytest.mark.parametrize("name", sorted(BUDGETS))
@pytest.mark.parametrize("side", "pn")
def test_budget(figures, name, side):
    value = figures[f"{name}_{side}"]
    print(f"{name}_{side} = {value:.2f} ohm, budget {BUDGETS[name]} ohm")
    assert value <= BUDGETS[name]


def test_sides_match(figures):
    for name in list(BUDGETS) + list(PORTS):
        assert figures[f"{name}_p"] == pytest.approx(figures[f"{name}_n"], rel=0.05), name


def test_known_line():
    names = [f"{name}_{side}" for name in list(BUDGETS) + list(PORTS) for side in "pn"]
    text = "\n".join(f"resistance {name} = {index + 0.25:.2f} ohm" for index, name in enumerate(names))
    figures = parse("layout: x.gds 1 x 1 um\n" + text)
    assert figures["m1_gate_p"] == 0.25
    assert figures["m1_gate_n"] == 1.25
    assert figures[names[-1]] == len(names) - 0.75


def test_missing_figure_fails():
    text = "\n".join(f"resistance {name}_p = 1.50 ohm" for name in list(BUDGETS) + list(PORTS))
    with pytest.raises(ValueError, match="missing"):
        parse(text)


@pytest.mark.parametrize("line", ["resistance m1_gate_p = nan ohm", "resistance m1_gate_p = -3 ohm",
                                  "resistance m1_gate_p = 9.8", "resistance m1_gate_p = ohm"])
def test_garbled_figure_fails(line):
    with pytest.raises(ValueError):
        parse(line)
