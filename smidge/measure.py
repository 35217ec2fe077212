"""Filter measurements."""

import math

import numpy as np
from scipy import integrate, interpolate, signal

from smidge.reference import CENTRE_HZ, EDGE_HIGH_HZ, EDGE_LOW_HZ

PASSBAND_LOW = EDGE_LOW_HZ / CENTRE_HZ
PASSBAND_HIGH = EDGE_HIGH_HZ / CENTRE_HZ
MIN_BAND_POINTS = 5

# Main-lobe half-width of each window, in bins of 1/record length. A tone
# closer than this to another tone (or to DC) leaks into its estimate.
MAIN_LOBE_BINS = {"blackmanharris": 4, "hann": 2, "boxcar": 1}

# Samples per period of the highest tone on the uniform grid
GRID_POINTS_PER_PERIOD = 20

# The stopband window starts at 20 MHz, because the fitted shape itself is
# only 33 to 34 dB down at 15 MHz
STOPBAND_LOW_HZ = 20e6
STOPBAND_HIGH_HZ = 100e6

# A tone this far under the other one, or under the record's swing, is taken as
# missing from a two-tone record
MISSING_TONE_DB = 40


def _response(freq, values, name="mag_db"):
    freq = np.asarray(freq, dtype=float)
    if np.iscomplexobj(values):
        raise ValueError(f"{name} must be real; convert a complex response with db()")
    values = np.asarray(values, dtype=float)
    if freq.ndim != 1 or values.shape != freq.shape:
        raise ValueError(
            f"frequency and {name} must be 1-D and of one length, "
            f"got shapes {freq.shape} and {values.shape}")
    if freq.size < 3:
        raise ValueError(f"need at least 3 frequency points, got {freq.size}")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(values))):
        raise ValueError(f"frequency or {name} holds NaN or infinity")
    if freq[0] <= 0:
        raise ValueError(f"frequency must be positive, starts at {freq[0]:g} Hz")
    if np.any(np.diff(freq) <= 0):
        raise ValueError("frequency must be strictly increasing")
    return freq, values


def _record(t, y):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or y.shape != t.shape:
        raise ValueError(
            f"time and signal must be 1-D and of one length, got shapes {t.shape} and {y.shape}")
    if t.size < 4:
        raise ValueError(f"need at least 4 time points, got {t.size}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise ValueError("time or signal holds NaN or infinity")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must be strictly increasing")
    return t, y


def _inside(freq, f_hz, what):
    if not freq[0] <= f_hz <= freq[-1]:
        raise ValueError(
            f"{what} {f_hz:.6g} Hz lies outside the sweep {freq[0]:.6g} to {freq[-1]:.6g} Hz")


def _log_interp(freq, values, f_hz):
    return np.interp(np.log(f_hz), np.log(freq), values)


def db(values):
    """20 log10 of the magnitude of a response."""
    magnitude = np.abs(np.asarray(values))
    if not np.all(np.isfinite(magnitude)):
        raise ValueError("response holds NaN or infinity")
    if np.any(magnitude == 0):
        raise ValueError("response is exactly zero at some point, so it has no dB value")
    return 20 * np.log10(magnitude)


def gain_at(freq, mag_db, f_hz):
    """Gain in dB at f_hz, interpolated on log frequency."""
    freq, mag_db = _response(freq, mag_db)
    _inside(freq, f_hz, "frequency")
    return float(_log_interp(freq, mag_db, f_hz))


def band_edges(freq, mag_db, drop_db=3.0):
    """Frequencies (f_low, f_high) where the response falls drop_db below its peak.

    Each edge is the crossing nearest the peak on its side, interpolated on log
    frequency, so a valley shallower than drop_db is passed over.
    """
    freq, mag_db = _response(freq, mag_db)
    if not drop_db > 0:
        raise ValueError(f"drop_db must be positive, got {drop_db}")
    peak = int(np.argmax(mag_db))
    level = mag_db[peak] - drop_db
    below = np.flatnonzero(mag_db < level)
    lower = below[below < peak]
    upper = below[below > peak]
    for side, found in (("low", lower), ("high", upper)):
        if found.size == 0:
            raise ValueError(
                f"response never falls {drop_db:g} dB below its peak "
                f"({mag_db[peak]:.3f} dB at {freq[peak]:.6g} Hz) on the {side} side of the sweep")

    def crossing(inner, outer):
        fraction = (level - mag_db[inner]) / (mag_db[outer] - mag_db[inner])
        log_f = np.log(freq[inner]) + fraction * (np.log(freq[outer]) - np.log(freq[inner]))
        return float(np.exp(log_f))

    return crossing(lower[-1] + 1, lower[-1]), crossing(upper[0] - 1, upper[0])


def centre(freq, mag_db):
    """Centre frequency as the geometric mean of the -3 dB edges."""
    low, high = band_edges(freq, mag_db)
    return math.sqrt(low * high)


