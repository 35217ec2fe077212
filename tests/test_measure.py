"""Measurement tests."""

import math
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

from smidge import measure, reference, spice

CASES = Path(__file__).parent / "cases"
CENTRE_HZ = math.sqrt(2.16e6 * 4.16e6)
SWEEP = np.logspace(math.log10(0.3e6), math.log10(30e6), 4001)


def chebyshev(centre_hz=CENTRE_HZ, width_hz=2e6, freq=SWEEP):
    b, a = signal.cheby1(2, 1, 1, analog=True)
    b, a = signal.lp2bp(b, a, wo=2 * math.pi * centre_hz, bw=2 * math.pi * width_hz)
    return signal.freqs(b, a, worN=2 * math.pi * np.asarray(freq))[1]


def narrow(freq=SWEEP):
    omega, q = 2 * math.pi * 3e6, 2.85
    b = np.polymul([omega / q, 0], [omega / q, 0])
    a = np.polymul([1, omega / q, omega**2], [1, omega / q, omega**2])
    return signal.freqs(b, a, worN=2 * math.pi * freq)[1]


def chebyshev_edges(centre_hz=CENTRE_HZ, width_hz=2e6):
    # map the prototype's -3 dB frequency through the bandpass transform
    epsilon2 = 10**0.1 - 1
    prototype = math.sqrt((1 + math.sqrt((10**0.3 - 1) / epsilon2)) / 2)
    half = prototype * width_hz / 2
    root = math.sqrt(half**2 + centre_hz**2)
    return root - half, root + half


def variable_steps(duration, seed=1):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(2e-9, 8e-9, int(duration / 2e-9))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= duration]


def tones(t, parts, offset=0.9, drift=0.0):
    y = offset + drift * t
    for amplitude, f, phase in parts:
        y = y + amplitude * np.cos(2 * math.pi * f * t + phase)
    return y


# reference filter

def test_reference_edges_match_chebyshev_formula():
    low, high = measure.band_edges(SWEEP, measure.db(chebyshev()))
    expected_low, expected_high = chebyshev_edges()
    assert low == pytest.approx(expected_low, rel=5e-4)
    assert high == pytest.approx(expected_high, rel=5e-4)


def test_reference_centre_and_width():
    mag_db = measure.db(chebyshev())
    expected_low, expected_high = chebyshev_edges()
    assert measure.centre(SWEEP, mag_db) == pytest.approx(2.9976e6, rel=3e-3)
    assert measure.centre(SWEEP, mag_db) == pytest.approx(CENTRE_HZ, rel=1e-5)
    assert measure.width(SWEEP, mag_db) == pytest.approx(expected_high - expected_low, rel=1e-3)


def test_reference_ripple_is_one_db_with_two_maxima():
    mag_db = measure.db(chebyshev())
    assert measure.ripple(SWEEP, mag_db, CENTRE_HZ) == pytest.approx(1.0, abs=0.02)
    assert measure.passband_maxima(SWEEP, mag_db, CENTRE_HZ) == 2


def test_reference_attenuation_matches_direct_value():
    mag_db = measure.db(chebyshev())
    direct = mag_db.max() - 20 * math.log10(abs(chebyshev(freq=[9e6])[0]))
    assert direct == pytest.approx(23.98, abs=0.01)
    assert measure.attenuation(SWEEP, mag_db) == pytest.approx(direct, abs=0.01)
    low_side = mag_db.max() - 20 * math.log10(abs(chebyshev(freq=[1.5e6])[0]))
    assert measure.attenuation(SWEEP, mag_db, f_hz=1.5e6) == pytest.approx(low_side, abs=0.01)


def test_gain_at_centre_is_the_ripple_valley():
    mag_db = measure.db(chebyshev())
    assert measure.gain_at(SWEEP, mag_db, CENTRE_HZ) == pytest.approx(-1.0, abs=1e-3)


# slipped, swapped and narrow filters

