import math

import numpy as np
import pytest

from wiltune import fit
from wiltune.fit import FitError

PER_DECADE = 100

# Linear interpolation in log f of a term proportional to f is off by at most h^2 / 8
# of its value, with h the natural-log step of the grid.
LOG_STEP = np.log(10) / PER_DECADE
INTERPOLATION = LOG_STEP**2 / 8


def close(value, rel=1e-12):
    # pytest.approx adds a 1e-12 absolute tolerance unless abs is given, which swamps pF, fF and ns values.
    return pytest.approx(value, rel=rel, abs=0)


def log_grid(start=1e3, stop=1e9, per_decade=PER_DECADE):
    return np.logspace(np.log10(start), np.log10(stop), int(round(per_decade * np.log10(stop / start))) + 1)


def odd_curve(x, g1, g3, g5, offset=0.0):
    return offset + g1 * x + g3 * x**3 + g5 * x**5


# STATIC TRANSFER

@pytest.mark.parametrize("points", [41, 40])
@pytest.mark.parametrize("offset", [0.0, 25e-6])
@pytest.mark.parametrize("g5", [0.0, 4e-5])
def test_odd_polynomial_quintic(points, offset, g5):
    x = np.linspace(-0.5, 0.5, points)
    a1, a3, a5 = fit.odd_polynomial(x, odd_curve(x, 200e-6, -300e-6, g5, offset))
    assert a1 == close(200e-6, 1e-9)
    assert a3 == close(-300e-6, 1e-9)
    assert a5 == pytest.approx(g5, rel=1e-8, abs=1e-15)


@pytest.mark.parametrize("points", [41, 40])
@pytest.mark.parametrize("offset", [0.0, 25e-6])
def test_odd_polynomial_cubic(points, offset):
    x = np.linspace(-0.5, 0.5, points)
    assert fit.odd_polynomial(x, odd_curve(x, 200e-6, -300e-6, 0.0, offset), 3) == close((200e-6, -300e-6), 1e-9)


def test_odd_polynomial_first_order():
    x = np.linspace(-0.5, 0.5, 5)
    assert fit.odd_polynomial(x, 25e-6 + 200e-6 * x, 1) == close((200e-6,), 1e-9)


def test_odd_polynomial_takes_descending_sweep():
    x = np.linspace(-0.5, 0.5, 41)
    y = odd_curve(x, 200e-6, -300e-6, 4e-5, 25e-6)
    assert fit.odd_polynomial(x[::-1], y[::-1]) == close(fit.odd_polynomial(x, y))
    assert fit.odd_polynomial(x[::-1], y[::-1], 3) == close(fit.odd_polynomial(x, y, 3))


def test_odd_polynomial_takes_lists():
    x = list(np.linspace(-0.5, 0.5, 11))
    y = [2e-4 * value for value in x]
    assert fit.odd_polynomial(x, y) == pytest.approx((2e-4, 0.0, 0.0), rel=1e-9, abs=1e-15)


@pytest.mark.parametrize("order", [0, 2, 4, -1])
def test_odd_polynomial_even_order_fails(order):
    x = np.linspace(-0.5, 0.5, 41)
    with pytest.raises(FitError, match=f"order {order} is not odd"):
        fit.odd_polynomial(x, 2e-4 * x, order)


@pytest.mark.parametrize("points, order, min_points, message", [
    (6, 3, None, "6 points, at least 7"),
    (8, 5, None, "8 points, at least 9"),
    (11, 5, 12, "11 points, at least 12"),
])
def test_odd_polynomial_too_few_points_fails(points, order, min_points, message):
    x = np.linspace(-0.5, 0.5, points)
    with pytest.raises(FitError, match=message):
        fit.odd_polynomial(x, 2e-4 * x, order, min_points)


SWEEP = np.linspace(-0.5, 0.5, 11)
LINE = 2e-4 * SWEEP


