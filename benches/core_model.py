"""Behavioural core: fit at the corner, then IIP3 against the transistors."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.twotone import im3_slopes, two_tone  # noqa: E402
from measure.wrdata import MeasureError, read_table  # noqa: E402
from model.fit import (FitError, capacitance_matrix, drain_current, fit_drain_charge, fit_law,  # noqa: E402
                       thermal_voltage)
from twotone_level import DeckError, absolute_includes, test_level_body  # noqa: E402

PORTS = ("gp", "gn", "srcp", "srcn", "tail", "cp", "cn", "dp", "dn", "imain", "iaux", "vcas")
NODES = PORTS + ("auxs",)
TOP_NODES = {"gp": "gatep", "gn": "gaten"}
FREQUENCY = 2.1e9
WORKERS = 2

# The sweep at the bias drain voltage counts this many times more in a fit.
BIAS_WEIGHT = 4.0

# Mirrors carry only even-order signal, so their laws are fitted near the bias.
# Their output sweeps start 20 mV above vss at the lowest.
MIRROR_SPAN = 0.2

# The drain swing takes M3 near triode at ff_hot, where its drain charge bends
# away from the matrix. Its drain column is taken at these drain and source
# offsets, and the knee is looked for down to 0.1 V below the lowest drain.
CHARGE_DRAINS = tuple(step / 20.0 for step in range(-9, 10))
CHARGE_SOURCES = (-0.05, 0.0, 0.05)
CHARGE_ROWS = ("dp", "vcas", "cp")

# capacitance matrix entries kept by the model: each row's node and the nodes its charge follows
CHARGES = {
    "gp": ("gp", "gn", "srcp", "cp"), "gn": ("gn", "gp", "srcn", "cn"),
    "srcp": ("srcp", "gp", "srcn", "cp", "cn"), "srcn": ("srcn", "gn", "srcp", "cn", "cp"),
    "cp": ("cp", "gp", "srcp", "srcn", "cn", "dp", "vcas", "auxs"),
    "cn": ("cn", "gn", "srcn", "srcp", "cp", "dn", "vcas", "auxs"),
    "dp": ("dp", "cp", "dn", "vcas", "auxs"), "dn": ("dn", "cn", "dp", "vcas", "auxs"),
    "tail": ("tail", "imain"), "imain": ("imain", "tail"), "iaux": ("iaux", "auxs"),
    "vcas": ("vcas", "cp", "cn", "dp", "dn"), "auxs": ("auxs", "cp", "cn", "dp", "dn", "iaux"),
}


def fail(message):
    print(f"model: {message}", file=sys.stderr)
    sys.exit(1)


def note(message):
    print(f"model: {message}", file=sys.stderr)


def environment(name):
    value = os.environ.get(name)
    if not value:
        fail(f"{name} is not set; run this bench through signoff")
    return value


# netlists

def split_core(netlist):
    """The lna_core subcircuit and the rest of the cells."""
    match = re.search(r"^\.subckt lna_core .*?^\.ends.*?$\n?", netlist, re.M | re.S | re.I)
    if not match:
        fail("no lna_core subcircuit in the cells netlist")
    return match.group(0), netlist[:match.start()] + netlist[match.end():]


def probe_core(core):
    """lna_core with its auxiliary source node brought out as a port."""
    lines = core.splitlines()
    first = lines[0].split()
    if first[1].lower() != "lna_core" or first[2:] != [*PORTS, "vss"]:
        fail(f"lna_core has the ports {' '.join(first[2:])}, not those the model expects")
    lines[0] = f".subckt lna_core_probe {' '.join(PORTS)} vss auxs"
    if not re.search(r"\bauxs\b", core):
        fail("the core netlist has no net auxs")
    return "\n".join(lines) + "\n"


def model_core(card):
    return ("* behavioural core\n"
            f".subckt lna_core {' '.join(PORTS)} vss\n"
            f"Ncore {' '.join(PORTS)} vss lna_core_fit\n"
            ".ends lna_core\n"
            f".model lna_core_fit lna_core_va\n{card}\n")


def lna_deck(title, header, cells, control=None, test_level=False):
    """The two-tone testbench around cells: whole, at the test level alone, or with its control block replaced."""
    if test_level:
        try:
            body = test_level_body()
        except DeckError as error:
            fail(str(error))
    else:
        body = (ROOT / "benches/twotone.sp").read_text().split("\n", 1)[1]
        if control is not None:
            body = re.sub(r"^\.control\n.*?^\.endc\n", control, body, flags=re.M | re.S)
        body = body.replace(".control\n", ".control\nset num_threads=1\n", 1)
    return f"{title}\n{header}\n{cells}\n{absolute_includes(body)}"


def run(folder, deck):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, timeout=1200)
    text = (folder / "run.log").read_text()
    if result.returncode != 0 or re.search(r"^(Error|.*fatal)", text, re.M | re.I):
        fail(f"ngspice failed in {folder}")
    return text


# operating point of the transistor core in the LNA

def operating_point(folder, header, cells):
    nodes = [f"v(xdut.{TOP_NODES.get(port, port)})" for port in PORTS] + ["v(xdut.xcore.auxs)"]
    control = ".control\nop\n" + "".join(f"print {node}\n" for node in nodes) + ".endc\n"
    text = run(folder, lna_deck("operating point of the LNA", header, cells, control))
    values = {}
    for name, node in zip(NODES, nodes):
        match = re.search(rf"^{re.escape(node)} = (\S+)$", text, re.M)
        if not match:
            fail(f"no {node} in {folder}/run.log")
        values[name] = float(match.group(1))
    return values


# characterization decks of the extracted core

def sources(bias, suffix="", ac_port=None):
    lines = []
    for node in NODES:
        ac = " ac 1" if node == ac_port else ""
        lines.append(f"V{node}{suffix} {node}{suffix} 0 dc {bias[node]:.6f}{ac}")
    return lines


def instance(suffix=""):
    nodes = [f"{node}{suffix}" for node in PORTS]
    return f"Xcore{suffix} {' '.join(nodes)} 0 auxs{suffix} lna_core_probe"


def dc_deck(header, probe, bias, sweeps):
    lines = ["DC sweeps of the extracted core", header, probe] + sources(bias) + [instance(), ".control",
             "set wr_singlescale", "set wr_vecnames"]
    for name, held, swept, start, stop, saved in sweeps:
        for node, value in held.items():
            if value is not None:
                lines.append(f"alter @v{node}[dc] = {value:.6f}")
        lines.append(f"dc v{swept} {start:.6f} {stop:.6f} 0.01")
        vectors = " ".join(f"v({node})" for node in NODES if node != swept)
        currents = " ".join(f"i(v{node})" for node in saved)
        lines.append(f"wrdata {name}.dat {vectors} {currents}")
        for node in held:
            lines.append(f"alter @v{node}[dc] = {bias[node]:.6f}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def ac_deck(header, probe, bias):
    lines = ["Nodal admittance of the extracted core", header, probe]
    for index, node in enumerate(NODES):
        lines += sources(bias, f"_{index}", node) + [instance(f"_{index}")]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "op",
              f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    for index in range(len(NODES)):
        currents = " ".join(f"i(v{node}_{index})" for node in NODES)
        lines.append(f"wrdata y_{index}.dat {currents}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def charge_deck(header, probe, bias):
    lines = ["Drain column of the extracted core's cascode", header, probe] + sources(bias, "", "dp") + [
        instance(), ".control", "set wr_singlescale", "set wr_vecnames"]
    for j, source in enumerate(CHARGE_SOURCES):
        for k, drain in enumerate(CHARGE_DRAINS):
            lines += [f"alter @vdp[dc] = {bias['dp'] + drain:.6f}", f"alter @vcp[dc] = {bias['cp'] + source:.6f}",
                      f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
                      f"wrdata q_{j}_{k}.dat " + " ".join(f"i(v{node})" for node in CHARGE_ROWS)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep_plan(bias):
    """Each device group: held nodes, the swept gate and the currents to save."""
    drains = [step / 10.0 for step in range(-5, 6)]
    plan = []
    for k, step in enumerate((-0.3, -0.15, 0.0, 0.15, 0.3)):
        plan.append((f"m1_d{k}", {"cp": bias["cp"] + step}, "gp", bias["gp"] - 0.5, bias["gp"] + 0.5, ("srcp",)))
    for k, step in enumerate((-0.1, 0.1)):
        plan.append((f"m1_s{k}", {"srcp": bias["srcp"] + step, "gp": None}, "gp",
                     bias["gp"] + step - 0.5, bias["gp"] + step + 0.5, ("srcp",)))
    for k, step in enumerate(drains):
        plan.append((f"m3_d{k}", {"gp": 0.0, "dp": bias["dp"] + step}, "vcas",
                     bias["vcas"] - 0.5, bias["vcas"] + 0.4, ("cp",)))
    for k, step in enumerate((-0.1, 0.1)):
        plan.append((f"m3_s{k}", {"gp": 0.0, "cp": bias["cp"] + step}, "vcas",
                     bias["vcas"] + step - 0.5, bias["vcas"] + step + 0.4, ("cp",)))
    for k, step in enumerate(drains):
        plan.append((f"m2_d{k}", {"vcas": 0.0, "dp": bias["dp"] + step}, "cp",
                     bias["cp"] - 0.45, bias["cp"] + 0.45, ("dp",)))
    for k, step in enumerate((-0.1, 0.1)):
        plan.append((f"m2_s{k}", {"vcas": 0.0, "auxs": bias["auxs"] + step}, "cp",
                     bias["cp"] + step - 0.45, bias["cp"] + step + 0.45, ("dp",)))
    outputs = (-0.15, -0.1, -0.05, 0.0, 0.05, 0.1, 0.15)
    for k, step in enumerate(outputs):
        plan.append((f"mm_{k}", {"tail": max(bias["tail"] + step, 0.02)}, "imain",
                     bias["imain"] - MIRROR_SPAN, bias["imain"] + MIRROR_SPAN, ("imain", "tail")))
    for k, step in enumerate(outputs):
        plan.append((f"am_{k}", {"cp": 0.0, "cn": 0.0, "auxs": max(bias["auxs"] + step, 0.02)}, "iaux",
                     bias["iaux"] - MIRROR_SPAN, bias["iaux"] + MIRROR_SPAN, ("iaux", "auxs")))
    return plan


# fits

def table(folder, name):
    try:
        return read_table(folder / f"{name}.dat")
    except MeasureError as error:
        fail(str(error))


def sweep_arrays(data, swept, gate, drain, source, current):
    def voltage(node):
        if node is None:
            return np.zeros(len(data))
        if node == swept:
            return data.scale
        return data.real_column(f"v({node})")
    return voltage(gate), voltage(drain), voltage(source), current


def fit_devices(folder, bias, ut):
    plan = {name: (held, swept) for name, held, swept, *_ in sweep_plan(bias)}
    groups = {
        "m1": ("gp", "cp", "srcp", lambda d: d.real_column("i(vsrcp)")),
        "m3": ("vcas", "dp", "cp", lambda d: d.real_column("i(vcp)")),
        "m2": ("cp", "dp", "auxs", lambda d: -d.real_column("i(vdp)")),
    }
    laws = {}
    fits = {}
    for key, (gate, drain, source, current) in groups.items():
        sweeps = []
        for name in plan:
            if name.startswith(key + "_"):
                data = table(folder, name)
                held, swept = plan[name]
                weight = BIAS_WEIGHT if held.get(drain) == bias[drain] else 1.0
                sweeps.append(sweep_arrays(data, swept, gate, drain, source, current(data)) + (key, weight))
        try:
            result, rms = fit_law(key, sweeps, ut, centre=bias[gate], width=0.15)
        except FitError as error:
            fail(str(error))
        laws[key] = result[key]
        fits[key] = rms

    # mirrors: reference diode and output share one law
    for key, reference, output in (("mm", "imain", "tail"), ("am", "iaux", "auxs")):
        sweeps = []
        for name in plan:
            if name.startswith(key + "_"):
                data = table(folder, name)
                near = np.abs(data.scale - bias[reference]) <= MIRROR_SPAN + 1e-6
                diode = data.scale[near]
                weight = BIAS_WEIGHT if plan[name][0].get(output) == bias[output] else 1.0
                sweeps.append((diode, diode, np.zeros(len(diode)),
                               -data.real_column(f"i(v{reference})")[near], "ref"))
                sweeps.append((diode, data.real_column(f"v({output})")[near], np.zeros(len(diode)),
                               -data.real_column(f"i(v{output})")[near], "out", weight))
        try:
            result, rms = fit_law(key, sweeps, ut, centre=bias[reference], width=0.15, fixed={"gamma": 0.0})
        except FitError as error:
            fail(str(error))
        laws[key] = result
        fits[key] = rms
    return laws, fits


def admittance(folder):
    matrix = np.zeros((len(NODES), len(NODES)), dtype=complex)
    for k in range(len(NODES)):
        data = table(folder, f"y_{k}")
        for j, node in enumerate(NODES):
            matrix[j, k] = -data.column(f"i(v{node}_{k})")[0]
    return matrix


def capacitances(matrix):
    """The model's capacitance entries; an entry left out moves to its row's own,
    so each node keeps its capacitance to vss."""
    try:
        capacitance = capacitance_matrix(matrix, FREQUENCY)
    except FitError as error:
        fail(str(error))
    values = {}
    dropped = 0.0
    for j, row in enumerate(NODES):
        kept = CHARGES[row]
        for k, column in enumerate(NODES):
            if column in kept:
                values[f"c_{row}_{column}"] = values.get(f"c_{row}_{column}", 0.0) + capacitance[j, k]
            else:
                values[f"c_{row}_{row}"] = values.get(f"c_{row}_{row}", 0.0) + capacitance[j, k]
                dropped = max(dropped, abs(capacitance[j, k]))
    return values, dropped


def drain_charge(folder, bias):
    drains, sources, columns = [], [], []
    for j, source in enumerate(CHARGE_SOURCES):
        for k, drain in enumerate(CHARGE_DRAINS):
            data = table(folder, f"q_{j}_{k}")
            drains.append(drain)
            sources.append(source)
            columns.append([-data.column(f"i(v{node})")[0].imag / (2 * np.pi * FREQUENCY) for node in CHARGE_ROWS])
    try:
        charge = fit_drain_charge(drains, sources, columns, (min(CHARGE_DRAINS) - 0.1, max(CHARGE_DRAINS)))
    except FitError as error:
        fail(str(error))
    charge["bias"] = bias["dp"] - charge["alpha"] * bias["cp"] - (1 - charge["alpha"]) * bias["vcas"]
    return charge


def card(laws, caps, charge):
    lines = []
    for key in ("m1", "m3", "m2"):
        law = laws[key]
        lines.append("+ " + " ".join(f"{key}_{name}={law[name]:.6g}" for name in
                                     ("is", "vt", "n", "gamma", "theta1", "theta2", "sigma", "lambda", "kappa", "vclm")))
    for key in ("mm", "am"):
        law = laws[key]["ref"]
        lines.append(f"+ {key}_is_ref={law['is']:.6g} {key}_is_out={laws[key]['out']['is']:.6g} "
                     + " ".join(f"{key}_{name}={law[name]:.6g}" for name in
                                ("vt", "n", "gamma", "theta1", "theta2", "sigma", "lambda", "kappa", "vclm")))
    lines.append(f"+ m3_q_alpha={charge['alpha']:.6g} m3_q_bias={charge['bias']:.6g} "
                 f"m3_q_knee={charge['knee']:.6g} m3_q_width={charge['width']:.6g}")
    lines.append("+ " + " ".join(f"m3_q_{row}_slope={slope:.5g} m3_q_{row}_step={step:.5g}" for row, slope, step in
                                 zip(("drain", "gate", "source"), charge["slopes"], charge["steps"])))
    names = sorted(caps)
    for start in range(0, len(names), 6):
        lines.append("+ " + " ".join(f"{name}={caps[name]:.5g}" for name in names[start:start + 6]))
    return "\n".join(lines)


# two-tone runs

def two_tone_figures(folder, slope=True):
    try:
        figures, levels = two_tone(folder / "twotone_tran.dat", folder / "twotone_ac.dat",
                                   pin=-25, f1=2.05e9, f2=2.15e9)
        if slope:
            _, low_levels = two_tone(folder / "twotone_low.dat", folder / "twotone_ac.dat",
                                     pin=-35, f1=2.05e9, f2=2.15e9)
            figures.update(im3_slopes(levels, -25, low_levels, -35))
    except MeasureError as error:
        fail(f"{folder}: {error}")
    return figures


def mirror_ratio(law, bias, reference, output, ut):
    """Output over reference current of the fitted mirror at the LNA's bias."""
    gate = bias[reference]
    return float(drain_current(law["out"], gate, bias[output], 0.0, ut)
                 / drain_current(law["ref"], gate, gate, 0.0, ut))