@pytest.mark.parametrize("slip", [1.2, 0.8])
def test_slipped_centre_reads_off_by_its_slip(slip):
    mag_db = measure.db(chebyshev(CENTRE_HZ * slip, 2e6 * slip))
    measured = measure.centre(SWEEP, mag_db)
    assert measured / CENTRE_HZ == pytest.approx(slip, rel=3e-3)
    assert abs(measured / 3e6 - 1) > 0.06


def test_slipped_filter_measured_at_nominal_centre_shows_large_ripple():
    mag_db = measure.db(chebyshev(CENTRE_HZ * 1.2, 2e6 * 1.2))
    measured_centre = measure.centre(SWEEP, mag_db)
    assert measure.ripple(SWEEP, mag_db, measured_centre) == pytest.approx(1.0, abs=0.02)
    assert measure.ripple(SWEEP, mag_db, CENTRE_HZ) > 3


def test_sign_swapped_response_gives_the_same_band():
    assert measure.band_edges(SWEEP, measure.db(-chebyshev())) == pytest.approx(
        measure.band_edges(SWEEP, measure.db(chebyshev())), rel=1e-12)


def narrow_ripple():
    # gain of two equal sections at the passband ends, below their 0 dB peak
    x = 2.85 * (math.sqrt(2.16 / 4.16) - math.sqrt(4.16 / 2.16))
    return 20 * math.log10(1 + x**2)


def test_narrow_filter_reads_large_ripple_and_its_width():
    mag_db = measure.db(narrow())
    expected_width = 3e6 / 2.85 * math.sqrt(10**0.15 - 1)
    assert expected_width == pytest.approx(0.68e6, rel=0.01)
    assert measure.width(SWEEP, mag_db) == pytest.approx(expected_width, rel=2e-3)
    assert measure.centre(SWEEP, mag_db) == pytest.approx(3e6, rel=1e-6)
    assert measure.ripple(SWEEP, mag_db, 3e6) == pytest.approx(narrow_ripple(), abs=0.01)
    assert narrow_ripple() > 10
    assert measure.passband_maxima(SWEEP, mag_db, 3e6) == 1


def test_ripple_between_maxima_of_reference_and_of_a_deeper_valley():
    centre = measure.centre(SWEEP, measure.db(chebyshev()))
    assert measure.ripple_between_maxima(SWEEP, measure.db(chebyshev()), centre) == pytest.approx(
        1.0, abs=0.01)

    # a 2 dB Chebyshev reads 2 dB, so a doubled ripple is caught
    b, a = signal.cheby1(2, 2, 1, analog=True)
    b, a = signal.lp2bp(b, a, wo=2 * math.pi * CENTRE_HZ, bw=2 * math.pi * 2e6)
    deeper = measure.db(signal.freqs(b, a, worN=2 * math.pi * SWEEP)[1])
    assert measure.ripple_between_maxima(SWEEP, deeper, measure.centre(SWEEP, deeper)) == pytest.approx(
        2.0, abs=0.02)


def test_ripple_between_maxima_rejects_a_single_maximum():
    with pytest.raises(ValueError, match="maxima"):
        measure.ripple_between_maxima(SWEEP, measure.db(narrow()), 3e6)


def test_ripple_includes_band_ends_that_fall_between_samples():
    ends = 3e6 * np.array([math.sqrt(2.16 / 4.16), math.sqrt(4.16 / 2.16)])
    freq = SWEEP[np.all(np.abs(SWEEP[:, None] / ends - 1) > 0.02, axis=1)]
    mag_db = measure.db(narrow(freq))
    assert measure.ripple(freq, mag_db, 3e6) == pytest.approx(narrow_ripple(), abs=0.05)


# bad responses

def test_lowpass_has_no_low_edge():
    b, a = signal.butter(2, 2 * math.pi * 1e6, analog=True)
    mag_db = measure.db(signal.freqs(b, a, worN=2 * math.pi * SWEEP)[1])
    with pytest.raises(ValueError, match="low side"):
        measure.band_edges(SWEEP, mag_db)


