from dataclasses import dataclass

import numpy as np

RIPPLE_EDGE_RATIO = 1.2621  # elliptic prototype, -3 dB edge over ripple edge
STOPBAND = (12e6, 100e6)
TONES = (3.8e6, 3.9e6)
IM3_WINDOW = 20e-6
IM3_TONE_STEP_DB = 2.0
NOISE_BAND = (10e3, 4e6)
REFERENCE_PERIOD = 1e-6


class MeasurementError(Exception):
    pass


# GRID CHECKS

def _as_grid(scale, name, min_points=2):
    scale = np.asarray(scale, dtype=float)
    if scale.ndim != 1 or len(scale) < min_points:
        raise MeasurementError(f"{name} has {scale.size} points, at least {min_points} are needed")
    if not np.all(np.isfinite(scale)):
        raise MeasurementError(f"{name} contains a value that is not finite")
    if np.any(np.diff(scale) <= 0):
        raise MeasurementError(f"{name} is not strictly increasing")
    return scale


def _as_values(values, grid, name, kind=float):
    values = np.asarray(values, dtype=kind)
    if values.shape != grid.shape:
        raise MeasurementError(f"{name} has {values.size} points against {grid.size} on its scale")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{name} contains a value that is not finite")
    return values


def _frequency_response(freq, h, name="response"):
    freq = _as_grid(freq, "frequency grid")
    if freq[0] <= 0:
        raise MeasurementError("frequency grid starts at or below 0 Hz")
    return freq, _as_values(h, freq, name, complex)


def _interp_log(freq, values, at):
    return float(np.interp(np.log(at), np.log(freq), values))


def _band_values(freq, values, f_low, f_high):
    inside = (freq > f_low) & (freq < f_high)
    edges = [_interp_log(freq, values, f) for f in (f_low, f_high)]
    return np.concatenate(([edges[0]], values[inside], [edges[1]]))


# FILTER RESPONSE

def gain_db(h):
    magnitude = np.abs(np.asarray(h))
    if np.any(magnitude == 0):
        raise MeasurementError("gain is exactly zero at some frequency")
    return 20 * np.log10(magnitude)


def falling_crossing(freq, gain, level):
    """First frequency, going up, where gain falls to level (interpolated in log f)."""
    below = np.nonzero(gain <= level)[0]
    if len(below) == 0 or below[0] == 0:
        return None
    i = below[0]
    x0, x1 = np.log(freq[i - 1]), np.log(freq[i])
    fraction = (gain[i - 1] - level) / (gain[i - 1] - gain[i])
    return float(np.exp(x0 + fraction * (x1 - x0)))


def f3db(freq, h):
    freq, h = _frequency_response(freq, h)
    gain = gain_db(h)
    edge = falling_crossing(freq, gain, gain[0] - 3.0)
    if edge is None:
        raise MeasurementError(
            f"no -3 dB crossing between {freq[0] / 1e6:g} and {freq[-1] / 1e6:g} MHz")
    return edge


def ripple_db(freq, h, edge=None):
    freq, h = _frequency_response(freq, h)
    if edge is None:
        edge = f3db(freq, h)
    ripple_edge = edge / RIPPLE_EDGE_RATIO
    if ripple_edge <= freq[0]:
        raise MeasurementError(f"ripple edge {ripple_edge / 1e6:g} MHz is below the lowest frequency")
    gain = gain_db(h)
    band = _band_values(freq, gain, freq[0], ripple_edge)
    return float(band.max() - band.min())


def atten_db(freq, h, band=STOPBAND):
    freq, h = _frequency_response(freq, h)
    f_low, f_high = band
    if freq[0] > f_low or freq[-1] < f_high:
        raise MeasurementError(
            f"sweep {freq[0] / 1e6:g} to {freq[-1] / 1e6:g} MHz does not cover the stopband "
            f"{f_low / 1e6:g} to {f_high / 1e6:g} MHz")
    gain = gain_db(h)
    return float(gain[0] - _band_values(freq, gain, f_low, f_high).max())


def cmrr_db(freq, h_dm, h_cm, at):
    freq, h_dm = _frequency_response(freq, h_dm, "differential response")
    h_cm = _as_values(h_cm, freq, "common-mode response", complex)
    if not freq[0] <= at <= freq[-1]:
        raise MeasurementError(f"{at / 1e6:g} MHz is outside the sweep")
    if np.any(h_cm == 0):
        raise MeasurementError("common-mode response is exactly zero at some frequency")
    return _interp_log(freq, gain_db(h_dm), at) - _interp_log(freq, gain_db(h_cm), at)


