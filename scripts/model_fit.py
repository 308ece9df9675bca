#!/usr/bin/env python3
# azuref model parameter fits

import numpy as np
from scipy.optimize import least_squares

from measure import MeasureError, trim_figures, window_mean, check_transient, NOMINAL_CODE, TRIM_CODES


class FitError(Exception):
    pass


def as_points(x, y, name, count=2):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise FitError(f"{name}: {x.size} sweep points against {y.size} currents")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise FitError(f"{name}: points hold NaN or infinity")
    if np.unique(x).size < count:
        raise FitError(f"{name}: {np.unique(x).size} distinct points, at least {count} are needed")
    if np.any(y <= 0):
        raise FitError(f"{name}: a current is not positive ({y.min():g} A)")
    return x, y


# Temperature

def temperature_curve(temps, inom, tc1, tc2, tnom):
    dt = np.asarray(temps, dtype=float) - tnom
    return inom * (1.0 + tc1 * dt + tc2 * dt * dt)


def fit_temperature(temps, currents, tnom):
    temps, currents = as_points(temps, currents, "temperature fit", count=3)

    # Start from a polynomial, then refine in the model's own form
    dt = temps - tnom
    c2, c1, c0 = np.polyfit(dt, currents, 2)
    start = np.array([c0, c1 / c0, c2 / c0])

    # Fit relative errors, so that nA currents and 1/K^2 terms weigh alike
    def residual(values):
        return temperature_curve(temps, *values, tnom) / currents - 1.0

    result = least_squares(residual, start, x_scale="jac", xtol=1e-14, ftol=1e-14,
                           max_nfev=200)
    if not result.success:
        raise FitError(f"temperature fit did not converge: {result.message}")
    inom, tc1, tc2 = (float(value) for value in result.x)
    if inom <= 0:
        raise FitError(f"temperature fit gives a nominal current of {inom:g} A")
    return {"inom": inom, "tc1": tc1, "tc2": tc2}


# Supply

def fit_line(supplies, currents, vnom):
    supplies, currents = as_points(supplies, currents, "line fit")
    slope, offset = np.polyfit(supplies, currents, 1)
    at_nominal = offset + slope * vnom
    if at_nominal <= 0:
        raise FitError(f"line fit gives {at_nominal:g} A at {vnom:g} V")
    return {"kline": float(slope / at_nominal)}


# Trim

def fit_trim(codes, currents):
    try:
        trim_figures(codes, [currents])
    except MeasureError as error:
        raise FitError(f"trim fit: {error}") from None
    codes = np.rint(np.asarray(codes, dtype=float)).astype(int)
    currents = np.asarray(currents, dtype=float)
    if np.any(currents <= 0):
        raise FitError(f"trim fit: a current is not positive ({currents.min():g} A)")
    nominal = currents[codes == NOMINAL_CODE][0]
    return {f"gain{code}": float(currents[codes == code][0] / nominal) for code in TRIM_CODES}


# Ripple

def mean_square_mv2(t, vdd, window):
    t, vdd = check_transient(t, vdd, "vdd")
    mean = window_mean(t, vdd, *window)
    deviation = (vdd - mean) * 1e3
    return window_mean(t, deviation * deviation, *window)


def signed_shift(t, current, quiet, ripple):
    quiet_mean = window_mean(t, current, *quiet)
    if quiet_mean <= 0:
        raise FitError(f"ripple fit: quiet mean current is {quiet_mean:g} A")
    return (window_mean(t, current, *ripple) - quiet_mean) / quiet_mean


def fit_ripple(t, vdd, currents, quiet, ripple):
    try:
        power = mean_square_mv2(t, vdd, ripple) - mean_square_mv2(t, vdd, quiet)
        shifts = [signed_shift(t, current, quiet, ripple) for current in currents]
    except MeasureError as error:
        raise FitError(f"ripple fit: {error}") from None
    if not power > 0:
        raise FitError(f"ripple fit: the rippled window holds no more supply ripple than the quiet one ({power:g} mV^2)")
    return {"kripple": float(np.mean(shifts) / power)}, power


# Supply current

def fit_supply_current(temps, own_currents, tnom, supplies, line_currents, vnom):
    temps, own_currents = as_points(temps, own_currents, "supply current over temperature")
    slope, offset = np.polyfit(temps - tnom, own_currents, 1)
    if offset <= 0:
        raise FitError(f"supply current fit gives {offset:g} A at {tnom:g} C")
    line = fit_line(supplies, line_currents, vnom)["kline"]
    return {"iddq": float(offset), "iddq_tc": float(slope / offset), "iddq_line": float(line)}
