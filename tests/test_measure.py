import numpy as np
import pytest

from wiltune import measure
from wiltune.measure import MeasurementError

EDGE_BUTTERWORTH = (10**0.3 - 1) ** (1 / 6)  # -3.000 dB point of 1/sqrt(1 + x^6)


def log_grid(start=10e3, stop=200e6, per_decade=100):
    return np.logspace(np.log10(start), np.log10(stop), int(round(per_decade * np.log10(stop / start))) + 1)


def butterworth3(freq, edge=4e6, gain=1.0):
    s = 1j * freq / edge
    return gain / (1 + 2 * s + 2 * s**2 + s**3)


# FILTER RESPONSE

def test_f3db_third_order():
    freq = log_grid()
    assert measure.f3db(freq, butterworth3(freq)) == pytest.approx(4e6 * EDGE_BUTTERWORTH, rel=1e-4)


def test_f3db_first_order():
    freq = log_grid()
    h = 1 / (1 + 1j * freq / 2e6)
    assert measure.f3db(freq, h) == pytest.approx(2e6 * np.sqrt(10**0.3 - 1), rel=1e-4)


def test_f3db_is_relative_to_lowest_frequency_gain():
    freq = log_grid()
    h = butterworth3(freq, gain=0.5)
    assert measure.f3db(freq, h) == pytest.approx(4e6 * EDGE_BUTTERWORTH, rel=1e-4)
    figures = measure.filter_figures(freq, h, h * 1e-3)
    assert figures.gain_db == pytest.approx(20 * np.log10(0.5), abs=1e-4)


def test_f3db_without_crossing_fails():
    freq = log_grid()
    with pytest.raises(MeasurementError, match="no -3 dB crossing"):
        measure.f3db(freq, 1 / (1 + 1j * 1e6 / freq))
    with pytest.raises(MeasurementError, match="no -3 dB crossing"):
        measure.f3db(freq[freq < 3e6], butterworth3(freq[freq < 3e6]))


def test_ripple_of_monotonic_response():
    freq = log_grid()
    edge = EDGE_BUTTERWORTH / measure.RIPPLE_EDGE_RATIO
    expected = 10 * np.log10(1 + edge**6) - 10 * np.log10(1 + (freq[0] / 4e6) ** 6)
    assert measure.ripple_db(freq, butterworth3(freq)) == pytest.approx(expected, abs=2e-3)


def test_ripple_counts_peak_and_edge():
    freq = log_grid()
    natural = 3e6
    x = freq / natural
    h = 1 / (1 - x**2 + 1j * x)  # Q = 1 peaks 1.249 dB at 0.707 of its natural frequency
    corner = np.sqrt((1 + np.sqrt(4 * 10**0.3 - 3)) / 2)
    edge = corner / measure.RIPPLE_EDGE_RATIO
    peak_db = 20 * np.log10(1 / np.sqrt(1 - 1 / 4))
    edge_db = -10 * np.log10((1 - edge**2) ** 2 + edge**2)
    assert measure.f3db(freq, h) == pytest.approx(natural * corner, rel=1e-4)
    assert measure.ripple_db(freq, h) == pytest.approx(peak_db - edge_db, abs=2e-3)


def test_atten_takes_highest_stopband_gain():
    freq = log_grid()
    notch = 11e6
    h = butterworth3(freq) * (1 - (freq / notch) ** 2)
    dense = np.linspace(12e6, 100e6, 200001)
    worst = np.max(np.abs(butterworth3(dense) * (1 - (dense / notch) ** 2)))
    assert measure.atten_db(freq, h) == pytest.approx(-20 * np.log10(worst), abs=0.02)


def test_atten_of_monotonic_response_is_at_12_mhz():
    freq = log_grid()
    assert measure.atten_db(freq, butterworth3(freq)) == pytest.approx(10 * np.log10(1 + 3**6), abs=1e-3)