@dataclass
class FilterFigures:
    f3db_hz: float
    gain_db: float
    ripple_db: float
    atten_db: float
    cmrr_db: float


def filter_figures(freq, h_dm, h_cm):
    edge = f3db(freq, h_dm)
    return FilterFigures(
        f3db_hz=edge,
        gain_db=float(gain_db(np.asarray(h_dm)[:1])[0]),
        ripple_db=ripple_db(freq, h_dm, edge),
        atten_db=atten_db(freq, h_dm),
        cmrr_db=cmrr_db(freq, h_dm, h_cm, edge),
    )


# TWO-TONE SPECTRUM

def uniform_step(time, tolerance=1e-6):
    time = _as_grid(time, "time grid", min_points=3)
    step = (time[-1] - time[0]) / (len(time) - 1)
    ideal = time[0] + step * np.arange(len(time))

    # Compare with an ideal grid rather than step by step, because wrdata prints nine
    # digits and that rounding alone moves a 5 ns step by about 1e-5 of itself.
    deviation = np.max(np.abs(time - ideal)) / (time[-1] - time[0])
    if deviation > tolerance:
        raise MeasurementError(
            f"time grid is not uniform (off by {deviation:.1e} of the record, limit {tolerance:g})")
    return step


def amplitudes(time, v, freqs, window=IM3_WINDOW):
    """Peak amplitudes at freqs from a rectangular-window FFT of the last window of the record."""
    step = uniform_step(time)
    v = _as_values(v, np.asarray(time, dtype=float), "signal")
    count = window / step
    samples = int(round(count))
    if abs(count - samples) > 1e-6 * count:
        raise MeasurementError(f"time step {step:.4g} s does not divide the {window * 1e6:g} us window")
    if samples > len(v):
        raise MeasurementError(
            f"record of {(time[-1] - time[0]) * 1e6:g} us is shorter than the {window * 1e6:g} us window")
    spectrum = np.fft.rfft(v[-samples:])

    result = []
    for f in np.atleast_1d(freqs):
        exact = f * window
        index = int(round(exact))
        if abs(exact - index) > 1e-6 or not 0 < index < samples / 2:
            raise MeasurementError(f"{f / 1e6:g} MHz is not on a bin of the {window * 1e6:g} us window")
        result.append(2 * abs(spectrum[index]) / samples)
    return np.array(result)


@dataclass
class TwoTone:
    tones_v: tuple
    products_v: tuple
    smaller_tone_v: float
    im3_lo_dbc: float
    im3_hi_dbc: float
    im3_dbc: float


def two_tone(time, v, tones=TONES, window=IM3_WINDOW, min_tone=1e-3):
    low, high = sorted(tones)
    products = (2 * low - high, 2 * high - low)
    levels = amplitudes(time, v, [low, high, *products], window)
    tone_levels, product_levels = levels[:2], levels[2:]

    for f, level in zip((low, high), tone_levels):
        if level < min_tone:
            raise MeasurementError(
                f"tone at {f / 1e6:g} MHz is {level * 1e3:.3g} mV, below {min_tone * 1e3:g} mV")
    for f, level in zip(products, product_levels):
        if level == 0:
            raise MeasurementError(f"product bin at {f / 1e6:g} MHz is exactly zero")

    smaller = float(tone_levels.min())
    lower, upper = (float(20 * np.log10(level / smaller)) for level in product_levels)
    return TwoTone(
        tones_v=tuple(float(x) for x in tone_levels),
        products_v=tuple(float(x) for x in product_levels),
        smaller_tone_v=smaller,
        im3_lo_dbc=lower,
        im3_hi_dbc=upper,
        im3_dbc=max(lower, upper),
    )


def im3_slope(lower, upper, step_db=IM3_TONE_STEP_DB, tolerance_db=0.5):
    """Rise of IM3 in dBc per dB of tone, from two-tone results at two tone levels."""
    step = 20 * np.log10(upper.smaller_tone_v / lower.smaller_tone_v)
    if abs(step - step_db) > tolerance_db:
        raise MeasurementError(f"tones differ by {step:.3g} dB, not {step_db:g} dB")
    return (upper.im3_dbc - lower.im3_dbc) / step


