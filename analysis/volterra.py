#!/usr/bin/env python3
# Volterra sizing of the linearizer

import argparse
import math
import os
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

REPOSITORY = Path(__file__).resolve().parent.parent
TABLE = REPOSITORY / "doc" / "volterra_table.rst"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
CORNER = "tt"
TEMPERATURES = (27, -40, 85)

# bias at tt and 1.8 V
CASCODE_GATE = 1.8
DRAIN_NODE = 1.5
SIDE_CURRENT = 2.2e-3
MAIN_TAIL = 2 * SIDE_CURRENT
MAIN_VDS = 0.6
TAIL_RESISTANCE = 150.0
DRAIN_LOAD = 350.0

# sizing targets
GM_ID_TARGET = 8.0
GM3_MIN = 30e-3
ALPHA_TARGET = 0.25
ALPHA_CEILING = 0.30

# geometry
LENGTH = 0.15
DIFFUSION = 0.29
MAIN_FINGER = 5.0
AUX_FINGER = 4.0
M1_FINGERS = range(8, 22, 2)
M3_FINGERS = range(32, 66, 2)
M2_FINGERS = (4, 8, 12, 16, 24, 32, 48, 64, 80, 120, 160, 240)

# sweeps
GRID_CURRENTS = (0.1e-3, 1.5e-3, 0.05e-3)
FINE_CURRENTS = (0.05e-3, 2.0e-3, 0.01e-3)
MAIN_TAILS = (2.4e-3, 6.4e-3, 0.1e-3)
TASK_CURRENTS = (0.1e-3, 1.0e-3)

# test level
SOURCE_RESISTANCE = 100.0
TONE_DBM = -25.0
INPUT_Q = (1.5, 2.0)
CHECK_TONE_DBM = -50.0

# I_aux = I_unit code with the typical code at 3, so half a step is 1/6 of the current.
DAC_HALF_STEP = 0.5 / 3


def log(message):
    print(f"[volterra {time.strftime('%H:%M:%S')}] {message}", flush=True)


def mosfet(name, drain, gate, source, model, width, fingers):
    finger = width / fingers
    drains = (fingers + 1) // 2
    sources = (fingers + 2) // 2
    return (f"X{name} {drain} {gate} {source} 0 sky130_fd_pr__{model} "
            f"w={width:.6g} l={LENGTH} nf={fingers} "
            f"ad={drains * finger * DIFFUSION:.6g} as={sources * finger * DIFFUSION:.6g} "
            f"pd={2 * drains * (finger + DIFFUSION):.6g} ps={2 * sources * (finger + DIFFUSION):.6g}")


def device_parameter(instance, model, name):
    return f"@m.x{instance}.msky130_fd_pr__{model}[{name}]"


def read_raw(path):
    if not path.exists():
        raise RuntimeError(f"ngspice wrote no {path.name}")
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise RuntimeError(f"{path.name}: no binary section")

    # parse the header
    points = None
    names = []
    in_variables = False
    for line in blob[:marker].decode("ascii", "replace").splitlines():
        if line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Flags:") and "real" not in line:
            raise RuntimeError(f"{path.name}: not a real plot")
        elif line.startswith("Variables:"):
            in_variables = True
        elif in_variables and line.strip():
            names.append(line.split()[1])
    if not points or not names:
        raise RuntimeError(f"{path.name}: garbled header")

    # check the data block
    data = np.frombuffer(blob[marker + len(b"Binary:\n"):], dtype="<f8")
    if data.size != points * len(names):
        raise RuntimeError(f"{path.name}: {data.size} values for {points} x {len(names)}")
    data = data.reshape(points, len(names))
    if not np.all(np.isfinite(data)):
        raise RuntimeError(f"{path.name}: NaN or infinite values")
    return {name: data[:, index].copy() for index, name in enumerate(names)}


def simulate(name, circuit, analyses, saves, folder):
    # write the deck
    deck = [f"* {name}", f".lib {MODELS} {CORNER}",
            ".options reltol=1e-6 abstol=1e-15 vntol=1e-10 gmin=1e-15", *circuit,
            ".control", "set num_threads=1", "set filetype=binary", "save " + " ".join(saves)]
    outputs = []
    for temperature, command, output, vectors in analyses:
        deck += [f"option temp={temperature}", command, f"write {output}.raw " + " ".join(vectors)]
        outputs.append(output)
    deck += ["quit 0", ".endc", ".end"]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(deck) + "\n")

    # run ngspice in the kit's compatibility mode and keep its log
    started = time.time()
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                            env=environment)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)

    # refuse a run that reports trouble
    text = (result.stdout + result.stderr).lower()
    for symptom in ("error", "could not find a valid modelname", "no convergence", "timestep too small"):
        if symptom in text:
            raise RuntimeError(f"ngspice run {name} reports '{symptom}', see {folder / name}.log")
    if result.returncode != 0:
        raise RuntimeError(f"ngspice run {name} exited with {result.returncode}, see {folder / name}.log")
    log(f"  {name}: {len(analyses)} sweeps in {time.time() - started:.1f} s")
    return {output: read_raw(folder / f"{output}.raw") for output in outputs}


def sweep_points(start, stop, step):
    return int(round((stop - start) / step)) + 1


def reshape(vector, inner):
    if vector.size % inner:
        raise RuntimeError(f"sweep of {vector.size} points does not split into rows of {inner}")
    return vector.reshape(-1, inner)


# polynomial fits

def odd_fit(x, y, span, degree):
    keep = np.abs(x) <= span * (1 + 1e-9)
    scaled = x[keep] / span
    powers = list(range(1, degree + 1, 2)) + list(range(0, degree + 1, 2))
    basis = np.column_stack([scaled ** power for power in powers])
    solution, *_ = np.linalg.lstsq(basis, y[keep], rcond=None)
    return solution[0] / span, solution[1] / span ** 3