def test_atten_needs_whole_stopband():
    freq = log_grid(stop=90e6)
    with pytest.raises(MeasurementError, match="does not cover the stopband"):
        measure.atten_db(freq, butterworth3(freq))


def test_cmrr_at_edge():
    freq = log_grid()
    h_dm = butterworth3(freq)
    pole = 1j * freq / 400e6
    h_cm = h_dm * pole / (1 + pole)
    edge = 4e6 * EDGE_BUTTERWORTH
    expected = 10 * np.log10(1 + (400e6 / edge) ** 2)
    assert measure.filter_figures(freq, h_dm, h_cm).cmrr_db == pytest.approx(expected, abs=1e-3)
    assert measure.cmrr_db(freq, h_cm, h_dm, edge) == pytest.approx(-expected, abs=1e-3)


def test_cmrr_with_zero_common_mode_fails():
    freq = log_grid()
    with pytest.raises(MeasurementError, match="exactly zero"):
        measure.cmrr_db(freq, butterworth3(freq), np.zeros_like(freq), 4e6)


def test_bad_frequency_grids_fail():
    freq = log_grid()
    h = butterworth3(freq)
    with pytest.raises(MeasurementError, match="not strictly increasing"):
        measure.f3db(freq[::-1], h)
    h[5] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        measure.f3db(freq, h)
    with pytest.raises(MeasurementError, match="points against"):
        measure.f3db(freq, h[:-1])


# TWO-TONE SPECTRUM

def two_tone_record(tone_lo, tone_hi, product_lo, product_hi, step=5e-9, length=25e-6):
    time = np.arange(int(round(length / step)) + 1) * step
    v = (tone_lo * np.sin(2 * np.pi * 3.8e6 * time) + tone_hi * np.sin(2 * np.pi * 3.9e6 * time + 1.0)
         + product_lo * np.sin(2 * np.pi * 3.7e6 * time + 0.3) + product_hi * np.cos(2 * np.pi * 4.0e6 * time)
         + 0.2 * np.sin(2 * np.pi * 1e6 * time))

    # A burst in the first 5 us must stay out of the last 20 us window
    v[time < 4e-6] += 0.1 * np.sin(2 * np.pi * 3.7e6 * time[time < 4e-6])
    return time, v


@pytest.mark.parametrize("tones, products", [
    ((0.15, 0.12), (2e-3, 1e-3)),
    ((0.12, 0.15), (1e-3, 2e-3)),
])
def test_im3_takes_larger_product_over_smaller_tone(tones, products):
    time, v = two_tone_record(*tones, *products)
    result = measure.two_tone(time, v)
    assert result.smaller_tone_v == pytest.approx(0.12, rel=1e-6)
    assert result.im3_lo_dbc == pytest.approx(20 * np.log10(products[0] / 0.12), abs=1e-4)
    assert result.im3_hi_dbc == pytest.approx(20 * np.log10(products[1] / 0.12), abs=1e-4)
    assert result.im3_dbc == pytest.approx(20 * np.log10(2e-3 / 0.12), abs=1e-4)


def test_amplitudes_are_peak():
    time = np.arange(4001) * 5e-9
    v = 0.3 * np.sin(2 * np.pi * 1e6 * time) + 0.05 * np.cos(2 * np.pi * 4e6 * time)
    assert measure.amplitudes(time, v, [1e6, 4e6]) == pytest.approx([0.3, 0.05], rel=1e-9)


def test_bin_relative_to_tone():
    time = np.arange(4001) * 5e-9
    v = 1e-3 * np.sin(2 * np.pi * 4e6 * time)
    assert measure.bin_dbc(time, v, 4e6, 0.1) == pytest.approx(-40, abs=1e-6)


def test_non_uniform_time_fails():
    time, v = two_tone_record(0.15, 0.12, 1e-3, 1e-3)
    time[1000] += 1e-9
    with pytest.raises(MeasurementError, match="not uniform"):
        measure.two_tone(time, v)