def main():
    if sys.argv[1:] not in ([], ["fit"]):
        fail("usage: core_model.py [fit]")
    fit_only = sys.argv[1:] == ["fit"]
    run_dir = Path(environment("SIGNOFF_DIR"))
    header = Path(environment("SIGNOFF_HEADER")).read_text()
    netlist = Path(environment("SIGNOFF_NETLIST")).read_text()
    temp = float(environment("SIGNOFF_TEMP"))
    ut = thermal_voltage(temp)
    core, other_cells = split_core(netlist)
    probe = probe_core(core)

    # operating point, then the transistor two-tone beside the characterization
    note("operating point")
    bias = operating_point(run_dir / "op", header, netlist)
    note("bias " + " ".join(f"{node}={value:.3f}" for node, value in bias.items()))
    jobs = [
        ("dc", lambda: run(run_dir / "dc", dc_deck(header, probe, bias, sweep_plan(bias)))),
        ("ac", lambda: run(run_dir / "ac", ac_deck(header, probe, bias))),
        ("charge", lambda: run(run_dir / "charge", charge_deck(header, probe, bias))),
    ]

    # Start the long transistor two-tone first; the short runs share the other worker.
    if not fit_only:
        jobs.insert(0, ("transistors", lambda: run(run_dir / "transistors",
                                                   lna_deck("two-tone, transistor core", header, netlist,
                                                            test_level=True))))
    with ThreadPoolExecutor(WORKERS) as pool:
        futures = [(name, pool.submit(job)) for name, job in jobs]
        for name, future in futures:
            future.result()
            note(f"{name} run done")

    # fit the laws and the capacitances
    laws, fits = fit_devices(run_dir / "dc", bias, ut)
    caps, dropped = capacitances(admittance(run_dir / "ac"))
    charge = drain_charge(run_dir / "charge", bias)
    for key, rms in fits.items():
        law = laws[key].get("ref", laws[key])
        note(f"{key} law fitted, relative rms error {rms:.4f}, kappa {law['kappa']:.3f}")
    note(f"largest capacitance entry left out {dropped * 1e15:.2f} fF")
    note(f"cascode drain charge fitted, knee {charge['knee']:.3f} V, alpha {charge['alpha']:.3f}, "
         f"largest error {charge['error'] * 1e15:.2f} fF")
    parameters = card(laws, caps, charge)
    (run_dir / "lna_core_fit.model").write_text(f".model lna_core_fit lna_core_va\n{parameters}\n")
    figures = {
        "main_mirror_ratio": mirror_ratio(laws["mm"], bias, "imain", "tail", ut),
        "aux_mirror_ratio": mirror_ratio(laws["am"], bias, "iaux", "auxs", ut),
        "fit_error_pct": 100 * max(fits.values()),
    }

    # model two-tone
    if not fit_only:
        note("model two-tone")
        cells = other_cells + model_core(parameters)
        run(run_dir / "model", lna_deck("two-tone, behavioural core", header, cells))
        model = two_tone_figures(run_dir / "model")
        transistors = two_tone_figures(run_dir / "transistors", slope=False)
        figures = dict({
            "iip3_model_dbm": model["iip3_dbm"],
            "iip3_transistor_dbm": transistors["iip3_dbm"],
            "iip3_difference_db": model["iip3_dbm"] - transistors["iip3_dbm"],
            "gain_difference_db": model["tone_gain_db"] - transistors["tone_gain_db"],
            "im3_slope_model": model["im3_slope"],
        }, **figures)
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    main()