def test_sweep_that_stops_inside_the_band_has_no_high_edge():
    freq = SWEEP[SWEEP < 4e6]
    with pytest.raises(ValueError, match="high side"):
        measure.centre(freq, measure.db(chebyshev(freq=freq)))


def test_nan_unsorted_and_complex_responses_are_rejected():
    mag_db = measure.db(chebyshev())
    broken = mag_db.copy()
    broken[2000] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        measure.centre(SWEEP, broken)
    with pytest.raises(ValueError, match="increasing"):
        measure.centre(SWEEP[::-1], mag_db[::-1])
    with pytest.raises(ValueError, match="real"):
        measure.centre(SWEEP, chebyshev())
    with pytest.raises(ValueError, match="length"):
        measure.centre(SWEEP, mag_db[:-1])


def test_band_and_points_outside_the_sweep_are_rejected():
    mag_db = measure.db(chebyshev())
    with pytest.raises(ValueError, match="outside the sweep"):
        measure.ripple(SWEEP, mag_db, 25e6)
    with pytest.raises(ValueError, match="outside the sweep"):
        measure.attenuation(SWEEP, mag_db, f_hz=40e6)
    coarse = np.array([1e6, 2e6, 3e6, 4e6, 5e6, 6e6])
    with pytest.raises(ValueError, match="points lie in the passband"):
        measure.ripple(coarse, measure.db(chebyshev(freq=coarse)), CENTRE_HZ)
    with pytest.raises(ValueError, match="zero"):
        measure.db([1.0, 0.0])


# tones

def test_tone_amplitudes_and_phases_on_variable_steps():
    t = variable_steps(25e-6)
    y = tones(t, [(5e-6, 2.8e6, 0.4), (2.5e-6, 3.2e6, -1.1)], drift=2e3)
    phasors = measure.tone_phasors(t, y, [2.8e6, 3.2e6], t_start=10.1e-6)
    np.testing.assert_allclose(np.abs(phasors), [5e-6, 2.5e-6], rtol=2e-3)
    np.testing.assert_allclose(np.angle(phasors), [0.4, -1.1], atol=2e-3)
    np.testing.assert_allclose(
        measure.tone_amplitudes(t, y, [2.8e6, 3.2e6]), [5e-6, 2.5e-6], rtol=2e-3)


def test_sign_swapped_tone_turns_its_phase_by_half_a_cycle():
    t = variable_steps(20e-6)
    upright = measure.tone_phasors(t, tones(t, [(1e-6, 3e6, 0.3)]), [3e6])[0]
    inverted = measure.tone_phasors(t, 2 * 0.9 - tones(t, [(1e-6, 3e6, 0.3)]), [3e6])[0]
    assert abs(inverted) == pytest.approx(abs(upright), rel=1e-6)
    assert inverted / upright == pytest.approx(-1, abs=1e-6)
    assert np.angle(upright) == pytest.approx(0.3, abs=2e-3)


@pytest.mark.parametrize("weak_first", [True, False])
@pytest.mark.parametrize("upper_larger", [False, True])
@pytest.mark.parametrize("weak, strong, small, large", [
    (4e-6, 5e-6, 4e-9, 4e-8),
    # tones 6 dB apart and products 1.1 dB apart, so that either mix-up moves the figure
    (2.5e-6, 5e-6, 2.2e-8, 2.5e-8),
])
def test_im3_takes_the_larger_product_against_the_weaker_tone(
        weak_first, upper_larger, weak, strong, small, large):
    a1, a2 = (weak, strong) if weak_first else (strong, weak)
    lower, upper = (small, large) if upper_larger else (large, small)
    t = variable_steps(25e-6)
    y = tones(t, [(a1, 2.8e6, 0.1), (a2, 3.2e6, 0.7), (lower, 2.4e6, 1.3), (upper, 3.6e6, -0.4)])

    products = measure.im3_products(t, y, 2.8e6, 3.2e6, t_start=5e-6)
    assert products[0] == pytest.approx(20 * math.log10(lower / weak), abs=0.1)
    assert products[1] == pytest.approx(20 * math.log10(upper / weak), abs=0.1)
    assert measure.im3_dbc(t, y, 2.8e6, 3.2e6, t_start=5e-6) == pytest.approx(-40.0, abs=0.1)
    assert measure.im3_dbc(t, y, 2.8e6, 3.2e6, t_start=5e-6) == pytest.approx(
        20 * math.log10(large / weak), abs=0.05)