def test_step_must_divide_window():
    time = np.arange(8001) * 3e-9
    v = np.sin(2 * np.pi * 3.8e6 * time)
    with pytest.raises(MeasurementError, match="does not divide"):
        measure.two_tone(time, v)


def test_short_record_fails():
    time, v = two_tone_record(0.15, 0.12, 1e-3, 1e-3, length=15e-6)
    with pytest.raises(MeasurementError, match="shorter than the 20 us window"):
        measure.two_tone(time, v)


def test_missing_tone_fails():
    time, v = two_tone_record(0.15, 0.0, 1e-3, 1e-3)
    with pytest.raises(MeasurementError, match="tone at 3.9 MHz"):
        measure.two_tone(time, v)


def test_off_bin_tone_fails():
    time = np.arange(4001) * 5e-9
    with pytest.raises(MeasurementError, match="not on a bin"):
        measure.amplitudes(time, np.sin(time), [3.81e6])


def polynomial_two_tone(level, order, coefficient, step=5e-9, length=20e-6):
    time = np.arange(int(round(length / step)) + 1) * step
    x = level * (np.sin(2 * np.pi * 3.8e6 * time) + np.sin(2 * np.pi * 3.9e6 * time))
    return measure.two_tone(time, x + coefficient * x**order)


@pytest.mark.parametrize("order, coefficient, slope", [(3, 0.05, 2.0), (5, 0.5, 4.0)])
def test_im3_slope_follows_the_order(order, coefficient, slope):
    lower = polynomial_two_tone(0.1 * 10**-0.05, order, coefficient)
    upper = polynomial_two_tone(0.1 * 10**0.05, order, coefficient)
    assert measure.im3_slope(lower, upper) == pytest.approx(slope, abs=0.02)


def test_im3_slope_with_swapped_levels_fails():
    lower = polynomial_two_tone(0.1 * 10**-0.05, 3, 0.05)
    upper = polynomial_two_tone(0.1 * 10**0.05, 3, 0.05)
    with pytest.raises(MeasurementError, match="differ by -2 dB, not 2 dB"):
        measure.im3_slope(upper, lower)
    with pytest.raises(MeasurementError, match="differ by 0 dB"):
        measure.im3_slope(lower, lower)


# SETTLING

