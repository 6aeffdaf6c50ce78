import math

import numpy as np
import pytest
from scipy.integrate import quad

from noise import alpha_1f, alpha_th, average_variance, cms_variance, cms_weight

T_CMS = 5e-6
PERIODS = 400


def lowpass(fc):
    return lambda f: 1.0 / (1.0 + (np.asarray(f) / fc) ** 2)


def quad_reference(weight, power, t_cms, f_low):
    """Independent integral up to PERIODS / t_cms: quad in log f over the
    first period, then period by period."""
    first = 1.0 / t_cms
    total, _ = quad(lambda u: weight(np.exp(u)) * power(np.exp(u)) * np.exp(u),
                    math.log(f_low), math.log(first), limit=400, epsabs=0, epsrel=1e-9)
    for k in range(1, PERIODS):
        part, _ = quad(lambda f: weight(np.array([f]))[0] * power(np.array([f]))[0],
                       k * first, (k + 1) * first, limit=200, epsabs=0, epsrel=1e-9)
        total += part
    return total


# "Correlated Multiple Sampling impact analysis on 1/f^E noise for image
# sensors", section "Test-chip results", Table 2: E = 1.3, N_TH0 = 0.21 e-,
# N_1/F0 = 0.52 e-, M = 1, f0 = 450 kHz and T_CMS = 5 us at f0, with
# 2 pi fC T_CMS held constant
@pytest.mark.parametrize("ratio, published", [(1, 0.56), (3, 0.63), (6, 0.69)])
def test_published_irtn_against_bandwidth(ratio, published):
    exponent, f0 = 1.3, 450e3

    def parts(ratio, exponent):
        fc, t_cms = f0 / ratio, T_CMS * ratio
        thermal = cms_variance(lowpass(fc), 1, t_cms, 0, 1e-3, fc * 1e4)
        flicker = cms_variance(lambda f: lowpass(fc)(f) / f ** exponent,
                               1, t_cms, 0, 1e-3, fc * 1e4)
        return thermal, flicker

    def irtn(ratio, exponent):
        thermal0, flicker0 = parts(1, exponent)
        thermal, flicker = parts(ratio, exponent)
        return math.sqrt(0.21 ** 2 * thermal / thermal0 + 0.52 ** 2 * flicker / flicker0)

    # tolerance 0.01 e-, the rounding of the table
    assert irtn(ratio, exponent) == pytest.approx(published, abs=0.01)
    if ratio > 1:
        assert irtn(ratio, 1.0) < published - 0.05


@pytest.mark.parametrize("m", [1, 2, 4, 8, 16])
@pytest.mark.parametrize("x", [6.5, 10.0, 15.0])
@pytest.mark.parametrize("gap", [0, 1])
def test_alpha_th_near_one_above_six(m, x, gap):
    fc = x / (2 * math.pi * T_CMS)
    assert alpha_th(m, T_CMS, fc, gap) == pytest.approx(1.0, abs=0.01)


def test_alpha_th_exact_for_cds():
    for x in (0.5, 1.0, 3.0):
        fc = x / (2 * math.pi * T_CMS)
        assert alpha_th(1, T_CMS, fc, 0) == pytest.approx(1 - math.exp(-x), rel=1e-4, abs=0)
    assert alpha_th(1, T_CMS, 1 / (2 * math.pi * T_CMS), 0) < 0.7


# CDS of 1/f^2 noise behind one pole has a closed form: the weight 4 sin^2(pi f T)
# against 1/f^2 - 1/(f^2 + fC^2) gives pi (x - 1 + exp(-x)) at x = 2 pi fC T, and
# an E other than 1 makes the normalisation by fC^(E-1) matter
@pytest.mark.parametrize("x", [1.0, 3.0, 10.0])
def test_alpha_1f_exact_for_cds_of_e_2(x):
    fc = x / (2 * math.pi * T_CMS)
    expected = math.pi * (x - 1 + math.exp(-x))
    assert alpha_1f(1, T_CMS, fc, 2.0, 0) == pytest.approx(expected, rel=1e-4, abs=0)


def test_alpha_1f_depends_on_fc_t_only():
    for exponent in (0.8, 1.3):
        short = alpha_1f(8, T_CMS, 10 / (2 * math.pi * T_CMS), exponent, 1)
        long = alpha_1f(8, 10 * T_CMS, 1 / (2 * math.pi * T_CMS), exponent, 1)
        assert long == pytest.approx(short, rel=1e-3, abs=0)


# same paper, section "CMS analysis", its discussion of E = 1.2
def test_m4_beats_m16_and_m64_for_e_1_2():
    fc = 10 / (2 * math.pi * T_CMS)
    alpha = {m: alpha_1f(m, T_CMS, fc, 1.2, 0) for m in (4, 16, 64)}
    assert alpha[4] < alpha[16] < alpha[64]
    assert alpha[16] / alpha[4] > 1.1


def test_high_m_wins_for_e_1_0():
    fc = 10 / (2 * math.pi * T_CMS)
    alpha = {m: alpha_1f(m, T_CMS, fc, 1.0, 0) for m in (4, 16, 64)}
    assert alpha[64] < alpha[16] < alpha[4]
    assert 2.5 < alpha[64] < 3.2


def test_gap_zero_is_the_published_form():
    m = 8
    frequency = np.random.default_rng(7).uniform(1.0, 2e6, 1000)
    theta = np.pi * frequency * T_CMS
    published = 4 / m ** 2 * np.sin(m * theta) ** 4 / np.sin(theta) ** 2
    assert np.allclose(cms_weight(frequency, m, T_CMS, 0), published, rtol=1e-9, atol=1e-12)
    framed = 4 / m ** 2 * np.sin(m * theta) ** 2 * np.sin((m + 1) * theta) ** 2 / np.sin(theta) ** 2
    assert np.allclose(cms_weight(frequency, m, T_CMS, 1), framed, rtol=1e-9, atol=1e-12)


def test_gap_changes_flicker_noise():
    m, fc = 8, 480e3
    power = lambda f: lowpass(fc)(f) / f
    published = cms_variance(power, m, T_CMS, 0, 1.0, PERIODS / T_CMS)
    framed = cms_variance(power, m, T_CMS, 1, 1.0, PERIODS / T_CMS)
    textbook = lambda f: (4 / m ** 2 * np.sin(np.pi * f * m * T_CMS) ** 4
                          / np.sin(np.pi * f * T_CMS) ** 2)
    reference = quad_reference(textbook, power, T_CMS, 1.0)
    assert published == pytest.approx(reference, rel=1e-4, abs=0)
    assert framed / published > 1.05


@pytest.mark.parametrize("gap", [0, 1])
def test_integral_matches_quad(gap):
    m, fc = 4, 480e3
    power = lambda f: lowpass(fc)(f) * (1e-16 + 1e-13 / f ** 1.2)
    grid = cms_variance(power, m, T_CMS, gap, 1.0, PERIODS / T_CMS)
    reference = quad_reference(lambda f: cms_weight(f, m, T_CMS, gap), power, T_CMS, 1.0)
    assert grid == pytest.approx(reference, rel=1e-4, abs=0)


def test_average_integral_matches_quad():
    m, fc = 8, 480e3
    power = lambda f: lowpass(fc)(f) / f
    grid = average_variance(power, m, T_CMS, 1.0, PERIODS / T_CMS)
    reference = quad_reference(lambda f: np.sin(np.pi * f * m * T_CMS) ** 2
                               / (m * np.sin(np.pi * f * T_CMS)) ** 2,
                               power, T_CMS, 1.0)
    assert grid == pytest.approx(reference, rel=1e-4, abs=0)
