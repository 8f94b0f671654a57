import math

import numpy as np
import pytest

import enc


# SHAPING FACTORS
def test_factors_match_sansen_chang_for_cr_rc2():
    assert enc.factor_white_series() == pytest.approx(0.853, abs=0.001)
    assert enc.factor_white_parallel() == pytest.approx(0.640, abs=0.001)
    assert enc.factor_flicker(1.0, 6e-6) == pytest.approx(3.41, abs=0.01)


def test_flicker_factor_independent_of_tp_only_at_unit_exponent():
    assert enc.factor_flicker(1.0, 2e-6) == pytest.approx(enc.factor_flicker(1.0, 8e-6), rel=1e-6)
    assert enc.factor_flicker(1.15, 8e-6) > enc.factor_flicker(1.15, 2e-6)


# TERMS
def test_leakage_shot_noise_known_answer():
    # 10 pA at 6 us gives 21.9 e rms with F_i = 0.640
    assert enc.enc_shot(10e-12, 6e-6) == pytest.approx(21.9, abs=0.1)
    assert enc.enc_shot(-10e-12, 6e-6) == pytest.approx(21.9, abs=0.1)
    assert enc.enc_shot(40e-12, 6e-6) == pytest.approx(2 * 21.9, abs=0.2)


def test_white_series_known_answer():
    # 1 nV/sqrt(Hz) on 1 pF at 1 us: sqrt(0.853 * 1e-18 * 1e-24 / 1e-6) / q
    expected = math.sqrt(0.8531 * 1e-18 * 1e-24 / 1e-6) / enc.Q
    assert enc.enc_white_series(1e-9, 1e-12, 1e-6) == pytest.approx(expected, rel=1e-3)
    assert enc.enc_white_series(2e-9, 1e-12, 1e-6) == pytest.approx(2 * expected, rel=1e-3)
    assert enc.enc_white_series(1e-9, 1e-12, 4e-6) == pytest.approx(expected / 2, rel=1e-3)


def test_flicker_known_answer():
    expected = math.sqrt(3.4124 * 1e-12 * (0.5e-12) ** 2) / enc.Q
    assert enc.enc_flicker(1e-12, 1.0, 0.5e-12, 6e-6) == pytest.approx(expected, rel=1e-3)


def test_total_is_quadratic_sum():
    assert enc.enc_total([3.0, 4.0]) == pytest.approx(5.0)
    assert enc.enc_total([4.0, 3.0]) == pytest.approx(5.0)


# NUMERIC ROUTE
# A series density e^2 at the input is e^2 (C/Cf)^2 at PA_OUT, a parallel current i is i / (w Cf).
CF = 50e-15


def series(density, c_total):
    return lambda f: density * (c_total / CF) ** 2 * np.ones_like(f)


@pytest.mark.parametrize("tp", [2e-6, 6e-6])
def test_numeric_route_matches_white_series_factor(tp):
    numeric = enc.enc_numeric(series(4e-18, 0.88e-12), tp, CF)
    assert numeric == pytest.approx(enc.enc_white_series(2e-9, 0.88e-12, tp), rel=1e-5)


@pytest.mark.parametrize("tp", [2e-6, 6e-6])
def test_numeric_route_matches_white_parallel_factor(tp):
    # 10 pA of shot noise, 2 q I; the band starts at 1 Hz, where the closed form starts at 0
    current = 2 * enc.Q * 10e-12
    numeric = enc.enc_numeric(lambda f: current / (2 * math.pi * f * CF) ** 2, tp, CF)
    assert numeric == pytest.approx(enc.enc_shot(10e-12, tp), rel=1e-4)


@pytest.mark.parametrize("alpha, tp", [(1.0, 2e-6), (1.0, 6e-6), (1.15, 2e-6), (1.15, 6e-6)])
def test_numeric_route_matches_flicker_factor(alpha, tp):
    numeric = enc.enc_numeric(lambda f: 1e-12 * (0.88e-12 / CF) ** 2 / f ** alpha, tp, CF)
    assert numeric == pytest.approx(enc.enc_flicker(1e-12, alpha, 0.88e-12, tp), rel=1e-4)