def jittered_time(stop=200e-6, step=20e-9, seed=3):
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.5, 1.5, int(stop / step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def exponential(time, start, final, tau, delay=0.0, ripple=1e-3):
    elapsed = np.maximum(time - delay, 0)
    return final + (start - final) * np.exp(-elapsed / tau) + ripple * np.sin(2 * np.pi * 2e6 * time)


def settle_time(start, final, tau, period=1e-6, tolerance=2e-3):
    """Trailing one-period average of an exponential meets the tolerance."""
    excess = abs(start - final) * (tau / period) * (np.exp(period / tau) - 1)
    return tau * np.log(excess / tolerance)


def test_moving_average_of_ramp_is_exact():
    time = jittered_time(stop=10e-6)
    stamps, average = measure.moving_average(time, 2.0 * time, 1e-6)
    assert stamps[0] >= 1e-6
    assert average == pytest.approx(2.0 * (stamps - 0.5e-6), abs=1e-12)


@pytest.mark.parametrize("start, tau", [(0.0, 5e-6), (1.8, 5e-6), (0.0, 10e-6)])
def test_settling_from_rail(start, tau):
    time = jittered_time()
    result = measure.settling(time, exponential(time, start, 0.9, tau))
    assert result.settle_time == pytest.approx(settle_time(start, 0.9, tau), abs=0.02e-6)
    assert result.final_v == pytest.approx(0.9, abs=1e-5)
    assert result.ripple_vpp == pytest.approx(2e-3, rel=0.01)
    assert result.reversals == 0


def test_settling_already_settled():
    time = jittered_time()
    result = measure.settling(time, exponential(time, 0.9, 0.9, 5e-6))
    assert result.settle_time == pytest.approx(1e-6, abs=0.03e-6)


def test_settling_too_late_is_undecided():
    time = jittered_time()
    with pytest.raises(MeasurementError, match="undecided"):
        measure.settling(time, exponential(time, 0.0, 0.9, 50e-6))


def test_settling_short_record_fails():
    time = jittered_time(stop=8e-6)
    with pytest.raises(MeasurementError, match="shorter than 11 periods"):
        measure.settling(time, exponential(time, 0.0, 0.9, 1e-6))


def test_reversals_of_zigzag():
    corners_time = np.array([0, 10, 20, 30, 40, 50, 120]) * 1e-6
    corners_v = np.array([0.80, 0.90, 0.85, 0.88, 0.87, 0.873, 0.873])
    time = np.linspace(0, 120e-6, 12001)
    result = measure.settling(time, np.interp(time, corners_time, corners_v))
    assert result.reversals == 3
    assert measure.count_reversals([0.0, 0.1, 0.05, 0.08, 0.07, 0.073]) == 3
    assert measure.count_reversals([0.0, -0.1, -0.05, -0.08]) == 2
    assert measure.count_reversals([0.0, 0.004, 0.0, 0.004]) == 0


def test_repeated_time_stamps_are_merged():
    time = jittered_time()
    v = exponential(time, 0.0, 0.9, 5e-6)
    doubled_time = np.insert(time, 500, time[500])
    doubled_v = np.insert(v, 500, v[500] + 1e-3)
    result = measure.settling(doubled_time, doubled_v)
    assert result.settle_time == pytest.approx(settle_time(0.0, 0.9, 5e-6), abs=0.02e-6)


def test_time_going_backwards_fails():
    time = jittered_time()
    time[100] = time[98]
    with pytest.raises(MeasurementError, match="backwards"):
        measure.settling(time, exponential(time, 0.0, 0.9, 5e-6))


@pytest.mark.parametrize("change, tau", [(20e-3, 5e-6), (-20e-3, 5e-6), (20e-3, 2.5e-6)])
def test_step_tau(change, tau):
    time = jittered_time()
    v = exponential(time, 0.9, 0.9 + change, tau, delay=60e-6)

    # A centred one-period average scales an exponential by sinh(T/2tau)/(T/2tau)
    factor = np.sinh(0.5e-6 / tau) / (0.5e-6 / tau)
    expected = tau * np.log(factor / (1 - 0.632))
    assert measure.step_tau(time, v, 60e-6) == pytest.approx(expected, rel=2e-3)


def test_step_without_change_fails():
    time = jittered_time()
    with pytest.raises(MeasurementError, match="below 1 mV"):
        measure.step_tau(time, exponential(time, 0.9, 0.9005, 5e-6, delay=60e-6), 60e-6)


def test_step_outside_record_fails():
    time = jittered_time()
    with pytest.raises(MeasurementError, match="step at 195 us"):
        measure.step_tau(time, exponential(time, 0.9, 0.92, 5e-6, delay=195e-6), 195e-6)


# INTEGRATORS

def test_ideal_integrator_with_delay():
    freq = log_grid(1e3, 1e9)
    h = 3e6 / (1j * freq) * np.exp(-2j * np.pi * freq * 0.5e-9)
    result = measure.integrator(freq, h)
    assert result.unity_hz == pytest.approx(3e6, rel=1e-4)
    assert result.excess_phase_deg == pytest.approx(360 * 3e6 * 0.5e-9, abs=1e-3)
    assert result.dc_gain_db == pytest.approx(20 * np.log10(3e3), abs=1e-6)

    inverted = measure.integrator(freq, -h)
    assert inverted.excess_phase_deg == pytest.approx(0.54, abs=1e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_lossy_integrator(sign):
    freq = log_grid(100, 1e9)
    gain, pole, parasitic = 200.0, 20e3, 400e6
    h = sign * gain / ((1 + 1j * freq / pole) * (1 + 1j * freq / parasitic))

    # |h| = 1 is a quadratic in f^2
    a, b = 1 / pole**2, 1 / parasitic**2
    unity = np.sqrt((-(a + b) + np.sqrt((a + b) ** 2 - 4 * a * b * (1 - gain**2))) / (2 * a * b))
    expected = np.degrees(np.arctan(unity / parasitic) - np.arctan(pole / unity))
    result = measure.integrator(freq, h)
    assert result.unity_hz == pytest.approx(unity, rel=1e-4)
    assert result.excess_phase_deg == pytest.approx(expected, abs=2e-3)
    assert result.dc_gain_db == pytest.approx(20 * np.log10(gain) - 10 * np.log10(1 + (100 / pole) ** 2), abs=1e-6)


def test_leading_integrator_has_negative_excess_phase():
    freq = log_grid(100, 1e9)
    result = measure.integrator(freq, 60.0 / (1 + 1j * freq * 60 / 4e6))
    assert result.excess_phase_deg == pytest.approx(-np.degrees(np.arctan(1 / np.sqrt(60**2 - 1))), abs=2e-3)


def test_integrator_without_unity_crossing_fails():
    freq = log_grid(1e3, 1e6)
    with pytest.raises(MeasurementError, match="does not fall to unity"):
        measure.integrator(freq, 3e6 / (1j * freq))
    with pytest.raises(MeasurementError, match="not above unity"):
        measure.integrator(freq, 0.5 / (1j * freq / 1e3))


# LOOP GAIN

def test_return_ratio_of_a_loaded_break():
    # A Thevenin driver -A v(y) with impedance zx into a load zy has the return ratio A zy / (zx + zy).
    freq = log_grid(1e3, 1e9, 20)
    s = 2j * np.pi * freq
    gain = 300 / (1 + s / 2e5)
    zx = 5e3 / (1 + s * 5e3 * 1e-12)
    zy = 1 / (s * 2e-12) + 100.0

    # 1 V in series: v(x) = v(y) + 1 = -A v(y) - zx v(y) / zy
    vy = -1 / (1 + gain + zx / zy)
    vx = vy + 1

    # 1 A into y with the probe at 0 V: the probe carries -(1 + A) v / zx from x to y
    v = 1 / (1 / zy + (1 + gain) / zx)
    ip = -(1 + gain) * v / zx
    expected = gain * zy / (zx + zy)
    assert np.allclose(measure.return_ratio(vx, vy, ip), expected, rtol=1e-9)


def two_poles(freq, dc, first, second):
    s = 1j * freq
    return dc / ((1 + s / first) * (1 + s / second))


def test_loop_margins_two_poles():
    freq = log_grid(1e3, 1e9, 200)
    dc, first, second = 1000.0, 10e3, 8e6
    unity = np.sqrt((np.sqrt((first**2 + second**2) ** 2 + 4 * (dc**2 - 1) * first**2 * second**2)
                     - first**2 - second**2) / 2)
    margin = 180 - np.degrees(np.arctan(unity / first) + np.arctan(unity / second))
    result = measure.loop_margins(freq, two_poles(freq, dc, first, second))
    assert result.unity_hz == pytest.approx(unity, rel=1e-3)
    assert result.phase_margin_deg == pytest.approx(margin, abs=0.02)
    assert np.isnan(result.gain_margin_db)


def test_loop_margins_three_equal_poles():
    # the phase reaches -180 degrees at sqrt(3) times the pole, where |T| is dc / 8
    freq = log_grid(1e3, 1e9, 400)
    dc, pole = 4.0, 1e6
    t = dc / (1 + 1j * freq / pole) ** 3
    unity = pole * np.sqrt(dc ** (2 / 3) - 1)
    result = measure.loop_margins(freq, t)
    assert result.unity_hz == pytest.approx(unity, rel=1e-3)
    assert result.phase_margin_deg == pytest.approx(180 - 3 * np.degrees(np.arctan(unity / pole)), abs=0.05)
    assert result.gain_margin_db == pytest.approx(20 * np.log10(8 / dc), abs=0.01)


def test_loop_margins_unstable_loop_is_negative():
    freq = log_grid(1e3, 1e9, 400)
    t = 20.0 / (1 + 1j * freq / 1e6) ** 3
    result = measure.loop_margins(freq, t)
    assert result.phase_margin_deg < 0
    assert result.gain_margin_db == pytest.approx(20 * np.log10(8 / 20), abs=0.01)


def bumped_loop(freq):
    """Falls through unity near 2 MHz, rises above it again and falls near 5.5 MHz."""
    decades = np.log10(freq / 5e6)
    gain_db = 6 - 20 * np.log10(freq / 1e6) + 10 * np.exp(-(decades / 0.1) ** 2)
    phase_deg = -np.degrees(np.arctan(freq / 1e5)) - 30 * np.log10(1 + freq / 1e6)
    return gain_db, phase_deg, 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase_deg))


