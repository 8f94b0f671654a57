"""Equivalent noise charge of CR-RC^2 shaping, after Sansen and Chang."""

import math
import re

import numpy as np
from scipy import integrate

Q = 1.602176634e-19
K_B = 1.380649e-23

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_number(text):
    """A SPICE number such as 350f, 10p or 6u."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?[a-zA-Z]*\s*", str(text))
    if not match:
        raise ValueError(f"not a number: {text!r}")
    value = float(match.group(1))
    return value * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


# CR-RC^2 with tau = tp / 2: Hs(s) = s tau / (1 + s tau)^3, step response peak 2 exp(-2)
ORDER = 2
PEAK = ORDER ** ORDER * math.exp(-ORDER) / math.factorial(ORDER)


# NUMERIC ROUTE
# The band of the noise bench's .noise sweep.
BAND = (1.0, 100e6)
POINTS_PER_DECADE = 200


def weighting(frequency, tp):
    """|W|^2 of the shaper with its gain normalised, W = s tau / (1 + s tau)^3."""
    s_tau = 2j * math.pi * np.asarray(frequency, dtype=float) * tp / ORDER
    return np.abs(s_tau / (1 + s_tau) ** (ORDER + 1)) ** 2


def _integral(function):
    value, _ = integrate.quad(function, 0, np.inf, limit=400)
    return value


def factor_white_series():
    """F_v, with ENC^2 = F_v e^2 C_T^2 / tp (e^2 one-sided, V^2/Hz)."""
    # the integral over u = omega tau of u^2 / (1 + u^2)^3, with tau = tp / 2
    value = _integral(lambda u: u ** 2 / (1 + u ** 2) ** 3)
    return value / (math.pi * PEAK ** 2)


def factor_white_parallel():
    """F_i, with ENC^2 = F_i i^2 tp (i^2 one-sided, A^2/Hz)."""
    value = _integral(lambda u: 1 / (1 + u ** 2) ** 3)
    return value / (4 * math.pi * PEAK ** 2)


def factor_flicker(alpha, tp):
    """F_vf, with ENC^2 = F_vf A C_T^2 for S_v = A / f^alpha (one-sided)."""
    tau = tp / ORDER
    lower = integrate.quad(lambda u: u ** (2 - alpha) / (1 + u ** 2) ** 3, 0, 1)[0]
    upper = integrate.quad(lambda u: u ** (2 - alpha) / (1 + u ** 2) ** 3, 1, np.inf)[0]
    return (2 * math.pi * tau) ** (alpha - 1) * (lower + upper) / PEAK ** 2


def enc_white_series(density, c_total, tp):
    """Electrons rms from a white series noise density in V/sqrt(Hz)."""
    return math.sqrt(factor_white_series() * density ** 2 * c_total ** 2 / tp) / Q


def enc_flicker(coefficient, alpha, c_total, tp):
    """Electrons rms from S_v = coefficient / f^alpha."""
    return math.sqrt(factor_flicker(alpha, tp) * coefficient * c_total ** 2) / Q


def enc_shot(current, tp):
    """Electrons rms from the shot noise 2 q I of a DC current."""
    return math.sqrt(factor_white_parallel() * 2 * Q * abs(current) * tp) / Q


def enc_numeric(density, tp, cf, band=None):
    """Electrons rms from a noise density S(f) in V^2/Hz referred to a voltage at PA_OUT."""
    low, high = band or BAND
    frequency = np.logspace(math.log10(low), math.log10(high), int(POINTS_PER_DECADE * math.log10(high / low)) + 1)
    values = np.asarray(density(frequency), dtype=float) * weighting(frequency, tp)
    if values.shape != frequency.shape or not np.all(np.isfinite(values)) or np.any(values < 0):
        raise ValueError("noise density must be finite and not negative over the band")

    # integrate over ln f, where the spectra are smooth
    power = integrate.simpson(values * frequency, x=np.log(frequency))
    return cf * math.sqrt(power) / PEAK / Q


def enc_total(terms):
    """Quadratic sum of the terms."""
    return math.sqrt(sum(value ** 2 for value in terms))


def checked_spectrum(frequency, density, least):
    """Frequency and density as arrays, with at least `least` positive, finite samples rising in frequency."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < least or frequency.shape != density.shape:
        raise ValueError(f"spectrum needs at least {least} points of frequency and density")
    if not np.all(np.isfinite(density)) or np.any(density <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError("spectrum must be positive, finite and rising in frequency")
    return frequency, density


def sampled_spectrum(frequency, density):
    """S(f) interpolated in log-log through samples in V^2/Hz, never extrapolated."""
    frequency, density = checked_spectrum(frequency, density, 2)
    log_frequency = np.log(frequency)
    log_density = np.log(density)

    def spectrum(f):
        f = np.asarray(f, dtype=float)
        if np.min(f) < frequency[0] * (1 - 1e-9) or np.max(f) > frequency[-1] * (1 + 1e-9):
            raise ValueError(f"spectrum sampled from {frequency[0]:g} to {frequency[-1]:g} Hz only")
        return np.exp(np.interp(np.log(f), log_frequency, log_density))

    return spectrum


def flicker_white(coefficient, alpha, white):
    """S(f) = coefficient / f^alpha + white."""
    return lambda f: coefficient / np.asarray(f, dtype=float) ** alpha + white


def fit_spectrum(frequency, density):
    """Fit S_v(f) = A / f^alpha + B to a one-sided density in V^2/Hz.

    B is taken from the top decade, A and alpha from a line through the bottom
    decade once B is removed.
    """
    frequency, density = checked_spectrum(frequency, density, 20)
    if frequency[-1] < 1000 * frequency[0]:
        raise ValueError("spectrum must span at least three decades")

    top = frequency >= frequency[-1] / 10
    white = float(np.median(density[top]))
    bottom = frequency <= frequency[0] * 10
    excess = density[bottom] - white
    if np.any(excess <= 0):
        raise ValueError("no 1/f noise above the white floor at the bottom decade")
    slope, intercept = np.polyfit(np.log(frequency[bottom]), np.log(excess), 1)
    return {"coefficient": float(math.exp(intercept)), "alpha": float(-slope), "white": white}