@pytest.mark.parametrize("x, y, message", [
    ([], [], "0 points"),
    (SWEEP, LINE[:-1], "11 abscissae against 10 values"),
    (SWEEP, np.where(SWEEP == SWEEP[3], np.nan, LINE), "not finite"),
    (SWEEP, np.where(SWEEP == SWEEP[3], np.inf, LINE), "not finite"),
    (np.where(SWEEP == SWEEP[3], -np.inf, SWEEP), LINE, "not finite"),
    (SWEEP, ["0"] * 10 + ["high"], "could not convert"),
    (["low"] + ["0"] * 10, LINE, "could not convert"),
    (np.append(SWEEP, SWEEP[5]), np.append(LINE, LINE[5]), "repeated"),
    (np.linspace(0.1, 0.5, 11), LINE, "does not cross zero"),
    (np.linspace(-0.5, 0.0, 11), LINE, "does not cross zero"),
    (np.linspace(-0.5, 0.6, 11), LINE, "not symmetric"),
])
def test_odd_polynomial_bad_input_fails(x, y, message):
    with pytest.raises(FitError, match=message):
        fit.odd_polynomial(x, y)


# ADMITTANCE

def test_admittance_between_grid_points():
    freq = log_grid()
    at = 4e6
    assert not np.any(np.isclose(freq, at, rtol=1e-6))
    conductance, capacitance = fit.admittance(freq, 5e-6 + 2j * np.pi * freq * 150e-15, at)
    assert conductance == close(5e-6)
    assert capacitance == close(150e-15, INTERPOLATION)


def test_admittance_on_a_grid_point_is_exact():
    freq = log_grid()
    at = freq[np.argmin(np.abs(freq - 4e6))]
    assert fit.admittance(freq, 5e-6 + 2j * np.pi * freq * 150e-15, at) == close((5e-6, 150e-15), 1e-9)


def test_admittance_takes_descending_frequency():
    freq = log_grid()
    y = 5e-6 + 2j * np.pi * freq * 150e-15
    assert fit.admittance(freq[::-1], y[::-1], 4e6) == close(fit.admittance(freq, y, 4e6))


def test_admittance_at_the_sweep_ends():
    freq = log_grid(1e3, 1e6)
    y = 5e-6 + 2j * np.pi * freq * 150e-15
    assert fit.admittance(freq, y, 1e3) == close((5e-6, 150e-15), 1e-9)
    assert fit.admittance(freq, y, 1e6) == close((5e-6, 150e-15), 1e-9)


GRID = log_grid(1e3, 1e9, 10)
ADMITTANCE = 5e-6 + 2j * np.pi * GRID * 150e-15


@pytest.mark.parametrize("freq, y, at, message", [
    ([], [], 4e6, "0 points"),
    (GRID[:1], ADMITTANCE[:1], GRID[0], "1 points, at least 2"),
    (GRID, ADMITTANCE[:-1], 4e6, "61 abscissae against 60 values"),
    (GRID, np.where(GRID == GRID[30], np.nan, ADMITTANCE), 4e6, "not finite"),
    (GRID, np.where(GRID == GRID[30], complex(0, np.inf), ADMITTANCE), 4e6, "not finite"),
    (np.where(GRID == GRID[30], np.nan, GRID), ADMITTANCE, 4e6, "not finite"),
    (GRID, ["1e-6"] * 60 + ["open"], 4e6, "malformed string"),
    (["1e3"] * 60 + ["fast"], ADMITTANCE, 4e6, "could not convert"),
    (np.append(GRID, GRID[30]), np.append(ADMITTANCE, ADMITTANCE[30]), 4e6, "repeated"),
    (GRID, ADMITTANCE, 2e9, "outside the sweep"),
    (GRID, ADMITTANCE, 500.0, "outside the sweep"),
    (GRID, ADMITTANCE, 0.0, "outside the sweep"),
    (GRID, ADMITTANCE, -4e6, "outside the sweep"),
    (GRID, ADMITTANCE, np.nan, "outside the sweep"),
    (np.append(0.0, GRID), np.append(5e-6, ADMITTANCE), 4e6, "not positive"),
    (np.append(-1e3, GRID), np.append(5e-6, ADMITTANCE), 4e6, "not positive"),
])
def test_admittance_bad_input_fails(freq, y, at, message):
    with pytest.raises(FitError, match=message):
        fit.admittance(freq, y, at)