def odd_coefficients(x, y, span, label):
    # fit at two spans and demand that they agree
    first, third = odd_fit(x, y, span, 9)
    first_check, third_check = odd_fit(x, y, span / 2, 7)
    if abs(first_check / first - 1) > 1e-3 or abs(third_check / third - 1) > 0.02:
        raise RuntimeError(f"{label}: odd fit does not settle "
                           f"({first:.5g}, {third:.5g} against {first_check:.5g}, {third_check:.5g})")
    return first, third


def taylor_coefficients(x, y, center, span, label):
    def fit(width, degree):
        keep = np.abs(x - center) <= width * (1 + 1e-9)
        coefficients = np.polynomial.polynomial.polyfit((x[keep] - center) / width, y[keep], degree)
        return np.array([coefficients[k] / width ** k for k in range(4)])

    # fit at two spans and demand that they agree
    wide = fit(span, 8)
    narrow = fit(span / 2, 6)
    if np.any(np.abs(narrow[1:] / wide[1:] - 1) > [1e-3, 0.01, 0.03]):
        raise RuntimeError(f"{label}: Taylor fit does not settle ({wide} against {narrow})")
    return wide


def crossing(x, y, target):
    for index in range(len(x) - 1):
        if (y[index] - target) * (y[index + 1] - target) <= 0 and y[index] != y[index + 1]:
            return x[index] + (target - y[index]) * (x[index + 1] - x[index]) / (y[index + 1] - y[index])
    return None


# sizing grids at 27 C

def cascode_grid(folder):
    log(f"cascode grid: {len(M3_FINGERS)} widths of nfet_01v8, gate {CASCODE_GATE} V, drain {DRAIN_NODE} V")
    circuit = [f"Vgate gate 0 {CASCODE_GATE}", "Vsource source 0 1.0"]
    saves = []
    for fingers in M3_FINGERS:
        circuit += [f"Vd{fingers} d{fingers} 0 {DRAIN_NODE}",
                    mosfet(f"m3_{fingers}", f"d{fingers}", "gate", "source", "nfet_01v8",
                           fingers * MAIN_FINGER, fingers)]
        saves += [f"i(vd{fingers})", device_parameter(f"m3_{fingers}", "nfet_01v8", "gm")]
    runs = simulate("cascode_grid", circuit, [(27, "dc Vsource 0.6 1.3 0.5m", "cascode_grid", saves)],
                    saves, folder)

    # take the narrowest width that meets gm3
    data = runs["cascode_grid"]
    source = data["v(v-sweep)"]
    rows = []
    for fingers in M3_FINGERS:
        current = -data[f"i(vd{fingers})"]
        row = cascode_at(source, current, data[device_parameter(f"m3_{fingers}", "nfet_01v8", "gm")],
                         SIDE_CURRENT, f"M3 {fingers} fingers")
        row.update(fingers=fingers, width=fingers * MAIN_FINGER)
        rows.append(row)
    chosen = next((row for row in rows if row["gm"] >= GM3_MIN), None)
    if chosen is None:
        raise RuntimeError(f"no M3 width up to {rows[-1]['width']} um reaches {GM3_MIN * 1e3} mS")
    log(f"  W3 {chosen['width']:.0f} um: gm {chosen['gm'] * 1e3:.1f} mS, cascode node {chosen['node']:.3f} V")
    return chosen


def main_grid(cascode_node, folder):
    tail_node = cascode_node - MAIN_VDS
    log(f"main grid: {len(M1_FINGERS)} widths of nfet_01v8, source {tail_node:.3f} V, drain {cascode_node:.3f} V")
    circuit = [f"Vcas cas 0 {cascode_node:.6f}", f"Vtail tail 0 {tail_node:.6f}", "Vgate gate 0 1.2"]
    saves = []
    for fingers in M1_FINGERS:
        circuit += [f"Vd{fingers} d{fingers} cas 0",
                    mosfet(f"m1_{fingers}", f"d{fingers}", "gate", "tail", "nfet_01v8",
                           fingers * MAIN_FINGER, fingers)]
        saves.append(f"i(vd{fingers})")
    data = simulate("main_grid", circuit, [(27, "dc Vgate 0.9 1.6 0.5m", "main_grid", saves)],
                    saves, folder)["main_grid"]

    # take the width closest to the gm/Id target
    gate = data["v(v-sweep)"]
    rows = []
    for fingers in M1_FINGERS:
        current = -data[f"i(vd{fingers})"]
        bias = crossing(gate, current, SIDE_CURRENT)
        if bias is None:
            raise RuntimeError(f"M1 with {fingers} fingers never carries {SIDE_CURRENT * 1e3} mA")
        g1 = taylor_coefficients(gate, current, bias, 0.04, f"M1 {fingers} fingers")[1]
        rows.append(dict(fingers=fingers, width=fingers * MAIN_FINGER, vgs=bias - tail_node,
                         gm=g1, gm_id=g1 / SIDE_CURRENT))
    chosen = min(rows, key=lambda row: abs(row["gm_id"] - GM_ID_TARGET))
    log(f"  W1 {chosen['width']:.0f} um: gm {chosen['gm'] * 1e3:.2f} mS, gm/Id {chosen['gm_id']:.2f}, "
        f"VGS {chosen['vgs']:.3f} V")
    return chosen