def two_tone_record():
    t = variable_steps(25e-6)
    y = tones(t, [(5e-6, 2.8e6, 0.1), (4e-6, 3.2e6, 0.7), (4e-8, 2.4e6, 1.3), (4e-9, 3.6e6, -0.4)])
    return t, y


def garbled_text(t, y):
    text = np.array([f"{value:.8e}" for value in y])
    text[500] = text[500].replace("e", "x", 1)
    return t, text


@pytest.mark.parametrize("case, message", [
    ("empty", "at least 4 time points"),
    ("nothing", "1-D"),
    ("unequal_lengths", "one length"),
    ("two_signals", "one length"),
    ("garbled_text", "could not convert"),
    ("nan_signal", "NaN"),
    ("infinite_time", "NaN or infinity"),
    ("unsorted_time", "increasing"),
    ("one_tone", "missing from the record"),
    ("flat", "missing from the record"),
    ("start_past_end", "outside the record"),
])
def test_im3_rejects_missing_and_garbled_records(case, message):
    t, y = two_tone_record()
    t_start = 5e-6
    if case == "empty":
        t, y = np.array([]), np.array([])
    elif case == "nothing":
        y = None
    elif case == "unequal_lengths":
        y = y[:-1]
    elif case == "two_signals":
        y = np.stack([y, y])
    elif case == "garbled_text":
        t, y = garbled_text(t, y)
    elif case == "nan_signal":
        y[700] = np.nan
    elif case == "infinite_time":
        t = t.copy()
        t[-1] = np.inf
    elif case == "unsorted_time":
        t = t.copy()
        t[[100, 101]] = t[[101, 100]]
    elif case == "one_tone":
        y = tones(t, [(5e-6, 2.8e6, 0.1), (4e-8, 2.4e6, 1.3)])
    elif case == "flat":
        y = np.full(t.size, 0.9)
    elif case == "start_past_end":
        t_start = 30e-6
    with pytest.raises(ValueError, match=message):
        measure.im3_dbc(t, y, 2.8e6, 3.2e6, t_start=t_start)


def test_im3_of_the_intact_record_reads_its_products():
    t, y = two_tone_record()
    assert measure.im3_dbc(t, y, 2.8e6, 3.2e6, t_start=5e-6) == pytest.approx(-40.0, abs=0.1)
    assert measure.im3_dbc(t, y, 3.2e6, 2.8e6, t_start=5e-6) == pytest.approx(-40.0, abs=0.1)


def test_short_record_and_bad_tone_inputs_are_rejected():
    t = variable_steps(25e-6)
    y = tones(t, [(5e-6, 2.8e6, 0.0), (5e-6, 3.2e6, 0.0)])
    with pytest.raises(ValueError, match="too short"):
        measure.im3_dbc(t, y, 2.8e6, 3.2e6, t_start=17e-6)
    with pytest.raises(ValueError, match="window"):
        measure.tone_amplitudes(t, y, [3e6], window="kaiser")
    broken = y.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        measure.tone_amplitudes(t, broken, [3e6])
    with pytest.raises(ValueError, match="increasing"):
        measure.tone_amplitudes(t[::-1], y, [3e6])
    with pytest.raises(ValueError, match="repeat"):
        measure.im3_dbc(t, y, 3e6, 3e6)