def test_loop_margins_takes_worst_crossing():
    dense = log_grid(1e3, 1e9, 100000)
    gain_db, phase_deg, _ = bumped_loop(dense)
    crossings = np.nonzero(np.diff(np.sign(gain_db)))[0]
    assert len(crossings) == 3
    last = crossings[-1]
    freq = log_grid(1e3, 1e9, 400)
    result = measure.loop_margins(freq, bumped_loop(freq)[2])
    assert result.unity_hz == pytest.approx(dense[last], rel=1e-3)
    assert result.phase_margin_deg == pytest.approx(180 + phase_deg[last], abs=0.05)


@pytest.mark.parametrize("t, message", [
    (lambda f: -two_poles(f, 1000.0, 10e3, 8e6), "starts at -?17[0-9.]* degrees, so the loop is not negative feedback"),
    (lambda f: two_poles(f, 0.5, 10e3, 8e6), "loop gain at the lowest frequency is -6.0[0-9] dB, not above unity"),
    (lambda f: two_poles(f, 1e6, 1e9, 1e10), "does not fall to unity by 1000 MHz"),
])
def test_loop_margins_failures(t, message):
    freq = log_grid(1e3, 1e9, 40)
    with pytest.raises(MeasurementError, match=message):
        measure.loop_margins(freq, t(freq))