def test_weighting_at_one_over_tau():
    # |j / (1 + j)^3|^2 = 1/8 at w tau = 1, tau = tp / 2
    assert enc.weighting(1 / (2 * math.pi * 3e-6), 6e-6) == pytest.approx(0.125, rel=1e-12)


def test_numeric_route_rejects_bad_density():
    with pytest.raises(ValueError):
        enc.enc_numeric(lambda f: np.full(f.shape, np.nan), 6e-6, CF)
    with pytest.raises(ValueError):
        enc.enc_numeric(lambda f: -np.ones_like(f), 6e-6, CF)
    with pytest.raises(ValueError):
        enc.enc_numeric(lambda f: np.ones(3), 6e-6, CF)


def test_sampled_spectrum_interpolates_power_laws_exactly():
    frequency = np.logspace(0, 8, 17)
    spectrum = enc.sampled_spectrum(frequency, 1e-12 / frequency ** 1.15)
    assert spectrum(np.array([3.0, 4.5e4])) == pytest.approx(1e-12 / np.array([3.0, 4.5e4]) ** 1.15, rel=1e-9)


def test_sampled_spectrum_is_never_extrapolated():
    frequency = np.logspace(1, 7, 61)
    spectrum = enc.sampled_spectrum(frequency, np.ones_like(frequency))
    with pytest.raises(ValueError):
        spectrum(np.array([1.0, 100.0]))
    with pytest.raises(ValueError):
        enc.enc_numeric(spectrum, 6e-6, CF)


def test_sampled_spectrum_rejects_garbled_samples():
    frequency = np.logspace(0, 8, 17)
    with pytest.raises(ValueError):
        enc.sampled_spectrum(frequency, np.zeros_like(frequency))
    with pytest.raises(ValueError):
        enc.sampled_spectrum(frequency[::-1], np.ones_like(frequency))
    with pytest.raises(ValueError):
        enc.sampled_spectrum(frequency, np.ones(5))


def test_flicker_white_spectrum():
    spectrum = enc.flicker_white(1e-12, 1.0, 1e-17)
    assert spectrum(np.array([1.0, 1e5])) == pytest.approx([1e-12 + 1e-17, 2e-17])


# SPECTRUM FIT
def spectrum(coefficient, alpha, white):
    frequency = np.logspace(0, 7, 141)
    return frequency, coefficient / frequency ** alpha + white


def test_fit_recovers_known_spectrum():
    frequency, density = spectrum(1e-12, 1.15, 1e-17)
    fit = enc.fit_spectrum(frequency, density)
    assert fit["alpha"] == pytest.approx(1.15, abs=0.01)
    assert fit["coefficient"] == pytest.approx(1e-12, rel=0.05)
    assert fit["white"] == pytest.approx(1e-17, rel=0.01)


def test_fit_tells_two_spectra_apart():
    low = enc.fit_spectrum(*spectrum(1e-12, 1.0, 1e-17))
    high = enc.fit_spectrum(*spectrum(2e-12, 1.0, 1e-17))
    assert high["coefficient"] == pytest.approx(2 * low["coefficient"], rel=0.05)


def test_fit_rejects_garbled_input():
    frequency, density = spectrum(1e-12, 1.0, 1e-17)
    with pytest.raises(ValueError):
        enc.fit_spectrum(frequency[:10], density[:10])
    with pytest.raises(ValueError):
        enc.fit_spectrum(frequency, -density)
    bad = density.copy()
    bad[5] = np.nan
    with pytest.raises(ValueError):
        enc.fit_spectrum(frequency, bad)
    with pytest.raises(ValueError):
        enc.fit_spectrum(frequency[::-1], density)


# NUMBERS
def test_spice_numbers():
    assert enc.spice_number("350f") == pytest.approx(350e-15)
    assert enc.spice_number("10p") == pytest.approx(10e-12)
    assert enc.spice_number("6u") == pytest.approx(6e-6)
    assert enc.spice_number("1meg") == pytest.approx(1e6)
    assert enc.spice_number("2.5") == pytest.approx(2.5)
    for text in ("", "abc", "1..2", None):
        with pytest.raises(ValueError):
            enc.spice_number(text)
