"""Fits the complex-envelope model to the level table of a power sweep."""

import math

import numpy as np
from scipy.optimize import least_squares

from envelope import ModeModel, drive, saleh

COLUMNS = ("pavail_dbm", "pout_dbm", "gain_db", "de_pct", "drain_mw", "phase_deg", "ipa_ma")
MIN_LEVELS = 8


class SweepError(Exception):
    pass


def read_levels(path, sweep=1, minimum=MIN_LEVELS):
    """Reads one sweep of a level table that benches/measure/sweep.tcl wrote,
    as a dictionary of arrays sorted by available power."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise SweepError(f"cannot read sweep {path}: {error.strerror}") from None
    if not lines:
        raise SweepError(f"sweep {path} is empty")

    header = lines[0]
    missing = [name for name in ("sweep",) + COLUMNS if name not in header]
    if missing:
        raise SweepError(f"sweep {path} has no column {', '.join(missing)} (header: {' '.join(header)})")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise SweepError(f"sweep {path} line {number}: {len(fields)} fields where the header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SweepError(f"sweep {path} line {number}: not a number in '{' '.join(fields)}'") from None
        if not all(math.isfinite(value) for value in values):
            raise SweepError(f"sweep {path} line {number}: a value is not finite")
        rows.append(values)

    table = np.array([row for row in rows if row[header.index("sweep")] == sweep])
    if len(table) < minimum:
        raise SweepError(f"sweep {path} has {len(table)} levels of sweep {sweep}, where at least {minimum} are needed")
    table = table[np.argsort(table[:, header.index("pavail_dbm")])]
    levels = {name: table[:, header.index(name)] for name in COLUMNS}
    if np.any(np.diff(levels["pavail_dbm"]) <= 0):
        raise SweepError(f"sweep {path} repeats an available power")
    if np.any(levels["ipa_ma"] <= 0):
        raise SweepError(f"sweep {path} has a level with no drain current")
    return levels


# AM-AM

def _amplitude_residuals(parameters, x, gain_db):
    gain, expansion, y_sat, smoothness = parameters
    model = ModeModel("fit", gain, expansion, y_sat, smoothness)
    return 20.0 * np.log10(model.amplitude(x) / x) - gain_db


def fit_amplitude(levels):
    """Returns (gain, expansion, y_sat, smoothness) fitted to the gain in dB."""
    x = drive(levels["pavail_dbm"])
    gain_db = levels["gain_db"]
    gain_0 = 10.0 ** (gain_db[0] / 20.0)
    y_top = 10.0 ** (levels["pout_dbm"].max() / 20.0)

    best = None
    for smoothness in (1.0, 2.0, 4.0):
        for expansion in (0.0, 0.1):
            start = (gain_0, expansion / max(x[-1] ** 2, 1e-9), 1.2 * y_top, smoothness)
            result = least_squares(
                _amplitude_residuals, start, args=(x, gain_db),
                bounds=((1e-3 * gain_0, -1.0 / (3.0 * x[-1] ** 2), 0.1 * y_top, 0.3),
                        (1e3 * gain_0, 10.0, 10.0 * y_top, 30.0)),
                x_scale="jac", max_nfev=2000)
            if best is None or result.cost < best.cost:
                best = result
    return tuple(float(value) for value in best.x), float(np.sqrt(np.mean(best.fun**2)))


# AM-PM

def _phase_residuals(parameters, x2, phase):
    phase_0, alpha_1, beta_1, alpha_2, beta_2 = parameters
    return phase_0 + saleh(x2, alpha_1, beta_1) + saleh(x2, alpha_2, beta_2) - phase


def fit_phase(levels):
    """Returns (phase_0, alpha_1, beta_1, alpha_2, beta_2), degrees against x^2,
    fitted to the unwrapped phase."""
    phase = np.degrees(np.unwrap(np.radians(levels["phase_deg"])))
    x2 = drive(levels["pavail_dbm"]) ** 2
    swing = max(np.ptp(phase), 1e-3)
    best = None
    for corner in np.geomspace(x2[0], x2[-1], 5)[1:-1]:
        for sign in (1.0, -1.0):
            start = (phase[0], sign * swing / corner, 1.0 / corner, -sign * swing / x2[-1], 1.0 / x2[-1])
            result = least_squares(_phase_residuals, start, args=(x2, phase),
                                   bounds=((-np.inf, -np.inf, 0.0, -np.inf, 0.0), np.inf),
                                   x_scale="jac", max_nfev=4000)
            if best is None or result.cost < best.cost:
                best = result
    return tuple(float(value) for value in best.x), float(np.sqrt(np.mean(best.fun**2)))


# drain current

def fit_current(levels, model, degree=4):
    """Fits the drain current against the model's output amplitude, in
    relative error so that the low drive counts as much as the high."""
    y = model.amplitude(drive(levels["pavail_dbm"]))
    coefficients = np.polyfit(y, levels["ipa_ma"], degree, w=1.0 / levels["ipa_ma"])[::-1]
    residual = np.polyval(coefficients[::-1], y) - levels["ipa_ma"]
    return [float(value) for value in coefficients], float(np.sqrt(np.mean(residual**2)))


def fit_mode(name, levels):
    """Fits one mode. Returns the model and the rms residuals of its three parts."""
    amplitude, gain_rms = fit_amplitude(levels)
    phase, phase_rms = fit_phase(levels)
    model = ModeModel(name, *amplitude, *phase, supply_v=float(np.median(levels["drain_mw"] / levels["ipa_ma"])),
                      drive_min_dbm=float(levels["pavail_dbm"][0]),
                      drive_max_dbm=float(levels["pavail_dbm"][-1]))
    model.current, current_rms = fit_current(levels, model)
    return model, {"gain_db": gain_rms, "phase_deg": phase_rms, "current_ma": current_rms}


def worst_error(errors):
    """Returns (mode, |error|) of the larger magnitude in a dict mode -> error."""
    if not errors:
        raise ValueError("no mode to compare")
    name = max(errors, key=lambda mode: abs(errors[mode]))
    return name, abs(errors[name])