def aux_grid(cascode_node, w1, gate_cm, folder):
    log(f"aux grid: {len(M2_FINGERS)} widths of nfet_01v8_lvt, gates at {cascode_node:.3f} V, "
        f"tail {GRID_CURRENTS[0] * 1e3:.2f} to {GRID_CURRENTS[1] * 1e3:.2f} mA, with the main pair")
    main_fingers = int(round(w1 / MAIN_FINGER))
    circuit = [f"Vcas cas 0 {cascode_node:.6f}", f"Vdrain drain 0 {DRAIN_NODE}",
               f"Vcm cm 0 {gate_cm:.6f}", "Vdm vdm 0 0", "Egp gp cm vdm 0 0.5", "Egn gn cm vdm 0 -0.5",
               "Vd1p d1p cas 0", "Vd1n d1n cas 0",
               mosfet("m1p", "d1p", "gp", "ti", "nfet_01v8", w1, main_fingers),
               mosfet("m1n", "d1n", "gn", "ti", "nfet_01v8", w1, main_fingers), f"Iti ti 0 {MAIN_TAIL}",
               "Vaux vaux 0 0", "Vcontrol control 0 0.5", "Eap ap cas vaux 0 0.5", "Ean an cas vaux 0 -0.5"]
    aux_saves = ["v(control)"]
    for fingers in M2_FINGERS:
        width = fingers * AUX_FINGER
        circuit += [f"Vp{fingers} p{fingers} drain 0", f"Vn{fingers} n{fingers} drain 0",
                    mosfet(f"m2p_{fingers}", f"p{fingers}", "ap", f"t{fingers}", "nfet_01v8_lvt", width, fingers),
                    mosfet(f"m2n_{fingers}", f"n{fingers}", "an", f"t{fingers}", "nfet_01v8_lvt", width, fingers),
                    f"Gt{fingers} t{fingers} 0 control 0 1m"]
        aux_saves += [f"i(vp{fingers})", f"i(vn{fingers})"]
    main_saves = ["i(vd1p)", "i(vd1n)"]
    runs = simulate("aux_grid", circuit,
                    [(27, "dc Vdm -0.4 0.4 1m", "main_pair", main_saves),
                     (27, current_sweep(0.12, 0.5e-3, GRID_CURRENTS), "aux_grid", aux_saves)],
                    main_saves + aux_saves, folder)

    # fit the main pair and every auxiliary pair
    pair = runs["main_pair"]
    g1, g3 = odd_coefficients(pair["v(v-sweep)"], -(pair["i(vd1p)"] - pair["i(vd1n)"]), 0.1, "main pair")
    data = runs["aux_grid"]
    inner = sweep_points(-0.12, 0.12, 0.5e-3)
    drive = reshape(data["v(v-sweep)"], inner)[0]
    currents = reshape(data["v(control)"], inner)[:, 0] * 1e-3
    aux = {}
    for fingers in M2_FINGERS:
        differential = -(reshape(data[f"i(vp{fingers})"], inner) - reshape(data[f"i(vn{fingers})"], inner))
        coefficients = np.array([odd_coefficients(drive, row, 0.04, f"M2 {fingers} fingers")
                                 for row in differential])
        aux[fingers] = dict(width=fingers * AUX_FINGER, currents=currents,
                            a1=coefficients[:, 0], a3=coefficients[:, 1])
    return dict(g1=g1, g3=g3), aux


def current_sweep(span, step, currents):
    start, stop, increment = currents
    return (f"dc Vaux {-span} {span} {step} Vcontrol {start * 1e3:.6g} {(stop + increment / 2) * 1e3:.6g} "
            f"{increment * 1e3:.6g}")


# coefficients at one temperature

def cascode_at(source, current, gm, side_current, label, body=None, output=None):
    node = crossing(source, current, side_current)
    if node is None:
        raise RuntimeError(f"{label}: M3 never carries {side_current * 1e3:.3f} mA")
    _, k1, k2, k3 = taylor_coefficients(source, current, node, 0.03, label)
    conducting = current > 1e-6
    order = np.argsort(current[conducting])
    return dict(node=node, side_current=side_current, gs3=-k1, h3=(2 * k2 ** 2 - k1 * k3) / (4 * k1 ** 5),
                gm=float(np.interp(node, source, gm)),
                curve=CubicSpline(current[conducting][order], source[conducting][order]),
                span=(current[conducting].min(), current[conducting].max()),
                gmb=None if body is None else float(np.interp(node, source, body)),
                gds=None if output is None else float(np.interp(node, source, output)))