# noise

def test_white_noise_integrates_to_density_times_root_width():
    freq = np.logspace(6, 7, 301)
    rms = measure.integrated_noise(freq, np.full(freq.size, 10e-12), 2.16e6, 4.16e6)
    assert rms == pytest.approx(10e-12 * math.sqrt(2e6), rel=1e-9)


def test_flicker_noise_integrates_to_log_ratio():
    freq = np.logspace(5, 8, 151)
    density = np.sqrt(1e-18 / freq)
    rms = measure.integrated_noise(freq, density, 2.16e6, 4.16e6)
    assert rms == pytest.approx(math.sqrt(1e-18 * math.log(4.16 / 2.16)), rel=1e-3)


def test_simulated_resistor_noise_matches_kt_over_c_shaping():
    data = spice.read_wrdata(CASES / "wrdata_noise.txt", columns=["onoise_spectrum"])
    freq, density = data[:, 0], data[:, 1]

    # integrate 4kTR / (1 + (f/fc)^2) in closed form
    resistance, capacitance = 1e3, 1e-9
    corner = 1 / (2 * math.pi * resistance * capacitance)
    four_ktr = 4 * 1.380649e-23 * 300.15 * resistance
    expected = math.sqrt(four_ktr * corner * (math.atan(1e6 / corner) - math.atan(1e5 / corner)))
    assert measure.integrated_noise(freq, density, 1e5, 1e6) == pytest.approx(expected, rel=5e-3)


def test_noise_band_outside_sweep_and_negative_density_are_rejected():
    freq = np.logspace(6, 7, 101)
    with pytest.raises(ValueError, match="outside the sweep"):
        measure.integrated_noise(freq, np.ones(freq.size), 0.5e6, 4e6)
    with pytest.raises(ValueError, match="negative"):
        measure.integrated_noise(freq, -np.ones(freq.size), 2e6, 4e6)
    with pytest.raises(ValueError, match="empty"):
        measure.integrated_noise(freq, np.ones(freq.size), 4e6, 2e6)


def test_dynamic_range_of_10_ua_tone():
    noise_rms = 10e-6 / math.sqrt(2) / 1000
    assert measure.dynamic_range_db(10e-6, noise_rms) == pytest.approx(60.0, abs=1e-9)
    assert measure.dynamic_range_db(10e-6, 20e-9) == pytest.approx(50.97, abs=0.01)
    with pytest.raises(ValueError, match="noise rms"):
        measure.dynamic_range_db(10e-6, 0.0)
    with pytest.raises(ValueError, match="signal peak"):
        measure.dynamic_range_db(float("nan"), 1e-9)


# stopband

WIDE_SWEEP = np.logspace(math.log10(0.3e6), math.log10(200e6), 6001)

# the project's stopband rows
STOPBAND_MIN_DB = 36
ATTEN_30MHZ_MIN_DB = 40


def fitted_shape(slip=1.0, freq=WIDE_SWEEP, ripple_db=0.75):
    # the shape that make fit aims at, with every frequency moved by the trim's slip
    return reference.response(freq, reference.CENTRE_HZ * slip, reference.WIDTH_HZ * slip, ripple_db=ripple_db)


# the 0.75 dB fit target, and the 0.9 dB one that it replaced
@pytest.mark.parametrize("ripple_db, slip, at_20mhz", [
    (0.75, 0.974, 38.81), (0.75, 1.0, 38.33), (0.75, 1.034, 37.72),
    (0.9, 0.974, 39.68), (0.9, 1.0, 39.20), (0.9, 1.034, 38.59)])