# NOISE

def test_white_noise():
    freq = log_grid(1e3, 1e8, 20)
    density = np.full_like(freq, 10e-9)
    assert measure.integrate_noise(freq, density, 10e3, 4e6) == pytest.approx(10e-9 * np.sqrt(4e6 - 10e3), rel=1e-9)


def test_flicker_noise():
    freq = log_grid(1e3, 1e8, 20)
    density = np.sqrt(1e-12 / freq)
    expected = np.sqrt(1e-12 * np.log(4e6 / 10e3))
    assert measure.integrate_noise(freq, density, 10e3, 4e6) == pytest.approx(expected, rel=1e-9)


def test_input_noise_covers_10_khz_to_4_mhz():
    freq = log_grid(9e3, 5e6, 20)
    density = np.full_like(freq, 10e-9)
    assert measure.input_noise_rms(freq, density) == pytest.approx(10e-9 * np.sqrt(4e6 - 10e3), rel=1e-9)


def test_input_noise_needs_the_whole_band():
    freq = log_grid(10e3, 3.98e6, 20)
    with pytest.raises(MeasurementError, match="outside the sweep"):
        measure.input_noise_rms(freq, np.full_like(freq, 1e-8))


def test_noise_band_outside_sweep_fails():
    freq = log_grid(1e5, 1e8, 20)
    with pytest.raises(MeasurementError, match="outside the sweep"):
        measure.integrate_noise(freq, np.full_like(freq, 1e-8), 10e3, 4e6)
