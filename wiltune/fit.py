import numpy as np


class FitError(Exception):
    pass


# INPUT CHECKS

def _pairs(x, y, name, min_points, kind=float):
    try:
        x = np.asarray(x, dtype=float)
        y = np.asarray(y, dtype=kind)
    except (TypeError, ValueError) as error:
        raise FitError(f"{name}: {error}")
    if x.ndim != 1 or y.shape != x.shape:
        raise FitError(f"{name}: {x.size} abscissae against {y.size} values")
    if x.size < min_points:
        raise FitError(f"{name}: {x.size} points, at least {min_points} needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise FitError(f"{name}: a value is not finite")
    order = np.argsort(x, kind="stable")
    x, y = x[order], y[order]
    if np.any(np.diff(x) <= 0):
        raise FitError(f"{name}: an abscissa is repeated")
    return x, y


def _at(freq, values, at, name):
    if not freq[0] <= at <= freq[-1]:
        raise FitError(f"{name}: {at:g} Hz is outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    log_f = np.log(freq)
    return np.interp(np.log(at), log_f, values.real) + 1j * np.interp(np.log(at), log_f, values.imag)


# STATIC TRANSFER

def odd_polynomial(x, y, order=5, min_points=None):
    """Coefficients a1, a3, ... up to a_order of y = a1 x + a3 x^3 + ..., least squares over a
    symmetric sweep, after the value at zero is taken off."""
    if order < 1 or order % 2 == 0:
        raise FitError(f"odd polynomial: order {order} is not odd")
    terms = (order + 1) // 2
    x, y = _pairs(x, y, "odd polynomial", min_points or 2 * terms + 3)
    if x[0] >= 0 or x[-1] <= 0:
        raise FitError("odd polynomial: the sweep does not cross zero")
    if abs(x[0] + x[-1]) > 1e-6 * (x[-1] - x[0]):
        raise FitError(f"odd polynomial: sweep {x[0]:g} to {x[-1]:g} is not symmetric")
    offset = np.interp(0.0, x, y)
    basis = np.column_stack([x ** (2 * k + 1) for k in range(terms)])
    coefficients, *_ = np.linalg.lstsq(basis, y - offset, rcond=None)
    return tuple(float(c) for c in coefficients)


# SMALL-SIGNAL

def admittance(freq, y, at):
    """Conductance and capacitance of an admittance sweep at one frequency."""
    freq, y = _pairs(freq, y, "admittance", 2, complex)
    if freq[0] <= 0:
        raise FitError("admittance: a frequency is not positive")
    value = _at(freq, y, at, "admittance")
    return float(value.real), float(value.imag / (2 * np.pi * at))


def transconductance(freq, y, at):
    """gm and excess-phase time tau of y = gm (1 - j w tau), matched at one frequency.

    A positive tau is a phase lag and a negative one a lead."""
    freq, y = _pairs(freq, y, "transconductance", 2, complex)
    if freq[0] <= 0:
        raise FitError("transconductance: a frequency is not positive")
    value = _at(freq, y, at, "transconductance")
    if value.real <= 0:
        raise FitError(f"transconductance: real part {value.real:g} S at {at:g} Hz is not positive")
    return float(value.real), float(-value.imag / (2 * np.pi * at * value.real))


# NOISE

def white_and_flicker(freq, density, band):
    """White level and flicker coefficient of a density squared, density^2 = white + flicker / f.

    The fit weights every point by its own level over the band (f_low, f_high), so
    that the flicker end and the white end count alike. A negative flicker
    coefficient is held at zero."""
    freq, density = _pairs(freq, density, "noise", 3)
    if freq[0] <= 0 or np.any(density <= 0):
        raise FitError("noise: a frequency or a density is not positive")
    inside = (freq >= band[0]) & (freq <= band[1])
    if np.count_nonzero(inside) < 3:
        raise FitError(f"noise: fewer than three points from {band[0]:g} to {band[1]:g} Hz")
    f, power = freq[inside], density[inside] ** 2
    basis = np.column_stack((np.ones_like(f), 1 / f)) / power[:, None]
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(f), rcond=None)
    if flicker < 0:
        white, flicker = float(np.sum(1 / power) / np.sum(1 / power**2)), 0.0
    if white <= 0:
        raise FitError(f"noise: white level {white:g} V^2/Hz is not positive")
    return float(white), float(flicker)


# LEVEL SEARCH

def level_search(im3_at, start, limit, target, step_db=1.0, steps=40, bisections=8):
    """Lowest tone level at which im3_at(level) reaches target, to within the last bisection.

    The level steps up by step_db from start, or down when start is already at or
    above the target, then the last step is bisected. Going up, the search stops
    at limit, and the level returned is then a lower bound. Returns the level,
    the number of runs and whether the level is only a bound."""
    factor = 10 ** (step_db / 20)
    runs = 1
    if im3_at(start) >= target:
        above, below = start, None
        for _ in range(steps):
            runs += 1
            level = above / factor
            if im3_at(level) < target:
                below = level
                break
            above = level
        if below is None:
            raise FitError(f"level search: IM3 is at or above {target:g} dBc down to {4 * above * 1e3:.3g} mVpp")
    else:
        below, above = start, None
        level = start * factor
        while level <= limit and runs < steps:
            runs += 1
            if im3_at(level) >= target:
                above = level
                break
            below = level
            level *= factor
        if above is None:
            return below, runs, True
    for _ in range(bisections):
        runs += 1
        middle = np.sqrt(below * above)
        if im3_at(middle) >= target:
            above = middle
        else:
            below = middle
    return float(np.sqrt(below * above)), runs, False