def bin_dbc(time, v, freq, reference_v, window=IM3_WINDOW):
    level = amplitudes(time, v, [freq], window)[0]
    if level == 0:
        raise MeasurementError(f"bin at {freq / 1e6:g} MHz is exactly zero")
    return float(20 * np.log10(level / reference_v))


# SETTLING

def _settle_record(time, v, min_points=3):
    time = np.asarray(time, dtype=float)
    v = np.asarray(v, dtype=float)
    if time.ndim != 1 or v.shape != time.shape:
        raise MeasurementError("time and signal differ in length")
    if len(time) < min_points:
        raise MeasurementError(f"record has {len(time)} points, at least {min_points} are needed")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(v))):
        raise MeasurementError("record contains a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time goes backwards")

    # Keep the last of repeated time stamps, because ngspice can step more finely near
    # a breakpoint than the nine digits that wrdata prints.
    keep = np.append(np.diff(time) > 0, True)
    return _as_grid(time[keep], "time grid", min_points), v[keep]


def _integral_to(time, v, cumulative, points):
    j = np.clip(np.searchsorted(time, points, side="right") - 1, 0, len(time) - 2)
    h = time[j + 1] - time[j]
    s = (points - time[j]) / h
    return cumulative[j] + h * s * v[j] + h * s * s * (v[j + 1] - v[j]) / 2


def moving_average(time, v, period=REFERENCE_PERIOD):
    """One-period trailing average, exact for the piecewise-linear signal, stamped at the window end."""
    time, v = _settle_record(time, v)
    if time[-1] - time[0] < period:
        raise MeasurementError(f"record is shorter than one {period * 1e6:g} us period")
    cumulative = np.concatenate(([0.0], np.cumsum(np.diff(time) * (v[1:] + v[:-1]) / 2)))
    ends = time >= time[0] + period * (1 - 1e-9)
    starts = np.maximum(time[ends] - period, time[0])
    average = (cumulative[ends] - _integral_to(time, v, cumulative, starts)) / period
    return time[ends], average


def count_reversals(values, threshold=5e-3):
    """Direction changes of more than threshold, counted against the running extreme."""
    values = np.asarray(values, dtype=float)
    if len(values) == 0:
        return 0
    direction, start, extreme, count = 0, values[0], values[0], 0
    for x in values[1:]:
        if direction == 0:
            if abs(x - start) > threshold:
                direction, extreme = np.sign(x - start), x
        elif direction * (x - extreme) > 0:
            extreme = x
        elif direction * (extreme - x) > threshold:
            direction, extreme, count = -direction, x, count + 1
    return count


@dataclass
class Settling:
    settle_time: float
    final_v: float
    ripple_vpp: float
    reversals: int


def settling(time, v, period=REFERENCE_PERIOD, tolerance=2e-3, guard_periods=10,
             reversal_threshold=5e-3):
    time, v = _settle_record(time, v)
    if time[-1] - time[0] < (guard_periods + 1) * period:
        raise MeasurementError(
            f"record of {(time[-1] - time[0]) * 1e6:g} us is shorter than {guard_periods + 1} periods")
    stamps, average = moving_average(time, v, period)
    final = average[-1]

    outside = np.nonzero(np.abs(average - final) > tolerance)[0]
    if len(outside) == 0:
        settle_time = stamps[0]
    else:
        i = outside[-1]
        error = np.abs(average[i:i + 2] - final)
        fraction = (error[0] - tolerance) / (error[0] - error[1])
        settle_time = stamps[i] + fraction * (stamps[i + 1] - stamps[i])
    latest = time[-1] - guard_periods * period
    if settle_time > latest:
        raise MeasurementError(
            f"undecided: settles at {settle_time * 1e6:.4g} us, after {latest * 1e6:.4g} us "
            f"({guard_periods} periods before the record end)")

    tail = v[time >= time[-1] - 2 * period]
    return Settling(
        settle_time=float(settle_time),
        final_v=float(final),
        ripple_vpp=float(tail.max() - tail.min()),
        reversals=count_reversals(average[stamps < settle_time], reversal_threshold),
    )


