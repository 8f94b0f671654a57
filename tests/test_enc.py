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
