"""Fits and sequences for the real-number model: integrator transfer functions and input noise."""

import math

import numpy as np
from scipy import optimize

from model_blocks import ModelError

# Frequencies in Hz. A zero reached through 1/z may sit in either half plane; 1/z = 0 is none.
# INT1's stacks bend its response above about 3 MHz in a way that two poles and two zeros can't
# follow, and past that the fit loses accuracy below the clock, so the fit stops there.
FIT_BAND_HZ = (0.1, 3e6)
FIT_CHECK_HZ = 2e6          # fit errors are reported up to here, past the clock
NONE_HZ = 1e15
FOLD_SPAN = 10              # a period average folds the spectrum down from up to this many fs


# TWO POLES, TWO ZEROS

def response(frequency_hz, gain, p1_hz, p2_hz, z1_hz, z2_hz):
    """H(jw) = gain (1 + jf/z1)(1 + jf/z2) / ((1 + jf/p1)(1 + jf/p2))."""
    jf = 1j * np.asarray(frequency_hz, dtype=float)
    return gain * (1 + jf / z1_hz) * (1 + jf / z2_hz) / ((1 + jf / p1_hz) * (1 + jf / p2_hz))


def fit_integrator(frequency_hz, h, name):
    """Two poles and two zeros fitted to a block's .ac current gain, DC gain included."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    h = np.asarray(h, dtype=complex)
    if frequency_hz.ndim != 1 or frequency_hz.size != h.size or frequency_hz.size < 20:
        raise ModelError(f"{name}: too few .ac points to fit")
    if not np.all(np.diff(frequency_hz) > 0):
        raise ModelError(f"{name}: .ac frequencies are not increasing")
    if frequency_hz[0] > 1.0:
        raise ModelError(f"{name}: .ac starts at {frequency_hz[0]:.3g} Hz, above the pole's decade")
    dc = h[0]
    if not (abs(dc.imag) < 0.05 * abs(dc.real) and dc.real > 0):
        raise ModelError(f"{name}: .ac gain at {frequency_hz[0]:.3g} Hz is {dc:.4g}, not a "
                         f"positive real gain, so the block's sign or operating point is wrong")

    keep = (frequency_hz >= FIT_BAND_HZ[0]) & (frequency_hz <= FIT_BAND_HZ[1])
    f = frequency_hz[keep]
    data = h[keep]
    log_data = np.log(data)
    phase_data = np.unwrap(np.angle(data))

    # Starts: the -3 dB point, with a second pole and a zero tried over the band, since a
    # pole-zero doublet (INT2 has one near 200 kHz) is a separate minimum of the fit.
    magnitude = np.abs(data)
    below = np.nonzero(magnitude < abs(dc) / math.sqrt(2))[0]
    p1_guess = f[below[0]] if below.size else f[-1]

    def unpack(x):
        logs = np.clip(x[:3], -60, 60)
        return (math.exp(logs[0]), math.exp(logs[1]), math.exp(logs[2]), x[3] * 1e-7, x[4] * 1e-7)

    def residual(x):
        gain, p1, p2, inverse_z1, inverse_z2 = unpack(x)
        jf = 1j * f
        model = gain * (1 + jf * inverse_z1) * (1 + jf * inverse_z2) / ((1 + jf / p1) * (1 + jf / p2))
        return np.concatenate([np.log(np.abs(model)) - log_data.real,
                               np.unwrap(np.angle(model)) - phase_data])

    best = None
    for p2_guess in (1e4, 1e5, 1e6, 1e7):
        for z_guess in (1e4, 1e5, 1e6, 1e7, None):
            for sign in (1, -1):
                inverse = 0.0 if z_guess is None else sign * 1e7 / z_guess
                start = np.array([math.log(abs(dc)), math.log(p1_guess), math.log(p2_guess),
                                  inverse, 0.0])
                result = optimize.least_squares(residual, start, method="trf", max_nfev=5000,
                                                xtol=1e-12, ftol=1e-12, gtol=1e-12)
                if best is None or result.cost < best.cost:
                    best = result
    if best is None or not np.isfinite(best.cost):
        raise ModelError(f"{name}: fit did not converge")
    gain, p1, p2, inverse_z1, inverse_z2 = unpack(best.x)
    if p1 > p2:
        p1, p2 = p2, p1
    z1 = 1 / inverse_z1 if abs(inverse_z1) > 1 / NONE_HZ else NONE_HZ
    z2 = 1 / inverse_z2 if abs(inverse_z2) > 1 / NONE_HZ else NONE_HZ

    check = f <= FIT_CHECK_HZ
    fitted = response(f[check], gain, p1, p2, z1, z2)
    magnitude_error_db = float(np.max(np.abs(20 * np.log10(np.abs(fitted) / magnitude[check]))))
    phase_error_deg = float(np.max(np.abs(np.degrees(
        np.unwrap(np.angle(fitted)) - phase_data[check]))))
    return {"gain": gain, "p1_hz": p1, "p2_hz": p2, "z1_hz": z1, "z2_hz": z2,
            "fit_error_db": magnitude_error_db, "fit_error_deg": phase_error_deg}


# INPUT NOISE SEQUENCE

def noise_sequence(frequency_hz, density_a, points, fs_hz, seed, period_average=False):
    """Seeded noise of `points` samples at fs_hz whose one-sided spectrum follows density_a.

    density_a is the noise current (A/rtHz) at frequency_hz, from .noise; it is interpolated
    log-log, and carried below its first point on the slope of its first decade, so flicker
    keeps its slope at the record's lowest bins. With period_average, each sample is the mean of
    the current over its period, as a DAC level that holds for a period sees it: the spectrum
    folds down from every multiple of fs, weighted by sinc^2, up to its last point.
    """
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    density_a = np.asarray(density_a, dtype=float)
    if frequency_hz.size < 2 or frequency_hz.size != density_a.size:
        raise ModelError("noise spectrum has too few points")
    if not (np.all(frequency_hz > 0) and np.all(np.diff(frequency_hz) > 0)):
        raise ModelError("noise frequencies are not positive and increasing")
    if not (np.all(np.isfinite(density_a)) and np.all(density_a > 0)):
        raise ModelError("noise density is not positive and finite")
    if frequency_hz[-1] < fs_hz / 2:
        raise ModelError(f"noise spectrum ends at {frequency_hz[-1]:.3g} Hz, below fs / 2")
    if period_average and frequency_hz[-1] < FOLD_SPAN * fs_hz:
        raise ModelError(f"noise spectrum ends at {frequency_hz[-1]:.3g} Hz, below the "
                         f"{FOLD_SPAN} fs that a period average folds down")
    if points < 2 or points % 2:
        raise ModelError("the noise record needs an even number of points")

    bins = np.fft.rfftfreq(points, 1 / fs_hz)[1:]
    log_f = np.log(frequency_hz)
    log_density = np.log(density_a)
    decade = np.searchsorted(frequency_hz, 10 * frequency_hz[0])
    decade = min(max(decade, 1), frequency_hz.size - 1)
    slope = (log_density[decade] - log_density[0]) / (log_f[decade] - log_f[0])

    def psd_at(frequency):
        log_frequency = np.log(frequency)
        log_value = np.interp(log_frequency, log_f, log_density)
        low = log_frequency < log_f[0]
        log_value[low] = log_density[0] + slope * (log_frequency[low] - log_f[0])
        return np.exp(2 * log_value)                  # A^2/Hz, one-sided

    if period_average:
        # Images at m fs + f and m fs - f, up to the spectrum's last point
        psd = psd_at(bins) * np.sinc(bins / fs_hz) ** 2
        for multiple in range(1, int(frequency_hz[-1] / fs_hz) + 1):
            for image in (multiple * fs_hz - bins, multiple * fs_hz + bins):
                inside = (image > 0) & (image <= frequency_hz[-1])
                psd[inside] += psd_at(image[inside]) * np.sinc(image[inside] / fs_hz) ** 2
    else:
        psd = psd_at(bins)

    # Unit-variance complex bins scaled so the record's one-sided spectrum is psd
    rng = np.random.default_rng(seed)
    spectrum = np.zeros(points // 2 + 1, dtype=complex)
    spectrum[1:] = (rng.standard_normal(bins.size) + 1j * rng.standard_normal(bins.size)) / math.sqrt(2)
    spectrum[1:] *= np.sqrt(psd * fs_hz * points / 2)
    spectrum[-1] = spectrum[-1].real * math.sqrt(2)   # Nyquist bin is real
    return np.fft.irfft(spectrum, points)


def band_rms(frequency_hz, density_a, low_hz, high_hz):
    """RMS of a density over a band, integrated log-log between its points."""
    grid = np.logspace(math.log10(low_hz), math.log10(high_hz), 2000)
    values = np.exp(np.interp(np.log(grid), np.log(frequency_hz), np.log(density_a)))
    return float(math.sqrt(np.trapezoid(values ** 2, grid)))
