import math

import numpy as np
import pytest

from noise import Spectrum, SpectrumError, fit_spectrum, model_power, read_spectrum

K_TH = (20e-9) ** 2
FC = 480e3


def synthetic(frequency, exponent, ripple=0.02, seed=1):
    k_1f = K_TH * 2e3 ** exponent
    density = np.sqrt(model_power(frequency, K_TH, k_1f, exponent, FC))
    noise = np.random.default_rng(seed).standard_normal(frequency.size)
    return density * (1 + ripple * noise), k_1f


@pytest.mark.parametrize("exponent", [0.85, 1.0, 1.15, 1.3])
def test_fit_recovers_parameters(tmp_path, wrdata, sweep, exponent):
    density, k_1f = synthetic(sweep, exponent)
    path = wrdata(tmp_path / "onoise.txt", sweep, density)
    fit = fit_spectrum(read_spectrum(path))
    assert fit.k_th == pytest.approx(K_TH, rel=0.05, abs=0)
    assert fit.k_1f == pytest.approx(k_1f, rel=0.1, abs=0)
    assert fit.exponent == pytest.approx(exponent, abs=0.02)
    assert fit.fc == pytest.approx(FC, rel=0.05, abs=0)
    if exponent != 1.0:
        assert math.copysign(1, fit.exponent - 1) == math.copysign(1, exponent - 1)


def test_fit_with_held_fc(sweep):
    density, k_1f = synthetic(sweep, 1.1)
    fit = fit_spectrum(Spectrum(sweep, density), fc=FC)
    assert fit.fc == FC
    assert fit.k_th == pytest.approx(K_TH, rel=0.05, abs=0)
    assert fit.exponent == pytest.approx(1.1, abs=0.02)


def test_fit_of_ngspice_resistor(root):
    # wrdata of onoise_spectrum from .noise of 20 kOhm into 10 pF at 27 C
    spectrum = read_spectrum(root / "tests/cases/noise/rc_lowpass.txt")
    fit = fit_spectrum(spectrum)
    assert fit.k_th == pytest.approx(4 * 1.380649e-23 * 300.15 * 20e3, rel=0.01, abs=0)
    assert fit.fc == pytest.approx(1 / (2 * math.pi * 20e3 * 10e-12), rel=0.01, abs=0)
    assert fit.corner < spectrum.frequency[0]


def test_unresolved_rolloff_fails():
    frequency = np.geomspace(1.0, 100e3, 51)
    density, _ = synthetic(frequency, 1.0, ripple=0)
    with pytest.raises(SpectrumError, match="not resolved"):
        fit_spectrum(Spectrum(frequency, density, "short sweep"))


def test_vecnames_header_is_accepted(tmp_path, sweep):
    density, _ = synthetic(sweep, 1.0)
    lines = [" frequency       onoise_spectrum"]
    lines += [f" {f:.8e}  {d:.8e}  {f:.8e}  {d * 8:.8e}" for f, d in zip(sweep, density)]
    (tmp_path / "named.txt").write_text("\n".join(lines) + "\n")
    spectrum = read_spectrum(tmp_path / "named.txt")
    assert np.allclose(spectrum.density, density, rtol=1e-7)


def test_missing_file(tmp_path):
    with pytest.raises(SpectrumError, match=r"absent\.txt: cannot read"):
        read_spectrum(tmp_path / "absent.txt")


def test_empty_file(tmp_path):
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(SpectrumError, match=r"empty\.txt: no data"):
        read_spectrum(tmp_path / "empty.txt")


def test_garbled_line(tmp_path, wrdata, sweep):
    path = wrdata(tmp_path / "garbled.txt", sweep, synthetic(sweep, 1.0)[0])
    lines = path.read_text().splitlines()
    lines[40] = " 1.0e+02  2.3e-0?8"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(SpectrumError, match=r"garbled\.txt: line 41 does not parse"):
        read_spectrum(path)


def test_single_column(tmp_path, sweep):
    (tmp_path / "single.txt").write_text("\n".join(f"{f:.6e}" for f in sweep) + "\n")
    with pytest.raises(SpectrumError, match="line 1 has fewer than two columns"):
        read_spectrum(tmp_path / "single.txt")


def test_too_few_points(tmp_path, wrdata):
    frequency = np.geomspace(1, 1e6, 9)
    path = wrdata(tmp_path / "few.txt", frequency, np.full(9, 1e-8))
    with pytest.raises(SpectrumError, match="9 points, at least 10"):
        read_spectrum(path)


@pytest.mark.parametrize("first, message", [
    (0.0, "frequency must be positive"),
    (-1.0, "frequency must be positive"),
    (None, "not increasing at point 2"),
])
def test_bad_frequency(sweep, first, message):
    frequency = sweep.copy()
    frequency[0] = frequency[1] if first is None else first
    with pytest.raises(SpectrumError, match=message):
        Spectrum(frequency, np.full(sweep.size, 1e-8), "bad")


@pytest.mark.parametrize("value, message", [
    (float("nan"), "NaN"),
    (float("inf"), "NaN or infinity"),
    (-1e-8, "must be positive"),
    (0.0, "must be positive"),
])
def test_bad_density(tmp_path, wrdata, sweep, value, message):
    density = np.full(sweep.size, 1e-8)
    density[30] = value
    path = wrdata(tmp_path / "density.txt", sweep, density)
    with pytest.raises(SpectrumError, match=message):
        read_spectrum(path)