# TRANSCONDUCTANCE

@pytest.mark.parametrize("tau", [0.5e-9, -0.5e-9])
def test_transconductance_with_excess_phase(tau):
    freq = log_grid()
    gm, fitted = fit.transconductance(freq, 100e-6 * (1 - 2j * np.pi * freq * tau), 4e6)
    assert gm == close(100e-6)
    assert fitted == close(tau, INTERPOLATION)


@pytest.mark.parametrize("tau", [0.5e-9, -0.5e-9])
def test_transconductance_on_a_grid_point_is_exact(tau):
    freq = log_grid()
    at = freq[np.argmin(np.abs(freq - 4e6))]
    y = 100e-6 * (1 - 2j * np.pi * freq * tau)
    assert fit.transconductance(freq, y, at) == close((100e-6, tau), 1e-9)


def test_transconductance_of_a_true_pole():
    # For gm / (1 + j w tau) the ratio -Im / (w Re) is exactly tau, so only the log-grid
    # interpolation bound applies to tau. gm comes out low by 1 / (1 + (w tau)^2), 6.3e-4
    # at 4 MHz with tau = 1 ns.
    freq = log_grid()
    tau, at = 1e-9, 4e6
    angle = 2 * np.pi * at * tau
    gm, fitted = fit.transconductance(freq, 100e-6 / (1 + 2j * np.pi * freq * tau), at)
    assert fitted == close(tau, INTERPOLATION)
    assert gm == close(100e-6 / (1 + angle**2), 1e-5)
    assert gm == close(100e-6, 1.01 * angle**2)


def test_transconductance_takes_descending_frequency():
    freq = log_grid()
    y = 100e-6 / (1 + 2j * np.pi * freq * 1e-9)
    expected = fit.transconductance(freq, y, 4e6)
    assert fit.transconductance(freq[::-1], y[::-1], 4e6) == close(expected)


TRANSFER = 100e-6 * (1 - 2j * np.pi * GRID * 0.5e-9)


@pytest.mark.parametrize("freq, y, at, message", [
    ([], [], 4e6, "0 points"),
    (GRID[:1], TRANSFER[:1], GRID[0], "1 points, at least 2"),
    (GRID[:-1], TRANSFER, 4e6, "60 abscissae against 61 values"),
    (GRID, np.where(GRID == GRID[30], np.nan, TRANSFER), 4e6, "not finite"),
    (GRID, np.where(GRID == GRID[30], np.inf, TRANSFER), 4e6, "not finite"),
    (GRID, ["1e-4"] * 60 + ["gain"], 4e6, "malformed string"),
    (["1e3"] * 60 + ["fast"], TRANSFER, 4e6, "could not convert"),
    (np.append(GRID, GRID[30]), np.append(TRANSFER, TRANSFER[30]), 4e6, "repeated"),
    (GRID, TRANSFER, 2e9, "outside the sweep"),
    (GRID, TRANSFER, 0.0, "outside the sweep"),
    (GRID, TRANSFER, -4e6, "outside the sweep"),
    (np.append(0.0, GRID), np.append(100e-6, TRANSFER), 4e6, "not positive"),
    (GRID, -TRANSFER, 4e6, "real part -0.0001 S"),
    (GRID, TRANSFER.imag * 1j, 4e6, "real part -?0 S"),
])
def test_transconductance_bad_input_fails(freq, y, at, message):
    with pytest.raises(FitError, match=message):
        fit.transconductance(freq, y, at)


# NOISE

def flicker_density(freq, white=1e-16, flicker=1e-12):
    return np.sqrt(white + flicker / freq)


def test_white_and_flicker_known_answer():
    freq = log_grid(10, 1e7, 20)
    white, flicker = fit.white_and_flicker(freq, flicker_density(freq), (100, 1e6))
    assert white == close(1e-16, 1e-9)
    assert flicker == close(1e-12, 1e-9)


def test_pure_white_has_no_flicker():
    freq = log_grid(10, 1e7, 20)
    white, flicker = fit.white_and_flicker(freq, np.full_like(freq, 10e-9), (100, 1e6))
    assert white == close(1e-16, 1e-9)
    assert flicker == pytest.approx(0.0, abs=1e-9 * white * 100)


