import math

import numpy as np
import pytest

from conftest import figures, run_cli
from noise import Spectrum, SpectrumError, estimate, model_power, sampled_power

T_CMS = 5e-6
GAIN = 7.5
HOLD_GAIN = 1.2
FC = 480e3
K_TH = (20e-9) ** 2


def lorentzian(frequency, density, pole):
    return density / np.sqrt(1 + (frequency / pole) ** 2)


def correlation(lag, density, pole):
    """Autocorrelation of a one-sided density behind one pole."""
    return density ** 2 * math.pi * pole / 2 * np.exp(-2 * math.pi * pole * np.abs(lag))


def sampled(times, weights, density, pole):
    """Variance of sum(w x(t)) in the time domain, independent of the spectral integration."""
    times, weights = np.asarray(times, dtype=float), np.asarray(weights, dtype=float)
    lags = np.subtract.outer(times, times)
    return float(weights @ correlation(lags, density, pole) @ weights)


def cms_samples(m, gap=1):
    on = [k * T_CMS for k in range(m)]
    off = [(m + gap + k) * T_CMS for k in range(m)]
    return on + off, [-1 / m] * m + [1 / m] * m


def frame(m, gap=1, hold_cycles=8):
    """The frame in cycles after the auto-zero: the on transfers end three cycles after it, the off
    transfers gap cycles after the on ones, and the adc reads at the end of hold."""
    transfers = [3 + k for k in range(m)] + [m + 3 + gap + k for k in range(m)]
    hold = 2 * m + 2 + gap + hold_cycles
    times = [0.0] + [c * T_CMS for c in transfers] + [hold * T_CMS]
    weights = [-(2 + HOLD_GAIN)] + [1 / m] * (2 * m) + [HOLD_GAIN]
    return times, weights


@pytest.fixture
def dump(sweep):
    return Spectrum(sweep, np.sqrt(model_power(sweep, K_TH, K_TH * 2e3, 1.0, FC)), "dump")


@pytest.fixture
def wide():
    return np.geomspace(1.0, 1e9, 181)


@pytest.mark.parametrize("m", [1, 8])
def test_vzero_slow_noise_cancels_between_windows(dump, wide, m):
    # a pole at 3 khz keeps neighbouring samples correlated, so on minus off differs from on plus off
    density, pole = 300e-9, 3e3
    vzero = Spectrum(wide, lorentzian(wide, density, pole), "vzero")
    result = estimate(dump, m, fc=FC, gain=GAIN, vzero=vzero)
    times, weights = cms_samples(m)
    expected = math.sqrt(sampled(times, weights, density, pole)) / GAIN
    assert result.vzero == pytest.approx(expected, rel=0.01, abs=0)
    swapped = math.sqrt(sampled(times, np.abs(weights), density, pole)) / GAIN
    assert swapped > 1.5 * expected


def test_vzero_white_noise_counts_two_over_m(dump, wide):
    density, pole = 100e-9, 10e6
    vzero = Spectrum(wide, lorentzian(wide, density, pole), "vzero")
    sigma = density * math.sqrt(math.pi * pole / 2)
    result = estimate(dump, 8, fc=FC, gain=GAIN, vzero=vzero)
    assert result.vzero == pytest.approx(sigma * math.sqrt(2 / 8) / GAIN, rel=0.01, abs=0)


@pytest.mark.parametrize("m", [1, 8])
def test_integrator_white_terms(dump, wide, m):
    # far above the frame rate every frozen sample is independent
    density, pole = 120e-9, 10e6
    sigma = density * math.sqrt(math.pi * pole / 2)
    white = Spectrum(wide, lorentzian(wide, density, pole), "white")
    result = estimate(dump, m, fc=FC, gain=GAIN, transfer=white, hold=white, store=white,
                      hold_gain=HOLD_GAIN)
    assert result.transfer == pytest.approx(sigma * math.sqrt(2 / m) / GAIN, rel=0.01, abs=0)
    assert result.hold == pytest.approx(sigma / GAIN, rel=0.01, abs=0)
    assert result.store == pytest.approx((2 + HOLD_GAIN) * sigma / GAIN, rel=0.01, abs=0)


@pytest.mark.parametrize("pole", [300.0, 300e3])
def test_integrator_terms_of_one_source_match_the_time_domain(dump, wide, pole):
    # one source seen alike by the store, the transfers and the hold (there through the hold gain):
    # the three terms add up to the variance of the frame's weighted samples, in which slow noise
    # cancels because the weights sum to zero
    density, m = 150e-9, 8
    source = Spectrum(wide, lorentzian(wide, density, pole), "source")
    held = Spectrum(wide, HOLD_GAIN * lorentzian(wide, density, pole), "hold")
    result = estimate(dump, m, fc=FC, gain=GAIN, transfer=source, hold=held, store=source,
                      hold_gain=HOLD_GAIN)
    times, weights = frame(m)
    exact = sampled(times, weights, density, pole)
    counted = (result.transfer ** 2 + result.hold ** 2 + result.store ** 2) * GAIN ** 2
    assert counted == pytest.approx(exact, rel=0.02, abs=0)
    if pole < 1e3:
        independent = sum(w ** 2 for w in weights) * correlation(0, density, pole)
        assert counted < 0.5 * independent
        flipped = sampled(times, [-weights[0]] + weights[1:], density, pole)
        assert flipped > 2 * exact


