"""Fits of the behavioural core"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from model.fit import (FitError, capacitance_matrix, drain_current, fit_drain_charge, fit_law, logistic_step,
                       thermal_voltage)

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import core_model  # noqa: E402

UT = thermal_voltage(27)
KNOWN = {"is": 2.0e-3, "vt": 0.42, "n": 1.35, "gamma": 0.12, "theta1": 1.8, "theta2": 0.6,
         "sigma": 0.04, "lambda": 0.15, "kappa": 1.3, "vclm": 0.5}


def sweeps(law, drains=(0.6, 0.9, 1.2), sources=(0.2, 0.3)):
    """Gate sweeps of a law on an even 10 mV grid, as the DC deck writes them."""
    result = []
    for vs in sources:
        for vd in drains:
            vg = np.round(np.arange(vs + 0.2, vs + 1.2 + 1e-9, 0.01), 6)
            current = drain_current(law, vg, np.full_like(vg, vd), np.full_like(vg, vs), UT)
            result.append((vg, np.full_like(vg, vd), np.full_like(vg, vs), current, "device"))
    return result


def derivatives(law, vg, vd, vs, step=1e-3):
    values = [drain_current(law, vg + k * step, vd, vs, UT) for k in (-2, -1, 0, 1, 2)]
    gm = (values[3] - values[1]) / (2 * step)
    gm3 = (values[4] - 2 * values[3] + 2 * values[1] - values[0]) / (2 * step ** 3)
    return float(values[2]), float(gm), float(gm3)


def test_known_law_is_recovered():
    print("fit: a law with known parameters, three drains and two sources")
    laws, rms = fit_law("known", sweeps(KNOWN), UT, centre=1.0, width=0.15)
    fitted = laws["device"]
    assert rms < 1e-3
    assert abs(fitted["vt"] - KNOWN["vt"]) < 5e-3
    assert abs(fitted["n"] / KNOWN["n"] - 1) < 0.02
    assert abs(fitted["gamma"] - KNOWN["gamma"]) < 5e-3
    assert abs(fitted["sigma"] - KNOWN["sigma"]) < 2e-3
    assert abs(fitted["lambda"] - KNOWN["lambda"]) < 5e-3
    assert abs(fitted["kappa"] / KNOWN["kappa"] - 1) < 0.02
    assert abs(fitted["vclm"] / KNOWN["vclm"] - 1) < 0.05

    # the current and its derivatives at the bias matter to IM3
    for expected, got in zip(derivatives(KNOWN, 1.0, 0.9, 0.3), derivatives(fitted, 1.0, 0.9, 0.3)):
        assert got == pytest.approx(expected, rel=0.01)


def test_shared_law_gives_the_mirror_ratio():
    print("fit: a reference and an output of one law, 4 to 1")
    reference = dict(KNOWN, gamma=0.0)
    output = dict(reference, **{"is": 4 * reference["is"]})
    data = []
    vg = np.round(np.arange(0.3, 1.2 + 1e-9, 0.01), 6)
    data.append((vg, vg, np.zeros_like(vg), drain_current(reference, vg, vg, 0.0, UT), "ref"))
    for vd in (0.1, 0.3, 0.6):
        data.append((vg, np.full_like(vg, vd), np.zeros_like(vg),
                     drain_current(output, vg, vd, 0.0, UT), "out"))
    laws, rms = fit_law("mirror", data, UT, centre=0.7, width=0.15, fixed={"gamma": 0.0})
    assert rms < 1e-3
    assert laws["out"]["is"] / laws["ref"]["is"] == pytest.approx(4.0, rel=0.01)


def test_reversed_device_is_odd():
    print("fit: drain and source swapped give the opposite current")
    forward = drain_current(KNOWN, 1.0, 0.5, 0.2, UT)
    backward = drain_current(KNOWN, 1.0, 0.2, 0.5, UT)
    assert float(backward) == pytest.approx(-float(forward), rel=1e-12)


@pytest.mark.parametrize("garble", ["nan", "short", "uneven", "empty"])
def test_garbled_sweep_fails(garble):
    print(f"fit: a sweep that is {garble}")
    data = sweeps(KNOWN, drains=(0.9,), sources=(0.3,))
    vg, vd, vs, current, key = data[0]
    if garble == "nan":
        current = current.copy()
        current[10] = np.nan
    elif garble == "short":
        current = current[:-5]
    elif garble == "uneven":
        vg = vg.copy()
        vg[20] += 0.004
    else:
        vg, vd, vs, current = (array[:0] for array in (vg, vd, vs, current))
    with pytest.raises(FitError):
        fit_law("garbled", [(vg, vd, vs, current, key)], UT, centre=1.0, width=0.15)


def test_sweep_far_from_the_bias_fails():
    print("fit: no point near the gate bias")
    with pytest.raises(FitError):
        fit_law("far", sweeps(KNOWN), UT, centre=3.0, width=0.15)


CHARGE = {"alpha": 0.55, "knee": -0.42, "width": 0.05, "slopes": [-17e-15, 5e-15, 0.5e-15],
          "steps": [160e-15, -140e-15, 70e-15]}
BASE = [203e-15, -74e-15, -71e-15]


def drain_column(charge, drains, sources):
    """Drain column of a known charge, as the charge deck's offsets give it."""
    columns = []
    for drain, source in zip(drains, sources):
        x = drain - charge["alpha"] * source
        step = logistic_step(x, charge["knee"], charge["width"])
        columns.append([base + slope * x + size * step
                        for base, slope, size in zip(BASE, charge["slopes"], charge["steps"])])
    return np.array(columns)