def main_family(pair, label):
    inner = sweep_points(-0.4, 0.4, 1e-3)
    drive = reshape(pair["v(v-sweep)"], inner)[0]
    tails = reshape(pair["v(mcontrol)"], inner)[:, 0] * 1e-3
    side_p = -reshape(pair["i(vd1p)"], inner)
    side_n = -reshape(pair["i(vd1n)"], inner)
    coefficients = np.array([odd_coefficients(drive, p - n, 0.1, f"main pair at {label}")
                             for p, n in zip(side_p, side_n)])
    resistive = -(reshape(pair["i(vr1p)"], inner)[0] - reshape(pair["i(vr1n)"], inner)[0])
    return dict(drive=drive, tails=tails, side_p=side_p, side_n=side_n, g1=coefficients[:, 0],
                g3=coefficients[:, 1], tail_g3=odd_coefficients(drive, resistive, 0.1, f"resistive tail at {label}")[1],
                tail_nodes=reshape(pair["v(ti)"], inner)[:, inner // 2])


def main_at(family, tail):
    tails = family["tails"]
    index = int(np.clip(np.searchsorted(tails, tail) - 1, 0, len(tails) - 2))
    weight = (tail - tails[index]) / (tails[index + 1] - tails[index])
    if not -1e-6 <= weight <= 1 + 1e-6:
        raise RuntimeError(f"main tail {tail * 1e3:.2f} mA lies outside the swept family")

    def blend(values):
        return (1 - weight) * values[index] + weight * values[index + 1]

    return dict(tail=tail, g1=float(blend(family["g1"])), g3=float(blend(family["g3"])),
                tail_node=float(blend(family["tail_nodes"])),
                side_p=CubicSpline(family["drive"], blend(family["side_p"]) - tail / 2),
                side_n=CubicSpline(family["drive"], blend(family["side_n"]) - tail / 2))


def constant_gm_tail(family, g1):
    tail = crossing(family["tails"], family["g1"], g1)
    if tail is None:
        raise RuntimeError(f"no swept main tail gives G1 = {g1 * 1e3:.2f} mS")
    return tail


def aux_family(data, label):
    inner = sweep_points(-0.25, 0.25, 1e-3)
    drive = reshape(data["v(v-sweep)"], inner)[0]
    curves = -(reshape(data["i(vd2p)"], inner) - reshape(data["i(vd2n)"], inner))
    coefficients = np.array([odd_coefficients(drive, row, 0.04, f"M2 at {label}") for row in curves])
    return dict(currents=reshape(data["v(control)"], inner)[:, 0] * 1e-3, drive=drive, curves=curves,
                a1=coefficients[:, 0], a3=coefficients[:, 1],
                tail_nodes=reshape(data["v(ta)"], inner)[:, inner // 2])


def aux_at(aux, current):
    return (float(CubicSpline(aux["currents"], aux["a1"])(current)),
            float(CubicSpline(aux["currents"], aux["a3"])(current)))


# cancellation

def residual_third(main, cascode, a1, a3, cascode_term=True):
    # Keep M3's own third order (h3) beside a3: it reaches the aux gates through a1 and is not small.
    alpha = a1 / cascode["gs3"]
    third = main["g3"] * (1 - alpha) - a3 * (main["g1"] / cascode["gs3"]) ** 3
    if cascode_term:
        third += a1 * cascode["h3"] * main["g1"] ** 3
    return third


def cancellation_current(currents, a1, a3, main, cascode, cascode_term=True):
    residual = np.array([residual_third(main, cascode, x, y, cascode_term) for x, y in zip(a1, a3)])
    for index in range(len(currents) - 1):
        if residual[index] * residual[index + 1] < 0:
            first = CubicSpline(currents, a1)
            third = CubicSpline(currents, a3)
            return brentq(lambda i: residual_third(main, cascode, first(i), third(i), cascode_term),
                          currents[index], currents[index + 1], xtol=1e-9)
    return None


def cubic_iip3_dbm(first, third, quality):
    if third == 0:
        return math.inf
    amplitude = math.sqrt(4 / 3 * abs(first / third)) / quality
    return 10 * math.log10(amplitude ** 2 / (8 * SOURCE_RESISTANCE) / 1e-3)


# two tones through the DC curves

def tone_amplitude(tone_dbm, quality):
    return quality * math.sqrt(8 * SOURCE_RESISTANCE * 1e-3 * 10 ** (tone_dbm / 10))


def transfer(main, cascode, aux=None, index=None):
    def output(v):
        side_p, side_n = main["side_p"](v), main["side_n"](v)
        total = side_p - side_n
        if aux is None:
            return total

        # drive the aux gates through the M3 curve
        if min(side_p.min(), side_n.min()) + cascode["side_current"] < cascode["span"][0]:
            raise RuntimeError("main pair swing leaves the swept range of M3")
        gate = cascode["curve"](cascode["side_current"] + side_p) - cascode["curve"](cascode["side_current"] + side_n)
        if np.max(np.abs(gate)) > aux["drive"][-1]:
            raise RuntimeError(f"aux drive {np.max(np.abs(gate)):.3f} V leaves the swept range")
        return total + CubicSpline(aux["drive"], aux["curves"][index])(gate)
    return output


def third_order_product(curve, amplitude):
    samples = 2048
    low, high = 64, 67
    phase = 2 * np.pi * np.arange(samples) / samples
    spectrum = np.fft.rfft(curve(amplitude * (np.cos(low * phase) + np.cos(high * phase)))) * 2 / samples
    lower, upper = spectrum[2 * low - high].real, spectrum[2 * high - low].real
    return lower if abs(lower) >= abs(upper) else upper


def product_iip3_dbm(product, amplitude, first, quality):
    if product == 0:
        return math.inf
    intercept = math.sqrt(amplitude ** 3 * abs(first) / abs(product)) / quality
    return 10 * math.log10(intercept ** 2 / (8 * SOURCE_RESISTANCE) / 1e-3)


def large_signal(main, cascode, aux, tone_dbm, quality):
    amplitude = tone_amplitude(tone_dbm, quality)
    off = product_iip3_dbm(third_order_product(transfer(main, cascode), amplitude), amplitude, main["g1"], quality)
    products = np.array([third_order_product(transfer(main, cascode, aux, index), amplitude)
                         for index in range(len(aux["currents"]))])
    null = crossing(aux["currents"], products, 0.0)

    def at(current):
        a1, _ = aux_at(aux, current)
        product = float(np.interp(current, aux["currents"], products))
        return product_iip3_dbm(product, amplitude, main["g1"] * (1 - a1 / cascode["gs3"]), quality)

    return dict(off=off, null=null, at=at,
                trimmed=None if null is None else min(at(null * (1 - DAC_HALF_STEP)), at(null * (1 + DAC_HALF_STEP))))


def operating_point(main, cascode, aux, label):
    best = cancellation_current(aux["currents"], aux["a1"], aux["a3"], main, cascode)
    if best is None:
        raise RuntimeError(f"{label}: no auxiliary current cancels the third-order term")
    a1, a3 = aux_at(aux, best)
    point = dict(main=main, cascode=cascode, best=best, a1=a1, a3=a3, alpha=a1 / cascode["gs3"],
                 linear=cancellation_current(aux["currents"], aux["a1"], aux["a3"], main, cascode, False))

    # find the two-tone null at the test level
    point["large"] = {quality: large_signal(main, cascode, aux, TONE_DBM, quality) for quality in INPUT_Q}

    # check the series against the DC curves at a low level
    low_level = large_signal(main, cascode, aux, CHECK_TONE_DBM, INPUT_Q[0])
    if low_level["null"] is None or abs(low_level["null"] / best - 1) > 0.03:
        raise RuntimeError(f"{label}: third-order null of the DC curves at {CHECK_TONE_DBM} dBm "
                           f"({low_level['null']}) disagrees with the series ({best * 1e3:.3f} mA)")
    point["low_level_null"] = low_level["null"]
    return point


def evaluate(temperature, runs, reference_g1=None):
    label = f"{temperature} C"

    # fit M1 alone at its bias
    single = runs[f"m1_single_{temperature}"]
    gate, current = single["v(v-sweep)"], -single["i(vsingle)"]
    bias = crossing(gate, current, SIDE_CURRENT)
    if bias is None:
        raise RuntimeError(f"{label}: M1 never carries {SIDE_CURRENT * 1e3} mA")
    single_coefficients = taylor_coefficients(gate, current, bias, 0.04, f"M1 at {label}")[1:]


    # fit the pair family, M3 and the aux pair
    family = main_family(runs[f"m1_pair_{temperature}"], label)
    stack = runs[f"m3_{temperature}"]
    source, m3_current = stack["v(v-sweep)"], -stack["i(vd3)"]
    m3_gm, m3_gmb, m3_gds = (stack[device_parameter("m3t", "nfet_01v8", name)] for name in ("gm", "gmbs", "gds"))
    aux = aux_family(runs[f"m2_{temperature}"], label)


    # solve at a fixed main tail and at constant G1
    points = {}
    tails = {"fixed": MAIN_TAIL}
    if reference_g1 is not None:
        tails["constant_gm"] = constant_gm_tail(family, reference_g1)
    for law, tail in tails.items():
        main = main_at(family, tail)
        cascode = cascode_at(source, m3_current, m3_gm, tail / 2, f"M3 at {label}", m3_gmb, m3_gds)
        points[law] = operating_point(main, cascode, aux, f"{label}, {law} main tail")
    return dict(temperature=temperature, single=single_coefficients, tail_g3=family["tail_g3"], aux=aux,
                points=points)


def design_run(w1, w3, w2_fingers, gate_cm, tail_node, folder):
    w2 = w2_fingers * AUX_FINGER
    log(f"design run: W1 {w1:.0f} um, W3 {w3:.0f} um, W2 {w2:.0f} um at {', '.join(map(str, TEMPERATURES))} C")
    main_fingers = int(round(w1 / MAIN_FINGER))
    cascode_fingers = int(round(w3 / MAIN_FINGER))
    # cascode replica and M3 under test
    circuit = [f"Vcg cg 0 {CASCODE_GATE}", f"Vdrain drain 0 {DRAIN_NODE}",
               mosfet("m3r", "drain", "cg", "cr", "nfet_01v8", w3, cascode_fingers), f"Icr cr 0 {SIDE_CURRENT}",
               "Ecas cas 0 cr 0 1",
               "Vd3 d3 drain 0", "Vs3 s3 0 1.0", mosfet("m3t", "d3", "cg", "s3", "nfet_01v8", w3, cascode_fingers)]

    # M1 alone
    circuit += ["Vg1 g1 0 1.2", f"Vs1 s1 0 {tail_node:.6f}", "Vsingle dsingle cas 0",
                mosfet("m1s", "dsingle", "g1", "s1", "nfet_01v8", w1, main_fingers)]

    # main pair with an ideal tail
    # The tail is a VCCS so that the second sweep variable can step its current.
    circuit += [f"Vcm cm 0 {gate_cm:.6f}", "Vdm vdm 0 0", "Egp gp cm vdm 0 0.5", "Egn gn cm vdm 0 -0.5",
                "Vd1p d1p cas 0", "Vd1n d1n cas 0",
                mosfet("m1p", "d1p", "gp", "ti", "nfet_01v8", w1, main_fingers),
                mosfet("m1n", "d1n", "gn", "ti", "nfet_01v8", w1, main_fingers),
                f"Vmcontrol mcontrol 0 {MAIN_TAIL * 1e3}", "Gti ti 0 mcontrol 0 1m"]

    # main pair with a resistive tail
    # The resistor returns to a buffered half-circuit replica of the tail node, so it carries no DC
    # current and the pair keeps its 4.4 mA.
    circuit += ["Vr1p r1p cas 0", "Vr1n r1n cas 0",
                mosfet("m1pr", "r1p", "gp", "tr", "nfet_01v8", w1, main_fingers),
                mosfet("m1nr", "r1n", "gn", "tr", "nfet_01v8", w1, main_fingers), f"Itr tr 0 {MAIN_TAIL}",
                f"Rtr tr trbuffer {TAIL_RESISTANCE}", "Etr trbuffer 0 treplica 0 1",
                "Vrr rr cas 0", mosfet("m1rr", "rr", "cm", "treplica", "nfet_01v8", w1, main_fingers),
                f"Irr treplica 0 {SIDE_CURRENT}"]

    # auxiliary pair on the cascode node
    circuit += ["Vaux vaux 0 0", "Vcontrol control 0 0.5", "Eap ap cas vaux 0 0.5", "Ean an cas vaux 0 -0.5",
                "Vd2p d2p drain 0", "Vd2n d2n drain 0",
                mosfet("m2p", "d2p", "ap", "ta", "nfet_01v8_lvt", w2, w2_fingers),
                mosfet("m2n", "d2n", "an", "ta", "nfet_01v8_lvt", w2, w2_fingers), "Gta ta 0 control 0 1m"]

    # sweep every part at every temperature
    m3_small_signal = [device_parameter("m3t", "nfet_01v8", name) for name in ("gm", "gmbs", "gds")]
    pair_vectors = ["i(vd1p)", "i(vd1n)", "i(vr1p)", "i(vr1n)", "v(ti)", "v(mcontrol)"]
    aux_vectors = ["i(vd2p)", "i(vd2n)", "v(ta)", "v(control)"]
    saves = ["i(vd3)", *m3_small_signal, "i(vsingle)", *pair_vectors, *aux_vectors]
    start, stop, step = MAIN_TAILS
    analyses = []
    for temperature in TEMPERATURES:
        analyses += [
            (temperature, "dc Vg1 0.9 1.6 0.5m", f"m1_single_{temperature}", ["i(vsingle)"]),
            (temperature, f"dc Vdm -0.4 0.4 1m Vmcontrol {start * 1e3:.6g} {(stop + step / 2) * 1e3:.6g} "
                          f"{step * 1e3:.6g}", f"m1_pair_{temperature}", pair_vectors),
            (temperature, "dc Vs3 0.5 1.3 0.5m", f"m3_{temperature}", ["i(vd3)", *m3_small_signal]),
            (temperature, current_sweep(0.25, 1e-3, FINE_CURRENTS), f"m2_{temperature}", aux_vectors),
        ]
    return simulate("design", circuit, analyses, saves, folder)


def choose_aux_width(aux, main, cascode):
    rows = []
    for fingers, entry in aux.items():
        row = dict(fingers=fingers, width=entry["width"], best=None, alpha=None, a1=None, a3=None,
                   linear=None, linear_alpha=None)
        best = cancellation_current(entry["currents"], entry["a1"], entry["a3"], main, cascode)
        if best is not None:
            row.update(best=best, a1=aux_at(entry, best)[0], a3=aux_at(entry, best)[1])
            row["alpha"] = row["a1"] / cascode["gs3"]
        linear = cancellation_current(entry["currents"], entry["a1"], entry["a3"], main, cascode, False)
        if linear is not None:
            row.update(linear=linear, linear_alpha=aux_at(entry, linear)[0] / cascode["gs3"])
        rows.append(row)
    solved = [row for row in rows if row["alpha"] is not None]
    if not solved:
        raise RuntimeError("no auxiliary width cancels the main third-order term within the swept tail range")
    widths = np.array([row["width"] for row in solved])
    alphas = np.array([row["alpha"] for row in solved])
    target = ALPHA_TARGET
    width = crossing(widths, alphas, target)
    if width is None:
        target = ALPHA_CEILING
        log(f"  alpha {ALPHA_TARGET} is not reached up to W2 {widths[-1]:.0f} um "
            f"(alpha {alphas[-1]:.3f} there), so W2 is set for alpha {ALPHA_CEILING:.2f}")
        width = crossing(widths, alphas, target)
    if width is None:
        raise RuntimeError(f"alpha stays above {ALPHA_CEILING} on the whole auxiliary grid")
    fingers = max(2, 2 * int(round(width / AUX_FINGER / 2)))
    log(f"  alpha {target:.2f} falls at W2 {width:.0f} um, rounded to {fingers} fingers of {AUX_FINGER:g} um")
    return rows, fingers, target


# generated table

def list_table(caption, header, rows):
    lines = [f".. list-table:: {caption}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def fixed(value, decimals=1, scale=1.0):
    if value is None:
        return "none in range"
    if math.isinf(value):
        return "unbounded"
    return f"{value * scale:.{decimals}f}"


def write_table(path, design):
    m1, m3 = design["m1"], design["m3"]
    nominal = design["results"][27]
    point = nominal["points"]["fixed"]
    main, cascode, aux = point["main"], point["cascode"], nominal["aux"]
    best = point["best"]
    w2 = design["w2_fingers"] * AUX_FINGER
    g1, g2, g3 = nominal["single"]
    lines = [".. Generated by analysis/volterra.py. Do not edit by hand; run the script again.", ""]

    # list the devices and coefficients
    lines += list_table(
        f"Chosen devices at {CORNER}, 1.8 V, 27 C (L = {LENGTH} um)",
        ["Device", "Model", "W (um)", "Fingers", "Bias", "Small-signal figures"],
        [["M1", "nfet_01v8", f"{m1['width']:.0f}", m1["fingers"],
          f"{SIDE_CURRENT * 1e3:.1f} mA, VGS {m1['vgs']:.3f} V, VDS {MAIN_VDS} V",
          f"gm {m1['gm'] * 1e3:.2f} mS, gm/Id {m1['gm_id']:.2f} /V"],
         ["M3", "nfet_01v8", f"{m3['width']:.0f}", m3["fingers"],
          f"{SIDE_CURRENT * 1e3:.1f} mA, gate {CASCODE_GATE} V, source {cascode['node']:.3f} V",
          f"gm {cascode['gm'] * 1e3:.1f} mS, gmb {cascode['gmb'] * 1e3:.1f} mS, gds {cascode['gds'] * 1e3:.2f} mS, "
          f"gs3 {cascode['gs3'] * 1e3:.1f} mS"],
         ["M2", "nfet_01v8_lvt", f"{w2:.0f}", design["w2_fingers"],
          f"{best / 2 * 1e3:.3f} mA each, tail node "
          f"{float(np.interp(best, aux['currents'], aux['tail_nodes'])):.3f} V",
          f"a1 {point['a1'] * 1e3:.2f} mS, gm/Id {point['a1'] / (best / 2):.1f} /V"]])

    lines += list_table(
        "Coefficients at 27 C (pairs: differential current against differential voltage)",
        ["Quantity", "Symbol", "Value"],
        [["M1 alone, first order", "g1", f"{g1 * 1e3:.2f} mS"],
         ["M1 alone, second order", "g2", f"{g2 * 1e3:.1f} mA/V^2"],
         ["M1 alone, third order", "g3", f"{g3 * 1e3:.1f} mA/V^3"],
         ["Main pair, first order", "G1", f"{main['g1'] * 1e3:.2f} mS"],
         ["Main pair, third order, ideal tail", "G3", f"{main['g3']:.4f} A/V^3"],
         [f"Main pair, third order, {TAIL_RESISTANCE:.0f} ohm tail", "G3", f"{nominal['tail_g3']:.4f} A/V^3"],
         ["Cascode, conductance seen at its source", "gs3", f"{cascode['gs3'] * 1e3:.1f} mS"],
         ["Cascode node, third order", "h3", f"{cascode['h3']:.3g} V/A^3"],
         [f"Cascode conductance with a {DRAIN_LOAD:.0f} ohm drain load, small-signal",
          "(gm + gmb + gds)/(1 + gds R_d)",
          f"{(cascode['gm'] + cascode['gmb'] + cascode['gds']) / (1 + cascode['gds'] * DRAIN_LOAD) * 1e3:.1f} mS"],
         ["Auxiliary pair, first order", "a1", f"{point['a1'] * 1e3:.2f} mS"],
         ["Auxiliary pair, third order", "a3", f"{point['a3']:.4f} A/V^3"],
         ["Fundamental loss", "alpha = a1/gs3", f"{point['alpha']:.3f}"],
         ["Auxiliary tail current", "I_aux", f"{best * 1e3:.3f} mA"]])

    # list the auxiliary grid
    grid = design["aux_grid"]
    columns = list(grid)
    currents = grid[columns[0]]["currents"]
    shown = [index for index, current in enumerate(currents)
             if TASK_CURRENTS[0] - 1e-9 <= current <= TASK_CURRENTS[1] + 1e-9
             and abs(round(current * 1e4) - current * 1e4) < 1e-6]
    header = ["I_aux (mA)"] + [f"{grid[fingers]['width']:.0f} um" for fingers in columns]
    for key, caption, scale, decimals in (("a1", "a1 of the auxiliary pair at 27 C in mS, by W2", 1e3, 2),
                                          ("a3", "a3 of the auxiliary pair at 27 C in A/V^3, by W2", 1, 3)):
        rows = [[f"{currents[index] * 1e3:.1f}"] +
                [f"{grid[fingers][key][index] * scale:.{decimals}f}" for fingers in columns] for index in shown]
        lines += list_table(caption, header, rows)

    lines += list_table(
        "Cancellation on the auxiliary grid at 27 C",
        ["W2 (um)", "I_aux (mA)", "alpha", "a3 (A/V^3)", "M2 gm/Id (1/V)",
         "I_aux, linear cascode (mA)", "alpha, linear cascode"],
        [[f"{row['width']:.0f}", fixed(row["best"], 3, 1e3), fixed(row["alpha"], 3), fixed(row["a3"], 3),
          fixed(row["best"] and row["a1"] / (row["best"] / 2), 1), fixed(row["linear"], 3, 1e3),
          fixed(row["linear_alpha"], 3)] for row in design["aux_rows"]])
    if design["alpha_goal"] != ALPHA_TARGET:
        widest = [row for row in design["aux_rows"] if row["alpha"] is not None][-1]
        lines += [f"Alpha stays above {ALPHA_TARGET:.2f} on this grid ({widest['alpha']:.3f} at "
                  f"{widest['width']:.0f} um), so W2 is set where alpha falls to {design['alpha_goal']:.2f} "
                  f"and rounded to an even number of {AUX_FINGER:g} um fingers.", ""]
    else:
        lines += [f"W2 is set where alpha falls to {ALPHA_TARGET} and rounded to an even number of "
                  f"{AUX_FINGER:g} um fingers.", ""]

    # list the IIP3 estimates
    rows = []
    for quality in INPUT_Q:
        large = point["large"][quality]
        low, high = best * (1 - DAC_HALF_STEP), best * (1 + DAC_HALF_STEP)
        cubic_on = min(cubic_iip3_dbm(main["g1"] * (1 - aux_at(aux, current)[0] / cascode["gs3"]),
                                      residual_third(main, cascode, *aux_at(aux, current)), quality)
                       for current in (low, high))
        rows.append([f"{quality:g}", fixed(cubic_iip3_dbm(main["g1"], main["g3"], quality)),
                     fixed(cubic_iip3_dbm(main["g1"], nominal["tail_g3"], quality)), fixed(cubic_on),
                     fixed(large["off"]), fixed(large["at"](best)), fixed(large["null"], 3, 1e3),
                     fixed(large["trimmed"])])
    lines += list_table(
        "IIP3 estimates at 27 C in dBm, referred to the 100 ohm differential source",
        ["Q_in", "Series, aux off", f"Series, aux off, {TAIL_RESISTANCE:.0f} ohm tail",
         "Series, aux on, I_aux half a DAC step off", f"DC curves at {TONE_DBM:g} dBm, aux off",
         f"DC curves at {TONE_DBM:g} dBm, aux at the series I_aux",
         f"Null of the DC curves at {TONE_DBM:g} dBm (mA)", "DC curves, half a DAC step off that null"], rows)

    # list the temperature runs
    rows = []
    for temperature in TEMPERATURES:
        result = design["results"][temperature]
        a1, a3 = aux_at(result["aux"], best)
        kelvin = temperature + 273.15
        rows.append([f"{temperature}", f"{a1 * 1e3:.2f}", f"{a3:.4f}", f"{a3 / point['a3']:.2f}",
                     f"{(300.15 / kelvin) ** 2:.2f}",
                     f"{float(np.interp(best, result['aux']['currents'], result['aux']['tail_nodes'])):.3f}"])
    lines += list_table(
        f"Auxiliary pair at a fixed {best * 1e3:.3f} mA tail, W2 {w2:.0f} um",
        ["T (C)", "a1 (mS)", "a3 (A/V^3)", "a3 against 27 C", "(300 K/T)^2", "Tail node (V)"], rows)

    rows = []
    for law, name in (("fixed", f"{MAIN_TAIL * 1e3:.1f} mA"), ("constant_gm", "constant G1")):
        for temperature in TEMPERATURES:
            entry = design["results"][temperature]["points"][law]
            null = entry["large"][INPUT_Q[0]]["null"]
            rows.append([name, f"{temperature}", f"{entry['main']['tail'] * 1e3:.2f}",
                         f"{entry['main']['g1'] * 1e3:.2f}", f"{entry['main']['g3']:.4f}",
                         f"{entry['cascode']['gs3'] * 1e3:.1f}", f"{entry['best'] * 1e3:.3f}",
                         f"{entry['best'] / best:.2f}", f"{entry['alpha']:.3f}", fixed(null, 3, 1e3),
                         fixed(null and null / point["large"][INPUT_Q[0]]["null"], 2)])
    lines += list_table(
        f"Best auxiliary current against temperature at {CORNER}, W2 {w2:.0f} um",
        ["Main tail law", "T (C)", "Main tail (mA)", "G1 (mS)", "G3 (A/V^3)", "gs3 (mS)", "I_aux (mA)",
         "Against 27 C", "alpha", f"Null at {TONE_DBM:g} dBm, Q_in {INPUT_Q[0]:g} (mA)", "Against 27 C"], rows)
    for law, name in (("fixed", f"With the main tail held at {MAIN_TAIL * 1e3:.1f} mA"),
                      ("constant_gm", "With the main tail set for constant G1")):
        nulls = [design["results"][t]["points"][law]["large"][INPUT_Q[0]]["null"] for t in TEMPERATURES]
        text = f"{name}, the series optimum goes as T^{design['exponents'][law]:.2f} between -40 and 85 C"
        if None in nulls:
            text += f", and the {TONE_DBM:g} dBm null leaves the swept range at one temperature."
        else:
            ratios = [null / nulls[TEMPERATURES.index(27)] for null in nulls]
            text += (f", while the {TONE_DBM:g} dBm null stays between {min(ratios):.2f} and {max(ratios):.2f} "
                     "times its 27 C value.")
        lines += [text, ""]
    path.write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description="First-cut Volterra sizing of the post-distortion linearizer")
    parser.add_argument("--workdir", type=Path, help="keep the ngspice decks, logs and raw files here")
    parser.add_argument("--table", type=Path, default=TABLE, help="generated reStructuredText table")
    arguments = parser.parse_args()
    if not MODELS.exists():
        raise RuntimeError(f"kit models not found at {MODELS}")
    started = time.time()

    # open the scratch folder
    if arguments.workdir:
        arguments.workdir.mkdir(parents=True, exist_ok=True)
        folder = arguments.workdir.resolve()
    else:
        scratch = tempfile.TemporaryDirectory(prefix="volterra_")
        folder = Path(scratch.name)
    log(f"ngspice runs in {folder}, {CORNER} models")

    # size the cascode and the main device
    m3 = cascode_grid(folder)
    tail_node = m3["node"] - MAIN_VDS
    m1 = main_grid(m3["node"], folder)
    gate_cm = tail_node + m1["vgs"]

    # size the auxiliary pair at 27 C
    main_pair, grid = aux_grid(m3["node"], m1["width"], gate_cm, folder)
    log(f"  main pair G1 {main_pair['g1'] * 1e3:.2f} mS, G3 {main_pair['g3']:.4f} A/V^3; "
        f"cascode gs3 {m3['gs3'] * 1e3:.1f} mS, h3 {m3['h3']:.3g} V/A^3")
    aux_rows, w2_fingers, alpha_goal = choose_aux_width(grid, main_pair, m3)

    # rerun the chosen devices over temperature
    runs = design_run(m1["width"], m3["width"], w2_fingers, gate_cm, tail_node, folder)
    results = {}
    reference_g1 = None
    for temperature in sorted(TEMPERATURES, key=lambda t: t != 27):
        log(f"coefficients at {temperature} C")
        results[temperature] = evaluate(temperature, runs, reference_g1)
        if reference_g1 is None:
            reference_g1 = results[temperature]["points"]["fixed"]["main"]["g1"]
            results[temperature]["points"]["constant_gm"] = results[temperature]["points"]["fixed"]
        for law, point in results[temperature]["points"].items():
            large = point["large"][INPUT_Q[0]]
            log(f"  {law}: tail {point['main']['tail'] * 1e3:.2f} mA, G1 {point['main']['g1'] * 1e3:.2f} mS, "
                f"G3 {point['main']['g3']:.4f} A/V^3, gs3 {point['cascode']['gs3'] * 1e3:.1f} mS, "
                f"I_aux {point['best'] * 1e3:.3f} mA (DC curves at {CHECK_TONE_DBM:g} dBm "
                f"{point['low_level_null'] * 1e3:.3f} mA, at {TONE_DBM:g} dBm {fixed(large['null'], 3, 1e3)} mA), "
                f"a1 {point['a1'] * 1e3:.2f} mS, a3 {point['a3']:.4f} A/V^3, alpha {point['alpha']:.3f}")

    # fit the temperature law of the best current
    kelvin = np.log([t + 273.15 for t in TEMPERATURES])
    exponents = {}
    for law in ("fixed", "constant_gm"):
        best = [results[t]["points"][law]["best"] for t in TEMPERATURES]
        exponents[law] = np.polyfit(kelvin, np.log(best), 1)[0]
        log(f"{law} main tail: series optimum goes as T^{exponents[law]:.2f}")

    # write the table and the summary
    design = dict(m3=m3, m1=m1, aux_grid=grid, aux_rows=aux_rows, w2_fingers=w2_fingers, alpha_goal=alpha_goal,
                  results=results, exponents=exponents)
    arguments.table.parent.mkdir(parents=True, exist_ok=True)
    write_table(arguments.table, design)
    nominal = results[27]["points"]["fixed"]
    for quality in INPUT_Q:
        large = nominal["large"][quality]
        series = cubic_iip3_dbm(nominal["main"]["g1"], nominal["main"]["g3"], quality)
        log(f"Q_in {quality:g}: series IIP3 off {series:.1f} dBm; "
            f"DC curves at {TONE_DBM:g} dBm off {large['off']:.1f} dBm, at the series I_aux "
            f"{large['at'](nominal['best']):.1f} dBm, half a DAC step off their null {fixed(large['trimmed'])} dBm")
    log(f"wrote {arguments.table} after {time.time() - started:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except RuntimeError as error:
        print(f"volterra: {error}", file=sys.stderr)
        sys.exit(1)
