"""Parameter fits for the behavioural core"""

import math

import numpy as np
from scipy.optimize import least_squares

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
LAW_PARAMETERS = ("is", "vt", "n", "gamma", "theta1", "theta2", "sigma", "lambda", "kappa", "vclm")


class FitError(Exception):
    """A fit that did not converge or does not describe its data."""


def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + 273.15) / CHARGE


def softplus(x):
    x = np.asarray(x, dtype=float)
    return np.where(x > 40.0, x, np.log1p(np.exp(np.minimum(x, 40.0))))


def forward_current(law, vg, vd, vs, ut):
    vds = vd - vs
    vp = (vg - vs - law["vt"] - law["gamma"] * vs + law["sigma"] * vds) / law["n"]
    forward = softplus(vp / (2.0 * ut))
    reverse = softplus((vp - vds / law["kappa"]) / (2.0 * ut))
    overdrive = 2.0 * ut * forward
    # drain_current evaluates both orientations, so keep the unused one finite
    modulation = law["lambda"] * law["vclm"] * np.log1p(np.maximum(vds, 0.0) / law["vclm"])
    return (law["is"] * (forward ** 2 - reverse ** 2) * (1.0 + modulation)
            / (1.0 + law["theta1"] * overdrive + law["theta2"] * overdrive ** 2))


def drain_current(law, vg, vd, vs, ut):
    """The model's drain current, as written in model/lna_core.va."""
    vg, vd, vs = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (vg, vd, vs)))
    normal = vd >= vs
    return np.where(normal, forward_current(law, vg, vd, vs, ut),
                    -forward_current(law, vg, vs, vd, ut))


def _check_sweep(name, sweep):
    vg, vd, vs, current = (np.asarray(array, dtype=float) for array in sweep[:4])
    if len({len(vg), len(vd), len(vs), len(current)}) != 1 or len(vg) < 9:
        raise FitError(f"{name}: a sweep is shorter than nine points or its columns differ in length")
    for array in (vg, vd, vs, current):
        if not np.all(np.isfinite(array)):
            raise FitError(f"{name}: the sweep data hold a value that is not finite")
    steps = np.diff(vg)
    if not np.allclose(steps, steps[0], rtol=1e-3, atol=1e-9) or steps[0] <= 0:
        raise FitError(f"{name}: the gate voltage of a sweep is not an even rising grid")
    return vg, vd, vs, current


def _differences(values, step):
    """First three derivatives by central differences, on the inner points."""
    first = (values[4:] - values[:-4]) / (4.0 * step)
    second = (values[3:-1] - 2.0 * values[2:-2] + values[1:-3]) / step ** 2
    third = (values[4:] - 2.0 * values[3:-1] + 2.0 * values[1:-3] - values[:-4]) / (2.0 * step ** 3)
    return first, second, third


def fit_law(name, sweeps, ut, centre, width, floor=1e-7, fixed=None):
    """Fit one law to DC sweeps of a device, its current and three derivatives.

    sweeps is a list of (vg, vd, vs, current, key[, weight]) with vg an even
    rising grid. Each key gets its own scale current "is", so a mirror's
    reference and output share every other parameter. The current is
    matched over the whole sweep, relative to itself plus a floor, and its
    first three derivatives in the gate voltage within width of the gate
    bias centre, relative to their largest size there. A sweep's weight
    multiplies both. fixed holds parameters not fitted.

    Returns a law for each key and the relative rms error of the currents.
    """
    fixed = dict(fixed or {})
    data = []
    keys = []
    for sweep in sweeps:
        vg, vd, vs, current = _check_sweep(name, sweep)
        if sweep[4] not in keys:
            keys.append(sweep[4])
        weight = float(sweep[5]) if len(sweep) > 5 else 1.0
        data.append({"vg": vg, "vd": vd, "vs": vs, "current": current, "index": keys.index(sweep[4]),
                     "step": vg[1] - vg[0], "near": np.abs(vg[2:-2] - centre) <= width, "weight": weight,
                     "derivatives": _differences(current, vg[1] - vg[0])})
    largest = max(float(np.max(np.abs(entry["current"]))) for entry in data)
    if not largest > 0:
        raise FitError(f"{name}: no current in the sweeps")
    scales = []
    for order in range(3):
        size = max((float(np.max(np.abs(entry["derivatives"][order][entry["near"]])))
                    for entry in data if np.any(entry["near"])), default=0.0)
        if not size > 0:
            raise FitError(f"{name}: no sweep point lies within {width} V of the gate bias {centre:.3f} V")
        scales.append(size)

    free = [parameter for parameter in LAW_PARAMETERS[1:] if parameter not in fixed]
    start = {"vt": 0.45, "n": 1.3, "gamma": 0.1, "theta1": 0.5, "theta2": 0.0, "sigma": 0.02, "lambda": 0.05,
             "kappa": 1.0, "vclm": 1.0}
    lower = {"vt": -0.5, "n": 1.0, "gamma": -0.5, "theta1": 0.0, "theta2": 0.0, "sigma": -0.5, "lambda": 0.0,
             "kappa": 0.5, "vclm": 0.05}
    upper = {"vt": 1.5, "n": 3.0, "gamma": 1.0, "theta1": 20.0, "theta2": 50.0, "sigma": 0.5, "lambda": 10.0,
             "kappa": 5.0, "vclm": 100.0}

    def unpack(x):
        law = dict(fixed, **dict(zip(free, x[:len(free)])))
        law["is"] = 1.0
        return law, np.exp(x[len(free):])

    def residual(x):
        law, sizes = unpack(x)
        parts = []
        for entry in data:
            model = drain_current(law, entry["vg"], entry["vd"], entry["vs"], ut) * sizes[entry["index"]]
            parts.append(entry["weight"] * (model - entry["current"]) / (np.abs(entry["current"]) + floor))
            fitted = _differences(model, entry["step"])
            for order in range(3):
                near = entry["near"]
                parts.append(entry["weight"] * (fitted[order][near] - entry["derivatives"][order][near])
                             / scales[order])
        return np.concatenate(parts)

    x0 = np.array([start[p] for p in free] + [math.log(largest / 100.0)] * len(keys))
    bounds = (np.array([lower[p] for p in free] + [-40.0] * len(keys)),
              np.array([upper[p] for p in free] + [5.0] * len(keys)))
    result = least_squares(residual, x0, bounds=bounds, x_scale="jac", max_nfev=6000,
                           xtol=1e-12, ftol=1e-12)
    if not result.success:
        raise FitError(f"{name}: the fit did not converge ({result.message})")
    law, sizes = unpack(result.x)
    errors = []
    for entry in data:
        model = drain_current(law, entry["vg"], entry["vd"], entry["vs"], ut) * sizes[entry["index"]]
        errors.append((model - entry["current"]) / (np.abs(entry["current"]) + floor))
    rms = float(np.sqrt(np.mean(np.concatenate(errors) ** 2)))
    laws = {key: dict(law, **{"is": float(size)}) for key, size in zip(keys, sizes)}
    return laws, rms