def offsets():
    drains = [step / 20.0 for step in range(-9, 10)] * 3
    sources = [source for source in (-0.05, 0.0, 0.05) for _ in range(19)]
    return np.array(drains), np.array(sources)


def test_drain_charge_is_recovered():
    print("fit: a cascode drain charge with a known knee")
    drains, sources = offsets()
    fitted = fit_drain_charge(drains, sources, drain_column(CHARGE, drains, sources), (-0.55, 0.45))
    assert fitted["error"] < 0.01e-15
    assert fitted["alpha"] == pytest.approx(CHARGE["alpha"], abs=1e-3)
    assert fitted["knee"] == pytest.approx(CHARGE["knee"], abs=1e-3)
    assert fitted["width"] == pytest.approx(CHARGE["width"], rel=1e-3)
    for name in ("slopes", "steps"):
        assert np.allclose(fitted[name], CHARGE[name], rtol=1e-3, atol=0.01e-15)


def test_drain_charge_outside_its_form_fails():
    print("fit: a drain column with a jump the knee cannot follow")
    drains, sources = offsets()
    columns = drain_column(CHARGE, drains, sources)
    columns[drains > 0.2, 0] += 20e-15
    with pytest.raises(FitError):
        fit_drain_charge(drains, sources, columns, (-0.55, 0.45))


def test_capacitance_matrix_rejects_nan():
    print("fit: an admittance matrix with a value that is not finite")
    matrix = np.eye(3, dtype=complex) * 1j
    matrix[1, 2] = np.nan
    with pytest.raises(FitError):
        capacitance_matrix(matrix, 2.1e9)


def test_capacitance_entries_keep_each_node_total():
    print("fit: entries the model leaves out move to their row's own")
    nodes = core_model.NODES
    rng = np.random.default_rng(7)
    capacitance = rng.uniform(-5e-15, 0.0, (len(nodes), len(nodes)))
    np.fill_diagonal(capacitance, 200e-15)
    admittance = 2j * np.pi * core_model.FREQUENCY * capacitance
    values, dropped = core_model.capacitances(admittance)
    for j, row in enumerate(nodes):
        kept = sum(value for name, value in values.items() if name.startswith(f"c_{row}_"))
        assert kept == pytest.approx(capacitance[j].sum(), rel=1e-9)
    assert 0.0 < dropped <= 5e-15


def test_missing_run_fails(tmp_path):
    print("fit: a sweep file that the run did not write")
    with pytest.raises(SystemExit):
        core_model.table(tmp_path, "m1_d0")


def test_garbled_run_fails(tmp_path):
    print("fit: a sweep file with a line that is not numbers")
    shutil.copy(ROOT / "tests/cases/dc_garbled.txt", tmp_path / "m1_d0.dat")
    with pytest.raises(SystemExit):
        core_model.table(tmp_path, "m1_d0")