def width(freq, mag_db):
    """Distance between the -3 dB edges."""
    low, high = band_edges(freq, mag_db)
    return high - low


def _band(freq, low, high, what):
    """Mask of the sweep points strictly inside low to high, which must hold enough of them."""
    _inside(freq, low, f"{what} start")
    _inside(freq, high, f"{what} end")
    inside = (freq > low) & (freq < high)
    if np.count_nonzero(inside) < MIN_BAND_POINTS:
        raise ValueError(
            f"only {np.count_nonzero(inside)} points lie in the {what} {low:.6g} to "
            f"{high:.6g} Hz, need at least {MIN_BAND_POINTS}")
    return inside


def _closed_band(freq, mag_db, low, high, what):
    """Gain at the sweep points inside low to high, closed by the interpolated values at both ends."""
    inside = _band(freq, low, high, what)
    ends = _log_interp(freq, mag_db, np.array([low, high]))
    return np.concatenate(([ends[0]], mag_db[inside], [ends[1]]))


def _passband(freq, mag_db, centre_hz):
    freq, mag_db = _response(freq, mag_db)
    if not (math.isfinite(centre_hz) and centre_hz > 0):
        raise ValueError(f"centre must be a positive frequency, got {centre_hz}")
    return _closed_band(freq, mag_db, PASSBAND_LOW * centre_hz, PASSBAND_HIGH * centre_hz, "passband")


def ripple(freq, mag_db, centre_hz):
    """Peak-to-valley gain in dB over the passband scaled to centre_hz."""
    band = _passband(freq, mag_db, centre_hz)
    return float(band.max() - band.min())


def passband_maxima(freq, mag_db, centre_hz, prominence_db=0.01):
    """Number of local maxima inside the passband scaled to centre_hz."""
    band = _passband(freq, mag_db, centre_hz)
    peaks, _ = signal.find_peaks(band, prominence=prominence_db)
    return int(peaks.size)


def ripple_between_maxima(freq, mag_db, centre_hz, prominence_db=0.01):
    """Peak-to-valley gain in dB between the outer two maxima of the passband scaled to centre_hz.

    A response with fewer than two maxima there is not a fourth-order Chebyshev
    passband (both sections tuned together, say), so it raises ValueError.
    """
    freq, mag_db = _response(freq, mag_db)
    band = _passband(freq, mag_db, centre_hz)
    peaks, _ = signal.find_peaks(band, prominence=prominence_db)
    if peaks.size < 2:
        raise ValueError(f"the passband holds {peaks.size} maxima, two are expected")
    between = band[peaks[0]:peaks[-1] + 1]
    return float(between.max() - between.min())


def attenuation(freq, mag_db, f_hz=9e6):
    """Peak gain minus the gain at f_hz, in dB."""
    freq, mag_db = _response(freq, mag_db)
    return float(mag_db.max() - gain_at(freq, mag_db, f_hz))


def stopband(freq, mag_db, low_hz=STOPBAND_LOW_HZ, high_hz=STOPBAND_HIGH_HZ):
    """Least attenuation below the peak from low_hz to high_hz, in dB."""
    freq, mag_db = _response(freq, mag_db)
    if not low_hz < high_hz:
        raise ValueError(f"stopband {low_hz:g} to {high_hz:g} Hz is empty")
    band = _closed_band(freq, mag_db, low_hz, high_hz, "stopband")
    return float(mag_db.max() - band.max())


def tone_phasors(t, y, freqs_hz, window="blackmanharris", t_start=None):
    """Complex amplitude of each tone, as A exp(j phi) for A cos(2 pi f t + phi).

    The transient is first interpolated onto a uniform grid by a cubic spline,
    because ngspice steps are uneven. Keep the simulator's maximum step under
    about a twentieth of the highest tone's period. The record from t_start to
    the end must last at least MAIN_LOBE_BINS[window] / spacing, where spacing is
    the smallest distance between two tones or from a tone to DC (10 us for
    blackmanharris with tones and products 0.4 MHz apart). The phase refers to
    t = 0 of the simulation.
    """
    t, y = _record(t, y)
    freqs = np.atleast_1d(np.asarray(freqs_hz, dtype=float))
    if window not in MAIN_LOBE_BINS:
        raise ValueError(f"window must be one of {sorted(MAIN_LOBE_BINS)}, got {window!r}")
    if freqs.ndim != 1 or freqs.size == 0 or not np.all(np.isfinite(freqs)) or np.any(freqs <= 0):
        raise ValueError(f"tone frequencies must be positive and finite, got {freqs_hz}")

    # cut the record at t_start
    start = t[0] if t_start is None else float(t_start)
    if not t[0] <= start < t[-1]:
        raise ValueError(f"t_start {start:g} s lies outside the record {t[0]:g} to {t[-1]:g} s")
    duration = t[-1] - start
    spacing = np.diff(np.concatenate(([0.0], np.unique(freqs))))
    if np.unique(freqs).size != freqs.size:
        raise ValueError(f"tone frequencies repeat: {freqs_hz}")
    needed = MAIN_LOBE_BINS[window] / spacing.min()
    if duration < needed:
        raise ValueError(
            f"record of {duration:.4g} s is too short to separate tones "
            f"{spacing.min():.4g} Hz apart with {window}, need at least {needed:.4g} s")

    # resample onto a uniform grid
    kept = np.count_nonzero(t >= start)
    points = max(kept, math.ceil(GRID_POINTS_PER_PERIOD * freqs.max() * duration))
    grid = np.linspace(start, t[-1], points)
    uniform = interpolate.CubicSpline(t, y)(grid)
    rate = (points - 1) / duration

    # remove offset and drift, then window
    weights = signal.get_window(window, points)
    windowed = signal.detrend(uniform, type="linear") * weights

    phasors = np.empty(freqs.size, dtype=complex)
    for index, f in enumerate(freqs):
        spectrum = signal.czt(windowed, m=1, w=1, a=np.exp(2j * np.pi * f / rate))[0]
        phasors[index] = 2 * spectrum / weights.sum() * np.exp(-2j * np.pi * f * start)
    return phasors