def test_total_adds_every_term_in_power(dump, wide):
    white = Spectrum(wide, lorentzian(wide, 100e-9, 10e6), "white")
    result = estimate(dump, 8, fc=FC, gain=GAIN, vzero=white, transfer=white, hold=white,
                      store=white, hold_gain=HOLD_GAIN)
    terms = [result.cms, result.vzero, result.transfer, result.hold, result.store]
    assert result.total == pytest.approx(math.sqrt(sum(t ** 2 for t in terms)), rel=1e-12, abs=0)


def test_integrator_terms_need_the_hold_gain(dump, wide):
    white = Spectrum(wide, lorentzian(wide, 100e-9, 10e6), "white")
    with pytest.raises(ValueError, match="hold gain"):
        estimate(dump, 8, fc=FC, hold=white)


def test_spectrum_that_does_not_roll_off_fails(wide):
    flat = Spectrum(wide, np.full(wide.size, 100e-9), "flat.txt")
    with pytest.raises(SpectrumError, match="does not fall"):
        sampled_power(flat)


@pytest.fixture
def deck_files(tmp_path, wrdata, sweep, wide):
    files = {"spectrum": wrdata(tmp_path / "noise_dump.txt", sweep,
                                np.sqrt(model_power(sweep, K_TH, K_TH * 2e3, 1.0, FC)))}
    for name in ("vzero", "transfer", "hold", "store"):
        files[name] = wrdata(tmp_path / f"noise_{name}.txt", wide, lorentzian(wide, 100e-9, 10e6))
    circuit = tmp_path / "circuit.txt"
    circuit.write_text(f"gain = {GAIN}\nbank_f = 1.6e-12\nfc_hz = {FC}\nhold_gain = {HOLD_GAIN}\n")
    files["circuit"] = circuit
    return files


def arguments_of(files, **changed):
    merged = {**files, **changed}
    return [item for name, path in merged.items() for item in (f"--{name}", path)] + ["--m", 8]


def test_cli_prints_each_term(root, deck_files):
    run = run_cli(root, *arguments_of(deck_files))
    assert run.returncode == 0, run.stderr
    values = figures(run.stdout)
    sigma = 100e-9 * math.sqrt(math.pi * 10e6 / 2) / GAIN * 1e6
    assert values["vzero_uv"] == pytest.approx(sigma / 2, rel=0.01, abs=0)
    assert values["transfer_uv"] == pytest.approx(sigma / 2, rel=0.01, abs=0)
    assert values["hold_uv"] == pytest.approx(sigma, rel=0.01, abs=0)
    assert values["store_uv"] == pytest.approx((2 + HOLD_GAIN) * sigma, rel=0.01, abs=0)
    assert values["hold_gain"] == HOLD_GAIN
    terms = ("cms_uv", "vzero_uv", "transfer_uv", "hold_uv", "store_uv")
    assert values["noise_uv"] == pytest.approx(
        math.sqrt(sum(values[name] ** 2 for name in terms)), rel=1e-5, abs=0)
    assert "counted beside the PGA" in run.stderr and "offset store" in run.stderr


@pytest.mark.parametrize("name", ["vzero", "transfer", "hold", "store"])
@pytest.mark.parametrize("content, message", [
    (None, "cannot read"),
    ("", "no data"),
    (" 1.0e+00  2.0e-08\n 1.0e+0x  2.0e-08\n", "line 2 does not parse"),
    ("".join(f" {10 ** (k / 2):.6e}  1.0e-07\n" for k in range(20)), "does not fall"),
])
def test_cli_bad_spectrum_fails(root, tmp_path, deck_files, name, content, message):
    path = tmp_path / f"bad_{name}.txt"
    if content is not None:
        path.write_text(content)
    run = run_cli(root, *arguments_of(deck_files, **{name: path}))
    assert run.returncode == 1
    assert run.stdout == ""
    assert str(path) in run.stderr and message in run.stderr


def test_cli_circuit_without_hold_gain_fails(root, tmp_path, deck_files):
    circuit = tmp_path / "old_circuit.txt"
    circuit.write_text(f"gain = {GAIN}\nbank_f = 1.6e-12\nfc_hz = {FC}\n")
    run = run_cli(root, *arguments_of(deck_files, circuit=circuit))
    assert run.returncode == 1
    assert "no hold_gain" in run.stderr


def test_cli_rejects_store_twice_or_without_circuit(root, deck_files):
    files = {name: path for name, path in deck_files.items() if name != "circuit"}
    assert run_cli(root, *arguments_of(files), "--gain", GAIN).returncode == 2
    both = run_cli(root, *arguments_of(deck_files), "--storage-samples", 4, "--temp-c", 27)
    assert both.returncode == 2
    assert "only one is taken" in both.stderr