def test_trimmed_fitted_shape_meets_the_stopband_rows(ripple_db, slip, at_20mhz):
    mag_db = measure.db(fitted_shape(slip, ripple_db=ripple_db))

    # the shape falls all through the window, so its start sets the figure
    assert measure.stopband(WIDE_SWEEP, mag_db) == pytest.approx(at_20mhz, abs=0.01)
    assert measure.stopband(WIDE_SWEEP, mag_db) == pytest.approx(
        measure.attenuation(WIDE_SWEEP, mag_db, 20e6), abs=1e-9)
    assert measure.stopband(WIDE_SWEEP, mag_db) >= STOPBAND_MIN_DB
    assert measure.attenuation(WIDE_SWEEP, mag_db, 30e6) >= ATTEN_30MHZ_MIN_DB


def test_fitted_shape_at_15_mhz_is_why_the_window_starts_at_20_mhz():
    mag_db = measure.db(fitted_shape(ripple_db=0.9))
    assert measure.attenuation(WIDE_SWEEP, mag_db, 15e6) == pytest.approx(33.86, abs=0.01)
    assert measure.stopband(WIDE_SWEEP, mag_db, low_hz=15e6) < STOPBAND_MIN_DB


@pytest.mark.parametrize("slip", [0.974, 1.0, 1.034])
def test_flat_floor_fails_the_stopband_rows(slip):
    # a constant leak 32 dB under the passband peak, as a section output that stops falling
    leaky = fitted_shape(slip) + 10 ** (-32 / 20)
    mag_db = measure.db(leaky)
    assert measure.stopband(WIDE_SWEEP, mag_db) == pytest.approx(32, abs=0.6)
    assert measure.stopband(WIDE_SWEEP, mag_db) < STOPBAND_MIN_DB
    assert measure.attenuation(WIDE_SWEEP, mag_db, 30e6) < ATTEN_30MHZ_MIN_DB


def test_bump_inside_the_window_sets_the_stopband():
    bump = 10 ** (-30 / 20) * np.exp(-np.log(WIDE_SWEEP / 45e6) ** 2 / 0.01)
    mag_db = measure.db(np.abs(fitted_shape()) + bump)
    top = abs(fitted_shape(freq=[45e6])[0]) + 10 ** (-30 / 20)
    assert measure.stopband(WIDE_SWEEP, mag_db) == pytest.approx(-20 * math.log10(top), abs=0.01)
    assert measure.attenuation(WIDE_SWEEP, mag_db, 30e6) > ATTEN_30MHZ_MIN_DB


def test_stopband_takes_window_ends_between_sweep_points():
    # a response rising through the window peaks at its end, between two points
    freq = np.array([1e6, 2e6, 3e6, 10e6, 25e6, 40e6, 60e6, 80e6, 95e6, 130e6])
    mag_db = np.array([-20.0, -3.0, 0.0, -30.0, -60.0, -55.0, -50.0, -45.0, -42.0, -30.0])
    end = np.interp(np.log(100e6), np.log(freq), mag_db)
    assert measure.stopband(freq, mag_db) == pytest.approx(-end, abs=1e-9)


def test_stopband_outside_the_sweep_or_empty_is_rejected():
    mag_db = measure.db(chebyshev())
    with pytest.raises(ValueError, match="outside the sweep"):
        measure.stopband(SWEEP, mag_db)
    with pytest.raises(ValueError, match="empty"):
        measure.stopband(WIDE_SWEEP, measure.db(fitted_shape()), low_hz=50e6, high_hz=20e6)


# worst of two

def test_worst_picks_highest_in_either_order():
    assert measure.worst(-45.0, -38.0) == -38.0
    assert measure.worst(-38.0, -45.0) == -38.0


def test_worst_picks_lowest_when_lower_is_worse():
    assert measure.worst(53.0, 51.5, higher_is_worse=False) == 51.5
    assert measure.worst(51.5, 53.0, higher_is_worse=False) == 51.5


def test_worst_rejects_nan_and_nothing():
    with pytest.raises(ValueError, match="NaN"):
        measure.worst(1.0, float("nan"))
    with pytest.raises(ValueError, match="at least one"):
        measure.worst()