def test_negative_flicker_is_held_at_zero():
    freq = log_grid(10, 1e7, 20)
    density = np.sqrt(1e-16 * (1 - 5 / freq))
    white, flicker = fit.white_and_flicker(freq, density, (100, 1e6))
    inside = (freq >= 100) & (freq <= 1e6)
    power = density[inside] ** 2
    assert flicker == 0.0
    assert white == close(np.sum(1 / power) / np.sum(1 / power**2))


def test_white_and_flicker_takes_descending_frequency():
    freq = log_grid(10, 1e7, 20)
    density = flicker_density(freq)
    expected = fit.white_and_flicker(freq, density, (100, 1e6))
    assert fit.white_and_flicker(freq[::-1], density[::-1], (100, 1e6)) == close(expected)


NOISE_GRID = log_grid(10, 1e7, 10)
DENSITY = flicker_density(NOISE_GRID)


@pytest.mark.parametrize("freq, density, band, message", [
    ([], [], (100, 1e6), "0 points"),
    (NOISE_GRID[:2], DENSITY[:2], (1, 1e9), "2 points, at least 3"),
    (NOISE_GRID, DENSITY[1:], (100, 1e6), "61 abscissae against 60 values"),
    (NOISE_GRID, np.where(NOISE_GRID == NOISE_GRID[30], np.nan, DENSITY), (100, 1e6), "not finite"),
    (NOISE_GRID, np.where(NOISE_GRID == NOISE_GRID[30], np.inf, DENSITY), (100, 1e6), "not finite"),
    (NOISE_GRID, ["1e-8"] * 60 + ["quiet"], (100, 1e6), "could not convert"),
    (np.append(NOISE_GRID, NOISE_GRID[30]), np.append(DENSITY, DENSITY[30]), (100, 1e6), "repeated"),
    (NOISE_GRID, np.where(NOISE_GRID == NOISE_GRID[30], -DENSITY, DENSITY), (100, 1e6), "not positive"),
    (NOISE_GRID, np.where(NOISE_GRID == NOISE_GRID[30], 0.0, DENSITY), (100, 1e6), "not positive"),
    (np.append(0.0, NOISE_GRID), np.append(1e-8, DENSITY), (100, 1e6), "not positive"),
    (NOISE_GRID, DENSITY, (100, 150), "fewer than three points"),
    (NOISE_GRID, DENSITY, (1e8, 1e9), "fewer than three points"),
    (NOISE_GRID, DENSITY, (1e6, 100), "fewer than three points"),
])
def test_white_and_flicker_bad_input_fails(freq, density, band, message):
    with pytest.raises(FitError, match=message):
        fit.white_and_flicker(freq, density, band)


# LEVEL SEARCH

def rising(crossing, slope=2.0):
    """IM3 in dBc rising slope dB per dB of level, at -40 dBc at the crossing level."""
    return lambda level: -40 + slope * 20 * math.log10(level / crossing)


@pytest.mark.parametrize("start", [0.01, 0.025, 0.2, 0.5])
def test_level_search_finds_the_crossing_from_either_side(start):
    level, runs, bounded = fit.level_search(rising(0.1), start, 1.0, -40.0)
    assert not bounded
    assert level == pytest.approx(0.1, rel=2e-3, abs=0)
    assert runs <= 40 + 8 + 1


def test_level_search_takes_the_lowest_of_two_crossings():
    def notch(level):
        return max(rising(0.1, 3)(level), -60) if level < 0.2 else rising(0.3)(level)
    level, _, _ = fit.level_search(notch, 0.025, 1.0, -40.0)
    assert level == pytest.approx(0.1, rel=2e-3, abs=0)


def test_level_search_stops_at_the_limit_as_a_bound():
    level, _, bounded = fit.level_search(rising(1.0), 0.025, 0.2, -40.0)
    assert bounded
    assert level <= 0.2


def test_level_search_fails_when_every_level_is_above_target():
    with pytest.raises(FitError, match="at or above"):
        fit.level_search(lambda level: -10.0, 0.025, 1.0, -40.0)

