import math

import numpy as np
import pytest

from conftest import figures, run_cli
from noise import (Spectrum, SpectrumError, average_variance, cms_variance, estimate,
                   ktc_variance, model_power)

T_CMS = 5e-6
FC = 480e3
K_TH = (20e-9) ** 2
K_1F = K_TH * 2e3
K_EXC = (10e-9) ** 2 * 1e3


def dump_density(frequency):
    return np.sqrt(model_power(frequency, K_TH, K_1F, 1.0, FC))


def excitation(frequency):
    return K_EXC / frequency / (1 + (frequency / FC) ** 2)


def pin_density(frequency):
    return np.sqrt(dump_density(frequency) ** 2 + excitation(frequency))


def test_cms_of_measured_spectrum_matches_model(sweep):
    result = estimate(Spectrum(sweep, dump_density(sweep)), 8)
    power = lambda f: model_power(f, K_TH, K_1F, 1.0, FC)
    expected = math.sqrt(cms_variance(power, 8, T_CMS, 1, 1.0, FC * 1e4))
    assert result.cms == pytest.approx(expected, rel=0.01, abs=0)
    assert result.cms_model == pytest.approx(expected, rel=0.01, abs=0)


def test_excitation_weighted_by_average(sweep):
    dump = Spectrum(sweep, dump_density(sweep), "dump")
    pin = Spectrum(sweep, pin_density(sweep), "pin")
    result = estimate(dump, 8, excitation_on=pin)
    average = average_variance(excitation, 8, T_CMS, 1.0, FC * 1e4)
    difference = cms_variance(excitation, 8, T_CMS, 1, 1.0, FC * 1e4)
    assert result.excitation ** 2 == pytest.approx(average, rel=0.01, abs=0)
    assert average / difference > 2.5
    assert result.total ** 2 == pytest.approx(result.cms ** 2 + average, rel=0.01, abs=0)


def test_excitation_grows_with_lower_limit(sweep):
    dump = Spectrum(sweep, dump_density(sweep), "dump")
    pin = Spectrum(sweep, pin_density(sweep), "pin")
    wide = estimate(dump, 8, excitation_on=pin, f_low=1.0).excitation
    narrow = estimate(dump, 8, excitation_on=pin, f_low=100.0).excitation
    assert wide ** 2 - narrow ** 2 == pytest.approx(K_EXC * math.log(100), rel=0.02, abs=0)


def test_swapped_excitation_spectra_fail(sweep):
    dump = Spectrum(sweep, dump_density(sweep), "dump")
    pin = Spectrum(sweep, pin_density(sweep), "pin")
    with pytest.raises(SpectrumError, match="look swapped"):
        estimate(pin, 8, excitation_on=dump)


def test_different_sweeps_fail(sweep):
    other = np.geomspace(1.0, 100e6, 81)
    dump = Spectrum(sweep, dump_density(sweep), "dump")
    pin = Spectrum(other, pin_density(other), "pin")
    with pytest.raises(SpectrumError, match="different frequency points"):
        estimate(dump, 8, excitation_on=pin)


def test_ktc_of_one_capacitor():
    variance = ktc_variance([(1.6e-12, 1)], 300.0)
    assert math.sqrt(variance) * 1e6 == pytest.approx(50.9, abs=0.05)
    assert math.sqrt(variance) / 8 * 1e6 == pytest.approx(6.36, abs=0.01)
    combined = ktc_variance([(1.6e-12, 5), (0.8e-12, 1)], 300.0)
    assert combined == pytest.approx(7 * variance, rel=1e-12, abs=0)


def test_ktc_in_estimate(sweep):
    result = estimate(Spectrum(sweep, dump_density(sweep)), 8, gain=8,
                      capacitors=[(1.6e-12, 1)], temperature_c=26.85)
    assert result.ktc * 1e6 == pytest.approx(6.36, abs=0.01)
    with pytest.raises(ValueError, match="needs a temperature"):
        estimate(Spectrum(sweep, dump_density(sweep)), 8, capacitors=[(1.6e-12, 1)])


def test_cli_figures(root, tmp_path, wrdata, sweep):
    dump = wrdata(tmp_path / "noise_dump.txt", sweep, dump_density(sweep))
    pin = wrdata(tmp_path / "noise_pin.txt", sweep, pin_density(sweep))
    run = run_cli(root, "--spectrum", dump, "--exc-on", pin, "--m", 8, "--t-cms", 5e-6,
                  "--gap", 1, "--gain", 8, "--cap", "1.6e-12:5", "--temp-c", 85)
    assert run.returncode == 0, run.stderr
    values = figures(run.stdout)
    result = estimate(Spectrum(sweep, dump_density(sweep)), 8,
                      excitation_on=Spectrum(sweep, pin_density(sweep)),
                      capacitors=[(1.6e-12, 5)], temperature_c=85)
    assert values["noise_uv"] == pytest.approx(result.total * 1e6, rel=1e-5, abs=0)
    assert values["exc_uv"] == pytest.approx(result.excitation * 1e6, rel=1e-5, abs=0)
    assert values["ktc_uv"] == pytest.approx(
        math.sqrt(5 * 1.380649e-23 * 358.15 / 1.6e-12) / 8 * 1e6, rel=1e-5, abs=0)
    assert values["e_fit"] == pytest.approx(1.0, abs=0.02)
    assert values["k_th"] == pytest.approx(K_TH, rel=0.02, abs=0)
    assert values["fc_hz"] == pytest.approx(FC, rel=0.02, abs=0)
    total = math.sqrt(values["cms_uv"] ** 2 + values["exc_uv"] ** 2 + values["ktc_uv"] ** 2)
    assert values["noise_uv"] == pytest.approx(total, rel=1e-5, abs=0)


def test_cli_cds_of_ngspice_resistor(root):
    # CDS of a white spectrum behind one pole gives 2kT/C, 28.79 uV for 10 pF at 27 C
    run = run_cli(root, "--spectrum", "tests/cases/noise/rc_lowpass.txt", "--m", 1, "--gap", 0)
    assert run.returncode == 0, run.stderr
    assert figures(run.stdout)["noise_uv"] == pytest.approx(28.79, abs=0.02)
    assert "e_fit is not determined" in run.stderr


@pytest.mark.parametrize("content, message", [
    (None, "cannot read"),
    ("", "no data"),
    (" 1.0e+00  2.0e-08\n 1.0e+0x  2.0e-08\n", "line 2 does not parse"),
])
def test_cli_bad_input(root, tmp_path, content, message):
    path = tmp_path / "noise_dump.txt"
    if content is not None:
        path.write_text(content)
    run = run_cli(root, "--spectrum", path, "--m", 8)
    assert run.returncode == 1
    assert run.stdout == ""
    assert str(path) in run.stderr and message in run.stderr


def test_cli_rejects_bad_options(root):
    case = "tests/cases/noise/rc_lowpass.txt"
    assert run_cli(root, "--spectrum", case, "--m", 3).returncode != 0
    assert run_cli(root, "--spectrum", case, "--m", 8, "--cap", "1.6e-12:5").returncode != 0
    assert run_cli(root, "--spectrum", case, "--m", 8, "--cap", "big").returncode != 0
