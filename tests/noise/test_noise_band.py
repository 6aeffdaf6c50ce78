import math

import numpy as np
import pytest

from noise import Spectrum, SpectrumError, fit_spectrum, model_power

K_TH = (20e-9) ** 2
FC = 300e3
# the loop's second pole, which the fit's model leaves out
SECOND_POLE = 2.5 * FC


def rolled_off(frequency, exponent, ripple=0.02, seed=3):
    """K_TH + K_1F/f^E behind the first-order roll-off and a second pole, with a seeded ripple."""
    k_1f = K_TH * 5e3 ** exponent
    power = model_power(frequency, K_TH, k_1f, exponent, FC) / (1 + (frequency / SECOND_POLE) ** 2)
    noise = np.random.default_rng(seed).standard_normal(frequency.size)
    return np.sqrt(power) * (1 + ripple * noise), k_1f


@pytest.mark.parametrize("exponent", [0.8, 1.0, 1.25])
def test_band_fit_recovers_parameters_behind_second_pole(sweep, exponent):
    density, k_1f = rolled_off(sweep, exponent)
    fit = fit_spectrum(Spectrum(sweep, density), fc=FC)
    assert fit.band_low == sweep[0]
    assert fit.band_high <= FC / 4 and fit.band_high > FC / 6
    assert fit.k_th == pytest.approx(K_TH, rel=0.04, abs=0)
    assert fit.k_1f == pytest.approx(k_1f, rel=0.08, abs=0)
    assert fit.exponent == pytest.approx(exponent, abs=0.02)
    # a 2 % ripple is 0.17 dB rms
    assert 0.1 < fit.rms_db < 0.3
    assert 0 < fit.exponent_sigma < 0.02


def test_whole_sweep_is_the_wrong_band(sweep):
    density, _ = rolled_off(sweep, 1.0)
    spectrum = Spectrum(sweep, density)
    right = fit_spectrum(spectrum, fc=FC)
    wrong = fit_spectrum(spectrum, fc=FC, band=(sweep[0], sweep[-1]))
    assert wrong.rms_db > 3 * right.rms_db
    assert abs(wrong.k_th / K_TH - 1) > 0.1 or abs(wrong.exponent - 1.0) > 0.05


@pytest.mark.parametrize("exponent", [0.85, 1.15])
def test_exponent_side_of_one(sweep, exponent):
    density, _ = rolled_off(sweep, exponent)
    fit = fit_spectrum(Spectrum(sweep, density), fc=FC)
    assert math.copysign(1, fit.exponent - 1) == math.copysign(1, exponent - 1)
    assert abs(fit.exponent - 1) > 5 * fit.exponent_sigma


def test_exponent_sigma_follows_the_ripple(sweep):
    quiet = fit_spectrum(Spectrum(sweep, rolled_off(sweep, 1.0, ripple=0.01)[0]), fc=FC)
    rough = fit_spectrum(Spectrum(sweep, rolled_off(sweep, 1.0, ripple=0.1)[0]), fc=FC)
    assert rough.exponent_sigma > 5 * quiet.exponent_sigma
    assert rough.exponent == pytest.approx(1.0, abs=5 * rough.exponent_sigma)


def test_too_narrow_band_fails(sweep):
    density, _ = rolled_off(sweep, 1.0)
    with pytest.raises(SpectrumError, match="at least 10 are needed"):
        fit_spectrum(Spectrum(sweep, density), fc=FC, band=(1e3, 2e3))
    with pytest.raises(SpectrumError, match="is empty"):
        fit_spectrum(Spectrum(sweep, density), fc=FC, band=(3e3, 1e3))


def with_walk(frequency, exponent, flat_below=10.0):
    """rolled_off plus a 1/f^2 walk that flattens below flat_below, as the gate current on a floating input."""
    density, k_1f = rolled_off(frequency, exponent, ripple=0.005)
    walk = K_TH * 1e3 ** 2 / (frequency ** 2 + flat_below ** 2) / (1 + (frequency / FC) ** 2)
    return np.sqrt(density ** 2 + walk), k_1f


@pytest.mark.parametrize("exponent", [0.9, 1.1])
def test_walk_is_kept_out_of_the_model(sweep, exponent):
    density, k_1f = with_walk(sweep, exponent)
    fit = fit_spectrum(Spectrum(sweep, density), fc=FC, walk=True)
    assert fit.band_low >= 10.0
    assert fit.exponent == pytest.approx(exponent, abs=0.02)
    assert fit.k_th == pytest.approx(K_TH, rel=0.04, abs=0)
    assert fit.k_walk == pytest.approx(K_TH * 1e3 ** 2, rel=0.1, abs=0)
    assert fit.rms_db < 0.1


def test_walk_left_in_the_model_bends_the_exponent(sweep):
    density, _ = with_walk(sweep, 1.0)
    fit = fit_spectrum(Spectrum(sweep, density), fc=FC)
    assert abs(fit.exponent - 1.0) > 0.1 or fit.rms_db > 1.0