def step_tau(time, v, step_time, period=REFERENCE_PERIOD, fraction=0.632, guard_periods=10,
             min_change=1e-3):
    time, v = _settle_record(time, v)
    if not time[0] + period <= step_time <= time[-1] - (guard_periods + 1) * period:
        raise MeasurementError(
            f"step at {step_time * 1e6:g} us leaves less than one period before it or "
            f"{guard_periods + 1} after it in the record")
    stamps, average = moving_average(time, v, period)

    # Stamp each average at the middle of its period, because a trailing average lags by
    # half a period, which is 10% of a 5 us tau.
    stamps = stamps - period / 2
    before = float(np.interp(step_time - period / 2, stamps, average))
    change = average[-1] - before
    if abs(change) < min_change:
        raise MeasurementError(
            f"change of {change * 1e3:.3g} mV after the step is below {min_change * 1e3:g} mV")

    progress = (average - before) / change
    after = np.nonzero((stamps > step_time) & (progress >= fraction))[0]
    if len(after) == 0:
        raise MeasurementError(f"never covers {fraction:.1%} of its change after the step")
    i = after[0]
    if i == 0 or stamps[i] > time[-1] - guard_periods * period:
        raise MeasurementError(f"undecided: reaches {fraction:.1%} too close to an end of the record")
    crossing = stamps[i - 1] + (fraction - progress[i - 1]) / (progress[i] - progress[i - 1]) * (
        stamps[i] - stamps[i - 1])
    return float(crossing - step_time)


# INTEGRATORS

@dataclass
class IntegratorFigures:
    unity_hz: float
    excess_phase_deg: float
    dc_gain_db: float


def integrator(freq, h):
    freq, h = _frequency_response(freq, h, "integrator response")
    gain = gain_db(h)
    if gain[0] <= 0:
        raise MeasurementError(f"gain at the lowest frequency is {gain[0]:.3g} dB, not above unity")
    unity = falling_crossing(freq, gain, 0.0)
    if unity is None:
        raise MeasurementError(f"gain does not fall to unity by {freq[-1] / 1e6:g} MHz")

    if h[0].imag == 0:
        raise MeasurementError("low-frequency phase is exactly 0 or 180 degrees, sign undecided")
    ideal = -90.0 if h[0].imag < 0 else 90.0
    phase = np.degrees(np.unwrap(np.angle(h)))
    deviation = (_interp_log(freq, phase, unity) - ideal + 180.0) % 360.0 - 180.0
    return IntegratorFigures(unity_hz=unity, excess_phase_deg=float(-deviation), dc_gain_db=float(gain[0]))


# LOOP GAIN

def return_ratio(vx, vy, ip):
    """Loop gain at a break from a voltage and a current injection (Middlebrook, as combined by Tian).

    The probe source runs from x, the driving side, to y. vx and vy are the node
    voltages with 1 V injected in series, ip the probe's current (x to y) with
    1 A injected into y. A negative feedback loop has a positive loop gain at DC.
    """
    vx, vy, ip = (np.asarray(values, dtype=complex) for values in (vx, vy, ip))
    if np.any(vy == 0) or np.any(ip == -1):
        raise MeasurementError("an injection left the node it drives unmoved")
    tv = -vx / vy
    ti = -ip / (ip + 1)
    return (tv * ti - 1) / (tv + ti + 2)


@dataclass
class LoopMargins:
    phase_margin_deg: float
    unity_hz: float
    gain_margin_db: float  # nan where the phase never reaches -180 degrees in the sweep