def tone_amplitudes(t, y, freqs_hz, window="blackmanharris", t_start=None):
    """Peak amplitude of each tone; see tone_phasors for the record needed."""
    return np.abs(tone_phasors(t, y, freqs_hz, window=window, t_start=t_start))


def im3_products(t, y, f1, f2, window="blackmanharris", t_start=None):
    """Products at 2 f1 - f2 and 2 f2 - f1 in dBc of the weaker fundamental."""
    low, high = sorted((float(f1), float(f2)))
    if 2 * low - high <= 0:
        raise ValueError(f"tones {f1:g} and {f2:g} Hz put 2 f1 - f2 at or below DC")
    tones = [f1, f2, 2 * f1 - f2, 2 * f2 - f1]
    a1, a2, lower, upper = tone_amplitudes(t, y, tones, window=window, t_start=t_start)

    # each tone must stand near the other and near the record's own swing
    t, y = _record(t, y)
    kept = y if t_start is None else y[t >= t_start]
    swing = float(np.ptp(kept)) / 2
    weaker, stronger = sorted((a1, a2))
    floor = 10 ** (-MISSING_TONE_DB / 20)
    if not (swing > 0 and stronger > floor * swing and weaker > floor * stronger):
        raise ValueError(
            f"a tone is missing from the record: tones of {a1:.4g} and {a2:.4g} peak "
            f"in a swing of {swing:.4g}, more than {MISSING_TONE_DB} dB apart")
    with np.errstate(divide="ignore"):
        return float(20 * np.log10(lower / weaker)), float(20 * np.log10(upper / weaker))


def im3_dbc(t, y, f1, f2, window="blackmanharris", t_start=None):
    """The higher of the two third-order products, in dBc of the weaker fundamental."""
    return worst(*im3_products(t, y, f1, f2, window=window, t_start=t_start))


def integrated_noise(freq, density, f_low, f_high):
    """Rms over f_low to f_high of a density in units per root hertz."""
    freq, density = _response(freq, density, name="density")
    if np.any(density < 0):
        raise ValueError("noise density must not be negative")
    if not f_low < f_high:
        raise ValueError(f"band {f_low:g} to {f_high:g} Hz is empty")
    inside = _band(freq, f_low, f_high, "noise band")

    # integrate the power density with interpolated band ends
    power = density**2
    ends = _log_interp(freq, power, np.array([f_low, f_high]))
    band_freq = np.concatenate(([f_low], freq[inside], [f_high]))
    band_power = np.concatenate(([ends[0]], power[inside], [ends[1]]))
    return float(math.sqrt(integrate.trapezoid(band_power, band_freq)))


def dynamic_range_db(signal_peak, noise_rms):
    """Rms of a sine of peak signal_peak over noise_rms, in dB."""
    if not (math.isfinite(signal_peak) and signal_peak > 0):
        raise ValueError(f"signal peak must be positive, got {signal_peak}")
    if not (math.isfinite(noise_rms) and noise_rms > 0):
        raise ValueError(f"noise rms must be positive, got {noise_rms}")
    return 20 * math.log10(signal_peak / math.sqrt(2) / noise_rms)


def worst(*values, higher_is_worse=True):
    """The worst of several figures: the highest, or the lowest when higher_is_worse is False."""
    if not values:
        raise ValueError("worst() needs at least one value")
    numbers = [float(value) for value in values]
    if any(math.isnan(number) for number in numbers):
        raise ValueError(f"worst() got NaN among {values}")
    return max(numbers) if higher_is_worse else min(numbers)