def capacitance_matrix(admittance, frequency):
    """Capacitances from a nodal admittance matrix at one frequency.

    admittance[j][k] is the current into node j for 1 V at node k, every
    other node held. A MOS device's matrix is not reciprocal (Cdg is not
    Cgd), so it is kept whole.
    """
    matrix = np.asarray(admittance, dtype=complex)
    if matrix.ndim != 2 or matrix.shape[0] != matrix.shape[1]:
        raise FitError("the admittance matrix is not square")
    if not np.all(np.isfinite(matrix)):
        raise FitError("the admittance matrix holds a value that is not finite")
    return matrix.imag / (2.0 * math.pi * frequency)


def logistic_step(x, knee, width):
    """One below the knee, zero above it."""
    return 1.0 / (1.0 + np.exp(np.clip((x - knee) / width, -60.0, 60.0)))


def fit_drain_charge(drain, source, capacitance, knee_range, tolerance=0.02):
    """Nonlinear drain charge of a cascode from its drain column at offset biases.

    drain and source are the offsets of the cascode's drain and source from
    their bias, one pair a point, and capacitance[point][row] is the charge
    on each row's node per volt on the drain. Each row is fitted with
    c0 + slope * x + step * s(x), where x = drain - alpha * source and s is a
    logistic step that rises below the knee as the device nears triode. The
    rows share alpha, the knee (within knee_range) and the width.

    Returns alpha, knee, width, the slope and step of each row and the
    largest error, which must stay within tolerance of the first row's
    capacitance at the bias.
    """
    drain, source = (np.asarray(values, dtype=float) for values in (drain, source))
    capacitance = np.asarray(capacitance, dtype=float)
    if capacitance.ndim != 2 or capacitance.shape[0] != len(drain) or len(drain) != len(source):
        raise FitError("drain charge: the offsets and the capacitance columns differ in length")
    if not np.all(np.isfinite(capacitance)):
        raise FitError("drain charge: a capacitance is not finite")
    if len(np.unique(source)) < 2 or len(drain) < 12:
        raise FitError("drain charge: too few points, or a single source offset")
    scale = float(np.max(np.abs(capacitance)))
    if not scale > 0:
        raise FitError("drain charge: no capacitance on the drain")
    data = capacitance / scale

    def design(alpha, knee, width):
        x = drain - alpha * source
        return np.stack([np.ones_like(x), x, logistic_step(x, knee, width)], axis=1)

    def residual(parameters):
        matrix = design(*parameters)
        coefficients, *_ = np.linalg.lstsq(matrix, data, rcond=None)
        return (matrix @ coefficients - data).ravel()

    low, high = knee_range
    result = least_squares(residual, [0.5, min(max(-0.4, low), high), 0.05],
                           bounds=([-1.0, low, 0.01], [2.0, high, 0.2]), x_scale="jac")
    if not result.success:
        raise FitError(f"drain charge: the fit did not converge ({result.message})")
    alpha, knee, width = (float(value) for value in result.x)
    matrix = design(alpha, knee, width)
    coefficients, *_ = np.linalg.lstsq(matrix, data, rcond=None)
    error = float(np.max(np.abs(matrix @ coefficients - data))) * scale
    at_bias = np.abs(capacitance[np.argmin(np.abs(drain) + np.abs(source)), 0])
    if error > tolerance * at_bias:
        raise FitError(f"drain charge: largest error {error * 1e15:.2f} fF, over {100 * tolerance:g} % "
                       f"of the drain's {at_bias * 1e15:.1f} fF")
    coefficients = coefficients * scale
    return {"alpha": alpha, "knee": knee, "width": width,
            "slopes": [float(value) for value in coefficients[1]],
            "steps": [float(value) for value in coefficients[2]], "error": error}