def loop_margins(freq, t):
    """Least phase margin over every unity crossing of a loop gain, and its gain margin."""
    freq, t = _frequency_response(freq, t, "loop gain")
    gain = gain_db(t)
    if gain[0] <= 0:
        raise MeasurementError(f"loop gain at the lowest frequency is {gain[0]:.3g} dB, not above unity")
    start = np.degrees(np.angle(t[0]))
    if abs(start) >= 90:
        raise MeasurementError(f"loop gain starts at {start:.1f} degrees, so the loop is not negative feedback")
    phase = np.degrees(np.unwrap(np.angle(t)))
    phase -= 360 * np.round(phase[0] / 360)

    crossings = np.nonzero(np.diff(np.sign(gain)) != 0)[0]
    if len(crossings) == 0:
        raise MeasurementError(f"loop gain does not fall to unity by {freq[-1] / 1e6:g} MHz")
    margins = []
    for i in crossings:
        fraction = gain[i] / (gain[i] - gain[i + 1])
        at = float(np.exp(np.log(freq[i]) + fraction * np.log(freq[i + 1] / freq[i])))
        margin = 180 + phase[i] + fraction * (phase[i + 1] - phase[i])
        margins.append((margin if margin <= 180 else 360 - margin, at))
    margin, unity = min(margins)

    # gain margin at each crossing of -180 degrees or an odd multiple of it
    turns = (phase + 180) / 360
    below = []
    for i in np.nonzero(np.floor(turns[1:]) != np.floor(turns[:-1]))[0]:
        level = max(np.floor(turns[i]), np.floor(turns[i + 1]))
        fraction = (level - turns[i]) / (turns[i + 1] - turns[i])
        below.append(-(gain[i] + fraction * (gain[i + 1] - gain[i])))
    return LoopMargins(phase_margin_deg=float(margin), unity_hz=unity,
                       gain_margin_db=float(min(below)) if below else float("nan"))


# NOISE

def integrate_noise(freq, density, f_low, f_high):
    """RMS of a density (per root hertz) from f_low to f_high, power law between points."""
    freq = _as_grid(freq, "frequency grid")
    density = _as_values(density, freq, "noise density")
    if np.any(density < 0):
        raise MeasurementError("noise density is negative")
    if not freq[0] <= f_low < f_high <= freq[-1]:
        raise MeasurementError(
            f"band {f_low:g} to {f_high:g} Hz is outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")

    power = density**2
    inside = (freq > f_low) & (freq < f_high)
    grid = np.concatenate(([f_low], freq[inside], [f_high]))
    log_power = np.log(np.maximum(power, np.finfo(float).tiny))
    band = np.exp(np.interp(np.log(grid), np.log(freq), log_power))
    band[1:-1] = power[inside]

    ratio = grid[1:] / grid[:-1]
    with np.errstate(divide="ignore", invalid="ignore"):
        slope = np.log(band[1:] / band[:-1]) / np.log(ratio)
        power_law = band[:-1] * grid[:-1] * (ratio ** (slope + 1) - 1) / (slope + 1)
    flicker = band[:-1] * grid[:-1] * np.log(ratio)
    trapezoid = (band[1:] + band[:-1]) / 2 * np.diff(grid)
    segments = np.where(np.abs(slope + 1) < 1e-9, flicker, power_law)
    segments = np.where((band[1:] > 0) & (band[:-1] > 0), segments, trapezoid)
    return float(np.sqrt(np.sum(segments)))


def input_noise_rms(freq, density, band=NOISE_BAND):
    """RMS input noise over the band from an input-referred density in V per root hertz."""
    return integrate_noise(freq, density, *band)


# NOISE SHARES

NOISE_GROUPS = (
    ("a1", "xa_"),
    ("triode", "xt_"),
    ("load", "xp_"),
    ("cascode", "xmc"),
    ("tail", "xm_tail"),
)


def noise_group(path):
    """Device group of one noise source, from the instance names on its path."""
    parts = path.lower().split(".")
    if any(part.startswith("xcmfb") for part in parts):
        return "cmfb"
    for group, prefix in NOISE_GROUPS:
        if any(part.startswith(prefix) for part in parts):
            return group
    return "other"


def noise_shares(sources, total_v):
    """Shares in percent of the output noise power by device group.

    sources maps each source's path to its integrated rms output noise. Their
    powers must add up to total_v squared, which catches a source that was
    read twice or missed.
    """
    if not sources:
        raise MeasurementError("no noise sources")
    if not np.isfinite(total_v) or total_v <= 0:
        raise MeasurementError(f"total output noise {total_v!r} is not a positive number")
    power = {}
    for path, value in sources.items():
        if not np.isfinite(value) or value < 0:
            raise MeasurementError(f"noise of {path} is {value!r}")
        group = noise_group(path)
        power[group] = power.get(group, 0.0) + value * value
    summed = sum(power.values())
    if abs(np.sqrt(summed) / total_v - 1) > 0.01:
        raise MeasurementError(
            f"sources add up to {np.sqrt(summed):.4g} V, not the total {total_v:.4g} V")
    return {group: 100 * value / summed for group, value in sorted(power.items())}