def test_compiled_model_follows_the_python_law(tmp_path):
    print("fit: the compiled model's main-pair current against the Python law")
    osdi = tmp_path / "lna_core.osdi"
    subprocess.run(["openvaf", str(ROOT / "model/lna_core.va"), "-o", str(osdi)], check=True,
                   capture_output=True)
    card = " ".join(f"m1_{name}={value}" for name, value in KNOWN.items())
    ports = " ".join(core_model.PORTS)
    deck = "\n".join([
        "main pair law through OSDI",
        f"N1 {ports} 0 fitted",
        f".model fitted lna_core_va {card}",
        "Vgp gp 0 1.0", "Vcp cp 0 0.9", "Vsrcp srcp 0 0.3",
        *(f"V{port} {port} 0 0" for port in core_model.PORTS if port not in ("gp", "cp", "srcp")),
        # Converge the source currents well inside the comparison's tolerance;
        # the default reltol leaves them 0.1 % out near the knee.
        ".options reltol=1e-7",
        ".control", "set wr_singlescale", "set wr_vecnames",
        "dc vgp 0.5 1.3 0.05", "wrdata law.dat i(vsrcp)", ".endc", ".end",
    ])
    (tmp_path / "run.sp").write_text(deck + "\n")
    (tmp_path / ".spiceinit").write_text(f"osdi {osdi}\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path))
    subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, env=environment, check=True,
                   capture_output=True, timeout=120)
    data = core_model.table(tmp_path, "law")
    expected = drain_current(KNOWN, data.scale, 0.9, 0.3, UT)
    assert np.allclose(data.real_column("i(vsrcp)"), expected, rtol=1e-6, atol=1e-12)


def test_compiled_model_follows_the_drain_charge(tmp_path):
    print("fit: the compiled model's cascode drain capacitance against the fitted form")
    osdi = tmp_path / "lna_core.osdi"
    subprocess.run(["openvaf", str(ROOT / "model/lna_core.va"), "-o", str(osdi)], check=True,
                   capture_output=True)
    bias = {"dp": 1.8, "cp": 1.25, "vcas": 1.98}
    charge = dict(CHARGE, bias=bias["dp"] - CHARGE["alpha"] * bias["cp"] - (1 - CHARGE["alpha"]) * bias["vcas"])
    card = (f"m3_q_alpha={charge['alpha']} m3_q_bias={charge['bias']} m3_q_knee={charge['knee']} "
            f"m3_q_width={charge['width']} " + " ".join(
                f"m3_q_{row}_slope={slope} m3_q_{row}_step={step}" for row, slope, step in
                zip(("drain", "gate", "source"), charge["slopes"], charge["steps"])))
    ports = " ".join(core_model.PORTS)
    drains = (-0.4, -0.2, 0.0, 0.3)
    deck = ["cascode drain charge through OSDI", f"N1 {ports} 0 fitted", f".model fitted lna_core_va m3_is=1e-20 {card}",
            f"Vdp dp 0 {bias['dp']} ac 1", f"Vcp cp 0 {bias['cp']}", f"Vvcas vcas 0 {bias['vcas']}",
            *(f"V{port} {port} 0 0" for port in core_model.PORTS if port not in ("dp", "cp", "vcas")),
            ".control", "set wr_singlescale", "set wr_vecnames"]
    for k, drain in enumerate(drains):
        deck += [f"alter @vdp[dc] = {bias['dp'] + drain}", "ac lin 1 1e9 1e9", f"wrdata q_{k}.dat i(vdp) i(vvcas) i(vcp)"]
    deck += [".endc", ".end"]
    (tmp_path / "run.sp").write_text("\n".join(deck) + "\n")
    (tmp_path / ".spiceinit").write_text(f"osdi {osdi}\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path))
    subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, env=environment, check=True,
                   capture_output=True, timeout=120)
    at_bias = logistic_step(0.0, CHARGE["knee"], CHARGE["width"])
    for k, drain in enumerate(drains):
        data = core_model.table(tmp_path, f"q_{k}")
        step = logistic_step(drain, CHARGE["knee"], CHARGE["width"]) - at_bias
        for node, slope, size in zip(("dp", "vcas", "cp"), CHARGE["slopes"], CHARGE["steps"]):
            capacitance = -data.column(f"i(v{node})")[0].imag / (2 * np.pi * 1e9)
            assert capacitance == pytest.approx(slope * drain + size * step, rel=1e-6, abs=1e-20)
